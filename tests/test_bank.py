from collections import Counter
from itertools import groupby

import klayout.db as kdb
import pytest

from motlay.checks.centroid import groups
from motlay.checks.extract import read_gds, transistors
from motlay.checks.layout import extract
from motlay.primitives import bank
from motlay.primitives.bank import half_islands

BANKS = {
    "bank_nfet_bias": {"kind": "nfet", "w": 4000, "l": 4000, "fingers": 1, "rows": 2, "devices": [
        ("MB0", "ibias", "ibias", 4), ("MBP", "ibias", "pb", 2), ("MT", "ibias", "tail", 24),
        ("MCT", "ibias", "ctail", 8)]},
    "bank_pfet_bias": {"kind": "pfet", "w": 5000, "l": 10000, "fingers": 1, "rows": 2, "devices": [
        ("MPB", "pb", "pb", 2), ("M3", "pb", "a", 6), ("M4", "pb", "b", 6), ("MP7", "pb", "b7", 8)]},
    "bank_pfet_cmfb": {"kind": "pfet", "w": 2000, "l": 4000, "fingers": 1, "devices": [
        ("MCD", "cmc", "cmc", 4), ("MCR", "cmr", "cmr", 4), ("M3C", "cmc", "a", 6), ("M4C", "cmc", "b", 6)]},
    "bank_nfet_sink": {"kind": "nfet", "w": 1000, "l": 1000, "fingers": 1, "devices": [
        ("M7P", "g7p", "outp", 16), ("M7N", "g7n", "outn", 16), ("MB7", "b7", "b7", 2)]},
    "bank_two_fingers": {"kind": "nfet", "w": 1000, "l": 500, "fingers": 2, "dummies": 2, "devices": [
        ("MA", "ga", "ga", 2), ("MB", "ga", "db", 6), ("MC", "gc", "gc", 2), ("MD", "gc", "dd", 4)]},
}
SIMPLE = {"kind": "nfet", "w": 1000, "l": 1000, "fingers": 1, "devices": [("MA", "g", "g", 2), ("MB", "g", "d", 2)]}


@pytest.fixture(scope="module")
def built(sky130, tmp_path_factory):
    out = tmp_path_factory.mktemp("banks")
    result = {}
    for cell, params in BANKS.items():
        primitive = bank(sky130, cell, **params)
        gds, _ = primitive.write(out)
        result[cell] = (primitive, read_gds(gds))
    return result


def units(params: dict, name: str) -> int:
    return next(count for device, _, _, count in params["devices"] if device == name)


# DRAWN DEVICES

@pytest.mark.parametrize("cell", BANKS)
def test_drawn_devices_and_nets_equal_netlist(sky130, built, cell):
    primitive, layout = built[cell]
    kinds = {sky130.device(kind)["model"]: kind for kind in ("nfet", "pfet")}
    drawn = Counter((t.kind, t.gate, frozenset((t.source, t.drain)), t.w_nm, t.l_nm)
                    for t in transistors(sky130, layout))
    listed = Counter((kinds[d.model], d.gate, frozenset((d.source, d.drain)), d.w, d.l)
                     for d in primitive.devices)
    assert drawn == listed


@pytest.mark.parametrize("cell", BANKS)
def test_every_device_has_its_drawn_unit_count(built, cell):
    primitive, _ = built[cell]
    params = BANKS[cell]
    found = Counter(device.group for device in primitive.devices if device.group != "dummy")
    assert found == {name: count * params["fingers"] for name, _, _, count in params["devices"]}


@pytest.mark.parametrize("cell", BANKS)
def test_diodes_have_gate_on_drain(built, cell):
    primitive, _ = built[cell]
    for name, gate, drain, _ in BANKS[cell]["devices"]:
        fingers = [d for d in primitive.devices if d.group == name]
        assert all(d.gate == gate and drain in (d.source, d.drain) for d in fingers)


@pytest.mark.parametrize("cell", BANKS)
def test_ports_are_gates_and_drains_then_rail(built, cell):
    primitive, _ = built[cell]
    params = BANKS[cell]
    rail = "vdd" if params["kind"] == "pfet" else "vss"
    nets = list(dict.fromkeys(net for _, gate, drain, _ in params["devices"] for net in (gate, drain)))
    assert primitive.ports == nets + [rail]
    assert set(primitive.pins) == set(primitive.ports)


# CENTROIDS

def centre(found) -> tuple[float, float]:
    box = kdb.Box()
    for device in found:
        box += device.box
    return box.center().x, box.center().y


@pytest.mark.parametrize("cell", BANKS)
def test_every_device_centroid_is_at_the_row_centre(sky130, built, cell):
    _, layout = built[cell]
    extraction = extract(sky130, layout)
    found = groups(sky130, extraction)
    assert len(found) == len(BANKS[cell]["devices"])
    x, y = centre(extraction.devices)
    for group in found:
        assert group.centroid == (pytest.approx(x, abs=1e-6), pytest.approx(y, abs=1e-6)), group.label


def test_sink_centre_from_the_row_pitches(sky130, built):
    # One island of 34 units and 2 dummies, 36 gates of 1000 nm, 35 inner regions of 280 nm
    # (licon.1 plus licon.11 twice) and two end regions of 290 nm (licon.11, licon.1 and
    # licon.5c, 285 nm, rounded to an even number of grid steps): 580 + 36000 + 9800 = 46380 nm
    # from the first end region's left edge, which is x = 0. Half of it is 23190 nm, and the
    # gates are 1000 nm wide from y = 0, so their centre is at y = 500 nm.
    _, layout = built["bank_nfet_sink"]
    for group in groups(sky130, extract(sky130, layout)):
        assert group.centroid == (pytest.approx(23190, abs=1e-6), pytest.approx(500, abs=1e-6))


# ARRANGEMENT

@pytest.mark.parametrize("cell", [cell for cell, params in BANKS.items() if params.get("rows", 1) == 1])
def test_one_row_reads_the_same_both_ways(built, cell):
    primitive, _ = built[cell]
    order = [device.group for device in primitive.devices]
    assert order == order[::-1]


@pytest.mark.parametrize("cell", [cell for cell, params in BANKS.items() if params.get("rows", 1) == 2])
def test_lower_row_is_the_upper_one_reversed(built, cell):
    primitive, _ = built[cell]
    order = [device.group for device in primitive.devices]
    half = len(order) // 2
    assert order[half:] == order[:half][::-1]


def test_units_of_one_device_stand_together(built):
    primitive, _ = built["bank_nfet_sink"]
    runs = [name for name, _ in groupby(d.group for d in primitive.devices if d.group != "dummy")]
    assert runs == ["M7P", "M7N", "MB7", "M7N", "M7P"]


def test_odd_half_blocks_stand_at_island_ends():
    devices = [("MPB", "pb", "pb", 2), ("M3", "pb", "a", 6), ("M4", "pb", "b", 6), ("MP7", "pb", "b7", 8)]
    assert half_islands(devices, 1) == [[("M3", 3), ("M4", 3)], [("MP7", 4), ("MPB", 1)]]
    assert half_islands(devices, 2) == [[("MPB", 1), ("M3", 3), ("M4", 3), ("MP7", 4)]]


def test_two_rows_mirror_about_the_cell_axis(sky130, built):
    _, layout = built["bank_pfet_bias"]
    found = transistors(sky130, layout)
    ys = sorted({t.centre[1] for t in found})
    assert len(ys) == 2
    axis_nm = sum(ys) / 2 * 1000
    for group in groups(sky130, extract(sky130, layout)):
        assert group.centroid[1] == pytest.approx(axis_nm, abs=1e-3)


# PARAMETERS

@pytest.mark.parametrize("bad, match", [
    ({"devices": [("MA", "g", "g", 2), ("MB", "g", "d", 3)]}, "even"),
    ({"devices": [("MA", "g", "g", 0)]}, "even"),
    ({"devices": [("MA", "g", "g", 2.0)]}, "even"),
    ({"devices": []}, "at least one device"),
    ({"devices": [("MA", "g", "g", 2), ("MA", "g", "d", 2)]}, "twice"),
    ({"devices": [("MA", "g", "vss", 2)]}, "rail"),
    ({"devices": [("MA", "g", "d")]}, "name, gate, drain, units"),
    ({"kind": "res_high_po"}, "kind"),
    ({"kind": "bjt"}, "kind"),
    ({"rows": 3}, "rows"),
    ({"dummies": -1}, "dummies"),
    ({"fingers": 0}, "finger"),
    ({"w": 415}, "difftap.2"),
])
def test_bad_parameters_raise(sky130, bad, match):
    with pytest.raises(ValueError, match=match):
        bank(sky130, "bad", **(SIMPLE | bad))


# BUILDS

@pytest.mark.parametrize("cell", ["bank_nfet_bias", "bank_nfet_sink"])
def test_builds_are_byte_identical(sky130, tmp_path, cell):
    first, _ = bank(sky130, cell, **BANKS[cell]).write(tmp_path / "one")
    second, _ = bank(sky130, cell, **BANKS[cell]).write(tmp_path / "two")
    assert first.read_bytes() == second.read_bytes()
