from dataclasses import dataclass, field
from string import ascii_lowercase

import klayout.db as kdb

from motlay.draw.mim import check_unit, draw_unit, island_size, met3_clearance, mim_unit, placed, wire_width
from motlay.draw.ring import draw_ring
from motlay.kit import Kit
from motlay.primitives.base import RING_MARGIN, Capacitor, Primitive, new_canvas

TRACK_GAP = 200    # between met1 tracks and between met2 spines
PAD_GAP = 200      # from a pad to the first track beyond it
DUMMY = -1


@dataclass
class Zone:
    """The met1 tracks that collect one kind of pad of one row."""
    downward: bool
    edge: int                                    # y where the pads end towards the tracks
    inside: int                                  # y inside every pad, where the drops start
    nets: list[str] = field(default_factory=list)
    drops: dict[str, list[tuple[int, int]]] = field(default_factory=dict)

    def track(self, net: str, width: int) -> tuple[int, int]:
        k = self.nets.index(net)
        if self.downward:
            top = self.edge - PAD_GAP - k * (width + TRACK_GAP)
            return top - width, top
        bottom = self.edge + PAD_GAP + k * (width + TRACK_GAP)
        return bottom, bottom + width


# COMMON CENTROID PATTERNS

def _count(value, what: str, least: int):
    if not isinstance(value, int) or isinstance(value, bool) or value < least:
        raise ValueError(f"{what} = {value!r} must be a whole number of at least {least}")


def _abba(index: int) -> int:
    return (index + 1) // 2 % 2


def common_centroid(rows: int, columns: int, groups: int) -> list[list[int]]:
    """Group index of every matched unit, row by row from the bottom.

    Turning the array by 180 degrees about its centre maps every pattern onto itself.
    With two groups the turn swaps A and B, so the wiring of B is the turned wiring of A
    and both groups see the same parasitic capacitance. With more groups each group is
    made of unit pairs that face each other through the centre.
    """
    _count(rows, "rows", 1)
    _count(columns, "columns", 1)
    _count(groups, "groups", 2)
    if groups > len(ascii_lowercase):
        raise ValueError(f"groups = {groups}: at most {len(ascii_lowercase)} groups have port letters")
    if rows % 2:
        raise ValueError(f"rows = {rows}: the array is two halves turned against each other, so rows must be even")

    if groups == 2:
        if columns % 4 == 0:
            pattern = [[(_abba(j) + i) % 2 for j in range(columns)] for i in range(rows)]
        elif rows % 4 == 0 and columns % 2 == 0:
            pattern = [[(_abba(i) + j) % 2 for j in range(columns)] for i in range(rows)]
        else:
            raise ValueError(f"rows = {rows} and columns = {columns} have no common centroid in which A and B "
                             "turn into each other; use columns in fours, or rows in fours and even columns")
    else:
        pairs = rows * columns // 2
        if pairs % groups:
            raise ValueError(f"rows = {rows} and columns = {columns} give {pairs} facing unit pairs, "
                             f"which do not split into {groups} equal groups")
        pattern = [[0] * columns for _ in range(rows)]
        for k in range(pairs):
            i, j = divmod(k, columns)
            pattern[i][j] = pattern[rows - 1 - i][columns - 1 - j] = k % groups

    for group in range(groups):
        places = [(i, j) for i in range(rows) for j in range(columns) if pattern[i][j] == group]
        if len(places) * groups != rows * columns \
                or sum(2 * i - rows + 1 for i, _ in places) or sum(2 * j - columns + 1 for _, j in places):
            raise ValueError(f"group {ascii_lowercase[group].upper()} of {rows} x {columns} is off the centre")
    return pattern


# ARRAY

def capacitor_array(kit: Kit, name: str, unit: int = 5000, rows: int = 4, columns: int = 4,
                    groups: int = 2) -> Primitive:
    """rows x columns matched cap_mim_m3_1 units of unit x unit nm in common centroid, inside a ring of dummy units."""
    check_unit(kit, unit)
    pattern = common_centroid(rows, columns, groups)
    device = kit.device("cap_mim_m3_1")
    rail = device["body"]
    letters = ascii_lowercase[:groups]
    all_rows, all_columns = rows + 2, columns + 2

    def group_at(i: int, j: int) -> int:
        if 0 < i <= rows and 0 < j <= columns:
            return pattern[i - 1][j - 1]
        return DUMMY

    def plates(group: int) -> tuple[str, str]:
        if group == DUMMY:
            return rail, rail
        return f"t{letters[group]}", f"b{letters[group]}"

    def spine_side(net: str) -> str:
        return "left" if letters.index(net[1]) % 2 == 0 else "right"

    def ordered(nets: set[str], downward: bool) -> list[str]:
        # The turn maps a downward zone of the lower half onto an upward zone of the upper
        # half and the left spines onto the right ones, so the near side swaps with the half.
        near = "left" if downward else "right"
        wired = sorted((net for net in nets if net != rail),
                       key=lambda net: (spine_side(net) != near, letters.index(net[1])))
        return wired + ([rail] if rail in nets else [])

    # ZONE SIZES
    zone_nets = {}
    for i in range(all_rows):
        tops = {plates(group_at(i, j))[0] for j in range(all_columns)}
        bottoms = {plates(group_at(i, j))[1] for j in range(all_columns)}
        zone_nets[(i, "top")], zone_nets[(i, "bottom")] = tops, bottoms
    width = wire_width(kit)
    end = kit.rule("via1.size") // 2 + max(kit.rule("met1.via1_enclosure_end"), kit.rule("met2.via1_enclosure_end"))

    def span(count: int) -> int:
        return count * width + (count - 1) * TRACK_GAP

    top_tracks = max(len(nets) for (_, kind), nets in zone_nets.items() if kind == "top")
    bottom_tracks = max(len(nets) for (_, kind), nets in zone_nets.items() if kind == "bottom")

    # UNIT AND PITCH
    enclosure = kit.rule("met3.capm_enclosure")
    clearance = met3_clearance(kit)
    trial = mim_unit(kit, unit, clearance)
    pad_inset = trial.top_pad.bottom - (unit + clearance)
    offset = kit.snap_up(max(clearance, enclosure + span(top_tracks) + PAD_GAP - pad_inset))
    template = mim_unit(kit, unit, offset)
    island_top = offset + island_size(kit)[1]
    tab = -min(box.bottom for layer, box in template.shapes if layer == "met3")
    gap_y = max(template.top_pad.top - unit + 2 * PAD_GAP + span(bottom_tracks) - template.bottom_pad.bottom,
                island_top + clearance,
                tab + clearance,
                island_top + kit.rule("met3.wide_space") + tab,
                2 * island_top + kit.rule("met3.space"),
                2 * enclosure + kit.rule("capm.plate_space"))
    gap_x = 2 * enclosure + kit.rule("capm.plate_space")
    for layer, space in (("met2", kit.rule("met2.space")), ("met3", kit.rule("met3.wide_space")),
                         ("met4", kit.rule("met4.space"))):
        boxes = [box for name, box in template.shapes if name == layer]
        overhang = max(0, -min(box.left for box in boxes)) + max(0, max(box.right for box in boxes) - unit)
        gap_x = max(gap_x, overhang + space)
    pitch_x, pitch_y = unit + kit.snap_up(gap_x), unit + kit.snap_up(gap_y)
    turn_x = (all_columns - 1) * pitch_x + unit

    # UNITS
    canvas = new_canvas(kit, name)
    zones: dict[tuple[int, str], Zone] = {}
    for i in range(all_rows):
        turned = i >= all_rows // 2
        for j in range(all_columns):
            placement = placed(template, j * pitch_x, i * pitch_y, turned)
            draw_unit(canvas, placement)
            top, bottom = plates(group_at(i, j))
            for kind, net, pad, drop in (("top", top, placement.top_pad, placement.top_drop),
                                         ("bottom", bottom, placement.bottom_pad, placement.bottom_drop)):
                edge = pad.bottom if placement.downward else pad.top
                zone = zones.setdefault((i, kind), Zone(placement.downward, edge, pad.center().y,
                                                        ordered(zone_nets[(i, kind)], placement.downward)))
                zone.drops.setdefault(net, []).append(drop)

    # DROPS TO THE TRACKS
    via1 = kit.rule("via1.size")

    def cut(x: int, y: int):
        canvas.box("via1", x - via1 // 2, y - via1 // 2, x - via1 // 2 + via1, y - via1 // 2 + via1)

    for zone in zones.values():
        for net, drops in zone.drops.items():
            y0, y1 = zone.track(net, width)
            middle = (y0 + y1) // 2
            for x0, x1 in drops:
                if zone.downward:
                    canvas.box("met2", x0, middle - end, x1, zone.inside)
                else:
                    canvas.box("met2", x0, zone.inside, x1, middle + end)
                cut((x0 + x1) // 2, middle)

    # SPINES
    met2 = canvas.region("met2").bbox()
    spines: dict[str, kdb.Box] = {}
    for side in ("left", "right"):
        nets = [net for letter in letters for net in (f"t{letter}", f"b{letter}") if spine_side(net) == side]
        for k, net in enumerate(nets):
            middles = [sum(zone.track(net, width)) // 2 for zone in zones.values() if net in zone.nets]
            if side == "left":
                x1 = met2.left - TRACK_GAP - k * (width + TRACK_GAP)
                x0 = x1 - width
            else:
                x0 = met2.right + TRACK_GAP + k * (width + TRACK_GAP)
                x1 = x0 + width
            spines[net] = canvas.box("met2", x0, min(middles) - end, x1, max(middles) + end)

    # TRACKS
    rail_tracks = []
    for zone in zones.values():
        for net, drops in zone.drops.items():
            y0, y1 = zone.track(net, width)
            middles = [(x0 + x1) // 2 for x0, x1 in drops]
            if net == rail:
                left = [x for x in middles if 2 * x < turn_x]
                right = [x for x in middles if 2 * x >= turn_x]
                if left:
                    rail_tracks.append(("left", kdb.Box(min(left) - end, y0, max(left) + end, y1)))
                if right:
                    rail_tracks.append(("right", kdb.Box(min(right) - end, y0, max(right) + end, y1)))
                continue
            spine = spines[net].center().x
            cut(spine, (y0 + y1) // 2)
            if spine_side(net) == "left":
                canvas.box("met1", spine - end, y0, max(middles) + end, y1)
            else:
                canvas.box("met1", min(middles) - end, y0, spine + end, y1)

    # RING AND RAIL TIES
    content = canvas.bbox()
    for _, box in rail_tracks:
        content += box
    inner = content.enlarged(RING_MARGIN, RING_MARGIN)
    outer = draw_ring(canvas, "substrate", inner)
    for side, box in rail_tracks:
        if side == "left":
            canvas.box("met1", outer.left, box.bottom, box.right, box.top)
        else:
            canvas.box("met1", box.left, box.bottom, outer.right, box.top)

    # PORT LABELS
    ports = [net for letter in letters for net in (f"t{letter}", f"b{letter}")] + [rail]
    primitive = Primitive(name, kit, canvas.layout, canvas.cell, ports)
    for net, spine in spines.items():
        canvas.label("met2", net, spine.center().x, spine.center().y, spine)
        primitive.pins[net] = [spine]
    pin = kdb.Box(outer.left, inner.bottom, inner.left, inner.top)
    canvas.label("met1", rail, pin.center().x, pin.center().y, pin)
    primitive.pins[rail] = [pin]

    # DEVICES
    counts: dict[str, int] = {}
    for i in range(all_rows):
        for j in range(all_columns):
            group = group_at(i, j)
            label = "dummy" if group == DUMMY else letters[group].upper()
            prefix = "D" if group == DUMMY else label
            counts[prefix] = counts.get(prefix, 0) + 1
            top, bottom = plates(group)
            primitive.devices.append(Capacitor(f"{prefix}{counts[prefix]}", device["model"], top, bottom,
                                               unit, unit, label))
    return primitive
