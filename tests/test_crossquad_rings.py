from collections import Counter

import klayout.db as kdb
import pytest

from motlay.checks.extract import read_gds, transistors
from motlay.grid import GRID, build_cell
from motlay.primitives import nwell_ring, pair, substrate_ring

CROSSQUADS = [entry for entry in GRID["sky130"] if entry.get("style") == "crossquad"]
RINGS = {"substrate": substrate_ring, "nwell": nwell_ring}


@pytest.fixture(scope="module")
def crossquads(sky130, tmp_path_factory):
    out = tmp_path_factory.mktemp("crossquad")
    result = {}
    for entry in CROSSQUADS:
        primitive = build_cell(sky130, entry)
        gds, _ = primitive.write(out)
        result[entry["cell"]] = (primitive, transistors(sky130, read_gds(gds)))
    return result


def region(sky130, layout, name):
    return kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(*sky130.layer(name)))).merged()


def centroid(found, gate):
    group = [t for t in found if t.gate == gate]
    area = sum(t.area_nm2 for t in group)
    return (sum(t.area_nm2 * t.centre[0] for t in group) / area,
            sum(t.area_nm2 * t.centre[1] for t in group) / area)


# CROSS-QUAD PAIRS

def test_grid_holds_three_crossquads():
    assert len(CROSSQUADS) == 3


@pytest.mark.parametrize("cell", [entry["cell"] for entry in CROSSQUADS])
def test_crossquad_drawn_devices_equal_netlist(sky130, crossquads, cell):
    primitive, found = crossquads[cell]
    kinds = {sky130.device(kind)["model"]: kind for kind in ("nfet", "pfet")}
    drawn = Counter((t.kind, t.gate, frozenset((t.source, t.drain)), t.w_nm, t.l_nm) for t in found)
    listed = Counter((kinds[d.model], d.gate, frozenset((d.source, d.drain)), d.w, d.l)
                     for d in primitive.devices)
    assert drawn == listed


@pytest.mark.parametrize("cell", [entry["cell"] for entry in CROSSQUADS])
def test_crossquad_halves_have_equal_gate_area(crossquads, cell):
    _, found = crossquads[cell]
    area = {gate: sum(t.area_nm2 for t in found if t.gate == gate) for gate in ("ga", "gb")}
    assert area["ga"] == area["gb"] > 0


@pytest.mark.parametrize("cell", [entry["cell"] for entry in CROSSQUADS])
def test_crossquad_centroids_coincide(crossquads, cell):
    _, found = crossquads[cell]
    a, b = centroid(found, "ga"), centroid(found, "gb")
    assert a[0] == pytest.approx(b[0], abs=1e-6)
    assert a[1] == pytest.approx(b[1], abs=1e-6)


def test_small_crossquad_centroid_sits_between_the_rows(crossquads):
    # Each row is 2 x (290 + 4 x 150 + 3 x 330 + 290) + 270 = 4610 nm long, so the centre
    # is at x = 2305 nm. The upper db bus ends 130 + 200 + 640 + 200 + 320 + 200 + 320 =
    # 2010 nm below the upper diffusion's lower edge at y = 0, and the rows mirror about
    # the middle of the 200 nm gap under it, at y = -2110 nm.
    _, found = crossquads["pair_crossquad_nfet_small"]
    x, y = centroid(found, "ga")
    assert (x, y) == (pytest.approx(2.305, abs=1e-6), pytest.approx(-2.110, abs=1e-6))


def test_crossquad_rows_exchange_a_and_b(crossquads):
    _, found = crossquads["pair_crossquad_nfet_small"]
    active = [t for t in found if t.gate in ("ga", "gb")]
    upper = [t.gate for t in sorted((t for t in active if t.centre[1] > -2.110), key=lambda t: t.centre[0])]
    lower = [t.gate for t in sorted((t for t in active if t.centre[1] < -2.110), key=lambda t: t.centre[0])]
    assert upper == ["ga", "gb", "gb", "ga"]
    assert lower == ["gb", "ga", "ga", "gb"]


@pytest.mark.parametrize("cell", [entry["cell"] for entry in CROSSQUADS])
def test_crossquad_ports_are_labelled(crossquads, cell):
    primitive, _ = crossquads[cell]
    rail = "vdd" if "pfet" in cell else "vss"
    assert primitive.ports == ["da", "db", "ga", "gb", "s", rail]
    assert set(primitive.pins) == set(primitive.ports)


def test_bad_pair_style_raises(sky130):
    with pytest.raises(ValueError, match="style"):
        pair(sky130, "bad", style="quad")


def test_crossquad_rebuild_is_byte_identical(sky130, tmp_path):
    entry = CROSSQUADS[0]
    first, _ = build_cell(sky130, entry).write(tmp_path / "one")
    second, _ = build_cell(sky130, entry).write(tmp_path / "two")
    assert first.read_bytes() == second.read_bytes()


# RINGS

@pytest.mark.parametrize("kind", list(RINGS))
@pytest.mark.parametrize("width, height, ring", [(630, 630, None), (635, 1275, None), (2005, 645, 415),
                                                 (1235, 4565, 1005), (655, 2005, 510)])
def test_ring_with_odd_inner_size_draws(sky130, tmp_path, kind, width, height, ring):
    primitive = RINGS[kind](sky130, "odd", width=width, height=height, ring=ring)
    gds, spice = primitive.write(tmp_path)
    layout = read_gds(gds)

    tap = region(sky130, layout, "tap")
    assert tap.count() == 1
    hole = kdb.Region(tap[0]).holes()
    assert hole.count() == 1 and hole.bbox() == kdb.Box(0, 0, width, height)

    licon, mcon = region(sky130, layout, "licon"), region(sky130, layout, "mcon")
    assert licon.space_check(sky130.rule("licon.space")).is_empty()
    assert mcon.space_check(sky130.rule("mcon.space")).is_empty()
    assert (licon - tap).is_empty()
    assert tap.enclosing_check(licon, sky130.rule("licon.tap_enclosure")).is_empty()
    assert region(sky130, layout, "met1").enclosing_check(mcon, sky130.rule("met1.mcon_enclosure")).is_empty()
    if kind == "nwell":
        assert (kdb.Region(tap.bbox()) - region(sky130, layout, "nwell")).is_empty()

    rail = "vdd" if kind == "nwell" else "vss"
    assert primitive.ports == [rail] and not primitive.devices
    assert spice.read_text() == f".subckt odd {rail}\n.ends odd\n"
    labels = [shape.text.string for shape in layout.top_cell().shapes(layout.layer(*sky130.layer("met1_pin"))).each()
              if shape.is_text()]
    assert labels == [rail]


def test_smallest_ring_contact_count(sky130, tmp_path):
    # The outer side is 630 + 2 x 410 = 1450 nm. Each long side takes (1450 - 240 + 170) // 340 = 4
    # licons and (1210 + 190) // 360 = 3 mcons, each short side (630 - 200 + 170) // 340 = 1 of each.
    gds, _ = substrate_ring(sky130, "smallest").write(tmp_path)
    layout = read_gds(gds)
    assert region(sky130, layout, "licon").count() == 10
    assert region(sky130, layout, "mcon").count() == 8


@pytest.mark.parametrize("kind", list(RINGS))
def test_ring_inner_size_off_grid_raises(sky130, kind):
    with pytest.raises(ValueError, match="grid"):
        RINGS[kind](sky130, "offgrid", width=1002, height=1000)
    with pytest.raises(ValueError, match="grid"):
        RINGS[kind](sky130, "offgrid", width=1000, height=1003)


@pytest.mark.parametrize("kind", list(RINGS))
def test_ring_inner_size_below_smallest_raises(sky130, kind):
    with pytest.raises(ValueError, match="nsd.2"):
        RINGS[kind](sky130, "tight", width=625, height=1000)
    with pytest.raises(ValueError, match="nsd.2"):
        RINGS[kind](sky130, "tight", width=1000, height=625)


def test_ring_width_below_contacted_tap_raises(sky130):
    with pytest.raises(ValueError, match="licon.7"):
        substrate_ring(sky130, "thin", width=1000, height=1000, ring=405)


@pytest.mark.parametrize("kind", list(RINGS))
def test_ring_rebuild_is_byte_identical(sky130, tmp_path, kind):
    first, _ = RINGS[kind](sky130, "again", width=1235, height=4565, ring=1005).write(tmp_path / "one")
    second, _ = RINGS[kind](sky130, "again", width=1235, height=4565, ring=1005).write(tmp_path / "two")
    assert first.read_bytes() == second.read_bytes()
