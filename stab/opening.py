"""The hit at the fast-settle opening on the model: what it leaves on BASE and how long BASE takes to come back."""

import argparse
import re
import sys
from pathlib import Path

from .icarus import simulate

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model/fs_opening.sv", ROOT / "model/stab_model.sv", ROOT / "rtl/stab_seq.sv"]
CORNERS = ("tt", "ss_cold", "ff_hot")
VALUE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
T_RELEASE = 10e-6


def values(text, names):
    found = dict(VALUE.findall(text))
    for name in names:
        if name not in found:
            raise ValueError(f"the run printed no {name}")
        if found[name] == "failed":
            raise ValueError(f"{name} failed: BASE did not come back within the run")
    return {name: float(found[name]) for name in names}


def corner(params, folder):
    plain = simulate(SOURCES, folder, "plain", [f"+params={params}", "+quiet"])
    opening = values(plain, ["fs_open_us", "ready_us", "recovery_us"])
    peak = T_RELEASE + opening["fs_open_us"] * 1e-6
    hit = simulate(SOURCES, folder, "hit", [f"+params={params}", "+quiet", f"+peak={peak:.9e}"])
    left = values(hit, ["base_left_mv", "recovery_us"])
    return {"fs_open_us": opening["fs_open_us"], "ready_us": opening["ready_us"],
            "plain_recovery_us": opening["recovery_us"], "base_left_mv": left["base_left_mv"],
            "recovery_ms": left["recovery_us"] * 1e-3}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="folder with CORNER/params.txt from the model bench")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    rows = []
    for name in CORNERS:
        params = Path(args.params) / name / "params.txt"
        if not params.is_file():
            raise OSError(f"no parameter file {params}")
        rows.append((name, corner(params.resolve(), Path(args.out) / name)))
    lines = ["corner fs_open_us ready_us base_left_mv recovery_ms"]
    lines += [f"{name} {row['fs_open_us']:.2f} {row['ready_us']:.2f} {row['base_left_mv']:.1f} {row['recovery_ms']:.2f}"
              for name, row in rows]
    Path(args.out, "opening.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
