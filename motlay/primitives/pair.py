from motlay.kit import Kit
from motlay.draw.bus import WIDE_BUS
from motlay.primitives.base import Primitive, mos_row_primitive

STYLES = ("abba",)


def pair(kit: Kit, name: str, kind: str = "nfet", style: str = "abba", w: int = 4000, l: int = 1000,
         fingers: int = 2, dummies: int = 1) -> Primitive:
    """Matched pair A/B with a common source s, in one ABBA row."""
    if style not in STYLES:
        raise ValueError(f"pair style {style!r} is not one of {', '.join(STYLES)}")
    rail = kit.device(kind)["body"]
    # Two islands, AB and BA, give A and B the same share of end regions, so the
    # source and drain resistance of both halves is equal.
    islands = [
        [("A1", "ga", "s", "da", "A", fingers), ("B1", "gb", "s", "db", "B", fingers)],
        [("B2", "gb", "s", "db", "B", fingers), ("A2", "ga", "s", "da", "A", fingers)],
    ]
    top = ["ga", "gb"] + ([rail] if dummies else [])
    return mos_row_primitive(kit, name, kind, w, l, fingers, islands, dummies,
                             bottom=["s", "da", "db"], top=top,
                             ports=["da", "db", "ga", "gb", "s", rail], widths={"s": WIDE_BUS})
