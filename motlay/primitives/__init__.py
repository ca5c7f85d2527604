from motlay.primitives.bank import bank
from motlay.primitives.base import Primitive
from motlay.primitives.capacitor import capacitor_array
from motlay.primitives.mirror import mirror
from motlay.primitives.pair import pair
from motlay.primitives.resistor import resistor_array, resistor_crossquad, resistor_string
from motlay.primitives.ring import nwell_ring, substrate_ring

__all__ = ["Primitive", "mirror", "pair", "substrate_ring", "nwell_ring", "resistor_array", "resistor_string",
           "resistor_crossquad", "capacitor_array", "bank"]
