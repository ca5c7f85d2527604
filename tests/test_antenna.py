import sys
from pathlib import Path

import klayout.db as db
import pytest

from motlay import kit as kits
from motlay.checks.antenna import AntennaError, check
from motlay.cli import main

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
from antenna_probe import WIRE_WIDTH, PAD, probe  # noqa: E402


# The kit's met3 rule: side area over gate area at most 400, side area being perimeter
# times the 0.845 um thickness, and a probe gate of 0.15 x 0.42 um.
THICKNESS = 0.845
GATE_AREA = 0.15 * 0.42


def ratio(length_um: float) -> float:
    """Side area of the pad and wire of a probe over its gate area, from the drawn geometry."""
    half_pad, half_wire = PAD / 2000, WIRE_WIDTH / 2000
    perimeter = 3 * 2 * half_pad + 2 * (half_pad - half_wire) + 2 * (length_um - half_pad) + 2 * half_wire
    return perimeter * THICKNESS / GATE_AREA


@pytest.fixture(scope="module")
def sky130():
    return kits.load("sky130")


def test_wire_just_past_the_limit_fails_and_just_under_passes(sky130, tmp_path):
    assert ratio(14) < 400 < ratio(15)
    gds = probe(tmp_path / "probe.gds", [("under", 14000, False), ("past", 15000, False), ("diode", 100000, True)])
    result = check(sky130, gds, "antenna_probe", tmp_path / "work")
    assert (result.devices, result.gate_nets) == (3, 3)
    assert [violation.net for violation in result.violations] == ["past"]
    assert result.violations[0].layer == "met3"
    assert result.violations[0].ratio == pytest.approx(ratio(15), rel=0.01)
    assert result.violations[0].limit == 400


def test_clean_probe_passes(sky130, tmp_path):
    gds = probe(tmp_path / "probe.gds", [("short", 5000, False), ("under", 14000, False)])
    assert check(sky130, gds, "antenna_probe", tmp_path / "work").violations == []


def test_command_fails_on_a_violation_and_names_the_net(tmp_path, capsys):
    gds = probe(tmp_path / "probe.gds", [("past", 15000, False)])
    assert main(["check", "antenna", "--kit", "sky130", "--workdir", str(tmp_path / "work"), str(gds)]) == 1
    out = capsys.readouterr().out
    assert "net past on met3" in out and "antenna: FAIL on 1 layouts" in out


@pytest.mark.parametrize("damage", ["missing file", "missing cell", "truncated", "no transistors"])
def test_check_that_cannot_run_fails(sky130, tmp_path, damage):
    gds = probe(tmp_path / "probe.gds", [("short", 5000, False)])
    cell = "antenna_probe"
    if damage == "missing file":
        gds = tmp_path / "none.gds"
    elif damage == "missing cell":
        cell = "nocell"
    elif damage == "truncated":
        (tmp_path / "cut.gds").write_bytes(gds.read_bytes()[: len(gds.read_bytes()) // 2])
        gds = tmp_path / "cut.gds"
    else:
        layout = db.Layout()
        top = layout.create_cell("wire_only")
        top.shapes(layout.layer(70, 20)).insert(db.Box(0, 0, 100000, 300))
        gds = tmp_path / "wire.gds"
        layout.write(str(gds))
        cell = "wire_only"
    with pytest.raises(AntennaError):
        check(sky130, gds, cell, tmp_path / "work")


def test_kit_without_magic_fails(sky130, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(AntennaError, match="startup file"):
        check(sky130, probe(tmp_path / "probe.gds", [("short", 5000, False)]), "antenna_probe", tmp_path / "work")
