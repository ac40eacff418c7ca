#!/usr/bin/env python3
"""Command bench of the control logic: the closed-loop cases, the reset test and the latch count."""

import argparse
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import closed_loop  # noqa: E402
from closed_loop import ROOT, RTL, LogicError  # noqa: E402

RESET_TEST = ROOT / "benches/logic/reset_test.sv"


def tool(command, folder, name, minutes=5):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=minutes * 60,
                              env={**os.environ, "TMPDIR": "/tmp"})
    except FileNotFoundError:
        raise LogicError(f"{name}: {command[0]} not found") from None
    except subprocess.TimeoutExpired:
        raise LogicError(f"{name}: {command[0]} ran past {minutes} minutes") from None
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise LogicError(f"{name}: {command[0]} exited with {done.returncode}; see {folder / name}.log")
    return done.stdout


def cases(folder):
    records = closed_loop.simulate(folder / "cases")
    for record in records:
        print(f"case {record['case']}: {record['checks']} checks, {record['failures']} failed")
        for message in record["failed"]:
            print(f"  miss: {message}")
    figures = {}
    for record in records:
        for name, value in record["figures"].items():
            figures[name] = max(figures.get(name, value), value) if name.endswith("_max_ps") else value
    return records, figures


def reset_test(folder, rtl=RTL):
    tool(["iverilog", "-g2012", "-o", "reset_test.vvp", str(RESET_TEST), str(rtl)], folder, "reset_build")
    output = tool(["vvp", "-n", "reset_test.vvp"], folder, "reset_test")
    found = re.findall(r"^unknown_outputs = (\d+)$", output, re.M)
    if len(found) != 1:
        raise LogicError(f"reset test printed no count; see {folder / 'reset_test.log'}")
    return int(found[0])


def latches(folder, rtl=RTL):
    report = folder / "synth_stat.json"
    report.unlink(missing_ok=True)
    tool(["yosys", "-q", "-p", f"read_slang {rtl}; synth -top safvane_ctrl; tee -q -o {report} stat -json"],
         folder, "synth")
    try:
        modules = json.loads(report.read_text())["modules"]
        types = modules["\\safvane_ctrl"]["num_cells_by_type"]
    except (OSError, ValueError, KeyError) as error:
        raise LogicError(f"synth: no cell count for safvane_ctrl ({error})") from None
    return sum(count for name, count in types.items() if re.search(r"latch|^\$_?sr", name, re.I))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="where the runs go (default: $SIGNOFF_DIR, else build/logic)")
    options = parser.parse_args()
    folder = Path(options.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    started = time.time()
    records, figures = cases(folder)
    unknown = reset_test(folder)
    latch_count = latches(folder)

    print(f"failures = {sum(record['failures'] for record in records)}")
    print(f"checks = {sum(record['checks'] for record in records)}")
    print(f"cases = {len(records)}")
    print(f"unknown_outputs = {unknown}")
    print(f"latches = {latch_count}")
    missing = [name for name in ("lock_us", "relock_us") if name not in figures]
    for name in ("lock_us", "relock_us", "first_lead_max_ps", "local_slope_beta_n8", "local_slope_beta_n6"):
        if name in figures:
            print(f"{name} = {figures[name]}")
    print(f"wall_time_s = {time.time() - started:.1f}")
    if missing:
        raise LogicError(f"no {' or '.join(missing)}: the case that measures it did not lock")


if __name__ == "__main__":
    try:
        main()
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
