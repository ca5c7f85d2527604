from motlay.kit import Kit
from motlay.draw.bus import WIDE_BUS
from motlay.primitives.base import Primitive, mos_row_primitive


def mirror(kit: Kit, name: str, kind: str = "nfet", ratio: int = 1, w: int = 2000, l: int = 1000,
           fingers: int = 2, dummies: int = 1) -> Primitive:
    """A 1:ratio mirror. Two reference units sit in the middle of 2*ratio output units."""
    if not isinstance(ratio, int) or ratio < 1:
        raise ValueError(f"ratio = {ratio!r} must be a whole number of at least 1")
    rail = kit.device(kind)["body"]
    outputs = [(f"O{k + 1}", "ref", rail, "out", "B", fingers) for k in range(2 * ratio)]
    references = [(f"R{k + 1}", "ref", rail, "ref", "A", fingers) for k in range(2)]
    # The reference and each half of the outputs are islands of their own, so no
    # unit has a half-loaded source region at an island end.
    islands = [outputs[:ratio], references, outputs[ratio:]]
    top = ["ref"] + ([rail] if dummies else [])
    return mos_row_primitive(kit, name, kind, w, l, fingers, islands, dummies,
                             bottom=["ref", "out", rail], top=top,
                             ports=["ref", "out", rail], joined=("ref",), widths={rail: WIDE_BUS})
