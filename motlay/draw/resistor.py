from dataclasses import dataclass

import klayout.db as kdb

from motlay.draw.canvas import Canvas, cut_array, cut_positions
from motlay.kit import Kit

DUMMY = "dummy"


@dataclass
class Segment:
    name: str                          # device name in the netlist
    group: str                         # A, B, ... or dummy
    x0: int
    x1: int
    heads: tuple[kdb.Box, kdb.Box]     # met1 over the bottom and the top contact head


@dataclass
class ResistorRow:
    w: int
    l: int
    segments: list[Segment]
    body: tuple[int, int]              # polyres y-span
    x0: int = 0
    x1: int = 0
    bottom: int = 0                    # lowest met1 edge
    top: int = 0                       # highest met1 edge


def shortest_length(kit: Kit) -> int:
    # Magic takes the li.5 overlap at each head off the drawn body before it checks the width rule.
    return kit.rule("polyres.min_body") + 2 * kit.rule("li.licon_enclosure_end")


def check_size(kit: Kit, w: int, l: int):
    widths = kit.device("res_high_po")["widths"]
    if not isinstance(w, int) or not isinstance(l, int):
        raise ValueError("w and l are integers in nm")
    if w not in widths:
        raise ValueError(f"w = {w} nm is not one of the res_high_po widths "
                         f"{', '.join(str(width) for width in widths)} nm (rpm.1b to rpm.1f)")
    kit.on_grid(l, "l")
    shortest = shortest_length(kit)
    if l < shortest:
        raise ValueError(f"l = {l} nm is below {shortest} nm, the {kit.rule_names['polyres.min_body']} "
                         f"body of {kit.rule('polyres.min_body')} nm plus the "
                         f"{kit.rule_names['li.licon_enclosure_end']} overlap at each head")


def head_length(kit: Kit) -> int:
    """Poly beyond the polyres marker at each end, the contact slot and its poly enclosure."""
    return kit.rule("polyres.slot_length") + kit.rule("licon.poly_enclosure_end")


def slot_positions(kit: Kit, w: int) -> list[int]:
    """Left edges of the contact slots across a head, from the segment's left edge."""
    border = kit.rule("licon.poly_enclosure_end")
    return cut_positions(border, w - border, kit.rule("polyres.slot_width"),
                         kit.rule("polyres.slot_space"), kit.grid)


def draw_segment(canvas: Canvas, x: int, w: int, l: int, y: int = 0) -> tuple[kdb.Box, kdb.Box]:
    """One res_high_po body with a contact head at each end; returns the met1 of both heads."""
    kit = canvas.kit
    head = head_length(kit)
    slot_width = kit.rule("polyres.slot_width")
    slot_length = kit.rule("polyres.slot_length")
    li_over = kit.rule("li.licon_enclosure_end")
    mcon = kit.rule("mcon.size")
    m1_over = kit.rule("met1.mcon_enclosure_end")

    canvas.box("poly", x, y, x + w, y + 2 * head + l)
    canvas.box("polyres", x, y + head, x + w, y + head + l)

    # CONTACT HEADS
    # The slots start at the polyres edge, which is where the kit's extraction takes the body to end.
    slots = [x + offset for offset in slot_positions(kit, w)]
    if not slots:
        raise ValueError(f"w = {w} nm leaves no room for a {kit.rule_names['polyres.slot_width']} contact slot")
    heads = []
    for y0 in (y + head - slot_length, y + head + l):
        for sx in slots:
            canvas.box("licon", sx, y0, sx + slot_width, y0 + slot_length)
        li = (slots[0] - li_over, y0 - li_over, slots[-1] + slot_width + li_over, y0 + slot_length + li_over)
        canvas.box("li", *li)
        cuts = cut_array(canvas, "mcon", *li, mcon, kit.rule("mcon.space"))
        heads.append(canvas.box("met1", min(cut.left for cut in cuts) - m1_over,
                                min(cut.bottom for cut in cuts) - m1_over,
                                max(cut.right for cut in cuts) + m1_over,
                                max(cut.top for cut in cuts) + m1_over))
    return heads[0], heads[1]


def widen(x0: int, x1: int, minimum: int, grid: int) -> tuple[int, int]:
    short = minimum - (x1 - x0)
    if short <= 0:
        return x0, x1
    half = -(-short // (2 * grid)) * grid
    return x0 - half, x1 + half


def draw_resistor_row(canvas: Canvas, w: int, l: int, sequence: list[str], x_start: int = 0,
                      y_start: int = 0) -> ResistorRow:
    """Segments side by side in the order of sequence, a group letter or dummy for each."""
    kit = canvas.kit
    check_size(kit, w, l)
    if len(sequence) < 2 or sequence[0] != DUMMY or sequence[-1] != DUMMY:
        raise ValueError(f"a resistor row must begin and end with a {DUMMY} segment, not {sequence!r}")
    for group in sequence:
        if group != DUMMY and not (isinstance(group, str) and len(group) == 1 and "A" <= group <= "Z"):
            raise ValueError(f"segment group {group!r} is neither a capital letter nor {DUMMY}")

    head = head_length(kit)
    pitch = w + kit.rule("poly.space")
    counts: dict[str, int] = {}
    segments = []
    for index, group in enumerate(sequence):
        counts[group] = counts.get(group, 0) + 1
        name = f"R{'D' if group == DUMMY else group}{counts[group]}"
        x = x_start + index * pitch
        segments.append(Segment(name, group, x, x + w, draw_segment(canvas, x, w, l, y_start)))
    row = ResistorRow(w, l, segments, (y_start + head, y_start + head + l), x_start, segments[-1].x1)
    row.bottom = min(segment.heads[0].bottom for segment in segments)
    row.top = max(segment.heads[1].top for segment in segments)

    # MARKERS AND IMPLANTS
    height = 2 * head + l
    for layer, rule in (("rpm", "rpm.enclosure"), ("psdm", "polyres.psdm_enclosure"),
                        ("npc", "polyres.npc_enclosure")):
        grow = kit.rule(rule)
        x0, x1 = row.x0 - grow, row.x1 + grow
        y0, y1 = -grow, height + grow
        if layer == "rpm":
            x0, x1 = widen(x0, x1, kit.rule("rpm.width"), kit.grid)
            y0, y1 = widen(y0, y1, kit.rule("rpm.width"), kit.grid)
        canvas.box(layer, x0, y_start + y0, x1, y_start + y1)
    return row
