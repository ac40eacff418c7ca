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


def near_zero(points):
    errors = [error for _, error, _ in points]
    charges = [charge for _, _, charge in points]
    zero, slope = zero_charge_error(errors, charges)
    return zero, slope, min(errors) <= zero <= max(errors)


found = {}


def mismatch_sample(setup):
    return re.search(r"(?mi)^\.param\s+MC_MM_SWITCH\s*=\s*1\b", setup.header) is not None


def offsets(setup, slow=True):
    """Each edge's zero-charge error, from held runs aimed at it; the slow edge only where asked and not in a
    mismatch sample."""
    with_slow = slow and not mismatch_sample(setup)
    key = (setup.folder, with_slow)
    if key in found:
        return found[key]
    band, vctrl, kvco = start_point(setup)
    held = lambda job: held_run(setup, *job)
    sharp, slow = [], []
    with ThreadPoolExecutor(2) as pool:
        # Two sharp runs first, then a sharp run aimed at zero charge beside a slow run at the
        # first setting, which shows how far the slow edge moves the injection.
        results = list(pool.map(held, [("offset_sharp0", band, vctrl - VCTRL_SPREAD, "sharp"),
                                      ("offset_sharp1", band, vctrl + VCTRL_SPREAD, "sharp")]))
        sharp += results[0] + results[1]
        errors, charges = np.array([(error, charge) for _, error, charge in sharp]).T
        slope, intercept = np.polyfit(errors, charges, 1)
        if not slope > 0:
            raise BenchError(f"charge falls as the lag grows (slope {slope:.3g} C/s)")
        zero = -intercept / slope
        aimed = control_for(sharp, zero)
        if not with_slow:
            # A mismatch sample only feeds the sharp-edge row, and the model only needs the sharp edge too.
            sharp += held(("offset_sharp2", band, aimed, "sharp"))
            result = {"band": band, "vctrl": vctrl, "kvco": kvco, "sharp": near_zero(sharp), "points": {"sharp": sharp}}
            found[key] = result
            return result
        results = list(pool.map(held, [("offset_sharp2", band, aimed, "sharp"),
                                      ("offset_slow0", band, vctrl, "slow")]))
        sharp += results[0]
        slow += results[1]
        # The first pair sits symmetrically about the slow run's VCTRL.
        shift = np.mean([error for _, error, _ in slow]) - np.mean([error for _, error, _ in sharp[:2 * MEASURE_CYCLES]])
        slow_aimed = control_for([(control, error + shift, charge) for control, error, charge in sharp], zero)
        slow += held(("offset_slow1", band, slow_aimed, "slow"))
    result = {"band": band, "vctrl": vctrl, "kvco": kvco, "sharp": near_zero(sharp), "slow": near_zero(slow),
              "points": {"sharp": sharp, "slow": slow}}
    found[key] = result
    return result


def measure_offset(setup, edge="sharp"):
    """Static offset in seconds at the mux output A, negative for a line that leads; edge is 'sharp' or 'slow'."""
    if edge not in ("sharp", "slow"):
        raise BenchError(f"measure_offset: edge must be 'sharp' or 'slow', not {edge!r}")
    result = offsets(setup, slow=edge == "slow")
    if edge not in result:
        raise BenchError(f"measure_offset: no {edge} edge measured in a mismatch sample")
    return result[edge][0]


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
