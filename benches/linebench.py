"""Free-running line runs, band tables, the memory run and band choice, shared by the line stages."""

import os
import threading
from concurrent.futures import Future, ThreadPoolExecutor

import numpy as np

from harness import (LOOP_CORE, T_REF, BenchError, core_instance, core_net, drivers, levels, loop_core,
                     reference_source, run_deck, saved_transient)
from model import measure

BANDS = tuple(range(16))
CONTROLS = (0.45, 0.9, 1.35)
MID_BAND = 8
MID_CONTROL = 0.9

# Free runs
FREE_SETTLE = 12e-9
BAND_SETTLE = 2e-9
BAND_SETTLE_PERIODS = 2.5
BAND_EDGE = 50e-12
FREE_PERIODS = 3
# Run length against the guessed period: wide until a run of this setup has scaled the guess
FIRST_MARGIN = 1.5
LATER_MARGIN = 1.15
STEPS_PER_PERIOD = 50

# The servo's output at tt, band 8 and mid control, as VDD less VNW. The open line holds its wells there.
VNW_DROP_TT = 0.2
OPEN_WELLS = (("vnw", "vdd", VNW_DROP_TT),)

# Bias nets whose mean over a free run's window is kept
BIAS_ROLES = ("vbp", "vbn_fix", "vnw", "vctrl")

# Memory run
MEMORY_LEAD = 35e-12
MEMORY_STEP = 100e-12
REF_DELAY = 5e-9
CYCLES_BEFORE_STEP = 5
CYCLES_AFTER_STEP = 4
MEMORY_POINTS_PER_CYCLE = 100

# VCTRL step of the first-cycle run: a bench current pulse right after an injection, about a pump pulse
KICK_CHARGE = 10e-15
KICK_DELAY = 100e-12
KICK_WIDTH = 200e-12
KICK_EDGE = 20e-12


def jobs():
    """ngspice runs side by side; two while designing on the shared machine, more in CI."""
    return max(1, int(os.environ.get("SAFVANE_JOBS", "2")))


ngspice_slots = threading.BoundedSemaphore(jobs())


def limited_run(setup, name, body, minutes):
    with ngspice_slots:
        try:
            return run_deck(setup, name, body, minutes)
        except BenchError as error:
            # A negative return code is a signal from outside the run, not a failed simulation, so it gets
            # one more try.
            if "ngspice failed (-" not in str(error):
                raise
            return run_deck(setup, name, body, minutes)


def side_by_side(function, items):
    """Call function on every item in threads; the ngspice slots keep the simulator count down."""
    items = list(items)
    if not items:
        return []
    with ThreadPoolExecutor(len(items)) as pool:
        return list(pool.map(function, items))


def frequency_guess(band, vctrl):
    """A rough typical figure, used only to size a run."""
    top = 1.28e9 * (1 + 0.33 * (vctrl - 1.35))
    return top / (1 + 0.09 * (15 - band))


def held_sources(holds):
    """Bench sources that hold bias nets over what drives them: each hold is (role, "vdd" or "ground", volts),
    the net held that far below VDD or above ground."""
    lines = []
    for role, reference, volts in holds:
        if reference == "vdd":
            lines.append(f"vhold_{role} {core_net(role)} 0 {{vdd - {volts:.5f}}}\n")
        elif reference == "ground":
            lines.append(f"vhold_{role} {core_net(role)} 0 {volts:.5f}\n")
        else:
            raise BenchError(f"hold of {role}: reference {reference!r} is neither vdd nor ground")
    return "".join(lines)


def line_core(setup):
    """The loop fixture's core: these runs hold CNT_EN low as the loop does, so the counter beyond its FB
    buffer stays still and is left out."""
    return loop_core(setup) + core_instance(LOOP_CORE)


def free_body(setup, vctrl, band_sources, stop, step, name, holds=()):
    vectors = " ".join(["v(xcore.fb)", *(f"v({core_net(role)})" for role in BIAS_ROLES)])
    preset = "" if "vctrl" in {role for role, _, _ in holds} else f"v({core_net('vctrl')})={vctrl} "
    return (drivers() + line_core(setup) + band_sources + held_sources(holds) +
            "vrefsrc refsrc 0 0\nxrefdrv refsrc refclk vbench 0 bench_clock_driver\n"
            f".ic {preset}v(xcore.a)=0\n" +
            saved_transient(name, vectors, step, stop))


def window_figures(data, window):
    """Frequency over the window's edges, how far its period moved from the first half to the second,
    and the mean of each bias net over the window."""
    periods = np.diff(window)
    half = len(periods) // 2
    inside = (data["time"] >= window[0]) & (data["time"] <= window[-1])
    return {"frequency": (len(window) - 1) / (window[-1] - window[0]),
            "drift": abs(np.mean(periods[half:]) - np.mean(periods[:half])) / np.mean(periods),
            **{role: float(np.mean(data[f"v({core_net(role)})"][inside])) for role in BIAS_ROLES}}


def free_run(setup, band, vctrl, guess, margin, holds=(), tag=""):
    """The line in the core with injection and pump off, VCTRL held by the loop capacitor, one band.

    holds, as held_sources takes them, holds bias nets by bench sources over what drives them.
    """
    name = f"free{tag}_b{band}_v{round(vctrl * 1000)}" + "".join(f"_{role}" for role, _, _ in holds)
    step = 1 / guess / STEPS_PER_PERIOD
    stop = FREE_SETTLE + (FREE_PERIODS + 1) * margin / guess
    limited_run(setup, name, free_body(setup, vctrl, levels(band, 15, 16, 0, 0), stop, step, name, holds), 10)
    data = measure.read_wrdata(setup.folder / f"{name}.txt")
    edges = measure.crossings(data["time"], data["v(xcore.fb)"], setup.vdd / 2, "rise")
    window = edges[edges > FREE_SETTLE][-(FREE_PERIODS + 1):]
    if len(window) < 3:
        raise BenchError(f"{name}: {len(window)} FB edges after {FREE_SETTLE * 1e9:g} ns; the line does not run")
    return window_figures(data, window)


def band_settle(guess):
    return max(BAND_SETTLE, BAND_SETTLE_PERIODS / guess)


def chained_run(setup, bands, vctrl, guesses, margin, name):
    """One transient through several bands at a held VCTRL, the band code stepped as the logic's search does.

    Returns each band's figures, or None for a band that gave too few edges in its window.
    """
    lengths = [band_settle(guess) + (FREE_PERIODS + 1) * margin / guess for guess in guesses]
    starts = np.concatenate([[0], np.cumsum(lengths)])
    starts[1:] += FREE_SETTLE - band_settle(guesses[0])
    step = 1 / max(guesses) / STEPS_PER_PERIOD

    sources = []
    for bit in range(4):
        # bench_level inverts, so its input carries the complement of the code bit
        values = ["0" if band >> bit & 1 else "{vdd}" for band in bands]
        points = [f"0 {values[0]}"]
        for start, before, after in zip(starts[1:-1], values[:-1], values[1:]):
            points += [f"{start:.6e} {before}", f"{start + BAND_EDGE:.6e} {after}"]
        sources.append(f"vbandsrc{bit} bandsrc{bit} 0 pwl({' '.join(points)})\n"
                       f"xbanddrv{bit} bandsrc{bit} band{bit} vbench 0 bench_level\n")
    static = "".join(line + "\n" for line in levels(0, 15, 16, 0, 0).splitlines() if not line.startswith("v_band"))
    limited_run(setup, name, free_body(setup, vctrl, static + "".join(sources), starts[-1], step, name), 30)
    data = measure.read_wrdata(setup.folder / f"{name}.txt")
    edges = measure.crossings(data["time"], data["v(xcore.fb)"], setup.vdd / 2, "rise")

    results = {}
    for band, guess, start, end in zip(bands, guesses, starts[:-1], starts[1:]):
        settled = FREE_SETTLE if start == 0 else start + band_settle(guess)
        window = edges[(edges > settled) & (edges < end)][-(FREE_PERIODS + 1):]
        results[band] = window_figures(data, window) if len(window) >= 3 else None
    return results


class Line:
    """Free-running figures of one setup, each simulated once, from chained or single runs."""

    def __init__(self, setup, tag=""):
        self.setup = setup
        self.tag = tag
        self.futures = {}
        self.lock = threading.Lock()
        self.ratios = []

    def guess(self, band, vctrl):
        """The typical guess, scaled by what this setup's runs so far gave against it, and the run's margin."""
        if not self.ratios:
            return frequency_guess(band, vctrl), FIRST_MARGIN
        return frequency_guess(band, vctrl) * float(np.median(self.ratios)), LATER_MARGIN

    def _claim(self, keys):
        with self.lock:
            mine = [key for key in keys if key not in self.futures]
            for key in mine:
                self.futures[key] = Future()
        return mine

    def _settle(self, key, result):
        band, vctrl, _ = key
        self.ratios.append(result["frequency"] / frequency_guess(band, vctrl))
        self.futures[key].set_result(result)

    def run(self, band, vctrl, holds=()):
        key = (band, round(vctrl, 4), tuple(holds))
        if self._claim([key]):
            try:
                self._settle(key, free_run(self.setup, band, vctrl, *self.guess(band, vctrl), tuple(holds), self.tag))
            except Exception as error:
                self.futures[key].set_exception(error)
        return self.futures[key].result()

    def frequency(self, band, vctrl, holds=()):
        return self.run(band, vctrl, holds)["frequency"]

    def sweep(self, bands, vctrl):
        """Every band asked for at one VCTRL, in chained runs of at most eight bands."""
        vctrl = round(vctrl, 4)
        mine = sorted(key[0] for key in self._claim([(band, vctrl, ()) for band in bands]))
        groups = [mine[index:index + 8] for index in range(0, len(mine), 8)]

        def chain(group):
            keys = [(band, vctrl, ()) for band in group]
            try:
                name = f"chain{self.tag}_v{round(vctrl * 1000)}_b{group[0]}_{group[-1]}"
                guesses = [self.guess(band, vctrl) for band in group]
                results = chained_run(self.setup, group, vctrl, [guess for guess, _ in guesses], guesses[0][1], name)
            except Exception as error:
                for key in keys:
                    self.futures[key].set_exception(error)
                return
            for key, band in zip(keys, group):
                if results[band] is not None:
                    self._settle(key, results[band])
                    continue
                # too slow for its window, so it gets a run of its own at the learned scale
                try:
                    self._settle(key, free_run(self.setup, band, vctrl, *self.guess(band, vctrl), (), self.tag))
                except Exception as error:
                    self.futures[key].set_exception(error)

        side_by_side(chain, groups)
        return {band: self.frequency(band, vctrl) for band in bands}

    def known(self, band, vctrl):
        future = self.futures.get((band, round(vctrl, 4), ()))
        return future is not None and future.done() and future.exception() is None

    def worst_drift(self):
        return max(future.result()["drift"] for future in self.futures.values())


def band_table(line, controls=CONTROLS):
    tables = side_by_side(lambda vctrl: line.sweep(BANDS, vctrl), controls)
    return {(band, vctrl): table[band] for vctrl, table in zip(controls, tables) for band in BANDS}


def band_figures(line, span=(560e6, 880e6)):
    """fmin, fmax and the smallest overlap, with the table printed for the record."""
    low, high = CONTROLS[0], CONTROLS[-1]
    table = band_table(line, (low, high))
    for band in BANDS:
        print(f"band {band:2d}: {table[band, low] / 1e6:7.1f} to {table[band, high] / 1e6:7.1f} MHz")
    bottoms = [table[band, low] for band in BANDS]
    tops = [table[band, high] for band in BANDS]
    return {"fmin_mhz": bottoms[0] / 1e6, "fmax_mhz": tops[-1] / 1e6,
            "overlap_pct": measure.band_overlap_pct(bottoms, tops, *span)}


def mid_figures(line):
    """Band 8 at mid control with the servo, and with the wells held at the servo's typical voltage."""
    servo, held = side_by_side(lambda holds: line.run(MID_BAND, MID_CONTROL, holds), ((), OPEN_WELLS))
    return {"fmid_mhz": servo["frequency"] / 1e6, "fmid_open_mhz": held["frequency"] / 1e6,
            "vdd_minus_vnw_v": line.setup.vdd - servo["vnw"]}


def search_path(frequency, target):
    """Every band that the search below visits."""
    visited = []

    def visit(band):
        visited.append(band)
        return frequency(band)

    band = mid_band(visit, target)
    return sorted(set(visited) | {band, min(band + 1, 15)})


def mid_band(frequency, target):
    """The band whose mid-control frequency is nearest the target, found as the logic searches."""
    band = 0
    for bit in (3, 2, 1, 0):
        if frequency(band | 1 << bit) <= target:
            band |= 1 << bit
    if band < 15 and abs(frequency(band + 1) - target) < abs(frequency(band) - target):
        band += 1
    return band


def needed_control(points, target):
    """VCTRL that gives the target, from a band's frequencies keyed by control voltage."""
    try:
        return measure.needed_control(list(points), list(points.values()), target)
    except measure.MeasureError as error:
        raise BenchError(f"{error}: " + ", ".join(f"{f / 1e6:.1f} MHz" for f in points.values())) from None


def tune(line, target, tolerance=0.0012, tries=6):
    """Band and VCTRL that give the target on the free line: the band from the mid-control sweep,
    VCTRL from the band's three control points, then refined by single runs at the estimate."""
    table = line.sweep(BANDS, MID_CONTROL)
    band = mid_band(lambda code: table[code], target)
    points = dict(zip(CONTROLS, side_by_side(lambda vctrl: line.sweep([band], vctrl)[band], CONTROLS)))
    vctrl = float(np.clip(needed_control(points, target), 0.2, 1.6))
    fit = np.polyfit(CONTROLS, [points[control] for control in CONTROLS], 2)
    slope = float(np.polyval(np.polyder(fit), vctrl))
    # Newton steps on the fitted slope, then secant steps on the last two runs: the control device's
    # square law bends the band more than a quadratic through three points follows.
    last = None
    for _ in range(tries):
        frequency = line.frequency(band, vctrl)
        if abs(frequency / target - 1) < tolerance:
            return band, vctrl, frequency
        if last is not None and last[0] != vctrl and (frequency - last[1]) / (vctrl - last[0]) > 0:
            slope = (frequency - last[1]) / (vctrl - last[0])
        last = (vctrl, frequency)
        vctrl = float(np.clip(vctrl + (target - frequency) / slope, 0.2, 1.6))
    raise BenchError(f"band {band}: the line reaches {frequency / 1e6:.2f} MHz, not {target / 1e6:.2f} MHz")


# Memory of the injected edge

def memory_transient(setup, band, vctrl, n, name, step, kick=0.0):
    """Core with the pump off and VCTRL on the loop capacitor, injecting every reference edge, REF delayed by
    step part-way. kick is the charge of a bench current pulse into VCTRL right after that same injection; the
    source is there at zero in every run, so that runs with and without a pulse share their time steps."""
    injections = CYCLES_BEFORE_STEP + 1 + CYCLES_AFTER_STEP
    inject_first = REF_DELAY + T_REF
    step_edge = 1 + CYCLES_BEFORE_STEP
    edges = [REF_DELAY + k * T_REF + (step if k >= step_edge else 0) for k in range(injections + 2)]
    start = edges[step_edge] + KICK_DELAY
    current = kick / (KICK_WIDTH - KICK_EDGE)
    pulse = (f"ikick 0 {core_net('vctrl')} pwl(0 0 {start:.6e} 0 {start + KICK_EDGE:.6e} {current:.5e} "
             f"{start + KICK_WIDTH - KICK_EDGE:.6e} {current:.5e} {start + KICK_WIDTH:.6e} 0)\n")
    stop = edges[injections] + 3 * T_REF / n
    time_step = T_REF / n / MEMORY_POINTS_PER_CYCLE
    # INJ_EN leaves a REFCLK falling-edge register, as in the loop.
    inj_on = inject_first - T_REF / 2
    vectors = "v(refclk) v(xcore.fb) v(xcore.a)"
    body = (drivers() + line_core(setup) + reference_source(edges) +
            levels(band, 15, 16, "x", 0, n6=int(n == 6)) +
            f"vinjsrc injsrc 0 pwl(0 {{vdd}} {inj_on:.6e} {{vdd}} {inj_on + 50e-12:.6e} 0)\n"
            "xinjdrv injsrc inj_en vbench 0 bench_level\n" + pulse +
            f".ic v({core_net('vctrl')})={vctrl} v(xcore.a)=0\n" +
            saved_transient(name, vectors, time_step, stop))
    limited_run(setup, name, body, 40)
    return measure.read_wrdata(setup.folder / f"{name}.txt")


def memory_run(setup, band, vctrl, n, name, first_cycle=False):
    """The step run and its twin without the step, side by side, and the memory read from their difference.

    With first_cycle, a third run takes a VCTRL step in place of the reference step and is read against the
    same twin.
    """
    cases = {"": (MEMORY_STEP, 0.0), "_still": (0.0, 0.0)}
    if first_cycle:
        cases["_kick"] = (0.0, KICK_CHARGE)
    runs = dict(zip(cases, side_by_side(
        lambda case: memory_transient(setup, band, vctrl, n, name + case[0], *case[1]), cases.items())))
    figures = memory_figures(setup, runs[""], runs["_still"], n)
    if first_cycle:
        # The memory stands on runs of its own, so a first cycle that cannot be read leaves it be and is
        # reported as not measured.
        try:
            figures |= first_cycle_figures(setup, runs["_kick"], runs["_still"], n)
        except measure.MeasureError as error:
            figures["first_cycle_error"] = str(error)
    return figures


def injection_edges(setup, data):
    """Reference rises from the first injection on, FB rises and A falls."""
    t, half = data["time"], setup.vdd / 2
    ref = measure.crossings(t, data["v(refclk)"], half, "rise")
    fb = measure.crossings(t, data["v(xcore.fb)"], half, "rise")
    a = measure.crossings(t, data["v(xcore.a)"], half, "fall")
    ref = ref[ref > REF_DELAY + T_REF * 3 / 4]
    injections = CYCLES_BEFORE_STEP + 1 + CYCLES_AFTER_STEP
    if len(ref) < injections:
        raise BenchError(f"{len(ref)} reference edges after the first injection, {injections} expected")
    return ref[:injections], fb, a


def injected_errors(setup, data, n):
    """Reference edges from the first injection on, and the errors at the mux after the aligning one."""
    ref, fb, a = injection_edges(setup, data)
    # The ring waits for REF at the first injection, so that error is left out.
    period = T_REF / n
    return ref, a, measure.mux_errors(ref[1:], fb, a, period, 0.45 * period)


def first_cycle_figures(setup, kicked, still, n):
    """How much of a VCTRL step the line shows in the reference cycle right after it, against a later cycle."""
    period = T_REF / n
    spans, still_spans = (measure.cycle_spans(*injection_edges(setup, data), period, 0.45 * period)
                          for data in (kicked, still))
    change = (spans - still_spans) * 1e12
    return {"first_cycle_pct": measure.first_cycle_share(spans, still_spans, CYCLES_BEFORE_STEP),
            "first_cycle_change_ps": change[CYCLES_BEFORE_STEP], "settled_change_ps": change[-1],
            "span_changes_ps": change}


def memory_figures(setup, stepped, still, n):
    ref, a, errors = injected_errors(setup, stepped, n)
    reference = injected_errors(setup, still, n)[2]
    step_index = CYCLES_BEFORE_STEP - 1
    memory = measure.injection_memory(errors, reference, step_index, -MEMORY_STEP)

    # Periods at A: the first after each injected edge, and the free ones that follow it
    period = T_REF / n
    first, free = [], []
    for start in ref[2:CYCLES_BEFORE_STEP]:
        falls = a[(a > start) & (a < start + T_REF - period / 2)]
        if len(falls) != n:
            raise BenchError(f"{len(falls)} falls of A in a reference cycle, {n} expected")
        first.append(falls[1] - falls[0])
        free.extend(np.diff(falls[1:]))
    return {"memory_pct": memory, "error_before_ps": errors[step_index - 1] * 1e12,
            "first_period_ps": float(np.mean(first)) * 1e12, "free_period_ps": float(np.mean(free)) * 1e12,
            "errors_ps": errors * 1e12, "still_errors_ps": reference * 1e12}
