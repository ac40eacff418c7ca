import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import harness  # noqa: E402
from stages import offset  # noqa: E402

PS = 1e-12


@pytest.fixture
def held(monkeypatch):
    """Held runs that give an error falling 3 ps a mV of VCTRL and a charge of 0.05 fC a ps, zero at +2.5 ps
    for the sharp edge and +3.5 ps for the slow one, and the names of the runs made."""
    made = []

    def held_run(setup, name, band, vctrl, kind):
        made.append(name)
        zero = 2.5 * PS if kind == "sharp" else 3.5 * PS
        error = (0.9 - vctrl) * 3e-9 + (4 * PS if kind == "slow" else 0)
        return [(vctrl, error, (error - zero) * 0.05e-15 / PS)] * offset.MEASURE_CYCLES

    offset.found.clear()
    monkeypatch.setattr(offset, "start_point", lambda setup: (12, 0.9, 290e6))
    monkeypatch.setattr(offset, "held_run", held_run)
    return made


def setup_for(folder, header=".param MC_MM_SWITCH=0\n"):
    return harness.Setup(header, "", Path(folder), 1.8, "tt")


def test_bench_offset_measures_both_edges(held):
    result = offset.offsets(setup_for("/nominal"))
    assert result["sharp"][0] == pytest.approx(2.5 * PS)
    assert result["slow"][0] == pytest.approx(3.5 * PS)
    assert sorted(held) == ["offset_sharp0", "offset_sharp1", "offset_sharp2", "offset_slow0", "offset_slow1"]


def test_model_takes_the_sharp_edge_alone(held):
    assert offset.measure_offset(setup_for("/model"), edge="sharp") == pytest.approx(2.5 * PS)
    assert sorted(held) == ["offset_sharp0", "offset_sharp1", "offset_sharp2"]


def test_mismatch_sample_leaves_the_slow_edge_out(held):
    result = offset.offsets(setup_for("/sample", ".param MC_MM_SWITCH=1\n"))
    assert "slow" not in result and not any("slow" in name for name in held)
    with pytest.raises(harness.BenchError, match="no slow edge"):
        offset.measure_offset(setup_for("/sample", ".param MC_MM_SWITCH=1\n"), edge="slow")
