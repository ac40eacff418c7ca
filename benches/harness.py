"""Shared pieces of the Safvane command benches: set-up, decks, drivers and the core instance."""

import contextlib
import os
import re
import subprocess
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402

# The leaf blocks are listed once, in the sign-off configuration.
CELLS = tomllib.loads((ROOT / "signoff/safvane.toml").read_text())["library"]["cells"]
KIT_LIBRARY = "/sky130A/libs.tech/combined/sky130.lib.spice"
CORNERS = {"tt": ("tt", 1.8, 27, "nom"), "ss": ("ss", 1.71, 125, "high"), "ff": ("ff", 1.89, -40, "low")}

F_REF = 100e6
T_REF = 1 / F_REF

# Bias nets inside safvane_core that benches probe or hold, by role: the line's fixed PMOS and NMOS bias, its
# wells and its control. Benches name the role, so a rebuilt core changes this line alone.
CORE_NETS = {"vbp": "vbp", "vbn_fix": "vbn_fix", "vnw": "vnw", "vctrl": "vctrl"}


def core_net(role, instance="xcore"):
    if role not in CORE_NETS:
        raise BenchError(f"the core has no bias net for the role {role!r}")
    return f"{instance}.{CORE_NETS[role]}"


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


# signoff starts ngspice with these settings, and without them the fast corner's operating point
# fails to converge where signoff's converges.
SPICE_INIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

# Lines of an ngspice log that void a run
TROUBLE = re.compile(r"^\s*(Error|error:|Fatal)|Timestep too small|aborted|singular matrix")


def kit_section(process, passives):
    """The kit's section for a device corner, with its includes made absolute and the passive corner swapped in."""
    library = Path(os.environ["PDK_ROOT"] + KIT_LIBRARY)
    found = re.search(rf"^\.lib {process}\s*$(.*?)^\.endl", library.read_text(), re.S | re.M)
    if not found:
        raise BenchError(f"{library} has no section {process}")
    section = found[1]
    # The kit pairs its passive corners with typical devices only, so they are swapped in here.
    if passives != "nom":
        swaps = (("res_nom", f"res_{passives}"), ("cap_nom", f"cap_{passives}"),
                 ("res_typical__cap_typical", f"res_{passives}__cap_{passives}"))
        for old, new in swaps:
            if old not in section:
                raise BenchError(f"section {process} of {library} names no {old}")
            section = section.replace(old, new)
    return re.sub(r"(?m)^\.include (\S+)", lambda match: f".include {library.parent / match[1]}", section)


def for_design(corner, stand_ins, folder, extracted=()):
    """A run outside signoff: the kit section and our schematics, with behavioural stand-ins where asked,
    and the netlists that `signoff extract` wrote for the drawn cells in `extracted`."""
    process, vdd, temp, passives = CORNERS[corner]
    header = f"{kit_section(process, passives)}\n.temp {temp}\n.param vdd={vdd}\n"
    blocks = []
    for cell in CELLS:
        source = ROOT / ("benches/behavioural" if cell in stand_ins else "spice") / f"{cell}.spice"
        if cell in extracted:
            source = ROOT / "build/extracted" / f"{cell}.spice"
            if not source.exists():
                raise BenchError(f"{source} is missing: run `signoff extract signoff/line.toml {cell}` first")
        blocks.append(source.read_text())
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICE_INIT)
    return Setup(header, "\n".join(blocks), folder, vdd, corner)


def at_conditions(setup, temp=None, vdd=None):
    """The same corner at another temperature or supply, for benches that reach the range's ends themselves."""
    header = setup.header
    if temp is not None:
        header, count = re.subn(r"(?mi)^\.temp\s+\S+", f".temp {temp}", header)
        if count != 1:
            raise BenchError(f"header has {count} .temp lines, expected 1")
    if vdd is not None:
        header, count = re.subn(r"(?mi)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd}", header)
        if count != 1:
            raise BenchError(f"header has {count} vdd parameters, expected 1")
    return Setup(header, setup.netlist, setup.folder, setup.vdd if vdd is None else vdd, setup.corner)


def checkout_commit(untracked="no", exclude=()):
    """Short hash of the checkout's HEAD, with -dirty where tracked files (and untracked ones, as git's
    --untracked-files says) differ from it; paths in exclude do not count."""
    def git(*words):
        done = subprocess.run(["git", "-C", str(ROOT), *words], capture_output=True, text=True)
        if done.returncode != 0:
            raise BenchError(f"git {' '.join(words)} failed: {done.stderr.strip()}")
        return done.stdout.strip()

    spec = ["--", ".", *(f":!{path}" for path in exclude)] if exclude else []
    dirty = git("status", "--porcelain", f"--untracked-files={untracked}", *spec)
    return git("rev-parse", "--short", "HEAD") + ("-dirty" if dirty else "")


def sampled(setup, sample):
    """The corner as signoff runs its mismatch sample of this number: the kit's mismatch switch on and
    the seed set to the number."""
    if not isinstance(sample, int) or sample < 1:
        raise BenchError(f"mismatch sample {sample!r}: samples count from 1")
    header, count = re.subn(r"(?mi)^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", ".param MC_MM_SWITCH=1", setup.header)
    if count != 1:
        raise BenchError(f"header has {count} lines .param MC_MM_SWITCH=0, expected 1")
    if re.search(r"(?mi)^\.options?\b.*\bseed\s*=", header):
        raise BenchError("header already sets a seed")
    return Setup(header + f".option seed={sample}\n", setup.netlist, setup.folder, setup.vdd, setup.corner)


# Design runs can cap the ngspice runs that a bench's threads start at once.
spice_slots = None


def limit_spice_runs(count):
    global spice_slots
    if count < 1:
        raise BenchError(f"at most {count} ngspice runs at once: need 1 or more")
    spice_slots = threading.BoundedSemaphore(count)


def run_deck(setup, name, body, minutes):
    """Run one ngspice deck in the bench folder, and fail on any error it reports."""
    deck = setup.folder / f"{name}.sp"
    (setup.folder / f"{name}.cells.spice").write_text(setup.netlist)
    (setup.folder / f"{name}.header.spice").write_text(setup.header)
    deck.write_text(f"* Safvane {name} run\n.include {name}.header.spice\n.include {name}.cells.spice\n"
                    f".include {ROOT}/spice/safvane_core.spice\n{body}\n.end\n")
    try:
        with spice_slots or contextlib.nullcontext():
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=setup.folder, capture_output=True, text=True,
                                  timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {minutes} minutes") from None
    log = done.stdout + done.stderr
    (setup.folder / f"{name}.log").write_text(log)
    trouble = [line for line in log.splitlines() if TROUBLE.search(line)]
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


def core_instance(core="safvane_core"):
    return ("xcore vdd 0 refclk clkout pd inj_en n6 bypass pd_en icp4 icp3 icp2 icp1 icp0\n"
            "+ vpre4 vpre3 vpre2 vpre1 vpre0 vpre_en band3 band2 band1 band0 cnt_en cnt_clr\n"
            f"+ cnt8 cnt7 cnt6 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 lead lag {core}\n"
            "xcload clkout 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10\n"
            "vdd vdd 0 {vdd}\nvbench vbench 0 {vdd}\n")


def core_subckt():
    """The text of the safvane_core subcircuit, from .subckt to .ends, for benches that derive a fixture."""
    body = re.search(r"(?ms)^\.subckt safvane_core\b.*?^\.ends safvane_core\b",
                     (ROOT / "spice/safvane_core.spice").read_text())
    if not body:
        raise BenchError("spice/safvane_core.spice holds no safvane_core subcircuit")
    return body[0]


# The closed-loop fixture

# The FB counter's devices that FB sees: its input buffer. The rest of the counter is gated off by
# CNT_EN in every closed-loop run, so it moves nothing and is left out of the loop fixture.
COUNTER_INPUT = ("xp_fbb", "xn_fbb", "xp_fbd", "xn_fbd")
LOOP_CORE = "safvane_core_loop"


def loop_core(setup):
    """safvane_core with line_counter cut to its FB input buffer, taken from the netlist being judged.

    A closed-loop run holds CNT_EN low, so the counter's flops, gated clock and outputs stay still; only
    its FB buffer switches, and that stays. The cut takes a quarter of the core's devices out of a run
    that is otherwise too long for CI.
    """
    counter = re.search(r"(?ims)^\.subckt\s+line_counter\b.*?^\.ends\b", setup.netlist)
    if not counter:
        raise BenchError("the netlist holds no line_counter subcircuit")
    devices = [line for line in counter[0].splitlines() if line.split()[:1] and line.split()[0].lower() in COUNTER_INPUT]
    if sorted(line.split()[0].lower() for line in devices) != sorted(COUNTER_INPUT):
        raise BenchError(f"line_counter: expected the input buffer {', '.join(COUNTER_INPUT)}, found "
                         f"{[line.split()[0] for line in devices]}")
    text, count = re.subn(r"(?mi)^xcount\s+VDD\s+VSS\s+FB\b.*\bline_counter\s*$", "xcount VDD VSS FB line_counter_input",
                          core_subckt())
    if count != 1:
        raise BenchError(f"safvane_core: {count} line_counter instances with ports VDD VSS FB first, expected 1")
    text = text.replace(".subckt safvane_core", f".subckt {LOOP_CORE}", 1).replace(".ends safvane_core", f".ends {LOOP_CORE}")
    return ".subckt line_counter_input VDD VSS FB\n" + "\n".join(devices) + "\n.ends line_counter_input\n" + text + "\n"


# Time steps a line period in the closed-loop runs and in the tuning they start from
LOOP_POINTS = 50


def closed_loop(setup, name, band, vctrl, icp, n, edges, stop, inject_first, vectors, minutes, supply=None):
    """The loop fixture closed: INJ_EN half a reference period before the first injection, the pump on
    half a period after it, VCTRL preset on the loop capacitor. Returns the data written.

    supply, where given, is the source line for VDD in place of the steady one.
    """
    step = T_REF / n / LOOP_POINTS
    inj_on = inject_first - T_REF / 2
    pd_on = inject_first + T_REF / 2
    body = (drivers() + loop_core(setup) + core_instance(LOOP_CORE) + reference_source(edges) +
            levels(band, icp, 16, "x", "x", n6=int(n == 6)) +
            f"vinjsrc injsrc 0 pwl(0 {{vdd}} {inj_on:.6e} {{vdd}} {inj_on + 50e-12:.6e} 0)\n"
            "xinjdrv injsrc inj_en vbench 0 bench_level\n"
            f"vpdsrc pdsrc 0 pwl(0 {{vdd}} {pd_on:.6e} {{vdd}} {pd_on + 50e-12:.6e} 0)\n"
            "xpddrv pdsrc pd_en vbench 0 bench_level\n"
            f".ic v(xcore.vctrl)={vctrl} v(xcore.a)=0\n" +
            saved_transient(name, vectors, step, stop))
    if supply:
        body = body.replace("vdd vdd 0 {vdd}\n", supply.rstrip("\n") + "\n", 1)
    run_deck(setup, name, body, minutes)
    return measure.read_wrdata(setup.folder / f"{name}.txt")


def injection_windows(setup, data, inject_first, cycles, n):
    """REF rises from the first injection on, FB rises, A falls, and the FB rises in each reference period.

    A period runs from half a line period after one reference edge to half a period after the next, so the
    line's edge at injection falls in the period it ends, lead or lag.
    """
    t, half = data["time"], setup.vdd / 2
    ref = measure.crossings(t, data["v(refclk)"], half, "rise")
    ref = ref[ref > inject_first - T_REF / 4]
    if len(ref) != cycles + 1:
        raise BenchError(f"{len(ref)} reference edges from the first injection on, {cycles + 1} expected")
    fb = measure.crossings(t, data["v(xcore.fb)"], half, "rise")
    a = measure.crossings(t, data["v(xcore.a)"], half, "fall")
    period = T_REF / n
    counts = np.array([np.count_nonzero((fb > ref[k] + period / 2) & (fb <= ref[k + 1] + period / 2))
                       for k in range(cycles)])
    return ref, fb, a, counts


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


def saved_transient(name, vectors, step, stop):
    """The deck's closing lines: the vectors saved, one transient on one thread, written to NAME.txt."""
    return (f".save {vectors}\n"
            ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            f"tran {step:.4e} {stop:.6e} 0 {step:.4e}\n"
            f"wrdata {name}.txt {vectors}\n.endc\n")


def drivers():
    return f".include {ROOT}/benches/common/drivers.spice\n"


# Free-running line frequency

TUNE_STOP = 25e-9
TUNE_FROM = 8e-9
# The loop's tuning: the loop fixture at the loop's time step, over a shorter window
LOOP_TUNE_STOP = 18e-9
LOOP_TUNE_FROM = 6e-9


tuned = {}


def line_frequency(setup, band, vctrl, n=None):
    """Free-running frequency of the line in the core, injection and pump off, VCTRL held by the filter cap.

    With n, the loop fixture at the closed-loop run's time step for that N, so a loop starts from the
    tuning of the circuit and step it runs on. A slow band that gives fewer than five edges in the
    window runs once more, three times as long.
    """
    name = f"tune_b{band}_v{int(round(vctrl * 1000))}" + (f"_loop{n}" if n else "")
    if name in tuned:
        return tuned[name]
    if n:
        core, step, stop, start = (loop_core(setup) + core_instance(LOOP_CORE), T_REF / n / LOOP_POINTS,
                                   LOOP_TUNE_STOP, LOOP_TUNE_FROM)
    else:
        core, step, stop, start = core_instance(), 8e-12, TUNE_STOP, TUNE_FROM
    for run, length in ((name, stop), (name + "_long", start + 3 * (stop - start))):
        body = (drivers() + core + levels(band, 15, 16, 0, 0) +
                "vrefsrc refsrc 0 0\nxrefdrv refsrc refclk vbench 0 bench_clock_driver\n"
                f".ic v(xcore.vctrl)={vctrl} v(xcore.a)=0\n"
                ".save v(xcore.fb)\n"
                ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
                f"tran {step:.4e} {length:.4e} 0 {step:.4e}\nwrdata {run}.txt v(xcore.fb)\n.endc\n")
        run_deck(setup, run, body, 20 if run == name else 45)
        data = measure.read_wrdata(setup.folder / f"{run}.txt")
        edges = measure.crossings(data["time"], data["v(xcore.fb)"], setup.vdd / 2, "rise")
        edges = edges[edges > start]
        if len(edges) >= 5:
            break
    else:
        raise BenchError(f"{name}: the line gave {len(edges)} edges from {start * 1e9:g} to "
                         f"{length * 1e9:g} ns; it does not run")
    tuned[name] = (len(edges) - 1) / (edges[-1] - edges[0])
    return tuned[name]


def search_band(at_middle, target, probes=3):
    """The band whose line at mid control is nearest the target: first the fastest band that is not
    faster than the target (band 0 the slowest), by rounds of `probes` runs side by side, then it or the
    band above it. at_middle(band) gives the frequency."""
    seen = {}

    def measure_all(bands):
        bands = [band for band in bands if band not in seen]
        with ThreadPoolExecutor(max(1, min(probes, len(bands)))) as pool:
            seen.update(zip(bands, pool.map(at_middle, bands)))

    low, high = 0, 16
    while high - low > 1:
        width = high - low
        points = sorted({low + max(1, k * width // (probes + 1)) for k in range(1, probes + 1)} - {low, high})
        measure_all(points)
        for band in points:
            if seen[band] <= target:
                low = max(low, band)
            else:
                high = min(high, band)
    candidates = [low, low + 1] if low < 15 else [low]
    measure_all(candidates)
    return min(candidates, key=lambda candidate: abs(seen[candidate] - target))


def choose_start(setup, n, lead, controls=(0.75, 0.9, 1.05), loop=False, workers=3, band_step=0):
    """Band and VCTRL from which the first injection finds the line leading by about `lead`.

    loop=True measures on the loop fixture at the loop's time step. At most `workers` runs go side by
    side. band_step moves the start that many bands from the one nearest the target at mid control
    (negative is slower). Returns the band, VCTRL, the frequency and KVCO there, and the quadratic fitted
    through the controls.
    """
    target = n / (T_REF - lead)
    tune = lambda band, vctrl: line_frequency(setup, band, vctrl, n if loop else None)
    band = search_band(lambda band: tune(band, 0.9), target, probes=workers) + band_step
    if not 0 <= band <= 15:
        raise BenchError(f"band {band - band_step} moved by {band_step} leaves the band code")

    # VCTRL from a quadratic through three points of the band
    with ThreadPoolExecutor(min(workers, len(controls))) as pool:
        frequencies = list(pool.map(lambda vctrl: tune(band, vctrl), controls))
    fit = np.polyfit(controls, frequencies, 2)
    candidates = [root.real for root in np.roots(fit - [0, 0, target]) if abs(root.imag) < 1e-9]
    vctrl = float(np.clip(min(candidates, key=lambda root: abs(root - 0.9)) if candidates else 0.9, 0.45, 1.35))
    kvco = float(np.polyval(np.polyder(fit), vctrl))
    return band, vctrl, float(np.polyval(fit, vctrl)), kvco, fit
