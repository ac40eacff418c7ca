"""Bench loop: the whole transistor loop at one corner."""

import numpy as np

from harness import (T_REF, BenchError, choose_start, core_instance, drivers, levels, line_frequency,
                     reference_source, run_deck)
from model import loop as model_loop
from model import measure
from stages import model as model_stage

REF_DELAY = 5e-9
LEAD_START = 100e-12
STEP = 100e-12
SETTLE_CYCLES = 60
SPUR_CYCLES = 20
LOCK_CYCLES = 10
STEP_CYCLES = 30
POINTS_PER_CYCLE = 100


def add_arguments(parser):
    parser.add_argument("--icp", type=int, help="design run: this ICP code in place of the trimmed one")


def loop_run(setup, band, vctrl, icp, n, probes=()):
    """The whole transistor loop: aligned start, settle, spur and lock windows, then a 100 ps delay step of REF."""
    cycles = SETTLE_CYCLES + SPUR_CYCLES + LOCK_CYCLES + STEP_CYCLES
    inject_first = REF_DELAY + 2 * T_REF
    edges = [REF_DELAY + k * T_REF + (STEP if k >= 2 + SETTLE_CYCLES + SPUR_CYCLES + LOCK_CYCLES else 0)
             for k in range(cycles + 3)]
    stop = inject_first + cycles * T_REF + T_REF / 2
    step = T_REF / n / POINTS_PER_CYCLE
    # INJ_EN leaves a REFCLK falling-edge register; the pump waits for the second injection.
    inj_on = inject_first - T_REF / 2
    pd_on = inject_first + T_REF / 2
    vectors = " ".join(["v(refclk) v(xcore.fb) v(xcore.a) v(clkout) v(xcore.vctrl) i(vdd)", *probes])
    body = (drivers() + core_instance() + reference_source(edges) +
            levels(band, icp, 16, "x", "x", n6=int(n == 6)) +
            f"vinjsrc injsrc 0 pwl(0 {{vdd}} {inj_on:.6e} {{vdd}} {inj_on + 50e-12:.6e} 0)\n"
            "xinjdrv injsrc inj_en vbench 0 bench_level\n"
            f"vpdsrc pdsrc 0 pwl(0 {{vdd}} {pd_on:.6e} {{vdd}} {pd_on + 50e-12:.6e} 0)\n"
            "xpddrv pdsrc pd_en vbench 0 bench_level\n"
            f".ic v(xcore.vctrl)={vctrl} v(xcore.a)=0\n"
            f".save {vectors}\n"
            ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            f"tran {step:.4e} {stop:.6e} 0 {step:.4e}\n"
            f"wrdata loop.txt {vectors}\n.endc\n")
    run_deck(setup, "loop", body, 60)
    return measure.read_wrdata(setup.folder / "loop.txt"), inject_first


def loop_figures(setup, data, inject_first, n):
    t, half = data["time"], setup.vdd / 2
    ref = measure.crossings(t, data["v(refclk)"], half, "rise")
    fb = measure.crossings(t, data["v(xcore.fb)"], half, "rise")
    a = measure.crossings(t, data["v(xcore.a)"], half, "fall")
    out = measure.crossings(t, data["v(clkout)"], half, "rise")
    ref = ref[ref > inject_first - T_REF / 4]
    total = SETTLE_CYCLES + SPUR_CYCLES + LOCK_CYCLES + STEP_CYCLES
    if len(ref) < total:
        raise BenchError(f"only {len(ref)} reference edges after the first injection, {total} expected")
    # The ring waits for REF at the first injection, so its error is not a phase error.
    period = T_REF / n
    errors = np.concatenate([[np.nan], measure.mux_errors(ref[1:total], fb, a, period, 0.45 * period)])

    spur_from = SETTLE_CYCLES
    lock_from = spur_from + SPUR_CYCLES
    step_at = lock_from + LOCK_CYCLES
    spur_edges = out[(out >= ref[spur_from] - T_REF / (2 * n)) & (out < ref[lock_from] + T_REF / (2 * n))]
    spur_edges = spur_edges[:SPUR_CYCLES * n + 1]
    if len(spur_edges) != SPUR_CYCLES * n + 1:
        raise BenchError(f"{len(spur_edges)} output edges in the spur window, {SPUR_CYCLES * n + 1} expected")
    locked = errors[lock_from:step_at]
    after = errors[step_at + 1:]
    current = -data["i(vdd)"]
    return {
        "lock_error_ps": measure.lock_error(errors[1:step_at], LOCK_CYCLES) * 1e12,
        "spur_dbc": measure.spur_dbc(spur_edges, n),
        "power_mw": measure.average_power(t, current, setup.vdd, ref[spur_from], ref[step_at]) * 1e3,
        "line_freq_mhz": (len(spur_edges) - 1) / (spur_edges[-1] - spur_edges[0]) / 1e6,
        "start_error_ps": errors[1] * 1e12,
        "spur_start_error_ps": errors[spur_from] * 1e12,
        "static_error_ps": float(np.mean(locked)) * 1e12,
        # The first pump-on error carries the wait of the aligned start, so the fit begins one cycle later.
        "beta_settle": measure.settling_beta(errors[2:SETTLE_CYCLES]),
        "beta_step": measure.settling_beta(after - np.mean(locked)),
        "step_errors_ps": (after - np.mean(locked)) * 1e12,
    }


def trimmed_code(setup, n, band):
    """ICP code the logic's trim gives: KVCO from 16-cycle counts at presets 6 and 25, nominal LSB and C."""
    presets = model_loop.nominal_params().preset_volts
    low, high = (model_stage.count(line_frequency(setup, band, presets[code]), model_loop.KVCO_WINDOW)
                 for code in model_loop.KVCO_CODES)
    return model_loop.trim_code(n, high - low)


def model_errors(band, fit, pump_current, c_loop, n):
    """The model's 29 errors after the step, fed with what this bench measured at its corner."""
    volts = np.round(np.arange(0.45, 1.3501, 0.025), 4)
    tuning = {band: (tuple(volts), tuple(np.polyval(fit, volts)))}
    params = model_loop.Params(tuning=tuning, icp_lsb=pump_current, c_loop=c_loop)
    return model_loop.step_response(params, n, band, 1, settle=SETTLE_CYCLES, lock=LOCK_CYCLES,
                                    after=STEP_CYCLES - 1, reference_delay=STEP)


def run(setup, options, n=8):
    presets = model_loop.nominal_params().preset_volts
    controls = (presets[model_loop.KVCO_CODES[0]], presets[16], presets[model_loop.KVCO_CODES[1]])
    band, vctrl, frequency, kvco = choose_start(setup, n, LEAD_START, controls=controls)
    fit = np.polyfit(controls, [line_frequency(setup, band, control) for control in controls], 2)

    # pump and capacitor as built, trim as the logic computes it
    pump = model_stage.measure_pump(setup)
    c_loop = model_stage.measure_filter(setup)[2]
    icp = options.icp if options.icp is not None else trimmed_code(setup, n, band)
    print(f"start_band = {band}")
    print(f"start_vctrl_v = {vctrl:.4f}")
    print(f"start_freq_mhz = {frequency / 1e6:.2f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"icp_code = {icp}")
    print(f"icp_ua = {pump['current'][icp] * 1e6:.3f}")
    print(f"c_loop_pf = {c_loop * 1e12:.4f}")

    data, inject_first = loop_run(setup, band, vctrl, icp, n)
    figures = loop_figures(setup, data, inject_first, n)
    errors = figures.pop("step_errors_ps")
    predicted = model_errors(band, fit, pump["current"][icp], c_loop, n) * 1e12
    figures["model_error_pct"] = 100 * float(np.max(np.abs(predicted - errors)) / np.max(np.abs(errors)))
    figures["step_sign_changes"] = int(np.sum(np.diff(np.sign(errors)) != 0))
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print("step errors after the step cycle (ps): " + " ".join(f"{value:.1f}" for value in errors))
    print("model errors after the step cycle (ps): " + " ".join(f"{value:.1f}" for value in predicted))
