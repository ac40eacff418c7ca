import numpy as np
import pytest

from model.measure import (MeasureError, cycle_spans, duty_pct, first_cycle_share, last_edges, servo_shift_pct,
                           supply_slope_pct, tone_shift)

PS = 1e-12
NS = 1e-9
T_REF = 10 * NS
N = 8
LEG = 60 * PS
DELAY = 150 * PS
STILL_PERIOD = (T_REF - 35 * PS) / N


def references(count=8):
    return 5 * NS + T_REF * np.arange(count)


def line_edges(ref, periods):
    """A falls and FB rises of a line injected at every reference edge, with one line period in each cycle.

    The injected edge reaches A DELAY after REF, and A follows each FB rise after LEG, so the line's own N-th
    edge at A would come N periods after the injected one.
    """
    a_falls, fb_rises = [], []
    for edge, period in zip(ref, periods):
        start = edge + DELAY
        a_falls += [start + j * period for j in range(N)]
        fb_rises += [start + j * period - LEG for j in range(1, N + 1)]
    return np.array(fb_rises), np.array(a_falls)


def spans_of(periods):
    ref = references(len(periods))
    return cycle_spans(ref, *line_edges(ref, periods), STILL_PERIOD, 0.45 * STILL_PERIOD)


def stepped_periods(share, change=2 * PS, step_cycle=4, count=8):
    periods = np.full(count, STILL_PERIOD)
    periods[step_cycle] += share * change
    periods[step_cycle + 1:] += change
    return periods


# Spans of a reference cycle

def test_spans_are_the_cycle_periods_added_up():
    periods = STILL_PERIOD + np.array([0, 1, -2, 3, 0, 5, -1, 2]) * PS
    assert spans_of(periods) == pytest.approx(N * periods[:-1], abs=1e-6 * PS)


def test_spans_reject_a_missing_edge():
    ref = references()
    fb_rises, a_falls = line_edges(ref, np.full(8, STILL_PERIOD))
    with pytest.raises(MeasureError):
        cycle_spans(ref, fb_rises, np.delete(a_falls, 3 * N), STILL_PERIOD, 0.45 * STILL_PERIOD)
    with pytest.raises(MeasureError):
        cycle_spans(ref, np.delete(fb_rises, 5 * N - 1), a_falls, STILL_PERIOD, 0.45 * STILL_PERIOD)


def test_spans_reject_garbled_references():
    ref = references()
    fb_rises, a_falls = line_edges(ref, np.full(8, STILL_PERIOD))
    with pytest.raises(MeasureError):
        cycle_spans(ref[::-1], fb_rises, a_falls, STILL_PERIOD, 0.45 * STILL_PERIOD)
    with pytest.raises(MeasureError):
        cycle_spans(ref[:1], fb_rises, a_falls, STILL_PERIOD, 0.45 * STILL_PERIOD)
    ref[2] = np.nan
    with pytest.raises(MeasureError):
        cycle_spans(ref, fb_rises, a_falls, STILL_PERIOD, 0.45 * STILL_PERIOD)


# Share of a control step in the first cycle

@pytest.mark.parametrize("share", [0.42, 0.9, 1.0, -0.42])
def test_first_cycle_share_known_answers(share):
    still = spans_of(np.full(8, STILL_PERIOD))
    assert first_cycle_share(spans_of(stepped_periods(share)), still, 4) == pytest.approx(100 * share, abs=1e-3)


def test_first_cycle_share_of_a_faster_line():
    still = spans_of(np.full(8, STILL_PERIOD))
    stepped = spans_of(stepped_periods(0.45, change=-3 * PS))
    assert first_cycle_share(stepped, still, 4) == pytest.approx(45, abs=1e-3)


def test_first_cycle_share_takes_the_cycle_it_is_given():
    still = spans_of(np.full(8, STILL_PERIOD))
    stepped = spans_of(stepped_periods(0.42, step_cycle=3))
    assert first_cycle_share(stepped, still, 3) == pytest.approx(42, abs=1e-3)
    with pytest.raises(MeasureError, match="before the step"):
        first_cycle_share(stepped, still, 4)


def test_first_cycle_share_ignores_what_the_line_does_without_the_step():
    drift = np.arange(8) * 0.4 * PS
    still = spans_of(np.full(8, STILL_PERIOD) + drift)
    stepped = spans_of(stepped_periods(0.6) + drift)
    assert first_cycle_share(stepped, still, 4) == pytest.approx(60, abs=1e-3)


def test_first_cycle_share_needs_a_settled_line():
    periods = stepped_periods(0.42)
    periods[-2] -= 0.5 * PS
    with pytest.raises(MeasureError, match="settled"):
        first_cycle_share(spans_of(periods), spans_of(np.full(8, STILL_PERIOD)), 4)


def test_first_cycle_share_rejects_runs_that_differ_before_the_step():
    periods = stepped_periods(0.42)
    periods[1] += 0.5 * PS
    with pytest.raises(MeasureError, match="before the step"):
        first_cycle_share(spans_of(periods), spans_of(np.full(8, STILL_PERIOD)), 4)


def test_first_cycle_share_rejects_a_missing_step():
    still = spans_of(np.full(8, STILL_PERIOD))
    with pytest.raises(MeasureError, match="changed nothing"):
        first_cycle_share(still, still, 4)


@pytest.mark.parametrize("step_cycle", [-1, 6, 7])
def test_first_cycle_share_needs_two_cycles_after_the_step(step_cycle):
    still = spans_of(np.full(8, STILL_PERIOD))
    with pytest.raises(MeasureError):
        first_cycle_share(spans_of(stepped_periods(0.42)), still, step_cycle)


def test_first_cycle_share_rejects_garbled_spans():
    still = spans_of(np.full(8, STILL_PERIOD))
    stepped = spans_of(stepped_periods(0.42))
    with pytest.raises(MeasureError):
        first_cycle_share(stepped[:-1], still, 4)
    stepped[5] = np.nan
    with pytest.raises(MeasureError):
        first_cycle_share(stepped, still, 4)


# Last edge of each reference cycle, and the tone's shift of it

def clock_edges(ref, shifts):
    """N rises a reference cycle, the first a third of a line period after REF, the last moved by shifts."""
    period = T_REF / N
    edges = []
    for edge, shift in zip(ref[:-1], shifts):
        cycle = list(edge + period / 3 + period * np.arange(1, N + 1) - 40 * PS)
        cycle[-1] += shift
        edges += cycle
    return np.array(edges)


def test_last_edges_known_answer():
    ref = references(6)
    shifts = np.array([0, 12, -7, 3, 0]) * PS
    expected = ref[1:] + T_REF / N / 3 - 40 * PS + shifts
    assert last_edges(ref, clock_edges(ref, shifts), N) == pytest.approx(expected, abs=1e-6 * PS)


def test_last_edges_count_every_cycle():
    ref = references(6)
    edges = clock_edges(ref, np.zeros(5))
    with pytest.raises(MeasureError, match="7 edges"):
        last_edges(ref, np.delete(edges, 2 * N + 3), N)
    with pytest.raises(MeasureError, match="9 edges"):
        last_edges(ref, np.sort(np.append(edges, ref[2] + 2 * NS)), N)
    with pytest.raises(MeasureError):
        last_edges(ref, edges, 1)
    with pytest.raises(MeasureError):
        last_edges(ref[::-1], edges, N)


@pytest.mark.parametrize("amplitude, expected", [(5e-3, 1.6 * PS / 1e-3), (2.5e-3, 3.2 * PS / 1e-3)])
def test_tone_shift_known_answers(amplitude, expected):
    still = references(5)
    shifted = still + np.array([0, 10, -6, 3, 1]) * PS
    assert tone_shift(shifted, still, amplitude) * 1e-3 == pytest.approx(expected * 1e-3, rel=1e-9)


def test_tone_shift_in_either_order_and_sign():
    still = references(5)
    shifts = np.array([0, 10, -6, 3, 1]) * PS
    forward = tone_shift(still + shifts, still, 5e-3)
    assert tone_shift(still + shifts[::-1], still, 5e-3) == pytest.approx(forward)
    assert tone_shift(still - shifts, still, 5e-3) == pytest.approx(forward)
    assert tone_shift(still, still, 5e-3) == 0


def test_tone_shift_rejects_garbled_input():
    still = references(5)
    with pytest.raises(MeasureError):
        tone_shift(still[:-1], still, 5e-3)
    with pytest.raises(MeasureError):
        tone_shift(still, still, 0)
    broken = still.copy()
    broken[1] = np.nan
    with pytest.raises(MeasureError):
        tone_shift(broken, still, 5e-3)


# Duty of a clock

def square(high_share, periods=6, period=1.25 * NS):
    rises = 2 * NS + period * np.arange(periods + 1)
    return rises, rises[:-1] + high_share * period


def test_duty_known_answers():
    rises, falls = square(0.55)
    assert duty_pct(rises, falls, 0, 20 * NS) == pytest.approx(55)
    rises, falls = square(0.275)
    assert duty_pct(rises, falls, 0, 20 * NS) == pytest.approx(27.5)


def test_duty_with_rises_and_falls_swapped():
    rises, falls = square(0.55)
    falls = np.append(falls, rises[-1] + 0.55 * 1.25 * NS)
    assert duty_pct(falls, rises, 0, 20 * NS) == pytest.approx(45)


def test_duty_keeps_to_its_window():
    rises, falls = square(0.55)
    falls[0] = rises[0] + 0.2 * 1.25 * NS
    assert duty_pct(rises, falls, rises[1], 20 * NS) == pytest.approx(55)


def test_duty_rejects_garbled_edges():
    rises, falls = square(0.55)
    with pytest.raises(MeasureError, match="0 falls"):
        duty_pct(rises, np.delete(falls, 2), 0, 20 * NS)
    with pytest.raises(MeasureError, match="2 falls"):
        duty_pct(rises, np.sort(np.append(falls, rises[3] + 0.1 * NS)), 0, 20 * NS)
    with pytest.raises(MeasureError, match="1 rises"):
        duty_pct(rises[:1], falls, 0, 20 * NS)
    with pytest.raises(MeasureError):
        duty_pct(rises, falls, 20 * NS, 0)


# Supply slope and servo shift

def test_supply_slope_known_answers():
    assert supply_slope_pct(780e6, 820e6, 800e6, 0.1) == pytest.approx(5.0)
    assert supply_slope_pct(780e6, 820e6, 800e6, 0.05) == pytest.approx(10.0)
    assert supply_slope_pct(820e6, 780e6, 800e6, 0.1) == pytest.approx(-5.0)


@pytest.mark.parametrize("values", [(0, 820e6, 800e6, 0.1), (780e6, 820e6, -800e6, 0.1), (780e6, 820e6, 800e6, 0),
                                    (780e6, np.nan, 800e6, 0.1)])
def test_supply_slope_rejects_garbled_input(values):
    with pytest.raises(MeasureError):
        supply_slope_pct(*values)


def test_servo_shift_known_answers():
    assert servo_shift_pct(470.4, 504.8) == pytest.approx(-6.8146, abs=1e-4)
    assert servo_shift_pct(504.8, 470.4) == pytest.approx(7.3129, abs=1e-4)
    assert servo_shift_pct(827.0, 815.7) == pytest.approx(1.3853, abs=1e-4)


@pytest.mark.parametrize("values", [(0, 500), (500, 0), (np.nan, 500)])
def test_servo_shift_rejects_garbled_input(values):
    with pytest.raises(MeasureError):
        servo_shift_pct(*values)
