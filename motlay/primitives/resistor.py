import klayout.db as kdb

from motlay.draw.bus import BUS_GAP, BUS_WIDTH, WIDE_BUS
from motlay.draw.canvas import Canvas, cut_positions
from motlay.draw.resistor import DUMMY, ResistorRow, Segment, check_size, draw_resistor_row
from motlay.kit import Kit
from motlay.primitives.base import RING_MARGIN, Primitive, Resistor, new_canvas, ring_around

BUS_MARGIN = 100
BUS_SQUARES = 20       # longest bus, in squares of its own width
MAX_BUS = 2800         # stays below the 3 um met2 that m2.3ab spaces further apart
CONNECTIONS = ("parallel", "series")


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


def start_row(kit: Kit, name: str, w: int, l: int, sequence: list[str]):
    """The drawn segments of a row and the letters of its resistors."""
    rail = kit.device("res_high_po")["body"]
    model = kit.device("res_high_po")["model"]
    canvas = new_canvas(kit, name)
    row = draw_resistor_row(canvas, w, l, sequence)
    matched = [segment for segment in row.segments if segment.group != DUMMY]
    letters = sorted({segment.group for segment in matched})
    if not letters:
        raise ValueError("a resistor row needs at least one segment that is not a dummy")
    return rail, model, canvas, row, matched, letters


def resistor_row_primitive(kit: Kit, name: str, w: int, l: int, sequence: list[str]) -> Primitive:
    """One row of res_high_po segments in the order given, each group joined in parallel, inside a substrate ring."""
    rail, model, canvas, row, matched, letters = start_row(kit, name, w, l, sequence)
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

    pins = {port: kdb.Box(x0, y0, x0 + BUS_WIDTH, y1) for port, (y0, y1) in buses.items()}
    primitive = finish(canvas, row, name, [net for letter in letters for net in nets[letter]], pins)
    for segment in row.segments:
        plus, minus = (rail, rail) if segment.group == DUMMY else nets[segment.group]
        primitive.devices.append(Resistor(segment.name, model, plus, minus, rail, w, l, segment.group))
    return primitive


def dummy_runs(row: ResistorRow) -> list[list[Segment]]:
    """The dummy segments of a row, gathered into runs of neighbours."""
    runs: list[list[Segment]] = []
    previous = None
    for segment in row.segments:
        if segment.group == DUMMY:
            if previous != DUMMY:
                runs.append([])
            runs[-1].append(segment)
        previous = segment.group
    return runs


def tie_dummies(canvas: Canvas, row: ResistorRow, outer: kdb.Box, top: bool = True, bottom: bool = True):
    """Every run of dummies tied to the ring above its top heads and below its bottom heads."""
    for run in dummy_runs(row):
        first, last = run[0].heads, run[-1].heads
        if top:
            canvas.box("met1", first[1].left, first[1].bottom, last[1].right, outer.top)
        if bottom:
            canvas.box("met1", first[0].left, outer.bottom, last[0].right, first[0].top)


def label_ports(canvas: Canvas, name: str, nets: list[str], pins: dict[str, kdb.Box],
                inner: kdb.Box, outer: kdb.Box) -> Primitive:
    """The primitive with a met2 label on every pin of pins and the rail's on the ring's left side."""
    kit = canvas.kit
    rail = kit.device("res_high_po")["body"]
    ports = nets + [rail]
    primitive = Primitive(name, kit, canvas.layout, canvas.cell, ports)
    for port in ports:
        if port == rail:
            pin = kdb.Box(outer.left, inner.bottom, inner.left, inner.top)
            canvas.label("met1", port, pin.center().x, pin.center().y, pin)
        else:
            pin = pins[port]
            canvas.label("met2", port, pin.center().x, pin.center().y, pin)
        primitive.pins[port] = [pin]
    return primitive


def ring_margin(kit: Kit) -> int:
    return max(RING_MARGIN, kit.rule("polyres.diff_space"))


def finish(canvas: Canvas, row: ResistorRow, name: str, nets: list[str], pins: dict[str, kdb.Box]) -> Primitive:
    """Ring, dummy ties and port labels; pins gives the met2 pin of every net."""
    # RING AND DUMMY TIES
    # Neighbouring dummies share one met1 plate to the ring at each end. Separate straps wider
    # than 3 um would leave a notch in the ring's met1 between them that Magic flags as met1.3a.
    inner, outer = ring_around(canvas, "substrate", ring_margin(canvas.kit))
    tie_dummies(canvas, row, outer)

    # PORT LABELS
    return label_ports(canvas, name, nets, pins, inner, outer)


def free_tracks(spans: list[tuple[int, int]]) -> list[int]:
    """A track for each x-span, counted from the row outwards, with no two spans of one track closer than BUS_GAP.

    The shortest spans take the nearest tracks, so a link nested inside a longer one
    lies between the row and the longer one.
    """
    taken: list[list[tuple[int, int]]] = []
    result = [0] * len(spans)
    for k in sorted(range(len(spans)), key=lambda k: (spans[k][1] - spans[k][0], spans[k][0])):
        x0, x1 = spans[k]
        track = 0
        while track < len(taken) and any(x0 < b + BUS_GAP and a < x1 + BUS_GAP for a, b in taken[track]):
            track += 1
        if track == len(taken):
            taken.append([])
        taken[track].append((x0, x1))
        result[k] = track
    return result


def strap_to_track(canvas: Canvas, head: kdb.Box, y0: int, y1: int):
    if y0 > head.top:
        canvas.box("met1", head.left, head.bottom, head.right, y1)
    else:
        canvas.box("met1", head.left, y0, head.right, head.top)
    via_array(canvas, head.left, head.right, y0, y1)


def series_row_primitive(kit: Kit, name: str, w: int, l: int, sequence: list[str]) -> Primitive:
    """One row of res_high_po segments in the order given, each group chained in series, inside a substrate ring.

    Every chain runs left to right with its links alternately over the top and the
    bottom heads, so a chain of even count has both of its ports on bottom heads and
    one of odd count ends on a top head. The p port leaves to the left and the n port
    to the right, which gives the inner groups of the mirrored repeats as much
    horizontal wire as the outer ones.
    """
    rail, model, canvas, row, matched, letters = start_row(kit, name, w, l, sequence)
    position = {segment.name: k for k, segment in enumerate(row.segments)}
    chains = {letter: [segment for segment in matched if segment.group == letter] for letter in letters}

    # NEIGHBOUR LINKS ON MET1
    links: dict[int, list[tuple[kdb.Box, kdb.Box]]] = {0: [], 1: []}
    for chain in chains.values():
        for k in range(1, len(chain)):
            side = k % 2
            first, second = chain[k - 1].heads[side], chain[k].heads[side]
            if position[chain[k].name] - position[chain[k - 1].name] == 1:
                canvas.box("met1", first.left, first.bottom, second.right, first.top)
            else:
                links[side].append((first, second))

    # LINK TRACKS ON MET2
    step = BUS_WIDTH + BUS_GAP
    depth = {}
    for side, pairs in links.items():
        assigned = free_tracks([(first.left, second.right) for first, second in pairs])
        for (first, second), track in zip(pairs, assigned):
            if side:
                y0 = row.top + BUS_GAP + track * step
            else:
                y0 = row.bottom - BUS_GAP - track * step - BUS_WIDTH
            y1 = y0 + BUS_WIDTH
            canvas.box("met2", first.left, y0, second.right, y1)
            strap_to_track(canvas, first, y0, y1)
            strap_to_track(canvas, second, y0, y1)
        depth[side] = max(assigned, default=-1) + 1

    # PORT TRACKS
    # The n port of a chain of odd count has a track of its own above the top links.
    x0 = min(segment.heads[0].left for segment in matched) - BUS_MARGIN
    x1 = max(segment.heads[0].right for segment in matched) + BUS_MARGIN
    odd = [letter for letter in letters if len(chains[letter]) % 2]
    pins = {}
    for number, letter in enumerate(letters):
        chain = chains[letter]
        y1 = row.bottom - BUS_GAP - (depth[0] + number) * step
        y0 = y1 - BUS_WIDTH
        n0, n1 = y0, y1
        if letter in odd:
            n0 = row.top + BUS_GAP + (depth[1] + odd.index(letter)) * step
            n1 = n0 + BUS_WIDTH
        first, last = chain[0].heads[0], chain[-1].heads[len(chain) % 2]
        canvas.box("met2", x0, y0, first.right, y1)
        canvas.box("met2", last.left, n0, x1, n1)
        strap_to_track(canvas, first, y0, y1)
        strap_to_track(canvas, last, n0, n1)
        pins[f"{letter.lower()}p"] = kdb.Box(x0, y0, x0 + BUS_WIDTH, y1)
        pins[f"{letter.lower()}n"] = kdb.Box(x1 - BUS_WIDTH, n0, x1, n1)

    primitive = finish(canvas, row, name, list(pins), pins)
    nodes = {letter: [f"{letter.lower()}p"] + [f"{letter.lower()}{k}" for k in range(1, len(chain))]
             + [f"{letter.lower()}n"] for letter, chain in chains.items()}
    place = {segment.name: k for chain in chains.values() for k, segment in enumerate(chain)}
    for segment in row.segments:
        if segment.group == DUMMY:
            plus = minus = rail
        else:
            k = place[segment.name]
            plus, minus = nodes[segment.group][k], nodes[segment.group][k + 1]
        primitive.devices.append(Resistor(segment.name, model, plus, minus, rail, w, l, segment.group))
    return primitive


def resistor_array(kit: Kit, name: str, w: int = 1410, l: int = 10000, segments: int = 2,
                   resistors: int = 2, dummies: int = 1, connection: str = "parallel") -> Primitive:
    """Matched res_high_po resistors in mirrored repeats (ABBA, ABCCBA, ...) with dummy ends."""
    if connection not in CONNECTIONS:
        raise ValueError(f"connection {connection!r} is not one of {', '.join(CONNECTIONS)}")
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
    sequence = abba_sequence(resistors, segments, dummies)
    if connection == "series":
        return series_row_primitive(kit, name, w, l, sequence)
    return resistor_row_primitive(kit, name, w, l, sequence)


def check_chains(chains) -> list[tuple[str, int]]:
    """The chains of a string as (letter, count) pairs, or a ValueError that names the bad entry."""
    if isinstance(chains, (str, bytes)) or not hasattr(chains, "__iter__"):
        raise ValueError(f"chains = {chains!r} must be a list of (letter, count) pairs")
    pairs = []
    for entry in chains:
        if isinstance(entry, (str, bytes)) or not hasattr(entry, "__len__") or len(entry) != 2:
            raise ValueError(f"chain {entry!r} is not a (letter, count) pair")
        letter, count = entry
        if not (isinstance(letter, str) and len(letter) == 1 and "A" <= letter <= "Z"):
            raise ValueError(f"chain letter {letter!r} is not a capital letter")
        if isinstance(count, bool) or not isinstance(count, int):
            raise ValueError(f"chain {letter}: count {count!r} must be a whole number of segments")
        if count < 1:
            raise ValueError(f"chain {letter}: count {count} must be at least 1 segment")
        if letter in (pair[0] for pair in pairs):
            raise ValueError(f"chain {letter} is listed twice")
        pairs.append((letter, count))
    if len(pairs) < 2:
        raise ValueError(f"a resistor string matches at least two chains, not {len(pairs)}")
    odd = [letter for letter, count in pairs if count % 2]
    if len(odd) > 1:
        raise ValueError(f"chains {', '.join(odd)} have odd counts; only one chain can take the centre slot")
    return pairs


def string_sequence(chains: list[tuple[str, int]], dummies: int) -> list[str]:
    """Each chain halved into one block a side of the row centre, first chain outermost, odd unit in the middle."""
    half, centre = [], []
    for letter, count in chains:
        half += [letter] * (count // 2)
        centre += [letter] * (count % 2)
    return [DUMMY] * dummies + half + centre + half[::-1] + [DUMMY] * dummies


def check_dummies(dummies):
    if isinstance(dummies, bool) or not isinstance(dummies, int):
        raise ValueError(f"dummies = {dummies!r} must be a whole number")
    if dummies < 1:
        raise ValueError(f"dummies = {dummies}: each end of the row needs at least one dummy segment")


def resistor_string(kit: Kit, name: str, w: int, l: int, chains, dummies: int = 1) -> Primitive:
    """Series chains of unequal counts in one row of res_high_po units, all about one centroid."""
    pairs = check_chains(chains)
    check_dummies(dummies)
    check_size(kit, w, l)
    return series_row_primitive(kit, name, w, l, string_sequence(pairs, dummies))


def head_part(head: kdb.Box, width: int, left: bool) -> kdb.Box:
    if left:
        return kdb.Box(head.left, head.bottom, head.left + width, head.top)
    return kdb.Box(head.right - width, head.bottom, head.right, head.top)


def resistor_crossquad(kit: Kit, name: str, w: int = 1410, l: int = 24850, dummies: int = 1) -> Primitive:
    """Resistors A and B of two units in series, A B over B A, B drawn as A mirrored about the vertical centre line."""
    check_dummies(dummies)
    check_size(kit, w, l)
    rail = kit.device("res_high_po")["body"]
    model = kit.device("res_high_po")["model"]
    canvas = new_canvas(kit, name)
    ends = [DUMMY] * dummies

    # ROWS
    # rpm, psdm and npc close over the gap between the rows, where the edges of two rpm
    # boxes would stand closer than rpm.2 allows.
    lower = draw_resistor_row(canvas, w, l, ends + ["B", "A"] + ends)
    rise = lower.top - lower.bottom + 3 * BUS_GAP + 2 * BUS_WIDTH
    upper = draw_resistor_row(canvas, w, l, ends + ["A", "B"] + ends, y_start=rise)
    for layer in ("rpm", "psdm", "npc"):
        markers = canvas.region(layer)
        for piece in (kdb.Region(markers.bbox()) - markers).each():
            box = piece.bbox()
            canvas.box(layer, box.left, box.bottom, box.right, box.top)

    # DEVICE NAMES
    # The numbers run on from the upper row into the lower, so RA1 and RB1 are the upper units.
    counts: dict[str, int] = {}
    for segment in upper.segments + lower.segments:
        key = "D" if segment.group == DUMMY else segment.group
        counts[key] = counts.get(key, 0) + 1
        segment.name = f"R{key}{counts[key]}"
    a1, b1 = upper.segments[dummies:dummies + 2]
    b2, a2 = lower.segments[dummies:dummies + 2]

    # LINKS BETWEEN THE ROWS
    # A takes the upper track and B the lower. Each link has one short drop and one that
    # crosses the other's track, and the drops of B are those of A mirrored, so both links
    # carry the same met1, via1 and met2.
    enclosure = max(kit.rule("met1.via1_enclosure"), kit.rule("met2.via1_enclosure"))
    drop = (a1.heads[0].width() - kit.rule("met1.space")) // 2 // kit.grid * kit.grid
    if drop < kit.rule("via1.size") + 2 * enclosure:
        raise ValueError(f"w = {w} nm leaves a head too narrow for the two met1 drops of a cross-quad; "
                         f"use w = 1410 nm or wider")
    tracks = {"A": (upper.bottom - BUS_GAP - BUS_WIDTH, upper.bottom - BUS_GAP),
              "B": (lower.top + BUS_GAP, lower.top + BUS_GAP + BUS_WIDTH)}
    drops = {"A": (head_part(a1.heads[0], drop, True), head_part(a2.heads[1], drop, True)),
             "B": (head_part(b1.heads[0], drop, False), head_part(b2.heads[1], drop, False))}
    for letter, (y0, y1) in tracks.items():
        high, low = drops[letter]
        canvas.box("met2", min(high.left, low.left), y0, max(high.right, low.right), y1)
        strap_to_track(canvas, high, y0, y1)
        strap_to_track(canvas, low, y0, y1)

    # PORT TRACKS
    # Each port runs to the side that its unit stands on, for a met2 escape out of that side.
    x0 = a1.heads[0].left - BUS_MARGIN
    x1 = b1.heads[0].right + BUS_MARGIN
    top = (upper.top + BUS_GAP, upper.top + BUS_GAP + BUS_WIDTH)
    bottom = (lower.bottom - BUS_GAP - BUS_WIDTH, lower.bottom - BUS_GAP)
    pins = {}
    for port, head, (y0, y1), left in (("ap", a1.heads[1], top, True), ("an", a2.heads[0], bottom, False),
                                       ("bp", b1.heads[1], top, False), ("bn", b2.heads[0], bottom, True)):
        if left:
            canvas.box("met2", x0, y0, head.right, y1)
            pins[port] = kdb.Box(x0, y0, x0 + BUS_WIDTH, y1)
        else:
            canvas.box("met2", head.left, y0, x1, y1)
            pins[port] = kdb.Box(x1 - BUS_WIDTH, y0, x1, y1)
        strap_to_track(canvas, head, y0, y1)

    # RING AND DUMMY TIES
    # The dummy heads that face the gap between the rows share one plate to the side of the ring.
    inner, outer = ring_around(canvas, "substrate", ring_margin(kit))
    tie_dummies(canvas, upper, outer, bottom=False)
    tie_dummies(canvas, lower, outer, top=False)
    for high, low in zip(dummy_runs(upper), dummy_runs(lower)):
        y0, y1 = low[0].heads[1].bottom, high[0].heads[0].top
        if low[0] is lower.segments[0]:
            canvas.box("met1", outer.left, y0, low[-1].heads[1].right, y1)
        else:
            canvas.box("met1", low[0].heads[1].left, y0, outer.right, y1)

    # PORT LABELS
    primitive = label_ports(canvas, name, list(pins), pins, inner, outer)
    nodes = {"RA1": ("ap", "a1"), "RA2": ("a1", "an"), "RB1": ("bp", "b1"), "RB2": ("b1", "bn")}
    for segment in upper.segments + lower.segments:
        plus, minus = (rail, rail) if segment.group == DUMMY else nodes[segment.name]
        primitive.devices.append(Resistor(segment.name, model, plus, minus, rail, w, l, segment.group))
    return primitive
