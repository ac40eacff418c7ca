"""Bench loop_n6: ten reference cycles of the transistor loop at N=6, started near lock."""

import numpy as np

from harness import (T_REF, BenchError, choose_start, core_instance, drivers, levels, reference_source, run_deck)
from model import measure

N = 6
REF_DELAY = 5e-9
LEAD_START = 100e-12
CYCLES = 10
COUNTED = 8
POINTS_PER_CYCLE = 100

# VCTRL moves about 2 mV a cycle at 100 ps of error, so a smaller change is taken as none.
LEAST_CHANGE = 1e-3


def add_arguments(parser):
    parser.add_argument("--icp", type=int, default=15)


def run(setup, options):
    band, vctrl, frequency, kvco = choose_start(setup, N, LEAD_START)
    print(f"start_band = {band}")
    print(f"start_vctrl_v = {vctrl:.4f}")
    print(f"start_freq_mhz = {frequency / 1e6:.2f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")

    # INJ_EN leaves a REFCLK falling-edge register, and the pump waits for the second injection.
    inject_first = REF_DELAY + 2 * T_REF
    edges = [REF_DELAY + k * T_REF for k in range(CYCLES + 3)]
    inj_on = inject_first - T_REF / 2
    pd_on = inject_first + T_REF / 2
    line_period = T_REF / N
    stop = inject_first + CYCLES * T_REF + line_period
    step = line_period / POINTS_PER_CYCLE
    vectors = "v(refclk) v(xcore.fb) v(xcore.a) v(xcore.vctrl)"
    body = (drivers() + core_instance() + reference_source(edges) +
            levels(band, options.icp, 16, "x", "x", n6=1) +
            f"vinjsrc injsrc 0 pwl(0 {{vdd}} {inj_on:.6e} {{vdd}} {inj_on + 50e-12:.6e} 0)\n"
            "xinjdrv injsrc inj_en vbench 0 bench_level\n"
            f"vpdsrc pdsrc 0 pwl(0 {{vdd}} {pd_on:.6e} {{vdd}} {pd_on + 50e-12:.6e} 0)\n"
            "xpddrv pdsrc pd_en vbench 0 bench_level\n"
            f".ic v(xcore.vctrl)={vctrl} v(xcore.a)=0\n"
            f".save {vectors}\n"
            ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            f"tran {step:.4e} {stop:.6e} 0 {step:.4e}\n"
            f"wrdata loop_n6.txt {vectors}\n.endc\n")
    run_deck(setup, "loop_n6", body, 30)
    data = measure.read_wrdata(setup.folder / "loop_n6.txt")

    t, half = data["time"], setup.vdd / 2
    ref = measure.crossings(t, data["v(refclk)"], half, "rise")
    ref = ref[ref > inject_first - T_REF / 4]
    if len(ref) != CYCLES + 1:
        raise BenchError(f"{len(ref)} reference edges from the first injection on, {CYCLES + 1} expected")
    fb = measure.crossings(t, data["v(xcore.fb)"], half, "rise")
    a = measure.crossings(t, data["v(xcore.a)"], half, "fall")

    # A window runs from half a line period after one reference edge to half a period after the next,
    # so the line's edge at injection falls in the period it ends, lead or lag.
    counts = np.array([np.count_nonzero((fb > ref[k] + line_period / 2) & (fb <= ref[k + 1] + line_period / 2))
                       for k in range(CYCLES)])
    cycles_error = int(np.max(np.abs(counts[-COUNTED:] - N)))

    print("cycles per reference period: " + " ".join(str(count) for count in counts))
    print(f"cycles_error = {cycles_error}")

    # The first injection waits for REF, so its error is not a phase error.
    errors = measure.mux_errors(ref[1:], fb, a, line_period, 0.45 * line_period)
    change = float(np.interp(ref[-1], t, data["v(xcore.vctrl)"]) - np.interp(pd_on, t, data["v(xcore.vctrl)"]))
    # A negative error is a lead, which a lower line frequency reduces.
    wanted = np.sign(np.mean(errors))
    correction_ok = int(abs(change) >= LEAST_CHANGE and np.sign(kvco * change) == wanted)

    print("errors at injection (ps): " + " ".join(f"{value * 1e12:.1f}" for value in errors))
    print(f"start_error_ps = {errors[0] * 1e12:.2f}")
    print(f"mean_error_ps = {np.mean(errors) * 1e12:.2f}")
    print(f"vctrl_change_mv = {change * 1e3:.2f}")
    print(f"correction_ok = {correction_ok}")
