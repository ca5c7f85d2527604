import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from devices import logical_lines
from records import RecordError, load

CELL = "motlay_integrator"
MIM = {"sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2", "cap_cmim"}
BREAK = {("sump", "outn"): "cbn", ("sumn", "outp"): "cbp"}   # each C_o's plates, and its bottom-plate net
OPAMP = "motlay_opamp"
REFERENCE = "cmref"      # the op-amp's common-mode reference, apart from the cell's vcm
STATES = ["rz", "pulse"]
COLUMNS = ["frequency", "tre", "tim"]
ERROR = re.compile(r"(?im)^\s*error\b|\berror:|simulation interrupted")
LEAST_POINTS = 50
SUMMING_DRIFT = 0.05     # V from vcm at the operating point, past which the state is not the one meant
PULSE_CURRENT = 1e-6     # A, the least static DAC current in the up state
INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]

DECK = """* Differential loop gain of the integrator, broken at the bottom plates of C_o
.include {header}
.include {netlist}

.param vcm={vcm}

* SUPPLY, BIAS AND REFERENCE
Vdd vdd 0 {{vdd}}
Vcm vcm 0 {{vcm}}
Ibias vdd ibias 5u
Vip inp vcm 0
Vin inn vcm 0

* INTEGRATOR
* The inductors hold the DC point and carry the DAC's static current from the outputs,
* and are open in the band of the loop.
Xdut vdd 0 inp inn outp outn sump sumn vcm ibias up dn rz dacp dacn cbp cbn cmref {cell}
Lp outn sump 1e12
Ln outp sumn 1e12
Clp outp 0 {{cload}}
Cln outn 0 {{cload}}
Cbp dacp vdd 1u
Cbn dacn 0 1u

* DAC STATE
* Held in return to zero, or in the up state of a pulse, at logic levels on vdd.
Vselup selup 0 0
Vselrz selrz 0 1
Bup up 0 v = v(vdd)*v(selup)
Bdn dn 0 v = 0
Brz rz 0 v = v(vdd)*v(selrz)

* PROBES
* A voltage in series from the op-amp output to the bottom plates, and a current into the plates.
Vpp cbp outp dc 0 ac 0
Vpn cbn outn dc 0 ac 0
Ipp 0 cbp dc 0 ac 0
Ipn 0 cbn dc 0 ac 0
Vcmref cmref vcm dc 0 ac 0

.nodeset v(sump)={{vcm}} v(sumn)={{vcm}} v(outp)={{vcm}} v(outn)={{vcm}}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{states}
.endc

.end
"""

# Middlebrook's double injection on the half circuit, as in benches/loop.sp:
# T = (v1 - v1^2 - v2*i1)/(v1^2 + v2*i1), with v1 and i1 the voltage and current at the
# plates for a unit voltage step, and v2 the voltage there for a unit current.
STATE = """
* {title}
alter @vselup[dc] = {up}
alter @vselrz[dc] = {rz}
op
print v(sump) v(sumn) v(outp) v(outn) i(lp) i(ln) > op_{name}.txt
alter @vpp[acmag] = 1
alter @vpn[acmag] = -1
alter @ipp[acmag] = 0
alter @ipn[acmag] = 0
ac dec {points} {start} {stop}
let v1 = (v(cbp) - v(cbn))/2
let i1 = (i(vpn) - i(vpp))/2
alter @vpp[acmag] = 0
alter @vpn[acmag] = 0
alter @ipp[acmag] = 1
alter @ipn[acmag] = -1
ac dec {points} {start} {stop}
let v2 = (v(cbp) - v(cbn))/2
let v1 = {first}.v1
let i1 = {first}.i1
let t = (v1 - v1*v1 - v2*i1)/(v1*v1 + v2*i1)
let frequency = real(frequency)
let tre = real(t)
let tim = imag(t)
wrdata loop_{name}.txt tre tim

* The op-amp's common-mode reference alone moves, and v(cms)/v(cmref) = T/(1 + T).
alter @vpp[acmag] = 0
alter @vpn[acmag] = 0
alter @ipp[acmag] = 0
alter @ipn[acmag] = 0
alter @vcmref[acmag] = 1
ac dec {points} {start} {stop}
let ratio = v({sense})
let t = ratio/(1 - ratio)
let frequency = real(frequency)
let tre = real(t)
let tim = imag(t)
wrdata cm_{name}.txt tre tim
alter @vcmref[acmag] = 0
"""


# NETLIST

def split_instance(words: list[str]) -> tuple[list[str], list[str]]:
    """The nets and model of an instance line, and its parameters."""
    nets = []
    for index, word in enumerate(words[1:], 1):
        if "=" in word or word == "params:":
            return nets, words[index:]
        nets.append(word)
    return nets, []


def plate_area(words: list[str]) -> float:
    values = {}
    for word in split_instance(words)[1]:
        if "=" in word:
            key, text = word.split("=", 1)
            values[key] = text
    try:
        return float(values["w"]) * float(values["l"]) * float(values.get("m", "1"))
    except (KeyError, ValueError):
        raise RecordError(f"a MiM instance without a readable size: {' '.join(words)}") from None


def open_loop(text: str, cell: str = CELL) -> tuple[str, str]:
    """The netlist with the bottom plates of each C_o on a port of their own (cbp, cbn), and the
    op-amp's common-mode reference on a port of its own (cmref), with the sense net to probe.

    Every MiM instance and every capacitor between a summing node and the output it integrates
    into moves its output terminal to the new net, so no coupling between the two plates
    bypasses the probe. The reference is the vcm pin of the op-amp instance in a schematic, and
    in a flat extraction the gate of the common-mode pair device whose drain is cmr."""
    lines = logical_lines(text)
    start = next((k for k, line in enumerate(lines) if line.split()[:2] == [".subckt", cell]), None)
    if start is None:
        raise RecordError(f"the netlist holds no subcircuit {cell}")
    end = next((k for k in range(start + 1, len(lines)) if lines[k].split()[:1] == [".ends"]), None)
    if end is None:
        raise RecordError(f"subcircuit {cell} has no .ends")

    header = lines[start].split()
    ports, rest = split_instance(header[1:])
    nets_seen = set(ports)
    for line in lines[start + 1:end]:
        words = line.split()
        if words and words[0][0] in "xcmr":
            nets_seen.update(split_instance(words)[0])
    taken = sorted((set(BREAK.values()) | {REFERENCE}) & nets_seen)
    if taken:
        raise RecordError(f"subcircuit {cell} already has a net {taken[0]}")

    area = {net: 0.0 for net in BREAK.values()}
    for k in range(start + 1, end):
        words = lines[k].split()
        if not words or words[0][0] not in "xc":
            continue
        if words[0][0] == "x":
            nets, _ = split_instance(words)
            if len(nets) < 3 or nets[-1] not in MIM:
                continue
            terminals = nets[:2]
        else:
            terminals = words[1:3]
        for (summing, output), plate in BREAK.items():
            if set(terminals) == {summing, output}:
                index = terminals.index(output) + 1
                words[index] = plate
                lines[k] = " ".join(words)
                if words[0][0] == "x":
                    area[plate] += plate_area(words)

    for plate in BREAK.values():
        if area[plate] <= 0:
            raise RecordError(f"no MiM capacitor of {cell} joins the plates that {plate} stands for")
    if abs(area["cbp"] / area["cbn"] - 1) > 0.01:
        raise RecordError(f"the two C_o differ: {area['cbp']:g} against {area['cbn']:g} um^2 of plate")
    sense = reference(lines, start, end)
    lines[start] = " ".join([".subckt", cell] + ports + ["cbp", "cbn", REFERENCE] + rest)
    return "\n".join(lines) + "\n", sense


def reference(lines: list[str], start: int, end: int) -> str:
    """Moves the op-amp's common-mode reference to its own net, and names the sense net."""
    subcircuit = {}
    for line in lines:
        words = line.split()
        if words[:1] == [".subckt"] and len(words) > 1:
            subcircuit[words[1]] = split_instance(words[1:])[0]
    found = []
    for k in range(start + 1, end):
        words = lines[k].split()
        if not words or words[0][0] != "x":
            continue
        nets, _ = split_instance(words)
        if nets and nets[-1] == OPAMP:
            if OPAMP not in subcircuit or len(subcircuit[OPAMP]) != len(nets) - 1:
                raise RecordError(f"{words[0]} does not match the ports of {OPAMP}")
            index = subcircuit[OPAMP].index("vcm") + 1
            words[index] = REFERENCE
            found.append((k, words, f"xdut.{words[0]}.cms"))
        elif len(nets) == 5 and nets[1] == "vcm" and "nfet" in nets[-1]:
            drain = next((net for net in (nets[0], nets[2]) if net.endswith("_cmr")), None)
            if drain:
                words[2] = REFERENCE
                found.append((k, words, f"xdut.{drain[:-3]}cms"))
    if not found:
        raise RecordError(f"no {OPAMP} instance or common-mode pair device takes vcm in the cell")
    if len({sense for _, _, sense in found}) != 1:
        raise RecordError("the common-mode reference devices belong to more than one op-amp")
    for k, words, _ in found:
        lines[k] = " ".join(words)
    return found[0][2]


# DECK

def deck(header: str, netlist: str, vcm: float, sense: str, points: int = 40, start: float = 1e4,
         stop: float = 1e9) -> str:
    states = []
    for name, title, up, rz in [("rz", "RETURN TO ZERO", 0, 1), ("pulse", "UP PULSE", 1, 0)]:
        first = "ac" + str(3 * len(states) + 1)
        states.append(STATE.format(title=title, name=name, up=up, rz=rz, points=points, start=f"{start:g}",
                                   stop=f"{stop:g}", first=first, sense=sense))
    return DECK.format(header=header, netlist=netlist, vcm=vcm, cell=CELL, states="".join(states))


# FIGURES

def operating_point(path: Path) -> dict[str, float]:
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\s*[vi]\((\w+)\)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            found[match[1]] = float(match[2])
    missing = [net for net in ("sump", "sumn", "outp", "outn", "lp", "ln") if net not in found]
    if missing:
        raise RecordError(f"{path} holds no value of {missing[0]}")
    return found


def margins(frequency: np.ndarray, loop: np.ndarray) -> dict[str, float]:
    """Unity-gain frequency, phase margin and gain margin of a return ratio.

    The crossing is the first fall of |T| through 1, and the phase margin the least over every
    fall. The gain margin is read where the phase first falls through -180 degrees above the
    crossing, and is absent when it never does below the last frequency."""
    if len(frequency) < LEAST_POINTS:
        raise RecordError(f"the sweep holds {len(frequency)} points, fewer than {LEAST_POINTS}")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise RecordError("the frequencies do not rise")
    if not np.all(np.isfinite(loop)) or np.any(loop == 0):
        raise RecordError("the loop gain holds a zero or a value that is not finite")
    gain = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360 * np.round(phase[0] / 360)
    logf = np.log(frequency)
    falls = np.nonzero((gain[:-1] >= 0) & (gain[1:] < 0))[0]
    if len(falls) == 0:
        raise RecordError("|T| never falls through 1 in the sweep")
    crossings, margin = [], []
    for k in falls:
        x = gain[k] / (gain[k] - gain[k + 1])
        crossings.append(np.exp(logf[k] + x * (logf[k + 1] - logf[k])))
        margin.append(180 + phase[k] + x * (phase[k + 1] - phase[k]))
    figures = {"ugbw_mhz": crossings[0] / 1e6, "phase_margin_deg": min(margin), "crossings": len(falls),
               "low_gain_db": gain[0]}
    above = np.nonzero((frequency[:-1] >= crossings[0]) & (phase[:-1] >= -180) & (phase[1:] < -180))[0]
    if len(above):
        k = above[0]
        x = (phase[k] + 180) / (phase[k] - phase[k + 1])
        figures["gain_margin_db"] = -(gain[k] + x * (gain[k + 1] - gain[k]))
        figures["phase_crossover_mhz"] = np.exp(logf[k] + x * (logf[k + 1] - logf[k])) / 1e6
    return figures


def named(figure: str, state: str) -> str:
    """The state goes before the unit: ugbw_mhz becomes ugbw_rz_mhz."""
    for unit in ("_mhz", "_deg", "_db"):
        if figure.endswith(unit):
            return f"{figure[:-len(unit)]}_{state}{unit}"
    return f"{figure}_{state}"


def results(folder: Path, vcm: float) -> dict[str, float]:
    found = {}
    static = {}
    for state in STATES:
        point = operating_point(folder / f"op_{state}.txt")
        drift = max(abs(point["sump"] - vcm), abs(point["sumn"] - vcm))
        if drift > SUMMING_DRIFT:
            raise RecordError(f"in the {state} state a summing node sits {1000 * drift:.0f} mV from vcm")
        static[state] = min(abs(point["lp"]), abs(point["ln"]))
        table = load(folder / f"loop_{state}.txt", COLUMNS)
        figures = margins(table["frequency"], table["tre"] + 1j * table["tim"])
        table = load(folder / f"cm_{state}.txt", COLUMNS)
        common = margins(table["frequency"], table["tre"] + 1j * table["tim"])
        for name, value in figures.items():
            found[named(name, state)] = value
        # The phase margin is the lower of the two loops', as for the op-amp alone.
        found[named("dm_phase_margin_deg", state)] = figures["phase_margin_deg"]
        found[named("cm_phase_margin_deg", state)] = common["phase_margin_deg"]
        found[named("cm_crossing_mhz", state)] = common["ugbw_mhz"]
        found[named("phase_margin_deg", state)] = min(figures["phase_margin_deg"], common["phase_margin_deg"])
        found[f"sum_offset_{state}_mv"] = 1000 * drift

    # The inductors carry the DAC current in the up state only, which tells that the drives took.
    if static["pulse"] < PULSE_CURRENT or static["pulse"] < 10 * static["rz"]:
        raise RecordError(f"the up state carries {1e6 * static['pulse']:.3g} uA of DAC current against "
                          f"{1e6 * static['rz']:.3g} uA in return to zero")
    found["output_current_pulse_ua"] = 1e6 * static["pulse"]
    return found


def main(arguments: list[str]) -> int:
    parser = argparse.ArgumentParser(description="Loop gain of the integrator broken at the bottom plates of C_o")
    parser.add_argument("--vcm", type=float, required=True, help="common mode of the kit, V")
    options = parser.parse_args(arguments)
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR", ""))
        header = os.environ.get("SIGNOFF_HEADER", "")
        netlist = os.environ.get("SIGNOFF_NETLIST", "")
        if not (folder.is_dir() and Path(header).is_file() and Path(netlist).is_file()):
            raise RecordError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must name a folder and two files")
        for old in [*folder.glob("op_*.txt"), *folder.glob("loop_*.txt"), *folder.glob("cm_*.txt")]:
            old.unlink()
        opened = folder / "open_loop.spice"
        text, sense = open_loop(Path(netlist).read_text())
        opened.write_text(text)
        (folder / ".spiceinit").write_text("\n".join(INIT) + "\n")
        (folder / "block_loop.sp").write_text(deck(header, str(opened), options.vcm, sense))
        done = subprocess.run(["ngspice", "-b", "block_loop.sp"], cwd=folder, capture_output=True, text=True)
        (folder / "block_loop.log").write_text(done.stdout + done.stderr)
        if done.returncode or ERROR.search(done.stdout + done.stderr):
            raise RecordError(f"ngspice failed (exit {done.returncode}), see {folder / 'block_loop.log'}")
        found = results(folder, options.vcm)
    except RecordError as error:
        print(f"block_loop: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
