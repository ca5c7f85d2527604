import subprocess

import pytest

import spice

DECK = spice.BENCHES / "review" / "reference_loop.sp"
FAULT = spice.ROOT / "tests" / "faults" / "reference_shunt_cap.patch"
LEAST_MARGIN_DEG = 45  # our own bar for the DAC reference loop, which no row of the specification holds


def broken(integrator: str) -> str:
    """The integrator with its reference loop opened at the gate of XMOB, the OTA input that reads rs."""
    text = spice.edit(integrator, "\nXMOB og rs otail ", "\nXMOB og rsb otail ")
    return spice.edit(text, "\n.ends motlay_integrator",
                      "\nLbreak rs rsb 1e12\nCinject rsb inject 1e9\nVinject inject 0 dc 0 ac 1\n.ends motlay_integrator")


def loop_deck(integrator: str) -> str:
    body = [line for line in DECK.read_text().split("\n", 1)[1].splitlines() if not line.startswith(".include")]
    return "\n".join(spice.header() + [spice.cell("motlay_opamp"), broken(integrator)] + body) + "\n"


def judge(figures: dict[str, float]) -> tuple[bool, str]:
    """Passes a loop that crosses unity once with at least LEAST_MARGIN_DEG of phase margin."""
    if "crossings" not in figures:
        return False, "no crossing count in the log"
    if figures["crossings"] != 1:
        return False, f"{figures['crossings']:g} crossings of unity gain"
    if "phase_margin_deg" not in figures:
        return False, "no phase margin in the log"
    margin = figures["phase_margin_deg"]
    if margin < LEAST_MARGIN_DEG:
        return False, f"phase margin {margin:.1f} deg, below {LEAST_MARGIN_DEG}"
    return True, f"phase margin {margin:.1f} deg at {figures['unity_mhz']:.3f} MHz"


def simulate(folder, integrator):
    code, log = spice.run(folder, "* loop gain of the DAC reference\n" + loop_deck(integrator))
    assert spice.clean(code, log), log[-3000:]
    return spice.figures(log)


# JUDGEMENT

@pytest.mark.parametrize("margin, passed", [(45.1, True), (44.9, False), (-53.7, False)])
def test_margin_just_either_side_of_the_bar(margin, passed):
    assert judge({"crossings": 1, "phase_margin_deg": margin, "unity_mhz": 0.25})[0] is passed


@pytest.mark.parametrize("figures, reason", [
    ({}, "no crossing count"),
    ({"crossings": 0}, "0 crossings"),
    ({"crossings": 2, "phase_margin_deg": 80, "unity_mhz": 1}, "2 crossings"),
    ({"crossings": 1}, "no phase margin"),
])
def test_a_missing_or_odd_figure_fails(figures, reason):
    passed, line = judge(figures)
    assert not passed and reason in line


def test_a_cell_without_the_ota_input_cannot_be_opened():
    with pytest.raises(AssertionError, match="occurs 0 times"):
        broken(spice.cell("motlay_integrator").replace("XMOB og rs otail", "XMOB og rsx otail"))


# DESIGN

@pytest.mark.sim
def test_reference_loop_of_the_design_is_stable(tmp_path):
    figures = simulate(tmp_path, spice.cell("motlay_integrator"))
    passed, line = judge(figures)
    assert passed, line
    assert 0.05 < figures["unity_mhz"] < 1


@pytest.mark.sim
def test_shunt_capacitor_of_the_first_design_fails(tmp_path):
    cells = tmp_path / "cells" / "sky130"
    cells.mkdir(parents=True)
    (cells / "motlay_integrator.spice").write_text(spice.cell("motlay_integrator"))
    subprocess.run(["git", "apply", "-p1", str(FAULT)], cwd=tmp_path, check=True, capture_output=True)
    figures = simulate(tmp_path / "run", (cells / "motlay_integrator.spice").read_text())
    passed, line = judge(figures)
    assert not passed, line
    assert figures["phase_margin_deg"] < 0
