# ------------------------------------------------------------------------------
# model_time.py    frivet model against its critical path
# ------------------------------------------------------------------------------
# Run on two cores, as the budgets are set:
#   taskset -c 0,1 .venv/bin/python bench/model_time.py tests/cases/drv18.spice --repeat 3

import argparse
import json
import os
import subprocess
import sys
from pathlib import Path
from time import monotonic

from frivet.records import commit

BUDGET = 60.0      # s, one single-ended model
AIM    = 1.3       # model over its critical path


def critical_path(times):
    """The netlist pass, the corner whose two processes take longest together,
    and the extraction after the corners. Also the least time that two cores
    need: the pass, half of every corner process, and the extraction."""
    corners = {}
    for name, seconds in times["processes"].items():
        corner, _ = name.split()
        corners[corner] = corners.get(corner, 0.0) + seconds
    slowest = max(corners, key=corners.get)
    extraction = times["build"] - times["pass_and_corners"]
    path = times["netlist_pass"] + corners[slowest] + extraction
    least = times["netlist_pass"] + sum(corners.values()) / 2 + extraction
    return path, least, slowest, corners, extraction


def main(argv=None):
    parser = argparse.ArgumentParser(description="time frivet model and compare it with "
                                     "its critical path")
    parser.add_argument("netlist")
    parser.add_argument("--repeat", type=int, default=3)
    parser.add_argument("--out", default="build/bench/model_time")
    args = parser.parse_args(argv)

    cores = len(os.sched_getaffinity(0))
    print(f"frivet model {args.netlist}, {cores} cores, commit {commit()}")
    print(f"{'run':>4}{'wall s':>9}{'pass s':>9}{'slowest corner':>16}{'extract s':>11}"
          f"{'path s':>9}{'ratio':>8}{'2-core s':>10}{'budget':>8}")
    for run in range(1, args.repeat + 1):
        out = Path(args.out) / f"run{run}"
        started = monotonic()
        result = subprocess.run([sys.executable, "-m", "frivet", "model", args.netlist,
                                 "--out", str(out)], capture_output=True, text=True)
        wall = monotonic() - started
        if result.returncode != 0:
            sys.exit(f"run {run} failed:\n{result.stderr}")
        times = json.loads((out / "runs" / "times.json").read_text())
        path, least, slowest, corners, extraction = critical_path(times)
        verdict = "met" if wall <= BUDGET else "missed"
        print(f"{run:>4}{wall:>9.1f}{times['netlist_pass']:>9.1f}"
              f"{slowest + ' ' + format(corners[slowest], '.1f'):>16}{extraction:>11.1f}"
              f"{path:>9.1f}{wall / path:>8.3f}{least:>10.1f}{verdict:>8}")
        for name, seconds in sorted(times["processes"].items()):
            print(f"{'':>8}{name:<16}{seconds:>7.1f} s")
    print(f"budget {BUDGET:g} s, aim at most {AIM:g} times the critical path; 2-core s is "
          "the pass, half of the corner processes and the extraction")


if __name__ == "__main__":
    main()
