"""Random jitter estimate from the line's impulse sensitivity and device noise densities."""

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.signal import lfilter, welch

BAND = (10e3, 50e6)
BOLTZMANN = 1.380649e-23


class NoiseError(ValueError):
    pass


# Impulse sensitivity

def kick_shifts(edges, kicks, before=1, after=2):
    """Shift of the edge train caused by each kick, from the edges around it.

    The period comes from the undisturbed intervals next to the kick, so a slow drift of the line does not
    read as a shift. Returns the shifts and each kick's phase within its line period (0 to 1, from a rising
    edge).
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size < 4 or np.any(np.diff(edges) <= 0):
        raise NoiseError("kick_shifts: need four or more rising edges in order")
    shifts, phases = [], []
    for kick in kicks:
        last = np.searchsorted(edges, kick) - 1
        first, final = last - before, last + 1 + after
        if first - 1 < 0 or final + 1 >= edges.size:
            raise NoiseError(f"kick_shifts: kick at {kick:.4e} s has too few edges around it")
        period = (edges[first] - edges[first - 1] + edges[final + 1] - edges[final]) / 2
        shifts.append(edges[final] - edges[first] - (final - first) * period)
        phases.append((kick - edges[last]) / period)
    return np.array(shifts), np.array(phases)


@dataclass
class Sensitivity:
    """Impulse sensitivity of one node over a line period, in seconds of delay per coulomb."""
    square: float    # integral of h^2 over the period, s^3/C^2
    rising: float    # integral of h over the part where a charge advances the edges, s^2/C
    falling: float   # the same where it delays them

    @property
    def slow(self):
        """Period change per unit of slow noise current, averaged over the two halves that each conduct."""
        return math.sqrt((self.rising ** 2 + self.falling ** 2) / 2)


def sensitivity(phases, per_charge, period):
    """Integrals of the impulse sensitivity from kicks at phases spread evenly over the period."""
    phases = np.asarray(phases, dtype=float)
    per_charge = np.asarray(per_charge, dtype=float)
    if phases.size < 4 or phases.shape != per_charge.shape:
        raise NoiseError("sensitivity: need four or more kicks")
    if np.isnan(per_charge).any():
        raise NoiseError("sensitivity: a kick gave no shift")
    width = period / phases.size
    return Sensitivity(float(np.sum(per_charge ** 2) * width), float(np.sum(per_charge[per_charge < 0]) * width),
                       float(np.sum(per_charge[per_charge > 0]) * width))


# Noise generation and band limits

def colored_noise(psd, count, rate, rng):
    """A real sequence with the one-sided density psd(f) (unit^2/Hz), sampled at rate."""
    frequencies = np.fft.rfftfreq(count, 1 / rate)
    density = np.zeros_like(frequencies)
    density[1:] = psd(frequencies[1:])
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise NoiseError("colored_noise: density is negative or not finite")
    spectrum = np.sqrt(density * rate * count / 2) * (rng.standard_normal(frequencies.size) +
                                                       1j * rng.standard_normal(frequencies.size)) / math.sqrt(2)
    if count % 2 == 0:
        spectrum[-1] = spectrum[-1].real * math.sqrt(2)
    return np.fft.irfft(spectrum, n=count)


def band_rms(values, rate, low=BAND[0], high=BAND[1]):
    """RMS of a uniformly sampled sequence over the band from low to high."""
    values = np.asarray(values, dtype=float)
    spectrum = np.fft.rfft(values - np.mean(values))
    frequencies = np.fft.rfftfreq(values.size, 1 / rate)
    if high > rate / 2 or low < frequencies[1]:
        raise NoiseError(f"band_rms: band {low:g} to {high:g} Hz is outside what {values.size} samples at "
                         f"{rate:g} Hz resolve")
    spectrum[(frequencies < low) | (frequencies > high)] = 0
    return float(np.sqrt(np.mean(np.fft.irfft(spectrum, n=values.size) ** 2)))


# The loop with noise

@dataclass
class Sources:
    """Noise of the MDLL, each as what it does to the line period or the output edges."""
    line_white: float = 0.0                 # s rms added to every line period, independent
    period_psd: object = None               # f -> s^2/Hz of a slow line-period fluctuation
    vctrl_period: float = 0.0               # s rms of the period step that VCTRL noise makes every reference cycle
    edge_white: float = 0.0                 # s rms added to every output edge, not accumulated
    labels: dict = field(default_factory=dict)


def output_errors(sources, n, beta, f_ref, cycles=1 << 15, seed=1):
    """Time error of every output edge, with the line's phase reset at each injected edge."""
    rng = np.random.default_rng(seed)
    count = cycles * n
    line_rate = n * f_ref
    periods = np.zeros((cycles, n))
    if sources.line_white:
        periods += sources.line_white * rng.standard_normal((cycles, n))
    if sources.period_psd is not None:
        periods += colored_noise(sources.period_psd, count, line_rate, rng).reshape(cycles, n)
    steps = sources.vctrl_period * rng.standard_normal(cycles) if sources.vctrl_period else np.zeros(cycles)

    # u is the period change that VCTRL holds, and the pump takes beta/N of the error at injection off it:
    # u[k+1] = (1 - beta) u[k] - beta/N sum(noise[k]) + step[k]
    drive = -beta / n * periods.sum(axis=1) + steps
    correction = np.concatenate([[0.0], lfilter([1.0], [1.0, -(1.0 - beta)], drive)[:-1]])
    errors = np.zeros((cycles, n))
    errors[:, 1:] = np.cumsum(periods[:, :-1], axis=1) + np.outer(correction, np.arange(1, n))
    errors = errors.reshape(count)
    if sources.edge_white:
        errors += sources.edge_white * rng.standard_normal(count)
    return errors


def integrated_jitter(sources, n, beta, f_ref, cycles=1 << 15, seed=1, band=BAND):
    """RMS time error of the output edges over the band, an estimate: ngspice's devices are silent in a
    transient, so each source enters as a line-period or edge-time noise sized from .noise."""
    errors = output_errors(sources, n, beta, f_ref, cycles, seed)
    return band_rms(errors, n * f_ref, *band)


def phase_noise(sources, n, beta, f_ref, cycles=1 << 15, seed=1, segment=1 << 14):
    """Single-sideband phase noise of the output, in dBc/Hz against offset frequency, from the edge errors.

    The time error x of the output edges has the one-sided density S_x, so L(f) = S_x(f) (2 pi f0)^2 / 2 with f0
    the output frequency. Welch segments of 2^14 edges at 800 MHz resolve down to about 50 kHz.
    """
    errors = output_errors(sources, n, beta, f_ref, cycles, seed)
    rate = n * f_ref
    frequencies, density = welch(errors - np.mean(errors), fs=rate, nperseg=min(segment, errors.size))
    keep = frequencies > 0
    with np.errstate(divide="ignore"):
        level = 10 * np.log10(density[keep] * (2 * math.pi * rate) ** 2 / 2)
    return frequencies[keep], level


# Device noise densities

def thermal_current(density_volts, ohms):
    """Short-circuit noise current density (A^2/Hz) from the density over a noiseless sense resistor."""
    return np.asarray(density_volts, dtype=float) ** 2 / ohms ** 2


def flicker_fit(frequencies, densities):
    """K of a K/f fit through the low-frequency part of a density, by least squares in f*S."""
    frequencies = np.asarray(frequencies, dtype=float)
    densities = np.asarray(densities, dtype=float)
    if frequencies.size < 2 or np.any(densities < 0):
        raise NoiseError("flicker_fit: need two or more non-negative points")
    return float(np.mean(frequencies * densities))


# ngspice noise tables

def read_noise_table(path):
    """Columns of an ngspice wrdata file of a noise plot, by vector name; a repeated scale column is dropped."""
    try:
        lines = [line.split() for line in open(path) if line.strip()]
    except OSError as error:
        raise NoiseError(f"noise table: cannot read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise NoiseError(f"noise table {path}: {len(lines) - 1} rows")
    names = lines[0]
    try:
        rows = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError:
        raise NoiseError(f"noise table {path}: a value is not a number") from None
    if rows.shape[1] != len(names):
        raise NoiseError(f"noise table {path}: {rows.shape[1]} columns for {len(names)} names")
    table = {}
    for index, name in enumerate(names):
        table.setdefault(name, rows[:, index])
    if "frequency" not in table or not np.all(np.isfinite(rows)):
        raise NoiseError(f"noise table {path}: no frequency, or values that are not finite")
    return table


MOS_PARTS = {"id", "1overf", "igs", "igd", "igb", "rd", "rs", "rg", "rbps", "rbpd", "rbpb", "rbdb", "rbsb"}
RESISTOR_PARTS = ("_thermal", "_1overf")


def device_parts(table):
    """Noise parts of each device: a transistor's are onoise.m.<path>.<part>, a resistor's
    onoise_r.<path>_thermal and _1overf. A device listed without parts is one thermal part."""
    devices = {}
    for name, density in table.items():
        if name.startswith("onoise.m."):
            base, part = name.rsplit(".", 1)
            if part in MOS_PARTS:
                devices.setdefault(base, {})[part] = density
            else:
                devices.setdefault(name, {})
        elif name.startswith("onoise_r."):
            for suffix in RESISTOR_PARTS:
                if name.endswith(suffix):
                    devices.setdefault(name[:-len(suffix)], {})[suffix[1:]] = density
                    break
            else:
                devices.setdefault(name, {})
        elif name.startswith("onoise") and name != "onoise_spectrum":
            devices.setdefault(name, {})
    return {device: parts or {"thermal": table[device]} for device, parts in devices.items()}


def group_densities(table, groups, instance):
    """Thermal and flicker output density (V^2/Hz) of each group of devices, by the block below the instance.

    groups maps a block instance (xline, xbias ...) to a group name. The part 1overf is flicker, every other
    part is thermal.
    """
    frequency = table["frequency"]
    sums, unknown = {}, set()
    marker = f".{instance}."
    for device, parts in device_parts(table).items():
        if marker not in device:
            continue
        block = device.split(marker, 1)[1].split(".", 1)[0]
        if block not in groups:
            unknown.add(block)
            continue
        for part, density in parts.items():
            key = (groups[block], "flicker" if part == "1overf" else "thermal")
            sums[key] = sums.get(key, np.zeros_like(frequency)) + density ** 2
    if unknown:
        raise NoiseError(f"noise table: devices of unlisted blocks {sorted(unknown)}")
    if not sums:
        raise NoiseError(f"noise table: no device noise under {instance}")
    return frequency, sums


# Bias nodes

def log_interpolated(frequency, density):
    """A density known at a few frequencies, interpolated in log-log and held flat beyond them."""
    floor = np.maximum(density, 1e-300)
    return lambda f: np.exp(np.interp(np.log(f), np.log(frequency), np.log(floor)))


def window_periods(edges, windows, settle):
    """Mean period of the edges inside each (start, stop) window, leaving out the first settle periods after
    start. Returns the periods and the time at the middle of the edges used."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise NoiseError("window_periods: need rising edges in order")
    guess = float(np.median(np.diff(edges)))
    periods, centres = [], []
    for start, stop in windows:
        inside = edges[(edges >= start + settle * guess) & (edges <= stop)]
        if inside.size < 3:
            raise NoiseError(f"window_periods: {inside.size} edges in the window from {start:.4e} to {stop:.4e} s")
        periods.append((inside[-1] - inside[0]) / (inside.size - 1))
        centres.append((inside[-1] + inside[0]) / 2)
    return np.array(periods), np.array(centres)


def step_sensitivities(edges, schedule, step, settle):
    """Period change per volt of each stepped node, from one transient.

    schedule lists (node, start, stop) in time order, with node None for a window at the held values; the
    first and last windows must be such. Each node is raised by step inside its own window and compared with
    the held period drawn through the nearest held windows on either side, so a slow drift of the free line
    does not read as sensitivity. Returns the sensitivities and the held period's change over the run.
    """
    if len(schedule) < 3 or schedule[0][0] is not None or schedule[-1][0] is not None:
        raise NoiseError("step_sensitivities: the schedule must begin and end with a held window")
    if step == 0:
        raise NoiseError("step_sensitivities: zero step")
    periods, centres = window_periods(edges, [(start, stop) for _, start, stop in schedule], settle)
    held = [index for index, (node, _, _) in enumerate(schedule) if node is None]
    result = {}
    for index, (node, _, _) in enumerate(schedule):
        if node is None:
            continue
        before = max(other for other in held if other < index)
        after = min(other for other in held if other > index)
        baseline = np.interp(centres[index], centres[[before, after]], periods[[before, after]])
        result[node] = float((periods[index] - baseline) / step)
    return result, float(periods[held[-1]] - periods[held[0]])


def group_density(table, groups, instance, group):
    """Output density (V^2/Hz) of one group's devices in a noise table, flicker and thermal together."""
    frequency, sums = group_densities(table, groups, instance)
    parts = [density for (name, _), density in sums.items() if name == group]
    if not parts:
        raise NoiseError(f"noise table: no device of group {group!r} under {instance}")
    return frequency, sum(parts)


def node_period_psd(frequency, density, sensitivity):
    """Line-period density (s^2/Hz) of a bias node's voltage density (V^2/Hz) through the line's period
    change per volt.

    The node's noise lies below its pole, so every period of a reference cycle takes it alike. It enters the
    loop as a slow period fluctuation, not as jitter of each period alone.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.shape != density.shape or np.any(np.diff(frequency) <= 0):
        raise NoiseError("node_period_psd: need two or more rising frequencies, each with a density")
    if np.any(density < 0) or not np.all(np.isfinite(density)) or not math.isfinite(sensitivity):
        raise NoiseError("node_period_psd: a density is negative or not finite, or the sensitivity is not finite")
    return log_interpolated(frequency, sensitivity ** 2 * density)


def band_density_rms(frequency, density, low=BAND[0], high=BAND[1]):
    """RMS over the band of a density known at a few frequencies, integrated on the log-log interpolation."""
    grid = np.logspace(math.log10(low), math.log10(high), 2001)
    values = log_interpolated(np.asarray(frequency, dtype=float), np.asarray(density, dtype=float))(grid)
    return float(math.sqrt(np.trapezoid(values, grid)))
