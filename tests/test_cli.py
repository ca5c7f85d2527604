from motlay.checks.extract import read_gds
from motlay.cli import main
from motlay.grid import GRID


def test_unknown_cell_fails_and_names_known_cells(tmp_path, capsys):
    status = main(["build", "--kit", "sky130", "--out", str(tmp_path), "nosuchcell"])
    error = capsys.readouterr().err
    assert status != 0
    assert error.startswith("motlay: ")
    assert "nosuchcell" in error
    missing = [entry["cell"] for entry in GRID["sky130"] if entry["cell"] not in error]
    assert not missing, f"error does not name {missing}"
    assert not list(tmp_path.iterdir())


def test_unknown_kit_fails(tmp_path, capsys):
    status = main(["build", "--kit", "nokit", "--out", str(tmp_path)])
    error = capsys.readouterr().err
    assert status != 0
    assert error.startswith("motlay: ")
    assert "nokit" in error
    assert not list(tmp_path.iterdir())


def test_known_cell_builds_gds_and_spice(tmp_path, capsys):
    cell = "pair_abba_nfet_small"
    status = main(["build", "--kit", "sky130", "--out", str(tmp_path), cell])
    assert status == 0
    assert cell in capsys.readouterr().out

    gds = tmp_path / "sky130" / "gds" / f"{cell}.gds"
    spice = tmp_path / "sky130" / "spice" / f"{cell}.spice"
    assert read_gds(gds).cell(cell) is not None
    assert spice.read_text().startswith(f".subckt {cell} ")
    assert sorted(path for path in tmp_path.rglob("*") if path.is_file()) == [gds, spice]
