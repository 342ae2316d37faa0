import pytest

from stab.trips import level_figures, runs, trim_figures


def meas_log(rows):
    lines = ["Doing analysis at TEMP = 27.000000"]
    for row in rows:
        lines += [f"{name:<20}=  {value:.6e}" for name, value in row.items()]
    return "\n".join(lines) + "\n"


def trim_log(trips):
    return meas_log([{"rest_mv": 0.0, "cross_mv": trips[code], "trip_mv": trips[code], "code": code} for code in sorted(trips)])


def linear_trim(step=2.0, base=50.0):
    return {code: base + step * code for code in range(-7, 8)}


def test_trim_known_answer():
    figures = trim_figures(trim_log(linear_trim()))
    assert figures["step_ratio"] == pytest.approx(1.0)
    assert figures["range_pos_mv"] == pytest.approx(14.0)
    assert figures["range_neg_mv"] == pytest.approx(14.0)
    assert figures["span_mv"] == pytest.approx(28.0)
    assert figures["min_step_mv"] == pytest.approx(2.0)


def test_trim_step_is_against_a_fixed_nominal():
    # every step twice the nominal keeps a self-normalised ratio at 1, and must read 2 here
    assert trim_figures(trim_log(linear_trim(step=4.0)))["step_ratio"] == pytest.approx(2.0)
    short = trim_figures(trim_log(linear_trim(step=1.2)))
    assert short["step_ratio"] == pytest.approx(0.6)
    assert short["range_pos_mv"] == pytest.approx(8.4)


@pytest.mark.parametrize("code", [-3, 4])
def test_trim_largest_step_found_wherever_it_is(code):
    trips = linear_trim()
    for other in range(code, 8):
        trips[other] += 1.0
    assert trim_figures(trim_log(trips))["step_ratio"] == pytest.approx(1.5)


def test_trim_swapped_polarity_reads_negative():
    figures = trim_figures(trim_log(linear_trim(step=-2.0)))
    assert figures["range_pos_mv"] == pytest.approx(-14.0)
    assert figures["min_step_mv"] == pytest.approx(-2.0)


def test_trim_missing_code_fails():
    trips = linear_trim()
    del trips[3]
    with pytest.raises(ValueError):
        trim_figures(trim_log(trips))


def test_failed_measure_fails():
    text = trim_log(linear_trim()) + "trip_mv = failed\n"
    with pytest.raises(ValueError):
        trim_figures(text)


def test_garbled_log_fails():
    with pytest.raises(ValueError):
        trim_figures("trip_mv = 1.0\ncode = 0\ncode = 1\n")
    with pytest.raises(ValueError):
        runs("nothing measured here\n", ["trip_mv"])


def level_log(trips, slow_trip, top=(64.0, 480.0, 350.0)):
    rows = [{"trip_mv": trip, "level_mv": level, "rate_mv_us": 0.5, "code": 0, "head_thr_mv": 500.0, "head_sig_mv": 400.0}
            for level, trip in trips.items()]
    rows.append({"trip_mv": slow_trip, "level_mv": 300.0, "rate_mv_us": 0.25, "code": 0, "head_thr_mv": 500.0, "head_sig_mv": 400.0})
    rows.append({"trip_mv": top[0], "level_mv": 500.0, "rate_mv_us": 0.5, "code": 7, "head_thr_mv": top[1], "head_sig_mv": top[2]})
    return meas_log(rows)


def test_level_known_answer():
    figures = level_figures(level_log({200.0: 50.1, 300.0: 50.4, 400.0: 50.9, 500.0: 51.3}, slow_trip=50.3))
    assert figures["span_mv"] == pytest.approx(1.2)
    assert figures["trip_min_mv"] == pytest.approx(50.1)
    assert figures["trip_max_mv"] == pytest.approx(51.3)
    assert figures["rate_error_mv"] == pytest.approx(0.1)
    assert figures["head_thr_mv"] == pytest.approx(480.0)
    assert figures["head_sig_mv"] == pytest.approx(350.0)


@pytest.mark.parametrize("trips", [{200.0: 52.0, 300.0: 50.0, 400.0: 50.0, 500.0: 50.0},
                                   {200.0: 50.0, 300.0: 50.0, 400.0: 50.0, 500.0: 52.0}])
def test_level_span_either_order(trips):
    assert level_figures(level_log(trips, slow_trip=50.0))["span_mv"] == pytest.approx(2.0)


def test_level_without_slow_ramp_fails():
    rows = [{"trip_mv": 50.0, "level_mv": level, "rate_mv_us": 0.5, "code": 0, "head_thr_mv": 1.0, "head_sig_mv": 1.0}
            for level in (200.0, 300.0)]
    with pytest.raises(ValueError):
        level_figures(meas_log(rows))
