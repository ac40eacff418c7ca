"""Bench supply_step: the transistor loop near lock at N=8 while VDD drops or rises by 50 mV in 1 ns."""

from concurrent.futures import ThreadPoolExecutor

import numpy as np

from harness import T_REF, closed_loop, injection_windows
from model import measure
from stages import loop as loop_stage
from stages import model as model_stage

N = 8
REF_DELAY = 5e-9
LEAD_START = 30e-12
SETTLE = 8
AFTER = 8
CYCLES = SETTLE + AFTER
STEP_VOLTS = 0.05
STEP_EDGE = 1e-9


def supply_line(setup, change, at):
    level = setup.vdd + change
    return (f"vdd vdd 0 pwl(0 {setup.vdd} {at:.6e} {setup.vdd} {at + STEP_EDGE:.6e} {level:.4f})\n")


def step_run(setup, band, vctrl, icp, change, name):
    """The loop fixture from a small lead; VDD moves a quarter period after the reference edge SETTLE."""
    inject_first = REF_DELAY + 2 * T_REF
    edges = [REF_DELAY + k * T_REF for k in range(CYCLES + 3)]
    at = inject_first + SETTLE * T_REF + T_REF / 4
    stop = inject_first + CYCLES * T_REF + T_REF / N
    vectors = "v(refclk) v(xcore.fb) v(xcore.a) v(xcore.vctrl)"
    data = closed_loop(setup, name, band, vctrl, icp, N, edges, stop, inject_first, vectors, 30,
                       supply=supply_line(setup, change, at))

    ref, fb, a, counts = injection_windows(setup, data, inject_first, CYCLES, N)
    period = T_REF / N
    try:
        errors = measure.mux_errors(ref[1:], fb, a, period, 0.45 * period)
    except measure.MeasureError as error:
        print(f"{name}: no error at every injection ({error}), the line slipped")
        errors = None
    return counts, errors


def run(setup, options):
    # the start and trim of bench loop, from the same tuning runs
    presets = model_stage.measure_filter(setup)[0]
    band, vctrl, frequency, kvco, _, trim = loop_stage.start_point(setup, N, presets, LEAD_START)
    icp = trim["code"]
    print(f"start_band = {band}")
    print(f"start_vctrl_v = {vctrl:.4f}")
    print(f"start_freq_mhz = {frequency / 1e6:.2f}")
    print(f"icp_code = {icp}")

    cases = {"droop": -STEP_VOLTS, "rise": STEP_VOLTS}
    with ThreadPoolExecutor(2) as pool:
        results = dict(zip(cases, pool.map(lambda item: step_run(setup, band, vctrl, icp, item[1], item[0]),
                                           cases.items())))

    # Errors are positive when the line lags; errors[SETTLE] is the first injection after the supply moved.
    for case, (counts, errors) in results.items():
        print(f"{case}: cycles per reference period: " + " ".join(str(count) for count in counts))
        print(f"{case}_cycles_error = {int(np.max(np.abs(counts - N)))}")
        if errors is None:
            continue
        after = errors[SETTLE:]
        print(f"{case}: errors at injection (ps): " + " ".join(f"{value * 1e12:.1f}" for value in errors))
        print(f"{case}_error_before_ps = {errors[SETTLE - 1] * 1e12:.2f}")
        print(f"{case}_largest_lag_ps = {max(float(np.max(after)), 0.0) * 1e12:.2f}")
        print(f"{case}_largest_lead_ps = {max(float(-np.min(after)), 0.0) * 1e12:.2f}")
