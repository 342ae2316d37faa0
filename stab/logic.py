"""The sequencer's logic bench around the model, on the RTL and on the synthesised netlist."""

import argparse
import os
import sys
from pathlib import Path

from . import icarus
from .waves import report

BENCH = "benches/logic_tb.sv"
MODEL = "model/stab_model.sv"
DESIGNS = {"rtl": "rtl/stab_seq.sv", "netlist": "build/seq/stab_seq.v"}
WAKEUPS = 20


def judge(text, label):
    """failures of one run; a run that checked nothing or cut its sequence short fails too."""
    found = icarus.figures(text, ["wakeups", "checks", "failures"])
    if found["checks"] < 1:
        raise ValueError(f"{label}: no check ran")
    if found["failures"] < 0:
        raise ValueError(f"{label}: {found['failures']} failures")
    failures = found["failures"]
    if found["wakeups"] != WAKEUPS and failures == 0:
        raise ValueError(f"{label}: {found['wakeups']} wake-ups, not {WAKEUPS}, and no failure reported")
    return failures, found["checks"]


def figures(root, folder):
    root = Path(root)
    found = {}
    checks = 0
    for label, design in DESIGNS.items():
        if not (root / design).is_file():
            raise OSError(f"no {label} at {design} (make seq builds the netlist)")
        text = icarus.simulate([root / MODEL, root / design, root / BENCH], folder, f"logic_{label}")
        found[f"failures_{label}"], count = judge(text, label)
        checks += count
    found["failures"] = sum(found.values())
    found["checks"] = checks
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/logic"))
    parser.add_argument("--root", default=".")
    args = parser.parse_args(argv)
    return report(lambda: figures(args.root, args.dir), "logic figures")


if __name__ == "__main__":
    sys.exit(main())
