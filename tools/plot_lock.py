#!/usr/bin/env python3
"""Lock transient plot from a loop bench run."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sawyer import waves


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot_lock.py RUN_FOLDER/loop.txt OUTPUT.png TITLE")
    data, output, title = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]

    # read the run
    run = waves.read_wrdata(data)
    time = run["time"]
    vdd = float(np.max(run["v(ref)"]))
    ref = waves.crossings(time, run["v(ref)"], vdd / 2, "rise")
    fb = waves.crossings(time, run["v(fb)"], vdd / 2, "rise")

    # pair each reference edge with its nearest feedback edge
    nearest = np.clip(np.searchsorted(fb, ref), 1, len(fb) - 1)
    left, right = fb[nearest - 1], fb[nearest]
    paired = np.where(np.abs(left - ref) < np.abs(right - ref), left, right)
    offset_ps = (paired - ref) * 1e12

    # draw phase offset and control voltage
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    top.plot(ref * 1e9, offset_ps, ".-", markersize=3)
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("feedback - reference (ps)")
    top.set_title(title, fontsize=9)
    bottom.plot(time * 1e9, run["v(xpll.vctrl)"], linewidth=0.5)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
