"""Long records on the real-number model: baseline shift against hit rate, and detection over random trains."""

import argparse
import csv
import datetime
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .icarus import DEFINES, cell_models
from .shift import baseline_shift, window_mean

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["model/stab_model.sv", "rtl/stab_seq.sv", "model/stab_records_tb.sv"]
CORNERS = ["tt", "ss_cold", "ff_hot"]

LEVEL = 0.35
SETTLE = 8e-3
TRAIN = 6e-3
MIN_PERIODS = 8
WIDTH = 2e-6
RATES = [100, 300, 1e3, 3e3, 10e3, 30e3, 100e3, 300e3, 1e6]
HEIGHTS = [0.05, 0.1, 0.2]

SHAPING = 0.8e-6
GROUP_GAP = 8 * SHAPING
WINDOW = 10 * SHAPING
MARGIN = 2e-3
OVERDRIVE_BINS_MV = [-math.inf, -10, -5, -2, -1, 0, 1, 2, 5, 10, math.inf]


def params_file(corner, root):
    path = Path(root) / corner / "params.txt"
    if not path.is_file():
        raise FileNotFoundError(f"no parameter file {path}")
    return path


def compile_bench(folder):
    binary = folder / "stab_records.vvp"
    command = ["iverilog", "-g2012", *DEFINES, "-o", str(binary), *[str(ROOT / source) for source in SOURCES],
               *map(str, cell_models())]
    subprocess.run(command, check=True)
    return binary


def simulate(binary, folder, name, events, stop, params, options):
    """Run the bench on one event list ((time, height) pairs) and return the lines it wrote."""
    events_path = folder / f"{name}.events"
    out_path = folder / f"{name}.out"
    with open(events_path, "w") as stream:
        for when, height in events:
            stream.write(f"{when:.9e} {height:.6e}\n")
    out_path.unlink(missing_ok=True)
    command = ["vvp", "-n", str(binary), f"+events={events_path}", f"+out={out_path}", f"+stop={stop:.9e}",
               f"+level={LEVEL}", *options]
    if params is not None:
        command.append(f"+params={params}")
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise RuntimeError(f"{name}: the bench stopped with code {result.returncode}")
    lines = out_path.read_text().splitlines()
    if not lines or not lines[-1].startswith("end "):
        raise RuntimeError(f"{name}: the record does not reach its stop time")
    return lines


def columns(lines, tag, count):
    rows = [line.split()[1:] for line in lines if line.split()[:1] == [tag]]
    if any(len(row) != count for row in rows):
        raise ValueError(f"a {tag} line has the wrong number of fields")
    return np.array(rows, dtype=float).reshape(-1, count)


def ready_time(lines):
    ready = columns(lines, "ready", 1)
    if not ready.size:
        raise ValueError("READY never rose")
    return float(ready[0, 0])


def shift_case(binary, folder, corner, params, rate, height):
    period = 1.0 / rate
    width = min(WIDTH, period / 2)
    start = math.ceil((SETTLE + period) / period) * period
    count = max(MIN_PERIODS, math.ceil(TRAIN / period))
    stop = start + count * period
    name = f"shift_{corner}_{rate:g}_{height * 1e3:g}"
    sample = min(period / 20, 2e-6)
    lines = simulate(binary, folder, name, [(start + k * period, height) for k in range(count)], stop, params,
                     [f"+width={width:.6e}", f"+sample={sample:.6e}", "+quiet"])
    ready_time(lines)
    base = columns(lines, "base", 2)
    time, level = base[:, 0], base[:, 1]
    shift = baseline_shift(time, level, start, period)

    # drift: the averaged last quarter against the quarter before it
    quarter = count // 4
    last = window_mean(time, level, stop - quarter * period, stop)
    before = window_mean(time, level, stop - 2 * quarter * period, stop - quarter * period)
    linear = height * width * rate
    return {"shift_mv": shift * 1e3, "linear_mv": linear * 1e3, "ratio": shift / linear,
            "drift_mv": (last - before) * 1e3, "width_us": width * 1e6, "pulses": count}


def train(rate, count, seed, low, high):
    """Poisson arrivals at the mean rate with heights uniform between low and high, from SETTLE on."""
    generator = np.random.default_rng(seed)
    gaps = generator.exponential(1.0 / rate, count)
    return SETTLE + np.cumsum(gaps), generator.uniform(low, high, count)


def shape(x):
    return np.where(x > 0, x * np.exp(1 - np.maximum(x, 0)), 0.0)


def groups(starts):
    """Index ranges of pulses closer than GROUP_GAP to the one before, which pile up."""
    found, first = [], 0
    for index in range(1, starts.size + 1):
        if index == starts.size or starts[index] - starts[index - 1] >= GROUP_GAP:
            found.append((first, index))
            first = index
    return found


def excursions(starts, heights, first, stop, base, threshold):
    """Upward crossings of the threshold and the largest overdrive of one pile-up group, on a 10 ns grid."""
    end = starts[stop - 1] + WINDOW
    grid = np.arange(starts[first], end, 10e-9)
    wave = np.zeros_like(grid)
    earlier = max(0, first - 20)
    for index in range(earlier, stop):
        wave += heights[index] * shape((grid - starts[index]) / SHAPING)
    over = wave - (base - LEVEL) - threshold
    above = over > 0
    return int(np.count_nonzero(above[1:] & ~above[:-1]) + above[0]), float(over.max())


def classify(starts, heights, base, threshold, hits):
    """Tally of one random train: each pile-up group's HIT edges against the threshold crossings that its
    pulses make above BASE as logged at the group's first pulse. Groups whose largest overdrive lies within
    MARGIN are counted apart, and a HIT edge in no group's window is a false hit."""
    starts, heights, base, threshold, hits = (np.asarray(values, float) for values in
                                              (starts, heights, base, threshold, hits))
    if not (starts.size == heights.size == base.size == threshold.size) or not starts.size:
        raise ValueError("the pulse list and the logged states differ in length or are empty")
    if np.any(np.diff(starts) <= 0) or np.any(np.diff(hits) < 0):
        raise ValueError("pulse or HIT times are not in order")
    if not all(np.all(np.isfinite(values)) for values in (starts, heights, base, threshold, hits)):
        raise ValueError("the record holds values that are not finite")

    tally = {"pulses": int(starts.size), "groups": 0, "piled": 0, "missed": 0, "false": 0, "double": 0,
             "merged": 0, "marginal": 0, "marginal_errors": 0, "stray": 0}
    bins = np.zeros((len(OVERDRIVE_BINS_MV) - 1, 2), int)
    claimed = np.zeros(hits.size, bool)
    found = groups(starts)
    for number, (first, last) in enumerate(found):
        expected, overdrive = excursions(starts, heights, first, last, base[first], threshold[first])
        end = starts[last - 1] + WINDOW
        if number + 1 < len(found):
            end = min(end, starts[found[number + 1][0]])
        inside = (hits >= starts[first]) & (hits < end)
        claimed |= inside
        seen = int(inside.sum())
        tally["groups"] += 1
        tally["piled"] += last - first > 1
        slot = np.searchsorted(OVERDRIVE_BINS_MV, overdrive * 1e3) - 1
        bins[slot] += (1, seen > 0)
        if abs(overdrive) < MARGIN:
            tally["marginal"] += 1
            tally["marginal_errors"] += seen != expected
        elif seen == 0 and expected > 0:
            tally["missed"] += 1
        elif seen < expected:
            # excursions of piled-up pulses closer than the comparator's response merge into one HIT
            tally["merged"] += expected - seen
        elif seen > expected:
            tally["false" if expected == 0 else "double"] += seen - expected
    tally["stray"] = int((~claimed).sum())
    tally["false"] += tally["stray"]
    tally["threshold_mv"] = float(np.median(threshold) * 1e3)
    tally["errors"] = tally["missed"] + tally["false"] + tally["double"]
    return tally, bins


def efficiency_case(binary, folder, corner, params, rate, count, seed, low, high):
    starts, heights = train(rate, count, seed, low, high)
    stop = starts[-1] + 2 * WINDOW
    name = f"efficiency_{corner}_{rate:g}"
    lines = simulate(binary, folder, name, list(zip(starts, heights)), stop, params,
                     ["+crrc=1", f"+shaping={SHAPING:.6e}", f"+seed={seed}"])
    ready = ready_time(lines)
    logged = columns(lines, "pulse", 3)
    if logged.shape[0] != count:
        raise ValueError(f"{logged.shape[0]} pulses logged of {count}")
    if starts[0] < ready:
        raise ValueError("the train starts before READY")
    hits = columns(lines, "hit", 1)[:, 0]
    return classify(starts, heights, logged[:, 1], logged[:, 2], hits[hits >= ready])


def write_csv(path, rows):
    names = []
    for row in rows:
        names += [name for name in row if name not in names]
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=names)
        writer.writeheader()
        writer.writerows(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=",".join(CORNERS))
    parser.add_argument("--params", default="build/model/spec/model", help="folder of CORNER/params.txt")
    parser.add_argument("--out", default="build/records")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--pulses", type=int, default=1500)
    parser.add_argument("--rates", default="10e3", help="mean rates of the random trains, Hz")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--only", choices=["shift", "efficiency"])
    args = parser.parse_args(argv)

    out = Path(args.out)
    folder = out / "runs"
    folder.mkdir(parents=True, exist_ok=True)
    binary = compile_bench(folder)
    corners = args.corner.split(",")
    stamp = datetime.datetime.now().isoformat(timespec="seconds")

    sources, tasks = {}, []
    for corner in corners:
        try:
            params = params_file(corner, args.params)
            sources[corner] = str(params)
        except FileNotFoundError as error:
            params, sources[corner] = error, f"missing: {error}"
        if args.only != "efficiency":
            tasks += [("shift", corner, params, rate, height) for rate in RATES for height in HEIGHTS]
        if args.only != "shift":
            tasks += [("efficiency", corner, params, float(rate), None) for rate in args.rates.split(",")]

    def run(task):
        kind, corner, params, rate, height = task
        row = {"corner": corner, "rate_hz": rate}
        if kind == "shift":
            row["height_mv"] = height * 1e3
        try:
            if isinstance(params, Exception):
                raise params
            if kind == "shift":
                row.update(shift_case(binary, folder, corner, params, rate, height))
                row["status"] = "ok"
                return kind, row, None
            tally, bins = efficiency_case(binary, folder, corner, params, rate, args.pulses, args.seed, 0.01, 0.1)
            row.update(tally)
            row["status"] = "ok" if tally["errors"] == 0 else "errors"
            return kind, row, bins
        except (OSError, ValueError, RuntimeError, subprocess.CalledProcessError) as error:
            row["status"] = f"failed: {error}"
            return kind, row, None

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(run, tasks))

    shift_rows = [row for kind, row, _ in results if kind == "shift"]
    efficiency_rows = [row for kind, row, _ in results if kind == "efficiency"]
    bin_rows = []
    for kind, row, bins in results:
        if kind == "efficiency" and bins is not None:
            for slot, (total, detected) in enumerate(bins):
                bin_rows.append({"corner": row["corner"], "rate_hz": row["rate_hz"],
                                 "from_mv": OVERDRIVE_BINS_MV[slot], "to_mv": OVERDRIVE_BINS_MV[slot + 1],
                                 "groups": int(total), "detected": int(detected)})
    header = {"run": " ".join(["python3 -m stab.records", *(argv if argv is not None else sys.argv[1:])]),
              "date": stamp, **{f"params_{corner}": source for corner, source in sources.items()}}
    (out / "run.txt").write_text("".join(f"{key} = {value}\n" for key, value in header.items()))
    if shift_rows:
        write_csv(out / "shift.csv", shift_rows)
    if efficiency_rows:
        write_csv(out / "efficiency.csv", efficiency_rows)
        write_csv(out / "efficiency_bins.csv", bin_rows)
    failed = [row for row in shift_rows + efficiency_rows if row["status"] != "ok"]
    for row in shift_rows + efficiency_rows:
        print(", ".join(f"{key}={value:.4g}" if isinstance(value, float) else f"{key}={value}"
                        for key, value in row.items()))
    print(f"{len(failed)} of {len(results)} records failed or counted errors; results in {out}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
