#!/usr/bin/env python3
"""Groups the per-generator integrated noise of an ngspice log by device."""
import math
import re
import sys
from collections import defaultdict

GENERATOR = re.compile(r"^inoise_total(?:\.m|_r)\.xdut\.(\S+?)\.(?:msky130_fd_pr__\w+|rbody|rhead) = (\S+)$")
TOTAL = re.compile(r"^inoise_total = (\S+)$")


def table(log: str) -> tuple[float, dict[str, float]]:
    total, power = None, defaultdict(float)
    for line in log.splitlines():
        line = line.strip()
        if match := TOTAL.match(line):
            total = float(match[1])
        elif match := GENERATOR.match(line):
            device = match[1]
            if device.rsplit(".", 1)[-1].startswith("xr"):
                device = re.sub(r"\d+$", "", device)  # one entry per resistor string
            power[device] += float(match[2]) ** 2
    if total is None or not power:
        raise ValueError("the log holds no integrated noise")
    return total, power


def main() -> int:
    total, power = table(sys.stdin.read())
    summed = sum(power.values())
    if abs(math.sqrt(summed) / total - 1) > 0.01:
        print(f"devices sum to {1e6 * math.sqrt(summed):.3f} uVrms against {1e6 * total:.3f}", file=sys.stderr)
        return 1
    print(f"total {1e6 * total:.2f} uVrms")
    print("| device | uVrms^2 | share |")
    print("|---|---|---|")
    for device, value in sorted(power.items(), key=lambda item: -item[1]):
        if value / summed >= 0.002:
            print(f"| {device} | {1e12 * value:.2f} | {100 * value / summed:.1f} % |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
