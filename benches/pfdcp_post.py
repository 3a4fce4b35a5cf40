#!/usr/bin/env python3
"""CPU time of an ngspice deck, read from its log."""
import math
import os
import pathlib
import re
import sys

# The deck prints the user and system time of its ngspice process from /proc as its last
# step. ngspice's own 'Total analysis time' is wall time and is not read.
CPU_LINE = re.compile(r"^ngspice CPU seconds:\s*(\S*)\s*$", re.MULTILINE)


class MeasureError(ValueError):
    pass


def cpu_seconds(log_text):
    """The last CPU time that the deck printed. The count is the process's own, so it
    runs on across circuit resets."""
    found = CPU_LINE.findall(log_text)
    if not found:
        raise MeasureError("the log holds no 'ngspice CPU seconds:' line")
    try:
        value = float(found[-1])
    except ValueError:
        raise MeasureError(f"unreadable CPU time '{found[-1]}'") from None
    if not math.isfinite(value) or value < 0:
        raise MeasureError(f"CPU time {value} is not a number of seconds")
    if value == 0:
        raise MeasureError("the CPU time is zero")
    return value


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
