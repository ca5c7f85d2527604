import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import spice

sys.path.insert(0, str(spice.BENCHES))

import block_loop  # noqa: E402
from records import RecordError  # noqa: E402

STANDIN = spice.case("standin_block_loop.spice")
OPAMP = spice.case("standin_opamp.spice")
SCRIPT = spice.BENCHES / "block_loop.py"
VCM = 0.9
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

CELL = """.subckt motlay_integrator vdd vss inp inn outp outn sump sumn vcm ibias up dn rz dacp dacn
x18 sump outn sky130_fd_pr__cap_mim_m3_1 l=30.25 w=30.25 mult=16
+ m=16
x31 outp sumn sky130_fd_pr__cap_mim_m3_1 l=30.25 w=30.25 mult=16 m=16
x21 vss vss sky130_fd_pr__cap_mim_m3_1 l=30.25 w=30.25 mult=28 m=28
c1 outn sump 1.29e-12
c2 sumn outp 1.29e-12
c3 outn sumn 1.6e-14
c4 sump vss 2.3e-13
x9 xoa_cmr vcm xoa_ctail vss sky130_fd_pr__nfet_01v8 w=2 l=1 mult=2 m=2
x38 od vcm otail vss sky130_fd_pr__nfet_01v8 w=2 l=4 mult=2 m=2
.ends
"""


# NETLIST EDIT

def test_the_plates_and_their_coupling_move_to_the_break():
    opened, sense = block_loop.open_loop(CELL)
    lines = opened.splitlines()
    assert lines[0].endswith(" dacp dacn cbp cbn cmref")
    assert "x18 sump cbn sky130_fd_pr__cap_mim_m3_1 l=30.25 w=30.25 mult=16 m=16" in lines
    assert "x31 cbp sumn sky130_fd_pr__cap_mim_m3_1 l=30.25 w=30.25 mult=16 m=16" in lines
    assert "c1 cbn sump 1.29e-12" in lines and "c2 sumn cbp 1.29e-12" in lines
    # Coupling between other pairs of nets, and the dummy plates, stay where they are.
    assert "c3 outn sumn 1.6e-14" in lines and "c4 sump vss 2.3e-13" in lines
    assert "x21 vss vss sky130_fd_pr__cap_mim_m3_1 l=30.25 w=30.25 mult=28 m=28" in lines


def test_the_op_amps_reference_alone_leaves_vcm_in_a_flat_netlist():
    opened, sense = block_loop.open_loop(CELL)
    assert "x9 xoa_cmr cmref xoa_ctail vss sky130_fd_pr__nfet_01v8 w=2 l=1 mult=2 m=2" in opened.splitlines()
    # The DAC reference's OTA also takes vcm, and keeps it.
    assert "x38 od vcm otail vss sky130_fd_pr__nfet_01v8 w=2 l=4 mult=2 m=2" in opened.splitlines()
    assert sense == "xdut.xoa_cms"


def test_the_schematic_opens_around_its_named_capacitors():
    opened, sense = block_loop.open_loop(spice.cell("motlay_opamp") + spice.cell("motlay_integrator"))
    assert re.search(r"(?m)^xcop sump cbn sky130_fd_pr__cap_mim_m3_1 ", opened)
    assert re.search(r"(?m)^xcon sumn cbp sky130_fd_pr__cap_mim_m3_1 ", opened)
    # The op-amp's own Miller capacitors join outp and outn to other nets, and stay.
    assert re.search(r"(?m)^xccp za outp ", opened)
    assert re.search(r"(?m)^xoa vdd vss sump sumn outp outn cmref ibias motlay_opamp$", opened)
    assert sense == "xdut.xoa.cms"


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("motlay_integrator", "other_cell"), "no subcircuit motlay_integrator"),
    (lambda text: text.replace(".ends\n", ""), "has no .ends"),
    (lambda text: re.sub(r"(?m)^x31 .*\n", "", text), "joins the plates that cbp stands for"),
    (lambda text: re.sub(r"(?m)^x18 .*\n\+ m=16\n", "", text), "joins the plates that cbn stands for"),
    (lambda text: text.replace("c4 sump vss", "c4 cbn vss"), "already has a net cbn"),
    (lambda text: text.replace("c4 sump vss", "c4 cmref vss"), "already has a net cmref"),
    (lambda text: text.replace("x9 xoa_cmr vcm", "x9 xoa_cmr xoa_cms"), "no motlay_opamp instance or common-mode pair"),
    (lambda text: text.replace("x38 od vcm otail", "x38 xob_cmr vcm otail"), "more than one op-amp"),
    (lambda text: text.replace("l=30.25 w=30.25 mult=16\n+ m=16", "l=30.25 w=30.25 mult=16\n+ m=x"), "readable size"),
])
def test_a_netlist_that_cannot_be_opened_fails(damage, message):
    with pytest.raises(RecordError, match=message):
        block_loop.open_loop(damage(CELL))


@pytest.mark.parametrize("side", ["x18", "x31"])
@pytest.mark.parametrize("units", [17, 15])
def test_unequal_integrating_capacitors_fail_either_way(side, units):
    # One unit of sixteen is 6 %, well past the 1 % that the edit allows.
    text = CELL.replace("mult=16\n+ m=16", "mult=16 m=16") if side == "x18" else CELL
    line = next(line for line in text.splitlines() if line.startswith(side))
    text = text.replace(line, line.replace("m=16", f"m={units}").replace("mult=16", f"mult={units}"))
    with pytest.raises(RecordError, match="the two C_o differ"):
        block_loop.open_loop(text)


def test_plates_just_inside_the_allowed_difference_pass():
    # 30.25 x 30.26 um against 30.25 x 30.25 um is 0.03 % apart.
    block_loop.open_loop(CELL.replace("x31 outp sumn sky130_fd_pr__cap_mim_m3_1 l=30.25", "x31 outp sumn sky130_fd_pr__cap_mim_m3_1 l=30.26"))


# MARGINS OF A KNOWN LOOP

def two_poles(frequency, gbw=10e6, pole=20e6, third=None):
    s = 1j * np.asarray(frequency, dtype=float)
    loop = gbw / s / (1 + s / pole)
    if third:
        loop = loop / (1 + s / third)
    return loop


def test_a_two_pole_loop_reads_its_hand_figures():
    frequency = np.logspace(4, 9, 201)
    figures = block_loop.margins(frequency, two_poles(frequency))
    # |T| = 1 where f^2 (1 + f^2/p^2) = GBW^2, so f^2 = (sqrt(p^4 + 4 GBW^2 p^2) - p^2)/2.
    crossing = np.sqrt((np.sqrt(20e6**4 + 4 * 10e6**2 * 20e6**2) - 20e6**2) / 2)
    assert figures["ugbw_mhz"] == pytest.approx(crossing / 1e6, rel=2e-3)
    assert figures["phase_margin_deg"] == pytest.approx(90 - np.degrees(np.arctan(crossing / 20e6)), abs=0.1)
    assert figures["crossings"] == 1
    assert "gain_margin_db" not in figures


def test_a_third_pole_gives_a_gain_margin():
    frequency = np.logspace(4, 9, 201)
    figures = block_loop.margins(frequency, two_poles(frequency, third=40e6))
    # The phase reaches -180 degrees where atan(f/p2) + atan(f/p3) = 90 degrees, f = sqrt(p2 p3).
    crossover = np.sqrt(20e6 * 40e6)
    gain = 10e6 / crossover / np.sqrt(1 + (crossover / 20e6) ** 2) / np.sqrt(1 + (crossover / 40e6) ** 2)
    assert figures["phase_crossover_mhz"] == pytest.approx(crossover / 1e6, rel=2e-3)
    assert figures["gain_margin_db"] == pytest.approx(-20 * np.log10(gain), abs=0.05)


@pytest.mark.parametrize("first, second", [(-120, -100), (-100, -120)])
def test_the_least_margin_over_two_crossings_is_taken_in_either_order(first, second):
    # |T| falls through 1 near 1 MHz, comes back above it and falls again near 10 MHz, with a
    # phase of its own at each fall.
    frequency = np.logspace(4, 9, 401)
    gain_db = np.interp(np.log10(frequency), np.log10([1e4, 2e6, 4e6, 2e7, 1e9]), [20, -3, 3, -20, -60])
    phase = np.where(frequency < 3e6, first, second)
    figures = block_loop.margins(frequency, 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase)))
    assert figures["crossings"] == 2
    assert figures["phase_margin_deg"] == pytest.approx(60, abs=1e-6)
    assert figures["ugbw_mhz"] < 2


@pytest.mark.parametrize("points, fails", [(49, True), (50, False)])
def test_a_sweep_just_under_its_least_length_fails(points, fails):
    frequency = np.logspace(4, 9, points)
    if fails:
        with pytest.raises(RecordError, match="fewer than 50"):
            block_loop.margins(frequency, two_poles(frequency))
    else:
        block_loop.margins(frequency, two_poles(frequency))


@pytest.mark.parametrize("damage, message", [
    (lambda f, t: (f[::-1], t), "do not rise"),
    (lambda f, t: (f, np.where(f > 1e8, np.nan, t)), "not finite"),
    (lambda f, t: (f, t / 1e6), "never falls through 1"),
])
def test_a_sweep_without_a_crossing_or_with_bad_points_fails(damage, message):
    frequency = np.logspace(4, 9, 201)
    with pytest.raises(RecordError, match=message):
        block_loop.margins(*damage(frequency, two_poles(frequency)))


# RUN FOLDER

def write_loop(path, frequency, loop):
    rows = ["frequency tre tim"] + [f"{f:e} {t.real:e} {t.imag:e}" for f, t in zip(frequency, loop)]
    path.write_text("\n".join(rows) + "\n")


def write_state(folder, state, sump=0.9, sumn=0.9, current=40e-6, loop=None, common=None):
    (folder / f"op_{state}.txt").write_text(
        f"v(sump) = {sump:e}\nv(sumn) = {sumn:e}\nv(outp) = 9e-01\nv(outn) = 9e-01\n"
        f"i(lp) = {-current:e}\ni(ln) = {current:e}\n")
    frequency = np.logspace(4, 9, 201)
    write_loop(folder / f"loop_{state}.txt", frequency, two_poles(frequency) if loop is None else loop)
    write_loop(folder / f"cm_{state}.txt", frequency,
               two_poles(frequency, gbw=2e6, pole=4e6) if common is None else common)


def test_both_states_are_read_with_their_names(tmp_path):
    write_state(tmp_path, "rz", current=1e-9)
    write_state(tmp_path, "pulse", loop=two_poles(np.logspace(4, 9, 201), gbw=8e6))
    found = block_loop.results(tmp_path, VCM)
    assert found["ugbw_pulse_mhz"] < found["ugbw_rz_mhz"]
    assert found["output_current_pulse_ua"] == pytest.approx(40)
    assert {"phase_margin_rz_deg", "phase_margin_pulse_deg", "sum_offset_rz_mv", "crossings_pulse"} <= set(found)


@pytest.mark.parametrize("common_pole, lower", [(4e6, "cm"), (1e9, "dm")])
def test_the_phase_margin_is_the_lower_of_the_two_loops(tmp_path, common_pole, lower):
    frequency = np.logspace(4, 9, 201)
    common = two_poles(frequency, gbw=2e6, pole=common_pole)
    write_state(tmp_path, "rz", current=1e-9, common=common)
    write_state(tmp_path, "pulse", common=common)
    found = block_loop.results(tmp_path, VCM)
    for state in block_loop.STATES:
        margins = found[f"dm_phase_margin_{state}_deg"], found[f"cm_phase_margin_{state}_deg"]
        assert found[f"phase_margin_{state}_deg"] == min(margins)
        assert (margins[1] < margins[0]) == (lower == "cm")


@pytest.mark.parametrize("offset, fails", [(0.049, False), (0.051, True), (-0.051, True)])
def test_a_summing_node_just_past_its_drift_fails(tmp_path, offset, fails):
    write_state(tmp_path, "rz", current=1e-9)
    write_state(tmp_path, "pulse", sumn=VCM + offset)
    if fails:
        with pytest.raises(RecordError, match="pulse state a summing node sits 51 mV"):
            block_loop.results(tmp_path, VCM)
    else:
        block_loop.results(tmp_path, VCM)


@pytest.mark.parametrize("pulse, rz, fails", [
    (0.9e-6, 1e-9, True), (1.1e-6, 1e-9, False), (40e-6, 4.1e-6, True), (40e-6, 3.9e-6, False)])
def test_an_up_state_without_its_dac_current_fails(tmp_path, pulse, rz, fails):
    write_state(tmp_path, "rz", current=rz)
    write_state(tmp_path, "pulse", current=pulse)
    if fails:
        with pytest.raises(RecordError, match="the up state carries"):
            block_loop.results(tmp_path, VCM)
    else:
        block_loop.results(tmp_path, VCM)


@pytest.mark.parametrize("damage, message", [
    (lambda folder: (folder / "op_pulse.txt").unlink(), "op_pulse.txt is missing"),
    (lambda folder: (folder / "loop_rz.txt").unlink(), "loop_rz.txt is missing"),
    (lambda folder: (folder / "cm_pulse.txt").unlink(), "cm_pulse.txt is missing"),
    (lambda folder: (folder / "op_rz.txt").write_text("v(sump) = 0.9\n"), "holds no value of sumn"),
    (lambda folder: (folder / "loop_pulse.txt").write_text("frequency tre tim\n1 x 2\n3 4 5\n"), "garbled"),
    (lambda folder: (folder / "loop_pulse.txt").write_text("frequency re im\n1 2 3\n"), "does not start with"),
])
def test_a_missing_or_garbled_record_fails(tmp_path, damage, message):
    write_state(tmp_path, "rz", current=1e-9)
    write_state(tmp_path, "pulse")
    damage(tmp_path)
    with pytest.raises(RecordError, match=message):
        block_loop.results(tmp_path, VCM)


# RUNS

def run_script(folder: Path, netlist: str, environment=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text("\n".join(spice.header()) + "\n")
    (folder / "cells.spice").write_text(netlist)
    env = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
                        "SIGNOFF_NETLIST": str(folder / "cells.spice")} | (environment or {})
    done = subprocess.run([sys.executable, str(SCRIPT), "--vcm", str(VCM)], capture_output=True, text=True,
                          env=env, timeout=600)
    found = {name: float(value) for name, value in re.findall(rf"(?m)^(\w+) = ({NUMBER})$", done.stdout)}
    return done.returncode, found, done.stdout + done.stderr


def standin_loop(frequency, values):
    """Differential return ratio of the stand-in integrator broken at its C_o plates."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    rin, co = spice.params(STANDIN)["rin"], spice.params(STANDIN)["co"]
    load = 1 / (1 / (1 / (s * spice.CORNER["cload"])) + 1 / (rin + 1 / (s * co)))
    output = 1 / (1 / values["r2"] + s * values["c2"] + 1 / load)
    # The third pole's RC hangs on the first-stage node as well.
    first = 1 / (1 / values["r1"] + s * values["c1"] + 1 / (values["r3"] + 1 / (s * values["c3"])))
    third = 1 / (1 + s * values["r3"] * values["c3"])
    dm = values["gm1"] * values["gm2"] * first * third * output * rin / (rin + 1 / (s * co))
    cm = values["gmc"] * output / (1 + s * values["rcm"] * values["ccm"])
    return dm, cm


@pytest.mark.sim
@pytest.mark.parametrize("r3", [1, 2e3])
def test_the_standin_reads_its_analytic_loop_in_both_states(tmp_path, r3):
    opamp = spice.with_params(OPAMP, r3=r3, c3=1e-12, gmc=10e-3)
    code, found, log = run_script(tmp_path, STANDIN + opamp)
    assert code == 0, log[-3000:]
    values = spice.params(opamp)
    frequency = np.logspace(4, 9, 5 * 4000 + 1)
    dm, cm = standin_loop(frequency, values)
    expected, common = block_loop.margins(frequency, dm), block_loop.margins(frequency, cm)
    for state in block_loop.STATES:
        assert found[f"ugbw_{state}_mhz"] == pytest.approx(expected["ugbw_mhz"], rel=0.01)
        assert found[f"dm_phase_margin_{state}_deg"] == pytest.approx(expected["phase_margin_deg"], abs=0.5)
        assert found[f"cm_phase_margin_{state}_deg"] == pytest.approx(common["phase_margin_deg"], abs=0.5)
        assert found[f"cm_crossing_{state}_mhz"] == pytest.approx(common["ugbw_mhz"], rel=0.01)
        if "gain_margin_db" in expected:
            assert found[f"gain_margin_{state}_db"] == pytest.approx(expected["gain_margin_db"], abs=0.2)
    # The outputs carry I_fb less what R_in takes at the summing nodes' offset.
    offset_ua = found["sum_offset_pulse_mv"] / 12
    assert found["output_current_pulse_ua"] == pytest.approx(40, abs=offset_ua + 0.1)
    assert ("gain_margin_db" in expected) == (r3 > 1)


@pytest.mark.sim
def test_an_up_state_that_draws_no_current_fails(tmp_path):
    code, found, log = run_script(tmp_path, spice.with_params(STANDIN, ifb=0) + spice.with_params(OPAMP, gmc=10e-3))
    assert code == 1 and not found
    assert "the up state carries" in log


@pytest.mark.sim
@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("RIP inp sump {rin}", "RIP inp sump {nosuch}"), "ngspice failed"),
    (lambda text: text.replace("XCON outp sumn", "XCON outp vss"), "joins the plates that cbp"),
])
def test_a_broken_netlist_fails(tmp_path, damage, message):
    code, found, log = run_script(tmp_path, damage(STANDIN) + spice.with_params(OPAMP, gmc=10e-3))
    assert code == 1 and not found
    assert message in log


def test_a_missing_run_folder_or_file_fails(tmp_path):
    code, found, log = run_script(tmp_path, STANDIN + OPAMP, {"SIGNOFF_NETLIST": str(tmp_path / "nosuch.spice")})
    assert code == 1 and not found
    assert "must name a folder and two files" in log


@pytest.mark.sim
def test_the_schematic_in_return_to_zero_reads_as_the_op_amp_alone(tmp_path):
    """Second simulation: the op-amp alone in benches/loop.sp, with the same R_in, C_o and loads."""
    cells = spice.cell("motlay_opamp") + spice.cell("motlay_integrator")
    code, block, log = run_script(tmp_path / "block", cells)
    assert code == 0, log[-3000:]
    code, log = spice.run(tmp_path / "alone", spice.deck("loop", [spice.cell("motlay_opamp")]))
    assert spice.clean(code, log), log[-3000:]
    alone = spice.figures(log)
    assert block["ugbw_rz_mhz"] == pytest.approx(alone["ugbw_mhz"], rel=0.03)
    assert block["dm_phase_margin_rz_deg"] == pytest.approx(alone["dm_phase_margin_deg"], abs=2)
    assert block["cm_phase_margin_rz_deg"] == pytest.approx(alone["cm_phase_margin_deg"], abs=2)
    # The pulse state must cost bandwidth, not add it.
    assert block["ugbw_pulse_mhz"] < block["ugbw_rz_mhz"]
