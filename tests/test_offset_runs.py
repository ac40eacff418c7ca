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
    assert sorted(held) == ["offset_sharp0", "offset_sharp1", "offset_sharp2", "offset_sharp3", "offset_slow0",
                            "offset_slow1"]


def test_mismatch_sample_leaves_the_slow_edge_out(held):
    result = offset.offsets(setup_for("/sample", ".param MC_MM_SWITCH=1\n"))
    assert "slow" not in result and not any("slow" in name for name in held)


def bent_runs(monkeypatch, lag_limit=None):
    """Held runs as at ff: 8.2 ps a mV, a first pair at +58 and -106 ps, and a charge that rises 58 uA on the
    lead side of zero and 88 uA on the lag side, zero at +3 ps for the sharp edge and +1 ps for the slow one.
    With lag_limit the error never lags further, so the charge never turns positive."""
    made = []

    def held_run(setup, name, band, vctrl, kind):
        made.append(name)
        zero = 3 * PS if kind == "sharp" else 1 * PS
        error = (0.9 - vctrl) * 8.2e-9 + 57.6 * PS - (2 * PS if kind == "slow" else 0)
        if lag_limit is not None:
            error = min(error, lag_limit)
        charge = (error - zero) * (88e-6 if error > zero else 58e-6)
        return [(vctrl, error - 0.9 * PS, charge - 0.05e-15), (vctrl, error + 0.9 * PS, charge + 0.05e-15)]

    offset.found.clear()
    monkeypatch.setattr(offset, "start_point", lambda setup: (8, 0.91, 590e6))
    monkeypatch.setattr(offset, "held_run", held_run)
    return made


def test_bent_charge_gets_a_near_run_on_each_side(monkeypatch):
    made = bent_runs(monkeypatch)
    result = offset.offsets(setup_for("/bent"))
    assert result["sharp"][0] == pytest.approx(3 * PS, abs=2.5 * PS)
    assert result["slow"][0] == pytest.approx(1 * PS, abs=2.5 * PS)
    assert len([name for name in made if "sharp" in name]) <= 3 + offset.MORE_RUNS
    assert len([name for name in made if "slow" in name]) <= 2 + offset.MORE_RUNS
    for kind in ("sharp", "slow"):
        charges = [charge for _, _, charge in result["points"][kind]]
        assert min(charges) < 0 < max(charges)


def test_unbracketed_zero_fails(monkeypatch):
    made = bent_runs(monkeypatch, lag_limit=-5 * PS)
    with pytest.raises(harness.BenchError, match="not bracketed"):
        offset.offsets(setup_for("/stalled"))
    assert len([name for name in made if "sharp" in name]) == 3 + offset.MORE_RUNS
