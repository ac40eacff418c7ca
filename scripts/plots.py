#!/usr/bin/env python3
"""Datasheet plots from bench output: the band set and the loop's lock transient."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import mdll  # noqa: E402
from model import measure  # noqa: E402


def tuning(log, output):
    """Band curves from the f_bBAND_vCONTROL lines that benches/line_tune.sp prints."""
    points = {}
    for band, control, value in re.findall(r"(?m)^f_b(\d+)_v(\d+) = ([\d.eE+-]+)", Path(log).read_text()):
        points.setdefault(int(band), []).append((int(control) / 100, float(value)))
    if len(points) != 16:
        raise SystemExit(f"{log}: {len(points)} bands found, 16 expected")
    figure, axes = plt.subplots(figsize=(5, 4))
    for band, curve in sorted(points.items()):
        controls, frequencies = zip(*sorted(curve))
        axes.plot(controls, frequencies, marker=".", color=plt.cm.viridis(band / 15))
    axes.axhspan(560, 880, color="0.9", label="560 to 880 MHz")
    axes.set(xlabel="VCTRL (V)", ylabel="line frequency (MHz)", title="Band set, tt, schematic")
    axes.legend(loc="upper left")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def lock(folder, output, n=8):
    """Phase error at each injection and VCTRL at each reference edge, from a loop run's loop.txt."""
    data = measure.read_wrdata(Path(folder) / "loop.txt")
    t = data["time"]
    ref = measure.crossings(t, data["v(refclk)"], 0.9, "rise")
    first = mdll.REF_DELAY + 2 * mdll.T_REF
    ref = ref[ref > first - mdll.T_REF / 4]
    period = mdll.T_REF / n
    fb = measure.crossings(t, data["v(xcore.fb)"], 0.9, "rise")
    a = measure.crossings(t, data["v(xcore.a)"], 0.9, "fall")
    errors = measure.mux_errors(ref[1:], fb, a, period, 0.45 * period)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(5, 4.5))
    top.plot(np.arange(1, len(errors) + 1), errors * 1e12, marker=".")
    top.axhline(0, color="0.6")
    top.set(ylabel="error at A (ps)", title="Lock transient, tt, schematic")
    bottom.plot(np.arange(len(ref)), np.interp(ref, t, data["v(xcore.vctrl)"]), marker=".")
    bottom.set(xlabel="reference cycle after the first injection", ylabel="VCTRL (V)")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tuning", help="output of benches/line_tune.sp")
    parser.add_argument("--loop", help="folder of a loop run holding loop.txt")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()
    if arguments.tuning:
        tuning(arguments.tuning, Path(arguments.out) / "tuning_tt.png")
    if arguments.loop:
        lock(arguments.loop, Path(arguments.out) / "lock_tt.png")


if __name__ == "__main__":
    main()
