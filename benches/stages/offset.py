"""Bench offset: static phase offset of the PFD, pump and injection mux legs at one corner."""

import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from harness import (LOOP_CORE, T_REF, BenchError, choose_start, core_instance, drivers, levels, loop_core, run_deck,
                     saved_transient)
from model import measure

N = 8
POINTS_PER_CYCLE = 100
BENCH_CAP = 1e-9
SHARP_EDGE = 50e-12
SLOW_EDGE = 1e-9

# We aim the middle of the two held runs at a small lead, because a lag of more than about
# half a stage delay can stall the ring for a whole reference period.
AIM_LEAD = 10e-12
VCTRL_SPREAD = 0.01
START_VCTRL = 0.9

# Aimed runs beyond the first three sharp and two slow ones, at most MORE_RUNS an edge, until a run
# lies within NEAR of zero charge on each side. PAST puts an aimed run across zero charge despite a
# few ps of aim error.
MORE_RUNS = 2
NEAR = 20e-12
PAST = 5e-12

REF_DELAY = 2.5e-9
SETTLE_CYCLES = 1
MEASURE_CYCLES = 2


def core_with_vctrl(setup):
    """The loop fixture's core with VCTRL brought out as a port, so the bench can hold it. The held runs keep
    CNT_EN low as the loop does, so the counter beyond its FB buffer is left out."""
    counter, core = loop_core(setup).split(f".subckt {LOOP_CORE}", 1)
    lines = (f".subckt {LOOP_CORE}" + core).rstrip("\n").splitlines()
    header_end = 1
    while lines[header_end].startswith("+"):
        header_end += 1
    lines.insert(header_end, "+ VCTRL")
    lines[0] = lines[0].replace(LOOP_CORE, "safvane_core_vctrl", 1)
    lines[-1] = ".ends safvane_core_vctrl"
    return counter + "\n".join(lines) + "\n"


def held_core(setup, vctrl):
    instance = core_instance().replace(" safvane_core\n", " vctrl safvane_core_vctrl\n")
    if instance == core_instance():
        raise BenchError("core_instance() no longer ends in safvane_core")
    # The operating point failed to converge at tt with VCTRL held at 0.848 V, so it is found at
    # mid control and a source in series with the bench capacitor moves VCTRL within the first ns.
    move = vctrl - START_VCTRL
    return (core_with_vctrl(setup) + drivers() + instance +
            f"vcharge vctrl vctrl_cap pwl(0 0 0.2n 0 1.2n {move:.5f})\ncbench vctrl_cap 0 {BENCH_CAP:g}\n"
            f".ic v(vctrl)={START_VCTRL} v(vctrl_cap)={START_VCTRL} v(xcore.a)=0\n")


def reference_edges(edges):
    """REFCLK from ramps behind a kit resistor; each edge is (time of its midpoint, 10 to 90 % rise)."""
    points = ["0 0"]
    for middle, rise in edges:
        ramp = rise / 0.8
        points += [f"{middle - ramp / 2:.6e} 0", f"{middle + ramp / 2:.6e} {{vdd}}",
                   f"{middle + T_REF / 2 - ramp / 2:.6e} {{vdd}}", f"{middle + T_REF / 2 + ramp / 2:.6e} 0"]
    lines, row = [], "vref refsrc 0 pwl("
    for point in points:
        if len(row) > 200:
            lines.append(row)
            row = "+ "
        row += point + " "
    lines.append(row + ")")
    return "\n".join(lines) + "\nxrefres refsrc refclk 0 sky130_fd_pr__res_high_po w=1.41 l=0.9\n"


# Start point

def start_point(setup):
    """Band and VCTRL from the loop fixture's tuning runs, as the loop bench starts: the band whose line
    at mid control is nearest the target, so its VCTRL lies nearest mid control."""
    band, vctrl, _, kvco, _ = choose_start(setup, N, AIM_LEAD, loop=True)
    if not 0.45 < vctrl < 1.35:
        raise BenchError(f"band {band} needs VCTRL at the end of 0.45 to 1.35 V for {N / (T_REF - AIM_LEAD) / 1e6:.2f} MHz")
    if not kvco > 0:
        raise BenchError(f"band {band}: the line does not speed up with VCTRL ({kvco / 1e6:.1f} MHz/V)")
    return band, vctrl, kvco


# Held runs

def held_run(setup, name, band, vctrl, kind):
    """Injection and pump on, VCTRL held by the bench capacitor: error at A and pump charge of each measured cycle."""
    inject_first = REF_DELAY + T_REF
    rise = SLOW_EDGE if kind == "slow" else SHARP_EDGE
    count = 2 + SETTLE_CYCLES + MEASURE_CYCLES
    edges = [(REF_DELAY + k * T_REF, rise if k >= 2 else SHARP_EDGE) for k in range(count)]
    stop = edges[-1][0] + T_REF / 2
    step = T_REF / N / POINTS_PER_CYCLE
    inj_on = inject_first - T_REF / 2
    pd_on = inject_first + T_REF / 2
    vectors = "v(refclk) v(xcore.fb) v(xcore.a) i(vcharge)"
    body = (held_core(setup, vctrl) + reference_edges(edges) + levels(band, 15, 16, "x", "x") +
            f"vinjsrc injsrc 0 pwl(0 {{vdd}} {inj_on:.6e} {{vdd}} {inj_on + 50e-12:.6e} 0)\n"
            "xinjdrv injsrc inj_en vbench 0 bench_level\n"
            f"vpdsrc pdsrc 0 pwl(0 {{vdd}} {pd_on:.6e} {{vdd}} {pd_on + 50e-12:.6e} 0)\n"
            "xpddrv pdsrc pd_en vbench 0 bench_level\n" +
            saved_transient(name, vectors, step, stop))
    run_deck(setup, name, body, 45)
    data = measure.read_wrdata(setup.folder / f"{name}.txt")

    t, half = data["time"], setup.vdd / 2
    middles = np.array([middle for middle, _ in edges])
    ref = measure.crossings(t, data["v(refclk)"], half, "rise")
    if len(ref) != len(middles) or np.max(np.abs(ref - middles)) > T_REF / 4:
        raise BenchError(f"{name}: {len(ref)} reference edges, {len(middles)} expected")
    fb = measure.crossings(t, data["v(xcore.fb)"], half, "rise")
    a = measure.crossings(t, data["v(xcore.a)"], half, "fall")
    period = T_REF / N

    # The pump works around each reference edge, so a cycle's charge is taken between the midpoints.
    current = data["i(vcharge)"]
    points = []
    for edge in ref[2 + SETTLE_CYCLES:]:
        error = measure.mux_errors([edge], fb, a, period, 0.45 * period)[0]
        window = (t >= edge - T_REF / 2) & (t <= edge + T_REF / 2)
        if window.sum() < POINTS_PER_CYCLE:
            raise BenchError(f"{name}: {window.sum()} points in the cycle at {edge * 1e9:.2f} ns")
        charge = float(np.sum(np.diff(t[window]) * (current[window][1:] + current[window][:-1]) / 2))
        points.append((vctrl, error, charge))
    return points


def zero_charge_error(errors, charges):
    """Error at injection where the pump's net charge a cycle crosses zero, from a straight-line fit."""
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.size < 2 or errors.shape != charges.shape or not np.isfinite(errors).all() \
            or not np.isfinite(charges).all():
        raise BenchError(f"zero_charge_error: need two or more finite points, not {errors} and {charges}")
    if np.ptp(errors) <= 0:
        raise BenchError("zero_charge_error: the runs gave the same error")
    slope, intercept = np.polyfit(errors, charges, 1)
    # A lagging line must draw net UP charge, which is positive into VCTRL.
    if not slope > 0:
        raise BenchError(f"zero_charge_error: charge falls as the lag grows (slope {slope:.3g} C/s)")
    zero = -intercept / slope
    span = np.ptp(errors)
    if not errors.min() - span <= zero <= errors.max() + span:
        raise BenchError(f"zero_charge_error: zero charge at {zero * 1e12:.1f} ps, far outside the runs "
                         f"({errors.min() * 1e12:.1f} to {errors.max() * 1e12:.1f} ps)")
    return zero, slope


def control_for(points, error):
    """VCTRL at which the held runs would give this error, from a straight line through them."""
    controls, errors = np.array([(vctrl, value) for vctrl, value, _ in points]).T
    if np.ptp(controls) <= 0:
        raise BenchError("control_for: the runs share one VCTRL")
    slope, intercept = np.polyfit(controls, errors, 1)
    if not slope < 0:
        raise BenchError(f"control_for: the line does not lead more at a higher VCTRL ({slope * 1e9:.3g} ps/mV)")
    return float(np.clip((error - intercept) / slope, 0.45, 1.35))


# Bracketing zero charge

def run_error(run):
    return float(np.mean([error for _, error, _ in run]))


def run_charge(run):
    return float(np.mean([charge for _, _, charge in run]))


def nearest_runs(runs):
    """The run nearest zero charge on the lead side and on the lag side, None where no run lies."""
    below = [run for run in runs if run_charge(run) < 0]
    above = [run for run in runs if run_charge(run) >= 0]
    return max(below, key=run_charge, default=None), min(above, key=run_charge, default=None)


def aim_error(runs, slope):
    """Error of zero charge for aiming the next run: between the nearest runs on each side where both
    exist, otherwise out from the run nearest zero charge along the given slope."""
    low, high = nearest_runs(runs)
    if low is not None and high is not None:
        return zero_charge_error(*zip(*[(error, charge) for _, error, charge in low + high]))[0]
    nearest = high if low is None else low
    return run_error(nearest) - run_charge(nearest) / slope


def next_error(runs, slope):
    """Error to aim the next run at, or None once a run within NEAR of zero charge lies on each side."""
    zero = aim_error(runs, slope)
    low, high = nearest_runs(runs)
    far_low = low is None or zero - run_error(low) > NEAR
    far_high = high is None or run_error(high) - zero > NEAR
    if far_low and far_high:
        return zero
    if far_high:
        return zero + PAST
    if far_low:
        return zero - PAST
    return None


def line_for(runs, kind):
    """Points for aiming a run of this edge: the sharp runs, moved by the slow edge's mean shift from
    their straight line of error against VCTRL."""
    sharp = [point for run in runs["sharp"] for point in run]
    if kind == "sharp":
        return sharp
    fit = np.polyfit([vctrl for vctrl, _, _ in sharp], [error for _, error, _ in sharp], 1)
    shift = np.mean([error - np.polyval(fit, vctrl) for run in runs["slow"] for vctrl, error, _ in run])
    return [(vctrl, error + shift, charge) for vctrl, error, charge in sharp]


def near_zero(runs):
    """Zero-charge error from the nearest run on each side of zero charge; a bench that cannot bracket fails."""
    low, high = nearest_runs(runs)
    if low is None or high is None:
        errors = ", ".join(f"{run_error(run) * 1e12:.1f} ps ({run_charge(run) * 1e15:+.3f} fC)" for run in runs)
        raise BenchError(f"zero charge not bracketed by {len(runs)} held runs: {errors}")
    zero, slope = zero_charge_error(*zip(*[(error, charge) for _, error, charge in low + high]))
    return zero, slope, min(run_error(low), run_error(high)) <= zero <= max(run_error(low), run_error(high))


found = {}


def mismatch_sample(setup):
    return re.search(r"(?mi)^\.param\s+MC_MM_SWITCH\s*=\s*1\b", setup.header) is not None


def offsets(setup):
    """Each edge's zero-charge error, from held runs aimed at it; the slow edge not in a mismatch sample, which
    feeds only the sharp-edge row."""
    with_slow = not mismatch_sample(setup)
    key = (setup.folder, with_slow)
    if key in found:
        return found[key]
    band, vctrl, kvco = start_point(setup)
    held = lambda job: held_run(setup, *job)
    runs = {"sharp": [], "slow": []}
    with ThreadPoolExecutor(2) as pool:
        # Two sharp runs first, then a sharp run aimed at zero charge beside a slow run at the
        # first setting, which shows how far the slow edge moves the injection.
        runs["sharp"] += pool.map(held, [("offset_sharp0", band, vctrl - VCTRL_SPREAD, "sharp"),
                                         ("offset_sharp1", band, vctrl + VCTRL_SPREAD, "sharp")])
        pair = [point for run in runs["sharp"] for point in run]
        zero, _ = zero_charge_error([error for _, error, _ in pair], [charge for _, _, charge in pair])
        jobs = [("offset_sharp2", band, control_for(pair, zero), "sharp")]
        if with_slow:
            jobs.append(("offset_slow0", band, vctrl, "slow"))
        for job, run in zip(jobs, pool.map(held, jobs)):
            runs[job[3]].append(run)

        # The charge bends with the error (at ff it steepens on the lag side), so the first pair's straight
        # line can aim well off and further runs are aimed from the runs nearest zero charge.
        sharp = [point for run in runs["sharp"] for point in run]
        slope = zero_charge_error(*zip(*[(error, charge) for _, error, charge in sharp]))[1]
        aims = {"sharp": next_error(runs["sharp"], slope)}
        limits = {"sharp": 3 + MORE_RUNS}
        if with_slow:
            aims["slow"] = aim_error(runs["sharp"], slope)
            limits["slow"] = 2 + MORE_RUNS
        while True:
            jobs = [(f"offset_{kind}{len(runs[kind])}", band, control_for(line_for(runs, kind), error), kind)
                    for kind, error in aims.items() if error is not None and len(runs[kind]) < limits[kind]]
            if not jobs:
                break
            for job, run in zip(jobs, pool.map(held, jobs)):
                runs[job[3]].append(run)
            aims = {kind: next_error(runs[kind], slope) for kind in aims}

    result = {"band": band, "vctrl": vctrl, "kvco": kvco, "points": {}}
    for kind in aims:
        result[kind] = near_zero(runs[kind])
        result["points"][kind] = [point for run in runs[kind] for point in run]
    found[key] = result
    return result


def run(setup, options):
    result = offsets(setup)
    print(f"start_band = {result['band']}")
    print(f"start_vctrl_v = {result['vctrl']:.4f}")
    print(f"kvco_mhz_per_v = {result['kvco'] / 1e6:.1f}")
    for kind in [kind for kind in ("sharp", "slow") if kind in result]:
        for index, (vctrl, error, charge) in enumerate(result["points"][kind]):
            print(f"{kind}_vctrl{index}_v = {vctrl:.4f}")
            print(f"{kind}_error{index}_ps = {error * 1e12:.3f}")
            print(f"{kind}_charge{index}_fc = {charge * 1e15:.4f}")
        zero, slope, inside = result[kind]
        print(f"{kind}_slope_ua = {slope * 1e6:.2f}")
        print(f"{kind}_bracketed = {int(inside)}")
    sharp = result["sharp"][0]
    print(f"systematic_ps = {sharp * 1e12:.3f}")
    print(f"static_ps = {abs(sharp) * 1e12:.3f}")
    if "slow" in result:
        slow = result["slow"][0]
        print(f"slow_edge_signed_ps = {slow * 1e12:.3f}")
        print(f"slow_edge_ps = {abs(slow) * 1e12:.3f}")
