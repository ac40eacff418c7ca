#!/usr/bin/env python3
"""Bench offset in fixed-seed mismatch samples at tt on the extracted line, outside CI, and its record."""

import re
import statistics
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import sample_runs  # noqa: E402
from sample_runs import ROOT, SampleError, list_table, load_record  # noqa: E402,F401
from harness import BenchError  # noqa: E402
from stages.model import echoed  # noqa: E402

FOLDER = ROOT / "build/sweeps/offset-samples"
REPORT = ROOT / "doc/sweeps/offset_samples.rst"
GENERATOR = "scripts/offset_samples.py"
CORNER = "tt"
ROW = "offset_mismatch"

SUMMARY = ["systematic_ps", "static_ps", "start_band", "start_vctrl_v", "kvco_mhz_per_v", "sharp_slope_ua",
           "sharp_bracketed", "wall_time_s"]


def row_limit():
    """Limit and unit of the row, from the specification's limits file."""
    rows = tomllib.loads((ROOT / "signoff/safvane.limits.toml").read_text()).get("spec", [])
    found = [row for row in rows if row.get("name") == ROW]
    if len(found) != 1 or "max" not in found[0]:
        raise SampleError(f"signoff/safvane.limits.toml holds {len(found)} rows {ROW} with a max, expected 1")
    return float(found[0]["max"]), found[0].get("unit", "ps")


# One sample's run

def sample_command(number, spice_jobs):
    return sample_runs.bench_command("offset", CORNER, FOLDER, number, spice_jobs)


def run_sample(number, spice_jobs):
    sample = sample_runs.run_sample(FOLDER, CORNER, number, sample_command(number, spice_jobs), read_sample,
                                    "offset_samples")
    state = f"{sample.figures['systematic_ps']:+.3f} ps" if not sample.failure else "FAILED: " + sample.failure
    print(f"sample {number:3d}  {state}", flush=True)
    return sample


# Reading a sample's log

@dataclass
class Sample:
    number: int
    figures: dict = field(default_factory=dict)
    points: list = field(default_factory=list)
    failure: str = ""


def read_sample(number, log):
    """Figures of one sample from its log (None for a log that is missing), or the reason it failed."""
    sample = Sample(number)
    lines, sample.failure = sample_runs.figure_lines(log)
    if sample.failure:
        return sample

    text = "\n".join(lines) + "\n"
    try:
        figures = {name: echoed(text, name) for name in SUMMARY}
        count = len(re.findall(r"(?m)^sharp_vctrl\d+_v = ", text))
        if count == 0:
            raise BenchError("no held-run points printed")
        points = [tuple(echoed(text, f"sharp_{kind}{index}_{unit}")
                        for kind, unit in (("vctrl", "v"), ("error", "ps"), ("charge", "fc")))
                  for index in range(count)]
    except BenchError as error:
        sample.failure = str(error)
        return sample
    # Both are printed to 3 decimals from one value.
    if abs(figures["static_ps"] - abs(figures["systematic_ps"])) > 0.0015:
        sample.failure = f"static_ps {figures['static_ps']} is not the size of systematic_ps {figures['systematic_ps']}"
        return sample
    sample.figures, sample.points = figures, points
    return sample


def read_samples(folder, numbers):
    return sample_runs.read_logs(folder, CORNER, numbers, read_sample)


# Statistics

@dataclass
class Summary:
    ran: int
    failed: int
    worst: float | None
    worst_sample: int | None
    mean: float | None
    sigma: float | None
    over: list


def summarize(samples, limit):
    good = [sample for sample in samples if not sample.failure]
    offsets = [sample.figures["systematic_ps"] for sample in good]
    worst_sample = max(good, key=lambda sample: abs(sample.figures["systematic_ps"]), default=None)
    return Summary(
        ran=len(samples), failed=len(samples) - len(good),
        worst=abs(worst_sample.figures["systematic_ps"]) if worst_sample else None,
        worst_sample=worst_sample.number if worst_sample else None,
        mean=statistics.fmean(offsets) if offsets else None,
        sigma=statistics.stdev(offsets) if len(offsets) > 1 else None,
        over=[sample.number for sample in good if abs(sample.figures["systematic_ps"]) > limit])


def verdict(summary, limit, unit):
    if summary.failed == 0 and not summary.over:
        return f"Every sample meets the limit of {limit:g} {unit}."
    sentences = []
    if summary.over:
        listed = ", ".join(str(number) for number in summary.over)
        sentences.append(f"The row is not met, because {len(summary.over)} of {summary.ran} samples exceed "
                         f"{limit:g} {unit} (sample{'s' if len(summary.over) > 1 else ''} {listed}).")
    if summary.failed:
        opening = "Also" if summary.over else "The row is not shown, because"
        sentences.append(f"{opening} {summary.failed} of {summary.ran} runs failed, each listed with its reason.")
    return " ".join(sentences)


# Report

def figure(value, digits):
    return "n/a" if value is None else f"{value:.{digits}f}"


def write_report(record, samples, limit, unit):
    summary = summarize(samples, limit)
    first, last = min(record["samples"]), max(record["samples"])
    title = f"Static offset in {len(samples)} mismatch samples"
    lines = [f".. Generated by {GENERATOR} (make offset-samples), not to be edited by hand.", "",
             title, "=" * len(title), "",
             "Bench offset measures the static phase offset of the PFD, pump and injection mux legs, which is the "
             "error at the mux output A where the pump's net charge a cycle is zero. Here it runs at tt on the "
             f"extracted line in mismatch samples {first} to {last}. Each sample has the kit's mismatch switched "
             "on and the seed set to its number, as signoff sets its own samples, so samples 1 to 10 are those "
             f"that CI runs for row {ROW}. In a mismatch sample the bench measures the sharp reference edge alone. "
             "An offset is negative where the line leads.", "",
             "Run", "---", ""]
    lines += sample_runs.run_table(record)

    lines += ["Result", "------", ""]
    worst = ("n/a" if summary.worst is None
             else f"{summary.worst:.3f} {unit} (sample {summary.worst_sample})")
    lines += list_table(["Figure", "Value"], [
        [f"Limit of row {ROW}", f"{limit:g} {unit} in every sample"],
        ["Samples run", f"{summary.ran}"],
        ["Runs failed", f"{summary.failed}"],
        ["Worst absolute offset", worst],
        ["Mean offset", f"{figure(summary.mean, 3)} {unit}"],
        ["Sigma of the offset", f"{figure(summary.sigma, 3)} {unit}"],
    ], [40, 60])
    good = summary.ran - summary.failed
    lines += [f"The mean and sigma (sample standard deviation) are taken over the {good} samples that ran through. "
              + verdict(summary, limit, unit), ""]

    lines += ["Samples", "-------", ""]
    rows = []
    for sample in samples:
        if sample.failure:
            rows.append([str(sample.number), "failed", "", "", "", "", "", "", "", sample.failure])
            continue
        f = sample.figures
        result = "meets" if abs(f["systematic_ps"]) <= limit else f"exceeds {limit:g} {unit}"
        rows.append([str(sample.number), f"{f['systematic_ps']:.3f}", f"{f['static_ps']:.3f}",
                     f"{f['start_band']:.0f}", f"{f['start_vctrl_v']:.4f}", f"{f['kvco_mhz_per_v']:.1f}",
                     f"{f['sharp_slope_ua']:.2f}", "yes" if f["sharp_bracketed"] else "no",
                     f"{f['wall_time_s']:.0f}", result])
    lines += list_table(["Sample", f"Offset ({unit})", f"Absolute ({unit})", "Start band", "Start VCTRL (V)",
                         "KVCO (MHz/V)", "Pump slope (uA)", "Zero charge bracketed", "Wall time (s)", "Result"],
                        rows, [6, 9, 9, 7, 9, 9, 9, 9, 8, 25])

    lines += ["Held runs", "---------", "",
              "Each held run holds VCTRL and gives the error at A and the pump's net charge in each of its "
              "measured cycles. The offset is where a straight line through the nearest run on each side of zero charge crosses it.", ""]
    rows = [[str(sample.number)] + [", ".join(f"{point[index]:.{digits}f}" for point in sample.points)
                                    for index, digits in ((0, 4), (1, 3), (2, 4))]
            for sample in samples if not sample.failure]
    lines += list_table(["Sample", "VCTRL (V)", "Error at A (ps)", "Charge (fC)"], rows, [8, 30, 32, 30])
    return "\n".join(lines).rstrip("\n") + "\n"


def report(folder, path):
    """Write the record from the folder's logs; True when every sample ran and met the row."""
    record = load_record(folder)
    limit, unit = row_limit()
    samples = read_samples(folder, record["samples"])
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(write_report(record, samples, limit, unit))
    summary = summarize(samples, limit)
    print(f"{path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}: {verdict(summary, limit, unit)}")
    return summary.failed == 0 and not summary.over


# Whole run

def run(numbers, jobs, spice_jobs):
    sample_runs.run_all(FOLDER, GENERATOR, numbers, jobs, spice_jobs, sample_command, run_sample)
    return report(FOLDER, REPORT)


if __name__ == "__main__":
    sample_runs.main(__doc__, "offset_samples", run, lambda: report(FOLDER, REPORT))
