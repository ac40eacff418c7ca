#!/usr/bin/env python3
"""Cold start of the transistor loop with the control logic acting, through d_cosim, outside CI."""

import argparse
import datetime
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import harness  # noqa: E402
from harness import T_REF, BenchError  # noqa: E402
from model import measure  # noqa: E402

RTL = harness.ROOT / "rtl/safvane_ctrl.sv"
NAME = "cold_start"
TOP = "cold_start_top"
N = 8
RELEASE = 30e-9
REF_DELAY = 5e-9
STOP = 9e-6
LOCK_CYCLES = 10

# Pins that the logic drives, with their reset levels. d_cosim holds every output at zero until its first
# event, so each bit leaves the wrapper in the polarity that gives the operating point the reset level.
DRIVEN = ([("pd", 1), ("inj_en", 0), ("n6", 0), ("bypass", 0), ("pd_en", 0)] +
          [(f"icp{bit}", 15 >> bit & 1) for bit in range(4, -1, -1)] +
          [(f"vpre{bit}", 16 >> bit & 1) for bit in range(4, -1, -1)] +
          [("vpre_en", 1)] +
          [(f"band{bit}", 8 >> bit & 1) for bit in range(3, -1, -1)] +
          [("cnt_en", 0), ("cnt_clr", 1)])
# Outputs that go to no core pin, watched on probe nodes
PROBED = ["lock", "cal_fail"] + [f"state{bit}" for bit in range(3, -1, -1)]
# Core pins that the logic reads, each through a kit inverter as its input gate
READ = [f"cnt{bit}" for bit in range(8, -1, -1)] + ["lead", "lag"]
BUS = [f"addr{bit}" for bit in range(3, -1, -1)] + [f"wdata{bit}" for bit in range(7, -1, -1)] + ["wr"]
INPUTS = ["refclk", "rst_n"] + READ + BUS
OUTPUTS = [name for name, _ in DRIVEN] + PROBED

VECTORS = (["v(refclk)", "v(xcore.fb)", "v(xcore.a)", "v(xcore.vctrl)", "v(rst_n)", "v(inj_en)", "v(pd_en)",
            "v(vpre_en)", "v(pd)", "v(n6)"] +
           [f"v(band{bit})" for bit in range(4)] + [f"v(icp{bit})" for bit in range(5)] +
           [f"v(vpre{bit})" for bit in range(5)] + [f"v(probe_{name})" for name in PROBED])


# The RTL wrapped in one input and one output vector

def port(name):
    """The RTL's name for a bench bit: cnt8 is cnt[8]."""
    found = re.fullmatch(r"(icp|vpre|band|cnt|addr|wdata|state)(\d)", name)
    return f"{found[1]}[{found[2]}]" if found else name


def wrapper():
    lines = [f"module {TOP} (input logic [{len(INPUTS) - 1}:0] in_bits, output logic [{len(OUTPUTS) - 1}:0] out_bits);",
             "  logic [3:0] addr, state;", "  logic [7:0] wdata, rdata;", "  logic [8:0] cnt;",
             "  logic [4:0] icp, vpre;", "  logic [3:0] band;",
             "  logic refclk, rst_n, wr, lead, lag, pd, inj_en, n6, bypass, pd_en, vpre_en, cnt_en, cnt_clr;",
             "  logic lock, cal_fail;", ""]
    lines += [f"  assign {port(name)} = in_bits[{len(INPUTS) - 1 - index}];" for index, name in enumerate(INPUTS)]
    inverted = {name for name, level in DRIVEN if level}
    lines += [f"  assign out_bits[{len(OUTPUTS) - 1 - index}] = {'~' if name in inverted else ''}{port(name)};"
              for index, name in enumerate(OUTPUTS)]
    lines += ["", "  // bench probe of the sequencer's state", "  assign state = ctrl.state;", "",
              "  safvane_ctrl ctrl (.refclk, .rst_n, .addr, .wdata, .wr, .rdata, .pd, .band, .icp, .vpre, .vpre_en,",
              "                     .inj_en, .pd_en, .n6, .bypass, .cnt_en, .cnt_clr, .cnt, .lead, .lag,",
              "                     .lock, .cal_fail);",
              "endmodule", ""]
    return "\n".join(lines)


def build_logic(folder):
    (folder / "timescale.v").write_text("`timescale 1ns/1ps\n")
    (folder / f"{TOP}.sv").write_text(wrapper())
    done = subprocess.run(["iverilog", "-g2012", "-o", "ctrl.vvp", "timescale.v", str(RTL), f"{TOP}.sv"],
                          cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed: {(done.stdout + done.stderr).strip()[:400]}")


# Deck

def deck(vdd, stop):
    step = T_REF / N / harness.LOOP_POINTS
    half = vdd / 2
    edges = [REF_DELAY + k * T_REF for k in range(int(stop / T_REF) + 1)]
    inverted = {name for name, level in DRIVEN if not level}
    cosim_in = ["~d_refclk_b", "d_rst_n"] + [f"~d_{name}_b" for name in READ] + ["d_bus_zero"] * len(BUS)
    cosim_out = [f"{'~' if name in inverted else ''}d_{name}" for name, _ in DRIVEN] + [f"d_{name}" for name in PROBED]
    rows = [harness.drivers(), harness.core_instance(), harness.reference_source(edges),
            f".model logic_in adc_bridge in_low={half} in_high={half} rise_delay=10p fall_delay=10p",
            f".model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={half} t_rise=100p t_fall=100p",
            '.model ctrl d_cosim simulation="ivlng" sim_args=["ctrl.vvp"]',
            "",
            "* logic inputs: REFCLK and the core's outputs through an input gate each",
            "xrefin refclk refclk_b vbench 0 bench_level"]
    rows += [f"x{name}in {name} {name}_b vbench 0 bench_level" for name in READ]
    rows += [f"vrst rst_n 0 pwl(0 0 {RELEASE:.4e} 0 {RELEASE + 100e-12:.4e} {{vdd}})", "vbus bus_zero 0 0",
             "aread [" + " ".join(["refclk_b", "rst_n", *(f"{name}_b" for name in READ), "bus_zero"]) + "] [" +
             " ".join(["d_refclk_b", "d_rst_n", *(f"d_{name}_b" for name in READ), "d_bus_zero"]) + "] logic_in",
             "",
             "acontrol [" + " ".join(cosim_in) + "] [" + " ".join(cosim_out) + "] ctrl",
             "",
             "* logic outputs: a bench register driver on every core pin"]
    rows += [f"adrive_{name} [d_{name}] [{name}_n] logic_out\nx{name}drv {name}_n {name} vbench 0 bench_level"
             for name, _ in DRIVEN]
    rows += [f"aprobe_{name} [d_{name}] [probe_{name}] logic_out" for name in PROBED]
    rows += ["", f".save {' '.join(VECTORS)}",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
             f"wrdata {NAME}.txt {' '.join(VECTORS)}", ".endc"]
    return "\n".join(rows) + "\n"


def simulate(setup, stop):
    """Write the deck and run ngspice once, with no limit but the simulated time."""
    build_logic(setup.folder)
    deck_path = setup.folder / f"{NAME}.sp"
    (setup.folder / f"{NAME}.cells.spice").write_text(setup.netlist)
    (setup.folder / f"{NAME}.header.spice").write_text(setup.header)
    deck_path.write_text(f"* Safvane cold start with the control logic in d_cosim\n.include {NAME}.header.spice\n"
                         f".include {NAME}.cells.spice\n.include {harness.ROOT}/spice/safvane_core.spice\n"
                         f"{deck(setup.vdd, stop)}.end\n")
    log_path = setup.folder / f"{NAME}.log"
    with open(log_path, "w") as log:
        code = subprocess.run(["ngspice", "-b", deck_path.name], cwd=setup.folder, stdout=log,
                              stderr=subprocess.STDOUT).returncode
    trouble = [line for line in log_path.read_text(errors="replace").splitlines() if harness.TROUBLE.search(line)]
    if code != 0 or trouble:
        raise BenchError(f"ngspice failed ({trouble[:2] or code}); see {log_path}")
    return measure.read_wrdata(setup.folder / f"{NAME}.txt")


# Reading the run

def check_vectors(data):
    missing = [name for name in VECTORS if name not in data]
    if missing:
        raise BenchError(f"the run wrote no {', '.join(missing)}")


def code_at(data, prefix, bits, when, vdd):
    index = min(int(np.searchsorted(data["time"], when)), data["time"].size - 1)
    return sum(int(data[f"v({prefix}{bit})"][index] > vdd / 2) << bit for bit in range(bits))


def phase_errors(data, vdd, n=N):
    """Phase error at every reference edge of the last stretch of injection, skipping the aligned first
    injection and the pump's first cycle. Returns the reference edge times and the errors."""
    check_vectors(data)
    t, half = data["time"], vdd / 2
    injecting = data["v(inj_en)"] > half
    if not injecting[-1]:
        raise BenchError("injection is off at the end of the run")
    started = t[np.flatnonzero(~injecting)[-1] + 1] if not injecting.all() else t[0]
    period = T_REF / n
    ref = measure.crossings(t, data["v(refclk)"], half, "rise")
    ref = ref[(ref > started + 1.5 * T_REF) & (ref < t[-1] - period)]
    if ref.size == 0:
        raise BenchError("no reference edge while injecting")
    fb = measure.crossings(t, data["v(xcore.fb)"], half, "rise")
    a = measure.crossings(t, data["v(xcore.a)"], half, "fall")
    return ref, measure.mux_errors(ref, fb, a, period, 0.45 * period)


def figures(data, vdd):
    """Lock time from reset release, the codes and VCTRL at lock, and the lock error of the last cycles.
    Without LOCK, the state reached at the end."""
    check_vectors(data)
    t, half = data["time"], vdd / 2
    release = measure.crossings(t, data["v(rst_n)"], half, "rise")
    if release.size != 1:
        raise BenchError(f"reset released {release.size} times, expected once")
    lock = measure.crossings(t, data["v(probe_lock)"], half, "rise")
    out = {"sim_time_us": t[-1] * 1e6, "locked": float(lock.size > 0)}
    if lock.size:
        out |= {"lock_us": (lock[0] - release[0]) * 1e6,
                "band": code_at(data, "band", 4, lock[0], vdd),
                "icp_code": code_at(data, "icp", 5, lock[0], vdd),
                "vctrl_v": float(np.interp(lock[0], t, data["v(xcore.vctrl)"]))}
    out |= {"state_end": code_at(data, "probe_state", 4, t[-1], vdd),
            "cal_fail_end": int(data["v(probe_cal_fail)"][-1] > half),
            "lock_end": int(data["v(probe_lock)"][-1] > half),
            "band_end": code_at(data, "band", 4, t[-1], vdd),
            "icp_end": code_at(data, "icp", 5, t[-1], vdd),
            "preset_end": code_at(data, "vpre", 5, t[-1], vdd),
            "vpre_en_end": int(data["v(vpre_en)"][-1] > half),
            "inj_en_end": int(data["v(inj_en)"][-1] > half),
            "vctrl_end_v": float(data["v(xcore.vctrl)"][-1])}
    return out


def lock_error(data, vdd):
    ref, errors = phase_errors(data, vdd)
    return ref, errors, measure.lock_error(errors, LOCK_CYCLES) * 1e12


def write_errors(path, ref, errors):
    path.write_text("time_us error_ps\n" + "".join(f"{edge * 1e6:.6f} {error * 1e12:.3f}\n"
                                                    for edge, error in zip(ref, errors)))


# Record

ROWS = [("lock_us", "lock from reset release", "µs"), ("band", "band at lock", ""),
        ("icp_code", "ICP code at lock", ""), ("vctrl_v", "VCTRL at lock", "V"),
        ("lock_error_ps", f"lock error, largest of the last {LOCK_CYCLES} reference cycles", "ps"),
        ("state_end", "state code at the end", ""), ("band_end", "band at the end", ""),
        ("icp_end", "ICP code at the end", ""), ("preset_end", "preset code at the end", ""),
        ("vpre_en_end", "preset switch at the end", ""), ("inj_en_end", "injection at the end", ""),
        ("cal_fail_end", "CAL_FAIL at the end", ""), ("vctrl_end_v", "VCTRL at the end", "V"),
        ("sim_time_us", "simulated time", "µs"), ("wall_time_s", "wall time", "s")]


def record(log_text, exit_code, target):
    """The recorded file of one run, from its log."""
    figures_found = dict(re.findall(r"^([a-z_0-9]+) = (\S+)\s*$", log_text, re.M))
    facts = dict(re.findall(r"^(commit|command|corner|started|ended): (.*)$", log_text, re.M))
    errors = re.findall(r"^cold_start: (.*)$", log_text, re.M)
    locked = figures_found.get("locked") == "1"
    lines = [f".. Generated by benches/cold_start.py record (make cold-start), not to be edited by hand.", "",
             "Cold start at the typical corner", "================================", "",
             "The whole core runs on transistors with the extracted delay line, and rtl/safvane_ctrl.sv runs in "
             "Icarus inside ngspice through d_cosim. Each logic output that the core takes reaches its pin through a "
             "dac_bridge and a kit inverter, and the logic reads REFCLK, CNT, LEAD and LAG through a kit inverter "
             "and an adc_bridge. REFCLK is 100 MHz through the bench clock driver. The register bus stays at its "
             "reset values, so the logic runs at N=8 with auto-relock once reset is released at 30 ns. Nothing is "
             "preset: the logic releases power-down and runs the bias settle, the band and preset searches and the "
             "pump trim before it starts injection and the pump. The lock error is the largest phase error at the "
             "mux over the last 10 reference cycles of the run.", ""]
    run = [("commit", facts.get("commit", "not printed")), ("command", facts.get("command", "not printed")),
           ("corner", facts.get("corner", "not printed")), ("started", facts.get("started", "not printed")),
           ("ended", facts.get("ended", "not printed")), ("exit code", str(exit_code))]
    lines += ["Run", "---", "", ".. list-table::", "   :header-rows: 1", "", "   * - item", "     - value"]
    for item, value in run:
        lines += [f"   * - {item}", f"     - ``{value}``" if item == "command" else f"     - {value}"]
    lines += ["", "Results", "-------", ""]
    if exit_code == 0 and locked:
        lines += ["LOCK rose during the run.", ""]
    elif "locked" in figures_found:
        lines += [f"LOCK never rose in {figures_found.get('sim_time_us', '?')} µs of simulated time. The state "
                  "reached at the end is in the table.", ""]
    else:
        lines += ["The run gave no figures.", ""]
    for message in errors:
        lines += [f"Failure: {message}", ""]
    shown = [(name, about, unit) for name, about, unit in ROWS if name in figures_found]
    if shown:
        lines += [".. list-table::", "   :header-rows: 1", "", "   * - figure", "     - value",
                  "     - unit", "     - name in the log"]
        for name, about, unit in shown:
            lines += [f"   * - {about}", f"     - {figures_found[name]}", f"     - {unit}", f"     - {name}"]
        lines.append("")
    target.write_text("\n".join(lines))


def now():
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M:%S UTC")


def run(options):
    started = time.time()
    print(f"commit: {harness.checkout_commit('normal')}")
    print(f"command: {' '.join(sys.argv)}")
    print(f"corner: {options.corner}")
    print(f"started: {now()}", flush=True)
    folder = Path(options.folder)
    setup = harness.for_design(options.corner, set(), folder, {"delay_line"})
    try:
        data = simulate(setup, options.stop * 1e-6)
        found = figures(data, setup.vdd)
        found["wall_time_s"] = time.time() - started
        try:
            ref, errors, found["lock_error_ps"] = lock_error(data, setup.vdd)
            write_errors(folder / "phase_errors.txt", ref, errors)
        except (BenchError, measure.MeasureError) as error:
            print(f"cold_start: phase error not read: {error}")
        for name, value in found.items():
            print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
        if not found["locked"]:
            raise BenchError(f"LOCK never rose in {found['sim_time_us']:.3f} us; state {found['state_end']} "
                             f"at the end")
        if "lock_error_ps" not in found:
            raise BenchError("locked, but the lock error could not be read")
    finally:
        print(f"ended: {now()}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    running = commands.add_parser("run", help="simulate and print the figures")
    running.add_argument("--corner", choices=sorted(harness.CORNERS), default="tt")
    running.add_argument("--folder", default=str(harness.ROOT / "build/cold_start/tt"))
    running.add_argument("--stop", type=float, default=STOP * 1e6, help="simulated time in µs")
    writing = commands.add_parser("record", help="write the recorded file from a run's log")
    writing.add_argument("log")
    writing.add_argument("target")
    options = parser.parse_args()

    if options.command == "run":
        run(options)
    else:
        text = Path(options.log).read_text(errors="replace")
        codes = re.findall(r"^exit (\d+)$", text, re.M)
        record(text, int(codes[-1]) if codes else "not printed", Path(options.target))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"cold_start: {error}", file=sys.stderr)
        sys.exit(1)
