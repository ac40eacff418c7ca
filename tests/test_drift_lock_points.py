import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from stages.drift import forced_target, neighbours  # noqa: E402

MHZ = 1e6
# slower neighbour, kept band, faster neighbour at mid control, with unequal steps on each side
MID = {-1: 720 * MHZ, 0: 800 * MHZ, 1: 900 * MHZ}


def test_mid_lock_keeps_the_band_frequency():
    assert forced_target(MID, 0) == pytest.approx(800 * MHZ)


@pytest.mark.parametrize("half_steps, expected", [(1, 850), (2, 900), (-1, 760), (-2, 720)])
def test_each_side_takes_its_own_neighbour(half_steps, expected):
    assert forced_target(MID, half_steps) == pytest.approx(expected * MHZ)


def test_edge_band_mirrors_the_step_it_has():
    assert forced_target({-1: 720 * MHZ, 0: 800 * MHZ}, 2) == pytest.approx(880 * MHZ)
    assert forced_target({0: 400 * MHZ, 1: 440 * MHZ}, -1) == pytest.approx(380 * MHZ)


def test_neighbours_stay_inside_the_band_code():
    assert neighbours(0) == {1: 1}
    assert neighbours(15) == {-1: 14}
    assert neighbours(7) == {-1: 6, 1: 8}
