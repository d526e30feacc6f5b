"""Records written by ngspice's wrdata, which puts a time column before every vector."""
import os
import sys
from pathlib import Path

import numpy as np


class RecordError(Exception):
    pass


def read_record(path, columns):
    """Time and the named columns of a record; a missing, short or garbled record raises."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RecordError(f"{path}: {error}") from error
    if data.shape[1] != 2 * len(columns) or data.shape[0] < 2:
        raise RecordError(f"{path}: expected {2 * len(columns)} columns, found {data.shape[1]}")
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: values that are not numbers")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise RecordError(f"{path}: time runs backwards")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(columns)}


def report(judge, label):
    """Runs judge on the run folder and prints its figures; a bad record exits non-zero."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = judge(folder)
    except RecordError as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0
