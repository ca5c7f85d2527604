import klayout.db as kdb

from motlay.draw.ring import draw_ring
from motlay.kit import Kit
from motlay.primitives.base import Primitive, new_canvas

RAILS = {"substrate": "vss", "nwell": "vdd"}


def smallest_inner(kit: Kit) -> int:
    """Smallest side of the hole, set by the implant notch that the four sides leave in it."""
    notch = 2 * kit.rule("implant.enclosure") + kit.rule("implant.space")
    return kit.snap_up(max(notch, kit.rule("diff.space")))


def check_inner(kit: Kit, value, what: str) -> int:
    if value is None:
        return smallest_inner(kit)
    if not isinstance(value, int):
        raise ValueError(f"{what} = {value!r} must be an integer in nm")
    kit.on_grid(value, what)
    if value < smallest_inner(kit):
        raise ValueError(f"{what} = {value} nm is below the smallest ring hole ({smallest_inner(kit)} nm, "
                         f"{kit.rule_names['implant.space']} across the implant of both sides)")
    return value


def tap_ring(kit: Kit, name: str, kind: str, width: int | None, height: int | None,
             ring: int | None) -> Primitive:
    width = check_inner(kit, width, "inner width")
    height = check_inner(kit, height, "inner height")
    rail = RAILS[kind]

    canvas = new_canvas(kit, name)
    inner = kdb.Box(0, 0, width, height)
    outer = draw_ring(canvas, kind, inner, ring)

    # PORT LABEL
    primitive = Primitive(name, kit, canvas.layout, canvas.cell, [rail])
    pin = kdb.Box(outer.left, inner.bottom, inner.left, inner.top)
    canvas.label("met1", rail, pin.center().x, pin.center().y, pin)
    primitive.pins[rail] = [pin]
    return primitive


def substrate_ring(kit: Kit, name: str, width: int | None = None, height: int | None = None,
                   ring: int | None = None) -> Primitive:
    """A p+ tap ring tied to vss around an empty width x height hole."""
    return tap_ring(kit, name, "substrate", width, height, ring)


def nwell_ring(kit: Kit, name: str, width: int | None = None, height: int | None = None,
               ring: int | None = None) -> Primitive:
    """An n+ tap ring tied to vdd, with its n-well over the ring and the width x height hole."""
    return tap_ring(kit, name, "nwell", width, height, ring)
