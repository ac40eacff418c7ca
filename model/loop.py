"""Discrete-time model of the Safvane loop, one update per reference cycle."""

import json
import math
from dataclasses import asdict, dataclass, field, replace

import numpy as np

VCTRL_MIN = 0.45
VCTRL_MAX = 1.35
WINDOW = 60e-12
COUNT_BITS = 9
ICP_CODES = 32
PRESET_CODES = 32

# Nominal values that the trim assumes
ICP_LSB_NOMINAL = 3e-6
C_LOOP_NOMINAL = 2e-12
BETA_TARGET = 0.10
BAND_WINDOW = 8
PRESET_WINDOW = 16
KVCO_WINDOW = 32
# the trim counts this many preset codes below and above the searched preset
KVCO_STEP = 4

# 4 * beta * C * f_ref * 32 * (2 * 4 * 22.6 mV) / LSB at the nominal values, the logic's reset value for its trim
TRIM_TARGET = 154


class ModelError(ValueError):
    pass


def _presets():
    return tuple(round(0.55 + 0.0226 * code, 6) for code in range(PRESET_CODES))


@dataclass(frozen=True)
class Params:
    """One corner's measured parameters, in SI units."""
    tuning: dict                    # {band: (rising VCTRL tuple, frequency tuple)}
    icp_lsb: float                  # pump current per code
    c_loop: float
    offset: float = 0.0             # static phase offset at injection, positive when the line lags
    lag_limit: float = 100e-12      # largest lag that recovers within one reference cycle
    bias_settle: float = 1e-6       # bias, servo and line settling from PD release
    preset_volts: tuple = field(default_factory=_presets)
    f_ref: float = 100e6
    preset_ohms: float = 5e3        # source resistance of the preset onto VCTRL

    def __post_init__(self):
        _check_params(self)


def _number(name, value, low=None, high=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"parameter {name}: {value!r} is not a finite number")
    if low is not None and value < low:
        raise ModelError(f"parameter {name}: {value!r} is below {low}")
    if high is not None and value > high:
        raise ModelError(f"parameter {name}: {value!r} is above {high}")
    return float(value)


def _check_params(params):
    _number("icp_lsb", params.icp_lsb, 1e-9, 1e-3)
    _number("c_loop", params.c_loop, 1e-15, 1e-9)
    _number("offset", params.offset, -1e-9, 1e-9)
    _number("lag_limit", params.lag_limit, 0.0, 1e-8)
    _number("bias_settle", params.bias_settle, 0.0, 1e-3)
    _number("f_ref", params.f_ref, 1e6, 1e9)
    _number("preset_ohms", params.preset_ohms, 1.0, 1e7)
    if len(params.preset_volts) != PRESET_CODES:
        raise ModelError(f"parameter preset_volts: {len(params.preset_volts)} values, need {PRESET_CODES}")
    for code, volts in enumerate(params.preset_volts):
        _number(f"preset_volts[{code}]", volts, 0.0, 1.8)
    if not isinstance(params.tuning, dict) or not params.tuning:
        raise ModelError("parameter tuning: no bands")
    for band, table in params.tuning.items():
        if not isinstance(band, int) or not 0 <= band <= 15:
            raise ModelError(f"parameter tuning: band {band!r} is not a code 0 to 15")
        try:
            volts, hertz = table
        except (TypeError, ValueError):
            raise ModelError(f"parameter tuning[{band}]: need (vctrl, frequency)") from None
        if len(volts) != len(hertz) or len(volts) < 2:
            raise ModelError(f"parameter tuning[{band}]: need two or more (vctrl, frequency) points of equal count")
        for index, (v, f) in enumerate(zip(volts, hertz)):
            _number(f"tuning[{band}] vctrl[{index}]", v, 0.0, 1.8)
            _number(f"tuning[{band}] frequency[{index}]", f, 1e6, 1e10)
        if any(b <= a for a, b in zip(volts, volts[1:])):
            raise ModelError(f"parameter tuning[{band}]: vctrl must rise")


def _tuple_tuning(tuning):
    return {int(band): (tuple(float(v) for v in volts), tuple(float(f) for f in hertz))
            for band, (volts, hertz) in tuning.items()}


def params_from_dict(data):
    if not isinstance(data, dict):
        raise ModelError("parameters: not a JSON object")
    names = {name for name in Params.__dataclass_fields__}
    unknown = set(data) - names
    if unknown:
        raise ModelError(f"parameters: unknown field(s) {sorted(unknown)}")
    for name in ("tuning", "icp_lsb", "c_loop"):
        if name not in data:
            raise ModelError(f"parameters: missing field {name}")
    values = dict(data)
    try:
        values["tuning"] = {int(band): table for band, table in data["tuning"].items()}
        values["tuning"] = _tuple_tuning(values["tuning"])
    except (AttributeError, TypeError, ValueError):
        raise ModelError("parameter tuning: garbled, need {band: [[vctrl...], [frequency...]]}") from None
    if "preset_volts" in values:
        try:
            values["preset_volts"] = tuple(values["preset_volts"])
        except TypeError:
            raise ModelError("parameter preset_volts: not a list") from None
    return Params(**values)


def load_params(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise ModelError(f"parameters: cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"parameters: {path} is not valid JSON ({error.msg}, line {error.lineno})") from None
    return params_from_dict(data)


def save_params(params, path):
    data = asdict(params)
    data["tuning"] = {str(band): [list(volts), list(hertz)] for band, (volts, hertz) in params.tuning.items()}
    data["preset_volts"] = list(params.preset_volts)
    with open(path, "w") as handle:
        json.dump(data, handle, indent=1)


def nominal_params(**changes):
    """Parameters from the frequency plan, not from a bench: for tests and for logic runs without measured tables."""
    volts = tuple(round(0.45 + 0.05 * step, 3) for step in range(19))
    tuning = {}
    for band in range(16):
        middle = 1130e6 / 1.063 ** (15 - band)
        tuning[band] = (volts, tuple(middle * (1 + 0.15 * (v - 0.9) / 0.45) for v in volts))
    return replace(Params(tuning=tuning, icp_lsb=ICP_LSB_NOMINAL, c_loop=C_LOOP_NOMINAL, offset=0.0), **changes)


# Tuning

def line_frequency(params, band, vctrl):
    if band not in params.tuning:
        raise ModelError(f"band {band} is not in the tuning table (bands {sorted(params.tuning)})")
    volts, hertz = params.tuning[band]
    return float(np.interp(vctrl, volts, hertz))


def kvco(params, band, vctrl, step=0.02):
    low = max(vctrl - step, params.tuning[band][0][0])
    high = min(vctrl + step, params.tuning[band][0][-1])
    return (line_frequency(params, band, high) - line_frequency(params, band, low)) / (high - low)


def vctrl_for(params, band, frequency):
    """VCTRL at which the band runs at frequency, or None outside its table."""
    if band not in params.tuning:
        raise ModelError(f"band {band} is not in the tuning table (bands {sorted(params.tuning)})")
    volts, hertz = params.tuning[band]
    if any(b <= a for a, b in zip(hertz, hertz[1:])):
        raise ModelError(f"band {band}: frequency does not rise with VCTRL")
    if not hertz[0] <= frequency <= hertz[-1]:
        return None
    return float(np.interp(frequency, hertz, volts))


# Loop figures

def loop_gain(kvco_hz_per_volt, icp, c_loop, n, f_ref):
    return kvco_hz_per_volt * icp / (c_loop * n * f_ref ** 2)


def bandwidth(beta, f_ref):
    if not 0 < beta < 1:
        raise ModelError(f"bandwidth: beta {beta} is outside (0, 1)")
    return f_ref * -math.log(1.0 - beta) / (2 * math.pi)


def peaking_db(beta, n):
    if not 0 < beta < 2:
        raise ModelError(f"peaking: beta {beta} is outside (0, 2)")
    return 20 * math.log10(1 + beta * (n - 1) / (n * (2 - beta)))


def band_target(n):
    """8-cycle count at the mid preset that the band search aims at."""
    return BAND_WINDOW * n


# A side of the target never counted reads as the counter's top, so the lower band is kept.
UNCOUNTED = (1 << COUNT_BITS) - 1


class BandSearch:
    """The logic's band search, one 8-cycle count at the mid preset a step.

    A successive approximation over four bits from band 8 ends on the highest band counting at most 8*N,
    and the band above it is always among the bands counted on the way. The last counts on either side of
    the target are therefore that pair, and the upper band is kept when the two add up to 16*N or less (a
    tie goes up). Band 0 is never counted, and when every band counted is fast the search ends there.
    """

    def __init__(self, n):
        if n not in (6, 8):
            raise ModelError(f"N must be 6 or 8, not {n}")
        self.n = n
        self.bit = 8
        self.result = 0
        self.below = self.above = UNCOUNTED
        self.counted = {}
        self.band = None

    @property
    def trial(self):
        """The band to count next, or None once the search has ended."""
        return None if self.band is not None else self.result | self.bit

    def take(self, count):
        if self.band is not None:
            raise ModelError("band search: a count after the search ended")
        if isinstance(count, bool) or not isinstance(count, int) or not 0 <= count <= UNCOUNTED:
            raise ModelError(f"band search: count {count!r} is not 0 to {UNCOUNTED}")
        trial = self.result | self.bit
        self.counted[trial] = count
        if count <= band_target(self.n):
            self.result = trial
            self.below = count
        else:
            self.above = count
        self.bit >>= 1
        if self.bit == 0:
            upper = self.below + self.above <= 2 * band_target(self.n)
            self.band = self.result + 1 if upper else self.result
        return self.band


def band_search(count, n):
    """The band that the logic keeps, and {band: count} of every band counted; count(band) gives the count."""
    search = BandSearch(n)
    while search.trial is not None:
        search.take(count(search.trial))
    return search.band, search.counted


def window_count(frequency, cycles, f_ref):
    """Line cycles that a window of whole reference cycles counts, started at a random phase."""
    return math.floor(frequency * cycles / f_ref)


def trim_presets(searched):
    """The two codes of the trim windows, 4 below and above the searched preset, held inside 0 to 31."""
    if not isinstance(searched, int) or not 0 <= searched < PRESET_CODES:
        raise ModelError(f"searched preset {searched!r} is not a code 0 to {PRESET_CODES - 1}")
    low = min(max(searched - KVCO_STEP, 0), PRESET_CODES - 1 - 2 * KVCO_STEP)
    return low, low + 2 * KVCO_STEP


def preset_search_points(points, n, f_ref):
    """The searched preset from a line measured at a few preset codes, and the codes still to measure.

    The preset search ends on the lowest code whose 16-cycle count is at least 16*N + 1, or on code 31.
    points holds {code: frequency}, and between measured codes we take the frequency as linear in the code.
    We return (searched, wanted): searched is None while the measured codes do not bracket the target, and
    wanted is the set of codes to measure next, empty once the searched preset and both trim codes are measured.
    """
    if not points:
        raise ModelError("preset search: no measured point")
    codes = sorted(points)
    if any(not isinstance(code, int) or not 0 <= code < PRESET_CODES for code in codes):
        raise ModelError(f"preset search: codes {codes} are not all 0 to {PRESET_CODES - 1}")
    hertz = [_number(f"frequency at code {code}", points[code], 1e6, 1e10) for code in codes]
    if any(b < a for a, b in zip(hertz, hertz[1:])):
        raise ModelError(f"preset search: frequency falls with the code at codes {codes}")
    target = PRESET_WINDOW * n + 1

    def fast(code):
        return window_count(float(np.interp(code, codes, hertz)), PRESET_WINDOW, f_ref) >= target

    # widen by the trim step until the measured codes bracket the target
    if fast(codes[0]) and codes[0] > 0:
        return None, {max(codes[0] - KVCO_STEP, 0)}
    if not fast(codes[-1]) and codes[-1] < PRESET_CODES - 1:
        return None, {min(codes[-1] + KVCO_STEP, PRESET_CODES - 1)}
    searched = next((code for code in range(codes[0], codes[-1] + 1) if fast(code)), PRESET_CODES - 1)
    return searched, {searched, *trim_presets(searched)} - set(codes)


def trim_from_points(points, n, f_ref):
    """The logic's trim on a line measured at preset codes, {code: frequency}.

    Returns the searched preset, the two trim codes, their 32-cycle counts, the count difference and the ICP
    code. Every code that the search and the trim need must be measured.
    """
    searched, wanted = preset_search_points(points, n, f_ref)
    if searched is None or wanted:
        raise ModelError(f"trim: codes {sorted(wanted)} are not measured")
    codes = trim_presets(searched)
    counts = tuple(window_count(points[code], KVCO_WINDOW, f_ref) for code in codes)
    delta = counts[1] - counts[0]
    return {"searched": searched, "codes": codes, "counts": counts, "delta": delta, "code": trim_code(n, delta)}


def trim_code(n, delta_count):
    """ICP code that the logic sets from the 32-cycle count difference between the two trim codes.

    The logic divides TRIM_TARGET*N by the count difference in integer steps and rounds, exactly as here.
    """
    product = TRIM_TARGET * n
    if delta_count <= 0 or product >= delta_count * 128:
        return ICP_CODES - 1
    quotient = product // (2 * delta_count)
    return max(1, min(ICP_CODES - 1, (quotient + 1) // 2))


# Plain loop

class Loop:
    """The loop in injection, one reference cycle a step.

    The injected edge resets the line's phase, so the error at injection depends only on this cycle's line
    period: e = N*T_line - T_ref + offset, positive when the line lags. The pump then moves VCTRL by ICP*e/C,
    which makes the loop first order in the period with beta = KVCO*ICP/(C*N*f_ref^2).
    """

    def __init__(self, params, n, band, icp_code, vctrl=None, error=None):
        if n not in (6, 8):
            raise ModelError(f"N must be 6 or 8, not {n}")
        self.params = params
        self.n = n
        self.band = band
        self.icp = icp_code * params.icp_lsb
        self.t_ref = 1.0 / params.f_ref
        if vctrl is None:
            lock = vctrl_for(params, band, n * params.f_ref)
            if lock is None:
                raise ModelError(f"band {band} does not reach {n * params.f_ref / 1e6:.1f} MHz")
            vctrl = lock
            if error is not None:
                # start error as a line period error, spread over the N cycles
                vctrl = self._vctrl_for_error(error)
        self.vctrl = float(vctrl)
        self.errors = []
        self.slips = []
        self.stalled = False

    def _vctrl_for_error(self, error):
        target_period = (self.t_ref - self.params.offset + error) / self.n
        vctrl = vctrl_for(self.params, self.band, 1.0 / target_period)
        if vctrl is None:
            raise ModelError(f"start error {error * 1e12:.1f} ps is outside band {self.band}")
        return vctrl

    def line_period(self):
        return 1.0 / line_frequency(self.params, self.band, self.vctrl)

    def beta(self):
        return loop_gain(kvco(self.params, self.band, self.vctrl), self.icp, self.params.c_loop,
                         self.n, self.params.f_ref)

    def step(self, reference_delay=0.0, pump=True):
        """One reference cycle; reference_delay lengthens this cycle's reference period."""
        if self.stalled:
            # the ring waits a whole period for REF with UP on, then restarts aligned
            self.stalled = False
            error = self.t_ref
            slipped = False
        else:
            error = self.n * self.line_period() - (self.t_ref + reference_delay) + self.params.offset
            slipped = self.stalled = error > self.params.lag_limit
        if pump and not slipped:
            self.vctrl = min(VCTRL_MAX, max(VCTRL_MIN, self.vctrl + self.icp * error / self.params.c_loop))
        self.errors.append(error)
        self.slips.append(slipped)
        return error

    def run(self, cycles, step_at=None, reference_delay=0.0, pump=True):
        for k in range(cycles):
            self.step(reference_delay if k == step_at else 0.0, pump)
        return np.array(self.errors)


def step_response(params, n, band, icp_code, vctrl=None, settle=70, lock=10, after=29, reference_delay=100e-12):
    """Errors after a reference delay step, less the mean of the lock cycles before it, as bench loop reads them."""
    loop = Loop(params, n, band, icp_code, vctrl=vctrl)
    loop.run(settle)
    locked = np.mean(loop.errors[-lock:])
    loop.run(after + 1, step_at=0, reference_delay=reference_delay)
    return np.array(loop.errors[settle + 1:]) - locked


# Analog core seen by the logic

class Analog:
    """The analog core as the control logic sees it, one reference cycle a call."""

    def __init__(self, params, f_ref=None, start_phase=0.0):
        self.params = params
        self.f_ref = float(f_ref if f_ref is not None else params.f_ref)
        self.t_ref = 1.0 / self.f_ref
        self.vctrl = params.preset_volts[PRESET_CODES // 2]
        self.phase = float(start_phase) % 1.0
        self.count = 0
        self.powered_for = 0.0
        self.injecting = False
        self.stalled = False
        self.locked_cycles = 0
        self.error = 0.0
        self.largest_lag = 0.0
        self.stalls = 0

    def _frequency(self, band):
        settled = 1.0 if self.params.bias_settle <= 0 else min(1.0, self.powered_for / self.params.bias_settle)
        return line_frequency(self.params, band, self.vctrl) * max(settled, 0.05)

    def _count_edges(self, edges, cnt_en, cnt_clr):
        if cnt_clr:
            self.count = 0
        elif cnt_en:
            self.count = (self.count + edges) % (1 << COUNT_BITS)

    def cycle(self, *, pd, band, icp, vpre, vpre_en, inj_en, pd_en, n6, bypass, cnt_en, cnt_clr):
        if not 0 <= vpre < PRESET_CODES or not 0 <= icp < ICP_CODES:
            raise ModelError(f"cycle: preset code {vpre} or ICP code {icp} out of range")
        n = 6 if n6 else 8
        lead = lag = False
        self.error = 0.0

        # power-down holds the line and bias off
        if pd:
            self.powered_for = 0.0
            self.injecting = self.stalled = False
            self.locked_cycles = 0
            self._count_edges(0, cnt_en, cnt_clr)
            return self._report(lead, lag)
        self.powered_for += self.t_ref

        # preset switch onto VCTRL
        if vpre_en:
            tau = self.params.preset_ohms * self.params.c_loop
            target = self.params.preset_volts[vpre]
            self.vctrl += (target - self.vctrl) * (1.0 - math.exp(-self.t_ref / tau))

        # bypass passes REF through the line
        if bypass:
            self.injecting = self.stalled = False
            self.locked_cycles = 0
            self._count_edges(1, cnt_en, cnt_clr)
            return self._report(lead, lag)

        frequency = self._frequency(band)

        # free-running line
        if not inj_en:
            self.injecting = self.stalled = False
            self.locked_cycles = 0
            self.phase += frequency * self.t_ref
            edges = int(math.floor(self.phase))
            self.phase -= edges
            self._count_edges(edges, cnt_en, cnt_clr)
            return self._report(lead, lag)

        # aligned start: the ring runs on to its N-th edge and waits for REF
        if not self.injecting:
            self.injecting = True
            edges = int(math.floor(self.phase + frequency * self.t_ref))
            self.phase = 0.0
            self._count_edges(edges, cnt_en, cnt_clr)
            return self._report(lead, lag)

        # stall after a slip: N edges lost and UP on for the whole period
        if self.stalled:
            self.stalled = False
            self.error = self.t_ref
            lag = pd_en
            if pd_en:
                self._pump(icp, self.t_ref)
            self._count_edges(0, cnt_en, cnt_clr)
            self.locked_cycles = 0
            return self._report(lead, lag)

        # injection
        error = n / frequency - self.t_ref + self.params.offset
        self.error = error
        self.stalled = error > self.params.lag_limit
        self.largest_lag = max(self.largest_lag, error)
        self.stalls += self.stalled
        if pd_en:
            lead = error < -WINDOW
            lag = error > WINDOW
            if not self.stalled:
                self._pump(icp, error)
        self.locked_cycles = 0 if (lead or lag or not pd_en) else self.locked_cycles + 1
        self._count_edges(n, cnt_en, cnt_clr)
        return self._report(lead, lag)

    def _pump(self, code, charge_time):
        current = code * self.params.icp_lsb
        self.vctrl = min(VCTRL_MAX, max(VCTRL_MIN, self.vctrl + current * charge_time / self.params.c_loop))

    def _report(self, lead, lag):
        return {"count": self.count, "lead": bool(lead), "lag": bool(lag), "vctrl": self.vctrl,
                "error": self.error, "locked_cycles": self.locked_cycles}
