import numpy as np
import pytest

from scripts.offset_parts import breakdown

DEVICES = {"xdut.xm1s.msky130_fd_pr__nfet_01v8_lvt": 1.0, "xthr.xmp1.msky130_fd_pr__pfet_01v8": -0.5}


def write_nominal(folder, slopes=DEVICES):
    lines = ["trip_mv = 50.0"] + [f"slope @m.{path}[delvto] {slope}" for path, slope in slopes.items()]
    path = folder / "nominal.log"
    path.write_text("\n".join(lines) + "\n")
    return path


def write_samples(folder, shifts, trips):
    paths = []
    for n, (shift, trip) in enumerate(zip(shifts, trips)):
        lines = [f"trip_mv = {trip}"] + [f"delvto @m.{path} {value}".replace(path, path + "[delvto]")
                                         for path, value in zip(DEVICES, shift)]
        path = folder / f"sample_{n}.log"
        path.write_text("\n".join(lines) + "\n")
        paths.append(path)
    return paths


def test_shares_are_slope_times_spread_largest_first(tmp_path):
    first = np.array([1e-3, -1e-3, 2e-3, -2e-3])
    second = np.array([6e-3, -6e-3, 0.0, 0.0])
    trips = 50 + 1e3 * (1.0 * first - 0.5 * second)
    samples = write_samples(tmp_path, list(zip(first, second)), trips)
    rows, total, measured = breakdown(write_nominal(tmp_path), samples)
    assert [row[0] for row in rows] == ["XMP1", "XM1S"]
    assert rows[0][3] == pytest.approx(0.5 * np.std(second, ddof=1) * 1e3)
    assert rows[1][3] == pytest.approx(np.std(first, ddof=1) * 1e3)
    assert total == pytest.approx(np.hypot(rows[0][3], rows[1][3]))
    assert measured == pytest.approx(np.std(trips, ddof=1))


def test_a_device_missing_from_a_sample_fails(tmp_path):
    samples = write_samples(tmp_path, [(1e-3, 0.0), (0.0, 1e-3), (2e-3, 1e-3)], [50, 51, 49])
    samples[1].write_text("trip_mv = 51\ndelvto @m.xdut.xm1s.msky130_fd_pr__nfet_01v8_lvt[delvto] 0.0\n")
    with pytest.raises(ValueError):
        breakdown(write_nominal(tmp_path), samples)


def test_a_log_without_slopes_or_with_two_trips_fails(tmp_path):
    samples = write_samples(tmp_path, [(1e-3, 0.0), (0.0, 1e-3), (2e-3, 1e-3)], [50, 51, 49])
    with pytest.raises(ValueError):
        breakdown(write_nominal(tmp_path, {}), samples)
    samples[0].write_text(samples[0].read_text() + "trip_mv = 52\n")
    with pytest.raises(ValueError):
        breakdown(write_nominal(tmp_path), samples)
