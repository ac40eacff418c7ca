#!/usr/bin/env python3
"""Sweeps too long for CI: design runs on the extracted line, their logs in build/sweeps/, and a record in doc/sweeps/."""

import argparse
import datetime
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from harness import checkout_commit  # noqa: E402

LOGS = ROOT / "build/sweeps"
RECORDS = ROOT / "doc/sweeps"
LOG_SUFFIX = ".log"
CONFIGS = (ROOT / "signoff/safvane.limits.toml", ROOT / "signoff/safvane.toml")
CORNERS = ("tt", "ss", "ff")
END_TEMPS = (-40, 125)
END_SUPPLIES = (1.71, 1.89)

# Figures that no row of signoff/ holds, because their benches run only here
OWN_LIMITS = {
    "lag.limit_ps": {"min": 100, "about": "largest lag at injection that recovers in one reference cycle"},
    "drift.misses": {"max": 0, "about": "kept bands that cannot reach their target at another temperature and "
                                        "supply end"},
    **{f"drift.misses_lock_{name}": {"max": 0, "about": f"the same with the lock point forced to {place} at "
                                                         "calibration"}
       for name, place in (("mid", "mid control"), ("half_fast", "half a band step above mid control"),
                           ("half_slow", "half a band step below mid control"),
                           ("step_fast", "one band step above mid control"),
                           ("step_slow", "one band step below mid control"))},
    "supply_step.droop_cycles_error": {"max": 0, "about": "line cycles a reference period away from 8 while VDD "
                                                          "drops by 50 mV in 1 ns"},
    "supply_step.rise_cycles_error": {"max": 0, "about": "the same while VDD rises by 50 mV"},
}

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


def long_runs():
    # the supply step also at slow devices and -40 C, where the line's own supply slope is steepest
    return [(f"{stage}-{corner}", [stage, "--corner", corner]) for corner in CORNERS
            for stage in ("lag", "drift", "supply_step")] + [
        ("supply_step-ss-cold", ["supply_step", "--corner", "ss", "--temp", "-40"])]


def end_runs():
    return [(f"line-{corner}-t{temp}-v{vdd}",
             ["line", "--part", "bands", "--corner", corner, "--temp", str(temp), "--vdd", str(vdd)])
            for corner in CORNERS for temp in END_TEMPS for vdd in END_SUPPLIES]


SETS = {
    "long": (long_runs, "Long sweeps", "The lag the line recovers from, the drift of a kept band, and the loop "
                                       "through a 50 mV supply droop and rise in 1 ns, at each signed corner. The "
                                       "line's memory and supply slope are CI's benches line_memory and "
                                       "line_supply."),
    "ends": (end_runs, "Band set at the temperature and supply ends",
             "The band set of the line at both temperature ends and both supply ends of every process corner."),
}


def now():
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%dT%H:%M:%SZ")


def run_one(name, arguments):
    LOGS.mkdir(parents=True, exist_ok=True)
    log = LOGS / f"{name}{LOG_SUFFIX}"
    command = [sys.executable, "benches/mdll.py", *arguments, "--extracted", "delay_line",
               "--folder", str(Path("build/sweeps") / name)]
    with log.open("w") as out:
        out.write(f"# commit {checkout_commit()} started {now()}\n# command {' '.join(command[1:])}\n")
        out.flush()
        done = subprocess.run(command, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT,
                              env={**os.environ, "SAFVANE_JOBS": "1"})
        out.write(f"exit {done.returncode}\n# ended {now()}\n")
    print(f"{name}: exit {done.returncode}", flush=True)
    return done.returncode


# Reading the logs

def read_log(path):
    """Header, figures and exit status of one run's log; a figure printed twice is an error."""
    text = path.read_text()
    found = re.search(r"(?m)^# commit (\S+) started (\S+)$", text)
    ended = re.search(r"(?m)^# ended (\S+)$", text)
    status = re.findall(r"(?m)^exit (-?\d+)$", text)
    header = {"commit": found.group(1) if found else "?", "started": found.group(2) if found else "?",
              "ended": ended.group(1) if ended else "?", "exit": int(status[-1]) if status else None}
    figures, errors = {}, []
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            continue
        if name in figures:
            errors.append(f"{name} printed twice")
        figures[name] = number
    problems = [line.strip() for line in text.splitlines()
                if re.match(r"^(mdll|[a-z_]+): ", line.strip()) and not FIGURE.match(line.strip())]
    return header, figures, errors, problems


def limits(corner):
    """Every bound on a figure: the configuration's rows that apply at this corner, then the own bounds."""
    bounds = {}
    for path in CONFIGS:
        for row in tomllib.loads(path.read_text()).get("spec", []):
            if "samples" in row or ("corners" in row and corner not in row["corners"]):
                continue
            bounds.setdefault(row["figure"], []).append({"row": row["name"], "min": row.get("min"),
                                                        "max": row.get("max")})
    for figure, bound in OWN_LIMITS.items():
        bounds.setdefault(figure, []).append({"row": "(own)", "min": bound.get("min"), "max": bound.get("max")})
    return bounds


def judged(stage, corner, figures):
    rows = []
    for figure, value in figures.items():
        for bound in limits(corner).get(f"{stage}.{figure}", []):
            held = ((bound["min"] is None or value >= bound["min"]) and
                    (bound["max"] is None or value <= bound["max"]))
            limit = " and ".join(text for text in (
                f">= {bound['min']:g}" if bound["min"] is not None else "",
                f"<= {bound['max']:g}" if bound["max"] is not None else "") if text)
            rows.append((figure, value, limit, bound["row"], "met" if held else "missed"))
    return rows


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def record(set_name):
    runs, title, summary = SETS[set_name]
    lines = [f".. Generated by scripts/sweeps.py record {set_name} from the logs in build/sweeps/; do not edit.", "",
             title, "=" * len(title), "", summary + " Every run is a design run of benches/mdll.py on the extracted "
             "delay line, other blocks schematic; the table gives each run's commit and times as its log has them. "
             "A run that failed or did not run stays in the table.", ""]
    verdicts, details = [], []
    for name, arguments in runs():
        stage, corner = arguments[0], arguments[arguments.index("--corner") + 1]
        path = LOGS / f"{name}{LOG_SUFFIX}"
        if not path.exists():
            verdicts.append((name, "-", "-", "-", "not run"))
            continue
        header, figures, errors, problems = read_log(path)
        rows = judged(stage, corner, figures)
        missed = [row for row in rows if row[4] == "missed"]
        if header["exit"] is None:
            outcome = "unfinished"
        elif header["exit"] != 0 or errors:
            outcome = f"failed (exit {header['exit']})"
        elif not rows:
            outcome = "no judged figure"
        else:
            outcome = "missed" if missed else "met"
        verdicts.append((name, header["commit"], header["started"], header["ended"], outcome))
        details.append((name, " ".join(arguments), rows, figures, errors + problems))

    lines += table(("run", "commit", "started", "ended", "outcome"), verdicts) + [""]
    for name, command, rows, figures, notes in details:
        lines += [name, "-" * len(name), "", f"``benches/mdll.py {command} --extracted delay_line``", ""]
        if rows:
            lines += table(("figure", "value", "limit", "row", "verdict"),
                           [(figure, f"{value:g}", limit, row, verdict)
                            for figure, value, limit, row, verdict in rows]) + [""]
        others = [f"{figure} = {value:g}" for figure, value in figures.items()
                  if figure not in {row[0] for row in rows}]
        if others:
            lines += ["Other figures: " + ", ".join(others) + ".", ""]
        for note in notes:
            lines += [f"* {note}"]
        if notes:
            lines += [""]
    RECORDS.mkdir(parents=True, exist_ok=True)
    output = RECORDS / f"{set_name}.rst"
    output.write_text("\n".join(lines).rstrip() + "\n")
    print(f"wrote {output}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", choices=("run", "record"))
    parser.add_argument("set", choices=sorted(SETS))
    parser.add_argument("--jobs", type=int, default=3, help="runs at once, one ngspice each")
    parser.add_argument("--only", action="append", help="run only these names")
    options = parser.parse_args()
    if options.action == "run":
        runs = [(name, arguments) for name, arguments in SETS[options.set][0]()
                if not options.only or name in options.only]
        with ThreadPoolExecutor(options.jobs) as pool:
            codes = list(pool.map(lambda run: run_one(*run), runs))
        record(options.set)
        sys.exit(1 if any(codes) else 0)
    record(options.set)


if __name__ == "__main__":
    main()
