"""Baseline shift of V(BASE) under a periodic hit train."""

import math

import numpy as np

MIN_TRAIN_PERIODS = 4
SETTLED_SHARE = 4


def _checked(time, base, start, period):
    time = np.asarray(time, dtype=float)
    base = np.asarray(base, dtype=float)
    if time.ndim != 1 or base.ndim != 1:
        raise ValueError("time and BASE must be one-dimensional")
    if time.size != base.size:
        raise ValueError(f"time has {time.size} samples and BASE {base.size}")
    if time.size < 2:
        raise ValueError("the record holds fewer than two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(base))):
        raise ValueError("the record holds values that are not finite")
    if not np.all(np.diff(time) > 0):
        raise ValueError("time is not strictly increasing")
    if not (math.isfinite(start) and math.isfinite(period)) or period <= 0:
        raise ValueError(f"start {start!r} and period {period!r} must be finite, the period positive")
    return time, base


def _integral(time, base, cumulative, at):
    """Integral of the linearly interpolated record from time[0] to at."""
    index = min(int(np.searchsorted(time, at, side="right")) - 1, time.size - 2)
    value = np.interp(at, time, base)
    return cumulative[index] + (at - time[index]) * (base[index] + value) / 2


def window_mean(time, base, first, last):
    """Time-weighted mean of the linearly interpolated record over [first, last]."""
    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(time) * (base[1:] + base[:-1]) / 2)))
    return (_integral(time, base, cumulative, last) - _integral(time, base, cumulative, first)) / (last - first)


def baseline_shift(time, base, start, period):
    """Shift of BASE in volts (signed) caused by a hit train of the given period starting at start.

    The undisturbed level is the mean of BASE over the one period just before start, which the record must
    cover. The shifted level is the mean over the last quarter (rounded down, at least one) of the whole
    periods that fit between start and the end of the record, with period edges on start + k * period, so
    ripple at the hit rate averages out. The record must hold at least four whole periods after start and is
    taken to have settled over the averaging window; a caller that cannot be sure compares two windows.
    Samples may be unevenly spaced, since both means are integrals of the linearly interpolated record.
    """
    time, base = _checked(time, base, start, period)
    if start - period < time[0]:
        raise ValueError(f"the record starts {start - time[0]:.4g} s before the train, less than one period")
    if start >= time[-1]:
        raise ValueError("the train starts after the record ends")

    # whole periods after start, with slack for rounding of the last period edge
    count = math.floor((time[-1] - start) / period * (1 + 1e-9))
    if count < MIN_TRAIN_PERIODS:
        raise ValueError(f"the record holds {count} whole periods after start, fewer than {MIN_TRAIN_PERIODS}")
    averaged = max(1, count // SETTLED_SHARE)
    last = min(start + count * period, time[-1])
    first = start + (count - averaged) * period

    undisturbed = window_mean(time, base, start - period, start)
    shifted = window_mean(time, base, first, last)
    return float(shifted - undisturbed)
