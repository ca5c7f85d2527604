import klayout.db as kdb
import pytest

from motlay.checks import centroid, rings
from motlay.checks.centroid import Group, offsets
from motlay.checks.extract import read_gds
from motlay.checks.layout import extract
from motlay.cli import main
from motlay.grid import GRID, build_cell

ENTRIES = {entry["cell"]: entry for entry in GRID["sky130"]}


def built(kit, tmp_path, cell):
    gds, _ = build_cell(kit, ENTRIES[cell]).write(tmp_path)
    return gds


def layer(kit, layout, name):
    return layout.layer(*kit.layer(name))


def mim(kit, cell, top, bottom, x, y, size=2000):
    """A bare MiM unit centred on (x, y) in nm, plates labelled top and bottom."""
    layout = cell.layout()
    half = size // 2
    plate = kdb.Box(x - half, y - half, x + half, y + half)
    cell.shapes(layer(kit, layout, "met3")).insert(plate.enlarged(140, 140))
    cell.shapes(layer(kit, layout, "capm")).insert(plate)
    cell.shapes(layer(kit, layout, "via3")).insert(kdb.Box(x - 100, y - 100, x + 100, y + 100))
    cell.shapes(layer(kit, layout, "met4")).insert(plate)
    cell.shapes(layer(kit, layout, "met4_label")).insert(kdb.Text(top, kdb.Trans(x, y)))
    cell.shapes(layer(kit, layout, "met3_label")).insert(
        kdb.Text(bottom, kdb.Trans(x - half - 70, y)))


def capacitor_layout(kit, units):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("synthetic")
    for unit in units:
        mim(kit, cell, *unit)
    return layout


def cross(kit, shift):
    """A at left and right, B above and below, one B unit moved right by shift nm."""
    return capacitor_layout(kit, [
        ("ta", "ba", -10000, 0), ("ta", "ba", 10000, 0),
        ("tb", "bb", shift, -10000), ("tb", "bb", 0, 10000),
    ])


# CENTROID

def test_centroid_at_one_grid_step_passes(sky130):
    passed, lines = centroid.check(sky130, extract(sky130, cross(sky130, 2 * sky130.grid)))
    assert passed, lines
    assert "5.00 nm apart" in lines[0]


def test_centroid_one_step_past_tolerance_fails(sky130):
    passed, lines = centroid.check(sky130, extract(sky130, cross(sky130, 4 * sky130.grid)))
    assert not passed
    assert "10.00 nm apart" in lines[0] and "MISS" in lines[0]


def test_centroid_equals_hand_calculation(sky130):
    # 2 um unit at x = 0 and 4 um unit at x = 12 um: (4 * 0 + 16 * 12) / 20 = 9.6 um
    layout = capacitor_layout(sky130, [("ta", "ba", 0, 0, 2000), ("ta", "ba", 12000, 0, 4000),
                                       ("tb", "bb", 9600, 10000, 2000)])
    found = {group.label: group for group in centroid.groups(sky130, extract(sky130, layout))}
    group = found["cap_mim_m3_1 {ba, ta}"]
    assert group.area_nm2 == 20_000_000
    assert group.centroid == pytest.approx((9600, 0), abs=0.5)


@pytest.mark.parametrize("order", [1, -1])
def test_centroid_groups_in_both_orders(sky130, order):
    units = [("ta", "ba", -10000, 0), ("ta", "ba", 10000, 0),
             ("tb", "bb", 20, -10000), ("tb", "bb", 0, 10000)]
    passed, lines = centroid.check(sky130, extract(sky130, capacitor_layout(sky130, units[::order])))
    assert not passed
    assert "10.00 nm apart" in lines[0]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_pair_is_reported_first_in_both_orders(order):
    box = kdb.Box(-100, -100, 100, 100)
    found = [Group("nfet", frozenset({"a"}), 1, (0, 0), (), box), Group("nfet", frozenset({"b"}), 1, (3, 0), (), box),
             Group("nfet", frozenset({"c"}), 1, (0, 20), (), box)]
    worst = offsets(found[::order])[0]
    assert worst.distance_nm == pytest.approx((3 ** 2 + 20 ** 2) ** 0.5)
    assert {next(iter(worst.first.nets)), next(iter(worst.second.nets))} == {"b", "c"}


def test_groups_of_other_kinds_sizes_or_places_are_not_compared():
    box = kdb.Box(-100, -100, 100, 100)
    other_kind = [Group("nfet", frozenset({"a"}), 1, (0, 0), (), box), Group("pfet", frozenset({"b"}), 1, (100, 0), (), box)]
    other_size = [Group("nfet", frozenset({"a"}), 1, (0, 0), ((420, 150),), box),
                  Group("nfet", frozenset({"b"}), 1, (100, 0), ((420, 500),), box)]
    apart = [Group("nfet", frozenset({"a"}), 1, (0, 0), (), box),
             Group("nfet", frozenset({"b"}), 1, (100, 0), (), box.moved(1000, 0))]
    for found in (other_kind, other_size, apart):
        assert offsets(found) == []


def test_one_group_alone_fails(sky130):
    layout = capacitor_layout(sky130, [("ta", "ba", 0, 0)])
    passed, lines = centroid.check(sky130, extract(sky130, layout))
    assert not passed
    assert "no two matched groups" in lines[0]


def test_abab_resistor_array_fails(sky130, tmp_path):
    from tests.test_resistor import abab_resistor_primitive

    gds, _ = abab_resistor_primitive(sky130).write(tmp_path)
    passed, lines = centroid.check(sky130, extract(sky130, read_gds(gds)))
    assert not passed, lines


@pytest.mark.parametrize("cell", [entry["cell"] for entry in GRID["sky130"]])
def test_every_grid_cell_passes_both_checks(sky130, tmp_path, cell):
    layout = read_gds(built(sky130, tmp_path, cell))
    extraction = extract(sky130, layout)
    for judge in (centroid.check, rings.check):
        passed, lines = judge(sky130, extraction)
        assert passed, lines


# RING

def ring_box(kit, layout, within=None):
    """Outer box of the outermost tap, or of the outermost tap inside within."""
    tap = kdb.Region(layout.top_cells()[0].begin_shapes_rec(layer(kit, layout, "tap")))
    if within is not None:
        tap = tap.inside(kdb.Region(within))
    return tap.bbox()


def side_box(kit, box, side):
    """The part of a ring's outer box that one side alone covers."""
    width = kit.rule("licon.size") + 2 * kit.rule("licon.tap_enclosure")
    return {"left": kdb.Box(box.left, box.bottom + width, box.left + width, box.top - width),
            "right": kdb.Box(box.right - width, box.bottom + width, box.right, box.top - width),
            "bottom": kdb.Box(box.left + width, box.bottom, box.right - width, box.bottom + width),
            "top": kdb.Box(box.left + width, box.top - width, box.right - width, box.top)}[side]


def open_ring(kit, layout, side, box=None):
    """Removes the tap of one side of a ring, the outermost one unless box names another."""
    cell = layout.top_cells()[0]
    shapes = cell.shapes(layer(kit, layout, "tap"))
    cut = side_box(kit, box or ring_box(kit, layout), side)
    for shape in list(shapes.each_overlapping(cut)):
        shapes.erase(shape)


def slit(kit, layout, side, box=None, gap=None):
    """Cuts the tap of one side of a ring across its middle, gap nm wide."""
    gap = gap or kit.grid
    cell = layout.top_cells()[0]
    tap = layer(kit, layout, "tap")
    cut = side_box(kit, box or ring_box(kit, layout), side)
    middle = cut.center()
    if side in ("left", "right"):
        cut = kdb.Box(cut.left, middle.y - middle.y % kit.grid, cut.right, middle.y - middle.y % kit.grid + gap)
    else:
        cut = kdb.Box(middle.x - middle.x % kit.grid, cut.bottom, middle.x - middle.x % kit.grid + gap, cut.top)
    region = kdb.Region(cell.begin_shapes_rec(tap)) - kdb.Region(cut)
    cell.shapes(tap).clear()
    cell.shapes(tap).insert(region)


def misses(kit, layout):
    passed, lines = rings.check(kit, extract(kit, layout))
    assert not passed, lines
    return [line for line in lines if "MISS" in line]


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_ring_with_one_side_removed_fails(sky130, tmp_path, side):
    layout = read_gds(built(sky130, tmp_path, "pair_abba_nfet_small"))
    open_ring(sky130, layout, side)
    found = misses(sky130, layout)
    assert any("open substrate ring on vss" in line and "wraps 8 devices" in line for line in found), found
    assert any("not inside a closed substrate ring" in line for line in found), found


@pytest.mark.parametrize("cell, kind", [("pair_abba_nfet_small", "substrate"), ("mirror_pfet_1to4", "nwell")])
def test_gap_of_one_grid_step_fails(sky130, tmp_path, cell, kind):
    layout = read_gds(built(sky130, tmp_path, cell))
    slit(sky130, layout, "right")
    found = misses(sky130, layout)
    assert any(f"open {kind} ring" in line for line in found), found


def test_gap_in_an_empty_ring_fails(sky130, tmp_path):
    layout = read_gds(built(sky130, tmp_path, "substrate_ring_small"))
    slit(sky130, layout, "top")
    assert misses(sky130, layout) == ["substrate_ring_small: MISS, no closed tap ring"]


def tap_shape(kit, layout, boxes, well):
    """Tap of one kind over the union of boxes, with its implant."""
    cell = layout.top_cells()[0]
    region = kdb.Region()
    for box in boxes:
        region.insert(box)
    cell.shapes(layer(kit, layout, "tap")).insert(region)
    cell.shapes(layer(kit, layout, "nsdm" if well else "psdm")).insert(region.sized(125))
    if well:
        cell.shapes(layer(kit, layout, "nwell")).insert(region.sized(180))


def gate_box(extraction):
    box = extraction.devices[0].box
    for device in extraction.devices:
        box = box + device.box
    return box


def test_tap_strip_and_tie_beside_devices_pass(sky130, tmp_path):
    # A strip above the row, and an L round its lower left corner whose box holds half the row
    layout = read_gds(built(sky130, tmp_path, "pair_crossquad_nfet_typical"))
    extraction = extract(sky130, layout)
    hole, row = extraction.rings[0].holes.bbox(), gate_box(extraction)
    tap_shape(sky130, layout, [kdb.Box(row.left, hole.top - 400, row.right, hole.top - 100)], well=False)
    left, bottom = hole.left + 100, hole.bottom + 100
    tap_shape(sky130, layout, [kdb.Box(left, bottom, row.center().x, bottom + 300),
                               kdb.Box(left, bottom, left + 300, row.top)], well=False)
    extraction = extract(sky130, layout)
    assert len(extraction.taps) == 3
    passed, lines = rings.check(sky130, extraction)
    assert passed, lines


def test_tap_bent_round_the_row_is_an_open_ring(sky130, tmp_path):
    layout = read_gds(built(sky130, tmp_path, "pair_abba_nfet_typical"))
    extraction = extract(sky130, layout)
    hole, row = extraction.rings[0].holes.bbox(), gate_box(extraction)
    top = hole.top - 100
    tap_shape(sky130, layout, [kdb.Box(row.left - 400, top - 300, row.right + 400, top),
                               kdb.Box(row.left - 400, row.bottom, row.left - 100, top),
                               kdb.Box(row.right + 100, row.bottom, row.right + 400, top)], well=False)
    found = misses(sky130, layout)
    assert len(found) == 1 and "open substrate ring" in found[0], found


def test_ring_on_the_wrong_net_fails(sky130, tmp_path):
    layout = read_gds(built(sky130, tmp_path, "pair_abba_nfet_small"))
    cell = layout.top_cells()[0]
    for name in ("met1_label", "met1_pin"):
        shapes = cell.shapes(layer(sky130, layout, name))
        for shape in list(shapes.each()):
            if shape.is_text() and shape.text_string == "vss":
                shapes.replace(shape, kdb.Text("vref", shape.text_trans))
    passed, lines = rings.check(sky130, extract(sky130, layout))
    assert not passed
    assert any("on net vref, not vss" in line for line in lines), lines


def add_mos(kit, layout, x, y, well):
    cell = layout.top_cells()[0]
    cell.shapes(layer(kit, layout, "diff")).insert(kdb.Box(x, y, x + 420, y + 420))
    cell.shapes(layer(kit, layout, "poly")).insert(kdb.Box(x + 135, y - 130, x + 285, y + 550))
    implant = "psdm" if well else "nsdm"
    cell.shapes(layer(kit, layout, implant)).insert(kdb.Box(x - 125, y - 125, x + 545, y + 545))
    if well:
        cell.shapes(layer(kit, layout, "nwell")).insert(kdb.Box(x - 180, y - 180, x + 600, y + 600))


def test_device_outside_its_ring_fails(sky130, tmp_path):
    layout = read_gds(built(sky130, tmp_path, "pair_abba_nfet_small"))
    box = layout.top_cells()[0].bbox()
    add_mos(sky130, layout, box.right + 2000, box.bottom, well=False)
    passed, lines = rings.check(sky130, extract(sky130, layout))
    assert not passed
    assert sum("not inside" in line for line in lines) == 1, lines


def test_pfet_in_a_substrate_ring_fails(sky130, tmp_path):
    layout = read_gds(built(sky130, tmp_path, "pair_abba_nfet_small"))
    extraction = extract(sky130, layout)
    hole = extraction.rings[0].holes.bbox()
    add_mos(sky130, layout, hole.left + 1000, hole.bottom + 1000 - 3000, well=True)
    extraction = extract(sky130, layout)
    passed, lines = rings.check(sky130, extraction)
    assert not passed
    assert any("pfet" in line and "closed nwell ring" in line for line in lines), lines


def test_layout_without_a_ring_fails(sky130):
    passed, lines = rings.check(sky130, extract(sky130, cross(sky130, 0)))
    assert not passed
    assert "no closed tap ring" in lines[0]


# FILES

@pytest.mark.parametrize("check", ["centroid", "ring"])
def test_missing_gds_fails(tmp_path, capsys, check):
    assert main(["check", check, "--kit", "sky130", str(tmp_path / "absent.gds")]) == 1
    assert "absent.gds" in capsys.readouterr().err


@pytest.mark.parametrize("check", ["centroid", "ring"])
def test_garbled_gds_fails(tmp_path, capsys, check):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 10)
    assert main(["check", check, "--kit", "sky130", str(path)]) == 1
    assert "garbled.gds" in capsys.readouterr().err


def test_unknown_kit_fails(tmp_path, capsys):
    assert main(["check", "ring", "--kit", "nokit", str(tmp_path / "absent.gds")]) == 1
    assert "nokit" in capsys.readouterr().err


def test_one_failing_layout_fails_the_command(sky130, tmp_path, capsys):
    good = built(sky130, tmp_path, "pair_abba_nfet_small")
    bad = tmp_path / "open.gds"
    layout = read_gds(good)
    open_ring(sky130, layout, "left")
    layout.write(str(bad))
    assert main(["check", "ring", "--kit", "sky130", str(good), str(bad)]) == 1
    assert main(["check", "ring", "--kit", "sky130", str(good)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "ring: PASS on 1 layouts"
