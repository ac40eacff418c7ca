import json

import pytest

from scripts import line_top_samples
from scripts.line_top_samples import Sample, SampleError, read_sample, summarize, write_report

GOOD = "ftop_mhz = 912.50\nwall_time_s = 21.0\nexit 0\n"


# Reading logs

def test_good_sample_known_answer():
    sample = read_sample(3, GOOD)
    assert sample.failure == ""
    assert (sample.number, sample.frequency, sample.wall_time) == (3, 912.5, 21.0)


@pytest.mark.parametrize("log, reason", [
    (None, "no log"),
    ("", "no exit status"),
    ("ftop_mhz = 912.50\n", "no exit status"),
    ("mdll: free_b15_v1350: the line does not run\nexit 1\n", "exit 1: free_b15_v1350: the line does not run"),
    ("wall_time_s = 21.0\nexit 0\n", "ftop_mhz or wall_time_s was not printed"),
    ("ftop_mhz = nan0\nwall_time_s = 21.0\nexit 0\n", "not a finite number"),
    ("ftop_mhz = nan\nwall_time_s = 21.0\nexit 0\n", "not a finite number"),
    ("ftop_mhz = 912.50\nngspice stopped\nwall_time_s = 21.0\nexit 0\n", "unparsed line"),
])
def test_bad_log_gives_its_reason(log, reason):
    sample = read_sample(1, log)
    assert reason in sample.failure and sample.frequency is None


# Statistics

def test_summary_known_answer():
    samples = [Sample(1, 900.0), Sample(2, 910.0), Sample(3, 920.0), Sample(4, failure="exit 1: stopped")]
    summary = summarize(samples)
    assert (summary.ran, summary.failed) == (4, 1)
    assert summary.mean == pytest.approx(910.0)
    # deviations of -10, 0 and 10 MHz over two degrees of freedom
    assert summary.sigma == pytest.approx(10.0)
    assert summary.three_sigma_low == pytest.approx(880.0)
    assert (summary.lowest, summary.lowest_sample) == (900.0, 1)


def test_lowest_in_either_order():
    summary = summarize([Sample(1, 930.0), Sample(2, 905.0), Sample(3, 915.0)])
    assert (summary.lowest, summary.lowest_sample) == (905.0, 2)


def test_one_good_sample_is_no_statistic():
    with pytest.raises(SampleError):
        summarize([Sample(1, 912.0), Sample(2, failure="exit 1: stopped")])


# Record

RECORD = {"commit": "abc1234", "started": "start", "finished": "end", "command": "run", "sample_command": "one",
          "samples": [1, 2, 3], "jobs": 2, "spice_jobs": 1}


def test_report_holds_the_figures_and_verdict():
    text, met = write_report(RECORD, [Sample(1, 900.0, 20.0), Sample(2, 910.0, 21.0), Sample(3, 920.0, 22.0)], 880)
    assert met
    assert "     - 910.00 MHz" in text and "     - 880.00 MHz" in text and "900.00 MHz (sample 1)" in text
    assert "does not hold" not in text


def test_report_below_the_limit_or_with_a_failure_is_not_met():
    _, met = write_report(RECORD, [Sample(1, 900.0, 20.0), Sample(2, 910.0, 21.0), Sample(3, 920.0, 22.0)], 881)
    assert not met
    _, met = write_report(RECORD, [Sample(1, 950.0, 20.0), Sample(2, 951.0, 21.0), Sample(3, failure="stopped")], 880)
    assert not met


def test_report_from_logs(tmp_path, monkeypatch):
    monkeypatch.setattr(line_top_samples, "ROOT", tmp_path)
    (tmp_path / "run.json").write_text(json.dumps(RECORD))
    for number, frequency in ((1, 900.0), (2, 910.0), (3, 920.0)):
        (tmp_path / f"ss-sample-{number}.log").write_text(f"ftop_mhz = {frequency:.2f}\nwall_time_s = 20.0\nexit 0\n")
    monkeypatch.setattr(line_top_samples, "row_limit", lambda: 880.0)
    assert line_top_samples.report(tmp_path, tmp_path / "line_top.rst")
    assert "Mean less three sigma" in (tmp_path / "line_top.rst").read_text()


def test_row_limit_comes_from_the_configuration():
    assert line_top_samples.row_limit() == 880
