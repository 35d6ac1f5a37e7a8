#!/usr/bin/env python3
"""Tuning curves of every bank code from vco bench logs."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CODE_LINE = re.compile(r"^code ([01]{4}): (.*GHz)\s*$")
POINT = re.compile(r"([0-9.]+) V ([0-9.]+) GHz")


def read_codes(log):
    """Map each bank code to its (vctrl, GHz) points, sorted by vctrl."""
    codes = {}
    for line in Path(log).read_text().splitlines():
        match = CODE_LINE.match(line)
        if match:
            points = [(float(v), float(f)) for v, f in POINT.findall(match.group(2))]
            codes[match.group(1)] = sorted(points)
    if len(codes) != 16:
        raise ValueError(f"{log}: {len(codes)} codes found, 16 expected")
    return codes


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: plot_tuning.py OUTPUT.png CORNER=LOG [CORNER=LOG ...]")
    output = Path(sys.argv[1])
    corners = [argument.split("=", 1) for argument in sys.argv[2:]]

    # one panel a corner, the specification's band shaded
    figure, axes = plt.subplots(1, len(corners), figsize=(3.2 * len(corners), 3.6), sharey=True)
    axes = axes if len(corners) > 1 else [axes]
    for axis, (corner, log) in zip(axes, corners):
        for code, points in read_codes(log).items():
            volts, ghz = zip(*points)
            axis.plot(volts, ghz, linewidth=0.8, color="tab:blue" if code[0] == "0" else "tab:orange")
        axis.axhspan(3.90, 4.10, color="grey", alpha=0.15)
        axis.axhline(4.0, color="grey", linewidth=0.5)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("vctrl (V)")
    axes[0].set_ylabel("frequency (GHz)")
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
