#!/usr/bin/env python3
"""Crop an xschem SVG plot to its drawing."""

import re
import sys
from pathlib import Path


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: svgcrop.py IN.svg OUT.svg")
    text = Path(sys.argv[1]).read_text()

    # drawing extent, from the paths and the text anchors
    xs, ys = [], []
    for path in re.findall(r'<path[^>]* d="([^"]+)"', text):
        for command, arguments in re.findall(r"([A-Za-z])([^A-Za-z]*)", path):
            numbers = [float(n) for n in re.findall(r"-?\d+(?:\.\d+)?(?:e-?\d+)?", arguments)]
            if command.upper() == "A":
                points = [numbers[i + 5:i + 7] for i in range(0, len(numbers), 7)]
            else:
                points = [numbers[i:i + 2] for i in range(0, len(numbers), 2)]
            for point in points:
                if len(point) == 2:
                    xs.append(point[0])
                    ys.append(point[1])
    for x, y in re.findall(r"translate\((-?[\d.]+), (-?[\d.]+)\)", text):
        xs.append(float(x))
        ys.append(float(y))
    if not xs:
        raise SystemExit("svgcrop: no drawing found")
    margin = 5
    left, top = min(xs) - margin, min(ys) - 3 * margin
    width, height = max(xs) - left + margin, max(ys) - top + margin

    # new page and background
    text = re.sub(r'(<svg[^>]*?) width="[\d.]+" height="[\d.]+"',
                  rf'\1 width="{width:.1f}" height="{height:.1f}" viewBox="{left:.1f} {top:.1f} {width:.1f} {height:.1f}"',
                  text, count=1)
    text = re.sub(r'<rect class="l0" x="0" y="0" width="[\d.]+" height="[\d.]+"/>',
                  f'<rect class="l0" x="{left:.1f}" y="{top:.1f}" width="{width:.1f}" height="{height:.1f}"/>', text, count=1)
    Path(sys.argv[2]).write_text(text)
    print(f"svgcrop: {sys.argv[2]} is {width:.0f} by {height:.0f}")


if __name__ == "__main__":
    main()
