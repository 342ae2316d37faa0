#!/usr/bin/env python3
"""Fail when a simulation log shows that ngspice fell back to a transient operating point."""

import argparse
import sys
from pathlib import Path

FALLBACK = "transient op started"


def ngspice_logs(root):
    """Every run.log, and the log of each deck that a command bench wrote beside it (NAME.log next to NAME.sp)."""
    for log in sorted(Path(root).rglob("*.log")):
        if log.name == "run.log" or log.with_suffix(".sp").is_file():
            yield log


def fallbacks(root, skip):
    """Logs under root that hold the fallback note, and the number of logs read."""
    found, read = [], 0
    for log in ngspice_logs(root):
        if skip & set(log.relative_to(root).parts):
            continue
        read += 1
        if FALLBACK in log.read_text(errors="replace").lower():
            found.append(log)
    return found, read


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("roots", nargs="+", type=Path)
    parser.add_argument("--skip", action="append", default=["faults"],
                        help="folder names left out, such as the planted faults' copies")
    args = parser.parse_args(argv)
    total, bad = 0, []
    for root in args.roots:
        if not root.is_dir():
            print(f"operating points: no folder {root}", file=sys.stderr)
            return 1
        found, read = fallbacks(root, set(args.skip))
        total += read
        bad += found
    if total == 0:
        print("operating points: no simulation log found", file=sys.stderr)
        return 1
    for log in bad:
        print(f"operating points: transient fallback in {log}")
    print(f"operating points: {total - len(bad)} of {total} logs found a DC operating point")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
