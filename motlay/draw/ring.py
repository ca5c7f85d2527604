import klayout.db as kdb

from motlay.draw.canvas import Canvas, cut_positions

RING_KINDS = {
    "substrate": {"implant": "psdm", "well": False},
    "nwell": {"implant": "nsdm", "well": True},
}


def ring_width(canvas: Canvas) -> int:
    kit = canvas.kit
    return kit.rule("licon.size") + 2 * kit.rule("licon.tap_enclosure")


def draw_ring(canvas: Canvas, kind: str, inner: kdb.Box, width: int | None = None) -> kdb.Box:
    """A closed tap ring around inner; returns the outer box."""
    kit = canvas.kit
    if kind not in RING_KINDS:
        raise ValueError(f"ring kind {kind!r} is not one of {', '.join(RING_KINDS)}")
    if width is None:
        width = ring_width(canvas)
    if width < ring_width(canvas):
        raise ValueError(f"ring width {width} nm is below a contacted tap "
                         f"({ring_width(canvas)} nm, {kit.rule_names['licon.tap_enclosure']})")
    kit.on_grid(width, "ring width")
    x0, y0, x1, y1 = inner.left, inner.bottom, inner.right, inner.top
    outer = kdb.Box(x0 - width, y0 - width, x1 + width, y1 + width)
    sides = {
        "bottom": (outer.left, outer.bottom, outer.right, y0),
        "top": (outer.left, y1, outer.right, outer.top),
        "left": (outer.left, y0, x0, y1),
        "right": (x1, y0, outer.right, y1),
    }

    implant = kit.rule("implant.enclosure")
    licon = kit.rule("licon.size")
    mcon = kit.rule("mcon.size")
    inset = kit.rule("licon.tap_enclosure")
    end_margin = 100
    for side, (sx0, sy0, sx1, sy1) in sides.items():
        for layer in ("tap", "li", "met1"):
            canvas.box(layer, sx0, sy0, sx1, sy1)
        canvas.box(RING_KINDS[kind]["implant"], sx0 - implant, sy0 - implant, sx1 + implant, sy1 + implant)
        horizontal = side in ("bottom", "top")
        # Rows across a wide ring keep the tap enclosure from both of its edges. The
        # side rows stop end_margin short of the inner corners, which leaves at least
        # inset + end_margin to the last row of the top and bottom sides.
        for cut, size, space in (("licon", licon, kit.rule("licon.space")),
                                 ("mcon", mcon, kit.rule("mcon.space"))):
            if horizontal:
                along = cut_positions(sx0 + inset, sx1 - inset, size, space, kit.grid)
                across = cut_positions(sy0 + inset, sy1 - inset, size, space, kit.grid)
                boxes = [(a, b) for b in across for a in along]
            else:
                along = cut_positions(sy0 + end_margin, sy1 - end_margin, size, space, kit.grid)
                across = cut_positions(sx0 + inset, sx1 - inset, size, space, kit.grid)
                boxes = [(b, a) for b in across for a in along]
            for bx, by in boxes:
                canvas.box(cut, bx, by, bx + size, by + size)

    if RING_KINDS[kind]["well"]:
        grow = kit.rule("nwell.ntap_enclosure")
        canvas.box("nwell", outer.left - grow, outer.bottom - grow, outer.right + grow, outer.top + grow)
    return outer
