#!/usr/bin/env python3
# Deck's CPU and wall seconds from ngspice's rusage lines, as figures
import os
import re
import sys

FIGURES = {
    "cpu_s": r"^Total analysis time \(seconds\) = *([0-9.eE+-]+)",
    "wall_s": r"^Total elapsed time \(seconds\) = *([0-9.eE+-]+)",
}


def run_times(text):
    times = {}
    for name, pattern in FIGURES.items():
        match = re.search(pattern, text, re.MULTILINE)
        if not match:
            raise ValueError("no line for " + name)
        times[name] = float(match.group(1))
        if not times[name] >= 0:
            raise ValueError("bad value for " + name)
    return times


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        with open(path) as log:
            times = run_times(log.read())
    except (OSError, ValueError) as error:
        print(f"run_time: {path}: {error}", file=sys.stderr)
        return 1
    for name, value in times.items():
        print(f"{name} = {value:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
