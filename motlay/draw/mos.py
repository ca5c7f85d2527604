from dataclasses import dataclass, field

from motlay.draw.canvas import Canvas, cut_array, cut_positions
from motlay.kit import Kit


@dataclass
class Finger:
    name: str          # device name in the netlist
    gate: str
    left: str
    right: str
    group: str         # A, B, ... or dummy


@dataclass
class Unit:
    """Consecutive fingers that share a gate strap."""
    name: str
    gate: str
    group: str
    fingers: int


@dataclass
class Region:
    net: str
    x0: int
    x1: int
    strip: tuple[int, int]     # met1 strip x-span
    top: int                   # met1 top


@dataclass
class Strap:
    net: str
    x0: int
    x1: int
    stub: tuple[int, int]      # met1 stub x-span
    top: int                   # met1 top


@dataclass
class Row:
    kind: str
    w: int
    l: int
    fingers: list[Finger]
    regions: list[Region] = field(default_factory=list)
    straps: list[Strap] = field(default_factory=list)
    gates: list[tuple[int, int]] = field(default_factory=list)
    diff_boxes: list[tuple[int, int, int, int]] = field(default_factory=list)
    bottom: int = 0            # lowest drawn edge
    top: int = 0               # highest drawn edge
    x0: int = 0
    x1: int = 0


def check_size(kit: Kit, kind: str, w: int, l: int, fingers: int):
    device = kit.device(kind)
    if not isinstance(w, int) or not isinstance(l, int):
        raise ValueError("w and l are integers in nm")
    kit.on_grid(w, "w")
    kit.on_grid(l, "l")
    if w < kit.rule("diff.mos_width"):
        raise ValueError(f"w = {w} nm is below {kit.rule_names['diff.mos_width']} "
                         f"({kit.rule('diff.mos_width')} nm)")
    if l < kit.rule("poly.width"):
        raise ValueError(f"l = {l} nm is below {kit.rule_names['poly.width']} "
                         f"({kit.rule('poly.width')} nm)")
    if l < device["min_l"]:
        raise ValueError(f"l = {l} nm is below the shortest {device['model']} ({device['min_l']} nm)")
    if not isinstance(fingers, int) or fingers < 1:
        raise ValueError(f"fingers = {fingers!r}: at least one finger is needed")


def unit_choices(name: str, gate: str, source: str, drain: str, group: str, count: int) -> list[list[Finger]]:
    """Every distinct way to draw a unit of count fingers, by its sequence of regions."""
    choices, seen = [], set()
    for first, second in ((source, drain), (drain, source)):
        nets = [first if k % 2 == 0 else second for k in range(count + 1)]
        for sequence in (nets, nets[::-1]):
            if tuple(sequence) not in seen:
                seen.add(tuple(sequence))
                choices.append([Finger(f"{name}_{k + 1}", gate, sequence[k], sequence[k + 1], group)
                                for k in range(count)])
    return choices


def orient(units: list[tuple[str, str, str, str, str, int]]) -> list[Finger]:
    """Flips the units of one diffusion island so that neighbours share a region.

    A break costs most. Among equal arrangements, a source region at either end of
    the island costs one, because an end region carries half the current of an
    inner one and so gives its unit less source resistance than the others. Each
    unit may also start on its drain (D S D rather than S D S).
    """
    options = [unit_choices(*unit) for unit in units]
    sources = {unit[2] for unit in units}

    def end_cost(net):
        return 1 if net in sources else 0

    cost = [end_cost(choice[0].left) for choice in options[0]]
    back = []
    for index in range(1, len(options)):
        step_cost, step_back = [], []
        for choice in options[index]:
            best = None
            for prev, prev_choice in enumerate(options[index - 1]):
                value = cost[prev] + 10 * (prev_choice[-1].right != choice[0].left)
                if best is None or value < best[0]:
                    best = (value, prev)
            step_cost.append(best[0])
            step_back.append(best[1])
        cost = step_cost
        back.append(step_back)

    final = [cost[k] + end_cost(choice[-1].right) for k, choice in enumerate(options[-1])]
    pick = final.index(min(final))
    picks = [pick]
    for step_back in reversed(back):
        pick = step_back[pick]
        picks.append(pick)
    picks.reverse()
    return [finger for index, pick in enumerate(picks) for finger in options[index][pick]]


def arrange(islands: list[list[tuple]], rail: str, dummies: int) -> list[Finger | None]:
    """Fingers of every island, each island closed by dummy gates, None between islands."""
    fingers: list[Finger | None] = []
    for number, units in enumerate(islands):
        island = orient(units)
        if dummies:
            island = add_dummies(island, rail, dummies, prefix=f"D{number + 1}")
        if fingers:
            fingers.append(None)
        fingers.extend(island)
    return fingers


def add_dummies(fingers: list[Finger], rail: str, count: int, prefix: str = "D") -> list[Finger]:
    left = [Finger(f"{prefix}L_{k + 1}", rail, fingers[0].left, fingers[0].left, "dummy")
            for k in range(count)]
    right = [Finger(f"{prefix}R_{k + 1}", rail, fingers[-1].right, fingers[-1].right, "dummy")
             for k in range(count)]
    return left + fingers + right


def pitches(kit: Kit, l: int) -> tuple[int, int]:
    """Inner and end source/drain widths."""
    licon = kit.rule("licon.size")
    gate_space = kit.rule("licon.gate_space")
    strap = licon + 2 * kit.rule("licon.poly_enclosure")
    inner = max(licon + 2 * gate_space, strap + kit.rule("poly.space") - l,
                kit.rule("met1.space") + strip_width(kit) - l)
    end = max(gate_space + licon + kit.rule("licon.diff_enclosure_end"),
              kit.rule("poly.diff_extension"))
    # an even number of grid steps keeps the contact centred in the end region
    return kit.snap_up(inner), -(-end // (2 * kit.grid)) * 2 * kit.grid


def strip_width(kit: Kit) -> int:
    return kit.rule("via1.size") + 2 * kit.rule("met1.via1_enclosure")


def draw_row(canvas: Canvas, kind: str, w: int, l: int, arranged: list[Finger | None],
             x_start: int = 0) -> Row:
    """Draws the fingers in order. Neighbours on one net share diffusion unless None stands between them."""
    kit = canvas.kit
    device = kit.device(kind)
    fingers = [finger for finger in arranged if finger is not None]
    breaks = set()
    for position, finger in enumerate(arranged):
        if finger is None:
            breaks.add(position - len(breaks) - 1)
    row = Row(kind, w, l, fingers)
    inner, end = pitches(kit, l)
    licon = kit.rule("licon.size")
    licon_space = kit.rule("licon.space")
    mcon = kit.rule("mcon.size")
    mcon_space = kit.rule("mcon.space")
    li_end = kit.rule("li.licon_enclosure_end") + kit.grid
    m1_side = kit.rule("met1.mcon_enclosure")
    m1_end = kit.rule("met1.mcon_enclosure_end")
    strip_half = strip_width(kit) // 2
    endcap = kit.rule("poly.endcap")
    diff_end = kit.rule("licon.diff_enclosure_end")

    # GATE AND DIFFUSION PLACES
    x = x_start
    region_spans = []          # (x0, x1, net)
    islands = []
    island_x0 = x
    region_spans.append((x, x + end, fingers[0].left))
    x += end
    for index, finger in enumerate(fingers):
        row.gates.append((x, x + l))
        x += l
        last = index == len(fingers) - 1
        if last or index in breaks or finger.right != fingers[index + 1].left:
            region_spans.append((x, x + end, finger.right))
            x += end
            islands.append((island_x0, x))
            if not last:
                x += kit.rule("diff.space")
                island_x0 = x
                region_spans.append((x, x + end, fingers[index + 1].left))
                x += end
        else:
            region_spans.append((x, x + inner, finger.right))
            x += inner
    row.x0, row.x1 = x_start, x

    for x0, x1 in islands:
        canvas.box("diff", x0, 0, x1, w)
        row.diff_boxes.append((x0, 0, x1, w))

    # SOURCE AND DRAIN CONTACTS
    sd_li_top = sd_m1_top = 0
    for x0, x1, net in region_spans:
        centre = kit.snap_up((x0 + x1) // 2 - licon // 2)
        cuts = cut_positions(diff_end, w - diff_end, licon, licon_space, kit.grid)
        if not cuts:
            raise ValueError(f"w = {w} nm leaves no room for a diffusion contact")
        for y in cuts:
            canvas.box("licon", centre, y, centre + licon, y + licon)
        li_y0, li_y1 = cuts[0] - li_end, cuts[-1] + licon + li_end
        canvas.box("li", centre, li_y0, centre + licon, li_y1)
        sd_li_top = max(sd_li_top, li_y1)
        mcons = cut_array(canvas, "mcon", centre, li_y0, centre + mcon, li_y1, mcon, mcon_space)
        m1_top = max(box.top for box in mcons) + m1_end
        sd_m1_top = max(sd_m1_top, m1_top)
        mid = centre + licon // 2
        row.regions.append(Region(net, x0, x1, (mid - strip_half, mid + strip_half), m1_top))

    # GATE POLY AND STRAPS
    poly_licon_y = max(w + kit.rule(device["poly_contact_space"]),
                       sd_li_top + kit.rule("li.space") + li_end,
                       w - diff_end + kit.rule("licon.npc_space") + kit.rule("npc.licon_enclosure"),
                       sd_m1_top + kit.rule("met1.space") + m1_end)
    poly_licon_y = kit.snap_up(poly_licon_y)
    strap_y0 = poly_licon_y - kit.rule("licon.poly_enclosure_end")
    strap_y1 = poly_licon_y + licon + kit.rule("licon.poly_enclosure_end")
    for x0, x1 in row.gates:
        canvas.box("poly", x0, -endcap, x1, strap_y1)

    strap_width = licon + 2 * kit.rule("licon.poly_enclosure")
    groups = []
    start = 0
    for index in range(1, len(fingers) + 1):
        if index == len(fingers) or fingers[index].gate != fingers[start].gate \
                or fingers[index].group != fingers[start].group:
            groups.append((start, index - 1))
            start = index

    npc_x0, npc_x1 = None, None
    for first, last in groups:
        x0, x1 = row.gates[first][0], row.gates[last][1]
        if x1 - x0 < strap_width:
            grow = kit.snap_up((strap_width - (x1 - x0)) // 2)
            x0, x1 = x0 - grow, x1 + grow
        canvas.box("poly", x0, strap_y0, x1, strap_y1)
        inset = kit.rule("licon.poly_enclosure")
        xs = cut_positions(x0 + inset, x1 - inset, licon, mcon_space, kit.grid)
        for cx in xs:
            canvas.box("licon", cx, poly_licon_y, cx + licon, poly_licon_y + licon)
            canvas.box("mcon", cx, poly_licon_y, cx + mcon, poly_licon_y + mcon)
        li_x0, li_x1 = xs[0], xs[-1] + licon
        canvas.box("li", li_x0, poly_licon_y - li_end, li_x1, poly_licon_y + licon + li_end)
        npc_x0 = li_x0 if npc_x0 is None else min(npc_x0, li_x0)
        npc_x1 = li_x1 if npc_x1 is None else max(npc_x1, li_x1)
        m1_x0, m1_x1 = li_x0 - m1_side, li_x1 + m1_side
        m1_y0, m1_y1 = poly_licon_y - m1_end, poly_licon_y + mcon + m1_end
        canvas.box("met1", m1_x0, m1_y0, m1_x1, m1_y1)
        mid = kit.snap_up((li_x0 + li_x1) // 2 - kit.grid // 2)
        row.straps.append(Strap(fingers[first].gate, x0, x1, (mid - strip_half, mid + strip_half), m1_y1))

    npc = kit.rule("npc.licon_enclosure")
    canvas.box("npc", npc_x0 - npc, poly_licon_y - npc, npc_x1 + npc, poly_licon_y + licon + npc)

    # IMPLANT AND WELL
    implant = kit.rule("implant.enclosure")
    canvas.box(device["implant"], row.x0 - implant, -implant, row.x1 + implant, w + implant)
    if device.get("vt"):
        canvas.box(device["vt"], *vt_box(kit, row, device["vt"]))

    row.bottom = -endcap
    row.top = max(strap.top for strap in row.straps)
    return row


def vt_box(kit: Kit, row: Row, layer: str) -> tuple[int, int, int, int]:
    """One threshold implant box over every gate of the row, the gaps between islands included.

    Grown by the gate enclosure alone, the box is at least poly.1a and difftap.2 plus
    twice the enclosure on a side, which clears the layer's width and area rules on sky130.
    """
    enclosure = kit.rule(f"{layer}.gate_enclosure")
    return row.gates[0][0] - enclosure, -enclosure, row.gates[-1][1] + enclosure, row.w + enclosure
