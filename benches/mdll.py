#!/usr/bin/env python3
"""Command bench for the Safvane blocks and the closed transistor loop."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402

CELLS = ["bias_vtmon", "well_servo", "line_bias", "delay_line", "select_counter",
         "pfd", "charge_pump", "loop_filter", "line_counter", "out_buffer"]
KIT_LIBRARY = "/sky130A/libs.tech/combined/sky130.lib.spice"
CORNERS = {"tt": ("tt", 1.8, 27, "nom"), "ss": ("ss", 1.71, 125, "high"), "ff": ("ff", 1.89, -40, "low")}

F_REF = 100e6
T_REF = 1 / F_REF
REF_DELAY = 5e-9
LEAD_START = 100e-12
STEP = 100e-12
SETTLE_CYCLES = 60
SPUR_CYCLES = 20
LOCK_CYCLES = 10
STEP_CYCLES = 30
POINTS_PER_CYCLE = 100


class BenchError(RuntimeError):
    pass


@dataclass
class Setup:
    header: str
    netlist: str
    folder: Path
    vdd: float
    corner: str


# Set-up

def from_signoff():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
               if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset (use --corner for a design run)")
    return Setup(Path(os.environ["SIGNOFF_HEADER"]).read_text(), Path(os.environ["SIGNOFF_NETLIST"]).read_text(),
                 Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]),
                 os.environ.get("SIGNOFF_CORNER", "?"))


def for_design(corner, stand_ins, folder):
    """A run outside signoff: the kit section and our schematics, with behavioural stand-ins where asked."""
    process, vdd, temp, passives = CORNERS[corner]
    library = Path(os.environ["PDK_ROOT"] + KIT_LIBRARY)
    section = re.search(rf"^\.lib {process}\s*$(.*?)^\.endl", library.read_text(), re.S | re.M)[1]
    # The kit pairs its passive corners with typical devices only, so they are swapped in here.
    if passives != "nom":
        section = section.replace("res_nom", f"res_{passives}").replace("cap_nom", f"cap_{passives}")
        section = section.replace("res_typical__cap_typical", f"res_{passives}__cap_{passives}")
    section = re.sub(r"(?m)^\.include (\S+)", lambda match: f".include {library.parent / match[1]}", section)
    header = f"{section}\n.temp {temp}\n.param vdd={vdd}\n"
    blocks = []
    for cell in CELLS:
        source = ROOT / ("benches/behavioural" if cell in stand_ins else "spice") / f"{cell}.spice"
        blocks.append(source.read_text())
    folder.mkdir(parents=True, exist_ok=True)
    # signoff starts ngspice with these settings, and without them the fast corner's operating point
    # fails to converge where signoff's converges.
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                       "set ngbehavior=hsa\n")
    return Setup(header, "\n".join(blocks), folder, vdd, corner)


def run_deck(setup, name, body, minutes):
    """Run one ngspice deck in the bench folder, and fail on any error it reports."""
    deck = setup.folder / f"{name}.sp"
    (setup.folder / f"{name}.cells.spice").write_text(setup.netlist)
    (setup.folder / f"{name}.header.spice").write_text(setup.header)
    deck.write_text(f"* Safvane {name} run\n.include {name}.header.spice\n.include {name}.cells.spice\n"
                    f".include {ROOT}/spice/safvane_core.spice\n{body}\n.end\n")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=setup.folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {minutes} minutes") from None
    log = done.stdout + done.stderr
    (setup.folder / f"{name}.log").write_text(log)
    trouble = [line for line in log.splitlines()
               if re.search(r"^\s*(Error|error:|Fatal)|Timestep too small|aborted|singular matrix", line)]
    if done.returncode != 0 or trouble:
        raise BenchError(f"{name}: ngspice failed ({trouble[:2] or done.returncode}); see {setup.folder / name}.log")
    return log


# Test bench around the core

def levels(band, icp, preset, inj_en, pd_en, n6=0):
    """Static control levels at the bench boundary, as the logic's registers would hold them."""
    bits = {f"BAND{i}": band >> i & 1 for i in range(4)}
    bits |= {f"ICP{i}": icp >> i & 1 for i in range(5)}
    bits |= {f"VPRE{i}": preset >> i & 1 for i in range(5)}
    bits |= {"VPRE_EN": 0, "N6": n6, "BYPASS": 0, "PD": 0, "CNT_EN": 0, "CNT_CLR": 1}
    bits |= {"INJ_EN": inj_en, "PD_EN": pd_en}
    return "\n".join(f"v_{name.lower()} {name.lower()} 0 {{{'vdd' if value else '0'}}}" for name, value in bits.items()
                     if not isinstance(value, str)) + "\n"


def core_instance():
    return ("xcore vdd 0 refclk clkout pd inj_en n6 bypass pd_en icp4 icp3 icp2 icp1 icp0\n"
            "+ vpre4 vpre3 vpre2 vpre1 vpre0 vpre_en band3 band2 band1 band0 cnt_en cnt_clr\n"
            "+ cnt8 cnt7 cnt6 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 lead lag safvane_core\n"
            "cload clkout 0 200f\n"
            "vdd vdd 0 {vdd}\nvbench vbench 0 {vdd}\n")


def reference_source(edges):
    """REFCLK from an ideal pulse train behind the kit driver, so the line sees a real edge and impedance."""
    rise = 50e-12
    points = ["0 0"]
    for start in edges:
        points += [f"{start:.6e} 0", f"{start + rise:.6e} {{vdd}}",
                   f"{start + T_REF / 2:.6e} {{vdd}}", f"{start + T_REF / 2 + rise:.6e} 0"]
    lines, row = [], "vref refsrc 0 pwl("
    for point in points:
        if len(row) > 200:
            lines.append(row)
            row = "+ "
        row += point + " "
    lines.append(row + ")")
    return "\n".join(lines) + "\nxrefdrv refsrc refclk vbench 0 bench_clock_driver\n"


def drivers():
    return f".include {ROOT}/benches/common/drivers.spice\n"


# Free-running line frequency

TUNE_STOP = 25e-9
TUNE_FROM = 8e-9


tuned = {}


def line_frequency(setup, band, vctrl):
    """Free-running frequency of the line in the core, injection and pump off, VCTRL held by the filter cap."""
    name = f"tune_b{band}_v{int(round(vctrl * 1000))}"
    if name in tuned:
        return tuned[name]
    body = (drivers() + core_instance() + levels(band, 15, 16, 0, 0) +
            "vrefsrc refsrc 0 0\nxrefdrv refsrc refclk vbench 0 bench_clock_driver\n"
            f".ic v(xcore.vctrl)={vctrl} v(xcore.a)=0\n"
            ".save v(xcore.fb)\n"
            ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            f"tran 8p {TUNE_STOP} 0 8p\nwrdata {name}.txt v(xcore.fb)\n.endc\n")
    run_deck(setup, name, body, 5)
    data = measure.read_wrdata(setup.folder / f"{name}.txt")
    edges = measure.crossings(data["time"], data["v(xcore.fb)"], setup.vdd / 2, "rise")
    edges = edges[edges > TUNE_FROM]
    if len(edges) < 5:
        raise BenchError(f"{name}: the line gave {len(edges)} edges after {TUNE_FROM * 1e9:g} ns; it does not run")
    tuned[name] = (len(edges) - 1) / (edges[-1] - edges[0])
    return tuned[name]


def choose_start(setup, n, lead):
    """Band and VCTRL from which the first injection finds the line leading by about `lead`."""
    target = n / (T_REF - lead)
    band = 0
    for bit in (3, 2, 1, 0):
        if line_frequency(setup, band | 1 << bit, 0.9) <= target:
            band |= 1 << bit
    if band < 15 and abs(line_frequency(setup, band + 1, 0.9) - target) < abs(line_frequency(setup, band, 0.9) - target):
        band += 1

    # VCTRL from a quadratic through three points of the band
    controls = (0.75, 0.9, 1.05)
    with ThreadPoolExecutor(len(controls)) as pool:
        frequencies = list(pool.map(lambda vctrl: line_frequency(setup, band, vctrl), controls))
    fit = np.polyfit(controls, frequencies, 2)
    candidates = [root.real for root in np.roots(fit - [0, 0, target]) if abs(root.imag) < 1e-9]
    vctrl = float(np.clip(min(candidates, key=lambda root: abs(root - 0.9)) if candidates else 0.9, 0.45, 1.35))
    kvco = float(np.polyval(np.polyder(fit), vctrl))
    return band, vctrl, float(np.polyval(fit, vctrl)), kvco


# Closed loop

def loop_run(setup, band, vctrl, icp, n, probes=()):
    """The whole transistor loop: aligned start, settle, spur and lock windows, then a 100 ps delay step of REF."""
    cycles = SETTLE_CYCLES + SPUR_CYCLES + LOCK_CYCLES + STEP_CYCLES
    inject_first = REF_DELAY + 2 * T_REF
    edges = [REF_DELAY + k * T_REF + (STEP if k >= 2 + SETTLE_CYCLES + SPUR_CYCLES + LOCK_CYCLES else 0)
             for k in range(cycles + 3)]
    stop = inject_first + cycles * T_REF + T_REF / 2
    step = T_REF / n / POINTS_PER_CYCLE
    # INJ_EN leaves a REFCLK falling-edge register; the pump waits for the second injection.
    inj_on = inject_first - T_REF / 2
    pd_on = inject_first + T_REF / 2
    vectors = " ".join(["v(refclk) v(xcore.fb) v(xcore.a) v(clkout) v(xcore.vctrl) i(vdd)", *probes])
    body = (drivers() + core_instance() + reference_source(edges) +
            levels(band, icp, 16, "x", "x", n6=int(n == 6)) +
            f"vinjsrc injsrc 0 pwl(0 {{vdd}} {inj_on:.6e} {{vdd}} {inj_on + 50e-12:.6e} 0)\n"
            "xinjdrv injsrc inj_en vbench 0 bench_level\n"
            f"vpdsrc pdsrc 0 pwl(0 {{vdd}} {pd_on:.6e} {{vdd}} {pd_on + 50e-12:.6e} 0)\n"
            "xpddrv pdsrc pd_en vbench 0 bench_level\n"
            f".ic v(xcore.vctrl)={vctrl} v(xcore.a)=0\n"
            f".save {vectors}\n"
            ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            f"tran {step:.4e} {stop:.6e} 0 {step:.4e}\n"
            f"wrdata loop.txt {vectors}\n.endc\n")
    run_deck(setup, "loop", body, 60)
    return measure.read_wrdata(setup.folder / "loop.txt"), inject_first


def loop_figures(setup, data, inject_first, n):
    t, half = data["time"], setup.vdd / 2
    ref = measure.crossings(t, data["v(refclk)"], half, "rise")
    fb = measure.crossings(t, data["v(xcore.fb)"], half, "rise")
    a = measure.crossings(t, data["v(xcore.a)"], half, "fall")
    out = measure.crossings(t, data["v(clkout)"], half, "rise")
    ref = ref[ref > inject_first - T_REF / 4]
    total = SETTLE_CYCLES + SPUR_CYCLES + LOCK_CYCLES + STEP_CYCLES
    if len(ref) < total:
        raise BenchError(f"only {len(ref)} reference edges after the first injection, {total} expected")
    # The ring waits for REF at the first injection, so its error is not a phase error.
    period = T_REF / n
    errors = np.concatenate([[np.nan], measure.mux_errors(ref[1:total], fb, a, period, 0.45 * period)])

    spur_from = SETTLE_CYCLES
    lock_from = spur_from + SPUR_CYCLES
    step_at = lock_from + LOCK_CYCLES
    spur_edges = out[(out >= ref[spur_from] - T_REF / (2 * n)) & (out < ref[lock_from] + T_REF / (2 * n))]
    spur_edges = spur_edges[:SPUR_CYCLES * n + 1]
    if len(spur_edges) != SPUR_CYCLES * n + 1:
        raise BenchError(f"{len(spur_edges)} output edges in the spur window, {SPUR_CYCLES * n + 1} expected")
    locked = errors[lock_from:step_at]
    after = errors[step_at + 1:]
    current = -data["i(vdd)"]
    return {
        "lock_error_ps": measure.lock_error(errors[1:step_at], LOCK_CYCLES) * 1e12,
        "spur_dbc": measure.spur_dbc(spur_edges, n),
        "power_mw": measure.average_power(t, current, setup.vdd, ref[spur_from], ref[step_at]) * 1e3,
        "line_freq_mhz": (len(spur_edges) - 1) / (spur_edges[-1] - spur_edges[0]) / 1e6,
        "start_error_ps": errors[1] * 1e12,
        "spur_start_error_ps": errors[spur_from] * 1e12,
        "static_error_ps": float(np.mean(locked)) * 1e12,
        # The first pump-on error carries the wait of the aligned start, so the fit begins one cycle later.
        "beta_settle": measure.settling_beta(errors[2:SETTLE_CYCLES]),
        "beta_step": measure.settling_beta(after - np.mean(locked)),
        "step_errors_ps": (after - np.mean(locked)) * 1e12,
    }


def loop(setup, n=8, icp=15):
    band, vctrl, frequency, kvco = choose_start(setup, n, LEAD_START)
    print(f"start_band = {band}")
    print(f"start_vctrl_v = {vctrl:.4f}")
    print(f"start_freq_mhz = {frequency / 1e6:.2f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    data, inject_first = loop_run(setup, band, vctrl, icp, n)
    figures = loop_figures(setup, data, inject_first, n)
    errors = figures.pop("step_errors_ps")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print("step errors after the step cycle (ps): " + " ".join(f"{value:.1f}" for value in errors))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("stage", choices=["loop"])
    parser.add_argument("--corner", choices=sorted(CORNERS), help="design run outside signoff")
    parser.add_argument("--stand-in", action="append", default=[], choices=CELLS,
                        help="design run: use benches/behavioural/CELL.spice for this block")
    parser.add_argument("--folder", help="design run: where the decks and logs go")
    parser.add_argument("--icp", type=int, default=15)
    arguments = parser.parse_args()
    started = time.time()
    if arguments.corner:
        folder = Path(arguments.folder or tempfile.mkdtemp(prefix="safvane-"))
        setup = for_design(arguments.corner, set(arguments.stand_in), folder)
    else:
        if arguments.stand_in:
            raise BenchError("behavioural stand-ins are for design runs only")
        setup = from_signoff()
    try:
        loop(setup, icp=arguments.icp)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None
    print(f"wall_time_s = {time.time() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"mdll: {error}", file=sys.stderr)
        sys.exit(1)
