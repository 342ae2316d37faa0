import numpy as np
import pytest

from stab.records import LEVEL, SHAPING, classify, excursions, groups

THRESHOLD = 0.05


def tally(heights, hits, gap=50e-6, base=LEVEL):
    starts = 1e-3 + gap * np.arange(len(heights))
    count = len(heights)
    found, _ = classify(starts, heights, np.full(count, base), np.full(count, THRESHOLD), hits)
    return found


def at(pulse, delay=1e-6, gap=50e-6):
    return 1e-3 + gap * pulse + delay


def test_overdrive_known_answer():
    starts = np.array([1e-3])
    expected, overdrive = excursions(starts, np.array([0.08]), 0, 1, LEVEL, THRESHOLD)
    assert expected == 1
    assert overdrive == pytest.approx(0.030, abs=0.1e-3)
    _, lower = excursions(starts, np.array([0.08]), 0, 1, LEVEL + 0.02, THRESHOLD)
    assert lower == pytest.approx(0.010, abs=0.1e-3)


def test_clean_train_counts_nothing():
    found = tally([0.08, 0.02, 0.1], [at(0), at(2)])
    assert (found["missed"], found["false"], found["double"], found["stray"]) == (0, 0, 0, 0)
    assert found["errors"] == 0


def test_missed_false_and_double_are_apart():
    found = tally([0.08, 0.02, 0.1, 0.09], [at(1), at(2), at(2, 2e-6), at(3)])
    assert (found["missed"], found["false"], found["double"]) == (1, 1, 1)
    assert found["errors"] == 3


def test_hit_before_its_pulse_is_stray():
    found = tally([0.08], [at(0, -0.2e-6)])
    assert (found["missed"], found["stray"], found["false"]) == (1, 1, 1)


def test_raised_base_lowers_the_overdrive():
    # 80 mV on a BASE 40 mV above the level is 10 mV under the threshold, so its HIT is false
    found = tally([0.08], [at(0)], base=LEVEL + 0.04)
    assert (found["missed"], found["false"]) == (0, 1)
    found = tally([0.08], [], base=LEVEL - 0.04)
    assert found["missed"] == 1


def test_marginal_pulses_are_counted_apart():
    found = tally([0.051, 0.049], [])
    assert (found["marginal"], found["marginal_errors"], found["errors"]) == (2, 1, 0)


def test_piled_up_pulses():
    starts = np.array([1e-3, 1e-3 + 4e-6])
    assert groups(starts) == [(0, 2)]
    expected, _ = excursions(starts, np.array([0.1, 0.1]), 0, 2, LEVEL, THRESHOLD)
    assert expected == 2
    found = tally([0.1, 0.1], [at(0)], gap=4e-6)
    assert (found["piled"], found["merged"], found["missed"], found["errors"]) == (1, 1, 0, 0)


def test_groups_split_at_the_gap():
    starts = 1e-3 + np.array([0, 2, 20, 60]) * SHAPING
    assert groups(starts) == [(0, 2), (2, 3), (3, 4)]


@pytest.mark.parametrize("case", ["lengths", "order", "nan", "empty", "hits backwards"])
def test_garbled_train_fails(case):
    starts, heights = np.array([1e-3, 1.05e-3]), np.array([0.08, 0.02])
    base, threshold, hits = np.full(2, LEVEL), np.full(2, THRESHOLD), np.array([at(0)])
    if case == "lengths":
        heights = heights[:1]
    elif case == "order":
        starts = starts[::-1]
    elif case == "nan":
        base[1] = np.nan
    elif case == "empty":
        starts = heights = base = threshold = np.array([])
    else:
        hits = np.array([at(1), at(0)])
    with pytest.raises(ValueError):
        classify(starts, heights, base, threshold, hits)
