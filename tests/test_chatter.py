import numpy as np
import pytest

from stab.chatter import edges_per_pulse, figures
from stab.waves import read_table

US = 1e-6
VDD = 1.8
STARTS = 30 * US + 10 * US * np.arange(20)


def comparator(highs, step=10e-9, stop=240 * US):
    """CMP high over each (start, stop) interval, with 20 ns edges."""
    time = np.arange(0, stop, step)
    cmp = np.zeros(time.size)
    for rise, fall in highs:
        cmp = np.maximum(cmp, np.clip(np.minimum(time - rise, fall - time) / (20e-9), 0, 1) * VDD)
    return time, cmp


def test_one_edge_a_pulse_counts_no_double():
    time, cmp = comparator([(start + 1 * US, start + 1.6 * US) for start in STARTS[::2]])
    counts, stray = edges_per_pulse(time, cmp, VDD, STARTS, 5 * US)
    assert counts == [1, 0] * 10
    assert stray == 0


def test_double_edge_counts_two():
    chatter = [(STARTS[3] + 1.0 * US, STARTS[3] + 1.2 * US), (STARTS[3] + 1.3 * US, STARTS[3] + 1.5 * US)]
    time, cmp = comparator([(STARTS[0] + 1 * US, STARTS[0] + 1.6 * US)] + chatter)
    counts, _ = edges_per_pulse(time, cmp, VDD, STARTS, 5 * US)
    assert counts[3] == 2
    assert counts[0] == 1
    assert sum(counts) == 3


def test_edge_outside_every_window_is_stray():
    time, cmp = comparator([(STARTS[2] + 7 * US, STARTS[2] + 7.5 * US)])
    counts, stray = edges_per_pulse(time, cmp, VDD, STARTS, 5 * US)
    assert sum(counts) == 0
    assert stray == 1


def write_record(folder, time, cmp, header="time v(cmp)", pulses=20):
    table = folder / "chatter.dat"
    table.write_text(header + "\n" + "\n".join(f"{t:.9e} {v:.6e}" for t, v in zip(time, cmp)) + "\n")
    deck = folder / "run.sp"
    deck.write_text(f"* chatter\n.param vdd=1.8\n.param t_first=30u spacing=10u window=5u pulses={pulses}\n")
    return table, deck


def test_figures_from_files(tmp_path):
    chatter = [(STARTS[5] + 1.0 * US, STARTS[5] + 1.2 * US), (STARTS[5] + 1.3 * US, STARTS[5] + 1.5 * US),
               (STARTS[5] + 1.6 * US, STARTS[5] + 1.8 * US)]
    highs = [(start + 1 * US, start + 1.6 * US) for start in STARTS[10:]] + chatter
    found = figures(*write_record(tmp_path, *comparator(highs)))
    assert found == {"pulses": 20, "tripped": 11, "double_edges": 1, "most_edges": 3, "stray_edges": 0}


def test_record_that_stops_inside_the_last_window_fails(tmp_path):
    time, cmp = comparator([], stop=220 * US)
    with pytest.raises(ValueError):
        figures(*write_record(tmp_path, time, cmp))


def test_record_without_the_comparator_fails(tmp_path):
    time, cmp = comparator([])
    with pytest.raises(ValueError):
        figures(*write_record(tmp_path, time, cmp, header="time v(hit)"))


def test_deck_without_pulses_fails(tmp_path):
    time, cmp = comparator([])
    with pytest.raises(ValueError):
        figures(*write_record(tmp_path, time, cmp, pulses=0))


def test_garbled_table_fails():
    with pytest.raises(ValueError):
        read_table("tests/cases/garbled_chain.dat", ["v(cmp)"])


def test_missing_record_fails(tmp_path):
    _, deck = write_record(tmp_path, *comparator([]))
    with pytest.raises(OSError):
        figures(tmp_path / "absent.dat", deck)
