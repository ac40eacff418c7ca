from pathlib import Path

import numpy as np
import pytest

from model.measure import MeasureError, pulses, read_wrdata, vctrl_step, window_charge

CASES = Path(__file__).parent / "cases"
PS = 1e-12
NS = 1e-9
VDD = 1.8


@pytest.fixture
def hand_over():
    return read_wrdata(CASES / "inj_phase_hand_over.txt")


@pytest.fixture
def still():
    return read_wrdata(CASES / "inj_phase_still.txt")


# Pulses on A

def test_pulses_whole_run(hand_over):
    # a 7.3 ps runt pulse late in the run, the 200 ps low pulse early, a dip in a high and in a low pulse
    high, low, runts = pulses(hand_over["time"], hand_over["v(xcore.a)"], VDD, 0, 5 * NS)
    assert high == pytest.approx(80 / 11 * PS, abs=0.01 * PS)
    assert low == pytest.approx(200 * PS, abs=0.01 * PS)
    assert runts == 3


def test_pulses_in_either_order(hand_over):
    time = 5 * NS - hand_over["time"][::-1]
    high, low, runts = pulses(time, hand_over["v(xcore.a)"][::-1], VDD, 0, 5 * NS)
    assert high == pytest.approx(80 / 11 * PS, abs=0.01 * PS)
    assert low == pytest.approx(200 * PS, abs=0.01 * PS)
    assert runts == 3


def test_pulses_count_a_pulse_in_progress_whole(hand_over):
    # the high pulse from 0.925 ns and the one to 2.625 ns stick out of the window, the 200 ps low pulse ends before it
    high, low, runts = pulses(hand_over["time"], hand_over["v(xcore.a)"], VDD, 1 * NS, 2 * NS)
    assert high == pytest.approx(600 * PS, abs=0.01 * PS)
    assert low == pytest.approx(350 * PS, abs=0.01 * PS)
    assert runts == 1


def test_pulses_clean_stretch(hand_over):
    assert pulses(hand_over["time"], hand_over["v(xcore.a)"], VDD, 3.5 * NS, 4.5 * NS) == pytest.approx(
        (600 * PS, 600 * PS, 0), abs=0.01 * PS)


def test_pulses_slow_edges_are_not_runts():
    time = np.arange(0, 3001, 10) * PS
    value = np.interp(time, np.array([0, 500, 950, 1500, 1950, 3000]) * PS, [0, 0, VDD, VDD, 0, 0])
    value = np.concatenate([value, value[1:]])
    time = np.concatenate([time, time[1:] + 3000 * PS])
    high, low, runts = pulses(time, value, VDD, 0, 6 * NS)
    assert (high, low, runts) == pytest.approx((1000 * PS, 2000 * PS, 0), abs=0.01 * PS)


def test_pulses_reject(hand_over):
    time, value = hand_over["time"], hand_over["v(xcore.a)"]
    with pytest.raises(MeasureError, match="whole"):
        pulses(time, np.full_like(time, VDD), VDD, 0, 5 * NS)
    with pytest.raises(MeasureError, match="whole"):
        pulses(time, value, VDD, 4.7 * NS, 4.9 * NS)
    with pytest.raises(MeasureError, match="NaN"):
        pulses(time, np.where(time > 2 * NS, np.nan, value), VDD, 0, 5 * NS)
    with pytest.raises(MeasureError):
        pulses(time, value, VDD, 3 * NS, 1 * NS)


# Charge into the loop filter

def test_charge_known_answer(hand_over, still):
    # both runs leak 0.2 mV/ns, and the hand-over adds 2 mV at 2 ns: 4 fC on 2 pF
    charge = window_charge(hand_over["time"], hand_over["v(xcore.vctrl)"], still["time"], still["v(xcore.vctrl)"],
                           1 * NS, 4 * NS, 0.5 * NS, 2e-12)
    assert charge == pytest.approx(4e-15, rel=1e-6)
    swapped = window_charge(still["time"], still["v(xcore.vctrl)"], hand_over["time"], hand_over["v(xcore.vctrl)"],
                            1 * NS, 4 * NS, 0.5 * NS, 2e-12)
    assert swapped == pytest.approx(-4e-15, rel=1e-6)
    assert vctrl_step(still["time"], still["v(xcore.vctrl)"], 1 * NS, 4 * NS, 0.5 * NS) == pytest.approx(-0.6e-3)


def test_charge_ripple_of_the_span_falls_out():
    period = 1250 * PS
    time = np.arange(0, 20001, 5) * PS

    def triangle(shift):
        phase = ((time + shift) / period) % 1
        return 0.01 * (1 - 4 * np.abs(phase - 0.5))

    stepped = 0.9 + triangle(0) + np.where(time > 9 * NS, 1.5e-3, 0)
    quiet = 0.9 + triangle(400 * PS)
    charge = window_charge(time, stepped, time, quiet, 5 * NS, 15 * NS, period, 2e-12)
    assert charge == pytest.approx(3e-15, abs=0.01e-15)


def test_charge_rejects(hand_over, still):
    args = (hand_over["time"], hand_over["v(xcore.vctrl)"], still["time"], still["v(xcore.vctrl)"])
    with pytest.raises(MeasureError, match="outside"):
        window_charge(*args, 1 * NS, 6 * NS, 0.5 * NS, 2e-12)
    with pytest.raises(MeasureError, match="outside"):
        window_charge(*args, 0.2 * NS, 4 * NS, 0.5 * NS, 2e-12)
    with pytest.raises(MeasureError, match="capacitance"):
        window_charge(*args, 1 * NS, 4 * NS, 0.5 * NS, 0)
    with pytest.raises(MeasureError, match="NaN"):
        window_charge(args[0], np.where(args[0] > 2 * NS, np.nan, args[1]), *args[2:], 1 * NS, 4 * NS, 0.5 * NS,
                      2e-12)
    with pytest.raises(MeasureError, match="length"):
        window_charge(args[0][:-1], *args[1:], 1 * NS, 4 * NS, 0.5 * NS, 2e-12)
