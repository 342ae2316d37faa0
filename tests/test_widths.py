import re

import numpy as np
import pytest

from stab import widths
from stab.model import run_model

SHIFT_LOG = """shift_mv = {shift}
linear_mv = {linear}
drift_mv = -0.0003
"""


def write_runs(folder, skip=None, garble=None):
    for period in widths.PERIODS_US:
        for width in widths.WIDTHS_US:
            if (period, width) == skip:
                continue
            case = folder / widths.case_name(period, width)
            case.mkdir(parents=True)
            linear = widths.HEIGHT * width / period * 1e3
            text = SHIFT_LOG.format(shift=0.3 * linear, linear=linear)
            if (period, width) == garble:
                text = text.replace(f"shift_mv = {0.3 * linear}", "shift_mv = nan")
            (case / "run.log").write_text("ngspice output\n" + text)


def test_transistor_shift_reads_the_bench(tmp_path):
    write_runs(tmp_path)
    assert widths.transistor_shift(tmp_path, 10, 0.3) == pytest.approx(0.9)
    assert widths.transistor_shift(tmp_path, 100, 2) == pytest.approx(0.6)


def test_missing_run_fails(tmp_path):
    write_runs(tmp_path, skip=(10, 0.1))
    with pytest.raises(FileNotFoundError):
        widths.transistor_shift(tmp_path, 10, 0.1)


def test_garbled_run_fails(tmp_path):
    write_runs(tmp_path, garble=(100, 1))
    with pytest.raises(ValueError, match="shift"):
        widths.transistor_shift(tmp_path, 100, 1)


def test_run_of_other_hits_fails(tmp_path):
    write_runs(tmp_path)
    log = tmp_path / widths.case_name(10, 2) / "run.log"
    log.write_text(log.read_text().replace("linear_mv = 20.0", "linear_mv = 1.0"))
    with pytest.raises(ValueError, match="linear"):
        widths.transistor_shift(tmp_path, 10, 2)


def test_run_without_shift_fails(tmp_path):
    write_runs(tmp_path)
    log = tmp_path / widths.case_name(10, 1) / "run.log"
    log.write_text("linear_mv = 10.0\n")
    with pytest.raises(ValueError, match="shift_mv"):
        widths.transistor_shift(tmp_path, 10, 1)


def test_render_gives_the_ratio():
    text = widths.render([{"rate_khz": 10.0, "width_us": 2, "linear_mv": 2.0, "transistor_mv": 0.6,
                           "model_mv": 0.66, "ratio": 1.1}])
    assert text.splitlines()[1].split() == ["10", "2", "2", "0.6", "0.66", "1.100"]


# the model's parameter file: a complete one runs, a missing, unknown or repeated name stops the run

def parameters():
    params = {"c_x": 5.8e-14, "c_base": 5.36e-12, "r_fs": 3.8e3, "pedestal_base": -1.1e-4, "pedestal_x": -1.2e-2,
              "x_gate_share": 0.456, "gate_x_share": 0.400, "h_x_share": 0.313, "tau_loop": 8.4e-7,
              "tau_follow": 1.19e-6, "gate_gain": 24.0,
              "x_coupling": 4.4e-3, "gate_coupling": 0.153, "base_coupling": 1.3e-3, "i_main": 2.5e-7,
              "r_t": 2e5, "r_s": 2e5, "v_offset": 5e-4, "t_delay": 1e-7, "tau": 2e-7, "clamp": 2.4e-2,
              "noise_rms": 2e-4, "t_wake": 2e-6}
    for bit in range(3):
        params[f"i_pos[{bit}]"] = params[f"i_neg[{bit}]"] = (1 << bit) * 1e-8
    for level in range(3):
        params[f"device_level[{level}]"] = 0.2 + 0.15 * level
    for k, volts in enumerate(np.linspace(-0.2, 0.2, 81)):
        params[f"device_v[{k}]"] = volts
        for level in range(3):
            params[f"device_i[{level * 81 + k}]"] = 3e-10 * (1 - np.exp(-volts / 0.026))
    return params


def run_with(folder, params, extra=""):
    path = folder / "params.txt"
    path.write_text("".join(f"{name} {value:.9e}\n" for name, value in params.items()) + extra)
    return run_model(folder, "shift_run", [f"+params={path}", "+quiet", "+out=base.txt", "+stop=6.5e-3"], "model")


def test_complete_parameter_file_runs(tmp_path):
    run_with(tmp_path, parameters())
    base = np.loadtxt(tmp_path / "base.txt")
    assert base.shape[0] > 6000 and np.all(np.isfinite(base))


@pytest.mark.parametrize("name", ["tau_loop", "tau_follow", "gate_coupling", "device_i[100]"])
def test_missing_parameter_stops_the_model(tmp_path, name):
    params = parameters()
    del params[name]
    with pytest.raises(RuntimeError, match=re.escape("no " + name)):
        run_with(tmp_path, params)


def test_unknown_parameter_stops_the_model(tmp_path):
    with pytest.raises(RuntimeError, match="unknown parameter loop_gain"):
        run_with(tmp_path, parameters(), "loop_gain 1.0\n")


def test_repeated_parameter_stops_the_model(tmp_path):
    with pytest.raises(RuntimeError, match="twice"):
        run_with(tmp_path, parameters(), "tau_loop 1e-6\n")
