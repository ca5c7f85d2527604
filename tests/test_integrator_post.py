import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
sys.path.insert(0, str(BENCHES))

from devices import Transistor, flatten, shown, total  # noqa: E402
from records import RecordError  # noqa: E402

MODELS = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}
FOUR_KT = 1.6568e-20
TERMS = {"sdiff": FOUR_KT * 60e3, "fourkt": FOUR_KT, "rinp": 12e3, "rinn": 12e3, "rsource": 2e3, "rsink": 5e3}


def write_terms(folder: Path, terms: dict[str, float]):
    (folder / "rt_terms.txt").write_text(" ".join(terms) + "\n" + " ".join(f"{v:g}" for v in terms.values()) + "\n")


@pytest.fixture
def folder(tmp_path):
    shutil.copy(CASES / "rt_cells.spice", tmp_path / "cells.spice")
    shutil.copy(CASES / "rt_show.txt", tmp_path / "devices.txt")
    write_terms(tmp_path, TERMS)
    return tmp_path


def run_post(folder: Path) -> tuple[int, dict[str, float], str]:
    done = subprocess.run([sys.executable, str(BENCHES / "integrator_post.py"), str(folder)],
                          capture_output=True, text=True)
    found = {name: float(value) for name, value in re.findall(rf"(?m)^(\w+) = ({NUMBER})$", done.stdout)}
    return done.returncode, found, done.stdout + done.stderr


# FLATTENING

def test_flatten_names_devices_and_nets_as_ngspice_and_extraction_do():
    found = flatten((CASES / "rt_cells.spice").read_text(), "motlay_integrator", "xdut", MODELS)
    by_name = {transistor.name: transistor for transistor in found}
    assert len(found) == 9
    pair = by_name["m.xdut.xoa.xm1.msky130_fd_pr__nfet_01v8"]
    assert (pair.drain, pair.gate, pair.source, pair.body) == ("xoa_a", "sump", "xoa_tail", "vss")
    source = by_name["m.xdut.xmdp.msky130_fd_pr__pfet_01v8"]
    assert (source.drain, source.gate, source.source, source.body) == ("dpc", "dacp", "dps", "vdd")


def test_flatten_reads_a_flat_extracted_netlist():
    text = """* extracted
.subckt motlay_integrator vdd vss sump dacp
X0 xoa_a sump xoa_tail vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=10 l=1 mult=100 m=100
X1 dpc dacp
+ dps vdd sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=10 l=5
C0 xoa_a sump 1f
.ends
"""
    found = flatten(text, "motlay_integrator", "Xdut", MODELS)
    assert [t.name for t in found] == ["m.xdut.x0.msky130_fd_pr__nfet_01v8", "m.xdut.x1.msky130_fd_pr__pfet_01v8"]
    assert found[1].source == "dps"


@pytest.mark.parametrize("text, says", [
    (".subckt motlay_integrator a b\nX1 a b sky130_fd_pr__nfet_01v8 w=1 l=1\n", "has no .ends"),
    (".ends\n", "without its .subckt"),
    (".subckt other a\n.ends\n", "no subcircuit motlay_integrator"),
    (".subckt motlay_integrator a b\nX1 a b vss sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n", "four nets"),
    (".subckt motlay_integrator a b\nX1 a inner\n.ends\n.subckt inner p q\n.ends\n", "gives 1 nets"),
    ("+ w=1\n.subckt motlay_integrator a\n.ends\n", "continuation"),
])
def test_flatten_fails_on_a_garbled_netlist(text, says):
    with pytest.raises(RecordError, match=says):
        flatten(text, "motlay_integrator", "xdut", MODELS)


# SHOW TABLE

def test_show_table_read_by_name():
    values = shown(CASES / "rt_show.txt", ["gm", "gmbs"])
    assert values["m.xdut.xoa.xm3c.msky1"] == {"gm": 40e-6, "gmbs": 8e-6}
    assert values["m.xdut.xmdn.msky130_f"]["gmbs"] == 140e-6


@pytest.mark.parametrize("damage, says", [
    (lambda text: text.replace("0.000060              0.000040", "0.000060"), "does not match"),
    (lambda text: text.replace("0.000600", "nan?"), "reads"),
    (lambda text: "", "lists no device"),
])
def test_show_table_garbled_fails(tmp_path, damage, says):
    path = tmp_path / "devices.txt"
    path.write_text(damage((CASES / "rt_show.txt").read_text()))
    with pytest.raises(RecordError, match=says):
        shown(path, ["gm", "gmbs"])


def test_show_table_missing_fails(tmp_path):
    with pytest.raises(RecordError, match="missing"):
        shown(tmp_path / "devices.txt", ["gm"])


# LOOKUP BY TERMINALS

def device(name, drain, gate, source, model="sky130_fd_pr__nfet_01v8"):
    return Transistor(name, model, drain, gate, source, "vss")


@pytest.mark.parametrize("first, second", [(3e-6, 5e-6), (5e-6, 3e-6)])
def test_parallel_devices_add_and_dummies_do_not(first, second):
    transistors = [device("m.x.x1.m", "d", "g", "s"), device("m.x.x2.m", "s", "g", "d"), device("m.x.x3.m", "s", "g", "s")]
    values = {"m.x.x1.m": {"gm": first}, "m.x.x2.m": {"gm": second}, "m.x.x3.m": {"gm": 1.0}}
    assert total(transistors, values, "gm", "nfet", {"g"}, "s") == pytest.approx(8e-6)


@pytest.mark.parametrize("transistors, values, says", [
    ([device("m.x.x1.m", "d", "g", "s")], {"m.x.x1.m": {"gm": 1e-6}}, "no pfet"),
    ([device("m.x.x1.m", "d", "h", "s")], {"m.x.x1.m": {"gm": 1e-6}}, "no nfet"),
    ([device("m.x.x1.m", "d", "g", "s")], {}, "holds no gm"),
    ([device("m.xdut.xoa.xm1.msky130_fd_pr", "d", "g", "s"), device("m.xdut.xoa.xm1.msky130_fd_pr__x", "d", "g", "t")],
     {"m.xdut.xoa.xm1.msky1": {"gm": 1e-6}}, "cannot be told apart"),
])
def test_lookup_fails(transistors, values, says):
    polarity = "pfet" if says == "no pfet" else "nfet"
    with pytest.raises(RecordError, match=says):
        total(transistors, values, "gm", polarity, {"g"}, "s")


# R_t FIGURE

def test_rt_error_against_hand_calculation(folder):
    # gm1 = 400 uS (XM1 alone), gload = 60 + 40 uS (XM3 and XM3C on a), source 600 and 150 uS
    # over 2 kOhm, sink 700 and 140 uS over 5 kOhm, R_in = 12 kOhm on each side.
    # R_eq = (4/3)/400u*(1 + 100/400) = 4166.7 Ohm
    # G_source = (400u + (750u)^2*2k)/(1 + 1.5)^2 = 244.0 uS
    # G_sink = (466.7u + (840u)^2*5k)/(1 + 4.2)^2 = 147.7 uS
    # R_t = 24 k + 4166.7 + (12 k)^2*(244.0u + 147.7u) = 84.576 kOhm, against 60 kOhm from noise.
    code, found, log = run_post(folder)
    assert code == 0, log
    assert found["gm1_us"] == pytest.approx(400) and found["gload_us"] == pytest.approx(100)
    assert found["req_kohm"] == pytest.approx(4.1667, rel=1e-4)
    assert found["rt_formula_kohm"] == pytest.approx(84.576, rel=1e-4)
    assert found["rt_noise_kohm"] == pytest.approx(60, rel=1e-5)
    assert found["rt_error_pct"] == pytest.approx(29.058, abs=0.01)


@pytest.mark.parametrize("sdiff, below", [(FOUR_KT * 60e3, True), (FOUR_KT * 110e3, False)])
def test_rt_error_is_a_magnitude(folder, sdiff, below):
    write_terms(folder, TERMS | {"sdiff": sdiff})
    code, found, log = run_post(folder)
    assert code == 0, log
    assert (found["rt_noise_kohm"] < found["rt_formula_kohm"]) == below
    assert found["rt_error_pct"] == pytest.approx(100 * abs(found["rt_noise_kohm"] / found["rt_formula_kohm"] - 1), abs=1e-3)


@pytest.mark.parametrize("damage", ["no terms", "garbled terms", "short terms", "no show table", "no netlist", "no pair"])
def test_rt_post_fails_on_missing_or_garbled_input(folder, damage):
    if damage == "no terms":
        (folder / "rt_terms.txt").unlink()
    elif damage == "garbled terms":
        (folder / "rt_terms.txt").write_text("sdiff fourkt rinp rinn rsource rsink\n1e-15 x 1 1 1 1\n")
    elif damage == "short terms":
        (folder / "rt_terms.txt").write_text("sdiff fourkt rinp rinn rsource rsink\n1e-15 1e-20 1 1 1\n")
    elif damage == "no show table":
        (folder / "devices.txt").unlink()
    elif damage == "no netlist":
        (folder / "cells.spice").unlink()
    else:
        text = (folder / "cells.spice").read_text().replace("XM1 a inp tail", "XM1 a inn tail")
        (folder / "cells.spice").write_text(text)
    code, found, log = run_post(folder)
    assert code != 0 and "rt_error_pct" not in found, log
