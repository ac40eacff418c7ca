"""Bench lag: the largest lag of the line at injection that recovers within one reference cycle."""

from concurrent.futures import ThreadPoolExecutor

import numpy as np

from harness import (T_REF, BenchError, choose_start, core_instance, drivers, levels, reference_source, run_deck,
                     saved_transient)
from model import measure

REF_DELAY = 5e-9
LEAD_START = 50e-12
POINTS_PER_CYCLE = 100
# The line starts one band slower than the band nearest the target, so VCTRL sits high in its band, where a
# control device on the pull-downs skews the period most.
BAND_STEP = -1
START_CONTROLS = (0.9, 1.125, 1.35)
START_TOLERANCE = 0.005

# Reference edges: 1 is the aligned first injection, 2 and 3 run in lead, 4 comes early by the swept
# advance, and 5 and 6 must show a recovered line.
FIRST = 1
BEFORE = 3
EARLY = 4
EDGES = 7

ADVANCE_LOW = 0.0
ADVANCE_HIGH = 450e-12
ROUNDS = 4


def lag_run(setup, band, vctrl, n, advance, name):
    edges = [REF_DELAY + k * T_REF - (advance if k == EARLY else 0) for k in range(EDGES)]
    line_period = T_REF / n
    inj_on = edges[FIRST] - T_REF / 2
    stop = edges[-1] + line_period
    step = line_period / POINTS_PER_CYCLE
    vectors = "v(refclk) v(xcore.fb) v(xcore.a) v(xcore.sel) v(clkout)"
    body = (drivers() + core_instance() + reference_source(edges) +
            levels(band, 15, 16, "x", 0, n6=int(n == 6)) +
            f"vinjsrc injsrc 0 pwl(0 {{vdd}} {inj_on:.6e} {{vdd}} {inj_on + 50e-12:.6e} 0)\n"
            "xinjdrv injsrc inj_en vbench 0 bench_level\n"
            f".ic v(xcore.vctrl)={vctrl} v(xcore.a)=0\n" +
            saved_transient(name, vectors, step, stop))
    run_deck(setup, name, body, 20)
    return measure.read_wrdata(setup.folder / f"{name}.txt")


def recovery(setup, data, n):
    """Lag at the early edge, and whether the two periods after it hold exactly n line cycles with SEL cleared."""
    t, half = data["time"], setup.vdd / 2
    line_period = T_REF / n
    ref = measure.crossings(t, data["v(refclk)"], half, "rise")
    if len(ref) != EDGES:
        raise BenchError(f"{len(ref)} reference edges, {EDGES} expected")
    fb_rises = measure.crossings(t, data["v(xcore.fb)"], half, "rise")
    a_falls = measure.crossings(t, data["v(xcore.a)"], half, "fall")
    sel_falls = measure.crossings(t, data["v(xcore.sel)"], half, "fall")

    # The lag is taken at A: the free interval from the injection at edge 2 to the line's own edge at
    # edge 3 is laid after the injection at edge 3, and compared with A's fall after the early edge.
    lead_error = measure.mux_errors(ref[BEFORE:BEFORE + 1], fb_rises, a_falls, line_period, 0.45 * line_period)[0]
    injected = []
    for k in (BEFORE - 1, BEFORE, EARLY):
        after = a_falls[(a_falls > ref[k]) & (a_falls < ref[k] + 0.45 * line_period)]
        if after.size == 0:
            raise BenchError(f"no fall of A after reference edge {k}")
        injected.append(after[0])
    lag = lead_error + (injected[1] - injected[0]) - (injected[2] - injected[1])

    cleared = bool(np.any((sel_falls > ref[EARLY]) & (sel_falls < ref[EARLY] + line_period)))
    counts = [int(np.count_nonzero((fb_rises > ref[k] + line_period / 2) & (fb_rises <= ref[k + 1] + line_period / 2)))
              for k in (EARLY, EARLY + 1)]
    return lag, cleared and counts == [n, n], counts


def clkout_duty(setup, data):
    """CLKOUT's duty over the lead cycles between the aligned injection and the early edge."""
    t, half = data["time"], setup.vdd / 2
    ref = measure.crossings(t, data["v(refclk)"], half, "rise")
    if len(ref) != EDGES:
        raise BenchError(f"{len(ref)} reference edges, {EDGES} expected")
    return measure.duty_pct(measure.crossings(t, data["v(clkout)"], half, "rise"),
                            measure.crossings(t, data["v(clkout)"], half, "fall"), ref[FIRST + 1], ref[EARLY])


def measure_lag_limit(setup, n=8, report=None):
    """Largest lag of the line at injection, in seconds, after which the line recovers in one reference cycle.

    The early edge is bisected in thirds, two runs a round.
    """
    band, vctrl, frequency, _, _ = choose_start(setup, n, LEAD_START, controls=START_CONTROLS, band_step=BAND_STEP)
    target = n / (T_REF - LEAD_START)
    if abs(frequency / target - 1) > START_TOLERANCE:
        raise BenchError(f"band {band} reaches {frequency / 1e6:.2f} MHz at VCTRL {vctrl:.3f} V, "
                         f"not {target / 1e6:.2f} MHz")
    if report:
        report(f"start_band = {band}")
        report(f"start_vctrl_v = {vctrl:.4f}")
        report(f"start_freq_mhz = {frequency / 1e6:.2f}")

    def trial(advance):
        name = f"lag_{int(round(advance * 1e13))}"
        data = lag_run(setup, band, vctrl, n, advance, name)
        lag, recovered, counts = recovery(setup, data, n)
        if report and advance == ADVANCE_LOW:
            report(f"clkout_duty_pct = {clkout_duty(setup, data):.2f}")
        if report:
            report(f"advance {advance * 1e12:.1f} ps: lag {lag * 1e12:.1f} ps, cycles {counts}, "
                   f"{'recovered' if recovered else 'stalled'}")
        return lag, recovered

    with ThreadPoolExecutor(2) as pool:
        (low_lag, low_ok), (high_lag, high_ok) = pool.map(trial, (ADVANCE_LOW, ADVANCE_HIGH))
        if not low_ok:
            raise BenchError(f"the line does not recover even at a lag of {low_lag * 1e12:.1f} ps")
        if high_ok:
            return high_lag
        low, high, best = ADVANCE_LOW, ADVANCE_HIGH, low_lag
        for _ in range(ROUNDS):
            points = (low + (high - low) / 3, low + 2 * (high - low) / 3)
            results = list(pool.map(trial, points))
            if results[1][1]:
                low, best = points[1], results[1][0]
            elif results[0][1]:
                low, high, best = points[0], points[1], results[0][0]
            else:
                high = points[0]
    return best


def run(setup, options):
    limit = measure_lag_limit(setup, report=print)
    print(f"limit_ps = {limit * 1e12:.1f}")
