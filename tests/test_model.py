import math
from pathlib import Path

import numpy as np
import pytest

from model.loop import (Analog, BandSearch, Loop, ModelError, Params, band_search, bandwidth, line_frequency,
                        load_params, loop_gain, nominal_params, peaking_db, preset_search_points, save_params,
                        step_response, trim_code, trim_from_points, trim_presets)
from model.measure import MeasureError, step_disagreement
from model.noise import (NoiseError, Sources, band_rms, colored_noise, group_densities, integrated_jitter,
                         kick_shifts, output_errors, phase_noise, read_noise_table, sensitivity)

CASES = Path(__file__).parent / "cases"
PS = 1e-12
F_REF = 100e6
T_REF = 1 / F_REF


def period_linear_params(gain_per_volt=0.4e-9 / 8, **changes):
    """A band whose line period falls linearly with VCTRL, so the loop update is exactly first order."""
    volts = tuple(np.linspace(0.45, 1.35, 901))
    period = [1.25e-9 - gain_per_volt * (v - 0.9) for v in volts]
    params = Params(tuning={11: (volts, tuple(1 / p for p in period))}, icp_lsb=3e-6, c_loop=2e-12)
    return Params(**{**params.__dict__, **changes})


def icp_for_beta(beta, n=8, gain_per_volt=0.4e-9 / 8, c_loop=2e-12):
    # beta = N * dT/dV * I / C for a period linear in VCTRL
    return beta * c_loop / (n * gain_per_volt)


# Bandwidth and peaking

def test_bandwidth_known_answer():
    assert bandwidth(0.1, F_REF) == pytest.approx(1.677e6, rel=1e-3)
    assert bandwidth(0.061, F_REF) == pytest.approx(1.0e6, rel=0.01)
    assert bandwidth(0.172, F_REF) == pytest.approx(3.0e6, rel=0.01)


def test_peaking_known_answer():
    assert peaking_db(0.1, 8) == pytest.approx(0.39, abs=0.005)
    assert peaking_db(0.172, 8) == pytest.approx(0.69, abs=0.005)
    assert peaking_db(0.172, 6) == pytest.approx(0.66, abs=0.005)
    assert peaking_db(0.2, 8) > 1.8 * peaking_db(0.1, 8)


@pytest.mark.parametrize("beta", [0.1, 0.172])
def test_peaking_equals_edge_averaged_transfer(beta):
    # The reference edge alternates by +-1 ps, the fastest phase pattern it can have; the mean phase of the
    # N output edges of a cycle then swings by the largest gain of the transfer
    n, swing = 8, 1 * PS
    loop = Loop(period_linear_params(), n, 11, 1)
    loop.icp = icp_for_beta(beta)
    line_period = 1 / (n * F_REF)
    averaged = []
    for k in range(300):
        phase = swing * (-1) ** k
        averaged.append(phase + (n - 1) / 2 * (loop.line_period() - line_period))
        loop.step(reference_delay=-2 * phase)
    gain = np.max(np.abs(averaged[200:])) / swing
    assert 20 * math.log10(gain) == pytest.approx(peaking_db(beta, n), abs=0.002)


def test_loop_gain_plan_values():
    # 350 MHz/V, code 15 of 3 uA, 2 pF, N=8 is near the plan's 0.10
    assert loop_gain(350e6, 45e-6, 2e-12, 8, F_REF) == pytest.approx(0.0984, rel=1e-3)
    assert loop_gain(350e6, 45e-6, 2e-12, 6, F_REF) == pytest.approx(0.1313, rel=1e-3)


@pytest.mark.parametrize("beta", [0.0, 1.0, -0.1])
def test_bandwidth_rejects_beta_outside(beta):
    with pytest.raises(ModelError):
        bandwidth(beta, F_REF)


# Plain loop

def test_step_decays_first_order():
    params = period_linear_params()
    loop = Loop(params, 8, 11, 1, error=50 * PS)
    loop.icp = icp_for_beta(0.1)
    assert loop.beta() == pytest.approx(0.1, rel=0.01)
    errors = loop.run(30)
    assert errors[0] == pytest.approx(50 * PS, abs=0.01 * PS)
    assert errors == pytest.approx(50 * PS * 0.9 ** np.arange(30), abs=0.05 * PS)


def test_step_decays_toward_lock_from_a_lead():
    params = period_linear_params()
    loop = Loop(params, 8, 11, 1, error=-50 * PS)
    loop.icp = icp_for_beta(0.1)
    errors = loop.run(30)
    assert errors[0] < 0
    assert errors[-1] == pytest.approx(-50 * PS * 0.9 ** 29, abs=0.05 * PS)


def test_pump_sign_speeds_a_lagging_line():
    params = period_linear_params()
    loop = Loop(params, 8, 11, 15, error=40 * PS)
    start = loop.vctrl
    loop.step()
    assert loop.vctrl > start


def test_reference_step_answer():
    # A 100 ps later reference edge is a lead in its own cycle; the pump then slows the line,
    # which lags by beta * 100 ps next cycle and decays from there.
    params = period_linear_params()
    loop = Loop(params, 8, 11, 1)
    loop.icp = icp_for_beta(0.1)
    loop.run(5)
    loop.run(6, step_at=0, reference_delay=100 * PS)
    errors = np.array(loop.errors[5:])
    assert errors[0] == pytest.approx(-100 * PS, abs=0.05 * PS)
    assert errors[1:] == pytest.approx(10 * PS * 0.9 ** np.arange(5), abs=0.05 * PS)


def test_lag_past_limit_slips_one_cycle():
    params = period_linear_params(lag_limit=100 * PS)
    loop = Loop(params, 8, 11, 1, error=105 * PS)
    loop.icp = icp_for_beta(0.1)
    errors = loop.run(3)
    assert loop.slips == [True, False, False]
    # the stalled cycle holds UP for a whole reference period
    assert errors[1] == pytest.approx(T_REF)
    # beta times a whole period overshoots, and the compliance clips VCTRL
    assert errors[2] < -100 * PS
    assert loop.vctrl <= 1.35


def test_lag_inside_limit_does_not_slip():
    params = period_linear_params(lag_limit=100 * PS)
    loop = Loop(params, 8, 11, 1, error=95 * PS)
    loop.icp = icp_for_beta(0.1)
    errors = loop.run(3)
    assert loop.slips == [False, False, False]
    assert errors[1] == pytest.approx(95 * PS * 0.9, abs=0.1 * PS)


# Model against a reference answer

def test_halved_beta_differs_by_half():
    params = nominal_params()
    reference = step_response(params, 8, 11, 18)
    halved = step_response(params, 8, 11, 9)
    assert len(reference) == 29
    assert reference[0] == pytest.approx(0.1 * 100 * PS, rel=0.05)
    assert step_disagreement(reference, halved) == pytest.approx(0.5, abs=0.05)


def test_same_model_agrees():
    params = nominal_params()
    answer = step_response(params, 8, 11, 18)
    assert step_disagreement(answer, answer) == 0.0


def test_swapped_sign_disagrees():
    answer = step_response(nominal_params(), 8, 11, 18)
    assert step_disagreement(answer, -answer) == pytest.approx(2.0)


def test_disagreement_takes_worst_cycle_in_either_order():
    reference = np.array([10.0, 8.0, 6.0, 4.0]) * PS
    early = reference + np.array([3.0, 0.0, 0.0, 1.0]) * PS
    late = reference + np.array([1.0, 0.0, 0.0, 3.0]) * PS
    assert step_disagreement(reference, early) == pytest.approx(0.3)
    assert step_disagreement(reference, late) == pytest.approx(0.3)


@pytest.mark.parametrize("reference, candidate", [
    ([], []), ([1e-12, 2e-12], [1e-12]), ([0.0, 0.0], [1e-12, 0.0]), ([1e-12, np.nan], [1e-12, 1e-12])])
def test_disagreement_rejects(reference, candidate):
    with pytest.raises(MeasureError):
        step_disagreement(reference, candidate)


# Trim

def test_trim_holds_beta_at_plan_kvco():
    # 350 MHz/V over 8 preset codes (180.8 mV) gives a 20-count difference in 32 cycles
    assert trim_code(8, 20) == 15   # 1232 // 40 = 30, rounded half up to 15
    assert trim_code(6, 20) == 12   # 924 // 40 = 23
    assert trim_code(8, 40) == 8


def test_trim_target_matches_nominal_values():
    delta_volts = 0.0226 * 8
    assert 4 * 0.1 * 2e-12 * F_REF * 32 * delta_volts / 3e-6 == pytest.approx(154, abs=0.5)


@pytest.mark.parametrize("searched, codes", [(17, (13, 21)), (4, (0, 8)), (2, (0, 8)), (0, (0, 8)), (27, (23, 31)),
                                             (29, (23, 31)), (31, (23, 31))])
def test_trim_presets_held_in_range(searched, codes):
    assert trim_presets(searched) == codes


@pytest.mark.parametrize("searched", [-1, 32, 16.0, "16", None])
def test_trim_presets_reject(searched):
    with pytest.raises(ModelError):
        trim_presets(searched)


def local_slope_band(scale=1.0):
    """Slope 350 MHz/V from 0.8 to 1.05 V and 100 MHz/V outside, 760 MHz at 0.8 V, all times scale."""
    volts = (0.45, 0.8, 1.05, 1.35)
    hertz = tuple(scale * f for f in (725e6, 760e6, 847.5e6, 877.5e6))
    return dict(zip(range(32), np.interp(nominal_params().preset_volts, volts, hertz)))


@pytest.mark.parametrize("n, scale, searched, codes, counts, code, beta", [
    # code 17 (0.9342 V) runs at 807.0 MHz, which counts 129 in 16 cycles, and code 16 at 799.1 MHz; codes 13
    # and 21 (0.8438 and 1.0246 V) run at 775.3 and 838.6 MHz, which count 248 and 268 in 32 cycles
    (8, 1.0, 17, (13, 21), (248, 268), 15, 0.0984),    # 1232 // 40 = 30, rounded half up to 15
    # at 0.75 times the frequency code 18 counts 97 (611.2 MHz) and code 17 only 96; codes 14 and 22 run at
    # 587.4 and 634.9 MHz and count 187 and 203
    (6, 0.75, 18, (14, 22), (187, 203), 14, 0.0919),   # 924 // 32 = 28 -> 14
])
def test_trim_reads_the_local_slope(n, scale, searched, codes, counts, code, beta):
    points = local_slope_band(scale)
    result = trim_from_points(points, n, F_REF)
    assert result == {"searched": searched, "codes": codes, "counts": counts, "delta": counts[1] - counts[0],
                      "code": code}
    assert loop_gain(350e6 * scale, code * 3e-6, 2e-12, n, F_REF) == pytest.approx(beta, abs=0.0005)

    # the same from the few codes that a bench measures, found step by step
    measured = {16: points[16]}
    for _ in range(5):
        found, wanted = preset_search_points(measured, n, F_REF)
        if not wanted:
            break
        measured.update({point: points[point] for point in wanted})
    assert found == searched and len(measured) <= 5
    assert trim_from_points(measured, n, F_REF) == result


def test_fixed_presets_miss_the_local_slope():
    # the chord between presets 6 and 25 of the same band is 246 MHz/V, so a trim there sets beta 43 % high
    points = local_slope_band()
    assert (points[25] - points[6]) / (0.0226 * 19) == pytest.approx(245.6e6, rel=0.005)


# Band search

@pytest.mark.parametrize("counts, n, band, counted", [
    # band 4 at 60 and band 5 at 65 against 64: 5 is nearer, and the pair comes from the second and last steps
    ([40 + 5 * b for b in range(16)], 8, 5, {8: 80, 4: 60, 6: 70, 5: 65}),
    # 62 and 67: 4 is nearer
    ([42 + 5 * b for b in range(16)], 8, 4, {8: 82, 4: 62, 6: 72, 5: 67}),
    # 62 and 66 sum to 128, a tie, which goes up
    ([30 + 8 * b for b in range(4)] + [62, 66] + [70 + b for b in range(10)], 8, 5, {8: 72, 4: 62, 6: 70, 5: 66}),
    # N=6: 46 and 50 tie at 96 and go up, 46 and 51 stay
    ([30 + 4 * b for b in range(16)], 6, 5, {8: 62, 4: 46, 6: 54, 5: 50}),
    ([31 + 4 * b for b in range(4)] + [46, 51] + [60 + b for b in range(10)], 6, 4, {8: 62, 4: 46, 6: 60, 5: 51}),
    # the pair from the last two steps, band 11 at 64 exactly
    ([20 + 4 * b for b in range(16)], 8, 11, {8: 52, 12: 68, 10: 60, 11: 64}),
    # every band slow ends on 15, every band fast on 0, which is never counted
    ([10 + 3 * b for b in range(16)], 8, 15, {8: 34, 12: 46, 14: 52, 15: 55}),
    ([70 + b for b in range(16)], 8, 0, {8: 78, 4: 74, 2: 72, 1: 71}),
    # band 0 slow and band 1 fast: band 0 is kept unseen even though band 1 is nearer
    ([50] + [65 + b for b in range(15)], 8, 0, {8: 72, 4: 68, 2: 66, 1: 65}),
])
def test_band_search(counts, n, band, counted):
    assert band_search(lambda trial: counts[trial], n) == (band, counted)


def test_band_search_is_nearest():
    # random rising tables whose band 1 counts at most 8*N, against a plain nearest with ties going up
    generator = np.random.default_rng(7)
    for _ in range(300):
        n = int(generator.choice((6, 8)))
        counts = np.cumsum(generator.integers(1, 9, 16)) + int(generator.integers(8 * n - 90, 8 * n - 2))
        counts = [int(count) for count in counts]
        if counts[0] < 0 or counts[1] > 8 * n or counts[-1] > 511:
            continue
        distance = [abs(count - 8 * n) for count in counts]
        nearest = max(b for b in range(16) if distance[b] == min(distance))
        assert band_search(lambda trial: counts[trial], n)[0] == nearest, (n, counts)


@pytest.mark.parametrize("count, words", [(-1, "not 0 to 511"), (512, "not 0 to 511"), (64.0, "not 0 to 511"),
                                          (None, "not 0 to 511"), (True, "not 0 to 511")])
def test_band_search_rejects_count(count, words):
    with pytest.raises(ModelError, match=words):
        BandSearch(8).take(count)


def test_band_search_ends_after_four_counts():
    search = BandSearch(8)
    for count in (50, 70, 60, 64):
        search.take(count)
    assert search.trial is None and search.band == 11
    with pytest.raises(ModelError, match="after the search ended"):
        search.take(64)
    with pytest.raises(ModelError, match="N must be"):
        BandSearch(7)


# Preset search and trim

@pytest.mark.parametrize("points, searched, wanted", [
    ({16: 700e6}, None, {20}),                    # slow at 16: measure 4 codes up
    ({16: 900e6}, None, {12}),                    # fast at 16: 4 codes down
    ({0: 900e6, 4: 950e6}, 0, {8}),               # fast at code 0
    ({27: 700e6, 31: 750e6}, 31, {23}),           # slow at code 31
    ({12: 790e6, 16: 815e6}, 15, {11, 15, 19}),   # 806.25 MHz at code 14.6 between them
])
def test_preset_search_points(points, searched, wanted):
    assert preset_search_points(points, 8, F_REF) == (searched, wanted)


@pytest.mark.parametrize("points, words", [
    ({}, "no measured point"),
    ({16: float("nan")}, "not a finite number"),
    ({16: "800e6"}, "not a finite number"),
    ({12: 820e6, 16: 800e6}, "falls"),
    ({32: 800e6}, "not all 0 to 31"),
    ({16.5: 800e6}, "not all 0 to 31"),
])
def test_preset_search_points_rejects(points, words):
    with pytest.raises(ModelError, match=words):
        preset_search_points(points, 8, F_REF)


def test_trim_needs_its_codes_measured():
    points = local_slope_band()
    with pytest.raises(ModelError, match=r"\[21\]"):
        trim_from_points({code: points[code] for code in (13, 16, 17)}, 8, F_REF)
    with pytest.raises(ModelError, match="not measured"):
        trim_from_points({16: points[16]}, 8, F_REF)


def test_trim_saturates_without_count_difference():
    assert trim_code(8, 0) == 31
    assert trim_code(8, -3) == 31
    assert trim_code(8, 400) == 1


# Parameters

def test_params_round_trip(tmp_path):
    params = nominal_params(offset=-7 * PS, lag_limit=180 * PS)
    save_params(params, tmp_path / "params.json")
    assert load_params(tmp_path / "params.json") == params
    assert load_params(CASES / "params_nominal.json") == nominal_params()


@pytest.mark.parametrize("name, words", [
    ("params_no_c_loop", "c_loop"),
    ("params_text_icp", "icp_lsb"),
    ("params_falling_vctrl", "vctrl must rise"),
    ("params_short_tuning", "equal count"),
    ("params_truncated", "not valid JSON"),
    ("params_missing", "cannot read"),
])
def test_load_params_rejects(name, words):
    with pytest.raises(ModelError, match=words):
        load_params(CASES / f"{name}.json")


def test_params_reject_negative_capacitor():
    with pytest.raises(ModelError, match="c_loop"):
        nominal_params(c_loop=-2e-12)


def test_line_frequency_rejects_unknown_band():
    params = period_linear_params()
    with pytest.raises(ModelError, match="band 3"):
        line_frequency(params, 3, 0.9)


# Analog core

def controls(**changes):
    values = dict(pd=0, band=11, icp=15, vpre=16, vpre_en=0, inj_en=0, pd_en=0, n6=0, bypass=0, cnt_en=0,
                  cnt_clr=0)
    values.update(changes)
    return values


def test_analog_count_free_running():
    params = nominal_params(bias_settle=0.0)
    analog = Analog(params)
    for _ in range(10):
        analog.cycle(**controls(vpre_en=1))
    analog.cycle(**controls(vpre_en=1, cnt_clr=1))
    for _ in range(16):
        result = analog.cycle(**controls(vpre_en=1, cnt_en=1))
    expected = 16 * line_frequency(params, 11, params.preset_volts[16]) * T_REF
    assert abs(result["count"] - expected) <= 1


def test_analog_count_wraps_at_nine_bits():
    analog = Analog(nominal_params(bias_settle=0.0))
    for _ in range(70):
        result = analog.cycle(**controls(cnt_en=1, inj_en=1, pd_en=1, vpre_en=0))
    assert result["count"] < 512
    assert 0 <= result["count"]


def test_analog_aligned_start_has_no_pump_step():
    analog = Analog(nominal_params(bias_settle=0.0))
    for _ in range(10):
        analog.cycle(**controls(vpre_en=1, vpre=10))
    before = analog.vctrl
    result = analog.cycle(**controls(inj_en=1, pd_en=1))
    assert result["error"] == 0.0
    assert result["vctrl"] == before
    second = analog.cycle(**controls(inj_en=1, pd_en=1))
    assert second["error"] != 0.0
    assert second["vctrl"] != before


def test_analog_locks_and_counts_flags():
    params = nominal_params(bias_settle=0.0)
    analog = Analog(params)
    for _ in range(10):
        analog.cycle(**controls(vpre_en=1, vpre=6))
    analog.cycle(**controls(inj_en=1))
    for _ in range(80):
        result = analog.cycle(**controls(inj_en=1, pd_en=1, icp=18))
    assert abs(result["error"]) < 1 * PS
    assert result["locked_cycles"] > 32
    assert not result["lead"] and not result["lag"]


def test_analog_lag_flag_and_slip():
    params = nominal_params(bias_settle=0.0, lag_limit=150 * PS)
    analog = Analog(params)
    for _ in range(10):
        analog.cycle(**controls(vpre_en=1, vpre=0))
    analog.cycle(**controls(inj_en=1, cnt_clr=1))
    first = analog.cycle(**controls(inj_en=1, pd_en=1, cnt_en=1))
    assert first["error"] > 150 * PS and first["lag"]
    stall = analog.cycle(**controls(inj_en=1, pd_en=1, cnt_en=1))
    assert stall["error"] == T_REF and stall["count"] == first["count"]


def test_analog_bypass_counts_reference():
    analog = Analog(nominal_params())
    analog.cycle(**controls(bypass=1, cnt_clr=1))
    for _ in range(20):
        result = analog.cycle(**controls(bypass=1, cnt_en=1))
    assert result["count"] == 20


def test_analog_power_down_holds():
    analog = Analog(nominal_params())
    for _ in range(20):
        result = analog.cycle(**controls(pd=1, cnt_en=1, inj_en=1, pd_en=1))
    assert result["count"] == 0 and result["error"] == 0.0


def test_analog_preset_settles_in_five_time_constants():
    params = nominal_params(preset_ohms=5e3)
    analog = Analog(params)
    for _ in range(5):
        result = analog.cycle(**controls(vpre_en=1, vpre=31))
    # 5 kohm and 2 pF is 10 ns, one reference cycle
    assert result["vctrl"] == pytest.approx(params.preset_volts[31], abs=0.01 * (1.25 - 0.9))


def test_analog_slow_bias_counts_low():
    settled = Analog(nominal_params(bias_settle=0.0))
    starting = Analog(nominal_params(bias_settle=3e-6))
    for analog in (settled, starting):
        analog.cycle(**controls(cnt_clr=1))
        for _ in range(8):
            result = analog.cycle(**controls(cnt_en=1))
        analog.result = result
    assert starting.result["count"] < settled.result["count"] / 2


# Jitter estimate

LINE_RATE = 8 * F_REF


def test_colored_noise_white_variance():
    rng = np.random.default_rng(3)
    values = colored_noise(lambda f: np.full_like(f, 2e-24), 1 << 16, LINE_RATE, rng)
    assert np.var(values) == pytest.approx(2e-24 * LINE_RATE / 2, rel=0.03, abs=0)


def test_colored_noise_rejects_negative_density():
    with pytest.raises(NoiseError):
        colored_noise(lambda f: -np.ones_like(f), 1024, LINE_RATE, np.random.default_rng(1))


def test_band_rms_of_tones():
    time = np.arange(1 << 17) / LINE_RATE
    inside = 3e-12 * np.sin(2 * np.pi * 1e6 * time)
    outside = 5e-12 * np.sin(2 * np.pi * 200e6 * time)
    assert band_rms(inside + outside, LINE_RATE) == pytest.approx(3e-12 / math.sqrt(2), rel=0.02, abs=0)
    assert band_rms(outside, LINE_RATE) < 0.01e-12


def test_band_rms_rejects_unresolved_band():
    with pytest.raises(NoiseError):
        band_rms(np.zeros(1000), LINE_RATE)


def test_line_white_accumulates_over_the_cycle_only():
    # Edge j of a reference cycle carries j periods of white noise, so the mean square is (N-1)/2 periods
    sigma = 1e-12
    errors = output_errors(Sources(line_white=sigma), 8, 0.0, F_REF, cycles=1 << 13)
    assert np.sqrt(np.mean(errors ** 2)) == pytest.approx(sigma * math.sqrt(3.5), rel=0.03, abs=0)
    doubled = output_errors(Sources(line_white=2 * sigma), 8, 0.0, F_REF, cycles=1 << 13)
    assert np.sqrt(np.mean(doubled ** 2)) == pytest.approx(2 * sigma * math.sqrt(3.5), rel=0.03, abs=0)


def test_edge_white_band_share():
    sigma = 2e-12
    jitter = integrated_jitter(Sources(edge_white=sigma), 8, 0.1, F_REF)
    assert jitter == pytest.approx(sigma * math.sqrt((50e6 - 10e3) / 400e6), rel=0.05, abs=0)


def test_loop_suppresses_slow_period_noise():
    # Flicker held below 100 kHz, far inside the 1.7 MHz loop, is cut about 17 times
    slow = Sources(period_psd=lambda f: np.where(f < 100e3, 1e-30 / f, 0.0))
    open_loop = integrated_jitter(slow, 8, 1e-6, F_REF)
    closed = integrated_jitter(slow, 8, 0.1, F_REF)
    assert closed < open_loop / 8


def test_loop_passes_fast_period_noise():
    fast = Sources(period_psd=lambda f: np.where(f > 20e6, 1e-30 / f, 0.0))
    open_loop = integrated_jitter(fast, 8, 1e-6, F_REF)
    closed = integrated_jitter(fast, 8, 0.1, F_REF)
    assert closed == pytest.approx(open_loop, rel=0.15, abs=0)


def test_vctrl_steps_need_the_loop():
    # A VCTRL step per cycle is a random walk of the period, which the loop holds and the open line does not
    steps = Sources(vctrl_period=1e-15)
    assert integrated_jitter(steps, 8, 0.1, F_REF) < integrated_jitter(steps, 8, 0.01, F_REF)


def test_kick_shifts_read_known_steps():
    period = 1.25e-9
    edges = np.arange(60) * period
    kicks = [5.3 * period, 20.6 * period, 40.1 * period]
    for kick, shift in zip(kicks, (2e-12, -3e-12, 1e-12)):
        edges[edges > kick] += shift
    # a slow drift of the period must not read as a shift
    edges += 0.5e-15 * np.arange(60) ** 2
    shifts, phases = kick_shifts(edges, kicks)
    assert shifts == pytest.approx([2e-12, -3e-12, 1e-12], abs=0.01e-12)
    assert phases == pytest.approx([0.3, 0.6, 0.1], abs=0.01)


def test_kick_shifts_reject_kick_at_the_end():
    edges = np.arange(10) * 1e-9
    with pytest.raises(NoiseError):
        kick_shifts(edges, [8.5e-9])


def test_sensitivity_integrals():
    # A ramp ISF of 1/I over a quarter of the period, both signs
    period, current = 1e-9, 50e-6
    phases = np.arange(16) / 16
    per_charge = np.zeros(16)
    per_charge[2:6] = -1 / current
    per_charge[10:14] = 1 / current
    result = sensitivity(phases, per_charge, period)
    assert result.square == pytest.approx(8 * period / 16 / current ** 2)
    assert result.rising == pytest.approx(-4 * period / 16 / current)
    assert result.falling == pytest.approx(4 * period / 16 / current)
    assert result.slow == pytest.approx(4 * period / 16 / current)


# Noise tables of ngspice

GROUPS = {"xline": "line", "xbias": "bias"}
STARVE = "onoise.m.xline_core.xline.xmn_starve1.msky130_fd_pr__nfet_01v8"
BODY = "onoise_r.xline_core.xbias.xr.rbody"


def test_noise_groups_split_parts():
    table = read_noise_table(CASES / "noise_table.txt")
    frequency, sums = group_densities(table, GROUPS, "xline_core")
    assert frequency[0] == 1e3 and frequency.size == 7
    assert sums[("line", "flicker")] == pytest.approx(table[STARVE + ".1overf"] ** 2)
    # the device total is the sum of its parts, and is not counted twice
    assert sums[("line", "flicker")] + sums[("line", "thermal")] == pytest.approx(table[STARVE] ** 2, rel=1e-4)
    assert sums[("bias", "thermal")] == pytest.approx(table[BODY + "_thermal"] ** 2)
    assert sums[("bias", "flicker")] == pytest.approx(table[BODY + "_1overf"] ** 2)


def test_noise_groups_reject_unlisted_block():
    table = read_noise_table(CASES / "noise_table.txt")
    with pytest.raises(NoiseError, match="xbias"):
        group_densities(table, {"xline": "line"}, "xline_core")


def test_noise_table_rejects_garbled(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("frequency onoise.m.x.id\n1e3 2e-9\n1e4 nan\n")
    with pytest.raises(NoiseError):
        read_noise_table(path)
    with pytest.raises(NoiseError, match="cannot read"):
        read_noise_table(tmp_path / "missing.txt")


def test_phase_noise_of_white_edges():
    # white edge error of 1 ps rms at 800 MHz: S_x = 2 sigma^2 / rate, so L = (2 pi f0)^2 sigma^2 / rate
    frequency, level = phase_noise(Sources(edge_white=1e-12), 8, 0.1, 100e6)
    expected = 10 * math.log10((2 * math.pi * 800e6) ** 2 * 1e-24 / 800e6)
    assert abs(np.median(level) - expected) < 0.5
    assert frequency[0] > 0 and frequency[-1] <= 400e6


def test_phase_noise_integrates_to_the_jitter():
    # S_x = 2 L / (2 pi f0)^2, and its integral over the band is the band's jitter squared
    sources = Sources(line_white=1e-13, edge_white=2e-13)
    frequency, level = phase_noise(sources, 8, 0.1, 100e6)
    inside = (frequency >= 1e5) & (frequency <= 50e6)
    density = 2 * 10 ** (level[inside] / 10) / (2 * math.pi * 800e6) ** 2
    from_spectrum = math.sqrt(np.sum(density) * (frequency[1] - frequency[0]))
    direct = integrated_jitter(sources, 8, 0.1, 100e6, band=(1e5, 50e6))
    assert from_spectrum == pytest.approx(direct, rel=0.1)
