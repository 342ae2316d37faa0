"""Compiling and running a SystemVerilog bench in Icarus, and reading the "name = integer" lines it prints."""

import os
import re
import subprocess
from pathlib import Path

DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]
FIGURE = re.compile(r"^(\w+) = (-?\d+)\s*$", re.M)


def cell_models():
    """The kit's gate models (primitives, then cells) for the sky130_fd_sc_hd cells."""
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    models = [root / "primitives.v", root / "sky130_fd_sc_hd.v"]
    for model in models:
        if not model.is_file():
            raise OSError(f"no cell models at {model}")
    return models


def simulate(sources, folder, name, plusargs=()):
    """Compile sources with the kit's cell models into folder/name.vvp, run it and return what it printed.

    A missing source, a compile error, a run that exits non-zero or one that never reaches $finish raise.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for source in sources:
        if not Path(source).is_file():
            raise OSError(f"missing source {source}")
    image = (folder / f"{name}.vvp").resolve()
    compiled = subprocess.run(["iverilog", "-g2012", *DEFINES, "-o", str(image), *map(str, sources),
                               *map(str, cell_models())], capture_output=True, text=True)
    (folder / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise ValueError(f"{name}: iverilog failed:\n{compiled.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise ValueError(f"{name}: vvp exited {ran.returncode}:\n{ran.stderr.strip()}")
    if "$finish called" not in ran.stdout + ran.stderr:
        raise ValueError(f"{name}: the simulation never reached $finish")
    return ran.stdout


def figures(text, names):
    """The integers printed as "name = N" for each of names; each must appear exactly once."""
    found = {}
    for name, value in FIGURE.findall(text):
        if name in found:
            raise ValueError(f"{name} printed twice")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"the simulation printed no {', '.join(missing)}")
    return {name: found[name] for name in names}
