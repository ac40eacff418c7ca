"""Bench line_supply: the free line's supply slope at the band and VCTRL of about 800 MHz, and the same slope
with each bias net held in turn."""

import linebench
from harness import T_REF, at_conditions
from model import measure

SUPPLY_STEP = 0.05
KVCO_STEP = 0.05
# Held at the nominal supply's value: VBP and VNW against VDD, VBN_FIX and VCTRL against ground
HELD = (("vbp", "vdd"), ("vbn_fix", "ground"), ("vnw", "vdd"), ("vctrl", "ground"))


def print_figure(name, value, digits=2):
    print(f"{name} = {value:.{digits}f}")


def run(setup, options):
    line = linebench.Line(setup)
    band, vctrl, frequency = linebench.tune(line, 8 / (T_REF - linebench.MEMORY_LEAD))
    nominal = line.run(band, vctrl)
    holds = {role: ((role, reference, setup.vdd - nominal[role] if reference == "vdd" else nominal[role]),)
             for role, reference in HELD}
    low, high = (linebench.Line(at_conditions(setup, vdd=round(setup.vdd + sign * SUPPLY_STEP, 4)), tag)
                 for sign, tag in ((-1, "_vlow"), (1, "_vhigh")))

    tasks = {"kvco_low": lambda: line.frequency(band, vctrl - KVCO_STEP),
             "kvco_high": lambda: line.frequency(band, vctrl + KVCO_STEP),
             "low": lambda: low.frequency(band, vctrl), "high": lambda: high.frequency(band, vctrl)}
    for role in holds:
        tasks[f"low_{role}"] = lambda role=role: low.frequency(band, vctrl, holds[role])
        tasks[f"high_{role}"] = lambda role=role: high.frequency(band, vctrl, holds[role])
    found = dict(zip(tasks, linebench.side_by_side(lambda task: task(), tasks.values())))

    span = 2 * SUPPLY_STEP
    print(f"band = {band}")
    print_figure("vctrl_v", vctrl, 4)
    print_figure("free_mhz", frequency / 1e6)
    print_figure("kvco_mhz_per_v", (found["kvco_high"] - found["kvco_low"]) / (2 * KVCO_STEP) / 1e6, 1)
    print_figure("supply_low_mhz", found["low"] / 1e6)
    print_figure("supply_high_mhz", found["high"] / 1e6)
    print_figure("supply_pct_per_100mv", abs(measure.supply_slope_pct(found["low"], found["high"], frequency, span)))

    # Diagnosis, signed: positive where the line speeds up with VDD
    print_figure("supply_signed_pct", measure.supply_slope_pct(found["low"], found["high"], frequency, span), 3)
    for role, reference in HELD:
        value = nominal[role]
        print(f"{role} held at {setup.vdd - value:.4f} V below VDD" if reference == "vdd" else
              f"{role} held at {value:.4f} V")
        print_figure(f"supply_held_{role}_pct",
                     measure.supply_slope_pct(found[f"low_{role}"], found[f"high_{role}"], frequency, span), 3)
    print_figure("settle_drift_pct", 100 * max(each.worst_drift() for each in (line, low, high)), 3)
