from pathlib import Path

import numpy as np
import pytest

from model.measure import (MeasureError, average_power, crossings, injection_errors, mux_errors,
                           lock_error, read_wrdata, settling_beta, spur_dbc)

CASES = Path(__file__).parent / "cases"
PS = 1e-12


# wrdata reader

def test_read_wrdata_rc_step():
    data = read_wrdata(CASES / "rc_step.txt")
    assert list(data) == ["time", "v(vdd)", "v(out)", "i(vdd)"]
    assert all(vector.size == 66 for vector in data.values())
    assert data["time"][-1] == pytest.approx(120 * PS)
    assert data["v(vdd)"][-1] == pytest.approx(1.8)

    # ngspice's source current is negative when the supply delivers
    drawn = (data["v(vdd)"] - data["v(out)"]) / 1e3
    assert np.allclose(-data["i(vdd)"], drawn, rtol=1e-6, atol=1e-12)

    # pulse rises 0 to 1.8 V from 20 ps over 50 ps
    rise = crossings(data["time"], data["v(vdd)"], 0.9, "rise")
    assert rise == pytest.approx([45 * PS], abs=0.01 * PS)


@pytest.mark.parametrize("name", [
    "short_row", "nan_value", "text_value", "time_backwards", "no_header", "empty",
    "missing"])
def test_read_wrdata_rejects(name):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / f"{name}.txt")


def test_read_wrdata_rejects_repeated_time(tmp_path):
    path = tmp_path / "repeat.txt"
    path.write_text(" time v(a)\n 0.0 0.0\n 1e-12 0.5\n 1e-12 0.6\n")
    with pytest.raises(MeasureError, match="strictly increasing"):
        read_wrdata(path)


# edge crossings

def test_crossings_ramp():
    time = np.arange(0, 400, 7.3) * PS
    value = np.interp(time, [0, 100 * PS, 175 * PS, 250 * PS, 325 * PS],
                      [0, 0, 1.8, 1.8, 0])
    assert crossings(time, value, 0.9, "rise") == pytest.approx([137.5 * PS], abs=0.01 * PS)
    assert crossings(time, value, 0.9, "fall") == pytest.approx([287.5 * PS], abs=0.01 * PS)


def test_crossings_sine():
    frequency, delay = 800e6, 37.1 * PS
    time = np.arange(0, 5e-9, 7 * PS) + 1.3 * PS
    value = 0.9 + 0.9 * np.sin(2 * np.pi * frequency * (time - delay))
    period = 1 / frequency
    rise = crossings(time, value, 0.9, "rise")
    fall = crossings(time, value, 0.9, "fall")
    expected_rise = delay + period * np.arange(4)
    assert np.max(np.abs(rise - expected_rise)) < 0.05 * PS
    assert np.max(np.abs(fall - (expected_rise + period / 2))) < 0.05 * PS


def test_crossings_rejects():
    time = np.arange(5.0)
    with pytest.raises(MeasureError):
        crossings(time, time, 2.5, "up")
    with pytest.raises(MeasureError):
        crossings(time, time[:4], 2.5, "rise")
    with pytest.raises(MeasureError):
        crossings(time, [0, 1, np.nan, 3, 4], 2.5, "rise")


# injection error

REF = np.arange(5) * 10e-9


def test_injection_errors_sign():
    fb = REF + np.array([-30, 20, 0, -30, 20]) * PS
    errors = injection_errors(REF, fb, 300 * PS)
    assert errors == pytest.approx(np.array([-30, 20, 0, -30, 20]) * PS, abs=1e-3 * PS)


def test_injection_errors_picks_nearest_line_edge():
    line = np.sort(np.concatenate([REF - 1.25e-9, REF + 20 * PS, REF + 1.25e-9]))
    errors = injection_errors(REF, line, 312 * PS)
    assert errors == pytest.approx(np.full(5, 20 * PS), abs=1e-3 * PS)


def test_injection_errors_slip_raises():
    fb = np.delete(REF, 3) + 10 * PS
    with pytest.raises(MeasureError, match="cycle 3"):
        injection_errors(REF, fb, 300 * PS)
    with pytest.raises(MeasureError, match="cycle 2"):
        injection_errors(REF, REF + np.array([0, 0, 400, 0, 0]) * PS, 300 * PS)


# lock error

@pytest.mark.parametrize("errors, worst", [
    ([10, -40, 20], 40), ([20, -40, 10], 40), ([-10, 50, -20], 50), ([-20, 10, 50], 50)])
def test_lock_error_worst(errors, worst):
    assert lock_error(np.array(errors) * PS, count=3) == pytest.approx(worst * PS)


def test_lock_error_uses_last_cycles():
    errors = np.array([-100, 5, -3] + [2] * 8 + [-7]) * PS
    assert lock_error(errors) == pytest.approx(7 * PS)


def test_lock_error_too_few():
    with pytest.raises(MeasureError):
        lock_error(np.zeros(9))


# settling gain

def settle(beta, start=100 * PS, final=8 * PS, cycles=40):
    return final + (start - final) * (1 - beta) ** np.arange(cycles)


@pytest.mark.parametrize("beta", [0.1, 0.2, 0.05])
def test_settling_beta(beta):
    assert settling_beta(settle(beta)) == pytest.approx(beta, rel=1e-6)


def test_settling_beta_not_doubled():
    assert settling_beta(settle(0.05)) < 0.06


def test_settling_beta_rejects():
    with pytest.raises(MeasureError):
        settling_beta(settle(0.1)[:3])
    with pytest.raises(MeasureError):
        settling_beta(np.full(10, 5 * PS))


# reference spur

def short_cycle_edges(n, frequency, short, cycles=20, position=0, start=1.2e-6):
    periods = np.full(n * cycles, 1 / frequency + short / n)
    periods[position::n] -= short
    return start + np.concatenate([[0], np.cumsum(periods)])


def closed_form(n, frequency, short):
    return 20 * np.log10(frequency * short * np.pi / (n * np.sin(np.pi / n)))


@pytest.mark.parametrize("n, frequency, short", [(8, 800e6, 21.7 * PS), (6, 600e6, 28.3 * PS)])
def test_spur_known_answers(n, frequency, short):
    spur = spur_dbc(short_cycle_edges(n, frequency, short), n)
    assert spur == pytest.approx(-35.0, abs=0.05)
    assert spur == pytest.approx(closed_form(n, frequency, short), abs=1e-6)


def test_spur_scales_with_error():
    single = spur_dbc(short_cycle_edges(8, 800e6, 10 * PS), 8)
    double = spur_dbc(short_cycle_edges(8, 800e6, 20 * PS), 8)
    assert double - single == pytest.approx(6.02, abs=0.01)


@pytest.mark.parametrize("cycles", [2, 20])
def test_spur_position_of_short_cycle(cycles):
    spurs = [spur_dbc(short_cycle_edges(8, 800e6, 21.7 * PS, cycles, position), 8)
             for position in range(8)]
    assert np.ptp(spurs) < 1e-6
    assert spurs[0] == pytest.approx(closed_form(8, 800e6, 21.7 * PS), abs=1e-6)


def test_spur_ignores_trailing_edges():
    edges = short_cycle_edges(6, 600e6, 28.3 * PS, cycles=3)
    assert spur_dbc(edges[:-1], 6) == pytest.approx(closed_form(6, 600e6, 28.3 * PS), abs=1e-6)


def test_spur_clean_clock():
    assert spur_dbc(short_cycle_edges(8, 800e6, 0.0), 8) < -150


def test_spur_rejects():
    edges = short_cycle_edges(8, 800e6, 21.7 * PS, cycles=2)
    with pytest.raises(MeasureError):
        spur_dbc(edges[:-1], 8)
    with pytest.raises(MeasureError):
        spur_dbc(edges[::-1], 8)
    with pytest.raises(MeasureError):
        spur_dbc(edges, 1)


# supply power

def test_average_power():
    time = np.linspace(0, 10e-9, 101)
    current = np.where(time < 5e-9, 1e-3, 3e-3)
    assert average_power(time, current, 1.8, 6e-9, 10e-9) == pytest.approx(5.4e-3)
    assert average_power(time, current, 1.8, 0, 10e-9) == pytest.approx(3.6e-3, rel=0.01)

    # triangle current, 0 to 2 mA and back
    triangle = 2e-3 * (1 - np.abs(time - 5e-9) / 5e-9)
    assert average_power(time, triangle, 1.8, 0, 10e-9) == pytest.approx(1.8e-3)
    assert average_power(time, triangle, np.full(time.size, 1.7), 0, 5e-9) == pytest.approx(1.7e-3)


def test_average_power_rejects_window():
    time = np.linspace(0, 10e-9, 101)
    current = np.full(time.size, 1e-3)
    for start, stop in [(5e-9, 11e-9), (-1e-9, 5e-9), (6e-9, 6e-9), (7e-9, 6e-9)]:
        with pytest.raises(MeasureError):
            average_power(time, current, 1.8, start, stop)


# Phase error at the mux output

def mux_case(fb_offset, leg=150e-12, ref_leg=90e-12, period=1.25e-9):
    ref = np.array([10e-9, 20e-9])
    fb = np.concatenate([ref + fb_offset, ref + fb_offset - period])
    a = np.concatenate([ref + ref_leg, ref + fb_offset - period + leg])
    return ref, np.sort(fb), np.sort(a), period


def test_mux_errors_lead_is_negative():
    ref, fb, a, period = mux_case(-100e-12)
    errors = mux_errors(ref, fb, a, period, 300e-12)
    assert errors == pytest.approx([-40e-12] * 2, abs=1e-16)


def test_mux_errors_counts_the_leg_delays():
    ref, fb, a, period = mux_case(-60e-12, leg=150e-12, ref_leg=90e-12)
    assert mux_errors(ref, fb, a, period, 300e-12) == pytest.approx([0, 0], abs=1e-16)
    ref, fb, a, period = mux_case(20e-12, leg=100e-12, ref_leg=100e-12)
    assert mux_errors(ref, fb, a, period, 300e-12) == pytest.approx([20e-12] * 2, abs=1e-16)


def test_mux_errors_missing_injected_edge_raises():
    ref, fb, a, period = mux_case(-50e-12)
    a = a[a < 15e-9]
    with pytest.raises(MeasureError, match="cycle 1"):
        mux_errors(ref, fb, a, period, 300e-12)
