import re

import klayout.db as kdb

from motlay.kit import Kit
from motlay.draw.bus import BUS_GAP, BUS_WIDTH, WIDE_BUS, Bus, draw_buses, place_buses, via_column
from motlay.draw.canvas import Canvas
from motlay.draw.mos import Finger, arrange, check_size, draw_row
from motlay.primitives.base import Device, Primitive, mos_row_primitive, new_canvas, ring_around, tie_rail_buses

STYLES = ("abba", "crossquad")


def pair(kit: Kit, name: str, kind: str = "nfet", style: str = "abba", w: int = 4000, l: int = 1000,
         fingers: int = 2, dummies: int = 1) -> Primitive:
    """Matched pair A/B with a common source s, in one ABBA row or as ABBA over BAAB."""
    if style not in STYLES:
        raise ValueError(f"pair style {style!r} is not one of {', '.join(STYLES)}")
    if style == "crossquad":
        return crossquad_pair(kit, name, kind, w, l, fingers, dummies)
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


class FlippedCanvas(Canvas):
    """Draws into the cell of another canvas upside down, y becoming offset - y."""

    def __init__(self, canvas: Canvas, offset: int):
        super().__init__(canvas.kit, canvas.layout, canvas.cell)
        self.offset = offset

    def box(self, name: str, x0: int, y0: int, x1: int, y1: int) -> kdb.Box:
        # The caller keeps working in its own frame, so it gets back the unflipped box.
        super().box(name, x0, self.offset - y1, x1, self.offset - y0)
        return kdb.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def renumber_dummies(fingers: list[Finger | None], offset: int) -> list[Finger | None]:
    """Moves the island number in the dummy names on by offset, so that the rows share no name."""
    for finger in fingers:
        if finger is not None and finger.group == "dummy":
            finger.name = re.sub(r"^D(\d+)", lambda match: f"D{int(match[1]) + offset}", finger.name)
    return fingers


def crossquad_pair(kit: Kit, name: str, kind: str, w: int, l: int, fingers: int, dummies: int) -> Primitive:
    """ABBA over BAAB. The lower row is the upper one mirrored in y with A and B exchanged."""
    check_size(kit, kind, w, l, fingers)
    if not isinstance(dummies, int) or dummies < 0:
        raise ValueError(f"dummies = {dummies!r} must be a count")
    device = kit.device(kind)
    rail = device["body"]
    bottom = ["s", "da", "db"]
    top = ["ga", "gb"] + ([rail] if dummies else [])
    widths = {"s": WIDE_BUS}
    upper_islands = [
        [("A1", "ga", "s", "da", "A", fingers), ("B1", "gb", "s", "db", "B", fingers)],
        [("B2", "gb", "s", "db", "B", fingers), ("A2", "ga", "s", "da", "A", fingers)],
    ]
    lower_islands = [
        [("B3", "gb", "s", "db", "B", fingers), ("A3", "ga", "s", "da", "A", fingers)],
        [("A4", "ga", "s", "da", "A", fingers), ("B4", "gb", "s", "db", "B", fingers)],
    ]

    # UPPER ROW
    canvas = new_canvas(kit, name)
    upper = draw_row(canvas, kind, w, l, arrange(upper_islands, rail, dummies))
    upper_buses = list(place_buses(canvas, upper, bottom, top, widths).values())

    # LOWER ROW
    # Both rows put their last bottom bus at the same local height, so mirroring
    # about BUS_GAP / 2 below it leaves the two db buses one gap apart.
    offset = 2 * upper_buses[len(bottom) - 1].y0 - BUS_GAP
    flipped = FlippedCanvas(canvas, offset)
    lower_fingers = renumber_dummies(arrange(lower_islands, rail, dummies), len(lower_islands))
    lower = draw_row(flipped, kind, w, l, lower_fingers)
    lower_buses = [Bus(bus.net, bus.side, offset - bus.y1, offset - bus.y0, bus.x0, bus.x1)
                   for bus in place_buses(flipped, lower, bottom, top, widths).values()]
    buses = upper_buses + lower_buses

    # COLUMNS JOINING THE ROWS
    # The bus order of the two rows is a palindrome, so taking the nets from the
    # middle outwards nests every column inside the next and no two nets cross.
    columns = {}
    x1 = min(bus.x0 for bus in buses) - BUS_GAP
    for net in bottom[::-1] + [net for net in top if net != rail]:
        joined = [bus for bus in buses if bus.net == net]
        x0 = x1 - BUS_WIDTH
        column = canvas.box("met1", x0, min(bus.y0 for bus in joined), x1, max(bus.y1 for bus in joined))
        for bus in joined:
            via_column(canvas, x0 + BUS_WIDTH // 2, bus.y0, bus.y1)
            bus.x0 = x0
        columns[net] = column
        x1 = x0 - BUS_GAP
    draw_buses(canvas, {index: bus for index, bus in enumerate(buses)})

    # RING AND RAIL TIES
    inner, outer = ring_around(canvas, "nwell" if device["well"] else "substrate")
    tie_rail_buses(canvas, [bus for bus in buses if bus.net == rail], inner, outer)

    # PORT LABELS
    # Each port sits halfway along its column, so both rows see the same wire
    # from the pin to their devices.
    ports = ["da", "db", "ga", "gb", "s", rail]
    primitive = Primitive(name, kit, canvas.layout, canvas.cell, ports)
    for port in ports:
        if port == rail:
            pin = kdb.Box(outer.left, inner.bottom, inner.left, inner.top)
        else:
            column = columns[port]
            middle = kit.snap_up(column.center().y - BUS_WIDTH // 2)
            pin = kdb.Box(column.left, middle, column.right, middle + BUS_WIDTH)
        canvas.label("met1", port, pin.center().x, pin.center().y, pin)
        primitive.pins[port] = [pin]

    for row in (upper, lower):
        for finger in row.fingers:
            primitive.devices.append(Device(finger.name, device["model"], finger.left, finger.gate,
                                            finger.right, rail, w, l, finger.group))
    return primitive
