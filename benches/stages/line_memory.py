"""Bench line_memory: what the line keeps of a reference step at the next injection, at N=8 and N=6, and how
much of a VCTRL step it shows in the first reference cycle."""

import sys

import linebench
from harness import T_REF


def print_figure(name, value, digits=2):
    print(f"{name} = {value:.{digits}f}")


def at_target(line, n):
    band, vctrl, frequency = linebench.tune(line, n / (T_REF - linebench.MEMORY_LEAD))
    memory = linebench.memory_run(line.setup, band, vctrl, n, f"memory_n{n}", first_cycle=n == 8)
    return {"band": band, "vctrl": vctrl, "free_mhz": frequency / 1e6, "memory": memory}


def print_memory(n, result):
    memory = result["memory"]
    errors = " ".join(f"{value:.1f}" for value in memory["errors_ps"])
    still = " ".join(f"{value:.1f}" for value in memory["still_errors_ps"])
    print(f"memory run for {n}00 MHz: band {result['band']}, VCTRL {result['vctrl']:.4f} V, free line "
          f"{result['free_mhz']:.2f} MHz")
    print(f"  errors at injection (ps) with the step {errors}, without it {still}")
    print_figure(f"memory_n{n}_pct", memory["memory_pct"])
    print_figure(f"error_before_n{n}_ps", memory["error_before_ps"], 1)


def run(setup, options):
    line = linebench.Line(setup)
    n8, n6 = linebench.side_by_side(lambda n: at_target(line, n), (8, 6))
    print_memory(8, n8)
    print_memory(6, n6)
    print_figure("memory_pct", max(n8["memory"]["memory_pct"], n6["memory"]["memory_pct"]))
    print_figure("first_period_ps", n8["memory"]["first_period_ps"])
    print_figure("free_period_ps", n8["memory"]["free_period_ps"])

    first = n8["memory"]
    if "first_cycle_error" in first:
        print(f"line_memory: first cycle not measured: {first['first_cycle_error']}", file=sys.stderr)
        print("first_cycle_pct = nan")
    else:
        changes = " ".join(f"{value:.2f}" for value in first["span_changes_ps"])
        print(f"VCTRL step of {linebench.KICK_CHARGE * 1e15:g} fC after injection {linebench.CYCLES_BEFORE_STEP}: "
              f"change of each reference cycle's span (ps) {changes}")
        print_figure("first_cycle_change_ps", first["first_cycle_change_ps"], 3)
        print_figure("settled_change_ps", first["settled_change_ps"], 3)
        print_figure("first_cycle_pct", first["first_cycle_pct"], 1)
    print_figure("settle_drift_pct", 100 * line.worst_drift(), 3)
