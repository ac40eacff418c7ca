"""Bench loop_n6: ten reference cycles of the transistor loop at N=6, started near lock.

The loop fixture of bench loop: the core with line_counter cut to its FB buffer, CNT_EN held low.
"""

import numpy as np

from harness import LOOP_POINTS, T_REF, choose_start, closed_loop, injection_windows
from model import measure

N = 6
REF_DELAY = 5e-9
LEAD_START = 100e-12
CYCLES = 10
COUNTED = 8

# VCTRL moves about 2 mV a cycle at 100 ps of error, so a smaller change is taken as none.
LEAST_CHANGE = 1e-3


def add_arguments(parser):
    parser.add_argument("--icp", type=int, default=15)


def run(setup, options):
    band, vctrl, frequency, kvco, _ = choose_start(setup, N, LEAD_START, loop=True)
    print(f"loop_fixture = line_counter cut to its FB buffer (CNT_EN held low), {LOOP_POINTS} steps a line period")
    print(f"start_band = {band}")
    print(f"start_vctrl_v = {vctrl:.4f}")
    print(f"start_freq_mhz = {frequency / 1e6:.2f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")

    # INJ_EN leaves a REFCLK falling-edge register, and the pump waits for the second injection.
    inject_first = REF_DELAY + 2 * T_REF
    edges = [REF_DELAY + k * T_REF for k in range(CYCLES + 3)]
    line_period = T_REF / N
    stop = inject_first + CYCLES * T_REF + line_period
    vectors = "v(refclk) v(xcore.fb) v(xcore.a) v(xcore.vctrl)"
    data = closed_loop(setup, "loop_n6", band, vctrl, options.icp, N, edges, stop, inject_first, vectors, 30)
    pd_on = inject_first + T_REF / 2

    t = data["time"]
    ref, fb, a, counts = injection_windows(setup, data, inject_first, CYCLES, N)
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
