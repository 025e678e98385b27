#!/usr/bin/env python3
"""Writes the datasheet's curves (doc/swing_code.png, doc/access.png, doc/standby.png) from one sign-off run.
The PNGs are generated: run `make datasheet-plots RUN=... LABEL=...` and commit them with the run named."""

import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

DOC = Path(__file__).resolve().parent
sys.path.insert(0, str(DOC.parent / "benches"))
from run_figures import RunError, Values, bench_log, printed  # noqa: E402

CORNERS = ("typ", "slow", "fast", "sf", "fs")
COLOURS = {"typ": "#222222", "slow": "#1f5fbf", "fast": "#c0392b", "sf": "#2e8b57", "fs": "#b8860b"}
BLOCKS = (("array", "retention_array"), ("replica", "retention_replica"), ("periphery", "retention_periphery"),
          ("reference", "retention_reference"))
WIDTH, HEIGHT = 640, 400
LEFT, RIGHT, TOP, BOTTOM = 70, 130, 40, 60


def quoted(text):
    return '"' + text.replace('"', "'") + '"'


class Chart:
    """A plain chart in ImageMagick's own vector format (MVG): axes, ticks, lines, bars and a legend."""

    def __init__(self, title, xlabel, ylabel, xrange, yrange):
        self.items = [f"viewbox 0 0 {WIDTH} {HEIGHT}", "fill white", f"rectangle 0,0 {WIDTH},{HEIGHT}"]
        self.xrange, self.yrange = xrange, yrange
        self.text(WIDTH / 2 - 4 * len(title), 26, title, 16)
        self.text(LEFT + (WIDTH - LEFT - RIGHT) / 2 - 3 * len(xlabel), HEIGHT - 14, xlabel, 13)
        middle = TOP + (HEIGHT - TOP - BOTTOM) / 2 + 3 * len(ylabel)
        self.items += ["push graphic-context", f"translate 22,{middle:.0f}", "rotate -90"]
        self.text(0, 0, ylabel, 13)
        self.items += ["pop graphic-context"]
        self.legend_rows = 0

    def shape(self, primitive, colour="black", width=1, fill="none", dashed=False):
        self.items += ["push graphic-context", f'stroke "{colour}"', f"stroke-width {width}", f'fill "{fill}"']
        if dashed:
            self.items.append("stroke-dasharray 6 4")
        self.items += [primitive, "pop graphic-context"]

    def text(self, x, y, text, size=11, colour="black"):
        self.items += ["push graphic-context", "stroke none", f'fill "{colour}"', 'font "DejaVu-Sans"',
                       f"font-size {size}", f"text {x:.0f},{y:.0f} {quoted(text)}", "pop graphic-context"]

    def x(self, value):
        low, high = self.xrange
        return LEFT + (value - low) / (high - low) * (WIDTH - LEFT - RIGHT)

    def y(self, value):
        low, high = self.yrange
        return HEIGHT - BOTTOM - (value - low) / (high - low) * (HEIGHT - TOP - BOTTOM)

    def yticks(self, step):
        value = self.yrange[0]
        while value <= self.yrange[1] + 1e-9:
            y = self.y(value)
            self.shape(f"line {LEFT},{y:.1f} {WIDTH - RIGHT},{y:.1f}", "#dddddd")
            label = f"{value:g}"
            self.text(LEFT - 10 - 6 * len(label), y + 4, label)
            value += step

    def xticks(self, ticks):
        for value, label in ticks:
            x = self.x(value)
            self.shape(f"line {x:.1f},{HEIGHT - BOTTOM} {x:.1f},{HEIGHT - BOTTOM + 5}")
            self.text(x - 3 * len(label), HEIGHT - BOTTOM + 18, label)

    def frame(self):
        self.shape(f"rectangle {LEFT},{TOP} {WIDTH - RIGHT},{HEIGHT - BOTTOM}")

    def line(self, points, colour, label, dashed=False):
        path = " ".join(f"{self.x(x):.1f},{self.y(y):.1f}" for x, y in points)
        self.shape(f"polyline {path}", colour, 2, dashed=dashed)
        if not dashed:
            for x, y in points:
                self.shape(f"circle {self.x(x):.1f},{self.y(y):.1f} {self.x(x) + 3:.1f},{self.y(y):.1f}",
                           colour, 1, colour)
        if label:
            self.legend(colour, label, dashed)

    def bar(self, x, value, width, colour):
        left, right = self.x(x - width / 2), self.x(x + width / 2)
        self.shape(f"rectangle {left:.1f},{self.y(value):.1f} {right:.1f},{self.y(self.yrange[0]):.1f}",
                   colour, 1, colour)

    def legend(self, colour, label, dashed=False):
        y = TOP + 10 + 20 * self.legend_rows
        x = WIDTH - RIGHT + 12
        self.shape(f"line {x},{y} {x + 22},{y}", colour, 2, dashed=dashed)
        self.text(x + 28, y + 4, label, 12)
        self.legend_rows += 1

    def note(self, text):
        self.text(WIDTH - 8 - 5.5 * len(text), HEIGHT - 6, text, 10, "#555555")

    def write(self, path, work):
        self.frame()
        drawing = work / (path.stem + ".mvg")
        drawing.write_text("\n".join(self.items) + "\n")
        subprocess.run(["convert", "-size", f"{WIDTH}x{HEIGHT}", f"mvg:{drawing}", str(path)], check=True)
        if not path.exists():
            sys.exit(f"datasheet_plots: convert wrote no {path}")


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: datasheet_plots.py RUN_DIR LABEL")
    run, label = Path(sys.argv[1]), sys.argv[2]
    if not shutil.which("convert"):
        sys.exit("datasheet_plots: ImageMagick's convert is not installed")
    values = Values(run / "spec" / "values.csv")
    standby = {row: values.single(row, "fast") for _, row in BLOCKS}
    work = Path(tempfile.mkdtemp())

    # Read-0 swing at each code, from the codes bench
    swings = {corner: printed(bench_log(run, "codes", corner)) for corner in CORNERS}
    chart = Chart("Read-0 bit-line swing at SAE against trim code", "TRIM code", "swing, mV", (-0.3, 7.3), (100, 500))
    chart.yticks(50)
    chart.xticks([(code, str(code)) for code in range(8)])
    for corner in CORNERS:
        chart.line([(code, swings[corner][f"swing{code}_mv"]) for code in range(8)], COLOURS[corner], corner)
    chart.line([(-0.3, 150), (7.3, 150)], "#888888", "limits", dashed=True)
    chart.line([(-0.3, 450), (7.3, 450)], "#888888", None, dashed=True)
    chart.note(label)
    chart.write(DOC / "swing_code.png", work)

    # Access at each corner, from the checkerboard at the code that the trim procedure chose
    access = {corner: printed(bench_log(run, "checkerboard", corner))["access_ns"] for corner in CORNERS}
    chart = Chart("Read access, CLK to valid Q, after trim", "corner", "access, ns", (-0.6, 4.6), (0, 6))
    chart.yticks(1)
    chart.xticks([(index, corner) for index, corner in enumerate(CORNERS)])
    for index, corner in enumerate(CORNERS):
        chart.bar(index, access[corner], 0.6, COLOURS[corner])
    chart.line([(-0.6, 5), (4.6, 5)], "#c0392b", "limit 5 ns", dashed=True)
    chart.line([(-0.6, 3.5), (4.6, 3.5)], "#888888", "stretch 3.5 ns", dashed=True)
    chart.note(label)
    chart.write(DOC / "access.png", work)

    # Standby current by block at fast
    chart = Chart("Standby current by block at fast (ff, 1.32 V, 105 C)", "block", "current, uA", (-0.6, 3.6), (0, 2.5))
    chart.yticks(0.5)
    chart.xticks([(index, name) for index, (name, _) in enumerate(BLOCKS)])
    for index, (_, row) in enumerate(BLOCKS):
        chart.bar(index, standby[row], 0.6, "#1f5fbf")
    chart.legend("#1f5fbf", f"total {sum(standby.values()):.2f} uA")
    chart.note(label)
    chart.write(DOC / "standby.png", work)
    shutil.rmtree(work)


if __name__ == "__main__":
    try:
        main()
    except RunError as error:
        sys.exit(f"datasheet_plots: {error}")
