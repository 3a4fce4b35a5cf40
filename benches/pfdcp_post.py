#!/usr/bin/env python3
"""CPU time of the pfdcp deck, read from its ngspice log."""
import math
import os
import pathlib
import re
import sys

CPU_LINE = re.compile(r"^Total analysis time \(seconds\) = (\S+)", re.MULTILINE)
RESET_LINE = re.compile(r"^Reset re-loads circuit.*$", re.MULTILINE)


class MeasureError(ValueError):
    pass


def cpu_seconds(log_text):
    """Sum over the circuit resets of the last 'Total analysis time' that 'rusage time' wrote.

    A reset starts the count again, so the deck prints the time before each reset and at
    its end.
    """
    total = 0.0
    counted = False
    for segment in RESET_LINE.split(log_text):
        found = CPU_LINE.findall(segment)
        if not found:
            continue
        try:
            value = float(found[-1])
        except ValueError:
            raise MeasureError(f"unreadable CPU time '{found[-1]}'") from None
        if not math.isfinite(value) or value < 0:
            raise MeasureError(f"CPU time {value} is not a number of seconds")
        total += value
        counted = True
    if not counted:
        raise MeasureError("the log holds no 'Total analysis time' line; the deck must end with 'rusage time'")
    if total <= 0:
        raise MeasureError("the CPU time is zero")
    return total


def main():
    folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        text = (folder / "run.log").read_text(errors="replace")
        print(f"cpu_s = {cpu_seconds(text):.2f}")
    except (OSError, MeasureError) as error:
        print(f"pfdcp_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
