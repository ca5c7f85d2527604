import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
HELD = ROOT / "signoff" / "integrator_crossings_sky130.toml"
EXPLORED = ROOT / "signoff" / "crossings_sky130.toml"
LOCKED = ROOT / "signoff" / "integrator_sky130.limits.toml"
SIGNED = ROOT / "signoff" / "integrator_sky130.toml"
LIMIT_KEYS = ("figure", "min", "max", "unit")
BOUND_KEYS = ("min", "max", "unit")

# Rows of our own, the specification's row whose limit each takes, and the bench of its figure.
OWN_ROWS = {"block_ugbw_": ("ugbw_mhz", "block_loop."), "block_phase_margin_": ("phase_margin_deg", "block_loop."),
            "psrr_db_mc": ("psrr_db", "integrator.psrr_db")}


def load(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def limit_mismatches(config, locked):
    """Rows of config whose figure or limits differ from the locked row of the same name."""
    rows = {row["name"]: row for row in locked.get("spec", [])}
    corners = {corner["name"] for corner in config.get("corner", [])}
    found = []
    for row in config.get("spec", []):
        name = row.get("name")
        own, bench = next((taken for prefix, taken in OWN_ROWS.items() if name.startswith(prefix)), (None, None))
        if own is not None:
            if not row.get("figure", "").startswith(bench):
                found.append(f"{name}: figure {row.get('figure')!r} is not one of {bench.rstrip('.')}")
            for key in BOUND_KEYS:
                if row.get(key) != rows[own].get(key):
                    found.append(f"{name}: {key} {row.get(key)!r} against {rows[own].get(key)!r}")
        elif name not in rows:
            found.append(f"{name}: no locked row of that name")
            continue
        else:
            for key in LIMIT_KEYS:
                if row.get(key) != rows[name].get(key):
                    found.append(f"{name}: {key} {row.get(key)!r} against {rows[name].get(key)!r}")
        for corner in row.get("corners", []):
            if corner not in corners:
                found.append(f"{name}: corner {corner} is not defined")
    if not config.get("spec"):
        found.append("no [[spec]] row")
    return found


def corner_mismatches(config, explored):
    """Corners of config that differ from the corner of the same name in the explored crossings."""
    defined = {corner["name"]: corner for corner in explored.get("corner", [])}
    found = []
    for corner in config.get("corner", []):
        name = corner["name"]
        if name == "tt":
            continue
        if name not in defined:
            found.append(f"{name}: not a crossing")
        elif corner != defined[name]:
            found.append(f"{name}: differs from the explored crossing")
    return found


def test_held_rows_carry_the_locked_limits():
    assert limit_mismatches(load(HELD), load(LOCKED)) == []


def test_rows_of_our_own_carry_the_locked_limits():
    signed = load(SIGNED)
    own = [row for row in signed["spec"] if row["name"].startswith(tuple(OWN_ROWS))]
    assert len(own) == 9
    assert limit_mismatches({"spec": own, "corner": signed.get("corner", [])}, load(LOCKED)) == []


def test_a_block_loop_row_past_its_limit_or_on_another_bench_is_found():
    for value, figure in ((9.99, "block_loop.ugbw_rz_mhz"), (10.01, "block_loop.ugbw_rz_mhz"), (10, "loop.ugbw_mhz")):
        row = {"name": "block_ugbw_rz_mhz", "figure": figure, "min": value, "unit": "MHz"}
        found = limit_mismatches({"spec": [row]}, load(LOCKED))
        assert len(found) == 1
        assert ("is not one of block_loop" in found[0]) == (figure == "loop.ugbw_mhz")


@pytest.mark.parametrize("value", [49.9, 50.1])
def test_the_psrr_sample_row_just_off_the_binding_limit_is_found(value):
    row = {"name": "psrr_db_mc", "figure": "integrator.psrr_db", "min": value, "unit": "dB", "samples": 30}
    assert limit_mismatches({"spec": [row]}, load(LOCKED)) == [f"psrr_db_mc: min {value} against 50"]


def test_held_corners_are_the_explored_crossings():
    held = load(HELD)
    assert corner_mismatches(held, load(EXPLORED)) == []
    locked_tt = next(corner for corner in load(LOCKED)["corner"] if corner["name"] == "tt")
    assert next(corner for corner in held["corner"] if corner["name"] == "tt") == locked_tt


def test_explored_crossings_are_every_combination_the_issue_names():
    corners = {corner["name"]: corner for corner in load(EXPLORED)["corner"]}
    combinations = {
        (corner["process"], corner["temp"], corner["vdd"], corner.get("res"), corner.get("cap"))
        for corner in corners.values()
    }
    assert {
        ("ss", -40, 1.62, "high", "high"),
        ("ss", -40, 1.62, "low", "low"),
        ("ff", 125, 1.62, "low", "low"),
        ("ff", 125, 1.62, "high", "high"),
        ("ss", 125, 1.62, "low", "low"),
        ("ff", -40, 1.98, "high", "high"),
    } <= combinations


def test_a_limit_just_past_the_locked_one_is_found():
    held = load(HELD)
    row = next(row for row in held["spec"] if row["name"] == "psrr_db")
    row["min"] = 49.9
    assert limit_mismatches(held, load(LOCKED)) == ["psrr_db: min 49.9 against 50"]


def test_a_max_row_loosened_or_tightened_is_found_either_way():
    for value in (300.1, 299.9):
        held = load(HELD)
        row = next(row for row in held["spec"] if row["name"] == "supply_ua")
        row["max"] = value
        assert limit_mismatches(held, load(LOCKED)) == [f"supply_ua: max {value} against 300"]


def test_another_figure_an_unknown_row_and_an_undefined_corner_are_found():
    held = load(HELD)
    held["spec"][0]["figure"] = "loop.dc_gain_db"
    held["spec"].append({"name": "nosuchrow", "figure": "integrator.x", "max": 1})
    held["spec"][1]["corners"] = ["nocorner"]
    found = limit_mismatches(held, load(LOCKED))
    assert any("figure 'loop.dc_gain_db'" in line for line in found)
    assert "nosuchrow: no locked row of that name" in found
    assert any("corner nocorner is not defined" in line for line in found)


def test_a_crossing_changed_in_one_file_only_is_found():
    held = load(HELD)
    held["corner"][1]["temp"] = -39
    assert corner_mismatches(held, load(EXPLORED)) == [f"{held['corner'][1]['name']}: differs from the explored crossing"]


def test_a_configuration_without_rows_is_found():
    assert limit_mismatches({"corner": []}, load(LOCKED)) == ["no [[spec]] row"]


def test_a_missing_or_garbled_configuration_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        load(tmp_path / "nosuch.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname = \n")
    with pytest.raises(tomllib.TOMLDecodeError):
        load(garbled)
