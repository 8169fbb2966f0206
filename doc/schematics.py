#!/usr/bin/env python3
import os
import re
import subprocess
import sys
import tempfile

from PIL import Image, ImageChops

MARGIN = 120            # symbol and label text beyond the anchor points
CHARACTER = 6.2         # width of one character of 0.2 text, in schematic units
LINE = 13               # height of one line of 0.2 text
PIXELS = 1.0           # pixels per schematic unit
COLOURS = 48            # palette of the committed picture


def extent(path):
    xs, ys = [], []
    with open(path) as stream:
        text = stream.read()
    for match in re.finditer(r"^C \{[^}]*\} (\S+) (\S+) ", text, re.M):
        xs.append(float(match[1]))
        ys.append(float(match[2]))
    for match in re.finditer(r"^N (\S+) (\S+) (\S+) (\S+) ", text, re.M):
        xs += [float(match[1]), float(match[3])]
        ys += [float(match[2]), float(match[4])]
    for match in re.finditer(r"^T \{(.*?)\} (\S+) (\S+) ", text, re.M | re.S):
        lines = match[1].split("\n")
        x, y = float(match[2]), float(match[3])
        xs += [x, x + CHARACTER * max(len(line) for line in lines)]
        ys += [y, y + LINE * len(lines)]
    if not xs:
        raise SystemExit(f"{path}: nothing drawn")
    return min(xs) - MARGIN, min(ys) - MARGIN, max(xs) + MARGIN, max(ys) + MARGIN


def draw(schematic, target):
    left, top, right, bottom = extent(schematic)
    width, height = round(right - left), round(bottom - top)
    with tempfile.TemporaryDirectory() as scratch:
        svg = os.path.join(scratch, "sheet.svg")
        command = f"xschem print svg {svg} {width} {height} {left} {top} {right} {bottom}; exit"
        subprocess.run(["xschem", "-q", "-x", "--rcfile", "xschemrc", "--tcl",
                        "set undo_type memory; set dark_colorscheme 0", "--command", command, schematic],
                       check=True, stdout=subprocess.DEVNULL)
        if not os.path.exists(svg):
            raise SystemExit(f"{schematic}: xschem printed no SVG")
        png = os.path.join(scratch, "sheet.png")
        subprocess.run(["rsvg-convert", "-b", "white", "-w", str(round(width * PIXELS)), svg, "-o", png],
                       check=True)
        picture = Image.open(png).convert("RGB")

        # TRIM
        # xschem keeps its window's aspect ratio around the extent, so the white border is cut here.
        ink = ImageChops.difference(picture, Image.new("RGB", picture.size, "white")).getbbox()
        if ink is None:
            raise SystemExit(f"{schematic}: the picture is blank")
        border = 20
        picture = picture.crop((max(ink[0] - border, 0), max(ink[1] - border, 0),
                                min(ink[2] + border, picture.width), min(ink[3] + border, picture.height)))
        picture.quantize(COLOURS).save(target, optimize=True)
    print(f"{target}: {os.path.getsize(target) // 1024} kB")


def main():
    outdir, schematics = sys.argv[1], sys.argv[2:]
    if not schematics:
        raise SystemExit("no schematic given")
    for schematic in schematics:
        cell = os.path.splitext(os.path.basename(schematic))[0]
        draw(schematic, os.path.join(outdir, f"schematic_{cell}.png"))


if __name__ == "__main__":
    main()
