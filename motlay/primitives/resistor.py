import klayout.db as kdb

from motlay.draw.bus import BUS_GAP, BUS_WIDTH, WIDE_BUS
from motlay.draw.canvas import Canvas, cut_positions
from motlay.draw.resistor import DUMMY, check_size, draw_resistor_row
from motlay.kit import Kit
from motlay.primitives.base import RING_MARGIN, Primitive, Resistor, new_canvas, ring_around

BUS_MARGIN = 100
BUS_SQUARES = 20       # longest bus, in squares of its own width
MAX_BUS = 2800         # stays below the 3 um met2 that m2.3ab spaces further apart


def abba_sequence(resistors: int, segments: int, dummies: int) -> list[str]:
    """Mirrored repeats such as ABBA or ABCCBA, closed by dummies."""
    letters = [chr(ord("A") + k) for k in range(resistors)]
    unit = letters + letters[::-1]
    return [DUMMY] * dummies + unit * (segments // 2) + [DUMMY] * dummies


def via_array(canvas: Canvas, x0: int, x1: int, y0: int, y1: int):
    """Every via1 that fits where a met1 strap of x0..x1 crosses a met2 bus of y0..y1."""
    kit = canvas.kit
    size, space = kit.rule("via1.size"), kit.rule("via1.space")
    side = max(kit.rule("met1.via1_enclosure"), kit.rule("met2.via1_enclosure"))
    end = max(kit.rule("met1.via1_enclosure_end"), kit.rule("met2.via1_enclosure_end"))
    for x in cut_positions(x0 + side, x1 - side, size, space, kit.grid):
        for y in cut_positions(y0 + end, y1 - end, size, space, kit.grid):
            canvas.box("via1", x, y, x + size, y + size)


def resistor_row_primitive(kit: Kit, name: str, w: int, l: int, sequence: list[str]) -> Primitive:
    """One row of res_high_po segments in the order given, each group joined in parallel, inside a substrate ring."""
    rail = kit.device("res_high_po")["body"]
    model = kit.device("res_high_po")["model"]
    canvas = new_canvas(kit, name)
    row = draw_resistor_row(canvas, w, l, sequence)
    matched = [segment for segment in row.segments if segment.group != DUMMY]
    letters = sorted({segment.group for segment in matched})
    if not letters:
        raise ValueError("a resistor row needs at least one segment that is not a dummy")
    nets = {letter: (f"{letter.lower()}p", f"{letter.lower()}n") for letter in letters}

    # BUSES
    # The top buses are stacked nearest first in letter order and the bottom ones in reverse,
    # so the two met1 straps of every segment add up to the same length for every group.
    # A bus carries the current of its outer segments further than that of its inner ones, so
    # its width grows with the row to keep that difference well inside the ratio budget.
    x0 = min(segment.heads[0].left for segment in matched) - BUS_MARGIN
    x1 = max(segment.heads[0].right for segment in matched) + BUS_MARGIN
    width = min(max(WIDE_BUS, kit.snap_up((x1 - x0) // BUS_SQUARES)), MAX_BUS)
    buses: dict[str, tuple[int, int]] = {}
    y = row.top + BUS_GAP
    for letter in letters:
        buses[nets[letter][0]] = (y, y + width)
        y += width + BUS_GAP
    y = row.bottom - BUS_GAP
    for letter in reversed(letters):
        buses[nets[letter][1]] = (y - width, y)
        y -= width + BUS_GAP
    for y0, y1 in buses.values():
        canvas.box("met2", x0, y0, x1, y1)

    # STRAPS TO THE BUSES
    for segment in matched:
        bottom, top = segment.heads
        plus, minus = nets[segment.group]
        y0, y1 = buses[plus]
        canvas.box("met1", top.left, top.bottom, top.right, y1)
        via_array(canvas, top.left, top.right, y0, y1)
        y0, y1 = buses[minus]
        canvas.box("met1", bottom.left, y0, bottom.right, bottom.top)
        via_array(canvas, bottom.left, bottom.right, y0, y1)

    # RING AND DUMMY TIES
    inner, outer = ring_around(canvas, "substrate", max(RING_MARGIN, kit.rule("polyres.diff_space")))
    for segment in row.segments:
        if segment.group == DUMMY:
            bottom, top = segment.heads
            canvas.box("met1", top.left, top.bottom, top.right, outer.top)
            canvas.box("met1", bottom.left, outer.bottom, bottom.right, bottom.top)

    # PORT LABELS
    ports = [net for letter in letters for net in nets[letter]] + [rail]
    primitive = Primitive(name, kit, canvas.layout, canvas.cell, ports)
    for port in ports:
        if port == rail:
            pin = kdb.Box(outer.left, inner.bottom, inner.left, inner.top)
            canvas.label("met1", port, pin.center().x, pin.center().y, pin)
        else:
            y0, y1 = buses[port]
            pin = kdb.Box(x0, y0, x0 + BUS_WIDTH, y1)
            canvas.label("met2", port, pin.center().x, pin.center().y, pin)
        primitive.pins[port] = [pin]

    for segment in row.segments:
        plus, minus = (rail, rail) if segment.group == DUMMY else nets[segment.group]
        primitive.devices.append(Resistor(segment.name, model, plus, minus, rail, w, l, segment.group))
    return primitive


def resistor_array(kit: Kit, name: str, w: int = 1410, l: int = 10000, segments: int = 2,
                   resistors: int = 2, dummies: int = 1) -> Primitive:
    """Matched res_high_po resistors in mirrored repeats (ABBA, ABCCBA, ...) with dummy ends."""
    for value, what in ((segments, "segments"), (resistors, "resistors"), (dummies, "dummies")):
        if not isinstance(value, int):
            raise ValueError(f"{what} = {value!r} must be a whole number")
    if segments < 2 or segments % 2:
        raise ValueError(f"segments = {segments} per resistor must be even and at least 2 for the mirrored repeats")
    if not 2 <= resistors <= 26:
        raise ValueError(f"resistors = {resistors}: an array holds 2 to 26 matched resistors")
    if dummies < 1:
        raise ValueError(f"dummies = {dummies}: each end of the row needs at least one dummy segment")
    check_size(kit, w, l)
    return resistor_row_primitive(kit, name, w, l, abba_sequence(resistors, segments, dummies))
