from motlay.primitives.bank import bank
from motlay.primitives.base import Primitive
from motlay.primitives.capacitor import capacitor_array
from motlay.primitives.mirror import mirror
from motlay.primitives.pair import pair
from motlay.primitives.resistor import resistor_array
from motlay.primitives.ring import nwell_ring, substrate_ring

__all__ = ["Primitive", "mirror", "pair", "substrate_ring", "nwell_ring", "resistor_array", "capacitor_array", "bank"]
