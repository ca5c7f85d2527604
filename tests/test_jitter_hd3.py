import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
EDGES = ROOT / "tests" / "cases" / "jitter_edges.spice"
CONFIG = "signoff/integrator_sky130.toml"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

TS = 1 / 2.816e6
EM = 1e-9
SLOPE = 41.7e-6 / 29.59e-12  # I_fb/C_o, V/s
PERIODS = 400


def run_post(script: str, folder: Path) -> tuple[int, dict[str, float], str]:
    done = subprocess.run([sys.executable, str(BENCHES / script), str(folder)], capture_output=True, text=True)
    found = {name: float(value) for name, value in re.findall(rf"(?m)^(\w+) = ({NUMBER})$", done.stdout)}
    return done.returncode, found, done.stdout + done.stderr


def write_record(path: Path, columns: dict[str, np.ndarray]):
    lines = [" ".join(columns)]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns.values())]
    path.write_text("\n".join(lines) + "\n")


# JITTER RECORDS

def unit_offsets(variance: float, periods: int = PERIODS, seed: int = 7) -> np.ndarray:
    """Fall minus rise offsets in units of E_m, scaled to an exact sample variance."""
    draws = np.random.default_rng(seed).uniform(-1, 1, size=(periods, 2))
    difference = draws[:, 1] - draws[:, 0]
    difference -= difference.mean()
    return difference * np.sqrt(variance / np.var(difference, ddof=1))


def output(time: np.ndarray, widths: np.ndarray) -> np.ndarray:
    """outp - outn of an ideal integrator under the bench's pulse train, with a common offset drift."""
    starts = np.concatenate([[0.25 * TS], (np.arange(len(widths)) + 1) * TS])
    lengths = np.concatenate([[0.25 * TS], TS / 2 + widths])
    signs = np.concatenate([[1.0], np.where(np.arange(len(widths)) % 2 == 0, -1.0, 1.0)])
    charge = np.clip(time[:, None] - starts[None, :], 0, lengths[None, :])
    return 2 * SLOPE * charge @ signs + 3e3 * time


def write_jitter_runs(folder: Path, recorded: np.ndarray, applied: np.ndarray):
    time = np.arange(20 * (len(recorded) + 1) + 1) * TS / 20
    staircase = np.zeros_like(time)
    for period, value in enumerate(recorded, start=1):
        staircase[time >= (period + 0.5) * TS] = value
    common = {"dw": staircase, "ts": np.full_like(time, TS), "em": np.full_like(time, EM)}
    write_record(folder / "jitter_run.txt", {"time": time, "diff": output(time, EM * applied)} | common)
    write_record(folder / "edge_free_run.txt", {"time": time, "diff": output(time, 0 * applied)} | common)


def test_jitter_reads_known_variance(tmp_path):
    offsets = unit_offsets(1.1 * 2 / 3)
    write_jitter_runs(tmp_path, offsets, offsets)
    code, found, log = run_post("jitter_post.py", tmp_path)
    assert code == 0, log
    assert found["step_mv"] == pytest.approx(1000 * SLOPE * TS / 2, rel=1e-5)
    assert found["jitter_variance_error_pct"] == pytest.approx(10, abs=0.01)
    assert found["jitter_regression_error_pct"] == pytest.approx(0, abs=0.01)
    assert found["jitter_error_pct"] == pytest.approx(10, abs=0.01)


@pytest.mark.parametrize("gain, least", [(np.sqrt(2), 99.9), (-1, 199.9)], ids=["doubled_variance", "swapped_sense"])
def test_jitter_fails_wrong_error(tmp_path, gain, least):
    offsets = unit_offsets(2 / 3)
    write_jitter_runs(tmp_path, offsets, gain * offsets)
    code, found, log = run_post("jitter_post.py", tmp_path)
    assert code == 0, log
    assert found["jitter_error_pct"] > least > 15


# HD3 RECORDS

def write_tone(folder: Path, hd3_dbc: float, hd2_dbc: float = -95, stop: float = 4e-3):
    time = np.arange(round(stop / 0.25e-6) + 1) * 0.25e-6
    phase = 2 * np.pi * 1e3 * time
    wave = 0.25 * (np.sin(phase) + 10 ** (hd2_dbc / 20) * np.cos(2 * phase) + 10 ** (hd3_dbc / 20) * np.sin(3 * phase + 1))
    wave += 2e-3 + 0.05 * np.exp(-time / 20e-6)
    write_record(folder / "hd3_run.txt", {"time": time, "diff": wave, "ftone": np.full_like(time, 1e3)})


@pytest.mark.parametrize("hd3_dbc", [-60, -80])
def test_hd3_reads_known_tone(tmp_path, hd3_dbc):
    write_tone(tmp_path, hd3_dbc)
    code, found, log = run_post("hd3_post.py", tmp_path)
    assert code == 0, log
    assert found["hd3_dbc"] == pytest.approx(hd3_dbc, abs=0.5)
    assert found["hd2_dbc"] == pytest.approx(-95, abs=0.5)
    assert found["fundamental_mv"] == pytest.approx(250, rel=1e-3)
    assert found["floor_dbc"] < -150


# BROKEN RECORDS

def damage(path: Path, how: str):
    if how == "missing":
        path.unlink()
    elif how == "empty":
        path.write_text("")
    elif how == "header_only":
        path.write_text(path.read_text().splitlines()[0] + "\n")
    elif how == "garbled":
        lines = path.read_text().splitlines()
        lines[len(lines) // 2] = lines[len(lines) // 2][:20] + " nonsense"
        path.write_text("\n".join(lines) + "\n")
    elif how == "nan":
        lines = path.read_text().splitlines()
        fields = lines[5].split()
        lines[5] = " ".join(fields[:1] + ["nan"] + fields[2:])
        path.write_text("\n".join(lines) + "\n")
    elif how == "renamed":
        lines = path.read_text().splitlines()
        lines[0] = lines[0].replace("diff", "v(outp)")
        path.write_text("\n".join(lines) + "\n")


HOWS = ["missing", "empty", "header_only", "garbled", "nan", "renamed"]


@pytest.mark.parametrize("record", ["jitter_run.txt", "edge_free_run.txt"])
@pytest.mark.parametrize("how", HOWS)
def test_jitter_broken_record_fails(tmp_path, record, how):
    offsets = unit_offsets(2 / 3)
    write_jitter_runs(tmp_path, offsets, offsets)
    damage(tmp_path / record, how)
    code, found, log = run_post("jitter_post.py", tmp_path)
    assert code != 0 and not found, log


@pytest.mark.parametrize("how", HOWS)
def test_hd3_broken_record_fails(tmp_path, how):
    write_tone(tmp_path, -80)
    damage(tmp_path / "hd3_run.txt", how)
    code, found, log = run_post("hd3_post.py", tmp_path)
    assert code != 0 and not found, log


def test_jitter_short_or_stuck_record_fails(tmp_path):
    offsets = unit_offsets(2 / 3, periods=20)
    write_jitter_runs(tmp_path, offsets, offsets)
    assert run_post("jitter_post.py", tmp_path)[0] != 0

    offsets = unit_offsets(2 / 3)
    write_jitter_runs(tmp_path, offsets, offsets)
    lines = (tmp_path / "edge_free_run.txt").read_text().splitlines()
    header, rows = lines[0], [line.split() for line in lines[1:]]
    for row in rows[len(rows) // 2 :]:
        row[1] = rows[len(rows) // 2][1]
    (tmp_path / "edge_free_run.txt").write_text("\n".join([header] + [" ".join(row) for row in rows]) + "\n")
    assert run_post("jitter_post.py", tmp_path)[0] != 0


def test_hd3_incoherent_record_fails(tmp_path):
    write_tone(tmp_path, -80, stop=3.9e-3)
    assert run_post("hd3_post.py", tmp_path)[0] != 0


def test_post_without_folder_fails():
    done = subprocess.run([sys.executable, str(BENCHES / "hd3_post.py")], capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0 and "=" not in done.stdout


# EDGE FILE

def edge_sources(text: str) -> dict[str, tuple[np.ndarray, np.ndarray]]:
    """Evaluates every PWL source of the edge file at jit = 1, E_m = 1 ns and 1 ns ramps."""
    names = {"ts": TS, "em": EM, "jit": 1.0, "tr": 1e-9}
    sources, current = {}, None
    for line in text.splitlines():
        if match := re.match(r"V\w+ (\w+) 0 pwl\((.*)", line):
            current, body = match[1], match[2]
            sources[current] = []
        elif line.startswith("+ ") and current:
            body = line[2:]
        else:
            continue
        for token in body.rstrip(")").split():
            sources[current].append(eval(token.strip("{}"), {"__builtins__": {}}, names))
    return {node: (np.array(values[0::2]), np.array(values[1::2])) for node, values in sources.items()}


def test_edge_file_is_generated(tmp_path):
    written = tmp_path / "edges.spice"
    subprocess.run([sys.executable, str(BENCHES / "jitter_edges.py"), "--output", str(written)], check=True)
    assert written.read_text() == EDGES.read_text()
    assert "generated by benches/jitter_edges.py" in EDGES.read_text().splitlines()[0]


def test_edge_file_drives_one_switch_at_a_time():
    sources = edge_sources(EDGES.read_text())
    assert sorted(sources) == ["dw", "pdn", "prz", "pup"]
    for node, (times, _) in sources.items():
        assert np.all(np.diff(times) > 0), node

    # Away from the ramps exactly one drive is high, and up and dn alternate.
    middles = (np.arange(1, PERIODS + 1)[:, None] + np.array([0.25, 0.75])[None, :]) * TS
    level = {node: np.interp(middles, *sources[node]) for node in ("pup", "pdn", "prz")}
    assert np.array_equal(level["pup"] + level["pdn"] + level["prz"], np.ones_like(middles))
    assert np.array_equal(level["prz"][:, 1], np.ones(PERIODS))
    assert np.array_equal(level["pup"][:, 0], np.arange(PERIODS) % 2 == 0)

    # Each pulse is half a period plus fall minus rise offset, and dw carries that difference.
    up = sources["pup"][0][1:]
    widths = (up[3::4] + up[2::4] - up[1::4] - up[0::4]) / 2
    offsets = np.interp((np.arange(1, PERIODS + 1) + 0.95) * TS, *sources["dw"])
    assert widths == pytest.approx(TS / 2 + EM * offsets[0::2], abs=1e-15)
    assert np.all(np.abs(offsets) <= 2)


# SIMULATION

def signoff_sim(bench: str) -> tuple[int, str]:
    assert shutil.which("signoff") and shutil.which("ngspice"), "signoff and ngspice must be on PATH"
    # On the schematic, because make test runs before make writes the extracted netlists.
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", "tt", "--samples", "0", "--schematic"], cwd=ROOT,
                          capture_output=True, text=True, timeout=900)
    return done.returncode, done.stdout + done.stderr


def printed(log: str, name: str) -> float:
    match = re.search(rf"\b{name}=({NUMBER})", log)
    assert match, log[-2000:]
    return float(match[1])


@pytest.mark.sim
def test_jitter_bench_prints_figure():
    _, log = signoff_sim("jitter")
    figure = printed(log, "jitter_error_pct")
    assert printed(log, "periods") == PERIODS
    assert printed(log, "step_mv") == pytest.approx(250, rel=0.1)
    assert figure >= printed(log, "jitter_variance_error_pct") >= 0


@pytest.mark.sim
def test_hd3_bench_prints_figure():
    _, log = signoff_sim("hd3")
    printed(log, "hd3_dbc")
    assert printed(log, "fundamental_mv") == pytest.approx(250, rel=0.05)
    assert printed(log, "floor_dbc") < -120
