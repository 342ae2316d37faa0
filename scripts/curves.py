"""Datasheet curves as small PNGs, drawn with klayout.db shapes and rendered by klayout.lay."""

import argparse
import csv
import math
import os
import re
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from stab.waves import read_table  # noqa: E402

WIDTH, HEIGHT = 560, 380
LEFT, RIGHT, BOTTOM, TOP = 70, 20, 50, 30
COLOURS = [0x1f5fa8, 0xd0501c, 0x2a9a3a, 0x8c3aa8, 0x555555]
GREY = 0xc8c8c8
BLACK = 0x000000
FONT = 11.0


class Plot:
    """One pair of axes on a canvas of WIDTH by HEIGHT pixels, y upward, with log or linear scales."""

    def __init__(self, xlim, ylim, xlog=False, ylog=False):
        self.layout = db.Layout()
        self.layout.dbu = 0.01
        self.cell = self.layout.create_cell("plot")
        self.layers = {}
        self.xlim, self.ylim, self.xlog, self.ylog = xlim, ylim, xlog, ylog
        self.legend_rows = 0
        self.text_generator = db.TextGenerator.default_generator()

    def layer(self, colour):
        if colour not in self.layers:
            self.layers[colour] = self.layout.layer(len(self.layers) + 1, 0)
        return self.layers[colour]

    def _scale(self, value, limits, log, span):
        low, high = (math.log10(limit) for limit in limits) if log else limits
        value = np.log10(value) if log else np.asarray(value, float)
        return (value - low) / (high - low) * span

    def point(self, x, y):
        px = LEFT + self._scale(x, self.xlim, self.xlog, WIDTH - LEFT - RIGHT)
        py = BOTTOM + self._scale(y, self.ylim, self.ylog, HEIGHT - BOTTOM - TOP)
        return px, py

    def shapes(self, colour):
        return self.cell.shapes(self.layer(colour))

    def line(self, points, colour, width=1.5):
        path = db.DPath([db.DPoint(float(x), float(y)) for x, y in points], width)
        self.shapes(colour).insert(path)

    def text(self, string, x, y, colour=BLACK, align="left", rotate=False, size=FONT):
        region = self.text_generator.text(string, self.layout.dbu, size / self.text_generator.dheight())
        box = region.bbox()
        if rotate:
            region.transform(db.Trans(db.Trans.R90))
            box = region.bbox()
        shift_x = {"left": -box.left, "centre": -box.center().x, "right": -box.right}[align]
        shift_y = -box.center().y
        region.move(int(round(x / self.layout.dbu + shift_x)), int(round(y / self.layout.dbu + shift_y)))
        self.shapes(colour).insert(region)

    def curve(self, xs, ys, colour, marker=None, width=1.5):
        keep = [(x, y) for x, y in zip(xs, ys) if np.isfinite(x) and np.isfinite(y)
                and (not self.xlog or x > 0) and (not self.ylog or y > 0)]
        if not keep:
            return
        points = [self.point(x, y) for x, y in keep]
        points = [(x, y) for x, y in points if LEFT - 1 <= x <= WIDTH - RIGHT + 1 and BOTTOM - 1 <= y <= HEIGHT - TOP + 1]
        if len(points) > 1:
            self.line(points, colour, width)
        if marker:
            for x, y in points:
                self.marker(x, y, colour, marker)

    def marker(self, x, y, colour, kind, size=3.2):
        if kind == "square":
            shape = db.DPolygon(db.DBox(x - size, y - size, x + size, y + size))
        elif kind == "diamond":
            shape = db.DPolygon([db.DPoint(x, y - 1.3 * size), db.DPoint(x + 1.3 * size, y),
                                 db.DPoint(x, y + 1.3 * size), db.DPoint(x - 1.3 * size, y)])
        else:
            shape = db.DPolygon([db.DPoint(x - 1.2 * size, y - size), db.DPoint(x + 1.2 * size, y - size),
                                 db.DPoint(x, y + 1.3 * size)])
        self.shapes(colour).insert(shape)

    def axes(self, xlabel, ylabel, title, xticks, yticks, xformat="{:g}".format, yformat="{:g}".format):
        right, top = WIDTH - RIGHT, HEIGHT - TOP
        for value in xticks:
            x, _ = self.point(value, self.ylim[0])
            self.line([(x, BOTTOM), (x, top)], GREY, 0.6)
            self.text(xformat(value), x, BOTTOM - 12, align="centre")
        for value in yticks:
            _, y = self.point(self.xlim[0], value)
            self.line([(LEFT, y), (right, y)], GREY, 0.6)
            self.text(yformat(value), LEFT - 6, y, align="right")
        self.line([(LEFT, BOTTOM), (right, BOTTOM), (right, top), (LEFT, top), (LEFT, BOTTOM)], BLACK, 1.0)
        self.text(xlabel, (LEFT + right) / 2, 14, align="centre")
        self.text(ylabel, 16, (BOTTOM + top) / 2, align="centre", rotate=True)
        self.text(title, LEFT, HEIGHT - 14)

    def legend(self, label, colour, marker=None, x=None):
        x = LEFT + 12 if x is None else x
        y = HEIGHT - TOP - 14 - 15 * self.legend_rows
        self.line([(x, y), (x + 22, y)], colour, 1.5)
        if marker:
            self.marker(x + 11, y, colour, marker)
        self.text(label, x + 28, y)
        self.legend_rows += 1

    def save(self, path):
        view = lay.LayoutView()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        index = view.show_layout(self.layout, False)
        view.clear_layers()
        for colour, layer in self.layers.items():
            properties = lay.LayerPropertiesNode()
            info = self.layout.get_info(layer)
            properties.source = f"{info.layer}/{info.datatype}@{index + 1}"
            properties.fill_color = colour
            properties.frame_color = colour
            properties.dither_pattern = 0
            properties.width = 0
            view.insert_layer(view.end_layers(), properties)
        view.active_cellview().cell = self.cell
        view.max_hier()
        view.save_image_with_options(str(path), WIDTH, HEIGHT, 0, 2, 0, db.DBox(0, 0, WIDTH, HEIGHT), False)
        print(f"{path}: {os.path.getsize(path) // 1024} kB")


def decades(low, high):
    return [10.0 ** k for k in range(math.ceil(math.log10(low)), math.floor(math.log10(high)) + 1)]


def engineering(value):
    for scale, suffix in ((1e6, "M"), (1e3, "k")):
        if value >= scale:
            return f"{value / scale:g}{suffix}"
    return f"{value:g}"


def shift_curve(csv_path, run_path, png):
    with open(csv_path) as stream:
        rows = [row for row in csv.DictReader(stream)]
    good = [row for row in rows if row["status"] == "ok"]
    if not good:
        raise ValueError(f"{csv_path} holds no measured point")
    plot = Plot((100, 1e6), (1e-3, 100), xlog=True, ylog=True)
    plot.axes("hit rate (hertz)", "baseline shift (millivolts)", "Baseline shift, rectangular hits on 0.35 V, model",
              decades(100, 1e6), decades(1e-3, 100), xformat=engineering)
    heights = sorted({float(row["height_mv"]) for row in good})
    corners = list(dict.fromkeys(row["corner"] for row in good))
    markers = dict(zip(corners, ["square", "diamond", "triangle"]))
    for number, height in enumerate(heights):
        colour = COLOURS[number % len(COLOURS)]
        chosen = [row for row in good if float(row["height_mv"]) == height]
        rates = sorted({float(row["rate_hz"]) for row in chosen})
        linear = [float(next(row["linear_mv"] for row in chosen if float(row["rate_hz"]) == rate)) for rate in rates]
        plot.curve(rates, linear, GREY, width=1.0)
        for corner in corners:
            points = sorted((float(row["rate_hz"]), float(row["shift_mv"])) for row in chosen if row["corner"] == corner)
            plot.curve([p[0] for p in points], [p[1] for p in points], colour, markers[corner])
        plot.legend(f"{height:g} millivolt hits", colour)
    for corner in corners:
        plot.legend(corner, BLACK, markers[corner])
    plot.legend("height x width x rate", GREY)
    plot.save(png)
    return f"from {csv_path} ({run_line(run_path)})"


def run_line(path):
    try:
        found = dict(line.split(" = ", 1) for line in Path(path).read_text().splitlines() if " = " in line)
    except OSError:
        return "run not recorded"
    return f"{found.get('run', '?')}, {found.get('date', '?')}"


def trim_curve(logs, png):
    plot = Plot((-7.5, 7.5), (-10, 70))
    plot.axes("trim code (negative with TRIM_NEG)", "trip point above BASE (millivolts)",
              "Trip point against trim code, tt, transistors", list(range(-7, 8)), list(range(-10, 71, 10)))
    for number, (label, path) in enumerate(logs):
        codes, trips = [], []
        current = {}
        for line in Path(path).read_text().splitlines():
            match = re.match(r"^\s*(trip_mv|code)\s*=\s*(\S+)", line)
            if match:
                current[match[1]] = float(match[2])
                if len(current) == 2:
                    codes.append(current["code"])
                    trips.append(current["trip_mv"])
                    current = {}
        if sorted(codes) != list(range(-7, 8)):
            raise ValueError(f"{path} holds codes {codes}, not -7 to +7")
        order = np.argsort(codes)
        colour = COLOURS[number]
        plot.curve(np.array(codes)[order], np.array(trips)[order], colour, "square")
        plot.legend(label, colour)
    plot.save(png)


def wake_curve(table, png):
    names = ["v(xdut.xana.t_thr)", "v(xdut.xana.t_sig)", "v(ready)", "v(xdut.fs)", "v(in)", "v(xdut.xana.base)"]
    wave = read_table(table, names)
    time = wave["time"] * 1e6
    window = time <= 38
    threshold = (wave[names[0]] - wave[names[1]]) * 1e3
    final = float(np.mean(threshold[(time > 105) & (time < 119)] -
                          1e3 * (wave[names[5]] - wave[names[4]])[(time > 105) & (time < 119)]))
    plot = Plot((0, 38), (-10, 70))
    plot.axes("time (microseconds)", "V(T_THR) - V(T_SIG) (millivolts)", "Wake-up after PD release at 10 microseconds, tt",
              list(range(0, 39, 5)), list(range(-10, 71, 10)))
    step = max(1, int(window.sum() // 1500))
    plot.curve(time[window][::step], threshold[window][::step], COLOURS[0])
    for offset in (-1, 1):
        plot.curve([0, 38], [final + offset, final + offset], GREY, width=0.8)
    vddd = float(wave["v(ready)"].max())
    for number, name in enumerate(["v(xdut.fs)", "v(ready)"], start=1):
        logic = -8 + 6 * number + 4 * (wave[name][window] > vddd / 2)
        plot.curve(time[window][::step], logic[::step], COLOURS[number], width=1.2)
    plot.legend("threshold at the comparator", COLOURS[0])
    plot.legend(f"final {final:.2f} +/- 1 millivolt", GREY)
    plot.legend("FS (closed high)", COLOURS[1])
    plot.legend("READY", COLOURS[2])
    plot.save(png)
    return final


def model_file(roots, corner, name):
    for root in roots:
        path = Path(root) / corner / name
        if path.is_file():
            return path
    raise OSError(f"no {name} for {corner} under {', '.join(map(str, roots))}")


def parameters(path):
    found = {}
    for line in Path(path).read_text().splitlines():
        name, value = line.split()
        found[name] = float(value)
    return found


def delay_curve(roots, corners, png):
    plot = Plot((1, 100), (0, 800), xlog=True)
    plot.axes("overdrive (millivolts)", "propagation delay (nanoseconds)",
              "Delay against overdrive, block runs and model", [1, 2, 5, 10, 20, 50, 100],
              list(range(0, 801, 100)))
    plot.curve([1, 100], [500, 500], GREY, width=1.0)
    sources = []
    for number, corner in enumerate(corners):
        table = model_file(roots, corner, "threshold/delays.txt")
        data = np.loadtxt(table, skiprows=1, ndmin=2)
        if data.shape[0] < 2 or data.shape[1] != 2 or not np.all(np.isfinite(data)):
            raise ValueError(f"{table} is not a table of overdrive and delay")
        fitted = parameters(model_file(roots, corner, "params.txt"))
        overdrive = np.geomspace(1, 100, 60)
        clamp = fitted["clamp"] * 1e3
        model = fitted["t_delay"] * 1e9 + fitted["tau"] * 1e9 * np.log((overdrive + clamp) / overdrive)
        colour = COLOURS[number]
        plot.curve(overdrive, model, colour, width=1.0)
        plot.curve(data[:, 0], data[:, 1], colour, "square", width=0.01)
        plot.legend(corner, colour, "square", x=WIDTH - RIGHT - 135)
        sources.append(str(table))
    plot.legend("lines: model", GREY, x=WIDTH - RIGHT - 135)
    plot.save(png)
    return sources


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("curves", nargs="*", default=["shift", "trim", "delay", "wake"])
    parser.add_argument("--records", default="build/records")
    parser.add_argument("--trim", default="build/curves/trim/spec/trim")
    parser.add_argument("--chain", default="build/curves/chain/spec/chain/tt_thr_mv_50")
    parser.add_argument("--model", default="build/model/spec/model",
                        help="model bench run folders holding CORNER/params.txt, comma-separated")
    parser.add_argument("--doc", default="doc")
    args = parser.parse_args(argv)
    doc = Path(args.doc)
    failed = 0
    for curve in args.curves:
        try:
            if curve == "shift":
                source = shift_curve(Path(args.records) / "shift.csv", Path(args.records) / "run.txt",
                                     doc / "shift_rate.png")
                print(f"shift_rate.png {source}")
            elif curve == "trim":
                logs = [("thr_mv = 50", Path(args.trim) / "tt" / "run.log"),
                        ("thr_mv = 10", Path(args.trim) / "tt_thr_mv_10" / "run.log")]
                trim_curve(logs, doc / "trip_trim.png")
                print(f"trip_trim.png from {logs[0][1]} and {logs[1][1]}")
            elif curve == "delay":
                sources = delay_curve(args.model.split(","), ["tt", "ss_cold", "ff_hot"], doc / "delay_overdrive.png")
                print(f"delay_overdrive.png from {', '.join(sources)}")
            elif curve == "wake":
                final = wake_curve(Path(args.chain) / "chain.dat", doc / "wakeup.png")
                print(f"wakeup.png from {Path(args.chain) / 'chain.dat'}, final threshold {final:.3f} mV")
            else:
                raise ValueError(f"no curve {curve}")
        except (OSError, ValueError) as error:
            print(f"{curve}: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
