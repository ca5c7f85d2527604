import os
import sys
from pathlib import Path
from typing import Callable

import numpy as np


class RecordError(Exception):
    pass


def load(path: Path, columns: list[str]) -> dict[str, np.ndarray]:
    """A wrdata table whose header line names exactly these columns."""
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != columns:
        raise RecordError(f"{path} does not start with the columns {' '.join(columns)}")
    try:
        table = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise RecordError(f"{path} is garbled: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != len(columns) or not np.all(np.isfinite(table)):
        raise RecordError(f"{path} holds no usable table")
    return dict(zip(columns, table.T))


def main(name: str, figures: Callable[[Path], dict[str, float]]) -> int:
    """Runs a post script on the folder given or on $SIGNOFF_DIR, and prints its figures."""
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    try:
        if not folder:
            raise RecordError("no run folder: pass one or set SIGNOFF_DIR")
        result = figures(Path(folder))
    except RecordError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in result.items():
        print(f"{figure} = {value:.6g}")
    return 0
