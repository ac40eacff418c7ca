import numpy as np
import pytest

from model.measure import MeasureError, band_overlap_pct, injection_memory, needed_control

PS = 1e-12
MHZ = 1e6


# Memory of the injected edge

def stepped(memory, step=100 * PS, cycles_before=6, cycles_after=3, creep=0.0):
    """Errors with and without a step, for a line that returns a share memory of the step at each later
    injection, alternating in sign, on top of an error that creeps by creep a cycle."""
    count = cycles_before + 1 + cycles_after
    reference = -35 * PS + creep * np.arange(count)
    returned = [0.0] * cycles_before + [-step] + [step * memory * (-1) ** k for k in range(cycles_after)]
    return reference + np.array(returned), reference


def test_memory_full_reset_reads_zero():
    assert injection_memory(*stepped(0.0), 6, -100 * PS) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("memory", [0.05, 0.19, 0.5])
def test_memory_known_answers(memory):
    assert injection_memory(*stepped(memory), 6, -100 * PS) == pytest.approx(100 * memory, rel=1e-9)


def test_memory_ignores_what_the_line_does_without_the_step():
    errors, reference = stepped(0.04, creep=-2 * PS)
    assert injection_memory(errors, reference, 6, -100 * PS) == pytest.approx(4, rel=1e-9)
    reference = reference + 20 * PS * 0.6 ** np.arange(reference.size)
    errors = errors + 20 * PS * 0.6 ** np.arange(errors.size)
    assert injection_memory(errors, reference, 6, -100 * PS) == pytest.approx(4, rel=1e-9)


def test_memory_takes_the_worst_cycle_in_either_order():
    errors, reference = stepped(0.0)
    errors[7], errors[8] = errors[7] + 4 * PS, errors[8] - 9 * PS
    assert injection_memory(errors, reference, 6, -100 * PS) == pytest.approx(9)
    errors, reference = stepped(0.0)
    errors[7], errors[8] = errors[7] - 9 * PS, errors[8] + 4 * PS
    assert injection_memory(errors, reference, 6, -100 * PS) == pytest.approx(9)


def test_memory_scales_with_the_step():
    assert injection_memory(*stepped(0.1, step=50 * PS), 6, -50 * PS) == pytest.approx(10)


def test_memory_rejects_a_step_of_the_wrong_sign():
    with pytest.raises(MeasureError, match="moved"):
        injection_memory(*stepped(0.1), 6, 100 * PS)


def test_memory_rejects_a_missing_step():
    errors, reference = stepped(0.1)
    with pytest.raises(MeasureError, match="moved"):
        injection_memory(reference, reference, 6, -100 * PS)


def test_memory_rejects_runs_that_differ_before_the_step():
    errors, reference = stepped(0.1)
    errors[3] += 5 * PS
    with pytest.raises(MeasureError, match="before the step"):
        injection_memory(errors, reference, 6, -100 * PS)


def test_memory_rejects_runs_of_different_length():
    errors, reference = stepped(0.1)
    with pytest.raises(MeasureError):
        injection_memory(errors, reference[:-1], 6, -100 * PS)


@pytest.mark.parametrize("index", [0, 9, 12])
def test_memory_rejects_a_step_at_the_ends(index):
    with pytest.raises(MeasureError):
        injection_memory(*stepped(0.1), index, -100 * PS)


def test_memory_rejects_nan():
    errors, reference = stepped(0.1)
    errors[8] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        injection_memory(errors, reference, 6, -100 * PS)


# Band overlap

def bands(overlap=0.05, count=16):
    """Bands whose bottoms step by 8 %, each overlapping the next by a share of the higher bottom."""
    bottoms = 400 * MHZ * 1.08 ** np.arange(count)
    tops = bottoms * 1.08 * (1 + overlap)
    return bottoms, tops


def test_overlap_known_answer():
    bottoms, tops = bands()
    assert band_overlap_pct(bottoms, tops, 560 * MHZ, 880 * MHZ) == pytest.approx(5.0)


def test_overlap_gap_is_negative():
    bottoms, tops = bands(overlap=-0.02)
    assert band_overlap_pct(bottoms, tops, 560 * MHZ, 880 * MHZ) == pytest.approx(-2.0)


def test_overlap_takes_the_smallest_pair_in_either_order():
    bottoms, tops = bands()
    first, second = 6, 7
    tops[first] = bottoms[first + 1] * 1.03
    tops[second] = bottoms[second + 1] * 0.99
    assert band_overlap_pct(bottoms, tops, 560 * MHZ, 880 * MHZ) == pytest.approx(-1.0)
    tops[first] = bottoms[first + 1] * 0.99
    tops[second] = bottoms[second + 1] * 1.03
    assert band_overlap_pct(bottoms, tops, 560 * MHZ, 880 * MHZ) == pytest.approx(-1.0)


def test_overlap_ignores_pairs_outside_the_span():
    bottoms, tops = bands()
    tops[0] = bottoms[1] * 0.95
    tops[-2] = bottoms[-1] * 0.95
    assert bottoms[1] < 560 * MHZ and bottoms[-1] > 880 * MHZ
    assert band_overlap_pct(bottoms, tops, 560 * MHZ, 880 * MHZ) == pytest.approx(5.0)


def test_overlap_counts_a_gap_across_the_span_end():
    bottoms = np.array([400, 590]) * MHZ
    tops = np.array([540, 900]) * MHZ
    assert band_overlap_pct(bottoms, tops, 560 * MHZ, 880 * MHZ) == pytest.approx(100 * (540 - 590) / 590)


@pytest.mark.parametrize("bottoms, tops", [
    ([400, 500], [500]),
    ([400], [500]),
    ([400, 500], [500, np.nan]),
    ([500, 600], [450, 700]),
    ([0, 600], [700, 800]),
])
def test_overlap_rejects(bottoms, tops):
    with pytest.raises(MeasureError):
        band_overlap_pct(np.array(bottoms) * MHZ, np.array(tops) * MHZ, 560 * MHZ, 880 * MHZ)


def test_overlap_rejects_bands_that_miss_the_span():
    bottoms, tops = np.array([100, 150]) * MHZ, np.array([160, 200]) * MHZ
    with pytest.raises(MeasureError, match="no pair"):
        band_overlap_pct(bottoms, tops, 560 * MHZ, 880 * MHZ)


# Control needed for a target

CONTROLS = [0.45, 0.9, 1.35]


def test_needed_control_on_a_straight_band():
    frequencies = [600 * MHZ, 735 * MHZ, 870 * MHZ]
    assert needed_control(CONTROLS, frequencies, 800 * MHZ) == pytest.approx(0.9 + 65 / 300, abs=1e-9)


def test_needed_control_follows_the_curve():
    def band(vctrl):
        return (500 + 400 * vctrl - 100 * vctrl ** 2) * MHZ
    frequencies = [band(vctrl) for vctrl in CONTROLS]
    assert needed_control(CONTROLS, frequencies, band(1.1)) == pytest.approx(1.1, abs=1e-9)
    assert needed_control(CONTROLS[::-1], frequencies[::-1], band(0.6)) == pytest.approx(0.6, abs=1e-9)


def test_needed_control_outside_the_range_in_either_direction():
    frequencies = [600 * MHZ, 700 * MHZ, 820 * MHZ]
    assert needed_control(CONTROLS, frequencies, 580 * MHZ) == pytest.approx(0.45 - 0.09, abs=1e-9)
    assert needed_control(CONTROLS, frequencies, 844 * MHZ) == pytest.approx(1.35 + 0.09, abs=1e-9)


@pytest.mark.parametrize("controls, frequencies", [
    ([0.45, 0.9, 1.35], [700, 650, 800]),
    ([0.45, 0.45, 1.35], [600, 700, 800]),
    ([0.45, 0.9], [600, 700, 800]),
    ([0.45], [600]),
    ([0.45, 0.9, np.nan], [600, 700, 800]),
])
def test_needed_control_rejects(controls, frequencies):
    with pytest.raises(MeasureError):
        needed_control(controls, np.array(frequencies) * MHZ, 650 * MHZ)
