#!/usr/bin/env python3
"""Charge slope of each pump near zero phase error against its large-signal slope, from the pfd deck's log."""
import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from pfdcp_post import MeasureError, cpu_seconds  # noqa: E402

POINT = "pfd_point"
COLUMNS = 6
NEAR_PS = 50
LARGE_PS = (200, 500)

# Sign of the large-signal slope for each pump as wired in the core: the proportional
# pump runs with up and dn exchanged, so its charge falls as the error grows.
PUMPS = {"int": (1, +1), "prop": (2, -1)}


def read_table(log_text):
    """Rows of the pfd table, each (error ps, integral fC, proportional fC, up ps, dn ps, vcp uA)."""
    rows = []
    for line in log_text.splitlines():
        words = line.split()
        if not words or words[0] != POINT:
            continue
        if len(words) != COLUMNS + 1:
            raise MeasureError(f"table line with {len(words) - 1} values: '{line.strip()}'")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise MeasureError(f"unreadable table line: '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"table line is not finite: '{line.strip()}'")
        rows.append(tuple(values))
    if not rows:
        raise MeasureError(f"the log holds no '{POINT}' line")
    errors = [row[0] for row in rows]
    if len(set(errors)) != len(errors):
        raise MeasureError("the table repeats a phase error")
    return sorted(rows)


def fit_slope(points):
    """Least-squares slope of (x, y) points."""
    if len(points) < 2:
        raise MeasureError("too few points for a slope")
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread == 0:
        raise MeasureError("the points of a slope share one error")
    return sum((x - mean_x) * (y - mean_y) for x, y in points) / spread


def slopes(rows, column):
    """Charge slopes in fC/ns: the fit within +-NEAR_PS, and the mean of the fits on each
    side from LARGE_PS[0] to LARGE_PS[1]."""
    near = [(row[0], row[column]) for row in rows if abs(row[0]) <= NEAR_PS]
    late = [(row[0], row[column]) for row in rows if LARGE_PS[0] <= row[0] <= LARGE_PS[1]]
    early = [(row[0], row[column]) for row in rows if -LARGE_PS[1] <= row[0] <= -LARGE_PS[0]]
    if len(near) < 3 or not any(x < 0 for x, _ in near) or not any(x > 0 for x, _ in near):
        raise MeasureError(f"the table needs errors of both signs within {NEAR_PS} ps")
    if len(late) < 2 or len(early) < 2:
        raise MeasureError(f"the table needs two errors on each side from {LARGE_PS[0]} to {LARGE_PS[1]} ps")
    large = 0.5 * (fit_slope(late) + fit_slope(early))
    return 1e3 * fit_slope(near), 1e3 * large


def figures(rows):
    result = {}
    for name, (column, sign) in PUMPS.items():
        near, large = slopes(rows, column)
        if large * sign <= 0:
            raise MeasureError(f"the {name} pump's large-signal slope {large:.4g} fC/ns has the wrong sign")
        result[f"slope_near_{name}_fc_per_ns"] = near
        result[f"slope_large_{name}_fc_per_ns"] = large
        result[f"slope_ratio_{name}"] = near / large
    worst = max((result[f"slope_ratio_{name}"] for name in PUMPS), key=lambda ratio: abs(ratio - 1))
    result["slope_ratio_worst"] = worst
    return result


def main():
    folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        text = (folder / "run.log").read_text(errors="replace")
        result = figures(read_table(text))
        result["cpu_s"] = cpu_seconds(text)
    except (OSError, MeasureError) as error:
        print(f"pfd_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
