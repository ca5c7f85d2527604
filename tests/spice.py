import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CELLS = ROOT / "cells" / "sky130"
CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "integrator_sky130.limits.toml"

SCALE = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERROR = re.compile(r"(?im)^\s*error\b|\berror:|simulation interrupted")
FIGURE = re.compile(rf"(?m)^(\w+)\s*=\s*({NUMBER})\s*$")

# TYPICAL CORNER
TYPICAL = next(corner for corner in tomllib.loads(LIMITS.read_text())["corner"] if corner["name"] == "tt")
CORNER = TYPICAL["params"]
TEMP = TYPICAL["temp"]
VDD = TYPICAL["vdd"]

# HEADER
# The lines that signoff writes ahead of a deck at tt, in the same order.
MODELS = [
    "continuous/parameters_fet_tt.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/tt.spice",
    "corners/tt/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
]
SWITCHES = ["MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1"]
INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]


def header(corner: dict[str, float] | None = None) -> list[str]:
    pdk = os.environ.get("PDK_ROOT", "")
    combined = Path(pdk, "sky130A/libs.tech/combined")
    files = [combined / name for name in MODELS]
    missing = [str(path) for path in files if not path.is_file()]
    assert pdk and not missing, f"no sky130 models under {combined}: set PDK_ROOT ({missing[:1]})"
    lines = [f"* run at tt, {VDD} V, {TEMP} C"]
    lines += [f".param {switch}" for switch in SWITCHES]
    lines += [f".include {path}" for path in files]
    lines += [".option seed=1", f".temp {TEMP}", f".param vdd={VDD}"]
    lines += [f".param {name}={value!r}" for name, value in (CORNER | (corner or {})).items()]
    return lines


def deck(bench: str, cells: list[str], extra: list[str] = (), corner: dict[str, float] | None = None) -> str:
    """Header, cells and the bench without its title line, with extra lines at the end of .control."""
    body = (BENCHES / f"{bench}.sp").read_text().split("\n", 1)[1]
    if extra:
        head, tail = body.rsplit(".endc", 1)
        body = head + "\n".join(extra) + "\n.endc" + tail
    return "\n".join(header(corner) + [text.rstrip("\n") for text in cells]) + "\n" + body


def run(folder: Path, text: str, name: str = "run", timeout: int = 600) -> tuple[int, str]:
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(INIT) + "\n")
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    return done.returncode, done.stdout + done.stderr


def clean(code: int, log: str) -> bool:
    return code == 0 and not ERROR.search(log)


def figures(log: str) -> dict[str, float]:
    """Every "name = number" line, the last one winning."""
    return {name: float(number) for name, number in FIGURE.findall(log)}


# NETLISTS

def cell(name: str) -> str:
    return (CELLS / f"{name}.spice").read_text()


def case(name: str) -> str:
    return (CASES / name).read_text()


def edit(text: str, old: str, new: str) -> str:
    """Replaces exactly one occurrence, so a stand-in that has drifted fails loudly."""
    assert text.count(old) == 1, f"{old!r} occurs {text.count(old)} times"
    return text.replace(old, new)


def value(text: str) -> float:
    match = re.fullmatch(rf"({NUMBER})(meg|[fpnumkg])?", text.strip().lower())
    assert match, f"not a SPICE number: {text!r}"
    return float(match[1]) * SCALE[match[2] or ""]


def params(text: str) -> dict[str, float]:
    """The defaults on the one params: line of a stand-in."""
    lines = [line for line in text.splitlines() if "params:" in line]
    assert len(lines) == 1, f"{len(lines)} params: lines"
    return {name: value(number) for name, number in re.findall(r"(\w+)=(\S+)", lines[0].split("params:")[1])}


def with_params(text: str, **values: float) -> str:
    unknown = set(values) - set(params(text))
    assert not unknown, f"no such parameter: {unknown}"
    line = next(line for line in text.splitlines() if "params:" in line)
    lead, pairs = line.split("params:")
    merged = [f"{name}={values[name]:g}" if name in values else f"{name}={number}"
              for name, number in re.findall(r"(\w+)=(\S+)", pairs)]
    return edit(text, line, lead + "params: " + " ".join(merged))
