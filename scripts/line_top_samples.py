#!/usr/bin/env python3
"""Bench line_top in fixed-seed mismatch samples at ss on the extracted line, outside CI, and its record."""

import argparse
import datetime
import json
import math
import re
import shutil
import statistics
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from harness import BenchError, checkout_commit  # noqa: E402

FOLDER = ROOT / "build/sweeps/line-top"
REPORT = ROOT / "doc/sweeps/line_top.rst"
GENERATOR = "scripts/line_top_samples.py"
CORNER = "ss"
ROW = "band_top_mismatch"
FIGURE = "ftop_mhz"


class SampleError(RuntimeError):
    pass


def row_limit():
    """The row's least mean less three sigma, from the project's configuration."""
    rows = tomllib.loads((ROOT / "signoff/safvane.toml").read_text()).get("spec", [])
    found = [row for row in rows if row.get("name") == ROW]
    if len(found) != 1 or "min" not in found[0] or found[0].get("statistic") != "3sigma":
        raise SampleError(f"signoff/safvane.toml holds {len(found)} rows {ROW} with a min on 3sigma, expected 1")
    return float(found[0]["min"])


# One sample

def sample_name(number):
    return f"{CORNER}-sample-{number}"


def sample_command(number, spice_jobs):
    return ["python3", "benches/mdll.py", "line_top", "--corner", CORNER, "--extracted", "delay_line",
            "--sample", str(number), "--spice-jobs", str(spice_jobs),
            "--folder", str((FOLDER / sample_name(number)).relative_to(ROOT))]


@dataclass
class Sample:
    number: int
    frequency: float | None = None
    wall_time: float | None = None
    failure: str = ""


def read_sample(number, log):
    """The sample's top frequency from its log (None for a missing log), or the reason it has none."""
    sample = Sample(number)
    if log is None:
        sample.failure = "no log, so the run never started"
        return sample
    lines = log.rstrip("\n").splitlines()
    status = re.fullmatch(r"exit (-?\d+)", lines[-1]) if lines else None
    if not status:
        sample.failure = "the log has no exit status, so the run was stopped"
        return sample
    if int(status[1]) != 0:
        stated = [line[len("mdll: "):] for line in lines if line.startswith("mdll: ")]
        sample.failure = f"exit {status[1]}: " + (stated[-1] if stated else "no reason printed")
        return sample
    figures = {}
    for line in lines[:-1]:
        match = re.fullmatch(r"([a-z_0-9]+) = (\S+)", line)
        if not match:
            sample.failure = f"unparsed line {line!r}"
            return sample
        try:
            figures[match[1]] = float(match[2])
        except ValueError:
            figures[match[1]] = math.nan
        if not math.isfinite(figures[match[1]]):
            sample.failure = f"{match[1]} is not a finite number: {match[2]!r}"
            return sample
    if FIGURE not in figures or "wall_time_s" not in figures:
        sample.failure = f"{FIGURE} or wall_time_s was not printed"
        return sample
    sample.frequency, sample.wall_time = figures[FIGURE], figures["wall_time_s"]
    return sample


def run_sample(number, spice_jobs):
    log = FOLDER / f"{sample_name(number)}.log"
    with log.open("w") as out:
        code = subprocess.run(["nice", "-n", "10", *sample_command(number, spice_jobs)], cwd=ROOT,
                              stdout=out, stderr=subprocess.STDOUT).returncode
    with log.open("a") as out:
        out.write(f"exit {code}\n")
    sample = read_sample(number, log.read_text(errors="replace"))
    print(f"sample {number:3d}  " + (f"{sample.frequency:.2f} MHz" if not sample.failure else
                                     "FAILED: " + sample.failure), flush=True)
    return sample


# Statistics

@dataclass
class Summary:
    ran: int
    failed: int
    mean: float
    sigma: float
    lowest: float
    lowest_sample: int

    @property
    def three_sigma_low(self):
        return self.mean - 3 * self.sigma


def summarize(samples):
    good = [sample for sample in samples if not sample.failure]
    if len(good) < 2:
        raise SampleError(f"{len(good)} samples ran through; a sigma needs two")
    values = [sample.frequency for sample in good]
    lowest = min(good, key=lambda sample: sample.frequency)
    return Summary(len(samples), len(samples) - len(good), statistics.fmean(values), statistics.stdev(values),
                   lowest.frequency, lowest.number)


# Record

def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for row in [header] + rows:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}".rstrip() for cell in row[1:]]
    return lines + [""]


def write_report(record, samples, limit):
    summary = summarize(samples)
    first, last = min(record["samples"]), max(record["samples"])
    title = f"Top band at ss in {len(samples)} mismatch samples"
    met = summary.failed == 0 and summary.three_sigma_low >= limit
    lines = [f".. Generated by {GENERATOR} (make line-top-samples), not to be edited by hand.", "",
             title, "=" * len(title), "",
             "Bench line_top runs the free line in the core at band 15 and VCTRL 1.35 V, the top of the band set, "
             f"at ss on the extracted line in mismatch samples {first} to {last}. Each sample has the kit's "
             "mismatch switched on and the seed set to its number, as signoff sets its own samples, so samples "
             f"1 to 10 are those that CI runs for row {ROW}.", "",
             "Run", "---", ""]
    lines += list_table(["Item", "Value"], [
        ["Commit", f"``{record['commit']}``"],
        ["Started", record["started"]],
        ["Finished", record["finished"]],
        ["Command", f"``{record['command']}``"],
        ["Each sample", f"``{record['sample_command']}``"],
        ["Runs at once", f"{record['jobs']} samples, each with {record['spice_jobs']} ngspice run at a time"],
    ], [20, 80])
    lines += ["Result", "------", ""]
    lines += list_table(["Figure", "Value"], [
        [f"Limit of row {ROW}", f"mean less three sigma at least {limit:g} MHz"],
        ["Samples run", f"{summary.ran}"],
        ["Runs failed", f"{summary.failed}"],
        ["Mean", f"{summary.mean:.2f} MHz"],
        ["Sigma", f"{summary.sigma:.2f} MHz ({100 * summary.sigma / summary.mean:.2f} %)"],
        ["Mean less three sigma", f"{summary.three_sigma_low:.2f} MHz"],
        ["Lowest sample", f"{summary.lowest:.2f} MHz (sample {summary.lowest_sample})"],
    ], [40, 60])
    lines += [f"The mean and sigma (sample standard deviation) are taken over the {summary.ran - summary.failed} "
              "samples that ran through. " + ("The row's limit holds over these samples." if met else
                                               "The row's limit does not hold over these samples."), ""]
    lines += ["Samples", "-------", ""]
    rows = [[str(sample.number), "failed", "", sample.failure] if sample.failure else
            [str(sample.number), f"{sample.frequency:.2f}", f"{sample.wall_time:.0f}", ""] for sample in samples]
    lines += list_table(["Sample", "Band 15 at 1.35 V (MHz)", "Wall time (s)", "Failure"], rows, [10, 30, 20, 40])
    return "\n".join(lines).rstrip("\n") + "\n", met


def report(folder, path):
    """Write the record from the folder's logs; True when every sample ran and the row's limit holds."""
    record_path = folder / "run.json"
    if not record_path.exists():
        raise SampleError(f"{record_path} is missing, so there is no run to report")
    record = json.loads(record_path.read_text())
    samples = []
    for number in record["samples"]:
        log = folder / f"{sample_name(number)}.log"
        samples.append(read_sample(number, log.read_text(errors="replace") if log.exists() else None))
    text, met = write_report(record, samples, row_limit())
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    summary = summarize(samples)
    print(f"mean {summary.mean:.2f} MHz, sigma {summary.sigma:.2f} MHz, mean - 3 sigma "
          f"{summary.three_sigma_low:.2f} MHz, lowest {summary.lowest:.2f} MHz (sample {summary.lowest_sample}), "
          f"{summary.failed} failed; record in {path.relative_to(ROOT)}")
    return met


def now():
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def run(numbers, jobs, spice_jobs):
    row_limit()
    if FOLDER.exists():
        shutil.rmtree(FOLDER)
    FOLDER.mkdir(parents=True)
    record = {"commit": checkout_commit(), "started": now(), "finished": "not finished",
              "command": " ".join(["python3", GENERATOR, *sys.argv[1:]]),
              "sample_command": " ".join(sample_command("K", spice_jobs)),
              "samples": numbers, "jobs": jobs, "spice_jobs": spice_jobs}
    (FOLDER / "run.json").write_text(json.dumps(record, indent=1))
    with ThreadPoolExecutor(jobs) as pool:
        list(pool.map(lambda number: run_sample(number, spice_jobs), numbers))
    record["finished"] = now()
    (FOLDER / "run.json").write_text(json.dumps(record, indent=1))
    return report(FOLDER, REPORT)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", choices=["run", "report"],
                        help="run the samples and write the record, or write it again from the last run's logs")
    parser.add_argument("--first", type=int, default=1)
    parser.add_argument("--last", type=int, default=30)
    parser.add_argument("--jobs", type=int, default=2, help="samples at once")
    parser.add_argument("--spice-jobs", type=int, default=1, help="ngspice runs at once within a sample")
    options = parser.parse_args()
    if not 1 <= options.first < options.last or options.jobs < 1 or options.spice_jobs < 1:
        parser.error("need 1 <= first < last, and at least one job of each kind")
    if options.action == "run":
        met = run(list(range(options.first, options.last + 1)), options.jobs, options.spice_jobs)
    else:
        met = report(FOLDER, REPORT)
    sys.exit(0 if met else 1)


if __name__ == "__main__":
    try:
        main()
    except (SampleError, BenchError) as error:
        print(f"line_top_samples: {error}", file=sys.stderr)
        sys.exit(2)
