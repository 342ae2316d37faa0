"""Figures from the trip points that the level and trim testbenches measure, one ramp a run."""

import argparse
import os
import re
import sys
from pathlib import Path

from .waves import report

NOMINAL_STEP_MV = 2.0
RANGE_MV = 12.0
LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")


def runs(log_text, names):
    """One dict of the named values for each run, in order. A failed measure or an incomplete run is an error."""
    found, current = [], {}
    for line in log_text.splitlines():
        match = LINE.match(line)
        if not match or match[1].lower() not in names:
            continue
        name, word = match[1].lower(), match[2]
        if word.lower() == "failed":
            raise ValueError(f"the measure {name} failed in run {len(found) + 1}")
        if name in current:
            found.append(current)
            current = {}
        current[name] = float(word)
    if current:
        found.append(current)
    for number, run in enumerate(found, 1):
        if missing := [name for name in names if name not in run]:
            raise ValueError(f"run {number} has no {', '.join(missing)}")
    if not found:
        raise ValueError("the log holds no run")
    return found


def level_figures(log_text):
    found = runs(log_text, ["trip_mv", "level_mv", "rate_mv_us", "code", "head_thr_mv", "head_sig_mv"])
    full = max(run["rate_mv_us"] for run in found)
    plain = [run for run in found if run["code"] == 0 and run["rate_mv_us"] == full]
    levels = sorted({run["level_mv"] for run in plain})
    if len(levels) < 2:
        raise ValueError("fewer than two resting levels at code 0")
    trips = [run["trip_mv"] for run in plain]
    slow = [run for run in found if run["code"] == 0 and run["rate_mv_us"] < full]
    if not slow:
        raise ValueError("no run at the lower ramp rate")
    same_level = [run for run in plain if run["level_mv"] == slow[0]["level_mv"]]
    if not same_level:
        raise ValueError("the slower ramp has no partner at its level")
    top = [run for run in found if run["code"] == 7]
    if not top:
        raise ValueError("no run at code +7")
    return {
        "span_mv": max(trips) - min(trips),
        "trip_min_mv": min(trips),
        "trip_max_mv": max(trips),
        "rate_error_mv": abs(slow[0]["trip_mv"] - same_level[0]["trip_mv"]),
        "head_thr_mv": min(run["head_thr_mv"] for run in top),
        "head_sig_mv": min(run["head_sig_mv"] for run in top),
    }


def trim_figures(log_text):
    found = runs(log_text, ["trip_mv", "code"])
    trips = {}
    for run in found:
        trips.setdefault(run["code"], run["trip_mv"])
    codes = sorted(trips)
    if codes != list(range(-7, 8)):
        raise ValueError(f"the codes run are {codes}, not -7 to +7")
    steps = [trips[high] - trips[low] for low, high in zip(codes, codes[1:])]
    return {
        "step_ratio": max(abs(step) for step in steps) / NOMINAL_STEP_MV,
        "min_step_mv": min(steps),
        "range_pos_mv": trips[7] - trips[0],
        "range_neg_mv": trips[0] - trips[-7],
        "span_mv": trips[7] - trips[-7],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["level", "trim"])
    parser.add_argument("--log", default=None)
    args = parser.parse_args(argv)
    path = Path(args.log or Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log")
    compute = level_figures if args.bench == "level" else trim_figures
    return report(lambda: compute(path.read_text()), f"{args.bench} figures")


if __name__ == "__main__":
    sys.exit(main())
