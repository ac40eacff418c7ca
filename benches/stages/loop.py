"""Bench loop: the whole transistor loop at one corner."""

from concurrent.futures import ThreadPoolExecutor

import numpy as np

from harness import LOOP_POINTS, T_REF, BenchError, choose_start, closed_loop, line_frequency, search_band
from model import loop as model_loop
from model import measure
from stages import model as model_stage

REF_DELAY = 5e-9
LEAD_START = 50e-12
STEP = 100e-12
# 50 ps of start error decays to about 2 ps in 32 cycles at the smallest beta from the settling (0.097, ss).
SETTLE_CYCLES = 32
# The lock window is the last LOCK_CYCLES of the spur window, just before the step.
SPUR_CYCLES = 20
LOCK_CYCLES = 10
STEP_CYCLES = 30
TOTAL_CYCLES = SETTLE_CYCLES + SPUR_CYCLES + STEP_CYCLES


def add_arguments(parser):
    parser.add_argument("--icp", type=int, help="design run: this ICP code in place of the trimmed one")


def loop_run(setup, band, vctrl, icp, n, probes=()):
    """The loop fixture closed: aligned start, settle, spur window ending in the lock window, then a
    100 ps delay step of REF."""
    inject_first = REF_DELAY + 2 * T_REF
    step_edge = 2 + SETTLE_CYCLES + SPUR_CYCLES
    edges = [REF_DELAY + k * T_REF + (STEP if k >= step_edge else 0) for k in range(TOTAL_CYCLES + 3)]
    stop = inject_first + TOTAL_CYCLES * T_REF + T_REF / 2
    vectors = " ".join(["v(refclk) v(xcore.fb) v(xcore.a) v(clkout) v(xcore.vctrl) i(vdd)", *probes])
    data = closed_loop(setup, "loop", band, vctrl, icp, n, edges, stop, inject_first, vectors, 75)
    return data, inject_first


def loop_figures(setup, data, inject_first, n):
    t, half = data["time"], setup.vdd / 2
    ref = measure.crossings(t, data["v(refclk)"], half, "rise")
    fb = measure.crossings(t, data["v(xcore.fb)"], half, "rise")
    a = measure.crossings(t, data["v(xcore.a)"], half, "fall")
    out = measure.crossings(t, data["v(clkout)"], half, "rise")
    ref = ref[ref > inject_first - T_REF / 4]
    if len(ref) < TOTAL_CYCLES:
        raise BenchError(f"only {len(ref)} reference edges after the first injection, {TOTAL_CYCLES} expected")
    # The ring waits for REF at the first injection, so its error is not a phase error.
    period = T_REF / n
    errors = np.concatenate([[np.nan], measure.mux_errors(ref[1:TOTAL_CYCLES], fb, a, period, 0.45 * period)])

    spur_from = SETTLE_CYCLES
    step_at = spur_from + SPUR_CYCLES
    spur_edges = out[(out >= ref[spur_from] - T_REF / (2 * n)) & (out < ref[step_at] + T_REF / (2 * n))]
    spur_edges = spur_edges[:SPUR_CYCLES * n + 1]
    if len(spur_edges) != SPUR_CYCLES * n + 1:
        raise BenchError(f"{len(spur_edges)} output edges in the spur window, {SPUR_CYCLES * n + 1} expected")
    locked = errors[step_at - LOCK_CYCLES:step_at]
    after = errors[step_at + 1:]
    current = -data["i(vdd)"]

    # mean VCTRL over the reference periods of the lock window
    window = (t >= ref[step_at - LOCK_CYCLES]) & (t <= ref[step_at])
    if np.count_nonzero(window) < 2:
        raise BenchError("no VCTRL samples in the lock window")
    held = np.trapezoid(data["v(xcore.vctrl)"][window], t[window]) / (t[window][-1] - t[window][0])

    # CLKOUT's high time over its period in the spur window; the IP has no duty-cycle corrector
    falls = measure.crossings(t, data["v(clkout)"], half, "fall")
    highs = [falls[falls > rise][0] - rise for rise in spur_edges[:-1] if np.any(falls > rise)]
    if len(highs) != len(spur_edges) - 1:
        raise BenchError(f"{len(highs)} CLKOUT falls in the spur window, {len(spur_edges) - 1} expected")
    duty = float(np.sum(highs) / (spur_edges[-1] - spur_edges[0]))
    return {
        "lock_error_ps": measure.lock_error(errors[1:step_at], LOCK_CYCLES) * 1e12,
        "spur_dbc": measure.spur_dbc(spur_edges, n),
        "power_mw": measure.average_power(t, current, setup.vdd, ref[spur_from], ref[step_at]) * 1e3,
        "line_freq_mhz": (len(spur_edges) - 1) / (spur_edges[-1] - spur_edges[0]) / 1e6,
        "clkout_duty_pct": duty * 100,
        "start_error_ps": errors[1] * 1e12,
        "spur_start_error_ps": errors[spur_from] * 1e12,
        "static_error_ps": float(np.mean(locked)) * 1e12,
        "lock_vctrl_v": float(held),
        # The first pump-on error carries the wait of the aligned start, so the fit begins one cycle later.
        "beta_settle": measure.settling_beta(errors[2:SETTLE_CYCLES]),
        "beta_step": measure.settling_beta(after - np.mean(locked)),
        "step_errors_ps": (after - np.mean(locked)) * 1e12,
    }


def trim_search(setup, n, band, presets):
    """The logic's preset search and pump trim on the loop fixture's line in one band.

    The searched preset comes from the line measured at preset codes, 4 apart from code 16 until they bracket
    the target, and the searched preset and its two trim codes are measured as well. Returns the record of
    model_loop.trim_from_points: searched preset, trim codes, their 32-cycle counts and the ICP code at
    nominal LSB and C.
    """
    measured = {}
    wanted = {16}
    # a searched preset can move by one as points are added, which asks for its trim codes once more
    for _ in range(8):
        codes = sorted(wanted)
        with ThreadPoolExecutor(2) as pool:
            measured.update(zip(codes, pool.map(lambda code: line_frequency(setup, band, presets[code], n), codes)))
        wanted = model_loop.preset_search_points(measured, n, 1 / T_REF)[1]
        if not wanted:
            return model_loop.trim_from_points(measured, n, 1 / T_REF)
    raise BenchError(f"N={n}, band {band}: the preset search on measured codes did not settle ({sorted(measured)})")


def trimmed_code(setup, n, band, presets=None):
    """ICP code that the logic's trim gives, at the searched preset -4 and +4 codes."""
    presets = presets or model_loop.nominal_params().preset_volts
    return trim_search(setup, n, band, presets)["code"]


def model_errors(fit, pump_current, c_loop, n, lock_vctrl):
    """The model's 29 errors after the step, fed with what this bench measured at its corner.

    The fitted tuning is moved so that the model locks at the transistor loop's own lock VCTRL, where the
    pump current was measured, and its gain there is the fit's local slope. The table spans 0.1 V either side,
    far more than the step moves VCTRL, and no further, so that the quadratic is not read far outside the
    codes it was fitted through.
    """
    volts = np.round(np.arange(max(lock_vctrl - 0.1, model_loop.VCTRL_MIN), min(lock_vctrl + 0.1, model_loop.VCTRL_MAX),
                               0.005), 4)
    hertz = np.polyval(fit, volts) - np.polyval(fit, lock_vctrl) + n / T_REF
    if np.any(np.diff(hertz) <= 0):
        raise BenchError(f"the fitted tuning does not rise within 0.1 V of the lock VCTRL {lock_vctrl:.3f} V")
    params = model_loop.Params(tuning={0: (tuple(volts), tuple(hertz))}, icp_lsb=pump_current, c_loop=c_loop)
    return model_loop.step_response(params, n, 0, 1, settle=SETTLE_CYCLES + SPUR_CYCLES, lock=LOCK_CYCLES,
                                    after=STEP_CYCLES - 1, reference_delay=STEP)


def start_point(setup, n, presets, lead=LEAD_START):
    """Band, VCTRL, frequency, KVCO and tuning fit of the loop's start, and the logic's trim there.

    The band is found as for the start, then the logic's preset search and trim run in it, and the tuning is
    fitted through the codes that the trim counts.
    """
    band = search_band(lambda band: line_frequency(setup, band, 0.9, n), n / (T_REF - lead))
    trim = trim_search(setup, n, band, presets)
    controls = tuple(presets[code] for code in (trim["codes"][0], trim["searched"], trim["codes"][1]))
    return (*choose_start(setup, n, lead, controls=controls, loop=True), trim)


def run(setup, options, n=8):
    presets, _, c_loop = model_stage.measure_filter(setup)
    band, vctrl, frequency, kvco, fit, trim = start_point(setup, n, presets)

    # pump and capacitor as built, trim as the logic computes it
    pump = model_stage.measure_pump(setup)
    icp = options.icp if options.icp is not None else trim["code"]
    print(f"loop_fixture = line_counter cut to its FB buffer (CNT_EN held low), {LOOP_POINTS} steps a line period")
    print(f"start_band = {band}")
    print(f"start_vctrl_v = {vctrl:.4f}")
    print(f"start_freq_mhz = {frequency / 1e6:.2f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"searched_preset = {trim['searched']}")
    print(f"trim_codes = {trim['codes'][0]} {trim['codes'][1]}")
    print(f"trim_count_delta = {trim['delta']}")
    print(f"icp_code = {icp}")
    print(f"icp_ua = {pump['current'][icp] * 1e6:.3f}")
    print(f"c_loop_pf = {c_loop * 1e12:.4f}")

    data, inject_first = loop_run(setup, band, vctrl, icp, n)
    figures = loop_figures(setup, data, inject_first, n)
    errors = figures.pop("step_errors_ps")

    # the comparison reads ICP and KVCO at the lock window's VCTRL
    lock_vctrl = figures["lock_vctrl_v"]
    icp_lock = model_stage.measure_pump(setup, vctrl=lock_vctrl)["current"][icp]
    figures["icp_lock_ua"] = icp_lock * 1e6
    figures["kvco_lock_mhz_per_v"] = float(np.polyval(np.polyder(fit), lock_vctrl)) / 1e6
    predicted = model_errors(fit, icp_lock, c_loop, n, lock_vctrl) * 1e12
    figures["model_error_pct"] = 100 * float(np.max(np.abs(predicted - errors)) / np.max(np.abs(errors)))
    figures["step_sign_changes"] = int(np.sum(np.diff(np.sign(errors)) != 0))
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print("step errors after the step cycle (ps): " + " ".join(f"{value:.1f}" for value in errors))
    print("model errors after the step cycle (ps): " + " ".join(f"{value:.1f}" for value in predicted))
