"""Reset test of stab_seq in Icarus, on the RTL and on the synthesised netlist."""

import argparse
import os
import sys
from pathlib import Path

from . import icarus
from .waves import report

BENCH = "benches/seq_reset.sv"
DESIGNS = {"rtl": "rtl/stab_seq.sv", "netlist": "build/seq/stab_seq.v"}


def judge(text, label):
    """unknown_outputs of one run; a run that did not start unknown or checked nothing is an error."""
    found = icarus.figures(text, ["started_unknown", "checks", "unknown_outputs"])
    if found["started_unknown"] != 1:
        raise ValueError(f"{label}: the outputs were known before PD rose, so the test shows nothing")
    if found["checks"] < 1:
        raise ValueError(f"{label}: no check ran")
    if not 0 <= found["unknown_outputs"] <= 4:
        raise ValueError(f"{label}: {found['unknown_outputs']} unknown outputs of four")
    return found["unknown_outputs"]


def figures(root, folder):
    root = Path(root)
    found = {}
    for label, design in DESIGNS.items():
        if not (root / design).is_file():
            raise OSError(f"no {label} at {design} (make seq builds the netlist)")
        text = icarus.simulate([root / design, root / BENCH], folder, f"reset_{label}")
        found[f"unknown_outputs_{label}"] = judge(text, label)
    found["unknown_outputs"] = sum(found.values())
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/reset"))
    parser.add_argument("--root", default=".")
    args = parser.parse_args(argv)
    return report(lambda: figures(args.root, args.dir), "reset figures")


if __name__ == "__main__":
    sys.exit(main())
