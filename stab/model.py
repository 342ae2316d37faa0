"""The model bench: block runs at the corner, the real-number model built from them, and the transistor trim sweep."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit

from .shift import baseline_shift
from .trips import runs, trim_figures

ROOT = Path(__file__).resolve().parent.parent
LEAF_CELLS = {"stab_bias", "stab_filter", "stab_thr", "stab_core", "stab_seq"}
LEVELS = ("0.2", "0.35", "0.5")
OVERDRIVES_MV = (2, 5, 10, 20, 50, 100)
T_RELEASE = 1e-6
LOOP = ("x_gate_share", "gate_x_share", "h_x_share", "tau_loop", "tau_follow", "gate_gain", "x_coupling",
        "gate_coupling", "base_coupling_filter")
LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def run_deck(bench, folder, header, netlist, name):
    """Write bench as a run deck on the corner's header and netlist, run ngspice, and return the log."""
    bench = Path(bench)
    lines = bench.read_text().splitlines()
    deck = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        match = re.match(r"^\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            path = (bench.parent / match[1]).resolve()
            if path.parent == ROOT / "spice" and path.stem in LEAF_CELLS:
                continue
            line = f".include {path}"
        deck.append(line)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice stopped with {result.returncode} on {name}")
    # ngspice can print an error behind a progress line with no line break, so the whole line is searched
    errors = [line for line in log.splitlines() if re.search(r"error|checkvalid", line, re.IGNORECASE)]
    if errors:
        raise RuntimeError(f"{name}: {errors[0]}")
    return log


def printed(log, name):
    """The value that a deck printed as name = number; a missing or failed one is an error."""
    values = [match[2] for match in map(LINE.match, log.splitlines()) if match and match[1].lower() == name]
    if not values:
        raise ValueError(f"no {name} in the log")
    return float(values[-1])


def table(path, skip=1):
    data = np.loadtxt(path, skiprows=skip, ndmin=2)
    if data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds {data.shape[0]} rows or values that are not finite")
    return data


def delay_curve(overdrive_mv, clamp_mv, t_delay_ns, tau_ns):
    return t_delay_ns + tau_ns * np.log((overdrive_mv + clamp_mv) / overdrive_mv)


def filter_parameters(folder, log):
    params = {}
    for level_index, level in enumerate(LEVELS):
        data = table(folder / f"device_{level}")
        sweep, current = data[:, 0], data[:, 2]
        volts = np.round(sweep - float(level), 6)
        if len(volts) != 81 or abs(volts[0] + 0.2) > 1e-6 or abs(volts[-1] - 0.2) > 1e-6:
            raise ValueError(f"device table at {level} V spans {volts[0]} to {volts[-1]} in {len(volts)} points")
        params[f"device_level[{level_index}]"] = float(level)
        for k, (v, i) in enumerate(zip(volts, current)):
            if level_index == 0:
                params[f"device_v[{k}]"] = v
            params[f"device_i[{level_index * 81 + k}]"] = i
    for name in ("c_x", "c_base_filter", "r_fs", "pedestal_base", "pedestal_x") + LOOP:
        params[name] = printed(log, name)
    checked_loop(params)
    return params


def checked_loop(params):
    """The gate loop's block figures must describe a stable loop of shared capacitance, or the model would run away."""
    for name in ("c_x", "tau_loop", "tau_follow", "gate_gain"):
        if not params[name] > 0:
            raise ValueError(f"{name} = {params[name]} is not positive")
    for name in ("x_gate_share", "gate_x_share", "h_x_share"):
        if not 0 <= params[name] < 1:
            raise ValueError(f"{name} = {params[name]} lies outside 0 to 1")
    for name in ("x_coupling", "gate_coupling", "base_coupling_filter"):
        if not abs(params[name]) < 1:
            raise ValueError(f"{name} = {params[name]} couples more than the edge itself")


def threshold_parameters(folder, log):
    rows = {int(row[0]): row[1:] for row in table(folder / "currents.txt")}
    if sorted(rows) != [-4, -2, -1, 0, 1, 2, 4]:
        raise ValueError(f"currents at codes {sorted(rows)}")
    i_thr0, i_sig0, v_thr0, v_sig0 = rows[0]
    params = {"i_main": i_thr0, "r_t": v_thr0 / i_thr0, "r_s": rows[-4][3] / rows[-4][1]}
    for bit in range(3):
        params[f"i_pos[{bit}]"] = rows[1 << bit][0] - i_thr0
        params[f"i_neg[{bit}]"] = rows[-(1 << bit)][1] - i_sig0
    trip = printed(log, "trip_dc")
    params["v_offset"] = trip - (v_thr0 - v_sig0)

    delays = table(folder / "delays.txt")
    if list(delays[:, 0]) != list(OVERDRIVES_MV):
        raise ValueError(f"delays at {list(delays[:, 0])} mV")
    if np.any(delays[:, 1] <= 0) or np.any(np.diff(delays[:, 1]) >= 0):
        raise ValueError(f"delays {list(delays[:, 1])} ns do not fall with overdrive")
    fitted, _ = curve_fit(delay_curve, delays[:, 0], delays[:, 1], p0=[20, 100, 200],
                          bounds=([0.1, 0, 1], [trip * 1e3, 2000, 5000]))
    params["clamp"], params["t_delay"], params["tau"] = fitted[0] * 1e-3, fitted[1] * 1e-9, fitted[2] * 1e-9
    params["c_base_core"] = printed(log, "c_base_core")

    wake = table(folder / "wake")
    time, current = wake[:, 0], wake[:, 1]
    final = current[-1]
    outside = np.nonzero(np.abs(current - final) > 0.01 * abs(final))[0]
    if len(outside) == 0 or time[outside[-1]] < T_RELEASE:
        raise ValueError("I_MAIN never left its final value after release")
    params["t_wake"] = time[outside[-1]] - T_RELEASE
    return params, delays


def threshold_error(model, transistor):
    """Largest model-minus-transistor trip point over codes -7 to +7, as its magnitude and with its sign."""
    codes = list(range(-7, 8))
    for name, trips in (("model", model), ("transistor", transistor)):
        if sorted(trips) != codes:
            raise ValueError(f"the {name} sweep ran codes {sorted(trips)}")
    errors = [model[code] - transistor[code] for code in codes]
    worst = max(errors, key=abs)
    return abs(worst), worst


def pair_conductance(folder):
    """Small-signal conductance of the pair at rest, from its curve with X free."""
    data = table(folder / "pair.dat")
    volts, current = data[:, 1], data[:, 2]
    near = np.argsort(np.abs(volts))[:3]
    return float(np.polyfit(volts[near], current[near], 1)[0])


def combine_base(params):
    """BASE carries the core's follower gate as well as C_F, so the edge's charge onto BASE is shared over both."""
    filter_only = params.pop("c_base_filter")
    params["c_base"] = filter_only + params.pop("c_base_core")
    params["base_coupling"] = params.pop("base_coupling_filter") * filter_only / params["c_base"]


def write_parameters(path, params):
    order = ["c_x", "c_base", "r_fs", "pedestal_base", "pedestal_x", "x_gate_share", "gate_x_share", "h_x_share",
             "tau_loop", "tau_follow", "gate_gain", "x_coupling", "gate_coupling", "base_coupling", "i_main", "r_t",
             "r_s", "v_offset", "t_delay", "tau", "clamp", "noise_rms", "t_wake"]
    lines = [f"{name} {params[name]:.9e}" for name in order]
    lines += [f"{name} {value:.9e}" for name, value in params.items() if "[" in name]
    path.write_text("\n".join(lines) + "\n")


def run_model(folder, top, plusargs, name):
    """Compile the analog model with one of its testbenches and run it; returns what it printed."""
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    binary = folder / f"{name}.vvp"
    compile_line = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(binary), "-s", top,
                    str(ROOT / "model/stab_model.sv"), str(ROOT / f"model/{top}.sv"), str(ROOT / "rtl/stab_seq.sv"),
                    str(cells / "primitives.v"), str(cells / "sky130_fd_sc_hd.v")]
    result = subprocess.run(compile_line, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"iverilog: {result.stderr.strip()[:400]}")
    result = subprocess.run(["vvp", "-n", str(binary)] + plusargs, cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in output or "ERROR" in output:
        raise RuntimeError(f"vvp stopped on {name}: {output.strip()[:400]}")
    return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--transistor-trim", choices=["auto", "yes", "no"], default="auto",
                        help="run the transistor trim sweep (auto: at the typical corner only)")
    args = parser.parse_args(argv)
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    transistor_trim = args.transistor_trim == "yes" or (args.transistor_trim == "auto" and corner == "tt")

    benches = ROOT / "benches"
    jobs = {
        "filter": (benches / "model/filter_blocks.sp", folder / "filter"),
        "threshold": (benches / "model/threshold_blocks.sp", folder / "threshold"),
        "noise": (benches / "noise.sp", folder / "noise"),
    }
    if transistor_trim:
        jobs["trim"] = (benches / "trim.sp", folder / "trim")
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(run_deck, bench, where, header, netlist, name)
                   for name, (bench, where) in jobs.items()}
        logs = {name: future.result() for name, future in futures.items()}

    params = filter_parameters(folder / "filter", logs["filter"])
    threshold, delays = threshold_parameters(folder / "threshold", logs["threshold"])
    params.update(threshold)
    combine_base(params)
    params["noise_rms"] = printed(logs["noise"], "in_rms_uv") * 1e-6
    parameter_file = folder / "params.txt"
    write_parameters(parameter_file, params)

    model_log = run_model(folder, "trim_sweep", [f"+params={parameter_file}", "+quiet", "+thr_mv=50"], "model_trim")
    model_trips = {run["code"]: run["trip_mv"] for run in runs(model_log, ["trip_mv", "code"])}
    model_trim = trim_figures(model_log)

    run_model(folder, "shift_run", [f"+params={parameter_file}", "+quiet", "+out=base.txt"], "model_shift")
    base = table(folder / "base.txt", skip=0)
    shift = baseline_shift(base[:, 0], base[:, 1], start=6e-3, period=100e-6)

    figures = {
        "shift_mv": shift * 1e3,
        "trim_step_ratio": model_trim["step_ratio"],
        "trim_span_mv": model_trim["span_mv"],
        "i_main_na": params["i_main"] * 1e9,
        "unit_na": params["i_pos[0]"] * 1e9,
        "r_t_kohm": params["r_t"] * 1e-3,
        "offset_mv": params["v_offset"] * 1e3,
        "delay_10mv_ns": float(np.interp(10, delays[:, 0], delays[:, 1])),
        "tau_ns": params["tau"] * 1e9,
        "noise_uv": params["noise_rms"] * 1e6,
        "tau_f_ms": params["c_base"] / pair_conductance(folder / "filter") * 1e3,
    }
    if transistor_trim:
        transistor_trips = {run["code"]: run["trip_mv"] for run in runs(logs["trim"], ["trip_mv", "code"])}
        figures["threshold_error_mv"], figures["threshold_error_signed_mv"] = threshold_error(model_trips,
                                                                                             transistor_trips)
        with open(folder / "trips.txt", "w") as stream:
            stream.write("code model_mv transistor_mv\n")
            for code in range(-7, 8):
                stream.write(f"{code} {model_trips[code]:.4f} {transistor_trips[code]:.4f}\n")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
