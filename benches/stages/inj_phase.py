"""Bench inj_phase: the hand-over to injection with INJ_EN at eight phases of FB."""

import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from harness import (T_REF, BenchError, choose_start, core_instance, drivers, levels, reference_source, run_deck,
                     saved_transient)
from model import measure
from stages.model import measure_filter

N = 8
LINE_PERIOD = T_REF / N
PHASES = 8
REF_DELAY = 5e-9
LEAD_START = 100e-12
ICP_CODE = 15
POINTS_PER_CYCLE = 100
WORKERS = 2

# REF edges: INJ_EN rises after the fall of edge 0, edge 1 is the first injection, and the three periods
# from edge 1 to edge 4 are counted.
EDGES = 5
FIRST = 1
COUNTED = 3

# INJ_EN and PD_EN leave falling-edge flops on REFCLK, and the flow lets them arrive as late as 3 ns before
# the next rising edge (flow/constraint.sdc). The phases are laid in the line period that ends there, the
# latest hand-over the logic allows, and PD_EN follows INJ_EN by one reference period.
LATEST = REF_DELAY + FIRST * T_REF - 3e-9

PULSE_LIMIT = LINE_PERIOD / 4
# 1 fC moves the 2 pF capacitor by 0.5 mV, under 3 ps at the next injection at a KVCO of 450 MHz/V.
CHARGE_LIMIT = 1e-15
# The PFD is held in reset until PD_EN rises, so UP and DN must stay near ground.
QUIET = 0.25

VECTORS = ("v(refclk) v(inj_en) v(pd_en) v(xcore.fb) v(xcore.a) v(xcore.sel) v(xcore.up) v(xcore.dn) "
           "v(xcore.vctrl)")


def add_arguments(parser):
    parser.add_argument("--phases", help="design run: only these phases, in eighths, e.g. 0,4")
    parser.add_argument("--record", help="write the figures of every phase to this JSON file")


def hand_over(setup, band, vctrl, name, inj_on=None):
    """The core from a free start, INJ_EN raised at inj_on and PD_EN one reference period later, or both
    held low when inj_on is None."""
    edges = [REF_DELAY + k * T_REF for k in range(EDGES)]
    stop = edges[-1] + LINE_PERIOD
    step = LINE_PERIOD / POINTS_PER_CYCLE
    if inj_on is None:
        sources = "vinjsrc injsrc 0 {vdd}\nvpdsrc pdsrc 0 {vdd}\n"
    else:
        # The source edge is centred on inj_on, so INJ_EN crosses mid-supply one driver delay later.
        sources = "".join(
            f"v{node}src {node}src 0 pwl(0 {{vdd}} {moment - 25e-12:.6e} {{vdd}} {moment + 25e-12:.6e} 0)\n"
            for node, moment in (("inj", inj_on), ("pd", inj_on + T_REF)))
    body = (drivers() + core_instance() + reference_source(edges) + levels(band, ICP_CODE, 16, "x", "x") + sources +
            "xinjdrv injsrc inj_en vbench 0 bench_level\nxpddrv pdsrc pd_en vbench 0 bench_level\n"
            f".ic v(xcore.vctrl)={vctrl} v(xcore.a)=0\n" +
            saved_transient(name, VECTORS, step, stop))
    run_deck(setup, name, body, 30)
    return measure.read_wrdata(setup.folder / f"{name}.txt")


def placements(still, vdd):
    """INJ_EN's time for each phase: the phase's offset from a rise of the free FB, in the line period
    that ends at LATEST. Returns the times and the free line's period there."""
    rises = measure.crossings(still["time"], still["v(xcore.fb)"], vdd / 2, "rise")
    near = rises[(rises > LATEST - 4 * LINE_PERIOD) & (rises <= LATEST)]
    if near.size < 4:
        raise BenchError(f"the free line gave {near.size} FB rises in the four line periods before INJ_EN")
    period = float(np.mean(np.diff(near)))
    return [LATEST - (LATEST - near[-1] - k * period / PHASES) % period for k in range(PHASES)], period


def figures(data, still, vdd, c_loop, period):
    """Figures of one hand-over against the run without injection."""
    t, half = data["time"], vdd / 2
    ref = measure.crossings(t, data["v(refclk)"], half, "rise")
    if ref.size != EDGES:
        raise BenchError(f"{ref.size} reference edges, {EDGES} expected")
    inj = measure.crossings(t, data["v(inj_en)"], half, "rise")
    if inj.size != 1:
        raise BenchError(f"INJ_EN rose {inj.size} times")
    inj_on = float(inj[0])
    if not ref[FIRST - 1] < inj_on < ref[FIRST]:
        raise BenchError(f"INJ_EN rose at {inj_on * 1e9:.3f} ns, outside the reference period before edge {FIRST}")

    fb = measure.crossings(t, data["v(xcore.fb)"], half, "rise")
    before = fb[fb < inj_on]
    if before.size == 0:
        raise BenchError("no FB rise before INJ_EN")
    sel = measure.crossings(t, data["v(xcore.sel)"], half, "rise")
    sel = sel[sel > inj_on]
    # The first injection is at the first REF edge after SEL rises, edge 1 unless the set came too late.
    if sel.size == 0 or sel[0] > ref[EDGES - 2]:
        raise BenchError("SEL was not set in time for an injection before the last reference period")
    first = int(np.searchsorted(ref, sel[0]))
    result = {"inj_after_fb_ps": (inj_on - before[-1]) * 1e12, "inj_before_ref_ps": (ref[FIRST] - inj_on) * 1e12,
              "sel_before_ref_ps": (ref[FIRST] - sel[0]) * 1e12, "first_injection": first}

    # pulses from INJ_EN's rise to three reference periods later
    for node in ("a", "fb"):
        high, low, runts = measure.pulses(t, data[f"v(xcore.{node})"], vdd, inj_on, inj_on + 3 * T_REF)
        result |= {f"{node}_high_ps": high * 1e12, f"{node}_low_ps": low * 1e12, f"{node}_runts": runts}

    # the pump up to half a line period before the second injection, which PD_EN already lets through
    stop = ref[first + 1] - LINE_PERIOD / 2
    window = (t >= inj_on) & (t <= stop)
    result["up_peak_v"] = float(data["v(xcore.up)"][window].max())
    result["dn_peak_v"] = float(data["v(xcore.dn)"][window].max())
    charge = measure.window_charge(t, data["v(xcore.vctrl)"], still["time"], still["v(xcore.vctrl)"],
                                   inj_on, stop, period, c_loop)
    result["charge_fc"] = charge * 1e15
    still_step = measure.vctrl_step(still["time"], still["v(xcore.vctrl)"], inj_on, stop, period)
    result["still_fc"] = c_loop * still_step * 1e15

    counts = [int(np.count_nonzero((fb > ref[k] + LINE_PERIOD / 2) & (fb <= ref[k + 1] + LINE_PERIOD / 2)))
              for k in range(FIRST, FIRST + COUNTED)]
    result["cycles"] = counts

    misses = []
    if min(result["a_high_ps"], result["a_low_ps"]) < PULSE_LIMIT * 1e12:
        misses.append("pulse on A under T/4")
    if result["a_runts"]:
        misses.append("runt on A")
    if max(result["up_peak_v"], result["dn_peak_v"]) > QUIET * vdd:
        misses.append("UP or DN moved")
    if abs(charge) > CHARGE_LIMIT:
        misses.append("charge")
    if counts != [N] * COUNTED:
        misses.append("cycle count")
    if first != FIRST:
        misses.append(f"first injection at REF edge {first}")
    result["misses"] = misses
    return result


def line(phase, result):
    if "error" in result:
        return f"phase {phase}/8: not measured, {result['error']}"
    return (f"phase {phase}/8: INJ_EN {result['inj_after_fb_ps']:.1f} ps after FB rise and "
            f"{result['inj_before_ref_ps']:.1f} ps before REF, SEL {result['sel_before_ref_ps']:.1f} ps before REF; "
            f"A narrowest high {result['a_high_ps']:.1f} "
            f"low {result['a_low_ps']:.1f} ps, runts {result['a_runts']}; FB narrowest high "
            f"{result['fb_high_ps']:.1f} low {result['fb_low_ps']:.1f} ps, runts {result['fb_runts']}; "
            f"UP {result['up_peak_v']:.3f} V, DN {result['dn_peak_v']:.3f} V; charge {result['charge_fc']:+.3f} fC "
            f"beyond {result['still_fc']:+.3f} fC without injection; "
            f"cycles {' '.join(str(count) for count in result['cycles'])}; "
            + ("pass" if not result["misses"] else "fail (" + ", ".join(result["misses"]) + ")"))


def run(setup, options):
    chosen = range(PHASES) if not options.phases else sorted({int(word) for word in options.phases.split(",")})
    if not set(chosen) <= set(range(PHASES)):
        raise BenchError(f"phases are 0 to {PHASES - 1}, not {options.phases}")
    record = {"corner": setup.corner, "phases": {}}

    def save():
        if options.record:
            Path(options.record).write_text(json.dumps(record, indent=1) + "\n")

    try:
        band, vctrl, frequency, _, _ = choose_start(setup, N, LEAD_START, workers=WORKERS)
        record |= {"band": band, "vctrl": vctrl, "frequency": frequency}
        print(f"start_band = {band}")
        print(f"start_vctrl_v = {vctrl:.4f}")
        print(f"start_freq_mhz = {frequency / 1e6:.2f}")

        with ThreadPoolExecutor(WORKERS) as pool:
            free = pool.submit(hand_over, setup, band, vctrl, "inj_still")
            c_loop = measure_filter(setup)[2]
            still = free.result()
        times, period = placements(still, setup.vdd)
        record |= {"c_loop": c_loop, "line_period": period}
        print(f"c_loop_pf = {c_loop * 1e12:.4f}")
        print(f"free_period_ps = {period * 1e12:.2f}")
    except BenchError as error:
        record["error"] = str(error)
        save()
        raise

    def trial(phase):
        try:
            data = hand_over(setup, band, vctrl, f"inj_phase{phase}", times[phase])
            return figures(data, still, setup.vdd, c_loop, period)
        except (BenchError, measure.MeasureError) as error:
            return {"error": str(error)}

    with ThreadPoolExecutor(WORKERS) as pool:
        for phase, result in zip(chosen, pool.map(trial, chosen)):
            record["phases"][phase] = result
            print(line(phase, result), flush=True)
            save()

    failed = [phase for phase, result in record["phases"].items() if "error" in result or result["misses"]]
    measured = [result for result in record["phases"].values() if "error" not in result]
    if measured:
        print(f"narrowest_a_pulse_ps = {min(min(r['a_high_ps'], r['a_low_ps']) for r in measured):.1f}")
        print(f"largest_charge_fc = {max(abs(r['charge_fc']) for r in measured):.4f}")
    print(f"phases_failed = {len(failed)}")
