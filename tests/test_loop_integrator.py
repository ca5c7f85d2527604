import math
import re
import subprocess
import sys

import numpy as np
import pytest

import spice

pytestmark = pytest.mark.sim

BOLTZMANN = 1.380649e-23
KELVIN = 273.15 + spice.TEMP
FOUR_KT = 4 * BOLTZMANN * KELVIN

INTEGRATOR = spice.case("standin_integrator.spice")
OPAMP = spice.case("standin_opamp.spice")
STANDIN = spice.params(INTEGRATOR)
LOOP_PARAMS = dict(re.findall(r"(\w+)=(\S+)", re.search(r"(?m)^\.param (.*)$", (spice.BENCHES / "loop.sp").read_text())[1]))
R_IN = spice.value(LOOP_PARAMS["rin"])
C_O = spice.value(LOOP_PARAMS["co"])

# The sweeps start at 1 Hz, so 1 MHz is six decades in.
PER_DECADE = int(re.search(r"(?m)^ac dec (\d+) 1 ", (spice.BENCHES / "loop.sp").read_text())[1])
MEGAHERTZ = 6 * PER_DECADE
PROBE = [
    f"let probe_f = real(frequency[{MEGAHERTZ}])",
    f"let probe_mag = mag(dm[{MEGAHERTZ}])",
    f"let probe_deg = 180/pi*cph(dm)[{MEGAHERTZ}]",
    "print probe_f probe_mag probe_deg",
]


def parallel(*impedances):
    return 1 / sum(1 / impedance for impedance in impedances)


# ANALYTIC MODELS

def psrr_db(cx):
    # The output common mode is held, so the summing nodes sit at AC ground for the input and the
    # input gain is 1/(sRC). From vdd, C_x drives both summing nodes in common mode through the two R_in.
    rin, co = STANDIN["rin"], STANDIN["co"]
    s = 2j * math.pi * spice.CORNER["fpsrr"]
    return 20 * math.log10(abs(1 + s * rin * cx / (2 * (1 + s * rin * co))) / abs(s * rin * cx))


def loop_gains(frequency, values):
    """Differential and common-mode return ratios of the stand-in op-amp in the loop bench."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    feedback = parallel(R_IN, 1 / (s * C_O))
    load = parallel(1 / (s * spice.CORNER["cload"]), feedback + R_IN)
    output = parallel(values["r2"], 1 / (s * values["c2"]), load)
    first = parallel(values["r1"], 1 / (s * values["c1"]))
    third = 1 / (1 + s * values["r3"] * values["c3"])
    dm = values["gm1"] * values["gm2"] * first * third * output * R_IN / (R_IN + feedback)
    cm = values["gmc"] * output / (1 + s * values["rcm"] * values["ccm"])
    return dm, cm


def crossing(gain):
    """First fall of |T| through 1 and the phase margin there, on a fine grid."""
    frequency = np.logspace(0, 9, 9 * 2000 + 1)
    loop = gain(frequency)
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    k = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    x = math.log(magnitude[k]) / math.log(magnitude[k] / magnitude[k + 1])
    return frequency[k] * (frequency[k + 1] / frequency[k]) ** x, 180 + phase[k] + x * (phase[k + 1] - phase[k])


def phase_crossover(gain):
    """First fall of the phase through -180 degrees below unity gain, and the gain margin there."""
    frequency = np.logspace(0, 9, 9 * 2000 + 1)
    loop = gain(frequency)
    magnitude = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    k = np.flatnonzero((magnitude[:-1] < 0) & (phase[:-1] >= -180) & (phase[1:] < -180))[0]
    x = (phase[k] + 180) / (phase[k] - phase[k + 1])
    return frequency[k] * (frequency[k + 1] / frequency[k]) ** x, -(magnitude[k] + x * (magnitude[k + 1] - magnitude[k]))


# RUNS

@pytest.fixture(scope="module")
def integrator(tmp_path_factory):
    runs = {}

    def simulate(side="sump", corner=None, **values):
        values = STANDIN | values
        key = (side, tuple(sorted((corner or {}).items())), tuple(sorted(values.items())))
        if key not in runs:
            text = spice.edit(spice.with_params(INTEGRATOR, **values), "CX vdd sump", f"CX vdd {side}")
            code, log = spice.run(tmp_path_factory.mktemp("integrator"), spice.deck("integrator", [text], corner=corner))
            assert spice.clean(code, log), log[-3000:]
            runs[key] = spice.figures(log)
        return runs[key]

    return simulate


@pytest.fixture(scope="module")
def loop(tmp_path_factory):
    runs = {}

    def simulate(**values):
        values = spice.params(OPAMP) | values
        key = tuple(sorted(values.items()))
        if key not in runs:
            text = spice.with_params(OPAMP, **values)
            code, log = spice.run(tmp_path_factory.mktemp("loop"), spice.deck("loop", [text], PROBE))
            assert spice.clean(code, log), log[-3000:]
            runs[key] = spice.figures(log) | {"values": spice.params(text)}
        return runs[key]

    return simulate


def integrator_run(folder, cells, extra=()):
    """The integrator deck and its post script, as signoff runs them."""
    code, log = spice.run(folder, spice.deck("integrator", cells, extra))
    assert spice.clean(code, log), log[-3000:]
    (folder / "cells.spice").write_text("\n".join(cells))
    post = subprocess.run([sys.executable, str(spice.BENCHES / "integrator_post.py"), str(folder)],
                          capture_output=True, text=True)
    assert post.returncode == 0, post.stderr
    return spice.figures(log) | spice.figures(post.stdout)


# By name on the schematic, as a second reading of what the post script finds by terminals.
BY_NAME = {
    "gm1": "@m.xdut.xoa.xm1.msky130_fd_pr__nfet_01v8[gm]",
    "gload": "@m.xdut.xoa.xm3.msky130_fd_pr__pfet_01v8[gm] + @m.xdut.xoa.xm3c.msky130_fd_pr__pfet_01v8[gm]",
    "gmsource": "@m.xdut.xmdp.msky130_fd_pr__pfet_01v8[gm]",
    "gmsink": "@m.xdut.xmdn.msky130_fd_pr__nfet_01v8[gm]",
}


# The tests on the design share one worker (make test runs --dist loadgroup), so that
# the fixture's full integrator run is made once.
@pytest.fixture(scope="module")
def design(tmp_path_factory):
    # The names are read at the operating point, ahead of the noise runs.
    extra = [f"echo byname_{name} = $&{vector}" if "+" not in vector else f"let byname_{name} = {vector}\nprint byname_{name}"
             for name, vector in BY_NAME.items()]
    cells = [spice.cell("motlay_opamp"), spice.cell("motlay_integrator")]
    folder = tmp_path_factory.mktemp("design")
    deck = spice.deck("integrator", cells)
    deck = spice.edit(deck, "show m : gm gmbs > devices.txt\n", "show m : gm gmbs > devices.txt\n" + "\n".join(extra) + "\n")
    code, log = spice.run(folder, deck)
    assert spice.clean(code, log), log[-3000:]
    (folder / "cells.spice").write_text("\n".join(cells))
    post = subprocess.run([sys.executable, str(spice.BENCHES / "integrator_post.py"), str(folder)],
                          capture_output=True, text=True)
    assert post.returncode == 0, post.stderr
    terms = (folder / "rt_terms.txt").read_text().split("\n")
    return spice.figures(log) | spice.figures(post.stdout) | dict(zip(terms[0].split(), map(float, terms[1].split())))


# NOISE

@pytest.mark.parametrize("scale", [1, 2])
def test_noise_is_thermal_noise_of_input_resistors(integrator, scale):
    rin = scale * STANDIN["rin"]
    band = spice.CORNER["fhi"] - spice.CORNER["flo"]
    expected = 1e6 * math.sqrt(FOUR_KT * 2 * rin * band)
    assert integrator(rin=rin)["noise_uvrms"] == pytest.approx(expected, rel=0.02)


def test_noise_doubles_in_power_with_input_resistance(integrator):
    ratio = integrator(rin=2 * STANDIN["rin"])["noise_uvrms"] / integrator()["noise_uvrms"]
    assert ratio == pytest.approx(math.sqrt(2), rel=0.002)


def test_noise_follows_upper_band_edge(integrator):
    # 20 kHz lies on the grid of 20 points a decade from 20 Hz, so nothing is cut off or extrapolated.
    corner = {"fhi": 20e3}
    expected = 1e6 * math.sqrt(FOUR_KT * 2 * STANDIN["rin"] * (corner["fhi"] - spice.CORNER["flo"]))
    assert integrator(corner=corner)["noise_uvrms"] == pytest.approx(expected, rel=0.02)


# PSRR

def test_psrr_of_supply_capacitor(integrator):
    assert integrator()["psrr_db"] == pytest.approx(psrr_db(STANDIN["cx"]), abs=0.2)


def test_psrr_falls_6db_for_double_capacitor(integrator):
    drop = integrator()["psrr_db"] - integrator(cx=2 * STANDIN["cx"])["psrr_db"]
    assert drop == pytest.approx(20 * math.log10(2), abs=0.05)


def test_psrr_same_from_either_summing_node(integrator):
    assert integrator(side="sumn")["psrr_db"] == pytest.approx(integrator()["psrr_db"], abs=0.01)


# DAC, TIME CONSTANT, COMMON MODE AND SUPPLY

@pytest.mark.parametrize("sink, source", [(40e-6, 44e-6), (44e-6, 40e-6)])
def test_fs_error_reads_larger_side(integrator, sink, source):
    vfs = spice.CORNER["vfs"]
    expected = 100 * max(abs(sink * STANDIN["rin"] / vfs - 1), abs(source * STANDIN["rin"] / vfs - 1))
    assert integrator(ifb=sink, ifbsrc=source)["fs_error_pct"] == pytest.approx(expected, abs=0.02)


def test_fs_error_zero_at_matched_full_scale(integrator):
    current = spice.CORNER["vfs"] / STANDIN["rin"]
    assert integrator(ifb=current, ifbsrc=current)["fs_error_pct"] < 0.02


@pytest.mark.parametrize("scale", [0.9, 1.1])
def test_tau_error_follows_time_constant(integrator, scale):
    expected = 100 * abs(STANDIN["rin"] * scale * STANDIN["co"] * spice.CORNER["fs"] - 1)
    assert integrator(co=scale * STANDIN["co"])["tau_error_pct"] == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("offset", [0.02, -0.03])
def test_common_mode_error_and_offsets(integrator, offset):
    figures = integrator(cmo=offset)
    assert figures["cm_error_mv"] == pytest.approx(1000 * abs(offset), abs=0.1)
    assert figures["outp_offset_mv"] == pytest.approx(1000 * offset, abs=0.1)
    assert figures["outn_offset_mv"] == pytest.approx(1000 * offset, abs=0.1)


def test_supply_reads_average_current(integrator):
    # The DAC sources of the stand-in are ideal and return to vss, so vdd carries RSUP and the
    # bench's own bias current into ibias.
    bias = spice.value(re.search(r"(?m)^Ibias vdd ibias (\S+)$", (spice.BENCHES / "integrator.sp").read_text())[1])
    assert integrator(rsup=6e3)["supply_ua"] == pytest.approx(1e6 * (spice.VDD / 6e3 + bias), rel=1e-3)


# LOOP

def test_loop_gain_at_1mhz(loop):
    figures = loop()
    assert figures["probe_f"] == pytest.approx(1e6, rel=1e-6)
    dm, _ = loop_gains(figures["probe_f"], figures["values"])
    assert figures["probe_mag"] == pytest.approx(abs(dm), rel=0.01)
    assert figures["probe_deg"] == pytest.approx(math.degrees(np.angle(dm)), abs=1)


def test_loop_probe_matches_open_loop_run(loop, tmp_path):
    # The stand-in's inputs draw no current, so the loop opens exactly at them. A differential
    # source drives the op-amp, the network hangs on its outputs alone, and the return at the
    # summing nodes gives T = -v(returned)/v(injected).
    figures = loop()
    network = [
        ".param vcm=0.9",
        f".param rin={LOOP_PARAMS['rin']} co={LOOP_PARAMS['co']}",
        "Vdd vdd 0 {vdd}",
        "Vcm vcm 0 {vcm}",
        "Vnet vnet 0 {vcm}",
        "Ibias vdd ibias 5u",
        "Vtp tp vcm dc 0 ac 0.5",
        "Vtn tn vcm dc 0 ac -0.5",
        "Xdut vdd 0 tp tn op on vcm ibias motlay_opamp",
        "Rinp vnet sump {rin}",
        "Rinn vnet sumn {rin}",
        "Cop sump on {co}",
        "Con sumn op {co}",
        "Rfp sump on {rin}",
        "Rfn sumn op {rin}",
        "Clp op 0 {cload}",
        "Cln on 0 {cload}",
        ".control",
        "set num_threads=1",
        f"ac lin 1 {figures['probe_f']:.9g} {figures['probe_f']:.9g}",
        "let t = -(v(sump) - v(sumn))/(v(tp) - v(tn))",
        "let open_mag = mag(t)",
        "let open_deg = 180/pi*cph(t)",
        "print open_mag open_deg",
        ".endc",
        ".end",
    ]
    text = "\n".join(spice.header() + [OPAMP.rstrip("\n")] + network) + "\n"
    code, log = spice.run(tmp_path, "* open-loop run of the stand-in op-amp\n" + text)
    assert spice.clean(code, log), log[-3000:]
    opened = spice.figures(log)
    assert figures["probe_mag"] == pytest.approx(opened["open_mag"], rel=0.01)
    assert figures["probe_deg"] == pytest.approx(opened["open_deg"], abs=1)


def test_loop_crossing_and_margin(loop):
    figures = loop()
    frequency, margin = crossing(lambda f: loop_gains(f, figures["values"])[0])
    assert figures["ugbw_mhz"] == pytest.approx(frequency / 1e6, rel=0.01)
    assert figures["dm_phase_margin_deg"] == pytest.approx(margin, abs=0.5)


@pytest.mark.parametrize("r3", [2e3, 8e3])
def test_gain_margin_at_the_phase_crossover(loop, r3):
    # A third pole at 80 or 20 MHz (c3 = 1 pF) takes the phase through -180 degrees
    # above the crossing, the lower pole with less margin. The bench interpolates on 20
    # points a decade, which reads a steep slope up to about 0.3 dB off.
    figures = loop(r3=r3, c3=1e-12)
    frequency, margin = phase_crossover(lambda f: loop_gains(f, figures["values"])[0])
    assert figures["dm_phase_crossovers"] == 1
    assert figures["phase_crossover_mhz"] == pytest.approx(frequency / 1e6, rel=0.02)
    assert figures["gain_margin_db"] == pytest.approx(margin, abs=0.6)
    assert margin > 0


def test_gain_margin_falls_with_a_lower_third_pole(loop):
    high, low = loop(r3=2e3, c3=1e-12), loop(r3=8e3, c3=1e-12)
    assert high["gain_margin_db"] > low["gain_margin_db"] + 3
    assert high["phase_crossover_mhz"] > low["phase_crossover_mhz"]


def test_no_phase_crossover_prints_no_gain_margin(loop):
    figures = loop()
    assert figures["dm_phase_crossovers"] == 0
    assert "gain_margin_db" not in figures and "phase_crossover_mhz" not in figures


def test_dc_gain(loop):
    # The bench's DC load on each output is R_f + R_in.
    values = loop()["values"]
    gain = values["gm1"] * values["r1"] * values["gm2"] * parallel(values["r2"], 2 * R_IN)
    assert loop()["dc_gain_db"] == pytest.approx(20 * math.log10(gain), abs=0.2)


@pytest.mark.parametrize("worse, values", [("cm", {"gmc": 0.1}), ("dm", {"c2": 10e-12})])
def test_margin_is_lesser_loop(loop, worse, values):
    figures = loop(**values)
    dm_crossing, dm_margin = crossing(lambda f: loop_gains(f, figures["values"])[0])
    cm_crossing, cm_margin = crossing(lambda f: loop_gains(f, figures["values"])[1])
    assert figures["dm_phase_margin_deg"] == pytest.approx(dm_margin, abs=0.5)
    assert figures["cm_phase_margin_deg"] == pytest.approx(cm_margin, abs=0.5)
    assert figures["cm_crossing_mhz"] == pytest.approx(cm_crossing / 1e6, rel=0.01)

    lesser = min(dm_margin, cm_margin)
    assert (dm_margin < cm_margin - 5) if worse == "dm" else (cm_margin < dm_margin - 5)
    assert figures["phase_margin_deg"] == pytest.approx(lesser, abs=0.5)
    assert figures["phase_margin_deg"] == min(figures["dm_phase_margin_deg"], figures["cm_phase_margin_deg"])


# R_t ON THE DESIGN

@pytest.mark.xdist_group("design")
def test_devices_found_by_terminals_are_those_named(design):
    for name in BY_NAME:
        assert design[f"{name}_us"] == pytest.approx(1e6 * design[f"byname_{name}"], rel=2e-5)


@pytest.mark.xdist_group("design")
def test_rt_formula_recomputed(design):
    value = {name: design[name] for name in ["rinp", "rinn", "rsource", "rsink", "fourkt", "sdiff"]}
    assert 5e3 < value["rinp"] < 50e3 and 5e3 < value["rinn"] < 50e3
    assert all(design[f"{name}_us"] > 0 for name in BY_NAME) and value["rsource"] > 0 and value["rsink"] > 0
    gm1, gload = 1e-6 * design["gm1_us"], 1e-6 * design["gload_us"]
    req = 2 * (2 / 3) / gm1 * (1 + gload / gm1)
    assert design["req_kohm"] == pytest.approx(req / 1e3, rel=1e-5)
    assert design["rt_formula_kohm"] > (value["rinp"] + value["rinn"] + req) / 1e3

    noise = value["sdiff"] / value["fourkt"]
    assert value["fourkt"] == pytest.approx(FOUR_KT, rel=1e-3)
    assert design["rt_noise_kohm"] == pytest.approx(noise / 1e3, rel=1e-5)
    assert design["rt_error_pct"] == pytest.approx(100 * abs(noise / (1e3 * design["rt_formula_kohm"]) - 1), abs=1e-3)


def flat(opamp: str, integrator: str, seed: int = 3) -> str:
    """The schematic as extraction writes it: one subcircuit, the op-amp's nets named xoa_NET
    and every device renumbered, in a shuffled order."""
    def body(text, name):
        lines = text.split(f".subckt {name} ")[1].split(".ends")[0].splitlines()
        return lines[0].split(), [line.split() for line in lines[1:] if line.startswith("X")]

    opamp_ports, opamp_devices = body(opamp, "motlay_opamp")
    ports, devices = body(integrator, "motlay_integrator")
    leaves = []
    for words in devices:
        if words[-1] == "motlay_opamp":
            mapping = dict(zip(opamp_ports, words[1:-1]))
            for inner in opamp_devices:
                nets = [word for word in inner[1:] if "=" not in word]
                rest = [word for word in inner[1:] if "=" in word]
                leaves.append([mapping.get(net, f"xoa_{net}") for net in nets[:-1]] + [nets[-1]] + rest)
        else:
            leaves.append(words[1:])
    np.random.default_rng(seed).shuffle(leaves)
    lines = [f".subckt motlay_integrator {' '.join(ports)}"]
    lines += [f"X{index} " + " ".join(words) for index, words in enumerate(leaves)]
    return "\n".join(lines + [".ends"]) + "\n"


@pytest.mark.xdist_group("design")
def test_flat_renumbered_netlist_gives_the_same_figures(design, tmp_path):
    text = flat(spice.cell("motlay_opamp"), spice.cell("motlay_integrator"))
    assert "xoa" not in text.split("\n", 1)[0] and "motlay_opamp" not in text
    found = integrator_run(tmp_path, [text])
    for name in ["noise_uvrms", "psrr_db", "supply_ua", "fs_error_pct", "gm1_us", "gload_us", "rt_error_pct"]:
        assert found[name] == pytest.approx(design[name], rel=1e-4), name


def test_mismatch_sample_leaves_out_the_full_scale_transient(tmp_path):
    # With MC_MM_SWITCH=1, as signoff writes it for a sample, the deck runs everything but the
    # 136-period transient, whose figures no sample row reads.
    text = spice.edit(spice.deck("integrator", [INTEGRATOR]), ".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    code, log = spice.run(tmp_path, text)
    assert spice.clean(code, log), log[-3000:]
    found = spice.figures(log)
    assert {"noise_uvrms", "psrr_db", "supply_ua", "fs_error_pct"} <= set(found)
    assert not {"cm_error_mv", "sum_excursion_mv"} & set(found)


@pytest.mark.xdist_group("design")
def test_integrated_noise_holds_thermal_floor(design):
    # R_t is read at fpsrr, above the flicker corners, so 4kT R_t is the white floor of the
    # input-referred density. Flicker noise of the pair and the DAC only adds to it in band.
    band = spice.CORNER["fhi"] - spice.CORNER["flo"]
    floor = 1e6 * math.sqrt(FOUR_KT * 1e3 * design["rt_noise_kohm"] * band)
    assert floor < design["noise_uvrms"] < 2 * floor


# BROKEN INPUTS

@pytest.mark.parametrize("bench, damage", [
    ("loop", "opamp cut in half"),
    ("loop", "opamp missing"),
    ("integrator", "integrator cut in half"),
    ("integrator", "opamp missing under the real integrator"),
])
def test_broken_netlist_is_void(tmp_path, bench, damage):
    cells = {
        "opamp cut in half": [OPAMP[: len(OPAMP) // 2]],
        "opamp missing": [],
        "integrator cut in half": [INTEGRATOR[: len(INTEGRATOR) // 2]],
        "opamp missing under the real integrator": [spice.cell("motlay_integrator")],
    }[damage]
    names = {
        "loop": {"dc_gain_db", "ugbw_mhz", "phase_margin_deg"},
        "integrator": {"noise_uvrms", "psrr_db", "fs_error_pct", "tau_error_pct", "supply_ua"},
    }[bench]

    code, log = spice.run(tmp_path, spice.deck(bench, cells))
    assert code != 0 or spice.ERROR.search(log) or not names & set(spice.figures(log)), log[-2000:]
