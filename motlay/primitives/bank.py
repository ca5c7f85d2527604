import re

import klayout.db as kdb

from motlay.draw.bus import BUS_GAP, BUS_WIDTH, WIDE_BUS, Bus, draw_buses, place_buses, via_column
from motlay.draw.mos import Finger, Row, arrange, check_size, draw_row
from motlay.kit import Kit
from motlay.primitives.base import Device, Primitive, new_canvas, ring_around, tie_rail_buses
from motlay.primitives.pair import FlippedCanvas, renumber_dummies

NAME = re.compile(r"[A-Za-z]\w*")


def check_devices(devices, rail: str) -> list[tuple[str, str, str, int]]:
    if not isinstance(devices, (list, tuple)) or not devices:
        raise ValueError("a bank needs at least one device")
    checked, names = [], set()
    for entry in devices:
        if not isinstance(entry, (list, tuple)) or len(entry) != 4:
            raise ValueError(f"device {entry!r} is not (name, gate, drain, units)")
        name, gate, drain, units = entry
        if not isinstance(name, str) or not NAME.fullmatch(name) or name == "dummy":
            raise ValueError(f"device name {name!r} is not a netlist name")
        if name in names:
            raise ValueError(f"device {name} is listed twice")
        names.add(name)
        for net, what in ((gate, "gate"), (drain, "drain")):
            if not isinstance(net, str) or not NAME.fullmatch(net):
                raise ValueError(f"device {name}: {what} net {net!r} is not a netlist name")
            if net == rail:
                raise ValueError(f"device {name}: its {what} is on the rail {rail}")
        if not isinstance(units, int) or units < 2 or units % 2:
            raise ValueError(f"device {name}: units = {units!r} must be even and at least 2, "
                             f"half on each side of the row centre")
        checked.append((name, gate, drain, units))
    return checked


def half_islands(devices: list[tuple[str, str, str, int]], fingers: int) -> list[list[tuple[str, int]]]:
    """Islands of the left half of the row, outermost first, as (device, units) blocks.

    With an odd number of fingers a unit has its source at one end and its drain at
    the other, so a block of an odd number of units can only stand at an island end,
    where no other device has to share its last region. The innermost island takes
    every even block, and the odd blocks left over go in pairs into islands of their own.
    """
    blocks = [(name, units // 2) for name, _, _, units in devices]
    if fingers % 2 == 0:
        return [blocks]
    odd = [block for block in blocks if block[1] % 2]
    even = [block for block in blocks if block[1] % 2 == 0]
    if len(odd) % 2:
        inner, rest = even + odd[:1], odd[1:]
    elif odd:
        inner, rest = odd[:1] + even + odd[1:2], odd[2:]
    else:
        inner, rest = even, []
    return [rest[k:k + 2] for k in range(0, len(rest), 2)] + [inner]


def mirrored(islands: list[list[tuple[str, int]]]) -> list[list[tuple[str, int]]]:
    return [island[::-1] for island in islands[::-1]]


def unit_islands(islands: list[list[tuple[str, int]]], table: dict[str, tuple[str, str]], rail: str,
                 fingers: int, counts: dict[str, int]) -> list[list[tuple]]:
    result = []
    for island in islands:
        units = []
        for name, count in island:
            gate, drain = table[name]
            for _ in range(count):
                counts[name] = counts.get(name, 0) + 1
                units.append((f"{name}_{counts[name]}", gate, rail, drain, name, fingers))
        result.append(units)
    return result


def arranged_row(islands: list[list[tuple]], rail: str, dummies: int) -> list[Finger | None]:
    fingers = arrange(islands, rail, dummies)
    for left, right in zip(fingers, fingers[1:]):
        if left is not None and right is not None and left.right != right.left:
            raise ValueError(f"{left.name} and {right.name} share no region; the row would break between them")
    return fingers


def bank(kit: Kit, name: str, kind: str, w: int, l: int, fingers: int, devices: list[tuple],
         dummies: int = 1, rows: int = 1) -> Primitive:
    """Units of one size on a shared source rail, in a palindrome about the row centre."""
    if kind not in kit.mos_kinds():
        raise ValueError(f"bank kind {kind!r} is not one of {', '.join(kit.mos_kinds())}")
    check_size(kit, kind, w, l, fingers)
    if not isinstance(dummies, int) or dummies < 0:
        raise ValueError(f"dummies = {dummies!r} must be a count")
    if rows not in (1, 2):
        raise ValueError(f"rows = {rows!r}: a bank is drawn in one row or folded into two")
    device = kit.device(kind)
    rail = device["body"]
    devices = check_devices(devices, rail)
    table = {entry[0]: (entry[1], entry[2]) for entry in devices}

    # NETS AND BUSES
    gates = list(dict.fromkeys(gate for _, gate, _, _ in devices))
    drains = list(dict.fromkeys(drain for _, _, drain, _ in devices))
    ports = list(dict.fromkeys(net for _, gate, drain, _ in devices for net in (gate, drain))) + [rail]
    bottom = [rail] + drains
    top = gates + ([rail] if dummies else [])
    widths = {rail: WIDE_BUS}

    # PALINDROME
    half = half_islands(devices, fingers)
    counts: dict[str, int] = {}
    canvas = new_canvas(kit, name)
    if rows == 1:
        full = half[:-1] + [half[-1] + half[-1][::-1]] + mirrored(half[:-1])
        row = draw_row(canvas, kind, w, l, arranged_row(unit_islands(full, table, rail, fingers, counts),
                                                          rail, dummies))
        drawn = [row]
        buses = list(place_buses(canvas, row, bottom, top, widths).values())
        joined = [net for net in top if net in drains]
    else:
        drawn, buses = fold(canvas, kind, w, l, half, table, rail, fingers, dummies, bottom, top, widths, counts)
        joined = [net for net in bottom[::-1] + top if net != rail]

    # COLUMNS JOINING BUSES OF ONE NET
    columns = {}
    x1 = min(bus.x0 for bus in buses) - BUS_GAP
    for net in dict.fromkeys(joined):
        members = [bus for bus in buses if bus.net == net]
        x0 = x1 - BUS_WIDTH
        columns[net] = canvas.box("met1", x0, min(bus.y0 for bus in members), x1, max(bus.y1 for bus in members))
        for bus in members:
            via_column(canvas, x0 + BUS_WIDTH // 2, bus.y0, bus.y1)
            bus.x0 = x0
        x1 = x0 - BUS_GAP
    draw_buses(canvas, dict(enumerate(buses)))

    # RING AND RAIL TIES
    inner, outer = ring_around(canvas, "nwell" if device["well"] else "substrate")
    tie_rail_buses(canvas, [bus for bus in buses if bus.net == rail], inner, outer)

    # PORT LABELS
    primitive = Primitive(name, kit, canvas.layout, canvas.cell, ports)
    for port in ports:
        if port == rail:
            pin, metal = kdb.Box(outer.left, inner.bottom, inner.left, inner.top), "met1"
        elif rows == 2:
            column = columns[port]
            middle = kit.snap_up(column.center().y - BUS_WIDTH // 2)
            pin, metal = kdb.Box(column.left, middle, column.right, middle + BUS_WIDTH), "met1"
        else:
            bus = next(bus for bus in buses if bus.net == port)
            pin, metal = kdb.Box(bus.x0, bus.y0, bus.x0 + BUS_WIDTH, bus.y1), "met2"
        canvas.label(metal, port, pin.center().x, pin.center().y, pin)
        primitive.pins[port] = [pin]

    for row in drawn:
        for finger in row.fingers:
            primitive.devices.append(Device(finger.name, device["model"], finger.left, finger.gate,
                                            finger.right, rail, w, l, finger.group))
    return primitive


def fold(canvas, kind: str, w: int, l: int, half: list[list[tuple[str, int]]], table: dict[str, tuple[str, str]],
         rail: str, fingers: int, dummies: int, bottom: list[str], top: list[str], widths: dict[str, int],
         counts: dict[str, int]) -> tuple[list[Row], list[Bus]]:
    """The left half of the palindrome above, the right half below and upside down.

    Read left to right the lower row is the upper one reversed, so the two rows are
    point-symmetric about the cell centre and every device has its centroid there.
    """
    upper = draw_row(canvas, kind, w, l, arranged_row(unit_islands(half, table, rail, fingers, counts),
                                                      rail, dummies))
    upper_buses = list(place_buses(canvas, upper, bottom, top, widths).values())

    # Both rows put their last bottom bus at the same local height, so mirroring
    # about BUS_GAP / 2 below it leaves the two innermost buses one gap apart.
    offset = 2 * upper_buses[len(bottom) - 1].y0 - BUS_GAP
    flipped = FlippedCanvas(canvas, offset)
    lower_units = unit_islands(mirrored(half), table, rail, fingers, counts)
    lower = draw_row(flipped, kind, w, l, renumber_dummies(arranged_row(lower_units, rail, dummies), len(half)))
    lower_buses = [Bus(bus.net, bus.side, offset - bus.y1, offset - bus.y0, bus.x0, bus.x1)
                   for bus in place_buses(flipped, lower, bottom, top, widths).values()]
    return [upper, lower], upper_buses + lower_buses
