#!/usr/bin/env python3
"""safvane_ctrl through the stock OpenROAD flow for sky130hd, with the figures read back from the flow's reports."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow/config.mk"
WORK = ROOT / "build/flow"
STAGES = "sky130hd/safvane_ctrl/base"
CORNERS = ("slow", "fast")
MINUTES = 35

# The flow's `make lvs` fails as installed, so its detailed-route DRC report and routing check stand for the layout.


class FlowError(Exception):
    pass


def run_flow(work, minutes=MINUTES):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError(f"FLOW_HOME={flow_home!r} holds no OpenROAD flow")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} not found")

    # Stale reports must never be read as this run's
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "finish"]
    log = work / "flow.log"
    with log.open("w") as output:
        try:
            done = subprocess.run(command, cwd=work, stdout=output, stderr=subprocess.STDOUT,
                                  env={**os.environ, "TMPDIR": "/tmp"}, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise FlowError(f"the flow ran past {minutes} minutes; see {log}") from None
    if done.returncode != 0:
        tail = "".join(log.read_text(errors="replace").splitlines(keepends=True)[-15:])
        raise FlowError(f"the flow exited with {done.returncode}; see {log}\n{tail}")


def read(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise FlowError(f"cannot read {path} ({error.strerror})") from None


def route_violations(report, route_log):
    count = 0
    for number, line in enumerate(read(report).splitlines(), 1):
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line[0].isspace():
            raise FlowError(f"{report}:{number}: unexpected line {line.strip()!r}")

    totals = re.findall(r"Number of violations = (\d+)", read(route_log))
    if not totals:
        raise FlowError(f"{route_log} gives no violation count")
    if int(totals[-1]) != count:
        raise FlowError(f"{report} lists {count} violations and {route_log} ends on {totals[-1]}")
    return count


def worst_slacks(report):
    """Worst slack of each corner and delay, from the hook's sections of report_checks."""
    sections = {}
    current = None
    for number, line in enumerate(read(report).splitlines(), 1):
        header = re.match(r"==== corner (\S+) path_delay (max|min)$", line)
        if header:
            current = {"key": header.groups(), "slacks": [], "starts": 0, "corners": [], "types": []}
            sections[current["key"]] = current
            continue
        if not line.strip():
            continue
        if current is None:
            raise FlowError(f"{report}:{number}: text before the first section")
        if line.startswith("Startpoint:"):
            current["starts"] += 1
        elif line.startswith("Corner:"):
            current["corners"].append(line.split()[1])
        elif line.startswith("Path Type:"):
            current["types"].append(line.split()[2])
        elif "slack" in line:
            value = re.match(r"\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)$", line)
            if not value:
                raise FlowError(f"{report}:{number}: unparsed slack line {line.strip()!r}")
            current["slacks"].append(float(value.group(1)))
        elif "No paths found" in line:
            raise FlowError(f"{report}:{number}: no paths in section {' '.join(current['key'])}")

    worst = {}
    for corner in CORNERS:
        for delay in ("max", "min"):
            section = sections.get((corner, delay))
            if section is None:
                raise FlowError(f"{report} has no section for corner {corner}, path_delay {delay}")
            paths = len(section["slacks"])
            if paths == 0 or not section["starts"] == len(section["corners"]) == len(section["types"]) == paths:
                raise FlowError(f"{report}: section {corner} {delay} has {paths} slacks for {section['starts']} paths")
            if set(section["corners"]) != {corner} or set(section["types"]) != {delay}:
                raise FlowError(f"{report}: section {corner} {delay} holds paths of another corner or type")
            worst[corner, delay] = min(section["slacks"])
    return worst


def derate_pct(sdc):
    """Smallest design-wide derate, early or late, that covers cell and net delays on clock and data paths."""
    factors = {}
    for number, line in enumerate(read(sdc).splitlines(), 1):
        if not line.startswith("set_timing_derate"):
            continue
        # Derates on named cells or instances only add to the design-wide ones
        if "[" in line:
            continue
        words = line.split()[1:]
        flags = {word for word in words if word.startswith("-")}
        values = [word for word in words if not word.startswith("-")]
        known = {"-early", "-late", "-rise", "-fall", "-clock", "-data", "-cell_delay", "-net_delay", "-cell_check"}
        if flags - known or len(values) != 1 or len(flags & {"-early", "-late"}) != 1:
            raise FlowError(f"{sdc}:{number}: unparsed derate {line.strip()!r}")
        try:
            factor = float(values[0])
        except ValueError:
            raise FlowError(f"{sdc}:{number}: unparsed derate {line.strip()!r}") from None
        if "-cell_check" in flags:
            continue
        kinds = [kind for kind in ("cell_delay", "net_delay") if f"-{kind}" in flags] or ["cell_delay", "net_delay"]
        paths = [path for path in ("clock", "data") if f"-{path}" in flags] or ["clock", "data"]
        edges = [edge for edge in ("rise", "fall") if f"-{edge}" in flags] or ["rise", "fall"]
        side = "early" if "-early" in flags else "late"
        for kind in kinds:
            for path in paths:
                for edge in edges:
                    factors[side, kind, path, edge] = factor

    margins = []
    for side in ("early", "late"):
        for kind in ("cell_delay", "net_delay"):
            for path in ("clock", "data"):
                for edge in ("rise", "fall"):
                    if (side, kind, path, edge) not in factors:
                        raise FlowError(f"{sdc}: no {side} derate on {kind} of {path} paths ({edge})")
                    factor = factors[side, kind, path, edge]
                    margins.append(1 - factor if side == "early" else factor - 1)
    return round(100 * min(margins), 3)


def design_size(metrics):
    try:
        values = json.loads(read(metrics))
        return int(values["finish__design__instance__count__stdcell"]), float(
            values["finish__design__instance__area__stdcell"])
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"{metrics}: no cell count or area ({error})") from None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reports-only", action="store_true", help="read the reports of the last run in build/flow")
    options = parser.parse_args()

    started = time.time()
    if not options.reports_only:
        run_flow(WORK)
    reports = WORK / "reports" / STAGES
    logs = WORK / "logs" / STAGES

    violations = route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.log")
    slacks = worst_slacks(reports / "6_final_corners.rpt")
    derate = derate_pct(reports / "6_final_constraints.sdc")
    cells, area = design_size(logs / "6_report.json")

    print(f"drc_violations = {violations}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slacks[corner, 'max']:.3f}")
        print(f"hold_slack_{corner}_ns = {slacks[corner, 'min']:.3f}")
    print(f"derate_pct = {derate:g}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.1f}")
    print(f"wall_time_s = {time.time() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
