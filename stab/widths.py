"""Baseline shift against hit width: the transistor shift bench beside the real-number model."""

import argparse
import datetime
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .model import printed, run_model, table
from .shift import baseline_shift

HEIGHT = 0.1
LEVEL = 0.3
WIDTHS_US = (0.1, 0.3, 1, 2)
PERIODS_US = (100, 10)
TRAIN_START = 6e-3
STOP = 16e-3


def case_name(period_us, width_us):
    return f"tt_height_{HEIGHT:g}_period_{period_us:g}u_width_{width_us:g}u"


def transistor_shift(folder, period_us, width_us):
    """Shift in mV that the transistor shift bench printed for one hit; a missing or garbled run fails."""
    log_path = Path(folder) / case_name(period_us, width_us) / "run.log"
    if not log_path.is_file():
        raise FileNotFoundError(f"no transistor run {log_path}")
    log = log_path.read_text()
    linear = printed(log, "linear_mv")
    expected = HEIGHT * width_us / period_us * 1e3
    if abs(linear - expected) > 1e-3 * expected:
        raise ValueError(f"{log_path} ran a {linear} mV linear estimate, not {expected:g} mV")
    shift = printed(log, "shift_mv")
    if not np.isfinite(shift):
        raise ValueError(f"{log_path} gave a shift of {shift}")
    return shift


def model_shift(folder, params, period_us, width_us):
    """Shift in mV of the model under the same hits, from BASE's record after the train starts."""
    name = f"period_{period_us:g}u_width_{width_us:g}u"
    where = Path(folder).resolve() / name
    where.mkdir(parents=True, exist_ok=True)
    plusargs = [f"+params={Path(params).resolve()}", "+quiet", "+out=base.txt", f"+height={HEIGHT:g}",
                f"+width={width_us * 1e-6:.9e}", f"+period={period_us * 1e-6:.9e}", f"+level={LEVEL:g}",
                f"+stop={STOP:.9e}"]
    run_model(where, "shift_run", plusargs, "model")
    base = table(where / "base.txt", skip=0)
    return baseline_shift(base[:, 0], base[:, 1], start=TRAIN_START, period=period_us * 1e-6) * 1e3


def rows(transistor, params, folder, jobs=2):
    cases = [(period, width) for period in PERIODS_US for width in WIDTHS_US]
    measured = {case: transistor_shift(transistor, *case) for case in cases}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        modelled = dict(zip(cases, pool.map(lambda case: model_shift(folder, params, *case), cases)))
    result = []
    for period, width in cases:
        model, transistors = modelled[(period, width)], measured[(period, width)]
        if transistors <= 0:
            raise ValueError(f"the transistors gave {transistors} mV at {width} us and {period} us")
        result.append({"rate_khz": 1e3 / period, "width_us": width, "linear_mv": HEIGHT * width / period * 1e3,
                       "transistor_mv": transistors, "model_mv": model, "ratio": model / transistors})
    return result


def render(result):
    lines = ["rate_khz width_us linear_mv transistor_mv model_mv model_over_transistor"]
    for row in result:
        lines.append(f"{row['rate_khz']:g} {row['width_us']:g} {row['linear_mv']:g} {row['transistor_mv']:.4g} "
                     f"{row['model_mv']:.4g} {row['ratio']:.3f}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--transistor", required=True, help="folder of the shift bench's runs at tt")
    parser.add_argument("--params", required=True, help="parameter file from the model bench at tt")
    parser.add_argument("--out", required=True, help="folder for the model runs and the table")
    args = parser.parse_args(argv)
    params = Path(args.params)
    if not params.is_file():
        raise FileNotFoundError(f"no parameter file {params}")
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    text = render(rows(args.transistor, params, folder))
    (folder / "widths.txt").write_text(text)
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    print(f"# {stamp}, transistors {args.transistor}, model {params}")
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
