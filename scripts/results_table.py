#!/usr/bin/env python3
"""Print the README's results table from a sign-off run's spec/values.csv and the configuration's rows."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ff_hot"]

# command benches whose figures come from no transistor netlist
SOURCES = {"model": "model", "logic": "RTL and gate netlist", "reset": "RTL and gate netlist",
           "flow": "routed layout"}


def rows_of(config):
    text = tomllib.loads(Path(config).read_text())
    rows = []
    for included in [text.get("include")] if isinstance(text.get("include"), str) else text.get("include", []):
        rows += tomllib.loads(Path(included).read_text()).get("spec", [])
    return rows + text.get("spec", [])


def worst(row, values):
    """The value with the least margin against the row's limits; a max row takes the largest."""
    if row.get("max") is not None and row.get("min") is None:
        return max(values)
    if row.get("min") is not None and row.get("max") is None:
        return min(values)
    return max(values, key=lambda value: max(value - row["max"], row["min"] - value))


def within(row, value):
    return (row.get("min") is None or value >= row["min"]) and (row.get("max") is None or value <= row["max"])


def table(rows, records):
    by_row, netlists = {}, {}
    for record in records:
        corner = record["where"].split()[0]
        if corner not in CORNERS:
            raise ValueError(f"unknown corner in {record['where']!r}")
        by_row.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
        netlists.setdefault(record["row"], set()).add(record.get("netlist") or "unknown netlist")
    lines = ["| row | limit | tt | ss_cold | ff_hot | from | status |", "|---|---|---|---|---|---|---|"]
    for row in rows:
        limit = " and ".join(word for word in (f"min {row['min']:g}" if row.get("min") is not None else "",
                                                f"max {row['max']:g}" if row.get("max") is not None else "") if word)
        limit = f"{limit} {row.get('unit', '')}".strip() + " (stretch)" * bool(row.get("stretch"))
        found = by_row.get(row["name"], {})
        cells = []
        for corner in CORNERS:
            if corner in found:
                value = worst(row, found[corner])
                if row.get("samples"):
                    cells.append(f"{value:.4g} (sigma of {row['samples']})")
                else:
                    cells.append(f"{value:.4g}")
            else:
                cells.append("")
        source = ", ".join(sorted(netlists.get(row["name"], []))) or "not built yet"
        if found and row["figure"].split(".")[0] in SOURCES:
            source = SOURCES[row["figure"].split(".")[0]]
        every = [worst(row, values) for values in found.values()]
        # mismatch samples are drawn at the typical corner only
        expected = row.get("corners", ["tt"] if row.get("samples") else CORNERS)
        absent = [corner for corner in expected if corner not in found]
        if not every:
            status = "open"
        elif absent:
            status = "not measured at " + ", ".join(absent)
        else:
            status = "met" if all(within(row, value) for value in every) else "missed"
        lines.append(f"| {row['name']} | {limit} | " + " | ".join(cells) + f" | {source} | {status} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/stab.toml")
    parser.add_argument("--values", default="build/signoff/stab/spec/values.csv")
    args = parser.parse_args(argv)
    try:
        with open(args.values, newline="") as stream:
            records = list(csv.DictReader(stream))
        if not records or not {"row", "where", "value"} <= set(records[0]):
            raise ValueError(f"{args.values} has no rows of row, where and value")
        print(table(rows_of(args.config), records))
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"results table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
