import numpy as np
import pytest

from stab.chain import count_errors, crossings, figures, final_threshold, opening_time, settle_time, wake_time
from stab.waves import deck_parameters, read_table

US = 1e-6
VDD = 1.8


def record(pedestal=0.0, settle_tau=1 * US, ready_at=25.5 * US, pulses=()):
    time = np.arange(0, 120 * US, 20e-9)
    vin = np.full(time.size, 0.3)
    for start, height in pulses:
        x = np.clip((time - start) / (0.8 * US), 0, None)
        vin += height * x * np.exp(1 - x)
    base = 0.3 + pedestal + np.zeros(time.size)
    threshold = 0.010 + 0.020 * np.exp(-np.clip(time - 10 * US, 0, None) / settle_tau)
    sig = 1.0 + vin
    thr = 1.0 + base + threshold
    ready = np.where(time >= ready_at, VDD, 0.0)
    return time, thr, sig, base, vin, ready


def wake_us(**kwargs):
    time, thr, sig, base, vin, ready = record(**kwargs)
    final = final_threshold(time, thr, sig, base, vin, 112 * US, 119 * US)
    return wake_time(time, thr, sig, ready, VDD, 10 * US, 40 * US, final) / US


def test_crossings_known_times_and_direction():
    time = np.linspace(0, 10, 11)
    signal = np.array([0, 0, 1, 1, 0, 0, 1, 1, 1, 0, 0.0])
    assert crossings(time, signal, 0.5) == pytest.approx([1.5, 5.5])
    assert crossings(time, signal, 0.5, rising=False) == pytest.approx([3.5, 8.5])


def test_wake_is_ready_when_threshold_settles_first():
    assert wake_us(settle_tau=1 * US) == pytest.approx(15.5, abs=0.05)


def test_wake_is_settling_when_ready_comes_first():
    # 20 mV decaying with 3 us falls under 1 mV after 3 ln 20 = 8.99 us
    assert wake_us(settle_tau=3 * US, ready_at=12 * US) == pytest.approx(3 * np.log(20), abs=0.05)


def test_slower_settling_wins_over_ready_in_either_order():
    late_settle = wake_us(settle_tau=2 * US, ready_at=11 * US)
    late_ready = wake_us(settle_tau=0.2 * US, ready_at=18 * US)
    assert late_settle == pytest.approx(2 * np.log(20), abs=0.05)
    assert late_ready == pytest.approx(8.0, abs=0.05)


def test_constant_pedestal_on_base_reads_past_20_us():
    assert wake_us(pedestal=2e-3) == pytest.approx(30.0, abs=1e-6)


def test_pulses_after_the_first_pulse_do_not_move_the_wake_time():
    quiet = wake_us()
    busy = wake_us(pulses=[(40 * US, 0.2), (60 * US, 0.2), (80 * US, 0.2)])
    assert busy == pytest.approx(quiet, abs=1e-9)


def test_pedestal_removed_from_final_value():
    time, thr, sig, base, vin, ready = record(pedestal=5e-3)
    assert final_threshold(time, thr, sig, base, vin, 112 * US, 119 * US) == pytest.approx(0.010, abs=1e-6)


def test_missing_ready_gives_first_pulse_time():
    assert wake_us(ready_at=200 * US) == pytest.approx(30.0, abs=1e-6)


def test_record_that_misses_the_first_pulse_fails():
    time, thr, sig, base, vin, ready = record()
    with pytest.raises(ValueError):
        wake_time(time[:1000], thr[:1000], sig[:1000], ready[:1000], VDD, 10 * US, 40 * US, 0.01)


def hits(edges, width=1 * US):
    time = np.arange(0, 120 * US, 10e-9)
    hit = np.zeros(time.size)
    for start in edges:
        hit[(time >= start) & (time < start + width)] = VDD
    return time, hit


WINDOWS = [(40 * US, 48 * US, 0), (55 * US, 63 * US, 1), (70 * US, 78 * US, 1), (90 * US, 98 * US, 1)]


@pytest.mark.parametrize("edges, errors", [
    ([56 * US, 71 * US, 91 * US], 0),
    ([56 * US, 91 * US], 1),
    ([41 * US, 56 * US, 71 * US, 91 * US], 1),
    ([56 * US, 71 * US, 73 * US, 91 * US], 1),
    ([30 * US, 56 * US, 71 * US, 91 * US, 100 * US], 2),
    ([], 3),
])
def test_error_count_known_answers(edges, errors):
    time, hit = hits(edges)
    assert count_errors(time, hit, VDD, WINDOWS, 10 * US) == errors


def test_output_stuck_high_misses_every_pulse():
    time = np.arange(0, 120 * US, 10e-9)
    hit = np.where(time > 20 * US, VDD, 0.0)
    assert count_errors(time, hit, VDD, WINDOWS, 10 * US) == 4


def test_hits_before_release_are_not_counted():
    time, hit = hits([5 * US, 56 * US, 71 * US, 91 * US])
    assert count_errors(time, hit, VDD, WINDOWS, 10 * US) == 0


def write_chain(folder, rows, header=None):
    names = header or ("time v(xdut.xana.t_thr) v(xdut.xana.t_sig) v(xdut.xana.base) v(in) v(ready) v(hit)"
                       " v(xdut.xana.s_thr) i(viref) v(xdut.fs)")
    table = folder / "chain.dat"
    table.write_text(names + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    deck = folder / "run.sp"
    deck.write_text("* chain\n.param vddd=1.8\n.param t_release=10u t_first=40u t_below=40u t_above=55u t_far=70u\n"
                    ".param t_after=90u t_window=8u t_final=112u t_stop=119u\n.param vddd=1.8\n")
    return table, deck


def supply_side(time, main_tau=1 * US, iref_tau=0.5 * US, open_at=23.8 * US):
    """Drop across R_T, IREF at the pin and FS for a release at 10 us: 10 mV and 50 nA, each rising from zero."""
    awake = np.clip(time - 10 * US, 0, None)
    drop = np.where(time >= 10 * US, 0.010 * (1 - np.exp(-awake / main_tau)), 0.0)
    iref = np.where(time >= 10 * US, 50e-9 * (1 - np.exp(-awake / iref_tau)), 0.0)
    fs = np.where((time >= 11 * US) & (time < open_at), VDD, 0.0)
    return drop, iref, fs


def chain_rows(main_tau=1 * US, iref_tau=0.5 * US, open_at=23.8 * US):
    time, thr, sig, base, vin, ready = record()
    _, hit = hits([56 * US, 71 * US, 91 * US], width=1 * US)
    hit = np.interp(time, np.arange(0, 120 * US, 10e-9), hit)
    drop, iref, fs = supply_side(time, main_tau, iref_tau, open_at)
    return np.column_stack([time, thr, sig, base, vin, ready, hit, thr - drop, iref, fs])


def test_figures_from_files(tmp_path):
    table, deck = write_chain(tmp_path, chain_rows())
    found = figures(table, deck)
    assert found["wake_us"] == pytest.approx(15.5, abs=0.05)
    assert found["errors"] == 0
    assert found["final_mv"] == pytest.approx(10.0, abs=1e-3)
    # 1 us and 0.5 us time constants reach 0.5 % after ln 200 of them
    assert found["main_settle_us"] == pytest.approx(np.log(200), abs=0.05)
    assert found["iref_settle_us"] == pytest.approx(0.5 * np.log(200), abs=0.05)
    assert found["fs_open_us"] == pytest.approx(13.8, abs=0.02)
    assert found["settle_margin_us"] == pytest.approx(13.8 - np.log(200), abs=0.05)


def test_slower_of_main_and_iref_sets_the_margin_in_either_order(tmp_path):
    slow_main = figures(*write_chain(tmp_path, chain_rows(main_tau=2 * US, iref_tau=0.5 * US)))
    slow_iref = figures(*write_chain(tmp_path, chain_rows(main_tau=0.5 * US, iref_tau=2 * US)))
    assert slow_main["settle_margin_us"] == pytest.approx(13.8 - 2 * np.log(200), abs=0.05)
    assert slow_iref["settle_margin_us"] == pytest.approx(13.8 - 2 * np.log(200), abs=0.05)
    assert slow_iref["iref_settle_us"] == pytest.approx(2 * np.log(200), abs=0.05)
    assert slow_iref["main_settle_us"] == pytest.approx(0.5 * np.log(200), abs=0.05)


def test_missing_node_fails(tmp_path):
    time, thr, sig, base, vin, ready = record()
    table, deck = write_chain(tmp_path, np.column_stack([time, thr, sig, base, vin, ready]),
                              header="time v(xdut.xana.t_thr) v(xdut.xana.t_sig) v(xdut.xana.base) v(in) v(ready)")
    with pytest.raises(ValueError):
        figures(table, deck)


def test_settle_time_known_answers():
    time = np.arange(0, 40 * US, 10e-9)
    rise = np.where(time >= 10 * US, 1 - np.exp(-np.clip(time - 10 * US, 0, None) / (2 * US)), 0.0)
    assert settle_time(time, rise, 10 * US, 35 * US, 1.0, 0.005) == pytest.approx(2 * np.log(200) * US, abs=20e-9)
    assert settle_time(time, rise, 10 * US, 35 * US, 1.0, 0.01) == pytest.approx(2 * np.log(100) * US, abs=20e-9)
    # a source that overshoots by 2 % and returns counts until it is back inside
    bump = 1 + 0.02 * ((time > 20 * US) & (time < 25 * US))
    assert settle_time(time, bump, 10 * US, 35 * US, 1.0, 0.005) == pytest.approx(15 * US, abs=20e-9)


def test_settle_time_still_moving_at_the_end_is_none():
    time = np.arange(0, 40 * US, 10e-9)
    ramp = time / (40 * US)
    assert settle_time(time, ramp, 10 * US, 30 * US, 1.0, 0.005) is None


def test_current_unsettled_when_fs_opens_gives_the_first_pulse(tmp_path):
    # 4 us falls short of 0.5 % by 13.8 us after release (needs 4 ln 200 = 21.2 us)
    found = figures(*write_chain(tmp_path, chain_rows(main_tau=4 * US)))
    assert found["main_settle_us"] == pytest.approx(30.0)
    assert found["settle_margin_us"] == pytest.approx(13.8 - 30.0, abs=0.02)


def test_kick_after_fs_opens_is_not_counted(tmp_path):
    rows = chain_rows()
    kicked = (rows[:, 0] > 23.9 * US) & (rows[:, 0] < 25 * US)
    rows[kicked, 8] *= 1.02
    rows[kicked, 7] -= 0.001
    found = figures(*write_chain(tmp_path, rows))
    assert found["iref_settle_us"] == pytest.approx(0.5 * np.log(200), abs=0.05)
    assert found["main_settle_us"] == pytest.approx(np.log(200), abs=0.05)


def test_kick_on_the_edge_of_fs_is_not_counted(tmp_path):
    rows = chain_rows()
    kicked = (rows[:, 0] > 23.75 * US) & (rows[:, 0] < 25 * US)
    rows[kicked, 8] *= 1.02
    found = figures(*write_chain(tmp_path, rows))
    assert found["iref_settle_us"] == pytest.approx(0.5 * np.log(200), abs=0.05)


def test_kick_before_fs_opens_is_counted(tmp_path):
    rows = chain_rows()
    kicked = (rows[:, 0] > 20 * US) & (rows[:, 0] < 21 * US)
    rows[kicked, 8] *= 1.02
    found = figures(*write_chain(tmp_path, rows))
    assert found["iref_settle_us"] == pytest.approx(11.0, abs=0.02)


def test_settle_time_refuses_a_window_outside_the_record():
    time = np.arange(0, 20 * US, 10e-9)
    with pytest.raises(ValueError):
        settle_time(time, np.ones(time.size), 10 * US, 40 * US, 1.0, 0.005)
    with pytest.raises(ValueError):
        settle_time(time, np.zeros(time.size), 5 * US, 15 * US, 0.0, 0.005)


def test_fs_opening_is_the_falling_edge_after_release():
    time = np.arange(0, 40 * US, 10e-9)
    fs = np.where((time >= 11 * US) & (time < 24 * US), VDD, 0.0)
    assert opening_time(time, fs, VDD, 10 * US, 35 * US) == pytest.approx(14 * US, abs=10e-9)
    with pytest.raises(ValueError):
        opening_time(time, np.zeros(time.size), VDD, 10 * US, 35 * US)


def test_garbled_table_fails():
    with pytest.raises(ValueError):
        read_table("tests/cases/garbled_chain.dat", ["v(in)"])


def test_short_record_fails(tmp_path):
    rows = chain_rows()[: chain_rows().shape[0] // 2]
    table, deck = write_chain(tmp_path, rows)
    with pytest.raises(ValueError):
        figures(table, deck)


def test_deck_parameters_last_definition_wins(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(".param vddd=1.8 t_first=40u\n.param a={vddd*2}\n.param vddd=1.62\n")
    assert deck_parameters(deck, ["vddd", "t_first"]) == {"vddd": pytest.approx(1.62), "t_first": pytest.approx(40e-6)}
    with pytest.raises(ValueError):
        deck_parameters(deck, ["t_stop"])
