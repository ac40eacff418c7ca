"""Bench line: band set, and the mid-band line with the servo and with the wells held, at the corner and at
its crossing."""

import linebench
from harness import BenchError, at_conditions
from model import measure

PARTS = ("bands", "mid")
# Temperature and supply where each corner's servo shift is read once more: slow devices cold, fast devices
# hot at the low supply, and typical cold
CROSSINGS = {"tt": (-40, None), "ss": (-40, None), "ff": (125, 1.71)}


def add_arguments(parser):
    parser.add_argument("--part", action="append", choices=PARTS,
                        help="only these parts (default every one)")


def print_figure(name, value, digits=2):
    print(f"{name} = {value:.{digits}f}")


def crossing_line(setup):
    if setup.corner not in CROSSINGS:
        raise BenchError(f"corner {setup.corner!r} has no crossing; known are {', '.join(CROSSINGS)}")
    temp, vdd = CROSSINGS[setup.corner]
    print(f"crossing: {temp} C, {vdd if vdd is not None else setup.vdd} V")
    return linebench.Line(at_conditions(setup, temp=temp, vdd=vdd), "_cross")


def mid_with_shift(line):
    figures = linebench.mid_figures(line)
    figures["servo_shift_pct"] = measure.servo_shift_pct(figures["fmid_mhz"], figures["fmid_open_mhz"])
    return figures


def run(setup, options):
    parts = set(getattr(options, "part", None) or PARTS)
    line = linebench.Line(setup)
    lines = [line]
    tasks = {}
    if "bands" in parts:
        tasks["bands"] = lambda: linebench.band_figures(line)
    if "mid" in parts:
        crossing = crossing_line(setup)
        lines.append(crossing)
        tasks["mid"] = lambda: mid_with_shift(line)
        tasks["cross"] = lambda: mid_with_shift(crossing)
    results = dict(zip(tasks, linebench.side_by_side(lambda task: task(), tasks.values())))

    if "bands" in parts:
        for name in ("fmin_mhz", "fmax_mhz", "overlap_pct"):
            print_figure(name, results["bands"][name])
    if "mid" in parts:
        for suffix, figures in (("", results["mid"]), ("_cross", results["cross"])):
            print_figure(f"fmid{suffix}_mhz", figures["fmid_mhz"])
            print_figure(f"fmid_open{suffix}_mhz", figures["fmid_open_mhz"])
            print_figure(f"vdd_minus_vnw{suffix}_v", figures["vdd_minus_vnw_v"], 3)
            print_figure(f"servo_shift{suffix}_pct", figures["servo_shift_pct"], 3)
    print_figure("settle_drift_pct", 100 * max(each.worst_drift() for each in lines), 3)
