import klayout.db as kdb

from motlay.draw.canvas import Canvas, cut_positions

RING_KINDS = {
    "substrate": {"implant": "psdm", "well": False},
    "nwell": {"implant": "nsdm", "well": True},
}


def ring_width(canvas: Canvas) -> int:
    kit = canvas.kit
    return kit.rule("licon.size") + 2 * kit.rule("licon.tap_enclosure")


def draw_ring(canvas: Canvas, kind: str, inner: kdb.Box, width: int | None = None,
              skip: str | None = None) -> kdb.Box:
    """A closed tap ring around inner; returns the outer box. skip leaves one side out."""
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
    if skip is not None:
        sides.pop(skip)

    implant = kit.rule("implant.enclosure")
    licon = kit.rule("licon.size")
    mcon = kit.rule("mcon.size")
    end_margin = 100
    for side, (sx0, sy0, sx1, sy1) in sides.items():
        for layer in ("tap", "li", "met1"):
            canvas.box(layer, sx0, sy0, sx1, sy1)
        canvas.box(RING_KINDS[kind]["implant"], sx0 - implant, sy0 - implant, sx1 + implant, sy1 + implant)
        horizontal = side in ("bottom", "top")
        for cut, size, space in (("licon", licon, kit.rule("licon.space")),
                                 ("mcon", mcon, kit.rule("mcon.space"))):
            if horizontal:
                inset = kit.rule("licon.tap_enclosure")
                along = cut_positions(sx0 + inset, sx1 - inset, size, space, kit.grid)
                across = cut_positions(sy0, sy1, size, space, kit.grid)[:1]
                boxes = [(a, across[0]) for a in along]
            else:
                along = cut_positions(sy0 + end_margin, sy1 - end_margin, size, space, kit.grid)
                across = cut_positions(sx0, sx1, size, space, kit.grid)[:1]
                boxes = [(across[0], a) for a in along]
            for bx, by in boxes:
                canvas.box(cut, bx, by, bx + size, by + size)

    if RING_KINDS[kind]["well"]:
        grow = kit.rule("nwell.ntap_enclosure")
        canvas.box("nwell", outer.left - grow, outer.bottom - grow, outer.right + grow, outer.top + grow)
    return outer
