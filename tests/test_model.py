import numpy as np
import pytest

from stab.model import combine_base, delay_curve, filter_parameters, printed, threshold_error, threshold_parameters

R_T = 200e3
UNIT = 10e-9
I_MAIN = 250e-9


def write_blocks(folder, delays=None, codes=(0, 1, 2, 4, -1, -2, -4)):
    lines = ["code i_thr i_sig v_thr v_sig"]
    for code in codes:
        up = UNIT * code if code > 0 else 0.0
        down = -UNIT * code if code < 0 else 0.0
        lines.append(f"{code} {I_MAIN + up:.6e} {down:.6e} {(I_MAIN + up) * R_T:.6e} {down * R_T:.6e}")
    (folder / "currents.txt").write_text("\n".join(lines) + "\n")
    overdrives = np.array([2, 5, 10, 20, 50, 100.0])
    if delays is None:
        delays = delay_curve(overdrives, 23.0, 90.0, 200.0)
    (folder / "delays.txt").write_text("overdrive_mv delay_ns\n" + "".join(
        f"{o:g} {d:.6f}\n" for o, d in zip(overdrives, delays)))
    time = np.linspace(0, 30e-6, 301)
    current = np.where(time < 1e-6, 0.0, np.where(time < 4e-6, 0.5 * I_MAIN, I_MAIN))
    (folder / "wake").write_text(" time i_main\n" + "".join(f"{t:.6e} {i:.6e}\n" for t, i in zip(time, current)))
    return "trip_dc = 5.06e-02\nc_base_core = 4.0e-14\n"


def test_threshold_parameters_give_back_the_block_values(tmp_path):
    params, _ = threshold_parameters(tmp_path, write_blocks(tmp_path))
    assert params["i_main"] == pytest.approx(I_MAIN)
    assert params["r_t"] == pytest.approx(R_T)
    assert params["r_s"] == pytest.approx(R_T)
    assert [params[f"i_pos[{bit}]"] for bit in range(3)] == pytest.approx([UNIT, 2 * UNIT, 4 * UNIT])
    assert [params[f"i_neg[{bit}]"] for bit in range(3)] == pytest.approx([UNIT, 2 * UNIT, 4 * UNIT])
    assert params["v_offset"] == pytest.approx(0.6e-3)
    assert params["t_delay"] == pytest.approx(90e-9, rel=1e-3)
    assert params["tau"] == pytest.approx(200e-9, rel=1e-3)
    assert params["clamp"] == pytest.approx(23e-3, rel=1e-3)
    assert params["t_wake"] == pytest.approx(2.9e-6)


def test_missing_code_fails(tmp_path):
    log = write_blocks(tmp_path, codes=(0, 1, 2, 4, -1, -2))
    with pytest.raises(ValueError, match="codes"):
        threshold_parameters(tmp_path, log)


def test_reused_delay_fails(tmp_path):
    log = write_blocks(tmp_path, delays=[600, 430, 330, 330, 170, 130])
    with pytest.raises(ValueError, match="fall"):
        threshold_parameters(tmp_path, log)


def test_failed_delay_measure_fails(tmp_path):
    log = write_blocks(tmp_path, delays=[600, 430, 330, 250, 170, -4010])
    with pytest.raises(ValueError, match="fall"):
        threshold_parameters(tmp_path, log)


def test_printed_value_must_be_there_and_a_number():
    assert printed("c_x = 3.0e-14\n", "c_x") == 3.0e-14
    with pytest.raises(ValueError):
        printed("c_y = 3.0e-14\n", "c_x")
    with pytest.raises(ValueError):
        printed("c_x = failed\n", "c_x")


@pytest.mark.parametrize("sign", [1, -1])
def test_threshold_error_takes_the_largest_magnitude_with_its_sign(sign):
    transistor = {code: 50.0 + 2.0 * code for code in range(-7, 8)}
    model = dict(transistor)
    model[3] += 0.2 * sign
    model[-5] -= 0.7 * sign
    assert threshold_error(model, transistor) == pytest.approx((0.7, -0.7 * sign))


def test_threshold_error_needs_every_code():
    transistor = {code: 50.0 + 2.0 * code for code in range(-7, 8)}
    model = {code: value for code, value in transistor.items() if code != 7}
    with pytest.raises(ValueError, match="model"):
        threshold_error(model, transistor)


LOOP_LOG = {"c_x": 5.8e-14, "c_base_filter": 5.32e-12, "r_fs": 3.8e3, "pedestal_base": -1.1e-4, "pedestal_x": -1.2e-2,
            "x_gate_share": 0.456, "gate_x_share": 0.400, "h_x_share": 0.313, "tau_loop": 8.37e-7,
            "tau_follow": 1.19e-6, "gate_gain": 24.05,
            "x_coupling": 4.4e-3, "gate_coupling": 0.153, "base_coupling_filter": 1.31e-3}


def write_filter(folder, figures=LOOP_LOG):
    for level in ("0.2", "0.35", "0.5"):
        sweep = float(level) + np.linspace(-0.2, 0.2, 81)
        current = 3e-10 * (1 - np.exp(-(sweep - float(level)) / 0.026))
        (folder / f"device_{level}").write_text(" v-sweep device_v device_i\n" + "".join(
            f"{s:.7e} {s - float(level):.7e} {i:.7e}\n" for s, i in zip(sweep, current)))
    return "".join(f"{name} = {value:.7e}\n" for name, value in figures.items())


def test_filter_parameters_give_back_the_loop_figures(tmp_path):
    params = filter_parameters(tmp_path, write_filter(tmp_path))
    for name, value in LOOP_LOG.items():
        assert params[name] == pytest.approx(value)
    assert params["device_i[81]"] == pytest.approx(3e-10 * (1 - np.exp(0.2 / 0.026)))


@pytest.mark.parametrize("name", ["tau_loop", "tau_follow", "gate_gain", "h_x_share", "base_coupling_filter"])
def test_missing_loop_figure_fails(tmp_path, name):
    figures = {key: value for key, value in LOOP_LOG.items() if key != name}
    with pytest.raises(ValueError, match=name):
        filter_parameters(tmp_path, write_filter(tmp_path, figures))


@pytest.mark.parametrize("name, value", [("tau_loop", -8e-7), ("tau_follow", 0.0), ("gate_gain", 0.0),
                                         ("x_gate_share", 1.2), ("h_x_share", -0.1), ("gate_x_share", float("nan")),
                                         ("gate_coupling", 1.5)])
def test_garbled_loop_figure_fails(tmp_path, name, value):
    with pytest.raises(ValueError, match=name):
        filter_parameters(tmp_path, write_filter(tmp_path, {**LOOP_LOG, name: value}))


def test_unparsed_loop_figure_fails(tmp_path):
    log = write_filter(tmp_path).replace("tau_loop = 8.3700000e-07", "tau_loop = failed")
    with pytest.raises(ValueError):
        filter_parameters(tmp_path, log)


def test_base_coupling_is_shared_with_the_core_load():
    params = {"c_base_filter": 5.0e-12, "c_base_core": 5.0e-12, "base_coupling_filter": 2e-3}
    combine_base(params)
    assert params == pytest.approx({"c_base": 10e-12, "base_coupling": 1e-3})
