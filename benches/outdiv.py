#!/usr/bin/env python3
"""Output stage duty bench."""

import os
import re
import string
import subprocess
import sys
import time as clock
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sawyer.duty import MeasurementError, duty_cycle, runt_pulses  # noqa: E402

PERIOD = 0.25e-9
EDGE = 50e-12
NS = 1e-9

# Modes in the order they are loaded, each as (mode, bits set before load, load rise, load fall).
# The load strobe lasts one logic cycle (16 ns at 62.5 MHz), and the second bit follows the
# first by 300 ps, the skew allowed between register outputs.
SCHEDULE = [
    (2, 8.0, 9.0, 25.0),
    (3, 32.0, 33.0, 49.0),
    (1, 56.0, 57.0, 73.0),
    (3, 78.0, 79.0, 95.0),
]
RESET_RELEASE = 2.0
STOP = 101.0
DUTY_WINDOWS = {1: (5.0, 8.0), 2: (27.0, 32.0), 3: (51.0, 56.0)}
# Each mode change with the faster of its two modes, which sets the shortest whole pulse.
RUNT_WINDOWS = [(1, 8.0, 27.0), (2, 32.0, 51.0), (1, 56.0, 75.0), (1, 78.0, STOP)]
SKEW = 0.3


def pwl(points, vdd):
    """Turn (time in ns, level 0 or 1) steps into PWL text with 50 ps edges."""
    level = points[0][1]
    text = ["0 %g" % (level * vdd)]
    for at, new in points[1:]:
        if new == level:
            continue
        text.append("%gn %g" % (at, level * vdd))
        text.append("%gn %g" % (at + EDGE / NS, new * vdd))
        level = new
    return " ".join(text)


def control_waves(vdd):
    """Build the rstb, load and mode sources from the schedule."""
    mode = 1
    bits = {k: [(0.0, 1 if k == mode else 0)] for k in (1, 2, 3)}
    load = [(0.0, 0)]
    for new, bits_at, rise, fall in SCHEDULE:
        bits[mode].append((bits_at, 0))
        bits[new].append((bits_at + SKEW, 1))
        load += [(rise, 1), (fall, 0)]
        mode = new
    waves = {"m%d" % k: pwl(bits[k], vdd) for k in bits}
    waves["load"] = pwl(load, vdd)
    waves["rstb"] = pwl([(0.0, 0), (RESET_RELEASE, 1)], vdd)
    return waves


def read_waveform(path):
    """Read time and value columns written by wrdata."""
    time, value = [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise MeasurementError("%s:%d: expected two columns" % (path, number))
        time.append(float(fields[0]))
        value.append(float(fields[1]))
    return time, value


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        sys.exit("outdiv bench: environment incomplete (%s)" % error)
    folder.mkdir(parents=True, exist_ok=True)

    # fill the deck
    deck = folder / "outdiv.sp"
    waveform = (folder / "outdiv_y.txt").resolve()
    log = folder / "outdiv.log"
    for stale in (waveform, log):
        if stale.exists():
            stale.unlink()
    template = string.Template((Path(__file__).parent / "outdiv.sp").read_text())
    values = dict(control_waves(vdd), header=Path(header).resolve(), netlist=Path(netlist).resolve(), waveform=waveform,
                  step="5p", stop="%gn" % STOP,
                  power_from="%gn" % DUTY_WINDOWS[1][0], power_to="%gn" % DUTY_WINDOWS[1][1])
    deck.write_text(template.substitute(values))

    # simulate
    print("outdiv bench: simulating %g ns at %g V" % (STOP, vdd), flush=True)
    started = clock.process_time()
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", str(deck.resolve())], stdout=output, stderr=subprocess.STDOUT, cwd=folder)
    spent = clock.process_time() + sum(os.times()[2:4]) - started
    text = log.read_text()
    if result.returncode != 0 or not waveform.exists():
        sys.exit("outdiv bench: ngspice failed (exit %d), see %s" % (result.returncode, log))
    currents = {}
    for name in ("div_current_ua", "out_current_ua", "clk_current_ua"):
        found = re.search(r"^%s\s*=\s*(\S+)" % name, text, re.M)
        if not found:
            sys.exit("outdiv bench: %s not in %s" % (name, log))
        currents[name] = -1e6 * float(found.group(1))
    print("outdiv bench: ngspice done in %.1f s of CPU" % spent, flush=True)

    # measure at the load
    try:
        time, value = read_waveform(waveform)
        figures = {}
        for mode, (start, stop) in DUTY_WINDOWS.items():
            figures["duty%d_pct" % mode] = duty_cycle(time, value, vdd / 2, start * NS, stop * NS, mode * PERIOD)
        runts = 0
        for fastest, start, stop in RUNT_WINDOWS:
            shortest = 0.4 * fastest * PERIOD / 2
            runts += runt_pulses(time, value, vdd / 2, start * NS, stop * NS, shortest)
        figures["runt_pulses"] = runts
    except (MeasurementError, OSError, ValueError) as error:
        sys.exit("outdiv bench: %s" % error)

    # report
    for name, number in figures.items():
        print("%s = %.3f" % (name, number) if isinstance(number, float) else "%s = %d" % (name, number))
    print("div1_supply_ua = %.1f" % currents["div_current_ua"])
    print("outbuf_supply_ua = %.1f" % currents["out_current_ua"])
    print("clkbuf_supply_ua = %.1f" % currents["clk_current_ua"])


if __name__ == "__main__":
    main()
