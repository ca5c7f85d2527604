from motlay.primitives.base import Primitive
from motlay.primitives.mirror import mirror
from motlay.primitives.pair import pair

__all__ = ["Primitive", "mirror", "pair"]
