import sys
from pathlib import Path

import numpy as np

from records import RecordError, load, main

COLUMNS = ["time", "diff", "dw", "ts", "em"]
SAMPLE = 0.95  # of a period, late in the rz half and clear of the next jittered edge
LEAST_PERIODS = 50
STEP_SPREAD = 0.05


def constant(records: list[dict], name: str) -> float:
    values = np.concatenate([record[name] for record in records])
    value = float(np.median(values))
    if value <= 0 or np.any(np.abs(values / value - 1) > 1e-6):
        raise RecordError(f"{name} is not one positive value in both runs")
    return value


def sample(record: dict, times: np.ndarray, ts: float) -> dict[str, np.ndarray]:
    rows = np.searchsorted(record["time"], times)
    rows = np.clip(rows, 1, len(record["time"]) - 1)
    rows -= record["time"][rows] - times > times - record["time"][rows - 1]
    if np.any(np.abs(record["time"][rows] - times) > ts / 40):
        raise RecordError("the record has no point near every sampling instant")
    return {name: values[rows] for name, values in record.items()}


def figures(jittered: dict, edge_free: dict) -> dict[str, float]:
    ts = constant([jittered, edge_free], "ts")
    em = constant([jittered, edge_free], "em")
    end = min(jittered["time"][-1], edge_free["time"][-1])
    periods = int(np.floor(end / ts - SAMPLE))
    if periods < LEAST_PERIODS:
        raise RecordError(f"the record holds {periods} periods, fewer than {LEAST_PERIODS}")
    times = (np.arange(periods + 1) + SAMPLE) * ts
    measured, reference = sample(jittered, times, ts), sample(edge_free, times, ts)
    if not np.array_equal(measured["dw"], reference["dw"]):
        raise RecordError("the two runs carry different edge offsets")

    # STEP PER PULSE
    # The edge-free run gives I_fb/C_o of this corner. Each pulse moves
    # outp - outn by 2*(I_fb/C_o)*(ts/2).
    steps = np.diff(reference["diff"])
    size = np.mean(np.abs(steps))
    if size == 0 or np.any(np.abs(np.abs(steps) / size - 1) > STEP_SPREAD):
        raise RecordError("the edge-free run does not step evenly, so the DAC or the op-amp is not working")
    if np.any(np.sign(steps[1:]) == np.sign(steps[:-1])):
        raise RecordError("the edge-free run does not alternate its data")
    slope = size / ts

    # CHARGE ERROR PER PERIOD
    # Signed in the direction of each pulse and taken on one side, so it reads
    # (E_f - E_r)*I_fb/C_o as in the model.
    error = (np.diff(measured["diff"]) - steps) * np.sign(steps) / 2
    applied = slope * em * measured["dw"][1:]
    model = 2 / 3 * (em * slope) ** 2

    # FIGURE
    # The variance alone does not see a bench that moves the wrong edges or reads
    # the error in the wrong sense, so the regression on the applied offsets is
    # held to the same bound.
    variance_error = abs(np.var(error, ddof=1) / model - 1) * 100
    regression_error = abs(np.dot(error, applied) / np.dot(applied, applied) - 1) * 100
    sampling_error = abs(np.var(em * measured["dw"][1:], ddof=1) / (2 / 3 * em**2) - 1) * 100
    return {
        "periods": periods,
        "step_mv": 1000 * size / 2,
        "error_rms_mv": 1000 * np.std(error, ddof=1),
        "model_rms_mv": 1000 * np.sqrt(model),
        "sampling_error_pct": sampling_error,
        "jitter_variance_error_pct": variance_error,
        "jitter_regression_error_pct": regression_error,
        "jitter_error_pct": max(variance_error, regression_error),
    }


def run(folder: Path) -> dict[str, float]:
    return figures(load(folder / "jitter_run.txt", COLUMNS), load(folder / "edge_free_run.txt", COLUMNS))


if __name__ == "__main__":
    sys.exit(main("jitter_post", run))
