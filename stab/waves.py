"""Reading ngspice's wrdata tables and the schedule parameters of a deck."""

import re
import sys

import numpy as np

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match[1]) * SCALE.get(match[2] or "", 1.0)


def read_table(path, names):
    """The columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    with open(path) as stream:
        header = stream.readline().split()
        if not header:
            raise ValueError(f"{path} is empty")
        data = np.loadtxt(stream, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise ValueError(f"{path} has {data.shape} values under {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds values that are not finite")
    lower = [name.lower() for name in header]
    columns = {}
    for name in ["time", *names]:
        if name.lower() not in lower:
            raise ValueError(f"{path} has no column {name}")
        columns[name] = data[:, lower.index(name.lower())]
    if np.any(np.diff(columns["time"]) < 0):
        raise ValueError(f"time runs backwards in {path}")
    return columns


def deck_parameters(path, names):
    """Numeric .param values of a deck, the last definition winning, as ngspice takes them."""
    found = {}
    with open(path) as stream:
        for line in stream:
            if line.lower().startswith(".param"):
                for key, value in re.findall(r"(\w+)\s*=\s*([^\s{}']+)(?=\s|$)", line[6:]):
                    try:
                        found[key.lower()] = number(value)
                    except ValueError:
                        continue
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise ValueError(f"{path} sets no numeric .param {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


def report(compute, label):
    """Print the figures that compute() returns as name = value, or say why there are none and return 1."""
    try:
        found = compute()
    except (OSError, ValueError) as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0
