"""signoff's values.csv and the sample statistics that the reports take from it."""

import csv
import math
from pathlib import Path

import numpy as np

from .measure import MeasureError

COLUMNS = ("row", "where", "value", "unit", "netlist")


def need(path):
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    return path


def read_values(path):
    """Rows of signoff's values.csv as dicts, each value a finite float."""
    rows = []
    with open(need(path), newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not set(COLUMNS) <= set(reader.fieldnames):
            raise MeasureError(f"{path}: the header's columns are not {','.join(COLUMNS)}")
        for number, line in enumerate(reader, start=2):
            if None in line.values() or None in line:
                raise MeasureError(f"{path}: line {number} has the wrong number of fields")
            try:
                value = float(line["value"])
            except ValueError as error:
                raise MeasureError(f"{path}: line {number}: value '{line['value']}' is not a number") from error
            if not math.isfinite(value):
                raise MeasureError(f"{path}: line {number}: value '{line['value']}' is not finite")
            rows.append({**line, "value": value})
    if not rows:
        raise MeasureError(f"{path} holds no values")
    return rows


def statistics(values):
    """Count, mean, sample sigma and the mean -/+ 3 sigma bounds."""
    x = np.asarray(values, dtype=float)
    if x.ndim != 1 or x.size < 2:
        raise MeasureError(f"{x.size} samples, too few for a sigma")
    if not np.all(np.isfinite(x)):
        raise MeasureError("a sample is not a finite number")
    mean = float(np.mean(x))
    sigma = float(np.std(x, ddof=1))
    return {"samples": int(x.size), "mean": mean, "sigma": sigma,
            "low": mean - 3 * sigma, "high": mean + 3 * sigma, "worst": abs(mean) + 3 * sigma}
