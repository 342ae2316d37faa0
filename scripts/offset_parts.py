"""Offset before trim by device: each device's trip-point slope times the spread of its threshold over the samples."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

SHIFT = re.compile(r"^delvto @m\.(\S+)\[delvto\] (\S+)$")
SLOPE = re.compile(r"^slope @m\.(\S+)\[delvto\] (\S+)$")
TRIP = re.compile(r"^trip_mv = (\S+)$")


def device_name(path):
    return path.split(".")[-2].upper()


def read(log, pattern):
    found = {}
    for line in Path(log).read_text().splitlines():
        match = pattern.match(line.strip())
        if match:
            found[device_name(match[1])] = float(match[2])
    return found


def trip(log):
    values = [float(match[1]) for match in map(TRIP.match, Path(log).read_text().splitlines()) if match]
    if len(values) != 1:
        raise ValueError(f"{log}: {len(values)} trip points")
    return values[0]


def breakdown(nominal_log, sample_logs):
    """[(device, slope, sigma_mv, share_mv)] largest first, the root sum of the shares and the samples' sigma"""
    slopes = read(nominal_log, SLOPE)
    if not slopes:
        raise ValueError(f"{nominal_log}: no slopes")
    shifts = [read(log, SHIFT) for log in sample_logs]
    if len(shifts) < 3:
        raise ValueError(f"{len(shifts)} samples")
    rows = []
    for device, slope in slopes.items():
        values = [sample[device] for sample in shifts if device in sample]
        if len(values) != len(shifts):
            raise ValueError(f"{device} missing from a sample")
        sigma = float(np.std(values, ddof=1)) * 1e3
        rows.append((device, slope, sigma, abs(slope) * sigma))
    rows.sort(key=lambda row: -row[3])
    total = float(np.sqrt(sum(row[3] ** 2 for row in rows)))
    measured = float(np.std([trip(log) for log in sample_logs], ddof=1))
    return rows, total, measured


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--nominal", required=True, help="run.log of the nominal run with parts = 1")
    parser.add_argument("--samples", required=True, nargs="+", help="run.log of each mismatch sample")
    args = parser.parse_args(argv)
    rows, total, measured = breakdown(args.nominal, args.samples)
    print(f"{'device':8} {'slope':>8} {'sigma_mv':>9} {'share_mv':>9}")
    for device, slope, sigma, share in rows:
        print(f"{device:8} {slope:8.3f} {sigma:9.3f} {share:9.3f}")
    print(f"root sum of the shares = {total:.3f} mV, sigma of the samples' trip points = {measured:.3f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
