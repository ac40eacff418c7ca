"""Bench line: band set, memory of the injected edge, mid-band frequency and supply sensitivity."""

import linebench
from harness import T_REF, at_conditions

PARTS = ("bands", "memory", "mid", "supply")
SUPPLY_STEP = 0.05
KVCO_STEP = 0.05


def add_arguments(parser):
    parser.add_argument("--part", action="append", choices=PARTS,
                        help="only these parts (default every one)")


def print_figure(name, value, digits=2):
    print(f"{name} = {value:.{digits}f}")


def at_800(line, parts):
    """Memory at N=8 from the tuned point, and the gain and supply figures at the same band and VCTRL."""
    band, vctrl, frequency = linebench.tune(line, 8 / (T_REF - linebench.MEMORY_LEAD))
    setup = line.setup
    supplies = [linebench.Line(at_conditions(setup, vdd=round(setup.vdd + sign * SUPPLY_STEP, 4)), tag)
                for sign, tag in ((-1, "_vlow"), (1, "_vhigh"))]
    tasks = [lambda: line.frequency(band, vctrl - KVCO_STEP), lambda: line.frequency(band, vctrl + KVCO_STEP)]
    if "memory" in parts:
        tasks.append(lambda: linebench.memory_run(setup, band, vctrl, 8, "memory_n8"))
    if "supply" in parts:
        tasks += [lambda: supplies[0].frequency(band, vctrl), lambda: supplies[1].frequency(band, vctrl)]
    results = linebench.side_by_side(lambda task: task(), tasks)
    figures = {"band": band, "vctrl": vctrl, "free_mhz": frequency / 1e6,
               "kvco_mhz_per_v": (results[1] - results[0]) / (2 * KVCO_STEP) / 1e6}
    if "memory" in parts:
        figures["memory"] = results[2]
    if "supply" in parts:
        low, high = results[-2:]
        figures.update(supply_low_mhz=low / 1e6, supply_high_mhz=high / 1e6,
                       supply_pct_per_100mv=abs(100 * (high - low) / frequency * 0.1 / (2 * SUPPLY_STEP)))
    return figures


def at_600(line):
    band, vctrl, frequency = linebench.tune(line, 6 / (T_REF - linebench.MEMORY_LEAD))
    return {"band": band, "vctrl": vctrl, "free_mhz": frequency / 1e6,
            "memory": linebench.memory_run(line.setup, band, vctrl, 6, "memory_n6")}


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
    parts = set(getattr(options, "part", None) or PARTS)
    line = linebench.Line(setup)
    tasks = {}
    if "bands" in parts:
        tasks["bands"] = lambda: linebench.band_figures(line)
    if parts & {"memory", "supply"}:
        tasks["n8"] = lambda: at_800(line, parts)
    if "memory" in parts:
        tasks["n6"] = lambda: at_600(line)
    if "mid" in parts:
        tasks["mid"] = lambda: linebench.mid_figures(line)
    results = dict(zip(tasks, linebench.side_by_side(lambda task: task(), tasks.values())))

    if "bands" in parts:
        for name in ("fmin_mhz", "fmax_mhz", "overlap_pct"):
            print_figure(name, results["bands"][name])
    if "n8" in results:
        n8 = results["n8"]
        print_figure("kvco_mhz_per_v", n8["kvco_mhz_per_v"], 1)
    if "memory" in parts:
        print_memory(8, n8)
        print_memory(6, results["n6"])
        print_figure("memory_pct", max(n8["memory"]["memory_pct"], results["n6"]["memory"]["memory_pct"]))
        print_figure("first_period_ps", n8["memory"]["first_period_ps"])
        print_figure("free_period_ps", n8["memory"]["free_period_ps"])
    if "supply" in parts:
        for name in ("supply_low_mhz", "supply_high_mhz", "supply_pct_per_100mv"):
            print_figure(name, n8[name])
    if "mid" in parts:
        for name in ("fmid_mhz", "fmid_open_mhz"):
            print_figure(name, results["mid"][name])
        print_figure("vdd_minus_vnw_v", results["mid"]["vdd_minus_vnw_v"], 3)
    print_figure("settle_drift_pct", 100 * line.worst_drift(), 3)
