import numpy as np
import pytest

from stab.shift import baseline_shift

STEP = 10e-9
PERIOD = 1e-6
WIDTH = 40e-9
TAU = 20e-6
LEVEL = 0.35
START = 5e-6
STOP = 305e-6


def low_pass(drive, tau=TAU):
    """Exact response of a first-order low-pass to an input held constant over each step, starting at rest."""
    decay = np.exp(-STEP / tau)
    output = np.empty(drive.size + 1)
    output[0] = LEVEL
    for index, value in enumerate(drive):
        output[index + 1] = value + (output[index] - value) * decay
    return output


def record(shape, height=0.1, start=START, stop=STOP):
    """BASE under hits of the given shape (fractions of the height over one period's steps) from start on."""
    steps = round(stop / STEP)
    per_period = round(PERIOD / STEP)
    first = round(start / STEP)
    drive = np.full(steps, LEVEL)
    phase = np.arange(steps) - first
    inside = phase >= 0
    drive[inside] += height * np.asarray(shape)[phase[inside] % per_period]
    return np.arange(steps + 1) * STEP, low_pass(drive)


def rectangle(width=WIDTH):
    shape = np.zeros(round(PERIOD / STEP))
    shape[: round(width / STEP)] = 1.0
    return shape


def ramp(rising=True):
    # 80 ns ramp to full height, the same area as the 40 ns rectangle
    shape = np.zeros(round(PERIOD / STEP))
    shape[:8] = (np.arange(8) + 0.5) / 8
    if not rising:
        shape[:8] = shape[:8][::-1]
    return shape


def test_known_answer():
    time, base = record(rectangle())
    assert baseline_shift(time, base, START, PERIOD) == pytest.approx(4.0e-3, rel=0.02)


def test_negative_hits_give_a_negative_shift():
    time, base = record(rectangle(), height=-0.1)
    assert baseline_shift(time, base, START, PERIOD) == pytest.approx(-4.0e-3, rel=0.02)


def test_shift_scales_with_height_and_width():
    time, base = record(rectangle(), height=0.2)
    assert baseline_shift(time, base, START, PERIOD) == pytest.approx(8.0e-3, rel=0.02)
    time, base = record(rectangle(2 * WIDTH))
    assert baseline_shift(time, base, START, PERIOD) == pytest.approx(8.0e-3, rel=0.02)


def test_reversed_pulse_shape_keeps_its_area():
    assert ramp().sum() * STEP == pytest.approx(WIDTH)
    for shape in (ramp(), ramp(rising=False)):
        time, base = record(shape)
        assert baseline_shift(time, base, START, PERIOD) == pytest.approx(4.0e-3, rel=0.02)


def test_swapped_edges_read_as_the_gap():
    # high all period except a 40 ns gap: the mean input is 96 mV above the level
    time, base = record(1.0 - rectangle(), stop=STOP + 100e-6)
    assert baseline_shift(time, base, START, PERIOD) == pytest.approx(96e-3, rel=0.02)


def test_late_start_is_not_the_known_answer():
    time, base = record(rectangle())
    late = baseline_shift(time, base, START + 40e-6, PERIOD)
    assert late == pytest.approx(4.0e-3 * np.exp(-40e-6 / TAU), rel=0.05)
    assert late < 0.7 * 4.0e-3


def test_uneven_sampling():
    time, base = record(rectangle())
    keep = np.ones(time.size, bool)
    keep[1::3] = False
    keep[-1] = True
    assert baseline_shift(time[keep], base[keep], START, PERIOD) == pytest.approx(4.0e-3, rel=0.02)


def garbled():
    time, base = record(rectangle())
    cases = {}
    cases["truncated"] = (time[time <= START + 3.5 * PERIOD], base[time <= START + 3.5 * PERIOD], START)
    repeated = time.copy()
    repeated[1000] = repeated[999]
    cases["repeated time"] = (repeated, base, START)
    reversed_pair = time.copy()
    reversed_pair[[1000, 1001]] = reversed_pair[[1001, 1000]]
    cases["time backwards"] = (reversed_pair, base, START)
    for name, bad in (("nan", np.nan), ("inf", np.inf)):
        spoiled = base.copy()
        spoiled[-50] = bad
        cases[name] = (time, spoiled, START)
    spoiled = time.copy()
    spoiled[20] = np.nan
    cases["nan in time"] = (spoiled, base, START)
    cases["lengths"] = (time, base[:-1], START)
    cases["no undisturbed stretch"] = (time, base, START - 4.5e-6)
    cases["train after record"] = (time, base, time[-1] + PERIOD)
    cases["empty"] = (time[:0], base[:0], START)
    cases["two-dimensional"] = (time.reshape(1, -1), base.reshape(1, -1), START)
    return cases


@pytest.mark.parametrize("name", sorted(garbled()))
def test_garbled_record_fails(name):
    time, base, start = garbled()[name]
    with pytest.raises(ValueError):
        baseline_shift(time, base, start, PERIOD)


@pytest.mark.parametrize("period", [0.0, -PERIOD, np.nan, np.inf])
def test_bad_period_fails(period):
    time, base = record(rectangle())
    with pytest.raises(ValueError):
        baseline_shift(time, base, START, period)
