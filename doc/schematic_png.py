"""Writes doc/CELL.png, a picture of each named xschem schematic, through xschem's SVG export and ImageMagick.
The PNGs are generated: run `make schematic-png` after changing a schematic, and commit the result.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MARGIN = 60

# pixels per xschem unit: the device labels stay legible however wide the schematic is
SCALE = 0.8


def bounding_box(schematic):
    xs, ys = [], []
    for line in schematic.read_text().splitlines():
        if line.startswith("N "):
            x1, y1, x2, y2 = (float(v) for v in line.split()[1:5])
            xs += [x1, x2]
            ys += [y1, y2]
        elif line.startswith("C "):
            match = re.match(r"C \{(\S+)\} (\S+) (\S+) ", line)
            x, y = float(match.group(2)), float(match.group(3))
            # pin symbols carry their name beside them, devices their sizes
            reach = 90 if "pin.sym" in match.group(1) else 70
            xs += [x - reach, x + reach]
            ys += [y - 40, y + 40]
        elif line.startswith("T "):
            match = re.match(r"T \{(.*)\} (\S+) (\S+) \S+ \S+ (\S+) ", line)
            x, y, size = float(match.group(2)), float(match.group(3)), float(match.group(4))
            xs += [x, x + 28 * size * len(match.group(1))]
            ys += [y, y + 50 * size]
    if not xs:
        sys.exit(f"{schematic}: nothing drawn")
    return min(xs) - MARGIN, min(ys) - MARGIN, max(xs) + MARGIN, max(ys) + MARGIN


def inline_styles(svg):
    # ImageMagick's own SVG reader gives up ("nested too deeply") on a few hundred class references,
    # so each element gets its class's style written out instead
    text = svg.read_text()
    styles = {match.group(1): " ".join(match.group(2).split()) for match in re.finditer(r"\.(l\d+)\s*\{([^}]*)\}", text)}
    ElementTree.register_namespace("", "http://www.w3.org/2000/svg")
    ElementTree.register_namespace("xlink", "http://www.w3.org/1999/xlink")
    root = ElementTree.fromstring(text)
    for element in root.iter():
        name = element.attrib.pop("class", None)
        if name in styles:
            element.set("style", " ".join(filter(None, [styles[name], element.get("style")])))
    for element in list(root):
        if element.tag.endswith("style"):
            root.remove(element)
    ElementTree.ElementTree(root).write(svg)


def export(cell, out_dir, work, width, rcfile):
    schematic = ROOT / "xschem" / f"{cell}.sch"
    x1, y1, x2, y2 = bounding_box(schematic)
    width = width or round(SCALE * (x2 - x1))
    height = round(width * (y2 - y1) / (x2 - x1))
    svg = work / f"{cell}.svg"
    (Path.home() / ".xschem").mkdir(exist_ok=True)

    # white background and a font that ImageMagick can find
    setup = "set undo_type memory; set dark_colorscheme 0; set svg_font_name DejaVu-Sans"
    command = f"xschem print svg {svg} {width} {height} {x1} {y1} {x2} {y2}; exit 0"
    subprocess.run(["xschem", "-x", "--rcfile", str(rcfile), "--tcl", setup, "--command", command, str(schematic)],
                   check=True, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    if not svg.is_file() or svg.stat().st_size == 0:
        sys.exit(f"{cell}: xschem wrote no SVG")
    inline_styles(svg)

    # no date chunks, so that an unchanged schematic gives the same file
    png = out_dir / f"{cell}.png"
    subprocess.run(["convert", "-font", "DejaVu-Sans", "-density", "150", str(svg), "-resize", f"{width}x",
                    "-depth", "8", "-define", "png:exclude-chunks=date,time", "-strip", str(png)], check=True)
    if not png.is_file():
        sys.exit(f"{cell}: convert wrote no PNG")
    print(png)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    parser.add_argument("--width", type=int, default=0, help="pixels, in place of the fixed scale")
    parser.add_argument("--rcfile", default=str(Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/xschem/xschemrc"))
    args = parser.parse_args()
    for tool in ("xschem", "convert"):
        if shutil.which(tool) is None:
            sys.exit(f"{tool} not found")
    if not Path(args.rcfile).is_file():
        sys.exit(f"{args.rcfile} not found")
    with tempfile.TemporaryDirectory() as work:
        for cell in args.cells:
            export(cell, Path(args.out).resolve(), Path(work), args.width, args.rcfile)


if __name__ == "__main__":
    main()
