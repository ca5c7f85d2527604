import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from motlay.grid import GRID, build_cell

pytestmark = pytest.mark.sim

BENCHES = Path(__file__).resolve().parent.parent / "benches"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERROR = re.compile(r"(?im)^\s*error\b|\berror:|simulation interrupted")
MIRRORS = [entry["cell"] for entry in GRID["sky130"] if entry["primitive"] == "mirror"]
PAIRS = [entry["cell"] for entry in GRID["sky130"] if entry["primitive"] == "pair"]


@pytest.fixture(scope="module")
def netlists(sky130):
    return {entry["cell"]: build_cell(sky130, entry).spice() for entry in GRID["sky130"]}


def models():
    pdk = os.environ.get("PDK_ROOT", "")
    library = Path(pdk, "sky130A/libs.tech/combined/sky130.lib.spice")
    assert pdk and library.is_file(), f"no sky130 models at {library}: set PDK_ROOT"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    return library


def simulate(folder: Path, bench: str, cells: list[str]) -> tuple[int, str]:
    """Runs a bench at tt, 1.8 V and 27 C on the given netlists, as signoff would."""
    body = (BENCHES / f"{bench}.sp").read_text().split("\n", 1)[1]
    header = [f"* {bench} bench under test", f".lib {models()} tt", ".param vdd=1.8", ".temp 27"]
    deck = folder / f"{bench}.sp"
    deck.write_text("\n".join(header + cells) + "\n" + body)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=300)
    return done.returncode, done.stdout + done.stderr


def assert_clean(code: int, log: str):
    assert code == 0 and not ERROR.search(log), log[-2000:]


def mirror_errors(log: str) -> dict[str, float]:
    figures, cell = {}, None
    for line in log.splitlines():
        if line.strip() in MIRRORS:
            cell = line.strip()
        elif match := re.fullmatch(rf"ratio_error_pct = ({NUMBER})", line.strip()):
            figures[cell] = float(match[1])
    return figures


def pair_offsets(log: str) -> dict[str, float]:
    """Signed offsets in uV, checked against the magnitudes printed for signoff."""
    signed = {cell: 1e6 * float(volts) for cell, volts in re.findall(rf"(?m)^(pair_(?:abba|crossquad)_\w+) ({NUMBER}) V$", log)}
    magnitudes = [float(value) for value in re.findall(rf"(?m)^offset_uv = ({NUMBER})$", log)]
    assert magnitudes == pytest.approx([abs(value) for value in signed.values()], rel=1e-4, abs=1e-6)
    return signed


def plant(netlist: str, gate: str, volts: float) -> str:
    """Puts an ideal source in series with one gate inside the cell, its plus side on the devices."""
    lines = []
    for line in netlist.splitlines():
        if line.startswith("X"):
            line = re.sub(rf"(?<= ){gate}(?= )", f"{gate}_planted", line)
        elif line.startswith(".ends"):
            lines.append(f"Vplanted {gate}_planted {gate} {volts}")
        lines.append(line)
    assert sum(f" {gate}_planted " in line for line in lines) > 1
    return "\n".join(lines) + "\n"


# MIRROR

def test_mirror_intact(tmp_path, netlists):
    code, log = simulate(tmp_path, "mirror", [netlists[cell] for cell in MIRRORS])
    assert_clean(code, log)
    errors = mirror_errors(log)
    assert sorted(errors) == sorted(MIRRORS)
    assert all(value < 0.01 for value in errors.values()), errors


def test_mirror_reads_drawn_ratio(tmp_path, sky130, netlists):
    # Units are identical instances at identical voltages, which makes the 25 % of a 1:3 mirror
    # read as 1:4 exact to solver precision. A doubled ratio or a swapped reference reads 50 % or more.
    entry = next(entry for entry in GRID["sky130"] if entry["cell"] == "mirror_pfet_1to4")
    short = build_cell(sky130, entry | {"ratio": 3})
    assert sum(device.group == "B" for device in short.devices) == 6 * entry["fingers"]
    cells = [short.spice() if cell == entry["cell"] else netlists[cell] for cell in MIRRORS]

    code, log = simulate(tmp_path, "mirror", cells)
    assert_clean(code, log)
    errors = mirror_errors(log)
    assert errors.pop(entry["cell"]) == pytest.approx(25, abs=0.01)
    assert sorted(errors) == sorted(set(MIRRORS) - {entry["cell"]})
    assert all(value < 0.01 for value in errors.values()), errors


# PAIR

def test_pair_intact(tmp_path, netlists):
    code, log = simulate(tmp_path, "pair", [netlists[cell] for cell in PAIRS])
    assert_clean(code, log)
    offsets = pair_offsets(log)
    assert sorted(offsets) == sorted(PAIRS)
    assert all(abs(value) < 1 for value in offsets.values()), offsets


def test_pair_reads_planted_offset(tmp_path, netlists):
    # 1 mV on the A gate of the nfet pair is nulled by v(ga) - v(gb) = -1 mV, and 1 mV on the
    # B gate of the pfet pair by +1 mV. The linear extrapolation adds well under 1 %.
    planted = {"pair_abba_nfet_typical": ("ga", -1000), "pair_abba_pfet_large": ("gb", 1000),
               "pair_crossquad_nfet_small": ("gb", 1000)}
    cells = [plant(netlists[cell], planted[cell][0], 1e-3) if cell in planted else netlists[cell] for cell in PAIRS]

    code, log = simulate(tmp_path, "pair", cells)
    assert_clean(code, log)
    offsets = pair_offsets(log)
    for cell, (_, expected) in planted.items():
        assert offsets.pop(cell) == pytest.approx(expected, rel=0.02)
    assert sorted(offsets) == sorted(set(PAIRS) - set(planted))
    assert all(abs(value) < 1 for value in offsets.values()), offsets


# BROKEN INPUTS

@pytest.mark.parametrize("bench, cell, damage", [
    ("mirror", "mirror_nfet_1to8", "missing"),
    ("pair", "pair_abba_pfet_typical", "truncated"),
])
def test_broken_netlist_fails(tmp_path, netlists, bench, cell, damage):
    names = MIRRORS if bench == "mirror" else PAIRS
    cells = [netlists[name] for name in names if name != cell]
    if damage == "truncated":
        cells.append(netlists[cell][: len(netlists[cell]) // 2])

    code, log = simulate(tmp_path, bench, cells)
    figures = mirror_errors(log) if bench == "mirror" else re.findall(r"(?m)^offset_uv = ", log)
    assert code != 0 or ERROR.search(log) or not figures, log[-2000:]
