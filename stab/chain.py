"""Figures of the chain testbench that ngspice can't take by .meas: the wake-up time and the error count."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .waves import deck_parameters, read_table, report

SETTLED_V = 1e-3


def crossings(time, signal, level, rising=True):
    """Times at which signal crosses level in the given direction, by linear interpolation."""
    above = signal > level
    edges = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    fraction = (level - signal[edges]) / (signal[edges + 1] - signal[edges])
    return time[edges] + fraction * (time[edges + 1] - time[edges])


def final_threshold(time, thr, sig, base, vin, start, stop):
    """V(T_THR) - V(T_SIG) less the baseline error, averaged while IN rests at the end of the run."""
    window = (time >= start) & (time <= stop)
    if window.sum() < 2:
        raise ValueError("the final window holds no samples")
    return float(np.mean((thr - sig - (base - vin))[window]))


def wake_time(time, thr, sig, ready, logic_high, release, first_pulse, final):
    """Seconds from PD release to the later of READY and the threshold's last excursion beyond 1 mV before the first pulse.

    A threshold still outside 1 mV just before the first pulse, or no READY by then, gives the time of the first pulse.
    """
    if not time[0] <= release < first_pulse <= time[-1]:
        raise ValueError("the record does not span PD release to the first pulse")
    risen = crossings(time, ready, logic_high / 2)
    risen = risen[(risen >= release) & (risen < first_pulse)]
    ready_at = risen[0] if risen.size else first_pulse
    window = (time >= release) & (time < first_pulse)
    outside = np.abs(thr[window] - sig[window] - final) > SETTLED_V
    times = time[window]
    if outside[-1]:
        settled_at = first_pulse
    elif outside.any():
        last = np.flatnonzero(outside)[-1]
        settled_at = times[last + 1]
    else:
        settled_at = release
    return max(ready_at, settled_at) - release


def count_errors(time, hit, logic_high, windows, awake_from):
    """Missed and false hits: each window (start, stop, expected) wants exactly `expected` rising HIT edges,
    and every rising edge after awake_from that falls in no window is a false hit."""
    edges = crossings(time, hit, logic_high / 2)
    edges = edges[edges >= awake_from]
    errors, claimed = 0, np.zeros(edges.size, bool)
    for start, stop, expected in windows:
        inside = (edges >= start) & (edges < stop)
        claimed |= inside
        errors += abs(int(inside.sum()) - int(expected))
    return errors + int((~claimed).sum())


SCHEDULE = ["t_release", "t_first", "t_below", "t_above", "t_far", "t_after", "t_window", "t_final", "t_stop", "vddd"]
NODES = ["v(xdut.xana.t_thr)", "v(xdut.xana.t_sig)", "v(xdut.xana.base)", "v(in)", "v(ready)", "v(hit)"]


def figures(table_path, deck_path):
    at = deck_parameters(deck_path, SCHEDULE)
    wave = read_table(table_path, NODES)
    time = wave["time"]
    thr, sig, base, vin, ready, hit = (wave[name] for name in NODES)
    if time[-1] < at["t_stop"] * 0.999:
        raise ValueError(f"the record ends at {time[-1]:.4g} s, before the deck's stop time")
    final = final_threshold(time, thr, sig, base, vin, at["t_final"], at["t_stop"])
    wake = wake_time(time, thr, sig, ready, at["vddd"], at["t_release"], at["t_first"], final)
    windows = [(at["t_below"], at["t_below"] + at["t_window"], 0),
               (at["t_above"], at["t_above"] + at["t_window"], 1),
               (at["t_far"], at["t_far"] + at["t_window"], 1),
               (at["t_after"], at["t_after"] + at["t_window"], 1)]
    errors = count_errors(time, hit, at["vddd"], windows, at["t_release"])
    return {"wake_us": wake * 1e6, "errors": errors, "final_mv": final * 1e3}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--table", default="chain.dat")
    parser.add_argument("--deck", default="run.sp")
    args = parser.parse_args(argv)
    folder = Path(args.dir)
    return report(lambda: figures(folder / args.table, folder / args.deck), "chain figures")


if __name__ == "__main__":
    sys.exit(main())
