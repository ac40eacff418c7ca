"""Bench model: the blocks measured at one corner, the discrete-time model fitted to them and run."""

import importlib
import math
import re
import sys
from dataclasses import replace
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from harness import CORE_NETS, ROOT, T_REF, BenchError, core_instance, core_net, drivers, run_deck
from model import loop, measure, noise

FREE_STOP = 18e-9
FREE_FROM = 11e-9
FREE_EDGES = 5
HOLD_OHMS = 100
PUMP_VCTRL = 0.9
C_PROBE = 1e6
R_PROBE = 1e4


def bits(name, value, width):
    return {f"{name}{i}": value >> i & 1 for i in range(width)}


def static_sources(values, prefix=""):
    return "".join(f"v_{name.lower()} {prefix}{name.lower()} 0 {{{'vdd' if value else '0'}}}\n"
                   for name, value in values.items())


def echoed(log, name):
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise BenchError(f"{name}: printed {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"{name}: {found[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{name}: {value}")
    return value


# Free-running line

# The blocks that FB clocks are left out of the tuning runs, to keep them short, and stand as their input loads.
# Their outputs are held at the free-running levels.
CLOCKED_BLOCKS = {"select_counter": 6e-15, "pfd": 3e-15, "line_counter": 2e-15, "out_buffer": 3e-15}
HELD_LOW = ("SEL", "UP", "DN")
HELD_HIGH = ("SELB", "UPB", "DNB")
UNDRIVEN = ("clkout", "lead", "lag", *(f"cnt{i}" for i in range(9)))


def free_line_core():
    """safvane_core without the FB-clocked blocks, under the name model_free_line."""
    text = (ROOT / "spice/safvane_core.spice").read_text()
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    kept, dropped = [], []
    for line in lines:
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1] in CLOCKED_BLOCKS:
            dropped.append(words[-1])
            continue
        if words and words[0].lower() == ".subckt":
            line = line.replace("safvane_core", "model_free_line", 1)
        if words and words[0].lower() == ".ends":
            break
        kept.append(line)
    if sorted(dropped) != sorted(CLOCKED_BLOCKS):
        raise BenchError(f"safvane_core: expected one instance each of {sorted(CLOCKED_BLOCKS)}, found {dropped}")
    kept.append(f"cl_fb FB VSS {sum(CLOCKED_BLOCKS.values()) * 1e15:g}f")
    kept.append("cl_a A VSS 2f")
    kept += [f"xhold_{node.lower()} VDD {node} VDD VSS bench_level" for node in HELD_LOW]
    kept += [f"xhold_{node.lower()} VSS {node} VDD VSS bench_level" for node in HELD_HIGH]
    kept.append(".ends model_free_line")
    return "\n".join(kept) + "\n"


def free_line_instance():
    # Outputs of the left-out blocks would float and leave the operating point singular.
    return (core_instance().replace("safvane_core", "model_free_line").replace("xcore", "xline_core") +
            "".join(f"r_float_{node} {node} 0 1meg\n" for node in UNDRIVEN))


def free_line_controls(band):
    controls = {"PD": 0, "INJ_EN": 0, "PD_EN": 0, "N6": 0, "BYPASS": 0, "VPRE_EN": 0, "CNT_EN": 0, "CNT_CLR": 1}
    return controls | bits("ICP", 0, 5) | bits("VPRE", 16, 5) | bits("BAND", band, 4)


free = {}


def free_frequency(setup, band, vctrl):
    """Free-running line frequency at a band and a VCTRL held through 100 ohm, after the bias has settled.

    A slow band that leaves fewer than FREE_EDGES edges in the window is run again for long enough.
    """
    key = (setup.folder, band, round(vctrl, 4))
    if key in free:
        return free[key]
    name = f"free_b{band}_v{round(vctrl * 1e4)}"
    stop = FREE_STOP
    for attempt in range(2):
        body = (drivers() + free_line_core() + free_line_instance() + static_sources(free_line_controls(band)) +
                f"vhold vhold 0 {vctrl:.5f}\nr_hold vhold xline_core.vctrl {HOLD_OHMS}\n"
                "vrefsrc refsrc 0 0\nxrefdrv refsrc refclk vbench 0 bench_clock_driver\n"
                ".ic v(xline_core.a)=0\n.save v(xline_core.fb)\n"
                ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption method=trap\n"
                f"tran 20p {stop:.4e} 0 20p\nwrdata {name}.txt v(xline_core.fb)\n.endc\n")
        run_deck(setup, name, body, 10)
        data = measure.read_wrdata(setup.folder / f"{name}.txt")
        edges = measure.crossings(data["time"], data["v(xline_core.fb)"], setup.vdd / 2, "rise")
        counted = edges[edges >= FREE_FROM]
        if len(counted) >= FREE_EDGES:
            break
        if len(edges) < 3:
            raise BenchError(f"{name}: {len(edges)} FB edges in {stop * 1e9:g} ns; the line does not run")
        stop = FREE_FROM + (FREE_EDGES + 1) * (edges[-1] - edges[0]) / (len(edges) - 1)
    else:
        raise BenchError(f"{name}: {len(counted)} FB edges after {FREE_FROM * 1e9:g} ns")
    free[key] = (len(counted) - 1) / (counted[-1] - counted[0])
    return free[key]


def count(frequency, cycles):
    """The likelier count of a window that starts at a random phase of the line."""
    # The count is floor or floor + 1. A plain floor kept the farther band at ss and N=6, where bands 12 and 13
    # run at 46.9 and 50.9 counts against 48.
    return round(frequency * cycles * T_REF)


def free_frequencies(setup, points):
    """Several (band, vctrl) points, two runs at a time, each distinct point once."""
    distinct = sorted(set(points))
    with ThreadPoolExecutor(2) as pool:
        list(pool.map(lambda point: free_frequency(setup, *point), distinct))
    return [free_frequency(setup, *point) for point in points]


def search_both(setup, presets):
    """The logic's band search at the mid preset for N=8 and N=6 side by side (loop.BandSearch, nearest 8*N).
    Then the chosen bands at the searched preset and 4 codes either side.

    The searched preset is found from measured points, 4 codes apart until they bracket the target, and then
    the searched preset and its trim codes are measured too. Returns {N: (band, visited bands, measured codes)}.
    """
    searches = {8: loop.BandSearch(8), 6: loop.BandSearch(6)}
    visited = {8: {}, 6: {}}
    while any(search.trial is not None for search in searches.values()):
        trials = {n: search.trial for n, search in searches.items() if search.trial is not None}
        found = free_frequencies(setup, [(trials[n], presets[16]) for n in trials])
        for n, frequency in zip(trials, found):
            visited[n][trials[n]] = frequency
            searches[n].take(count(frequency, loop.BAND_WINDOW))
    bands = {n: search.band for n, search in searches.items()}
    measured = {n: {16: free_frequency(setup, bands[n], presets[16])} for n in bands}
    for n in bands:
        visited[n][bands[n]] = measured[n][16]

    # a code can move by one as points are added, which asks for its trim codes once more
    for _ in range(6):
        wanted = [(n, code) for n in bands
                  for code in sorted(loop.preset_search_points(measured[n], n, 1 / T_REF)[1])]
        if not wanted:
            break
        frequencies = free_frequencies(setup, [(bands[n], presets[code]) for n, code in wanted])
        for (n, code), frequency in zip(wanted, frequencies):
            measured[n][code] = frequency
    else:
        raise BenchError(f"preset search on the measured points did not settle: {measured}")
    return {n: (bands[n], visited[n], measured[n]) for n in bands}


def tuning_table(setup, found, presets):
    """Tuning table of every band for the model.

    The chosen bands keep every code measured by the search, the searched preset and its trim codes among
    them, and are extended to the compliance along their end chords. Other visited bands are measured at preset
    16 and take the shape of the nearest chosen band. The rest lie on the geometric mean of their measured
    neighbours, so the band search sees the same order.
    """
    middle = {}
    chosen = {}
    for band, visited, measured in found.values():
        middle.update(visited)
        chosen.setdefault(band, {}).update(measured)
    shapes = {}
    for band, measured in chosen.items():
        codes = sorted(measured)
        if len(codes) < 2:
            raise BenchError(f"band {band}: measured at {len(codes)} preset code, two or more needed")
        volts = [presets[code] for code in codes]
        hertz = [measured[code] for code in codes]
        low = hertz[0] - (hertz[1] - hertz[0]) / (volts[1] - volts[0]) * (volts[0] - loop.VCTRL_MIN)
        high = hertz[-1] + (hertz[-1] - hertz[-2]) / (volts[-1] - volts[-2]) * (loop.VCTRL_MAX - volts[-1])
        shapes[band] = ((loop.VCTRL_MIN, *volts, loop.VCTRL_MAX), (low, *hertz, high))
    measured = sorted(middle)
    log_middle = np.interp(range(16), measured, [math.log(middle[b]) for b in measured])
    # beyond the measured bands, keep the mean step between them
    if len(measured) > 1:
        step = (math.log(middle[measured[-1]]) - math.log(middle[measured[0]])) / (measured[-1] - measured[0])
        for b in range(16):
            if b < measured[0]:
                log_middle[b] = math.log(middle[measured[0]]) - step * (measured[0] - b)
            elif b > measured[-1]:
                log_middle[b] = math.log(middle[measured[-1]]) + step * (b - measured[-1])
    tuning = {}
    for b in range(16):
        if b in shapes:
            tuning[b] = shapes[b]
            continue
        shape_band = min(shapes, key=lambda chosen: abs(chosen - b))
        volts, hertz = shapes[shape_band]
        scale = math.exp(log_middle[b]) / np.interp(presets[16], volts, hertz)
        tuning[b] = (volts, tuple(f * scale for f in hertz))
    return tuning


# Jitter estimate

KICK_CHARGE = 0.5e-15
KICK_WIDTH = 10e-12
KICK_PHASES = 8
KICK_SPACING = 4
KICK_NODES = {"a": "xline_core.a", "mid": "xline_core.xline.mid", "fb": "xline_core.fb"}
SENSE_OHMS = 1.0
NOISE_GROUPS = {"xline": "line", "xbias": "bias", "xservo": "bias", "xlinebias": "bias", "xpump": "vctrl",
                "xfilter": "vctrl", "xrefbuf": "buffers",
                **{f"xhold_{node.lower()}": "bench" for node in HELD_LOW + HELD_HIGH}}
# The pump's on-time in lock is taken as the upper end of the PFD's reset delay.
RESET_PULSE = 200e-12
BIAS_ROLES = ("vbn_fix", "vbp", "vnw")
# VBP and VNW are stepped and read against VDD, as the PMOS source-gate voltage and the wells' drop
AGAINST_VDD = {"vbn_fix": False, "vbp": True, "vnw": True}
BIAS_STEP = 5e-3
STEP_FROM = 8e-9
STEP_WINDOW = 6
STEP_SETTLE = 1.5
BIAS_NOISE_POINTS = 5


def kick_run(setup, band, vctrl):
    """The free line with small charge kicks into its three nodes at phases spread over the period."""
    period = 1 / free_frequency(setup, band, vctrl)
    kicks = []
    for index in range(KICK_PHASES * len(KICK_NODES)):
        node = list(KICK_NODES)[index % len(KICK_NODES)]
        phase = (index // len(KICK_NODES) + 0.5) / KICK_PHASES
        kicks.append((node, FREE_FROM + (2 + KICK_SPACING * index + phase) * period))
    stop = kicks[-1][1] + (KICK_SPACING + 1) * period
    peak = KICK_CHARGE / KICK_WIDTH
    sources = ""
    for node, path in KICK_NODES.items():
        points = ["0 0"]
        for kicked, time in kicks:
            if kicked == node:
                points += [f"{time:.6e} 0", f"{time + KICK_WIDTH:.6e} {peak:.4e}", f"{time + 2 * KICK_WIDTH:.6e} 0"]
        sources += f"ikick_{node} 0 {path} pwl({' '.join(points)})\n"
    body = (drivers() + free_line_core() + free_line_instance() + static_sources(free_line_controls(band)) +
            f"vhold vhold 0 {vctrl:.5f}\nr_hold vhold xline_core.vctrl {HOLD_OHMS}\n" + sources +
            "vrefsrc refsrc 0 0\nxrefdrv refsrc refclk vbench 0 bench_clock_driver\n"
            ".ic v(xline_core.a)=0\n.save v(xline_core.fb)\n"
            ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption method=trap\n"
            f"tran 10p {stop:.4e} 0 10p\nwrdata model_kicks.txt v(xline_core.fb)\n.endc\n")
    run_deck(setup, "model_kicks", body, 30)
    data = measure.read_wrdata(setup.folder / "model_kicks.txt")
    edges = measure.crossings(data["time"], data["v(xline_core.fb)"], setup.vdd / 2, "rise")
    result = {}
    for node in KICK_NODES:
        times = [time for kicked, time in kicks if kicked == node]
        shifts, phases = noise.kick_shifts(edges, times)
        if np.max(np.abs(shifts)) < 0.05e-12:
            raise BenchError(f"kicks into {KICK_NODES[node]} moved no edge; the node may not exist")
        result[node] = noise.sensitivity(phases, shifts / KICK_CHARGE, period)
    return period, result


def bias_path(role):
    return core_net(role, "xline_core")


def bias_voltage(role, output=False):
    """The node's voltage as it is stepped and read, against ground or below VDD, as an expression or as the
    output of .noise."""
    if not AGAINST_VDD[role]:
        return f"v({bias_path(role)})"
    return f"v(vdd,{bias_path(role)})" if output else f"v(vdd)-v({bias_path(role)})"


def bias_step_run(setup, band, vctrl):
    """The free line's period change per volt of each bias node, from steps of BIAS_STEP on one node at a time.

    Every bias node is held at its operating voltage through 1 ohm, over what drives it, so a step on one
    leaves the others where they were. Returns the sensitivities in s/V, the held voltages and the drift of
    the held period over the run.
    """
    period = 1 / free_frequency(setup, band, vctrl)
    width = STEP_WINDOW * period
    order = [None]
    for role in BIAS_ROLES:
        order += [role, None]
    schedule = [(role, STEP_FROM + index * width, STEP_FROM + (index + 1) * width) for index, role in enumerate(order)]
    stop = schedule[-1][2] + 20e-12
    sources = ""
    for role in BIAS_ROLES:
        start, end = next((start, end) for stepped, start, end in schedule if stepped == role)
        ramp = f"pwl(0 0 {start:.6e} 0 {start + 20e-12:.6e} {BIAS_STEP} {end:.6e} {BIAS_STEP} {end + 20e-12:.6e} 0)"
        if AGAINST_VDD[role]:
            sources += f"vset_{role} vdd set_{role} dc 0\nvstep_{role} set_{role} step_{role} {ramp}\n"
        else:
            sources += f"vset_{role} set_{role} 0 dc 0\nvstep_{role} step_{role} set_{role} {ramp}\n"
        # The holds stay open for the first operating point, which reads the voltages to hold.
        sources += f"rhold_{role} step_{role} {bias_path(role)} 1e12\n"
    body = (drivers() + free_line_core() + free_line_instance() + static_sources(free_line_controls(band)) +
            f"vhold vhold 0 {vctrl:.5f}\nr_hold vhold xline_core.vctrl {HOLD_OHMS}\n" + sources +
            "vrefsrc refsrc 0 0\nxrefdrv refsrc refclk vbench 0 bench_clock_driver\n"
            ".ic v(xline_core.a)=0\n.save v(xline_core.fb) v(vdd) " +
            " ".join(f"v({bias_path(role)})" for role in BIAS_ROLES) + "\n")
    script = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option method=trap", "op"]
    for role in BIAS_ROLES:
        script += [f"let held = {bias_voltage(role)}", f"echo \"held_{role} = $&held\"",
                   f"alter vset_{role} dc = $&held", f"alter rhold_{role} = 1"]
    script += [f"tran 20p {stop:.4e} 0 20p", "wrdata model_bias_steps.txt v(xline_core.fb)"]
    body += ".control\n" + "\n".join(script) + "\n.endc\n"
    log = run_deck(setup, "model_bias_steps", body, 15)
    held = {role: echoed(log, f"held_{role}") for role in BIAS_ROLES}
    data = measure.read_wrdata(setup.folder / "model_bias_steps.txt")
    edges = measure.crossings(data["time"], data["v(xline_core.fb)"], setup.vdd / 2, "rise")
    try:
        found, drift = noise.step_sensitivities(edges, schedule, BIAS_STEP, STEP_SETTLE)
    except noise.NoiseError as error:
        raise BenchError(f"model_bias_steps: {error}") from None
    for role, value in found.items():
        if abs(value * BIAS_STEP) < 0.02e-12:
            raise BenchError(f"model_bias_steps: a {BIAS_STEP * 1e3:g} mV step on {bias_path(role)} moved the "
                             "period by less than 0.02 ps; the net may not reach the line")
    return found, held, drift


def period_chain(sensitivities):
    """Bench sources whose output, in volts, is the line's period change in ps from the three bias nodes
    together, so that one .noise keeps the sign of every device's share at each node."""
    lines, below = [], "0"
    for index, role in enumerate(BIAS_ROLES):
        above = f"period_{index}"
        gain = sensitivities[role] * 1e12
        control = f"vdd {bias_path(role)}" if AGAINST_VDD[role] else f"{bias_path(role)} 0"
        lines.append(f"e_period_{role} {above} {below} {control} {gain:.6e}\n")
        below = above
    return "".join(lines), f"v({below})"


def noise_run(setup, band, vctrl, sensitivities):
    """Device noise at the line's metastable point and at VCTRL, from .noise with every noise part listed.

    Each line node is held at its own operating voltage through a noiseless 1 ohm resistor, so the density
    read there is the node's short-circuit noise current. VCTRL is held the same way, once with the pump off
    and once with UP and DN both on, as during the PFD's reset pulse. The bias nodes are left to their own
    blocks and read as voltages, each alone and weighted by the line's sensitivity to it.
    """
    vdd = setup.vdd
    senses = "".join(f"vsense_{node} sense_{node} 0 dc 0 ac 0\nrsense_{node} sense_{node} {path} 1e12 noisy=0\n"
                     for node, path in KICK_NODES.items())
    body = (drivers() + free_line_core() + free_line_instance().replace(" 1meg\n", " 1meg noisy=0\n") +
            static_sources(free_line_controls(band)) +
            f"vhold vhold 0 dc {vctrl:.5f} ac 0\nr_hold vhold xline_core.vctrl {SENSE_OHMS} noisy=0\n" + senses +
            "v_up xline_core.up 0 0\nv_upb xline_core.upb 0 {vdd}\nv_dn xline_core.dn 0 0\n"
            "v_dnb xline_core.dnb 0 {vdd}\n"
            "vrefsrc refsrc 0 0\nxrefdrv refsrc refclk vbench 0 bench_clock_driver\n")
    script = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op"]
    for node, path in KICK_NODES.items():
        script += [f"let held = v({path})", f"echo \"held_{node} = $&held\"", f"alter vsense_{node} dc = $&held",
                   f"alter rsense_{node} = {SENSE_OHMS}"]
    script += ["op"]
    for node, path in KICK_NODES.items():
        script += [f"noise v({path}) vsense_{node} dec 1 1k 1g 1", "setplot previous",
                   f"wrdata model_noise_{node}.txt all"]

    # bias nodes alone, then the period change they make together
    chain, period_output = period_chain(sensitivities)
    body += chain
    for name, output in (*((role, bias_voltage(role, output=True)) for role in BIAS_ROLES),
                         ("period", period_output)):
        script += [f"noise {output} vhold dec {BIAS_NOISE_POINTS} 1k 1g 1", "setplot previous",
                   f"wrdata model_noise_{name}.txt all"]
    script += ["noise v(xline_core.vctrl) vhold dec 1 1k 1g 1", "setplot previous", "wrdata model_noise_off.txt all",
               f"alter v_up = {vdd}", "alter v_upb = 0", f"alter v_dn = {vdd}", "alter v_dnb = 0", "op",
               "noise v(xline_core.vctrl) vhold dec 1 1k 1g 1", "setplot previous", "wrdata model_noise_on.txt all"]
    body += ".control\n" + "\n".join(script) + "\n.endc\n"
    log = run_deck(setup, "model_noise", body, 15)
    held = {node: echoed(log, f"held_{node}") for node in KICK_NODES}
    if any(not 0.1 * vdd < value < 0.9 * vdd for value in held.values()):
        raise BenchError(f"the line's operating point is not metastable: {held}")
    tables = {name: noise.read_noise_table(setup.folder / f"model_noise_{name}.txt")
              for name in (*KICK_NODES, "off", "on", *BIAS_ROLES, "period")}
    return tables


def transitions(setup, cells):
    """Inverting stages in the given blocks, counted by their PMOS."""
    count_found = 0
    for cell in cells:
        match = re.search(rf"(?ims)^\.subckt\s+{cell}\b(.*?)^\.ends", setup.netlist)
        if not match:
            raise BenchError(f"netlist holds no subcircuit {cell}")
        count_found += len(re.findall(r"(?im)^x\S*\s.*pfet", match[1]))
    return count_found


def jitter_sources(setup, band, vctrl, kvco, c_loop):
    with ThreadPoolExecutor(2) as pool:
        kicks = pool.submit(kick_run, setup, band, vctrl)
        sensitivities, held, drift = bias_step_run(setup, band, vctrl)
        tables = noise_run(setup, band, vctrl, sensitivities)
        period, isf = kicks.result()

    def currents(name):
        frequency, groups = noise.group_densities(tables[name], NOISE_GROUPS, "xline_core")
        zero = np.zeros_like(frequency)
        return frequency, lambda group, kind: groups.get((group, kind), zero) / SENSE_OHMS ** 2

    # Line and bias at the three nodes. The line's thermal density is flat only at the top frequency, which
    # sets the white jitter of a transition; what it has above that further down acts as slow noise, like
    # flicker. Both halves of a stage conduct at the metastable point and a transition has one, so the white
    # part is halved. Bias noise reaches every stage through the same VBP, VBN and VNW, so it adds coherently.
    white, slow, flicker, bias = 0.0, 0.0, 0.0, 0.0
    for node in KICK_NODES:
        frequency, current = currents(node)
        thermal = current("line", "thermal")
        white += isf[node].square * thermal[-1] / 2 / 2
        slow = slow + isf[node].slow ** 2 * (thermal - thermal[-1]).clip(min=0)
        flicker = flicker + isf[node].slow ** 2 * current("line", "flicker")
        bias = bias + isf[node].slow * np.sqrt(current("bias", "thermal") + current("bias", "flicker"))

    # VCTRL with the pump off takes the pump's and the preset switch's noise through their capacitance, which
    # the loop capacitor turns into a voltage. With UP and DN on, the pump adds white current for the reset
    # pulse of every reference cycle.
    gain = kvco * period ** 2
    frequency, off = currents("off")
    coupled = (off("vctrl", "thermal") + off("vctrl", "flicker")) / (2 * np.pi * frequency * c_loop) ** 2
    _, on = currents("on")
    pump_white = max(float(on("vctrl", "thermal")[0] - off("vctrl", "thermal")[0]), 0.0)
    step = gain * math.sqrt(pump_white / 2 * RESET_PULSE) / c_loop

    # reference path and output buffer, each inverter taken as noisy as one transition of the line
    per_transition = math.sqrt(white / (2 * len(KICK_NODES)))
    stages = transitions(setup, ("ref_buffer", "out_buffer")) + 1
    sources = {
        "line_thermal": noise.Sources(line_white=math.sqrt(white),
                                      period_psd=noise.log_interpolated(frequency, slow)),
        "line_flicker": noise.Sources(period_psd=noise.log_interpolated(frequency, flicker)),
        "vctrl": noise.Sources(period_psd=noise.log_interpolated(frequency, gain ** 2 * coupled),
                               vctrl_period=step),
        "bias": noise.Sources(period_psd=noise.log_interpolated(frequency, bias ** 2)),
        "buffers": noise.Sources(edge_white=per_transition * math.sqrt(stages)),
    }

    # Bias nodes, each as its own voltage density through the line's sensitivity to it, and together from
    # the weighted .noise output, which is in ps.
    nodes, volts = {}, {}
    for role in BIAS_ROLES:
        frequency, density = bias_density(tables[role])
        volts[role] = noise.band_density_rms(frequency, density)
        nodes[role] = noise.Sources(period_psd=noise.node_period_psd(frequency, density, sensitivities[role]))
    frequency, density = bias_density(tables["period"])
    together = noise.Sources(period_psd=noise.node_period_psd(frequency, density * 1e-24, 1.0))
    return sources, {"period": period, "isf": isf, "stages": stages, "sensitivities": sensitivities,
                     "held": held, "drift": drift, "node_volts": volts, "nodes": nodes, "nodes_together": together}


def bias_density(table):
    try:
        return noise.group_density(table, NOISE_GROUPS, "xline_core", "bias")
    except noise.NoiseError as error:
        raise BenchError(str(error)) from None


PHASE_NOISE_FILE = "phase_noise.csv"


def log_binned(frequency, level, per_decade=20):
    """Power average of a spectrum in bins of equal width in log frequency, for a readable plot."""
    edges = 10 ** np.arange(np.floor(np.log10(frequency[0])), np.log10(frequency[-1]) + 1 / per_decade,
                            1 / per_decade)
    index = np.digitize(frequency, edges)
    used = np.unique(index)
    centres = np.array([np.exp(np.mean(np.log(frequency[index == bin_]))) for bin_ in used])
    power = np.array([np.mean(10 ** (level[index == bin_] / 10)) for bin_ in used])
    return centres, 10 * np.log10(power)


def write_phase_noise(sources, beta, f_ref, path):
    """Phase noise of each source and their sum at N=8, in dBc/Hz, for the datasheet's plot."""
    columns = {}
    for name, source in sources.items():
        frequency, level = noise.phase_noise(source, 8, beta, f_ref)
        frequency, columns[name] = log_binned(frequency, level)
    columns["total"] = 10 * np.log10(sum(10 ** (level / 10) for level in columns.values()))
    header = "frequency_hz," + ",".join(f"{name}_dbc_hz" for name in columns)
    rows = np.column_stack([frequency] + list(columns.values()))
    np.savetxt(path, rows, delimiter=",", header=header, comments="", fmt="%.6g")


# Loop filter: capacitor, preset voltages and preset resistance

def filter_instance(name, code, enable):
    nodes = " ".join(f"{name}_p{i}" for i in (4, 3, 2, 1, 0))
    sources = "".join(f"v{name}_p{i} {name}_p{i} 0 {{{'vdd' if code >> i & 1 else '0'}}}\n" for i in range(5))
    sources += f"v{name}_en {name}_en 0 {{{'vdd' if enable else '0'}}}\n"
    return f"x{name} vdd 0 {name}_vctrl {nodes} {name}_en loop_filter\ncw_{name} {name}_vctrl 0 4f\n" + sources


def measure_filter(setup):
    """Preset voltage of every code, the preset's source resistance at code 16, and the loop capacitance."""
    vdd = setup.vdd
    body = "vdd vdd 0 {vdd}\n" + filter_instance("pre", 0, 1) + filter_instance("cap", 16, 0)
    # The floating capacitor gets its operating point through a bench resistor far above its reactance.
    body += "ipre 0 pre_vctrl dc 0 ac 1\nicap 0 cap_vctrl dc 0 ac 1\nrcap cap_vctrl vcap 1g\nvcap vcap 0 0.9\n"
    script = ["set num_threads=1"]
    for code in range(loop.PRESET_CODES):
        script += [f"alter vpre_p{i} = {vdd if code >> i & 1 else 0}" for i in range(5)]
        script += ["op", "let preset = v(pre_vctrl)", f"echo \"preset{code} = $&preset\""]
        if code == 16:
            script += [f"ac lin 1 {R_PROBE:g} {R_PROBE:g}", "let ohms = real(v(pre_vctrl))",
                       "echo \"preset_ohms = $&ohms\""]
    script += [f"ac lin 1 {C_PROBE:g} {C_PROBE:g}", f"let farads = -1/(2*pi*{C_PROBE:g}*imag(v(cap_vctrl)))",
               "echo \"c_loop = $&farads\""]
    body += ".control\n" + "\n".join(script) + "\n.endc\n"
    log = run_deck(setup, "model_filter", body, 5)
    presets = tuple(echoed(log, f"preset{code}") for code in range(loop.PRESET_CODES))
    if any(b <= a for a, b in zip(presets, presets[1:])):
        raise BenchError("preset voltages do not rise with the code")
    return presets, echoed(log, "preset_ohms"), echoed(log, "c_loop")


# Charge pump

PUMP_CODES = (1, 2, 4, 8, 16, 31)


def measure_pump(setup, vctrl=PUMP_VCTRL):
    """Pump current into a held VCTRL for each bit of the DAC, UP alone and DN alone, from operating points.

    The core sits in bypass with REFCLK low, so the line is static, and the PFD's outputs are overridden at
    the pump's inputs. Code 31 checks that the bits add up.
    """
    vdd = setup.vdd
    controls = {"PD": 0, "INJ_EN": 0, "PD_EN": 0, "N6": 0, "BYPASS": 1, "VPRE_EN": 0, "CNT_EN": 0, "CNT_CLR": 1}
    controls |= bits("ICP", 0, 5) | bits("VPRE", 16, 5) | bits("BAND", 8, 4)
    body = (drivers() + core_instance() + static_sources(controls) +
            "vrefsrc refsrc 0 0\nxrefdrv refsrc refclk vbench 0 bench_clock_driver\n"
            f"vhold xcore.vctrl 0 {vctrl:.4f}\n"
            "v_up xcore.up 0 0\nv_upb xcore.upb 0 {vdd}\nv_dn xcore.dn 0 0\nv_dnb xcore.dnb 0 {vdd}\n")
    script = ["set num_threads=1", "op", "let base = i(vhold)", "echo \"pump_base = $&base\""]
    for direction in ("up", "dn"):
        on = {"up": ("v_up", "v_upb"), "dn": ("v_dn", "v_dnb")}[direction]
        script += [f"alter {on[0]} = {vdd}", f"alter {on[1]} = 0"]
        for code in PUMP_CODES:
            script += [f"alter v_icp{i} = {vdd if code >> i & 1 else 0}" for i in range(5)]
            script += ["op", "let current = i(vhold)", f"echo \"pump_{direction}{code} = $&current\""]
        script += [f"alter {on[0]} = 0", f"alter {on[1]} = {vdd}"]
    body += ".control\n" + "\n".join(script) + "\n.endc\n"
    log = run_deck(setup, "model_pump" if vctrl == PUMP_VCTRL else f"model_pump_{round(vctrl * 1000)}mv", body, 10)
    base = echoed(log, "pump_base")

    # vhold sinks what UP sources, so i(vhold) rises with UP and falls with DN
    up = {code: echoed(log, f"pump_up{code}") - base for code in PUMP_CODES}
    dn = {code: base - echoed(log, f"pump_dn{code}") for code in PUMP_CODES}
    if min(up.values()) <= 0 or min(dn.values()) <= 0:
        raise BenchError("pump: a code gives no current in one direction")
    weights = {code: (up[code] + dn[code]) / 2 for code in PUMP_CODES}
    current = {code: sum(weights[1 << i] for i in range(5) if code >> i & 1) for code in range(1, loop.ICP_CODES)}
    return {"lsb": current[31] / 31, "current": current,
            "mismatch": max(abs(up[code] - dn[code]) / weights[code] for code in PUMP_CODES),
            "additivity": abs(current[31] - weights[31]) / weights[31]}


# Bias settling

RELEASE = 0.2e-6
# Row offset_mismatch's limit, both signs
OFFSET_BOUNDS = (-20e-12, 20e-12)
SETTLE_RUN = 6e-6
SETTLE_VOLTS = 5e-3
BIAS_NODES = tuple(core_net(role) for role in CORE_NETS if role != "vctrl")


def measure_bias_settle(setup):
    """Time from PD release until every fixed bias net of the core stays within 5 mV of its final value, plus the
    free line's own start.

    The core sits in bypass with REFCLK low, so the line is static and microseconds of settling stay cheap;
    bench powerup runs the free line through the same release, which costs hours a corner.
    """
    controls = {"INJ_EN": 0, "PD_EN": 0, "N6": 0, "BYPASS": 1, "VPRE_EN": 1, "CNT_EN": 0, "CNT_CLR": 1}
    controls |= bits("ICP", 0, 5) | bits("VPRE", 16, 5) | bits("BAND", 8, 4)
    vectors = " ".join(f"v({node})" for node in BIAS_NODES)
    body = (drivers() + core_instance() + static_sources(controls) +
            "vrefsrc refsrc 0 0\nxrefdrv refsrc refclk vbench 0 bench_clock_driver\n"
            f"vpdsrc pdsrc 0 pwl(0 0 {RELEASE:.4e} 0 {RELEASE + 50e-12:.4e} {{vdd}})\n"
            "xpddrv pdsrc pd vbench 0 bench_level\n"
            f".save {vectors}\n"
            ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption method=trap\n"
            f"tran 1n {SETTLE_RUN:.4e} 0 5n\nwrdata model_settle.txt {vectors}\n.endc\n")
    run_deck(setup, "model_settle", body, 15)
    data = measure.read_wrdata(setup.folder / "model_settle.txt")
    time = data["time"]
    latest = RELEASE
    for node in BIAS_NODES:
        values = data[f"v({node})"]
        final = np.mean(values[time > SETTLE_RUN - 0.5e-6])
        if np.ptp(values[time > SETTLE_RUN - 0.5e-6]) > SETTLE_VOLTS:
            raise BenchError(f"model_settle: {node} still moves at the end of the run")
        outside = (np.abs(values - final) > SETTLE_VOLTS) & (time > RELEASE)
        if outside.any():
            latest = max(latest, time[outside][-1])
    return latest - RELEASE + FREE_FROM


# Parameters the other benches measure

def borrowed(stage, function, *args, **options):
    """A measuring function of another stage, or None where that stage has none."""
    try:
        module = importlib.import_module(f"stages.{stage}")
    except ModuleNotFoundError:
        return None
    if not hasattr(module, function):
        return None
    return getattr(module, function)(*args, **options)


# Loop figures after trim

def trimmed(params, tuning_band, n, pump_current):
    points = {code: loop.line_frequency(params, tuning_band, volts) for code, volts in enumerate(params.preset_volts)}
    trim = loop.trim_from_points(points, n, params.f_ref)
    code = trim["code"]
    lock_vctrl = loop.vctrl_for(params, tuning_band, n * params.f_ref)
    if lock_vctrl is None:
        raise BenchError(f"N={n}: band {tuning_band} does not reach {n * 100} MHz")
    gain = loop.kvco(params, tuning_band, lock_vctrl, step=0.01)
    beta = loop.loop_gain(gain, pump_current[code], params.c_loop, n, params.f_ref)
    return {"code": code, "delta": trim["delta"], "searched": trim["searched"], "vctrl": lock_vctrl, "kvco": gain,
            "beta": beta, "bw": loop.bandwidth(beta, params.f_ref), "peaking": loop.peaking_db(beta, n)}


def add_arguments(parser):
    parser.add_argument("--no-lock", action="store_true",
                        help="design run: stop before the bias settling and lock figures")


def lock_figures(setup, params, tag=""):
    """Lock from reset and relock N=8 to N=6 with the logic closed around the model, and the stalls met on the way."""
    try:
        closed_loop = importlib.import_module("logic.closed_loop")
    except ModuleNotFoundError:
        return None, "benches/logic/closed_loop.py is missing"
    path = setup.folder / f"model_params{tag}.json"
    loop.save_params(params, path)
    figures = {"stalls": 0, "largest_lag_ps": 0.0}
    for case, name in (("lock_n8", "lock_us"), ("relock_n6", "relock_us")):
        try:
            record = closed_loop.run_case(case, path, setup.folder / f"logic_{case}{tag}")
        except closed_loop.LogicError as error:
            raise BenchError(f"logic closed around the model, {case}: {error}") from None
        figures[name] = record[name]
        figures["stalls"] += record["figures"]["stalls"]
        figures["largest_lag_ps"] = max(figures["largest_lag_ps"], record["figures"]["largest_lag_ps"])
        for message in record["failed"]:
            print(f"logic {case}: {message}", file=sys.stderr)
    return figures, None


def lock_at_offset_bounds(setup, params):
    """The lock figures with the static offset at either end of what row offset_mismatch allows, the worse of each.

    The lock and relock times move by a few tens of ns over that range, far less than the transistor runs that
    would measure a part's own offset cost, so bench offset alone measures it.
    """
    worst = {"stalls": 0, "largest_lag_ps": 0.0}
    for offset in OFFSET_BOUNDS:
        figures, reason = lock_figures(setup, replace(params, offset=offset), f"_offset{offset * 1e12:+.0f}ps")
        if reason:
            return None, reason
        print(f"lock_us_offset{offset * 1e12:+.0f}ps = {figures['lock_us']:.3f}")
        print(f"relock_us_offset{offset * 1e12:+.0f}ps = {figures['relock_us']:.3f}")
        worst["stalls"] += figures["stalls"]
        worst["largest_lag_ps"] = max(worst["largest_lag_ps"], figures["largest_lag_ps"])
        for name in ("lock_us", "relock_us"):
            worst[name] = max(worst.get(name, 0.0), figures[name])
    return worst, None


def run(setup, options):
    # The bias settling feeds only the lock figures, so it runs beside the block fits.
    settle_job = None
    with ThreadPoolExecutor(1) as background:
        if not options.no_lock:
            settle_job = background.submit(measure_bias_settle, setup)
        fit_and_lock(setup, options, settle_job)


def fit_and_lock(setup, options, settle_job=None):
    presets, preset_ohms, c_loop = measure_filter(setup)
    print(f"c_loop_pf = {c_loop * 1e12:.4f}")
    print(f"preset_ohms = {preset_ohms:.0f}")
    print(f"preset6_v = {presets[6]:.4f}")
    print(f"preset25_v = {presets[25]:.4f}")

    pump = measure_pump(setup)
    print(f"icp_lsb_ua = {pump['lsb'] * 1e6:.4f}")
    print(f"icp_mismatch_pct = {pump['mismatch'] * 100:.2f}")
    print(f"icp_additivity_pct = {pump['additivity'] * 100:.3f}")

    # tuning and the trim as the logic makes it
    found = search_both(setup, presets)
    tuning = tuning_table(setup, found, presets)
    params = loop.Params(tuning=tuning, icp_lsb=pump["lsb"], c_loop=c_loop, preset_volts=presets,
                         preset_ohms=preset_ohms)
    trims = {}
    for n in (8, 6):
        band = found[n][0]
        trims[n] = figures = trimmed(params, band, n, pump["current"])
        print(f"band_n{n} = {band}")
        print(f"count_delta_n{n} = {figures['delta']}")
        print(f"icp_code_n{n} = {figures['code']}")
        print(f"lock_vctrl_n{n}_v = {figures['vctrl']:.4f}")
        print(f"kvco_n{n}_mhz_per_v = {figures['kvco'] / 1e6:.1f}")
        print(f"beta_n{n} = {figures['beta']:.4f}")
        print(f"bw_n{n}_mhz = {figures['bw'] / 1e6:.4f}")
        print(f"peaking_n{n}_db = {figures['peaking']:.4f}")

    # jitter estimate at N=8 after trim
    sources, details = jitter_sources(setup, found[8][0], trims[8]["vctrl"], trims[8]["kvco"], c_loop)
    for node, isf in details["isf"].items():
        print(f"isf_{node}_square = {isf.square:.4e}")
        print(f"isf_{node}_slow = {isf.slow:.4e}")
    terms = {}
    for name, source in sources.items():
        terms[name] = noise.integrated_jitter(source, 8, trims[8]["beta"], params.f_ref)
        print(f"rj_{name}_ps = {terms[name] * 1e12:.4f}")
    print(f"rj_bias_as_currents_total_ps = {math.sqrt(sum(value ** 2 for value in terms.values())) * 1e12:.4f}")

    # Bias nodes through the loop. The total takes them in place of rj_bias, which counts the same
    # devices as currents into A, MID and FB.
    for role in BIAS_ROLES:
        print(f"bias_node_{role}_v = {details['held'][role]:.4f}")
        print(f"bias_node_{role}_ps_per_mv = {details['sensitivities'][role] * 1e-3 * 1e12:.4f}")
        print(f"bias_node_{role}_uv_rms = {details['node_volts'][role] * 1e6:.1f}")
    print(f"bias_step_drift_ps = {details['drift'] * 1e12:.4f}")
    separate = 0.0
    for role, source in details["nodes"].items():
        value = noise.integrated_jitter(source, 8, trims[8]["beta"], params.f_ref)
        separate += value ** 2
        print(f"rj_node_{role}_ps = {value * 1e12:.4f}")
    print(f"rj_nodes_separate_ps = {math.sqrt(separate) * 1e12:.4f}")
    together = noise.integrated_jitter(details["nodes_together"], 8, trims[8]["beta"], params.f_ref)
    print(f"rj_nodes_ps = {together * 1e12:.4f}")
    others = sum(value ** 2 for name, value in terms.items() if name != "bias")
    print(f"rj_ps = {math.sqrt(others + together ** 2) * 1e12:.4f}")
    write_phase_noise(sources, trims[8]["beta"], params.f_ref, setup.folder / PHASE_NOISE_FILE)

    if options.no_lock:
        print("model: stopped before the lock figures", file=sys.stderr)
        return
    # The lock runs first with a lag limit of zero, so that any lag at an injection stalls the line. With no
    # stall the sequence never lags and the real limit cannot change it; only a stall calls for bench lag.
    settle = settle_job.result()
    params = replace(params, lag_limit=0.0, bias_settle=settle)
    print(f"bias_settle_us = {settle * 1e6:.3f}")
    figures, reason = lock_at_offset_bounds(setup, params)
    if reason:
        print(f"model: {reason}; no lock figures", file=sys.stderr)
        return
    if figures["stalls"]:
        print(f"model: {figures['stalls']} stalls with no lag allowed; measuring the lag limit", file=sys.stderr)
        lag_limit = borrowed("lag", "measure_lag_limit", setup)
        if lag_limit is None:
            print("model: no measuring function for the lag limit; no lock figures", file=sys.stderr)
            return
        print(f"lag_limit_ps = {lag_limit * 1e12:.1f}")
        figures, reason = lock_at_offset_bounds(setup, replace(params, lag_limit=lag_limit))
        if reason:
            print(f"model: {reason}; no lock figures", file=sys.stderr)
            return
    print(f"lock_stalls = {figures.pop('stalls')}")
    print(f"lock_largest_lag_ps = {figures.pop('largest_lag_ps'):.2f}")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
