import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "doc" / "area.py"


@pytest.fixture(scope="module")
def area():
    spec = importlib.util.spec_from_file_location("area", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def draw(layout, cell, kit, name, *box):
    cell.shapes(layout.layer(*kit.layer(name))).insert(kdb.Box(*box))


def test_device_area_of_a_hand_drawn_cell(area, sky130):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("hand")

    # Gate, 0.15 x 1 um
    draw(layout, top, sky130, "diff", 0, 0, 2000, 1000)
    draw(layout, top, sky130, "poly", 900, -300, 1050, 1300)

    # Plate, 5 x 5 um, placed twice
    plate = layout.create_cell("plate")
    draw(layout, plate, sky130, "capm", 0, 0, 5000, 5000)
    for x in (5000, 11000):
        top.insert(kdb.CellInstArray(plate.cell_index(), kdb.Trans(x, 0)))

    # Body, 0.35 x 8 um, over a diff box that makes no gate under polyres
    draw(layout, top, sky130, "poly", 20000, 0, 20350, 10000)
    draw(layout, top, sky130, "polyres", 20000, 1000, 20350, 9000)
    draw(layout, top, sky130, "diff", 19000, 4000, 21000, 5000)

    assert area.device_area(sky130, layout, top) == {"gate": 0.15, "plate": 50.0, "body": 2.8}


def test_unknown_kit_fails(area, capsys):
    assert area.main(["--kit", "nokit", "motlay_opamp"]) == 1
    assert "nokit" in capsys.readouterr().err


def test_unknown_kit_exits_1():
    run = subprocess.run([sys.executable, str(SCRIPT), "--kit", "nokit", "motlay_opamp"],
                         capture_output=True, text=True)
    assert run.returncode == 1
    assert "nokit" in run.stderr and not run.stdout


def test_unknown_block_fails_and_names_the_blocks(area, capsys):
    assert area.main(["--kit", "sky130", "motlay_nothing"]) == 1
    error = capsys.readouterr().err
    assert "motlay_nothing" in error
    assert "motlay_opamp" in error and "motlay_integrator" in error


def test_missing_gds_fails_and_names_the_file(area, tmp_path, capsys):
    assert area.main(["--kit", "sky130", "motlay_opamp", "--build", str(tmp_path)]) == 1
    assert str(tmp_path / "sky130" / "gds" / "motlay_opamp.gds") in capsys.readouterr().err
