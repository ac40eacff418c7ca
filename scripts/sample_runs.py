"""Fixed-seed mismatch samples of one command bench outside CI: the runs, their logs and the record's pieces."""

import argparse
import datetime
import json
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from harness import BenchError, checkout_commit  # noqa: E402

FIGURE_LINE = re.compile(r"[a-z_0-9]+ = \S+")
RECORD_KEYS = ("commit", "started", "finished", "command", "samples", "sample_command")


class SampleError(RuntimeError):
    pass


def now():
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def sample_name(corner, number):
    return f"{corner}-sample-{number}"


def bench_command(stage, corner, folder, number, spice_jobs):
    return ["python3", "benches/mdll.py", stage, "--corner", corner, "--extracted", "delay_line",
            "--sample", str(number), "--spice-jobs", str(spice_jobs),
            "--folder", str((folder / sample_name(corner, number)).relative_to(ROOT))]


# Reading a sample's log

def failure_reason(lines):
    """The bench's own error line, or else the last line the run printed."""
    stated = [line for line in lines if line.startswith("mdll: ")]
    if stated:
        return stated[-1][len("mdll: "):]
    printed = [line.strip() for line in lines if line.strip()]
    return printed[-1] if printed else "nothing printed"


def figure_lines(log):
    """The figure lines of a finished run's log (None for a missing log), or the reason it has none."""
    if log is None:
        return None, "no log, so the run never started"
    lines = log.rstrip("\n").splitlines()
    status = re.fullmatch(r"exit (-?\d+)", lines[-1]) if lines else None
    if not status:
        return None, "the log has no exit status, so the run was stopped"
    lines = lines[:-1]
    if int(status[1]) != 0:
        return None, f"exit {status[1]}: {failure_reason(lines)}"
    unparsed = [line for line in lines if not FIGURE_LINE.fullmatch(line)]
    if unparsed:
        return None, f"unparsed line {unparsed[0]!r}"
    return lines, ""


def read_logs(folder, corner, numbers, read_sample):
    samples = []
    for number in numbers:
        log = folder / f"{sample_name(corner, number)}.log"
        samples.append(read_sample(number, log.read_text(errors="replace") if log.exists() else None))
    return samples


def load_record(folder):
    path = folder / "run.json"
    if not path.exists():
        raise SampleError(f"{path} is missing, so there is no run to report")
    record = json.loads(path.read_text())
    missing = [key for key in RECORD_KEYS if key not in record]
    if missing:
        raise SampleError(f"{path} lacks {', '.join(missing)}")
    return record


# Record

def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for row in [header] + rows:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}".rstrip() for cell in row[1:]]
    return lines + [""]


def run_table(record):
    return list_table(["Item", "Value"], [
        ["Commit", f"``{record['commit']}``"],
        ["Started", record["started"]],
        ["Finished", record["finished"]],
        ["Command", f"``{record['command']}``"],
        ["Each sample", f"``{record['sample_command']}``"],
        ["Runs at once", f"{record.get('jobs', 'n/a')} samples, each with {record.get('spice_jobs', 'n/a')} "
                         "ngspice run at a time"],
    ], [20, 80])


# Whole run

def run_sample(folder, corner, number, command, read_sample, tag):
    log = folder / f"{sample_name(corner, number)}.log"
    with log.open("w") as out:
        try:
            code = subprocess.run(["nice", "-n", "10", *command], cwd=ROOT, stdout=out,
                                  stderr=subprocess.STDOUT).returncode
        except OSError as error:
            out.write(f"{tag}: could not start the run: {error}\n")
            code = 127
    with log.open("a") as out:
        out.write(f"exit {code}\n")
    return read_sample(number, log.read_text(errors="replace"))


def run_all(folder, generator, numbers, jobs, spice_jobs, command, run_one):
    """Every sample in a fresh folder with its run.json, jobs samples at a time."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    record = {"commit": checkout_commit(), "started": now(), "finished": "not finished",
              "command": " ".join(["python3", generator, *sys.argv[1:]]),
              "sample_command": " ".join(command("K", spice_jobs)),
              "samples": numbers, "jobs": jobs, "spice_jobs": spice_jobs}
    (folder / "run.json").write_text(json.dumps(record, indent=1))
    with ThreadPoolExecutor(jobs) as pool:
        list(pool.map(lambda number: run_one(number, spice_jobs), numbers))
    record["finished"] = now()
    (folder / "run.json").write_text(json.dumps(record, indent=1))


def main(description, tag, run, report, least=1):
    """Command line of a sample script: run, or report from the last run's logs; exit 0 when the row is met."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("action", choices=["run", "report"],
                        help="run the samples and write the record, or write it again from the last run's logs")
    parser.add_argument("--first", type=int, default=1)
    parser.add_argument("--last", type=int, default=30)
    parser.add_argument("--jobs", type=int, default=2, help="samples at once")
    parser.add_argument("--spice-jobs", type=int, default=1, help="ngspice runs at once within a sample")
    options = parser.parse_args()
    if options.first < 1 or options.last - options.first + 1 < least or options.jobs < 1 or options.spice_jobs < 1:
        parser.error(f"need 1 <= first, at least {least} sample{'s' if least > 1 else ''}, and at least one job "
                     "of each kind")
    try:
        met = run(list(range(options.first, options.last + 1)), options.jobs, options.spice_jobs) \
            if options.action == "run" else report()
    except (SampleError, BenchError) as error:
        print(f"{tag}: {error}", file=sys.stderr)
        sys.exit(2)
    sys.exit(0 if met else 1)
