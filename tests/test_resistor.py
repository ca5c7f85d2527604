import math
import re
from collections import Counter
from pathlib import Path

import klayout.db as kdb
import pytest

import spice
from motlay.checks import centroid, rings
from motlay.checks.extract import read_gds
from motlay.checks.layout import extract, net_shapes
from motlay.draw.bus import BUS_GAP, BUS_WIDTH
from motlay.draw.resistor import DUMMY, shortest_length, slot_positions
from motlay.grid import GRID, build_cell
from motlay.primitives import resistor_array, resistor_crossquad, resistor_string
from motlay.primitives.resistor import abba_sequence, resistor_row_primitive, string_sequence

ARRAYS = [entry for entry in GRID["sky130"] if entry["primitive"] == "resistor_array"]
NAMES = [entry["cell"] for entry in ARRAYS]
PARALLEL = [entry["cell"] for entry in ARRAYS if entry.get("connection", "parallel") == "parallel"]
STANDIN = spice.case("standin_resistor.spice")


def abab_resistor_primitive(kit):
    """Four segments each of A and B in ABAB order, whose centroids lie one pitch apart."""
    sequence = [DUMMY] + ["A", "B"] * 4 + [DUMMY]
    return resistor_row_primitive(kit, "resistor_abab", 1410, 10000, sequence)


@pytest.fixture(scope="module")
def built(sky130, tmp_path_factory):
    out = tmp_path_factory.mktemp("resistors")
    result = {}
    for entry in ARRAYS:
        primitive = build_cell(sky130, entry)
        gds, _ = primitive.write(out)
        result[entry["cell"]] = (entry, primitive, gds)
    return result


# DRAWN DEVICES

def resistor_netlist(kit, gds: Path) -> tuple[kdb.Layout, kdb.Cell, kdb.LayoutToNetlist, kdb.Region]:
    """The extracted netlist of a resistor array, with bodies as poly over polyres in squares."""
    layout = read_gds(gds)
    top = list(layout.top_cells())[0]
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))

    def polygons(name):
        return l2n.make_polygon_layer(layout.layer(*kit.layer(name)), name)

    def texts(name):
        return l2n.make_text_layer(layout.layer(*kit.layer(name)), name)

    poly, polyres, tap, psdm = polygons("poly"), polygons("polyres"), polygons("tap"), polygons("psdm")
    licon, li, mcon = polygons("licon"), polygons("li"), polygons("mcon")
    met1, via1, met2 = polygons("met1"), polygons("via1"), polygons("met2")
    body, head, ptap = poly & polyres, poly - polyres, tap & psdm
    for region, name in ((body, "body"), (head, "head"), (ptap, "ptap")):
        l2n.register(region, name)
    l2n.extract_devices(kdb.DeviceExtractorResistor("res", 1.0), {"R": body, "C": head})

    for layer in (head, ptap, licon, li, mcon, met1, via1, met2):
        l2n.connect(layer)
    for lower, upper in ((head, licon), (ptap, licon), (licon, li), (li, mcon), (mcon, met1),
                         (met1, via1), (via1, met2), (met1, texts("met1_label")), (met2, texts("met2_label"))):
        l2n.connect(lower, upper)
    l2n.extract_netlist()
    return layout, top, l2n, body


def drawn_resistors(kit, gds: Path) -> list[tuple[frozenset[str], int, int, tuple[float, float], int]]:
    """Bodies found as poly over polyres, each with its nets, w, l, centre and area in nm."""
    layout, top, l2n, body = resistor_netlist(kit, gds)
    bodies = body.merged()
    found = []
    for device in l2n.netlist().circuit_by_name(top.name).each_device():
        nets = frozenset(device.net_for_terminal(terminal.id()).expanded_name()
                         for terminal in device.device_class().terminal_definitions())
        where = device.trans.disp
        point = kdb.Point(round(where.x / layout.dbu), round(where.y / layout.dbu))
        piece = bodies.interacting(kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
        assert piece.count() == 1, f"{piece.count()} bodies under the device at {where}"
        centre = piece.bbox().center()
        found.append((nets, round(device.parameter("W") * 1000), round(device.parameter("L") * 1000),
                      (centre.x, centre.y), piece.area()))
    return found


def centroids(found) -> dict[frozenset[str], tuple[float, float]]:
    """Area-weighted body centroid of every group of devices on the same two nets."""
    members: dict[frozenset[str], list] = {}
    for nets, _, _, centre, area in found:
        if len(nets) > 1:
            members.setdefault(nets, []).append((centre, area))
    result = {}
    for nets, bodies in members.items():
        total = sum(area for _, area in bodies)
        result[nets] = (sum(centre[0] * area for centre, area in bodies) / total,
                        sum(centre[1] * area for centre, area in bodies) / total)
    return result


@pytest.mark.parametrize("cell", NAMES)
def test_drawn_segment_count_equals_netlist(sky130, built, cell):
    _, primitive, gds = built[cell]
    layout = read_gds(gds)
    top = list(layout.top_cells())[0]
    poly = kdb.Region(top.begin_shapes_rec(layout.layer(*sky130.layer("poly"))))
    polyres = kdb.Region(top.begin_shapes_rec(layout.layer(*sky130.layer("polyres"))))
    assert (poly & polyres).merged().count() == len(primitive.devices)


@pytest.mark.parametrize("cell", PARALLEL)
def test_drawn_nets_and_sizes_equal_netlist(sky130, built, cell):
    entry, primitive, gds = built[cell]
    drawn = Counter((nets, w, l) for nets, w, l, _, _ in drawn_resistors(sky130, gds))
    listed = Counter((frozenset((d.plus, d.minus)), d.w, d.l) for d in primitive.devices)
    assert drawn == listed
    assert sum(d.group == DUMMY for d in primitive.devices) == 2 * entry["dummies"]
    assert all(d.plus == d.minus == "vss" for d in primitive.devices if d.group == DUMMY)


@pytest.mark.parametrize("cell", PARALLEL)
def test_group_centroids_coincide(sky130, built, cell):
    entry, _, gds = built[cell]
    found = centroids(drawn_resistors(sky130, gds))
    assert len(found) == entry["resistors"]
    points = list(found.values())
    assert all(math.dist(point, points[0]) <= sky130.grid for point in points), found


def test_abab_row_centroids_lie_one_pitch_apart(sky130, tmp_path):
    primitive = abab_resistor_primitive(sky130)
    gds, _ = primitive.write(tmp_path)
    found = centroids(drawn_resistors(sky130, gds))
    a, b = found[frozenset(("ap", "an"))], found[frozenset(("bp", "bn"))]
    assert b[0] - a[0] == 1410 + sky130.rule("poly.space")
    assert a[1] == b[1]


# CONTACT HEADS

@pytest.mark.parametrize("w, slots", [(350, 1), (690, 1), (1410, 2), (2850, 4), (5730, 8)])
def test_slots_per_head_follow_rpm1g_to_rpm1k(sky130, w, slots):
    assert len(slot_positions(sky130, w)) == slots


@pytest.mark.parametrize("cell", NAMES)
def test_drawn_slots_are_licon1b_by_licon1c(sky130, built, cell):
    entry, primitive, gds = built[cell]
    layout = read_gds(gds)
    top = list(layout.top_cells())[0]
    licon = kdb.Region(top.begin_shapes_rec(layout.layer(*sky130.layer("licon"))))
    poly = kdb.Region(top.begin_shapes_rec(layout.layer(*sky130.layer("poly"))))
    slots = [box.bbox() for box in licon.interacting(poly).each()]
    assert len(slots) == 2 * len(slot_positions(sky130, entry["w"])) * len(primitive.devices)
    assert {(box.width(), box.height()) for box in slots} == {(190, 2000)}


# LARGE METAL

def met1_of(kit, gds: Path) -> kdb.Region:
    layout = read_gds(gds)
    top = list(layout.top_cells())[0]
    return kdb.Region(top.begin_shapes_rec(layout.layer(*kit.layer("met1")))).merged()


def large(met1: kdb.Region) -> kdb.Region:
    """Met1 wider than 3 um in both directions."""
    return met1.sized(-1500).sized(1500)


def large_metal_marks(met1: kdb.Region) -> kdb.EdgePairs:
    """Magic's met1.3a: met1 within 280 nm of large met1 must keep 280 nm from other such met1."""
    huge = large(met1)
    halo = (huge.sized(280) - huge) & met1
    return halo.space_check(280)


# Two squares hang from one 410 nm band, as two dummy straps do from the ring. The band
# within 280 nm of each square is flagged when the two pieces are apart by less than 280 nm.
@pytest.mark.parametrize("side, gap, flagged", [
    (3005, 610, True), (3000, 610, False),
    (3005, 560, False), (3005, 565, True),
    (3005, 835, True), (3005, 840, False),
])
def test_large_metal_marks_follow_met1_3a(side, gap, flagged):
    met1 = kdb.Region()
    met1.insert(kdb.Box(0, 0, side, side))
    met1.insert(kdb.Box(side + gap, 0, 2 * side + gap, side))
    met1.insert(kdb.Box(-1000, side, 2 * side + gap + 1000, side + 410))
    assert (large_metal_marks(met1.merged()).count() > 0) == flagged


@pytest.mark.parametrize("cell", NAMES)
def test_no_met1_3a_notch_beside_large_metal(sky130, built, cell):
    entry, _, gds = built[cell]
    met1 = met1_of(sky130, gds)
    if entry["w"] == 5730:
        assert not large(met1).is_empty()
    marks = large_metal_marks(met1)
    assert marks.is_empty(), [str(pair.bbox()) for pair in marks.each()]


# PARAMETERS AT AND PAST THE RULES

def test_shortest_legal_length_draws(sky130):
    assert shortest_length(sky130) == 510
    primitive = resistor_array(sky130, "shortest", w=350, l=510)
    assert len(primitive.devices) == 6


@pytest.mark.parametrize("bad, match", [
    ({"w": 1000}, "res_high_po widths"),
    ({"w": 1410.0}, "integers"),
    ({"l": 505}, r"P\+ poly\.1a"),
    ({"l": 10002}, "grid"),
    ({"segments": 3}, "segments"),
    ({"segments": 0}, "segments"),
    ({"segments": 2.0}, "segments"),
    ({"resistors": 1}, "resistors"),
    ({"dummies": 0}, "dummies"),
])
def test_bad_parameters_raise(sky130, bad, match):
    with pytest.raises(ValueError, match=match):
        resistor_array(sky130, "bad", **bad)


@pytest.mark.parametrize("sequence, match", [
    (["A", "B", "B", "A"], "dummy"),
    ([DUMMY, "A", "b", DUMMY], "capital"),
    ([DUMMY, DUMMY], "not a dummy"),
])
def test_bad_rows_raise(sky130, sequence, match):
    with pytest.raises(ValueError, match=match):
        resistor_row_primitive(sky130, "bad", 1410, 10000, sequence)


def test_mirrored_repeats():
    assert abba_sequence(2, 2, 1) == [DUMMY, "A", "B", "B", "A", DUMMY]
    assert abba_sequence(3, 4, 1) == [DUMMY] + list("ABCCBAABCCBA") + [DUMMY]


# BUILDS

def test_builds_are_byte_identical(sky130, tmp_path):
    entry = ARRAYS[-1]
    first, _ = build_cell(sky130, entry).write(tmp_path / "one")
    second, _ = build_cell(sky130, entry).write(tmp_path / "two")
    assert first.read_bytes() == second.read_bytes()


# SERIES ARRAYS

SERIES = {
    "resistor_pair_bias": {"w": 350, "l": 50000, "segments": 8, "connection": "series"},
    "resistor_pair_sense": {"w": 350, "l": 50000, "segments": 2, "connection": "series"},
    "resistor_series_three": {"w": 1410, "l": 10000, "segments": 4, "resistors": 3, "dummies": 2,
                              "connection": "series"},
} | {entry["cell"]: {key: value for key, value in entry.items() if key not in ("cell", "primitive")}
     for entry in ARRAYS if entry.get("connection") == "series"}


@pytest.fixture(scope="module")
def series(sky130, tmp_path_factory):
    out = tmp_path_factory.mktemp("series")
    result = {}
    for cell, params in SERIES.items():
        primitive = resistor_array(sky130, cell, **params)
        gds, _ = primitive.write(out)
        result[cell] = (primitive, gds)
    return result


def chains(found, ports: list[str]) -> dict[frozenset[str], list]:
    """Bodies gathered into chains through the nets that are neither a port nor the rail, keyed by their port nets."""
    owner = list(range(len(found)))

    def root(k):
        while owner[k] != k:
            owner[k] = owner[owner[k]]
            k = owner[k]
        return k

    inner: dict[str, int] = {}
    for k, (nets, *_) in enumerate(found):
        for net in nets - set(ports):
            if net in inner:
                owner[root(k)] = root(inner[net])
            else:
                inner[net] = k
    members: dict[int, list] = {}
    for k, body in enumerate(found):
        if len(body[0]) > 1:
            members.setdefault(root(k), []).append(body)
    return {frozenset(net for body in bodies for net in body[0] if net in ports): bodies
            for bodies in members.values()}


@pytest.mark.parametrize("cell", SERIES)
def test_series_drawn_sizes_equal_netlist(sky130, series, cell):
    primitive, gds = series[cell]
    found = drawn_resistors(sky130, gds)
    assert Counter((w, l) for _, w, l, _, _ in found) == Counter((d.w, d.l) for d in primitive.devices)
    assert sum(nets == {"vss"} for nets, *_ in found) == sum(d.group == DUMMY for d in primitive.devices)


@pytest.mark.parametrize("cell", SERIES)
def test_series_chains_join_their_own_ports(sky130, series, cell):
    primitive, gds = series[cell]
    params = SERIES[cell]
    found = chains(drawn_resistors(sky130, gds), primitive.ports)
    letters = "abcdefghijklmnopqrstuvwxyz"[:params.get("resistors", 2)]
    assert sorted(found, key=sorted) == sorted((frozenset((f"{x}p", f"{x}n")) for x in letters), key=sorted)
    for bodies in found.values():
        assert len(bodies) == params["segments"]
        assert all(len(nets) == 2 for nets, *_ in bodies)


@pytest.mark.parametrize("cell", SERIES)
def test_series_chain_centroids_coincide(sky130, series, cell):
    primitive, gds = series[cell]
    points = []
    for bodies in chains(drawn_resistors(sky130, gds), primitive.ports).values():
        area = sum(body[4] for body in bodies)
        points.append((sum(body[3][0] * body[4] for body in bodies) / area,
                       sum(body[3][1] * body[4] for body in bodies) / area))
    assert all(math.dist(point, points[0]) <= 1e-6 for point in points), points


# A body of 50000 x 350 nm is 142.857 squares, so eight in series are 1142.857 squares
# and two are 285.714 squares.
@pytest.mark.parametrize("cell, squares", [("resistor_pair_bias", 1142.857), ("resistor_pair_sense", 285.714)])
def test_series_end_to_end_resistance_is_segments_times_body(sky130, series, cell, squares):
    _, gds = series[cell]
    # The layout stays bound here because the netlist's cell refers to it.
    layout, top, l2n, _ = resistor_netlist(sky130, gds)
    netlist = l2n.netlist()
    netlist.combine_devices()
    ends = {}
    for device in netlist.circuit_by_name(top.name).each_device():
        nets = frozenset(device.net_for_terminal(terminal.id()).expanded_name()
                         for terminal in device.device_class().terminal_definitions())
        ends[nets] = device.parameter("R")
    for letter in "ab":
        assert ends[frozenset((f"{letter}p", f"{letter}n"))] == pytest.approx(squares, rel=1e-5)


def test_series_netlist_chains_each_resistor(sky130, series):
    primitive, _ = series["resistor_pair_sense"]
    chained = [(d.name, d.plus, d.minus) for d in primitive.devices if d.group != DUMMY]
    assert chained == [("RA1", "ap", "a1"), ("RB1", "bp", "b1"), ("RB2", "b1", "bn"), ("RA2", "a1", "an")]


def test_parallel_is_the_default_connection(sky130):
    default = resistor_array(sky130, "default", w=350, l=510)
    parallel = resistor_array(sky130, "default", w=350, l=510, connection="parallel")
    assert default.spice() == parallel.spice()


def test_bad_connection_raises(sky130):
    with pytest.raises(ValueError, match="connection"):
        resistor_array(sky130, "bad", connection="ladder")


def test_series_builds_are_byte_identical(sky130, tmp_path):
    params = SERIES["resistor_pair_bias"]
    first, _ = resistor_array(sky130, "resistor_pair_bias", **params).write(tmp_path / "one")
    second, _ = resistor_array(sky130, "resistor_pair_bias", **params).write(tmp_path / "two")
    assert first.read_bytes() == second.read_bytes()


# BENCH ARITHMETIC

def standin(values: dict[str, dict[str, float]]) -> str:
    """The stand-in arrays with the resistances given for each cell."""
    text = STANDIN
    for cell, resistances in values.items():
        block = re.search(rf"(?ms)^\.subckt {cell} .*?^\.ends {cell}$", text)[0]
        text = spice.edit(text, block, spice.with_params(block, **resistances))
    return text


def ratio_errors(log: str) -> dict[str, float]:
    figures, cell = {}, None
    for line in log.splitlines():
        if line.strip() in NAMES:
            cell = line.strip()
        elif match := re.fullmatch(rf"ratio_error_pct = ({spice.NUMBER})", line.strip()):
            figures[cell] = float(match[1])
    return figures


def test_bench_instantiates_every_array_of_the_grid():
    deck = (spice.BENCHES / "resistor.sp").read_text()
    assert sorted(re.findall(r"(?m)^x\w+ .* (resistor_array_\w+)$", deck)) == sorted(NAMES)


# Hand figures, |R_A/R_B - 1| in letter order and the worst pair of three:
# A larger: 1020/1000 gives 2 %, 1100/1000 gives 10 %, 1060, 1000, 1020 give 6 % (A/B),
# 1050, 1010, 1000 give 5 % (A/C) and 1040/1000 gives 4 %.
# B larger: 1000/1020 gives 1.961 %, 1000/1100 gives 9.091 %, 1000, 1060, 1020 give
# 5.660 % (A/B), 1000, 1010, 1050 give 4.762 % (A/C) and 1000/1040 gives 3.846 %, where
# the larger resistor over the smaller would read 6 %, 5 % and 4 %.
CASES = {
    "a_larger": ({"resistor_array_small": {"ra": 1020, "rb": 1000},
                  "resistor_array_typical": {"ra": 1100, "rb": 1000},
                  "resistor_array_large": {"ra": 1060, "rb": 1000, "rc": 1020},
                  "resistor_array_wide": {"ra": 1050, "rb": 1010, "rc": 1000},
                  "resistor_array_series": {"ra": 1040, "rb": 1000}},
                 {"resistor_array_small": 2.0, "resistor_array_typical": 10.0, "resistor_array_large": 6.0,
                  "resistor_array_wide": 5.0, "resistor_array_series": 4.0}),
    "b_larger": ({"resistor_array_small": {"ra": 1000, "rb": 1020},
                  "resistor_array_typical": {"ra": 1000, "rb": 1100},
                  "resistor_array_large": {"ra": 1000, "rb": 1060, "rc": 1020},
                  "resistor_array_wide": {"ra": 1000, "rb": 1010, "rc": 1050},
                  "resistor_array_series": {"ra": 1000, "rb": 1040}},
                 {"resistor_array_small": 1.961, "resistor_array_typical": 9.091, "resistor_array_large": 5.660,
                  "resistor_array_wide": 4.762, "resistor_array_series": 3.846}),
}


@pytest.mark.sim
@pytest.mark.parametrize("case", sorted(CASES))
def test_bench_reads_standin_ratio(tmp_path, case):
    values, expected = CASES[case]
    code, log = spice.run(tmp_path, spice.deck("resistor", [standin(values)]))
    assert spice.clean(code, log), log[-3000:]
    errors = ratio_errors(log)
    assert sorted(errors) == sorted(NAMES)
    for cell, figure in expected.items():
        assert errors[cell] == pytest.approx(figure, rel=0.01), cell


# RESISTOR STRINGS

DAC_CHAINS = [("A", 36), ("B", 20), ("C", 10), ("D", 10), ("E", 10), ("F", 2), ("G", 1)]


@pytest.fixture(scope="module")
def dac_string(sky130, tmp_path_factory):
    primitive = resistor_string(sky130, "resistor_string_dac", 1410, 24850, DAC_CHAINS)
    gds, _ = primitive.write(tmp_path_factory.mktemp("string"))
    return primitive, gds


def test_string_order_holds_every_chain_about_the_centre():
    sequence = string_sequence(DAC_CHAINS, 1)
    assert Counter(sequence) == Counter(dict(DAC_CHAINS) | {DUMMY: 2})
    assert sequence == sequence[::-1]
    assert sequence[len(sequence) // 2] == "G"
    assert sequence[:20] == [DUMMY] + ["A"] * 18 + ["B"]


def test_string_order_of_even_chains():
    assert string_sequence([("A", 4), ("B", 2)], 2) == [DUMMY] * 2 + list("AABBAA") + [DUMMY] * 2


def test_string_chains_join_their_own_ports(sky130, dac_string):
    primitive, gds = dac_string
    found = chains(drawn_resistors(sky130, gds), primitive.ports)
    expected = {frozenset((f"{letter.lower()}p", f"{letter.lower()}n")): count for letter, count in DAC_CHAINS}
    assert {nets: len(bodies) for nets, bodies in found.items()} == expected
    assert Counter(d.group for d in primitive.devices) == Counter(dict(DAC_CHAINS) | {DUMMY: 2})
    assert all(d.plus == d.minus == "vss" for d in primitive.devices if d.group == DUMMY)


def test_string_chain_centroids_lie_on_the_row_centre(sky130, dac_string):
    primitive, gds = dac_string
    found = chains(drawn_resistors(sky130, gds), primitive.ports)
    centre = primitive.cell.bbox().center().x
    for bodies in found.values():
        area = sum(body[4] for body in bodies)
        assert sum(body[3][0] * body[4] for body in bodies) / area == pytest.approx(centre, abs=1e-6)


def test_odd_chain_leaves_its_last_head_on_a_track_above(sky130, dac_string):
    primitive, _ = dac_string
    units = [d for d in primitive.devices if d.group == "G"]
    assert [(d.plus, d.minus) for d in units] == [("gp", "gn")]
    cell = primitive.cell.bbox()
    gp, gn, ap = primitive.pins["gp"][0], primitive.pins["gn"][0], primitive.pins["ap"][0]
    assert gp.top < ap.bottom < ap.top < 0
    assert gn.bottom > 2 * 2080 + 24850
    assert gp.left < cell.center().x < gn.right


def test_odd_chain_of_three_draws_and_matches(sky130, tmp_path):
    primitive = resistor_string(sky130, "odd_three", 1410, 10000, [("A", 3), ("B", 2)])
    gds, _ = primitive.write(tmp_path)
    found = chains(drawn_resistors(sky130, gds), primitive.ports)
    assert {nets: len(bodies) for nets, bodies in found.items()} == {frozenset(("ap", "an")): 3,
                                                                    frozenset(("bp", "bn")): 2}
    passed, lines = centroid.check(sky130, extract(sky130, read_gds(gds)))
    assert passed, lines


def test_string_passes_the_centroid_check(sky130, dac_string):
    _, gds = dac_string
    passed, lines = centroid.check(sky130, extract(sky130, read_gds(gds)))
    assert passed, lines
    assert len(lines) == 21


def test_two_odd_chains_raise(sky130):
    with pytest.raises(ValueError, match="only one chain can take the centre slot"):
        resistor_string(sky130, "bad", 1410, 24850, [("A", 4), ("B", 3), ("C", 1)])


@pytest.mark.parametrize("entries, match", [
    ([("A", 0), ("B", 2)], "chain A: count 0 must be at least 1"),
    ([("A", 2), ("B", -2)], "chain B: count -2 must be at least 1"),
    ([("A", "3"), ("B", 2)], "chain A: count '3' must be a whole number"),
    ([("A", 2.0), ("B", 2)], "whole number"),
    ([("A", True), ("B", 2)], "whole number"),
    ([("a", 2), ("B", 2)], "capital letter"),
    ([("A", 2), ("A", 4)], "listed twice"),
    ([("A", 2)], "at least two chains"),
    ("A36B20", "list of"),
    ([("A", 2, 1), ("B", 2)], "not a .letter, count. pair"),
    ([2, 4], "not a .letter, count. pair"),
])
def test_garbled_chains_raise(sky130, entries, match):
    with pytest.raises(ValueError, match=match):
        resistor_string(sky130, "bad", 1410, 24850, entries)


@pytest.mark.parametrize("maker, params, match", [
    ("string", {"dummies": 0}, "dummies"),
    ("string", {"dummies": "1"}, "whole number"),
    ("string", {"w": 1000}, "res_high_po widths"),
    ("crossquad", {"dummies": 0}, "dummies"),
    ("crossquad", {"w": 350}, "too narrow"),
    ("crossquad", {"w": 690}, "too narrow"),
    ("crossquad", {"l": 24852}, "grid"),
])
def test_bad_string_and_crossquad_parameters_raise(sky130, maker, params, match):
    with pytest.raises(ValueError, match=match):
        if maker == "string":
            resistor_string(sky130, "bad", **({"w": 1410, "l": 24850, "chains": DAC_CHAINS} | params))
        else:
            resistor_crossquad(sky130, "bad", **({"w": 1410, "l": 24850} | params))


# RESISTOR CROSS-QUADS

WIRING = ("met1", "via1", "met2", "met1_pin", "met2_pin", "met1_label", "met2_label")


@pytest.fixture(scope="module")
def crossquad(sky130, tmp_path_factory):
    primitive = resistor_crossquad(sky130, "resistor_crossquad_dac", 1410, 24850)
    gds, _ = primitive.write(tmp_path_factory.mktemp("crossquad"))
    return primitive, gds


def mirror_of(primitive) -> kdb.Trans:
    box = primitive.cell.bbox()
    return kdb.Trans(kdb.Trans.M90, kdb.Vector(box.left + box.right, 0))


def test_crossquad_netlist_chains_two_units_each(crossquad):
    primitive, _ = crossquad
    chained = [(d.name, d.plus, d.minus) for d in primitive.devices if d.group != DUMMY]
    assert chained == [("RA1", "ap", "a1"), ("RB1", "bp", "b1"), ("RB2", "b1", "bn"), ("RA2", "a1", "an")]
    assert primitive.ports == ["ap", "an", "bp", "bn", "vss"]
    assert [d.plus == d.minus == "vss" for d in primitive.devices].count(True) == 4


def test_crossquad_chains_join_their_own_ports(sky130, crossquad):
    primitive, gds = crossquad
    found = chains(drawn_resistors(sky130, gds), primitive.ports)
    assert {nets: len(bodies) for nets, bodies in found.items()} == {frozenset(("ap", "an")): 2,
                                                                    frozenset(("bp", "bn")): 2}


def test_crossquad_b_is_a_mirrored(sky130, crossquad):
    primitive, gds = crossquad
    mirror = mirror_of(primitive)
    found = chains(drawn_resistors(sky130, gds), primitive.ports)
    a = [mirror * kdb.Point(*body[3]) for body in found[frozenset(("ap", "an"))]]
    b = [kdb.Point(*body[3]) for body in found[frozenset(("bp", "bn"))]]
    assert sorted((point.x, point.y) for point in a) == sorted((point.x, point.y) for point in b)
    for first, second in (("ap", "bp"), ("an", "bn")):
        assert [pin.transformed(mirror) for pin in primitive.pins[first]] == primitive.pins[second]

    # every drawn layer but the wiring
    layout = read_gds(gds)
    top = list(layout.top_cells())[0]
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if any(sky130.layer(name) == (info.layer, info.datatype) for name in WIRING):
            continue
        region = kdb.Region(top.begin_shapes_rec(index)).merged()
        assert (region ^ region.transformed(mirror)).is_empty(), info


def test_crossquad_wiring_of_b_mirrors_that_of_a(sky130, crossquad):
    primitive, gds = crossquad
    mirror = mirror_of(primitive)
    layout = read_gds(gds)
    shapes = net_shapes(sky130, layout)
    for first, second in (("ap", "bp"), ("an", "bn"), ("vss", "vss")):
        for metal in ("met1", "met2"):
            assert (shapes[first][metal].transformed(mirror) ^ shapes[second][metal]).is_empty(), (first, metal)

    # The links differ only in which of the two tracks they take.
    devices = extract(sky130, layout).devices
    links = {}
    for letter in "ab":
        ends = {f"{letter}p", f"{letter}n"}
        nets = set().union(*(d.nets for d in devices if d.nets & ends)) - ends - {"vss"}
        assert len(nets) == 1
        links[letter] = shapes[nets.pop()]
    step = BUS_WIDTH + BUS_GAP
    moved = links["a"]["met2"].transformed(mirror).moved(0, -step)
    assert (moved ^ links["b"]["met2"]).is_empty()
    assert links["a"]["met1"].area() == links["b"]["met1"].area()


def test_crossquad_pins_leave_their_sides(sky130, crossquad):
    primitive, gds = crossquad
    layout = read_gds(gds)
    met2 = kdb.Region(list(layout.top_cells())[0].begin_shapes_rec(layout.layer(*sky130.layer("met2"))))
    cell = primitive.cell.bbox()
    for port, leftwards in (("ap", True), ("bn", True), ("bp", False), ("an", False)):
        pin = primitive.pins[port][0]
        if leftwards:
            escape = kdb.Box(cell.left, pin.bottom - BUS_GAP, pin.left, pin.top + BUS_GAP)
        else:
            escape = kdb.Box(pin.right, pin.bottom - BUS_GAP, cell.right, pin.top + BUS_GAP)
        assert (met2 & kdb.Region(escape)).is_empty(), port


def test_crossquad_passes_the_centroid_and_ring_checks(sky130, crossquad):
    _, gds = crossquad
    extraction = extract(sky130, read_gds(gds))
    for judge in (centroid.check, rings.check):
        passed, lines = judge(sky130, extraction)
        assert passed, lines
