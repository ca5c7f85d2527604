import sys
from pathlib import Path

import numpy as np

from records import RecordError, load, main

COLUMNS = ["time", "diff", "ftone"]
HARMONICS = 9


def window(record: dict) -> tuple[np.ndarray, int]:
    """The last half of the record, checked to be uniform and to hold whole tone cycles."""
    time = record["time"]
    step = np.diff(time)
    if np.any(np.abs(step / np.median(step) - 1) > 1e-3):
        raise RecordError("the record is not uniformly sampled")
    ftone = float(np.median(record["ftone"]))
    if ftone <= 0 or np.any(np.abs(record["ftone"] / ftone - 1) > 1e-6):
        raise RecordError("ftone is not one positive value")

    count = (len(time) - 1) // 2
    kept = slice(len(time) - 1 - count, len(time) - 1)
    cycles = ftone * count * np.median(step)
    if abs(cycles - round(cycles)) > 1e-3 or round(cycles) < 1:
        raise RecordError(f"the last half holds {cycles:.4f} tone cycles, not a whole number")
    if (HARMONICS * round(cycles)) >= count // 2:
        raise RecordError("the record is sampled too coarsely for the harmonics")
    return record["diff"][kept], round(cycles)


def figures(record: dict) -> dict[str, float]:
    samples, fundamental = window(record)
    amplitude = 2 * np.abs(np.fft.rfft(samples)) / len(samples)
    tone = amplitude[fundamental]
    if tone < 1e-6:
        raise RecordError("the record holds no tone")
    harmonic = {order: amplitude[order * fundamental] for order in range(2, HARMONICS + 1)}

    # FLOOR
    # Every bin that is neither DC nor a harmonic, to show how far the numerical
    # noise of the run sits below the harmonics.
    others = np.ones(len(amplitude), dtype=bool)
    others[0] = False
    others[fundamental :: fundamental] = False
    floor = np.max(amplitude[others])

    return {
        "fundamental_mv": 1000 * tone,
        "hd2_dbc": 20 * np.log10(harmonic[2] / tone),
        "hd3_dbc": 20 * np.log10(harmonic[3] / tone),
        "thd_dbc": 10 * np.log10(sum(value**2 for value in harmonic.values()) / tone**2),
        "floor_dbc": 20 * np.log10(floor / tone),
    }


def run(folder: Path) -> dict[str, float]:
    return figures(load(folder / "hd3_run.txt", COLUMNS))


if __name__ == "__main__":
    sys.exit(main("hd3_post", run))
