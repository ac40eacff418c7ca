import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from model import loop  # noqa: E402
from stages import model as model_stage  # noqa: E402

PRESETS = loop.Params(tuning={0: ((0.45, 1.35), (5e8, 6e8))}, icp_lsb=3e-6, c_loop=2e-12).preset_volts


@pytest.fixture
def line(monkeypatch):
    """Bands 12 % apart, band 11 at 840 MHz at the mid preset (5 % above 800 MHz), 30 % a volt; the runs made."""
    made = []
    scale = 840e6 / 1.12 ** 11 / (1 + 0.3 * (PRESETS[16] - 0.9))

    def free_frequency(setup, band, vctrl):
        made.append((band, vctrl))
        return scale * 1.12 ** band * (1 + 0.3 * (vctrl - 0.9))

    monkeypatch.setattr(model_stage, "free_frequency", free_frequency)
    return made


def test_search_both_keeps_the_nearest_band(line):
    found = model_stage.search_both(None, PRESETS)
    # N=8: band 10 counts 60 and band 11 counts 67, 3 and 4 counts from 64 (the former 66 limit kept band 10)
    band, visited, measured = found[8]
    assert band == 11
    assert sorted(visited) == [8, 10, 11, 12]
    assert {16, *loop.trim_presets(loop.preset_search_points(measured, 8, 100e6)[0])} <= set(measured)
    # N=6: band 8 counts 48 and band 9 counts 54 against 48, from the first and last windows
    assert found[6][0] == 8
    assert sorted(found[6][1]) == [8, 9, 10, 12]
    assert (9, PRESETS[16]) in line and (4, PRESETS[16]) not in line


def test_search_both_takes_the_likelier_count(monkeypatch):
    # bands 12 and 13 at 46.9 and 50.9 counts for N=6, as at ss: their floors tie and would keep band 13
    scale = 586.25e6 / 1.0853 ** 12
    monkeypatch.setattr(model_stage, "free_frequency", lambda setup, band, vctrl: scale * 1.0853 ** band *
                        (1 + 0.3 * (vctrl - PRESETS[16])))
    assert model_stage.count(586.25e6, 8) == 47
    assert model_stage.search_both(None, PRESETS)[6][0] == 12
