import sys
from pathlib import Path

from devices import flatten, shown, total
from records import RecordError, main

TERMS = ["sdiff", "fourkt", "rinp", "rinn", "rsource", "rsink"]
MODELS = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8",
          "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt"}
GAMMA = 2 / 3


def terms(path: Path) -> dict[str, float]:
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    lines = path.read_text().split("\n")
    if len(lines) < 2 or lines[0].split() != TERMS:
        raise RecordError(f"{path} does not start with the columns {' '.join(TERMS)}")
    try:
        values = [float(word) for word in lines[1].split()]
    except ValueError:
        raise RecordError(f"{path} is garbled") from None
    if len(values) != len(TERMS):
        raise RecordError(f"{path} holds {len(values)} values for {len(TERMS)} columns")
    return dict(zip(TERMS, values))


def degenerated(gm: float, gmb: float, rs: float) -> float:
    """Noise conductance of a transistor with a source resistor and its body on a rail."""
    return (GAMMA * gm + (gm + gmb) ** 2 * rs) / (1 + (gm + gmb) * rs) ** 2


def run(folder: Path) -> dict[str, float]:
    term = terms(folder / "rt_terms.txt")
    netlist = folder / "cells.spice"
    if not netlist.is_file():
        raise RecordError(f"{netlist} is missing")
    transistors = flatten(netlist.read_text(), "motlay_integrator", "xdut", MODELS)
    values = shown(folder / "devices.txt", ["gm", "gmbs"])

    # DEVICES BY THEIR TERMINALS
    # The pair device on sump, the loads on its drain and the DAC source and sink devices
    # above their degeneration resistors.
    gm1 = total(transistors, values, "gm", "nfet", {"sump"}, "xoa_tail")
    gload = total(transistors, values, "gm", "pfet", {"xoa_pb", "xoa_cmc"}, "xoa_a")
    gmsource = total(transistors, values, "gm", "pfet", {"dacp"}, "dps")
    gbsource = total(transistors, values, "gmbs", "pfet", {"dacp"}, "dps")
    gmsink = total(transistors, values, "gm", "nfet", {"dacn"}, "dns")
    gbsink = total(transistors, values, "gmbs", "nfet", {"dacn"}, "dns")
    if min(gm1, gload, gmsource, gmsink, term["fourkt"], term["sdiff"]) <= 0:
        raise RecordError("a conductance or a noise density is not positive")

    # R_t FORMULA
    # R_eq takes gamma = 2/3 for the pair and the loads.
    req = 2 * GAMMA / gm1 * (1 + gload / gm1)
    gsource = degenerated(gmsource, gbsource, term["rsource"])
    gsink = degenerated(gmsink, gbsink, term["rsink"])
    rinp, rinn = term["rinp"], term["rinn"]
    formula = rinp + rinn + req + rinp**2 * gsink + rinn**2 * gsource
    noise = term["sdiff"] / term["fourkt"]
    return {
        "gm1_us": 1e6 * gm1,
        "gload_us": 1e6 * gload,
        "gmsource_us": 1e6 * gmsource,
        "gmsink_us": 1e6 * gmsink,
        "req_kohm": req / 1e3,
        "rt_formula_kohm": formula / 1e3,
        "rt_noise_kohm": noise / 1e3,
        "rt_error_pct": 100 * abs(noise / formula - 1),
    }


if __name__ == "__main__":
    sys.exit(main("integrator_post", run))
