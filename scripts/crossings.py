#!/usr/bin/env python3
"""Block benches at the crossings of process, temperature, supply and passives, outside CI."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import harness  # noqa: E402
from model import measure  # noqa: E402


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    temp: float
    vdd: float
    passives: str
    about: str


CROSSINGS = [
    Crossing("tt", "tt", 27, 1.8, "nom", "typical reference"),
    Crossing("slow_cold", "ss", -40, 1.71, "high", "slow devices cold"),
    Crossing("fast_hot", "ff", 125, 1.71, "low", "fast devices hot at low supply"),
    Crossing("slow_low_rc", "ss", 125, 1.71, "low", "slow devices against fast passives"),
    Crossing("fast_high_rc", "ff", -40, 1.89, "high", "fast devices against slow passives"),
]


def signed(name):
    process, vdd, temp, passives = harness.CORNERS[name]
    return Crossing(name, process, temp, vdd, passives, f"signed {name} corner")


# The signed slow and fast corners, run with line_servo alone so that the corner ratio covers them too
SIGNED = [signed("ss"), signed("ff")]
BY_NAME = {crossing.name: crossing for crossing in CROSSINGS + SIGNED}

DECKS = ["bias_vtmon", "well_servo", "bias_powerup", "line_bias", "line_tune", "line_servo", "line_drift", "line_ref_level",
         "line_fmax", "select_cycles", "pfd_pump", "loop_filter", "line_counter", "out_buffer"]

FOLDER = ROOT / "build/crossings"
REPORT = ROOT / "doc/crossings.rst"
EXTRACTED_LINE = ROOT / "build/extracted/delay_line.spice"


class CrossingError(RuntimeError):
    pass


# Deck for one crossing

def crossing_deck(text, crossing, line_netlist):
    """The deck with the crossing's kit section, passives, temperature and supply, and absolute includes.

    line_netlist replaces spice/delay_line.spice where the deck includes it.
    """
    kit = re.compile(r"(?mi)^\.lib\s+\S*sky130\.lib\.spice\s+tt\s*$")
    if len(kit.findall(text)) != 1:
        raise CrossingError("expected exactly one .lib line of the kit's combined library at tt")
    if re.search(r"(?mi)^\.temp\b", text):
        raise CrossingError("the deck sets its own .temp")
    header = harness.kit_section(crossing.process, crossing.passives) + f"\n.temp {crossing.temp}\n"
    text = kit.sub(lambda _: header, text)

    text, count = re.subn(r"(?mi)^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={crossing.vdd}", text)
    if count != 1:
        raise CrossingError(f"{count} parameters vdd, expected 1")

    def absolute(match):
        path = match[1]
        if path == "spice/delay_line.spice" and line_netlist is not None:
            return f".include {line_netlist}"
        return f".include {path if os.path.isabs(path) else ROOT / path}"

    text = re.sub(r"(?mi)^\.include\s+(\S+)\s*$", absolute, text)
    if not re.search(r"(?mi)^\s*set\s+num_threads\s*=\s*1\s*$", text):
        raise CrossingError("the deck's control section does not set num_threads=1")
    return text


# Figures a deck prints

def figure_patterns(text):
    """Regular expressions for the names the deck prints through echo "NAME = ..." and print.

    A name built in a loop, such as f_b{$code}_v{$tag}, matches any word in place of each variable.
    """
    names = re.findall(r'(?mi)^\s*echo\s+"\s*([\w${}]+)\s*=', text)
    for line in re.findall(r"(?mi)^\s*print\s+(.+)$", text):
        names += [word for word in line.split() if re.fullmatch(r"[A-Za-z_]\w*", word)]
    patterns = []
    for name in dict.fromkeys(names):
        parts = re.split(r"\{?\$\w+\}?", name)
        patterns.append(re.compile(r"\w+?".join(re.escape(part) for part in parts) + r"$", re.I))
    return patterns


def measured_names(text):
    return {name.lower() for name in re.findall(r"(?mi)^\s*\.?meas(?:ure)?\s+\w+\s+(\w+)", text)}


def parse_figures(log, patterns, measured):
    """Figures from `name = value` lines of a log, in the order printed, and the problems met.

    Every pattern must be printed at least once with one finite number. A measure's own report of the
    same name (with from=, targ= and the like after it) is passed over; anything else after a figure's
    name is a problem.
    """
    figures, problems = {}, []
    for line in log.splitlines():
        found = re.match(r"^\s*([A-Za-z_]\w*)\s*=(.*)$", line)
        if not found or not any(pattern.match(found[1]) for pattern in patterns):
            continue
        name, words = found[1].lower(), found[2].split()
        if len(words) != 1:
            if words and name in measured:
                continue
            problems.append(f"unparsed line {line.strip()!r}")
            continue
        try:
            value = float(words[0])
        except ValueError:
            problems.append(f"unparsed line {line.strip()!r}")
            continue
        if not math.isfinite(value):
            problems.append(f"{name} is {words[0]}")
            continue
        figures[name] = value
    for pattern in patterns:
        if not any(pattern.match(name) for name in figures):
            problems.append(f"{pattern.pattern.rstrip('$')} not printed")
    return figures, problems


# Runs

@dataclass
class Run:
    deck: str
    crossing: str
    seconds: float = 0.0
    exit_code: int | None = None
    timed_out: bool = False
    setup_error: str = ""
    figures: dict = field(default_factory=dict)
    problems: list = field(default_factory=list)
    findings: list | None = None


def run_one(deck, crossing, line_netlist, minutes):
    run = Run(deck, crossing.name)
    folder = FOLDER / crossing.name
    try:
        text = crossing_deck((ROOT / "benches" / f"{deck}.sp").read_text(), crossing, line_netlist)
    except (CrossingError, harness.BenchError) as error:
        run.setup_error = str(error)
        return run
    (folder / f"{deck}.sp").write_text(text)

    start = time.monotonic()
    try:
        done = subprocess.run(["nice", "-n", "10", "ngspice", "-b", f"{deck}.sp"], cwd=folder,
                              capture_output=True, text=True, timeout=minutes * 60)
        log, run.exit_code = done.stdout + done.stderr, done.returncode
    except subprocess.TimeoutExpired as expired:
        # The output kept from a stopped run is bytes even in text mode.
        log = "".join(part.decode(errors="replace") if isinstance(part, bytes) else part or ""
                      for part in (expired.stdout, expired.stderr))
        run.timed_out = True
    run.seconds = time.monotonic() - start
    (folder / f"{deck}.log").write_text(log)
    return run


def read_run(run, minutes):
    """Figures and problems of a finished run, from its log."""
    run.figures, run.problems = {}, []
    if run.setup_error:
        run.problems.append(f"deck not made: {run.setup_error}")
        return run
    log_path = FOLDER / run.crossing / f"{run.deck}.log"
    if not log_path.exists():
        run.problems.append(f"{log_path.relative_to(ROOT)} is missing")
        return run
    log = log_path.read_text()
    if run.timed_out:
        run.problems.append(f"ngspice ran past {minutes:g} minutes and was stopped")
    elif run.exit_code:
        run.problems.append(f"ngspice exit code {run.exit_code}")
    trouble = [line.strip() for line in log.splitlines() if harness.TROUBLE.search(line)]
    if trouble:
        more = f" and {len(trouble) - 2} more" if len(trouble) > 2 else ""
        run.problems.append("ngspice reported " + "; ".join(repr(line) for line in trouble[:2]) + more)
    source = (ROOT / "benches" / f"{run.deck}.sp").read_text()
    run.figures, problems = parse_figures(log, figure_patterns(source), measured_names(source))
    run.problems += problems
    if not run.figures:
        run.problems.append("the deck printed no figure")
    if not run.problems:
        try:
            run.findings = JUDGES[run.deck](run.figures, BY_NAME[run.crossing])
        except KeyError as missing:
            run.problems.append(f"no figure {missing.args[0]} to judge")
    return run


def run_all(decks, crossings, line_netlist, jobs, minutes):
    for crossing in crossings + SIGNED:
        folder = FOLDER / crossing.name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(harness.SPICE_INIT)

    def finished(run):
        run = read_run(run, minutes)
        state = "ok" if not run.problems else "FAILED: " + "; ".join(run.problems)
        print(f"{run.crossing:13s} {run.deck:14s} {run.seconds:7.0f} s  {state}", flush=True)
        return run

    def one(deck, crossing):
        return finished(run_one(deck, crossing, line_netlist, minutes))

    cases = [(deck, crossing) for deck in decks for crossing in crossings]
    if "line_servo" in decks:
        cases += [("line_servo", corner) for corner in SIGNED]
    with ThreadPoolExecutor(jobs) as pool:
        return list(pool.map(lambda case: one(*case), cases))


def saved_runs(minutes):
    record = FOLDER / "runs.json"
    if not record.exists():
        raise CrossingError(f"{record.relative_to(ROOT)} is missing, so there is no run to report")
    kept = ("deck", "crossing", "seconds", "exit_code", "timed_out", "setup_error")
    return [read_run(Run(**{key: entry[key] for key in kept}), minutes) for entry in json.loads(record.read_text())]


# Judgement of each run

@dataclass
class Finding:
    ok: bool
    text: str


def servo_range(drop):
    ok = 0.05 <= drop <= 0.4
    return Finding(ok, f"VNW sits {drop * 1e3:.0f} mV below VDD"
                   + ("" if ok else ", outside the 50 to 400 mV of row servo_range"))


# With the follower fully on, the servo's divider leaves VNW at 0.79 VDD.
SERVO_RAIL = 1 - 0.79


def servo_rail(drop, vdd):
    rail = SERVO_RAIL * vdd
    if drop < rail - 0.01:
        return Finding(True, f"the servo is {(rail - drop) * 1e3:.0f} mV short of its rail")
    return Finding(False, f"the servo is at its rail ({rail * 1e3:.0f} mV below VDD, follower fully on)")


def judge_bias_vtmon(f, crossing):
    currents = [f["iref_servo_ua"], f["iref_pump_ua"], f["iref_line_ua"], f["iref_vbp_ua"], f["iref_th_ua"]]
    text = ("IREF is {:.2f}, {:.2f} and {:.2f} uA into the servo, pump and line, and the threshold-referenced "
            "outputs sink {:.2f} uA from VBP and {:.2f} uA from line_bias").format(*currents)
    started = min(currents) >= 1
    return [Finding(started, text + ("" if started else ", so the reference has not started"))]


def judge_well_servo(f, crossing):
    drop, settle = f["vdd_minus_vnw_v"], f["servo_settle_us"]
    return [servo_range(drop), servo_rail(drop, crossing.vdd),
            Finding(settle <= 3, f"it settles {settle:.2f} us after power-down release"
                    + ("" if settle <= 3 else ", past the sequencer's 3 us bias wait"))]


def judge_bias_powerup(f, crossing):
    start, ramp = f["pd_settle_us"], f["supply_settle_us"]
    return [Finding(f["iref_final_ua"] >= 1, f"IREF ends at {f['iref_final_ua']:.2f} uA"),
            Finding(ramp < 13.5, f"reference and servo have settled {ramp:.2f} us after the supply ramp starts"
                    if ramp < 13.5 else "reference and servo have not settled when power-down is asserted at 14 us"),
            Finding(start <= 3, f"they settle {start:.2f} us after power-down release"
                    + ("" if start <= 3 else ", past the 3 us of row reference_start")),
            servo_range(f["vdd_minus_vnw_v"])]


def holding(f, frequency):
    bands = [band for band in range(16) if f[f"f_b{band}_v045"] <= frequency <= f[f"f_b{band}_v135"]]
    if not bands:
        return Finding(False, f"{frequency} MHz lies in no band")
    return Finding(True, f"{frequency} MHz lies in bands {bands[0]} to {bands[-1]}" if len(bands) > 1
                   else f"{frequency} MHz lies in band {bands[0]} alone")


def judge_line_bias(f, crossing):
    step, move = f["vbn_step_ns"], f["vbn_static_mv"]
    return [Finding(move < 0, f"VBN_FIX moves {move:+.1f} mV for a 50 mV supply rise"
                    + ("" if move < 0 else ", so the supply correction does not act")),
            Finding(step <= 2, f"it settles within 90 % {step:.2f} ns after the step starts"
                    + ("" if step <= 2 else ", over the 2 ns of row bias_supply_step")),
            Finding(f["vsg_v"] <= 1.40, f"VSG is {f['vsg_v']:.3f} V and moves {f['vsg_move_mv']:.1f} mV from 1.71 "
                                        "to 1.89 V"),
            Finding(f["sink_margin_mv"] >= 50 and f["sink_gm_id"] >= 12,
                    f"the VBP sink has {f['sink_margin_mv']:.0f} mV over its saturation voltage at gm/ID "
                    f"{f['sink_gm_id']:.1f}")]


def judge_line_tune(f, crossing):
    bottom, top = f["f_b0_v045"], f["f_b15_v135"]
    findings = [Finding(bottom <= 560, f"the band set starts at {bottom:.0f} MHz"
                        + ("" if bottom <= 560 else ", above the 560 MHz of row band_bottom")),
                Finding(top >= 880, f"it ends at {top:.0f} MHz"
                        + ("" if top >= 880 else ", below the 880 MHz of row band_top"))]
    try:
        overlap = measure.band_overlap_pct([f[f"f_b{band}_v045"] for band in range(16)],
                                           [f[f"f_b{band}_v135"] for band in range(16)], 560, 880)
        findings.append(Finding(overlap >= 1, f"adjacent bands overlap by {overlap:.1f} % at least"
                                + ("" if overlap >= 1 else ", under the 1 % of row band_overlap")))
    except measure.MeasureError as error:
        findings.append(Finding(False, f"no band overlap ({error})"))
    findings += [holding(f, 800), holding(f, 600)]
    kvco = f["kvco_mhz_per_v"]
    findings.append(Finding(kvco > 0, f"KVCO is {kvco:.0f} MHz/V at band 11"))
    findings.append(servo_range(f["vdd_minus_vnw_v"]))
    return findings


def judge_line_servo(f, crossing):
    return [Finding(True, f"band 8 at mid control runs at {f['fmid_mhz']:.0f} MHz with the servo and "
                          f"{f['fmid_open_mhz']:.0f} MHz with the wells held"),
            servo_range(f["vdd_minus_vnw_v"])]


def judge_line_drift(f, crossing):
    periods = f["line_periods"]
    return [Finding(periods == 10, f"the line runs at {f['line_freq_mhz']:.0f} MHz at band 11 and 0.9 V"
                    + ("" if periods == 10 else f", with only {periods:.0f} periods in the window")),
            servo_range(f["vdd_minus_vnw_v"])]


def judge_line_ref_level(f, crossing):
    return [Finding(True, f"the free period is {f['period_ref_low_ps']:.1f} ps with REF low and moves by "
                          f"{f['period_shift_pct']:.3f} % with REF high")]


def judge_line_fmax(f, crossing):
    fmax = f["fmax_mhz"]
    return [Finding(fmax >= 880, f"the top band reaches {fmax:.0f} MHz"
                    + ("" if fmax >= 880 else ", below the 880 MHz of row drawn_band_top"))]


# select_cycles runs at N=8
SELECT_N = 8


def judge_select_cycles(f, crossing):
    cycles, lead, margin = f["cycles_per_ref"], f["lead_ps"], f["sel_clear_margin_ps"]
    half = crossing.vdd / 2
    return [Finding(cycles == SELECT_N, f"the line makes {cycles:.0f} cycles in every reference period" if cycles
                    else "the line's cycles per reference period differ between the three injections"),
            Finding(lead > 0, f"FB leads REF by {lead:.0f} ps" if lead > 0
                    else f"FB does not lead REF ({lead:.4g} ps), so the injections are not those of lock"),
            Finding(margin > 0, f"SEL clears {margin:.0f} ps before FB falls" if margin > 0
                    else f"SEL clears {-margin:.0f} ps after FB falls"),
            Finding(f["a_peak_clear_v"] < half, f"A peaks at {f['a_peak_clear_v']:.2f} V during the clear"),
            Finding(f["a_min_set_v"] > half, f"A stays above {f['a_min_set_v']:.2f} V from SEL set to REF")]


def judge_pfd_pump(f, crossing):
    """The bench's FB path is set to line the replicas up at tt, so elsewhere the PFD sees a skew and is
    judged on its sign: the flags and the net charge must not oppose it."""
    reset, skew, charge = f["reset_pulse_ps"], f["skew_ps"], f["charge_fc"]
    lead, lag = f["lead"] == 1, f["lag"] == 1
    flags_ok = not (lead and lag) and not (lag and skew < 0) and not (lead and skew > 0)
    flagged = "lead" if lead else "lag" if lag else "neither lead nor lag"
    # Only a skew past the 10 ps of row offset_systematic must set the sign of the charge.
    charge_ok = abs(skew) <= 10 or charge * skew > 0
    return [Finding(0 < reset < 500, f"UP and DN overlap for {reset:.0f} ps in the reset"),
            Finding(flags_ok, f"FB's replica switches {abs(skew):.0f} ps {'after' if skew > 0 else 'before'} "
                              f"REF's and {flagged} is flagged"),
            Finding(charge_ok, f"the pump moves {charge:.2f} fC a cycle"
                    + ("" if charge_ok else ", against the skew"))]


def judge_loop_filter(f, crossing):
    presets = [f["vpre_v_0"], f["vpre_v_15"], f["vpre_v_31"]]
    settle = max(f["settle_ns_0"], f["settle_ns_15"], f["settle_ns_31"])
    return [Finding(presets == sorted(presets), "the presets are {:.3f}, {:.3f} and {:.3f} V at codes 0, 15 and 31"
                    .format(*presets)),
            Finding(settle <= 100, f"VCTRL is within 1 mV of them {settle:.0f} ns after the enable at most"
                    + ("" if settle <= 100 else ", after the 100 ns enable has ended")),
            Finding(True, f"the held node droops by {f['droop_uv_per_us']:.2f} uV/us")]


def judge_line_counter(f, crossing):
    count, expected = f["count"], f["expected"]
    return [Finding(count == expected, f"the counter ends at {count:.0f} of {expected:.0f} FB cycles at 1 GHz")]


def judge_out_buffer(f, crossing):
    return [Finding(True, f"edges of {f['out_rise_ps']:.0f} and {f['out_fall_ps']:.0f} ps, a delay of "
                          f"{f['out_delay_ps']:.0f} ps and a duty error of {f['out_duty_error_ps']:.1f} ps "
                          "into 200 fF")]


JUDGES = {"bias_vtmon": judge_bias_vtmon, "well_servo": judge_well_servo, "bias_powerup": judge_bias_powerup,
          "line_bias": judge_line_bias, "line_tune": judge_line_tune, "line_servo": judge_line_servo,
          "line_drift": judge_line_drift, "line_ref_level": judge_line_ref_level, "line_fmax": judge_line_fmax,
          "select_cycles": judge_select_cycles, "pfd_pump": judge_pfd_pump, "loop_filter": judge_loop_filter,
          "line_counter": judge_line_counter, "out_buffer": judge_out_buffer}


# Report

def table(header, rows):
    """An RST simple table."""
    cells = [[str(cell) for cell in row] for row in [header] + rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in cells]
    return "\n".join([rule, lines[0], rule] + lines[1:] + [rule]) + "\n"


def number(value):
    return "" if value is None else f"{value:.4g}"


def sentences(findings):
    return " ".join(finding.text[0].upper() + finding.text[1:] + "." for finding in findings)


def verdict(run):
    if run is None:
        return "not run"
    if run.findings is None:
        return "run failed"
    return "works" if all(finding.ok for finding in run.findings) else "fails"


def corner_ratio(runs, key):
    """Fastest over slowest line_servo figure among every case run, with the two cases."""
    values = {run.crossing: run.figures[key] for run in runs
              if run.deck == "line_servo" and run.findings is not None and key in run.figures}
    if len(values) < 2:
        return None
    slowest, fastest = min(values, key=values.get), max(values, key=values.get)
    return values[fastest] / values[slowest], slowest, fastest


def temperature_sense(runs):
    """Which way the line at band 8 and mid control moves with temperature, from line_servo at each device corner."""
    speed = {run.crossing: run.figures["fmid_mhz"] for run in runs
             if run.deck == "line_servo" and run.findings is not None and "fmid_mhz" in run.figures}
    pairs = [(cold, hot) for cold, hot in (("slow_cold", "ss"), ("ff", "fast_hot")) if cold in speed and hot in speed]
    if not pairs:
        return ""
    text = " and ".join(f"{speed[cold]:.0f} MHz at {cold} against {speed[hot]:.0f} MHz at {hot}" for cold, hot in pairs)
    faster = {"cold" if speed[cold] > speed[hot] else "hot" for cold, hot in pairs}
    sense = f"faster {faster.pop()} at every device corner run" if len(faster) == 1 else "faster cold at one corner only"
    out = f"At band 8 and mid control the line runs at {text}, so it runs {sense}."
    if ("ff", "fast_hot") in pairs:
        out += f" ff and fast_hot also differ in supply ({BY_NAME['ff'].vdd:g} against {BY_NAME['fast_hot'].vdd:g} V)."
    return out + "\n"


# goal corner_ratio of the specification
CORNER_RATIO = 1.8


def report(runs, crossings, decks, line_netlist, minutes):
    by_key = {(run.deck, run.crossing): run for run in runs}
    names = [crossing.name for crossing in crossings]
    out = [".. Generated by scripts/crossings.py (make crossings), not to be edited by hand.", "",
           "Block benches at the crossings", "==============================", ""]
    out.append(
        "The signed corners pair slow devices with heat and fast devices with cold. They are the line's extremes only "
        "if its speed at a fixed band and control falls with temperature, and the blocks that the line times follow "
        "it. Each block's shortest bench therefore runs once at the crossings of process and temperature below, "
        "outside CI, next to the typical corner. Two more cases set slow devices against fast passives and the "
        "reverse.\n")
    out.append(table(["Case", "Devices", "Temperature", "Supply", "Resistors and capacitors", "Meaning"],
                     [[c.name, c.process, f"{c.temp:g} °C", f"{c.vdd:g} V", c.passives, c.about] for c in crossings]))

    out += ["", "Summary", "-------", ""]
    rows = [[deck] + [verdict(by_key.get((deck, name))) for name in names] for deck in decks]
    out.append(table(["Deck"] + names, rows))
    for run in runs:
        if run.findings and run.crossing in names and not all(finding.ok for finding in run.findings):
            out.append(f"At {run.crossing}, {run.deck} fails. "
                       + sentences([finding for finding in run.findings if not finding.ok]) + "\n")
    ratio = corner_ratio(runs, "fmid_mhz")
    if ratio:
        held = corner_ratio(runs, "fmid_open_mhz")
        signed = [run for run in runs if run.deck == "line_servo" and run.crossing in ("ss", "ff") and run.findings]
        out.append(
            "line_servo also runs at the signed ss and ff corners"
            + (" (" + " and ".join(f"{run.figures['fmid_mhz']:.0f} MHz at {run.crossing}" for run in signed) + ")"
               if signed else "")
            + f". Over those and the cases above, the line at band 8 and mid control spans a ratio of {ratio[0]:.2f} "
            f"with the servo ({ratio[1]} to {ratio[2]}), against the {CORNER_RATIO} of goal corner_ratio"
            + (f", and {held[0]:.2f} with the wells held ({held[1]} to {held[2]})" if held else "") + ". "
            + ("The goal is missed once the crossings are counted." if ratio[0] > CORNER_RATIO else
               "That is within the goal.")
            + " The goal itself is held on bench line, and line_servo gives the same figure with estimated loads.\n")
        out.append(temperature_sense(runs))

    out += ["", "How the runs are made", "---------------------", ""]
    line = ("the extracted netlist of the drawn line (``signoff extract signoff/line.toml delay_line``)"
            if line_netlist else "the schematic of spice/delay_line.spice")
    out.append(
        "Each deck of benches/ is copied into build/crossings/CASE/ with the kit's section of the case's devices in "
        "place of its ``.lib`` line, the case's resistor and capacitor corner swapped in as benches/harness.py does, "
        f"a ``.temp`` line and the case's ``vdd``. The delay line is {line}, and every other block is its schematic. "
        "ngspice runs each copy in batch mode with one thread and the start-up settings that signoff uses, at most "
        f"two runs at a time. A run that passes {minutes:g} minutes is stopped and counts as failed, as does a run "
        "whose log holds an ngspice error, a figure that is missing or is not a finite number, or no figure at all.\n")
    out.append(
        "select_cycles finds its own operating point in each case. Free runs of the line pick the band nearest "
        f"{SELECT_N} periods in 9.9 ns at 0.9 V and a first VCTRL, and short injected runs then move VCTRL until FB "
        "rises 100 ps ahead of the third injected REF edge, as the loop bench starts its loop. The band and VCTRL "
        "it used are among its figures (band, vctrl_v).\n")
    out.append(
        "pfd_pump slows FB through a bench inverter into a MIM load, and its fb_lag of 301 ps lines the replicas up "
        "at tt only. Elsewhere the PFD sees whatever skew that path leaves, so it is judged on sign. The lead and lag "
        "flags and the net charge must not oppose the skew, and a skew within the 10 ps of row offset_systematic may "
        "leave the charge either way.\n")
    out.append(
        "A block is judged by what its deck measures and by the specification's rows where a figure maps to one. "
        "The band rows belong to bench line and drawn_band_top to the line configuration, so the same limits applied "
        "to line_tune and line_fmax here are a reading and not the row. signoff holds servo_range and reference_start "
        "at both temperature and both supply ends of every signed corner, which includes slow_cold and fast_hot, so "
        "for those two rows only slow_low_rc and fast_high_rc are new here. A reference counts as started when every "
        "output carries at least 1 uA (about a tenth of typical), and a servo is at its rail within 10 mV of the "
        "follower's limit (VNW at 0.79 VDD). The PFD's reset overlap must lie between 0 and 0.5 ns, the longest "
        "normal pulse before its 1 ns time-out.\n")

    for deck in decks:
        out += ["", deck, "-" * len(deck), ""]
        deck_runs = [by_key.get((deck, name)) for name in names]
        figures = list(dict.fromkeys(name for run in deck_runs if run for name in run.figures))
        if figures:
            out.append(table(["Figure"] + names, [[name] + [number(run.figures.get(name)) if run else ""
                                                            for run in deck_runs] for name in figures]))
        out.append("")
        for name, run in zip(names, deck_runs):
            if run is None:
                out.append(f"* {name}: not run.")
                continue
            findings = run.findings
            if findings is None:
                out.append(f"* {name}: the run failed ({'; '.join(run.problems)}).")
                continue
            failed = [finding for finding in findings if not finding.ok]
            state = "works" if not failed else "fails"
            out.append(f"* {name}: {state}. {sentences(findings)}")
        out.append("")


    out += ["", "What is not run", "---------------", ""]
    out.append(
        "The command benches of benches/mdll.py (line, loop, offset, powerup, lag, drift and the model) are not run "
        "at these cases, so lock, the static offset, the memory of the injected edge and the loop bandwidth at the "
        "crossings are not known from here. No mismatch sample is run. select_cycles runs at N=8 alone, and "
        "line_counter at 1 GHz alone. The pump's static currents per code are printed and not judged.\n")
    failed = [run for run in runs if run.findings is None]
    out.append("Every run finished and printed its figures.\n" if not failed else
               "These runs failed and are not judged: "
               + ", ".join(f"{run.deck} at {run.crossing} ({'; '.join(run.problems)})" for run in failed) + ".\n")

    out += ["", "Run times", "---------", ""]
    out.append("Wall time of each run in seconds, on a machine shared with other work, so the times are only "
               "a guide.\n")
    out.append(table(["Deck"] + names, [[deck] + [f"{by_key[(deck, name)].seconds:.0f}" if (deck, name) in by_key
                                                  else "" for name in names] for deck in decks]))
    return re.sub(r"\n{3,}", "\n\n", "\n".join(out)).rstrip() + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--decks", nargs="+", default=DECKS, choices=DECKS)
    parser.add_argument("--crossings", nargs="+", default=[c.name for c in CROSSINGS], choices=list(BY_NAME))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--minutes", type=float, default=20, help="wall-time guard of one run")
    parser.add_argument("--schematic-line", action="store_true", help="the line's schematic in place of its extraction")
    parser.add_argument("--report-only", action="store_true",
                        help="read the last run's logs again and rewrite the report")
    options = parser.parse_args()
    netlist = None if options.schematic_line else EXTRACTED_LINE

    try:
        if options.report_only:
            runs = saved_runs(options.minutes)
        else:
            if netlist is not None and not netlist.exists():
                raise CrossingError(f"{netlist} is missing: run `signoff extract signoff/line.toml delay_line` first")
            runs = run_all(options.decks, [BY_NAME[name] for name in options.crossings], netlist, options.jobs,
                           options.minutes)
            # A partial run replaces its own cases in the record and keeps the others.
            fresh = {(run.deck, run.crossing) for run in runs}
            if (FOLDER / "runs.json").exists():
                runs = [run for run in saved_runs(options.minutes) if (run.deck, run.crossing) not in fresh] + runs
            (FOLDER / "runs.json").write_text(json.dumps([asdict(run) for run in runs], indent=1))
    except CrossingError as error:
        sys.exit(f"crossings: {error}")

    decks = [deck for deck in DECKS if any(run.deck == deck for run in runs)]
    crossings = [crossing for crossing in CROSSINGS if any(run.crossing == crossing.name for run in runs)]
    REPORT.write_text(report(runs, crossings, decks, netlist, options.minutes))

    broken = [run for run in runs if run.findings is None]
    failing = [run for run in runs if run.findings and not all(finding.ok for finding in run.findings)]
    for run in broken:
        print(f"run failed: {run.deck} at {run.crossing}: {'; '.join(run.problems)}")
    for run in failing:
        print(f"fails: {run.deck} at {run.crossing}: "
              + "; ".join(finding.text for finding in run.findings if not finding.ok))
    ratio = corner_ratio(runs, "fmid_mhz")
    wide = ratio is not None and ratio[0] > CORNER_RATIO
    if wide:
        print(f"fails: line_servo from {ratio[1]} to {ratio[2]}: ratio {ratio[0]:.2f} against goal corner_ratio's "
              f"{CORNER_RATIO}")
    print(f"{len(runs)} runs, {len(broken)} failed to run, {len(failing)} where the block fails; "
          f"report in {REPORT.relative_to(ROOT)}")
    return 1 if broken or failing or wide else 0


if __name__ == "__main__":
    sys.exit(main())
