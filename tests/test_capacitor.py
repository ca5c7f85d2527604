import re
from collections import Counter

import klayout.db as kdb
import pytest

import spice
from motlay.checks.extract import read_gds
from motlay.checks.layout import extract
from motlay.grid import GRID, build_cell
from motlay.primitives import capacitor_array

ARRAYS = {entry["cell"]: entry for entry in GRID["sky130"] if entry["primitive"] == "capacitor_array"}
LAYERS = ("capm", "met4", "via3", "met3", "via2", "met2", "via1", "met1", "tap", "psdm")

# Hand calculation of 100*|C_A/C_B - 1| from the values in the stand-in.
STANDIN = {
    "capacitor_array_small": 100 * 0.25 / 10.25,      # B larger, 2.439 %
    "capacitor_array_typical": 100 * 12 / 400,        # A larger, 3.000 %
    "capacitor_array_large": 100 * 7.5 / 5007.5,      # B larger, 0.1498 %
}


@pytest.fixture(scope="module")
def built(sky130, tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    result = {}
    for cell, entry in ARRAYS.items():
        primitive = build_cell(sky130, entry)
        gds, _ = primitive.write(out)
        result[cell] = (entry, primitive, read_gds(gds))
    return result


def drawn_units(sky130, layout):
    return [found for found in extract(sky130, layout).devices if found.kind == "cap_mim_m3_1"]


def half_turn(sky130, layout) -> kdb.Trans:
    capm = kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(*sky130.layer("capm")))).bbox()
    return kdb.Trans(kdb.Trans.R180, capm.left + capm.right, capm.bottom + capm.top)


def ratio_errors(log: str) -> dict[str, list[float]]:
    figures, cell = {}, None
    for line in log.splitlines():
        text = line.strip()
        if text in ARRAYS:
            cell = text
        elif match := re.fullmatch(rf"ratio_error_pct = ({spice.NUMBER})", text):
            figures.setdefault(cell, []).append(float(match[1]))
    return figures


def bench(netlists: list[str], header: list[str]) -> str:
    body = (spice.BENCHES / "capacitor.sp").read_text().split("\n", 1)[1]
    return "\n".join(["* capacitor bench under test"] + header + netlists) + "\n" + body


# GRID

def test_grid_holds_three_arrays_below_a_hundred_units():
    assert sorted(ARRAYS) == ["capacitor_array_large", "capacitor_array_small", "capacitor_array_typical"]
    assert all((entry["rows"] + 2) * (entry["columns"] + 2) < 100 for entry in ARRAYS.values())


# UNITS AND NETS

@pytest.mark.parametrize("cell", ARRAYS)
def test_unit_count_equals_netlist(sky130, built, cell):
    entry, primitive, layout = built[cell]
    found = drawn_units(sky130, layout)
    listed = [line for line in primitive.spice().splitlines() if line.startswith("X")]
    assert len(found) == len(primitive.devices) == len(listed) == (entry["rows"] + 2) * (entry["columns"] + 2)
    assert Counter((unit.terminals["A"], unit.terminals["B"]) for unit in found) \
        == Counter((device.top, device.bottom) for device in primitive.devices)
    assert {unit.area_nm2 for unit in found} == {entry["unit"] ** 2}


@pytest.mark.parametrize("cell", ARRAYS)
def test_groups_are_equal_inside_a_ring_of_dummies(built, cell):
    entry, primitive, _ = built[cell]
    groups = Counter(device.group for device in primitive.devices)
    assert groups["A"] == groups["B"] == entry["rows"] * entry["columns"] // 2
    assert groups["dummy"] == 2 * (entry["rows"] + entry["columns"]) + 4
    assert all(device.top == device.bottom == "vss" for device in primitive.devices if device.group == "dummy")
    assert primitive.ports == ["ta", "ba", "tb", "bb", "vss"]


@pytest.mark.parametrize("cell", ARRAYS)
def test_half_turn_maps_the_array_onto_itself(sky130, built, cell):
    _, _, layout = built[cell]
    turn = half_turn(sky130, layout)
    top = layout.top_cell()
    for name in LAYERS:
        region = kdb.Region(top.begin_shapes_rec(layout.layer(*sky130.layer(name)))).merged()
        assert (region ^ region.transformed(turn)).is_empty(), name

    found = drawn_units(sky130, layout)
    plates = {net: sorted(unit.box for unit in found if unit.terminals["A"] == net) for net in ("ta", "tb")}
    assert sorted(box.transformed(turn) for box in plates["ta"]) == plates["tb"]


def test_four_groups_share_one_centroid(sky130):
    primitive = capacitor_array(sky130, "four_groups", unit=1000, rows=4, columns=4, groups=4)
    assert primitive.ports == ["ta", "ba", "tb", "bb", "tc", "bc", "td", "bd", "vss"]
    found = drawn_units(sky130, primitive.layout)
    assert Counter((unit.terminals["A"], unit.terminals["B"]) for unit in found) \
        == Counter((device.top, device.bottom) for device in primitive.devices)
    centroids = set()
    for letter in "abcd":
        units = [unit for unit in found if unit.terminals["A"] == f"t{letter}"]
        assert len(units) == 4
        centroids.add(tuple(round(sum(unit.centroid[k] for unit in units) / len(units), 3) for k in (0, 1)))
    assert len(centroids) == 1


# PARAMETERS PAST THE RULES

@pytest.mark.parametrize("bad, message", [
    ({"unit": 995}, "capm.1"),
    ({"unit": 1002}, "grid"),
    ({"unit": 5000.0}, "unit"),
    ({"rows": 3}, "rows"),
    ({"rows": 0}, "rows"),
    ({"columns": 0}, "columns"),
    ({"groups": 1}, "groups"),
    ({"groups": 27}, "groups"),
    ({"rows": 2, "columns": 2}, "common centroid"),
    ({"rows": 2, "columns": 6}, "common centroid"),
    ({"groups": 3}, "3 equal groups"),
])
def test_bad_parameters_raise(sky130, bad, message):
    params = {"unit": 2000, "rows": 4, "columns": 4, "groups": 2} | bad
    with pytest.raises(ValueError, match=message):
        capacitor_array(sky130, "bad", **params)


def test_rebuild_is_byte_identical(sky130, tmp_path):
    entry = ARRAYS["capacitor_array_typical"]
    first, _ = build_cell(sky130, entry).write(tmp_path / "one")
    second, _ = build_cell(sky130, entry).write(tmp_path / "two")
    assert first.read_bytes() == second.read_bytes()


# BENCH

@pytest.mark.sim
def test_bench_reads_standin_ratios(tmp_path):
    code, log = spice.run(tmp_path, bench([spice.case("standin_capacitor.spice")], [f".param vdd={spice.VDD}"]))
    assert spice.clean(code, log), log[-2000:]
    errors = ratio_errors(log)
    assert sorted(errors) == sorted(STANDIN)
    for cell, expected in STANDIN.items():
        assert errors[cell] == [pytest.approx(expected, rel=0.01)]


@pytest.mark.sim
def test_bench_finds_no_error_in_the_schematics(tmp_path, built):
    netlists = [primitive.spice() for _, primitive, _ in built.values()]
    code, log = spice.run(tmp_path, bench(netlists, spice.header()))
    assert spice.clean(code, log), log[-2000:]
    errors = ratio_errors(log)
    assert sorted(errors) == sorted(ARRAYS)
    assert all(value == [pytest.approx(0, abs=1e-6)] for value in errors.values()), errors
