"""Measurements on ngspice transient output for the Safvane loop benches."""

from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def _finite(name, *arrays):
    for array in arrays:
        if np.isnan(array).any():
            raise MeasureError(f"{name}: input contains NaN")


def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [(number, line.split())
             for number, line in enumerate(path.read_text().splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    names = lines[0][1]
    if names[0].lower() != "time":
        raise MeasureError(f"{path}: no header line starting with 'time'")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated vector name in header")
    if len(lines) < 2:
        raise MeasureError(f"{path}: header but no data")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(
                f"{path}:{number}: {len(fields)} columns, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric value") from None
    data = np.array(rows)

    numbers = [number for number, _ in lines[1:]]
    if not np.isfinite(data).all():
        number = numbers[int(np.argwhere(~np.isfinite(data))[0][0])]
        raise MeasureError(f"{path}:{number}: NaN or infinite value")
    steps = np.diff(data[:, 0])
    if (steps <= 0).any():
        number = numbers[1 + int(np.argmax(steps <= 0))]
        raise MeasureError(f"{path}:{number}: time not strictly increasing")

    return {name: data[:, column] for column, name in enumerate(names)}


def crossings(time, value, level, edge):
    """Times where value crosses level, interpolated linearly between samples."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise MeasureError("crossings: time and value differ in length")
    _finite("crossings", time, value)

    before, after = value[:-1] - level, value[1:] - level
    if edge == "rise":
        index = np.flatnonzero((before < 0) & (after >= 0))
    elif edge == "fall":
        index = np.flatnonzero((before > 0) & (after <= 0))
    else:
        raise MeasureError(f"crossings: edge must be 'rise' or 'fall', not {edge!r}")

    share = before[index] / (before[index] - after[index])
    return time[index] + share * (time[index + 1] - time[index])


def injection_errors(ref_edges, fb_edges, window):
    """Phase error t(FB) - t(REF) at each reference edge; negative when the line leads."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    _finite("injection_errors", ref_edges, fb_edges)
    if not window > 0:
        raise MeasureError(f"injection_errors: window must be positive, not {window}")
    if fb_edges.size == 0:
        raise MeasureError("injection_errors: no FB edges")

    errors = np.empty(ref_edges.size)
    for cycle, ref in enumerate(ref_edges):
        after = np.searchsorted(fb_edges, ref)
        candidates = fb_edges[max(after - 1, 0):after + 1] - ref
        nearest = candidates[np.argmin(np.abs(candidates))]
        if abs(nearest) > window:
            raise MeasureError(
                f"injection_errors: no FB edge within {window:.3g} s of "
                f"reference cycle {cycle} (loop slipped)")
        errors[cycle] = nearest
    return errors


def _first_after(edges, time, window, what, cycle):
    index = np.searchsorted(edges, time)
    if index == edges.size or edges[index] - time > window:
        raise MeasureError(f"mux_errors: no {what} within {window:.3g} s after reference cycle {cycle}")
    return edges[index]


def mux_errors(ref_edges, fb_rises, a_falls, line_period, window):
    """Phase error at the mux output A at each reference edge; negative when the line leads.

    The edge that the line would have made at A is its FB rise plus the FB-to-A delay of the free
    cycle just before, and the injected edge is A's fall after REF rises.
    """
    ref_edges, fb_rises, a_falls = (np.asarray(edges, dtype=float) for edges in (ref_edges, fb_rises, a_falls))
    _finite("mux_errors", ref_edges, fb_rises, a_falls)
    if not (window > 0 and line_period > window):
        raise MeasureError(f"mux_errors: need 0 < window < line period, not {window} and {line_period}")
    would = injection_errors(ref_edges, fb_rises, window) + ref_edges
    before = injection_errors(ref_edges - line_period, fb_rises, window) + ref_edges - line_period

    errors = np.empty(ref_edges.size)
    for cycle, (ref, fb, free) in enumerate(zip(ref_edges, would, before)):
        leg = _first_after(a_falls, free, window, "A fall after the free FB rise", cycle) - free
        injected = _first_after(a_falls, ref, window, "A fall after REF", cycle)
        errors[cycle] = fb + leg - injected
    return errors


def lock_error(errors, count=10):
    """Largest |error| over the last count reference cycles."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < count:
        raise MeasureError(f"lock_error: {errors.size} errors, need {count}")
    _finite("lock_error", errors)
    return float(np.max(np.abs(errors[-count:])))


def settling_beta(errors):
    """Loop gain per reference cycle from a first-order settling sequence."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 4:
        raise MeasureError(f"settling_beta: {errors.size} points, need 4")
    _finite("settling_beta", errors)
    if np.ptp(errors[:-1]) == 0:
        raise MeasureError("settling_beta: sequence does not settle")

    # e[k+1] = a e[k] + b
    design = np.column_stack([errors[:-1], np.ones(errors.size - 1)])
    (slope, _), *_ = np.linalg.lstsq(design, errors[1:], rcond=None)
    if not np.isfinite(slope):
        raise MeasureError("settling_beta: fit failed")
    return float(1.0 - slope)


def spur_dbc(edges, n):
    """Reference spur in dBc from consecutive rising edges of the output clock.

    A clean clock reads far below -150 dBc, or -inf when the pattern
    fundamental is exactly zero.
    """
    edges = np.asarray(edges, dtype=float)
    if n < 2:
        raise MeasureError(f"spur_dbc: n must be 2 or more, not {n}")
    if edges.size < 2 * n + 1:
        raise MeasureError(f"spur_dbc: {edges.size} edges, need {2 * n + 1}")
    _finite("spur_dbc", edges)
    if (np.diff(edges) <= 0).any():
        raise MeasureError("spur_dbc: edge times not increasing")

    cycles = (edges.size - 1) // n
    count = cycles * n
    times = edges[:count + 1] - edges[0]
    k = np.arange(count + 1)

    # Fit the mean period to edges at one pattern phase only. A fit to every
    # edge picks up a slope from the pattern itself, worth 1 dB at two cycles.
    period, offset = np.polyfit(k[::n], times[::n], 1)
    deviation = times[:count] - (offset + period * k[:count])

    fundamental = np.mean(deviation * np.exp(-2j * np.pi * k[:count] / n))
    amplitude = 2 * np.pi * abs(fundamental) / period
    return float(20 * np.log10(amplitude)) if amplitude > 0 else -np.inf


def average_power(time, current, vdd, t_start, t_stop):
    """Mean supply power over [t_start, t_stop].

    current is drawn from the supply as a positive number. ngspice reports
    i(vsource) flowing into the positive terminal, so negate it first.
    vdd may be a constant or a vector on the same time axis.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.size < 2 or current.shape != time.shape:
        raise MeasureError("average_power: time and current differ in length")
    power = np.broadcast_to(np.asarray(vdd, dtype=float), time.shape) * current
    _finite("average_power", time, power)
    if not time[0] <= t_start < t_stop <= time[-1]:
        raise MeasureError(
            f"average_power: window {t_start:.4g} to {t_stop:.4g} s is empty "
            f"or outside data {time[0]:.4g} to {time[-1]:.4g} s")

    inside = (time > t_start) & (time < t_stop)
    grid = np.concatenate([[t_start], time[inside], [t_stop]])
    values = np.interp(grid, time, power)
    energy = np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2)
    return float(energy / (t_stop - t_start))


def step_disagreement(reference, candidate):
    """Largest difference between two step answers, as a share of the reference's largest error.

    Both are the errors after the step cycle, each less the mean error in lock, reference being the transistor loop.
    """
    reference = np.asarray(reference, dtype=float)
    candidate = np.asarray(candidate, dtype=float)
    if reference.size == 0 or reference.shape != candidate.shape:
        raise MeasureError(f"step_disagreement: {reference.size} and {candidate.size} errors")
    _finite("step_disagreement", reference, candidate)
    largest = np.max(np.abs(reference))
    if largest == 0:
        raise MeasureError("step_disagreement: the reference answer is zero")
    return float(np.max(np.abs(candidate - reference)) / largest)


def injection_memory(errors, reference, step_index, change):
    """Share of a step in the reference's delay that comes back after the step cycle, in percent.

    errors and reference are the phase errors at injection of two runs with the pump off that differ only in
    the step, reference being the run without it. Their difference holds the step alone, whatever the line
    does on its own (a settling bias or a drooping control voltage). change is the move that the step makes in
    the step cycle's error. A full phase reset leaves every later difference at zero, and the worst cycle after
    the step is taken.
    """
    errors = np.asarray(errors, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if errors.shape != reference.shape:
        raise MeasureError(f"injection_memory: {errors.size} errors against {reference.size} without the step")
    _finite("injection_memory", errors, reference)
    if not 1 <= step_index < errors.size - 1:
        raise MeasureError(f"injection_memory: step at {step_index} leaves no cycle before and after it")
    if change == 0:
        raise MeasureError("injection_memory: the step is zero")
    difference = errors - reference
    if np.max(np.abs(difference[:step_index])) > abs(change) / 100:
        raise MeasureError("injection_memory: the two runs differ before the step")
    moved = difference[step_index]
    if abs(moved - change) > abs(change) / 2:
        raise MeasureError(f"injection_memory: the step cycle moved {moved:.4g} s, not about {change:.4g} s")
    return float(100 * np.max(np.abs(difference[step_index + 1:])) / abs(change))


def supply_slope_pct(low, high, nominal, span):
    """Change of a frequency from the lower supply to the higher, as a share of its nominal value, per 100 mV;
    positive when the line speeds up with VDD. span is the supply step between the two, in volts."""
    values = np.array([low, high, nominal], dtype=float)
    _finite("supply_slope_pct", values)
    if (values <= 0).any():
        raise MeasureError(f"supply_slope_pct: frequencies must be positive, not {low}, {high} and {nominal}")
    if not span > 0:
        raise MeasureError(f"supply_slope_pct: supply step must be positive, not {span}")
    return float(100 * (high - low) / nominal * 0.1 / span)


def servo_shift_pct(servo, held):
    """Shift of the line's frequency that the servo makes against the wells held, as a share of the held value."""
    values = np.array([servo, held], dtype=float)
    _finite("servo_shift_pct", values)
    if (values <= 0).any():
        raise MeasureError(f"servo_shift_pct: frequencies must be positive, not {servo} and {held}")
    return float(100 * (servo - held) / held)

def cycle_spans(ref_edges, fb_rises, a_falls, line_period, window):
    """Time from the injected edge at A after each reference edge to the edge that the line would have made at A
    at the next reference edge, that is the sum of the reference cycle's N line periods. One span for every
    reference edge but the last."""
    ref_edges, fb_rises, a_falls = (np.asarray(edges, dtype=float) for edges in (ref_edges, fb_rises, a_falls))
    if ref_edges.ndim != 1 or ref_edges.size < 2:
        raise MeasureError(f"cycle_spans: {ref_edges.size} reference edges, need 2 or more")
    _finite("cycle_spans", ref_edges, fb_rises, a_falls)
    if (np.diff(ref_edges) <= 0).any():
        raise MeasureError("cycle_spans: reference edges not increasing")
    errors = mux_errors(ref_edges[1:], fb_rises, a_falls, line_period, window)
    injected = np.array([_first_after(a_falls, ref, window, "A fall after REF", cycle)
                         for cycle, ref in enumerate(ref_edges)])
    return errors + injected[1:] - injected[:-1]


def first_cycle_share(spans, still_spans, step_cycle, settled=0.1):
    """Share of a control step's effect on a reference cycle's span that the first cycle after the step already
    shows, in percent.

    spans and still_spans come from two runs that differ only in a step of VCTRL put in right after the injection
    that opens cycle step_cycle. The change in the last cycle stands for the settled effect, so it must agree with
    the change in the cycle before it within the share settled.
    """
    spans = np.asarray(spans, dtype=float)
    still_spans = np.asarray(still_spans, dtype=float)
    if spans.ndim != 1 or spans.shape != still_spans.shape:
        raise MeasureError(f"first_cycle_share: {spans.size} spans against {still_spans.size} without the step")
    _finite("first_cycle_share", spans, still_spans)
    if not 0 <= step_cycle <= spans.size - 3:
        raise MeasureError(f"first_cycle_share: step in cycle {step_cycle} of {spans.size} leaves no two cycles after")
    change = spans - still_spans
    later = change[-1]
    if later == 0:
        raise MeasureError("first_cycle_share: the step changed nothing in the last cycle")
    if abs(change[-2] - later) > settled * abs(later):
        raise MeasureError(f"first_cycle_share: the last two cycles changed by {change[-2]:.4g} and {later:.4g} s, "
                           "so the line has not settled")
    if step_cycle and np.max(np.abs(change[:step_cycle])) > abs(later) / 50:
        raise MeasureError("first_cycle_share: the two runs differ before the step")
    return float(100 * change[step_cycle] / later)


def last_edges(ref_edges, edges, n):
    """The N-th and last edge of each reference cycle, a cycle running from half a line period after one reference
    edge to half a period after the next, which must hold exactly N edges. One for every reference edge but the
    last."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if n < 2:
        raise MeasureError(f"last_edges: N must be 2 or more, not {n}")
    if ref_edges.ndim != 1 or ref_edges.size < 2:
        raise MeasureError(f"last_edges: {ref_edges.size} reference edges, need 2 or more")
    _finite("last_edges", ref_edges, edges)
    periods = np.diff(ref_edges)
    if (periods <= 0).any():
        raise MeasureError("last_edges: reference edges not increasing")
    found = []
    for cycle, (start, stop, period) in enumerate(zip(ref_edges[:-1], ref_edges[1:], periods)):
        half = period / (2 * n)
        inside = edges[(edges > start + half) & (edges <= stop + half)]
        if inside.size != n:
            raise MeasureError(f"last_edges: {inside.size} edges in reference cycle {cycle}, {n} expected")
        found.append(inside[-1])
    return np.array(found)


def tone_shift(edges, still_edges, amplitude):
    """Half the peak-to-peak difference between the edge times of a run with a supply tone and its twin without,
    per volt of the tone's amplitude."""
    edges = np.asarray(edges, dtype=float)
    still_edges = np.asarray(still_edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or edges.shape != still_edges.shape:
        raise MeasureError(f"tone_shift: {edges.size} edges against {still_edges.size} without the tone")
    _finite("tone_shift", edges, still_edges)
    if not amplitude > 0:
        raise MeasureError(f"tone_shift: amplitude must be positive, not {amplitude}")
    return float(np.ptp(edges - still_edges) / 2 / amplitude)


def duty_pct(rises, falls, start, stop):
    """High time over period of a clock, in percent, over the whole periods whose rises lie from start to stop.
    Each period must hold exactly one fall."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    _finite("duty_pct", rises, falls)
    if not start < stop:
        raise MeasureError(f"duty_pct: window {start:.4g} to {stop:.4g} s is empty")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 2:
        raise MeasureError(f"duty_pct: {rises.size} rises from {start:.4g} to {stop:.4g} s, need 2 or more")
    if (np.diff(rises) <= 0).any():
        raise MeasureError("duty_pct: rises not increasing")
    high = 0.0
    for rise, following in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > rise) & (falls < following)]
        if inside.size != 1:
            raise MeasureError(f"duty_pct: {inside.size} falls in the period from {rise:.4g} s")
        high += inside[0] - rise
    return float(100 * high / (rises[-1] - rises[0]))


def band_overlap_pct(bottoms, tops, low, high):
    """Smallest overlap of adjacent bands, as a share of the higher band's bottom, negative for a gap.

    bottoms and tops hold each band's frequency at the lowest and highest control, in band order, a higher
    band being faster. A pair counts when the stretch between the lower band's top and the higher band's
    bottom meets low to high, because only there can a gap leave a frequency uncovered.
    """
    bottoms = np.asarray(bottoms, dtype=float)
    tops = np.asarray(tops, dtype=float)
    if bottoms.size < 2 or bottoms.shape != tops.shape:
        raise MeasureError(f"band_overlap_pct: {bottoms.size} bottoms and {tops.size} tops")
    _finite("band_overlap_pct", bottoms, tops)
    if (bottoms <= 0).any() or (tops <= bottoms).any():
        raise MeasureError("band_overlap_pct: every band needs 0 < bottom < top")
    if not 0 < low < high:
        raise MeasureError(f"band_overlap_pct: span {low} to {high} is empty")

    overlaps = [100 * (top - bottom) / bottom for top, bottom in zip(tops[:-1], bottoms[1:])
                if min(top, bottom) <= high and max(top, bottom) >= low]
    if not overlaps:
        raise MeasureError("band_overlap_pct: no pair of adjacent bands meets the span")
    return float(min(overlaps))


def needed_control(controls, frequencies, target):
    """Control voltage at which a band reaches the target frequency.

    Inside the measured range the answer comes from the quadratic through the points (three or more), outside
    it from the straight line through the two end points on that side, so a miss still reads how far out it is.
    """
    controls = np.asarray(controls, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if controls.size < 2 or controls.shape != frequencies.shape:
        raise MeasureError(f"needed_control: {controls.size} controls and {frequencies.size} frequencies")
    _finite("needed_control", controls, frequencies)
    order = np.argsort(controls)
    controls, frequencies = controls[order], frequencies[order]
    if (np.diff(controls) <= 0).any():
        raise MeasureError("needed_control: repeated control voltage")
    if (np.diff(frequencies) <= 0).any():
        raise MeasureError("needed_control: frequency does not rise with the control")

    if frequencies[0] <= target <= frequencies[-1]:
        if controls.size >= 3:
            fit = np.polyfit(controls, frequencies, 2)
            roots = [root.real for root in np.roots(fit - [0, 0, target])
                     if abs(root.imag) < 1e-9 and controls[0] - 1e-9 <= root.real <= controls[-1] + 1e-9]
            if len(roots) == 1:
                return float(roots[0])
        return float(np.interp(target, frequencies, controls))
    side = slice(0, 2) if target < frequencies[0] else slice(-2, None)
    (low, high), (f_low, f_high) = controls[side], frequencies[side]
    return float(low + (target - f_low) * (high - low) / (f_high - f_low))


def _whole_pulses(time, value, level):
    """Every pulse whose both edges cross level, as (start, end, high), in time order."""
    edges = sorted([(moment, True) for moment in crossings(time, value, level, "rise")] +
                   [(moment, False) for moment in crossings(time, value, level, "fall")])
    # A sample sitting exactly on the level gives a rise with no fall, so only edges of opposite kinds pair up.
    return [(start, end, rising) for (start, rising), (end, falling) in zip(edges, edges[1:]) if rising != falling]


def pulses(time, value, vdd, start, stop):
    """Narrowest high and low pulse at VDD/2 of the pulses that end after start and begin before stop, and
    the runts among them.

    A pulse in progress at start counts whole. A runt is a high pulse that never reaches 3/4 of VDD, a low
    pulse that never falls below 1/4, or a dip through that level and back inside a pulse. Returns
    (narrowest high, narrowest low, runts).
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not (vdd > 0 and start < stop):
        raise MeasureError(f"pulses: need vdd > 0 and start < stop, not {vdd}, {start} and {stop}")
    inside = [pulse for pulse in _whole_pulses(time, value, vdd / 2) if pulse[1] > start and pulse[0] < stop]
    highs = [end - begin for begin, end, high in inside if high]
    lows = [end - begin for begin, end, high in inside if not high]
    if not highs or not lows:
        raise MeasureError(f"pulses: {len(highs)} whole high and {len(lows)} whole low pulses from "
                           f"{start:.4g} to {stop:.4g} s")

    runts = 0
    for begin, end, high in inside:
        # the samples from just outside one edge to just outside the other
        span = slice(max(0, np.searchsorted(time, begin) - 1), np.searchsorted(time, end) + 1)
        level = 0.75 * vdd if high else 0.25 * vdd
        # A clean pulse crosses the level back once, on its closing edge.
        back = crossings(time[span], value[span], level, "fall" if high else "rise")
        reached = value[span].max() >= level if high else value[span].min() <= level
        runts += 1 if not reached else back.size - 1
    return min(highs), min(lows), runts


def _mean(time, value, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is empty or outside data "
                           f"{time[0]:.4g} to {time[-1]:.4g} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(grid, time, value)
    return float(np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2) / (stop - start))


def vctrl_step(time, vctrl, start, stop, span):
    """Move of VCTRL from start to stop, each end averaged over span before it, so that a ripple of that
    period (the line's, for a span of one line period) falls out."""
    time = np.asarray(time, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    if time.ndim != 1 or time.size < 2 or time.shape != vctrl.shape:
        raise MeasureError("vctrl_step: time and VCTRL differ in length")
    _finite("vctrl_step", time, vctrl)
    if not (span > 0 and start < stop):
        raise MeasureError(f"vctrl_step: need span > 0 and start < stop, not {span}, {start} and {stop}")
    try:
        return _mean(time, vctrl, stop - span, stop) - _mean(time, vctrl, start - span, start)
    except MeasureError as error:
        raise MeasureError(f"vctrl_step: {error}") from None


def window_charge(time, vctrl, still_time, still_vctrl, start, stop, span, capacitance):
    """Charge into the loop capacitor from start to stop, less what a run without the event gained over the
    same window (still_time and still_vctrl), both steps taken by vctrl_step."""
    if not capacitance > 0:
        raise MeasureError(f"window_charge: capacitance must be positive, not {capacitance}")
    return capacitance * (vctrl_step(time, vctrl, start, stop, span) -
                          vctrl_step(still_time, still_vctrl, start, stop, span))
