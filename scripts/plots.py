#!/usr/bin/env python3
"""Datasheet plots from bench output: band set, lock transient, jitter and phase noise by source, the servo's spread."""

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

from stages import loop as loop_stage  # noqa: E402
from stages import model as model_stage  # noqa: E402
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


def lock(folder, output, corner, n=8):
    """Phase error at each injection and VCTRL at each reference edge, from a loop run's loop.txt."""
    data = measure.read_wrdata(Path(folder) / "loop.txt")
    t = data["time"]
    ref = measure.crossings(t, data["v(refclk)"], 0.9, "rise")
    first = loop_stage.REF_DELAY + 2 * loop_stage.T_REF
    ref = ref[ref > first - loop_stage.T_REF / 4]
    period = loop_stage.T_REF / n
    fb = measure.crossings(t, data["v(xcore.fb)"], 0.9, "rise")
    a = measure.crossings(t, data["v(xcore.a)"], 0.9, "fall")
    errors = measure.mux_errors(ref[1:], fb, a, period, 0.45 * period)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(5, 4.5))
    top.plot(np.arange(1, len(errors) + 1), errors * 1e12, marker=".")
    top.axhline(0, color="0.6")
    top.set(ylabel="error at A (ps)", title=f"Lock transient, {corner}, extracted line")
    bottom.plot(np.arange(len(ref)), np.interp(ref, t, data["v(xcore.vctrl)"]), marker=".")
    bottom.set(xlabel="reference cycle after the first injection", ylabel="VCTRL (V)")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


CORNERS = ("tt", "ss", "ff")
# the bias nodes through the loop, as rj_ps counts them, in place of rj_bias_ps
JITTER_SOURCES = ("line_thermal", "line_flicker", "nodes", "vctrl", "buffers")


def figures(path, names):
    log = Path(path).read_text()
    return {name: model_stage.echoed(log, name) for name in names}


def bands(logs, output):
    """Each band's range from VCTRL 0.45 to 1.35 V, from the 'band N: low to high MHz' lines of bench line."""
    figure, axes = plt.subplots(figsize=(6, 4))
    for offset, (corner, log) in zip((-0.25, 0, 0.25), logs.items()):
        ranges = {int(band): (float(low), float(high)) for band, low, high in
                  re.findall(r"(?m)^band\s+(\d+):\s+([\d.]+) to\s+([\d.]+) MHz", Path(log).read_text())}
        if sorted(ranges) != list(range(16)):
            raise SystemExit(f"{log}: {len(ranges)} bands found, 16 expected")
        for band, (low, high) in ranges.items():
            axes.plot([band + offset] * 2, [low, high], lw=3, color={"tt": "C0", "ss": "C1", "ff": "C2"}[corner],
                      label=corner if band == 0 else None)
    axes.axhspan(560, 880, color="0.9", label="560 to 880 MHz")
    axes.set(xlabel="band code", ylabel="line frequency (MHz)", title="Band set, VCTRL 0.45 to 1.35 V, extracted line")
    axes.legend(loc="upper left")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def jitter(logs, output):
    """Integrated random jitter by source at each corner, from bench model's rj_SOURCE_ps lines."""
    figure, axes = plt.subplots(figsize=(6, 3.5))
    width = 0.8 / len(logs)
    for index, (corner, log) in enumerate(logs.items()):
        values = figures(log, [f"rj_{source}_ps" for source in JITTER_SOURCES])
        axes.bar(np.arange(len(JITTER_SOURCES)) + index * width, list(values.values()), width, label=corner)
    axes.set_xticks(np.arange(len(JITTER_SOURCES)) + width, [name.replace("_", " ").replace("nodes", "bias nodes") for name in JITTER_SOURCES])
    axes.set(ylabel="rms jitter, 10 kHz to 50 MHz (ps)", title="Random jitter by source, N=8 (estimate)")
    axes.legend()
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def phase_noise(table, output, corner):
    """Phase noise by source at N=8, from the phase_noise.csv that bench model writes."""
    data = np.genfromtxt(table, delimiter=",", names=True)
    if data.size < 10 or "frequency_hz" not in data.dtype.names:
        raise SystemExit(f"{table}: no phase-noise table")
    figure, axes = plt.subplots(figsize=(6, 4))
    for name in data.dtype.names[1:]:
        source = name.removesuffix("_dbc_hz")
        axes.semilogx(data["frequency_hz"], data[name], label=source.replace("_", " "),
                      color="black" if source == "total" else None, linewidth=1.6 if source == "total" else 0.9)
    axes.set(xlabel="offset frequency (Hz)", ylabel="L(f) (dBc/Hz)", xlim=(5e4, 4e8),
             title=f"Phase noise by source, N=8, {corner} (estimate)")
    axes.title.set_fontsize(9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def spread(logs, output):
    """Line frequency at band 8 and mid control at each corner, servo on and wells held."""
    values = {corner: figures(log, ["fmid_mhz", "fmid_open_mhz"]) for corner, log in logs.items()}
    figure, axes = plt.subplots(figsize=(5, 3.5))
    x = np.arange(len(values))
    axes.bar(x - 0.2, [v["fmid_mhz"] for v in values.values()], 0.4, label="servo on")
    axes.bar(x + 0.2, [v["fmid_open_mhz"] for v in values.values()], 0.4, label="wells held")
    servo = [v["fmid_mhz"] for v in values.values()]
    held = [v["fmid_open_mhz"] for v in values.values()]
    axes.set_xticks(x, list(values))
    axes.set(ylabel="MHz", title=f"Band 8, mid control: ratio {max(servo) / min(servo):.2f} with the servo, "
                                 f"{max(held) / min(held):.2f} held")
    axes.title.set_fontsize(9)
    axes.legend(loc="lower right")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def per_corner(pattern):
    return {corner: pattern.replace("CORNER", corner) for corner in CORNERS}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tuning", help="output of benches/line_tune.sp")
    parser.add_argument("--loop", help="folder of a loop run holding loop.txt (tt)")
    parser.add_argument("--bands", help="bench line logs, CORNER standing for tt, ss and ff")
    parser.add_argument("--model", help="bench model logs, CORNER standing for tt, ss and ff")
    parser.add_argument("--mid", help="bench line logs with fmid_mhz and fmid_open_mhz, CORNER as above")
    parser.add_argument("--phase-noise", help="phase_noise.csv of a bench model run, CORNER as above")
    parser.add_argument("--noise-corner", default="ss", help="corner of the phase-noise plot")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()
    out = Path(arguments.out)
    if arguments.tuning:
        tuning(arguments.tuning, out / "tuning_tt.png")
    if arguments.loop:
        lock(arguments.loop, out / "lock_tt.png", "tt")
    if arguments.bands:
        bands(per_corner(arguments.bands), out / "bands.png")
    if arguments.model:
        jitter(per_corner(arguments.model), out / "jitter_sources.png")
    if arguments.phase_noise:
        phase_noise(arguments.phase_noise.replace("CORNER", arguments.noise_corner),
                    out / "phase_noise.png", arguments.noise_corner)
    if arguments.mid:
        spread(per_corner(arguments.mid), out / "spread_servo.png")


if __name__ == "__main__":
    main()
