import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from motlay.kit import Kit

SCRIPT = Path(__file__).with_name("antenna.tcl")
RESULT = re.compile(r"(?m)^ANTENNA RESULT cell=(\S+) devices=(\d+) gate_nets=(\d+) violations=(\d+) nets=(\d+)$")
VIOLATION = re.compile(r"(?m)^ANTENNA VIOLATION net=(\S+) layer=(\S+) ratio=(\S+) limit=(\S+) gate_area_um2=(\S+)$")


class AntennaError(ValueError):
    pass


@dataclass
class Violation:
    net: str
    layer: str
    ratio: float
    limit: float


@dataclass
class Result:
    cell: str
    devices: int
    gate_nets: int
    violations: list[Violation]


def magic_command(kit: Kit) -> list[str]:
    if shutil.which("magic") is None:
        raise AntennaError("magic is not on PATH")
    if "rcfile" not in kit.magic:
        raise AntennaError(f"kit {kit.name} names no Magic startup file")
    rcfile = Path(os.environ.get("PDK_ROOT", ""), kit.magic["rcfile"])
    if not os.environ.get("PDK_ROOT") or not rcfile.is_file():
        raise AntennaError(f"no Magic startup file at {rcfile}: set PDK_ROOT")
    return ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(SCRIPT)]


def check(kit: Kit, gds: Path, cell: str, workdir: Path) -> Result:
    """Magic's antenna rules on one cell, flattened. Raises AntennaError when the check cannot run."""
    command = magic_command(kit)
    gds = Path(gds)
    if not gds.is_file():
        raise AntennaError(f"no layout at {gds}")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, ANTENNA_GDS=str(gds.resolve()), ANTENNA_CELL=cell,
                       ANTENNA_WORKDIR=str(workdir.resolve()))
    done = subprocess.run(command, cwd=workdir, env=environment, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (workdir / f"{cell}.magic.log").write_text(log)

    # Magic exits 0 when the script itself breaks, so the result line must be there too.
    results = RESULT.findall(done.stdout)
    if done.returncode not in (0, 1) or len(results) != 1:
        tail = " | ".join(line for line in log.splitlines()[-3:])
        raise AntennaError(f"the antenna check of {cell} did not run (exit {done.returncode}): {tail}")
    name, devices, gate_nets, count, _ = results[0]
    violations = [Violation(net, layer, float(ratio), float(limit))
                  for net, layer, ratio, limit, _ in VIOLATION.findall(done.stdout)]
    if name != cell or len(violations) != int(count) or (done.returncode == 1) != bool(violations):
        raise AntennaError(f"the antenna check of {cell} gave an inconsistent result: exit {done.returncode}, "
                           f"{count} violations counted, {len(violations)} listed")
    return Result(cell, int(devices), int(gate_nets), violations)
