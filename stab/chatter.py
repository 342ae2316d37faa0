"""Figures of the chatter testbench: comparator edges counted pulse by pulse."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .chain import crossings
from .waves import deck_parameters, read_table, report


def edges_per_pulse(time, cmp, logic_high, starts, window):
    """Rising CMP edges inside each window [start, start + window), and the edges that fall in none."""
    edges = crossings(time, cmp, logic_high / 2)
    counts, claimed = [], np.zeros(edges.size, bool)
    for start in starts:
        inside = (edges >= start) & (edges < start + window)
        claimed |= inside
        counts.append(int(inside.sum()))
    stray = int((~claimed & (edges >= starts[0] - window)).sum())
    return counts, stray


SCHEDULE = ["t_first", "spacing", "window", "pulses", "vdd"]


def figures(table_path, deck_path):
    at = deck_parameters(deck_path, SCHEDULE)
    wave = read_table(table_path, ["v(cmp)"])
    time, cmp = wave["time"], wave["v(cmp)"]
    count = int(round(at["pulses"]))
    if count < 1:
        raise ValueError("the deck schedules no pulse")
    starts = at["t_first"] + at["spacing"] * np.arange(count)
    if time[-1] < starts[-1] + at["window"]:
        raise ValueError(f"the record ends at {time[-1]:.4g} s, inside the last pulse window")
    counts, stray = edges_per_pulse(time, cmp, at["vdd"], starts, at["window"])
    return {"pulses": count,
            "tripped": sum(1 for n in counts if n >= 1),
            "double_edges": sum(1 for n in counts if n > 1),
            "most_edges": max(counts),
            "stray_edges": stray}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--table", default="chatter.dat")
    parser.add_argument("--deck", default="run.sp")
    args = parser.parse_args(argv)
    folder = Path(args.dir)
    return report(lambda: figures(folder / args.table, folder / args.deck), "chatter figures")


if __name__ == "__main__":
    sys.exit(main())
