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


def settle_time(time, signal, release, stop, final, tolerance):
    """Seconds from release to the last sample before stop that lies more than tolerance * |final| from final,
    or None when the signal is still outside at stop."""
    if not time[0] <= release < stop <= time[-1]:
        raise ValueError("the record does not span the settling window")
    if final == 0:
        raise ValueError("a final value of zero has no relative tolerance")
    window = (time >= release) & (time < stop)
    outside = np.abs(signal[window] - final) > tolerance * abs(final)
    times = time[window]
    if outside[-1]:
        return None
    if not outside.any():
        return 0.0
    return times[np.flatnonzero(outside)[-1] + 1] - release


def opening_time(time, fs, logic_high, release, stop):
    """Seconds from release to the first falling edge of FS before stop, which is when fast-settle opens."""
    falls = crossings(time, fs, logic_high / 2, rising=False)
    falls = falls[(falls > release) & (falls < stop)]
    if not falls.size:
        raise ValueError("FS does not open between PD release and the first pulse")
    return falls[0] - release


SCHEDULE = ["t_release", "t_first", "t_below", "t_above", "t_far", "t_after", "t_window", "t_final", "t_stop", "vddd"]
NODES = ["v(xdut.xana.t_thr)", "v(xdut.xana.t_sig)", "v(xdut.xana.base)", "v(in)", "v(ready)", "v(hit)",
         "v(xdut.xana.s_thr)", "i(viref)", "v(xdut.fs)"]
SETTLED_FRACTION = 0.005
FS_GUARD = 0.1e-6


def figures(table_path, deck_path):
    at = deck_parameters(deck_path, SCHEDULE)
    wave = read_table(table_path, NODES)
    time = wave["time"]
    thr, sig, base, vin, ready, hit, follower, iref, fs = (wave[name] for name in NODES)
    if time[-1] < at["t_stop"] * 0.999:
        raise ValueError(f"the record ends at {time[-1]:.4g} s, before the deck's stop time")
    final = final_threshold(time, thr, sig, base, vin, at["t_final"], at["t_stop"])
    wake = wake_time(time, thr, sig, ready, at["vddd"], at["t_release"], at["t_first"], final)
    windows = [(at["t_below"], at["t_below"] + at["t_window"], 0),
               (at["t_above"], at["t_above"] + at["t_window"], 1),
               (at["t_far"], at["t_far"] + at["t_window"], 1),
               (at["t_after"], at["t_after"] + at["t_window"], 1)]
    errors = count_errors(time, hit, at["vddd"], windows, at["t_release"])

    # I_MAIN is read as the drop across R_T, which carries it alone at trim code 0. Both are judged up to 0.1 us
    # before FS opens, because the edge of FS kicks the pin and R_T for about 2 us. A current still outside
    # 0.5 % then is given the time of the first pulse.
    opening = opening_time(time, fs, at["vddd"], at["t_release"], at["t_first"])
    end = (time >= at["t_final"]) & (time <= at["t_stop"])
    late = at["t_first"] - at["t_release"]
    settled = {}
    for name, signal in (("main", thr - follower), ("iref", iref)):
        found = settle_time(time, signal, at["t_release"], at["t_release"] + opening - FS_GUARD,
                            float(np.mean(signal[end])), SETTLED_FRACTION)
        settled[name] = late if found is None else found
    return {"wake_us": wake * 1e6, "errors": errors, "final_mv": final * 1e3,
            "main_settle_us": settled["main"] * 1e6, "iref_settle_us": settled["iref"] * 1e6,
            "fs_open_us": opening * 1e6, "settle_margin_us": (opening - max(settled.values())) * 1e6}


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
