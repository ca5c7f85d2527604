from collections import Counter

import pytest

from motlay.checks.extract import gate_count, read_gds, transistors
from motlay.draw.mos import arrange, orient
from motlay.grid import GRID, build_cell
from motlay.primitives import mirror, pair

CELLS = [entry for entry in GRID["sky130"] if entry["primitive"] in ("pair", "mirror")]


@pytest.fixture(scope="module")
def built(sky130, tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    result = {}
    for entry in CELLS:
        primitive = build_cell(sky130, entry)
        gds, _ = primitive.write(out)
        result[entry["cell"]] = (entry, primitive, gds)
    return result


# PARAMETERS AT AND PAST THE RULES

@pytest.mark.parametrize("maker", [pair, mirror])
def test_smallest_legal_unit_draws(sky130, maker):
    primitive = maker(sky130, "smallest", kind="nfet", w=420, l=150, fingers=1, dummies=0)
    assert primitive.devices


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_width_below_difftap2_raises(sky130, kind):
    with pytest.raises(ValueError, match="difftap.2"):
        pair(sky130, "narrow", kind=kind, w=415, l=150, fingers=1)


def test_length_below_poly1a_raises(sky130):
    with pytest.raises(ValueError, match="poly.1a"):
        mirror(sky130, "short", w=420, l=145, fingers=1)


def test_off_grid_raises(sky130):
    with pytest.raises(ValueError, match="grid"):
        pair(sky130, "offgrid", w=1002, l=150, fingers=1)
    with pytest.raises(ValueError, match="grid"):
        pair(sky130, "offgrid", w=1000, l=152, fingers=1)


@pytest.mark.parametrize("bad", [{"fingers": 0}, {"dummies": -1}, {"kind": "bjt"}])
def test_bad_counts_and_kinds_raise(sky130, bad):
    params = {"w": 1000, "l": 500, "fingers": 1, "dummies": 1} | bad
    with pytest.raises(ValueError):
        pair(sky130, "bad", **params)


def test_bad_ratio_and_style_raise(sky130):
    with pytest.raises(ValueError, match="ratio"):
        mirror(sky130, "bad", ratio=0)
    with pytest.raises(ValueError, match="style"):
        pair(sky130, "bad", style="abab")


# BUILDS

def test_builds_are_byte_identical(sky130, tmp_path):
    entry = CELLS[2]
    first, _ = build_cell(sky130, entry).write(tmp_path / "one")
    second, _ = build_cell(sky130, entry).write(tmp_path / "two")
    assert first.read_bytes() == second.read_bytes()


@pytest.mark.parametrize("cell", [entry["cell"] for entry in CELLS])
def test_netlist_device_count_equals_drawn_gates(sky130, built, cell):
    _, primitive, gds = built[cell]
    assert gate_count(sky130, read_gds(gds)) == len(primitive.devices)


@pytest.mark.parametrize("cell", [entry["cell"] for entry in CELLS])
def test_drawn_devices_and_nets_equal_netlist(sky130, built, cell):
    _, primitive, gds = built[cell]
    drawn = Counter((t.kind, t.gate, frozenset((t.source, t.drain)), t.w_nm, t.l_nm)
                    for t in transistors(sky130, read_gds(gds)))
    kinds = {sky130.device(kind)["model"]: kind for kind in ("nfet", "pfet")}
    listed = Counter((kinds[d.model], d.gate, frozenset((d.source, d.drain)), d.w, d.l)
                     for d in primitive.devices)
    assert drawn == listed


def gate_area(devices, net, gate):
    return sum(w * l for w, l, g, source, drain in devices if g == gate and net in (source, drain))


@pytest.mark.parametrize("cell", [e["cell"] for e in CELLS if e["primitive"] == "mirror"])
def test_mirror_ratio_is_drawn_gate_area_ratio(sky130, built, cell):
    entry, primitive, gds = built[cell]
    listed_devices = [(d.w, d.l, d.gate, d.source, d.drain) for d in primitive.devices]
    listed = gate_area(listed_devices, "out", "ref") / gate_area(listed_devices, "ref", "ref")
    drawn_devices = [(t.w_nm, t.l_nm, t.gate, t.source, t.drain) for t in transistors(sky130, read_gds(gds))]
    drawn = gate_area(drawn_devices, "out", "ref") / gate_area(drawn_devices, "ref", "ref")
    assert listed == entry["ratio"]
    assert drawn == pytest.approx(listed, rel=1e-9)


@pytest.mark.parametrize("cell", [e["cell"] for e in CELLS if e["primitive"] == "pair"])
def test_pair_halves_have_equal_drawn_area(sky130, built, cell):
    _, _, gds = built[cell]
    found = transistors(sky130, read_gds(gds))
    area = {gate: sum(t.area_nm2 for t in found if t.gate == gate) for gate in ("ga", "gb")}
    assert area["ga"] == area["gb"] > 0


def test_mirror_reference_sits_in_the_middle(sky130, built):
    _, _, gds = built["mirror_nfet_1to8"]
    found = [t for t in transistors(sky130, read_gds(gds)) if t.gate == "ref"]
    xs = sorted(t.centre[0] for t in found)
    reference = sorted(t.centre[0] for t in found if "ref" in (t.source, t.drain))
    middle = (xs[0] + xs[-1]) / 2
    assert min(reference) < middle < max(reference)
    assert sum(reference) / len(reference) == pytest.approx(middle, abs=0.005)


# LAYOUT FILES

def test_missing_gds_fails(sky130, tmp_path):
    with pytest.raises(FileNotFoundError):
        read_gds(tmp_path / "absent.gds")


def test_garbled_gds_fails(sky130, tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 10)
    with pytest.raises(ValueError):
        read_gds(path)


# ARRANGEMENT

def test_odd_finger_island_puts_drains_at_its_ends():
    island = orient([("A1", "ga", "s", "da", "A", 3), ("B1", "gb", "s", "db", "B", 3)])
    assert (island[0].left, island[-1].right) == ("da", "db")
    assert all(a.right == b.left for a, b in zip(island, island[1:]))


def test_even_finger_mirror_island_starts_and_ends_on_drains():
    island = orient([(f"O{k}", "ref", "vss", "out", "B", 2) for k in range(3)])
    assert island[0].left == island[-1].right == "out"
    assert all(a.right == b.left for a, b in zip(island, island[1:]))


def test_islands_are_broken_and_closed_by_dummies():
    fingers = arrange([[("A1", "g", "s", "d", "A", 2)], [("B1", "g", "s", "e", "B", 2)]], "vss", 1)
    assert fingers.count(None) == 1
    cut = fingers.index(None)
    assert fingers[cut - 1].group == fingers[cut + 1].group == "dummy"
    assert fingers[0].group == fingers[-1].group == "dummy"


@pytest.mark.parametrize("cell", [e["cell"] for e in CELLS if e["primitive"] == "pair"])
def test_pair_halves_carry_equal_dummy_diffusion(built, cell):
    _, primitive, _ = built[cell]
    dummies = [d for d in primitive.devices if d.group == "dummy"]
    tied = Counter(net for d in dummies for net in {d.source, d.drain})
    assert tied["da"] == tied["db"]
