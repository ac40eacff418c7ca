"""Bench powerup: bias, well servo and free line settling from a power-down release and from a supply ramp."""

from concurrent.futures import ThreadPoolExecutor

import numpy as np

from harness import ROOT, BenchError, drivers, run_deck
from model import measure

# Blocks taken from the core with their nets as wired there. The rest of the core is left out
# because a few microseconds of it take hours. FB carries the PFD, counters and buffer as an
# estimated capacitance, and a source holds VCTRL at the mid preset (VDD/2), because the preset
# string alone made each run four times slower.
BLOCKS = ("bias_vtmon", "well_servo", "line_bias", "delay_line")
FB_LOAD = "14f"
A_LOAD = "2f"

BAND = 8
RELEASE = 1e-6
RAMP = 10e-6
RUN_ON = 4e-6
FINAL = 0.5e-6
# ngspice picks its own steps below this, and runs several times faster than with a fixed 25 ps
# step. Single periods then scatter, so the period is averaged over AVERAGE cycles (about 150 ns).
# With 100 ps steps the drawn line at ff (about 13 steps a period) still scattered by 1.1 % after
# 64 cycles, more than the 1 % it must settle within.
LARGEST_STEP = 50e-12
AVERAGE = 128
SMOOTHING = 100e-9

IREF_TOLERANCE = 0.01
VNW_TOLERANCE = 0.005
PERIOD_TOLERANCE = 0.01

PROBE = "i(vprobe_iref)"
VECTORS = f"v(vdd) v(vnw) v(fb) {PROBE}"


def core_blocks():
    """The bias, servo, line and filter instances of safvane_core at the top level, with an ammeter in IREF_SERVO."""
    lines = (ROOT / "spice/safvane_core.spice").read_text().splitlines()
    kept, nets, probed = [], {}, False
    for line in lines:
        tokens = line.split()
        if not tokens or not tokens[0].lower().startswith("x") or tokens[-1].lower() not in BLOCKS:
            continue
        tokens = ["0" if token.upper() == "VSS" else token.lower() for token in tokens]
        if tokens[-1] == "bias_vtmon":
            if len(tokens) != 10:
                raise BenchError(f"bias_vtmon instance has {len(tokens) - 2} ports, expected 8: {line}")
            kept.append(f"vprobe_iref {tokens[4]} iref_servo_probe 0")
            nets[tokens[4]] = nets.get(tokens[4], 0) + 1
            nets["iref_servo_probe"] = 1
            tokens[4] = "iref_servo_probe"
            probed = True
        for net in tokens[1:-1]:
            nets[net] = nets.get(net, 0) + 1
        kept.append(" ".join(tokens))
    if not probed or len(kept) != len(BLOCKS) + 1:
        raise BenchError(f"spice/safvane_core.spice lacks one of {', '.join(BLOCKS)}")

    # estimated wires of the nets that stay
    for line in lines:
        tokens = line.split()
        if len(tokens) == 4 and tokens[0].lower().startswith("cw") and tokens[1].lower() in nets:
            kept.append(f"{tokens[0]} {tokens[1].lower()} 0 {tokens[3]}")
    return "\n".join(kept) + "\n", nets


def bench_top(high, half):
    """Quiet reference, SEL low and band 8 through register-like drivers, VCTRL held at half the supply."""
    blocks, nets = core_blocks()
    inverted = {"sel": 1, "selb": 0, "ref": 1}
    inverted |= {f"band{bit}": 1 - (BAND >> bit & 1) for bit in range(4)}
    known = set(inverted) | {"vdd", "0", "pd", "iref_pump", "fb", "a", "vctrl"}
    loose = [net for net, count in nets.items() if count == 1 and net not in known]
    if loose:
        raise BenchError(f"the powerup bench does not drive core nets {', '.join(sorted(loose))}")

    top = drivers() + blocks + f"vbench vbench 0 {high}\nvctrl_hold vctrl 0 {half}\n"
    for net, level in inverted.items():
        top += f"v_{net} {net}_in 0 {high if level else 0}\nx{net}_driver {net}_in {net} vbench 0 bench_level\n"
    top += ("* charge pump's reference input\n"
            "xpump_diode iref_pump iref_pump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=1 "
            "ad=5.22 as=5.22 pd=36.58 ps=36.58\n"
            f"cl_fb fb 0 {FB_LOAD}\ncl_a a 0 {A_LOAD}\n"
            ".ic v(a)=0\n")
    return top


def release_deck():
    """Supply up, PD released at RELEASE."""
    body = "vdd vdd 0 {vdd}\n" + bench_top("{vdd}", "{vdd/2}")
    body += (f"vpd_in pd_in 0 pwl(0 0 {RELEASE:.6e} 0 {RELEASE + 50e-12:.6e} {{vdd}})\n"
             "xpd_driver pd_in pd vbench 0 bench_level\n")
    return body, RELEASE, RELEASE + RUN_ON


def ramp_deck():
    """Supply ramps from 0 over RAMP with PD already low, so the references must start from the ramp."""
    ramp = f"pwl(0 0 {RAMP:.4e} {{vdd}})"
    half = f"pwl(0 0 {RAMP:.4e} {{vdd/2}})"
    body = f"vdd vdd_source 0 {ramp}\nrsupply vdd_source vdd 10\n" + bench_top(ramp, half)
    body += "vpd_in pd_in 0 {vdd}\nxpd_driver pd_in pd vbench 0 bench_level\n"
    return body, RAMP, RAMP + RUN_ON


def simulate(setup, name, deck):
    body, start, stop = deck
    body += (f".save {VECTORS}\n"
             ".control\nset num_threads=1\noption method=trap\nset wr_singlescale\nset wr_vecnames\n"
             f"tran {LARGEST_STEP:.3e} {stop:.4e}\nwrdata {name}.txt {VECTORS}\n.endc\n")
    run_deck(setup, name, body, 25)
    return measure.read_wrdata(setup.folder / f"{name}.txt"), start, stop


def last_outside(times, values, final, tolerance, start):
    """Last time after start at which a signal lies outside final ± tolerance, or start if never."""
    outside = (times >= start) & (np.abs(values - final) > tolerance)
    return times[outside][-1] if outside.any() else start


def smoothed(time, values, start, stop):
    """Running mean over the last SMOOTHING, on a 1 ns grid, from the exact integral of the samples.
    Through the supply's 10 ohm the line's edges put spikes of several uA on IREF, and the mean keeps
    that ripple from reading as unsettled."""
    integral = np.concatenate([[0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)])
    grid = np.arange(start + SMOOTHING, stop, 1e-9)
    ends = np.interp(grid, time, integral)
    begins = np.interp(grid - SMOOTHING, time, integral)
    return grid, (ends - begins) / SMOOTHING


def settling(data, start, stop, vdd, what):
    final_from = stop - FINAL
    t, iref = smoothed(data["time"], data[PROBE], start, stop)
    vnw = smoothed(data["time"], data["v(vnw)"], start, stop)[1]
    window = t >= final_from
    raw_window = data["time"] >= final_from
    edges = measure.crossings(data["time"], data["v(fb)"], vdd / 2, "rise")
    edges = edges[edges > start]
    if len(edges) < 4 * AVERAGE or edges[-1] < final_from:
        raise BenchError(f"{what}: the line gave {len(edges)} edges after the start; it does not run")
    periods = (edges[AVERAGE:] - edges[:-AVERAGE]) / AVERAGE
    period_times = edges[AVERAGE:]

    iref_final = iref[window].mean()
    vnw_final = vnw[window].mean()
    period_final = periods[period_times >= final_from].mean()
    if iref_final <= 0:
        raise BenchError(f"{what}: no reference current reaches the servo ({iref_final * 1e6:.3f} uA)")

    limits = [(t, iref, iref_final, IREF_TOLERANCE * iref_final, "IREF"),
              (t, vnw, vnw_final, VNW_TOLERANCE, "VNW"),
              (period_times, periods, period_final, PERIOD_TOLERANCE * period_final, "line period")]
    latest = start
    for times, values, final, tolerance, label in limits:
        late = last_outside(times, values, final, tolerance, start)
        if late >= final_from:
            raise BenchError(f"{what}: {label} still moves in the last {FINAL * 1e6:g} us, so it has not settled")
        latest = max(latest, late)
    return {"settle_us": (latest - start) * 1e6, "iref_ua": iref_final * 1e6, "vdd_minus_vnw_v": vdd - vnw_final,
            "vnw_ripple_mv": np.ptp(data["v(vnw)"][raw_window]) * 1e3, "line_mhz": 1e-6 / period_final}


def measure_powerup(setup):
    """Settling from PD release and from the end of the 10 us supply ramp at the set-up's corner, in us."""
    decks = {"powerup_release": release_deck(), "powerup_ramp": ramp_deck()}
    with ThreadPoolExecutor(len(decks)) as pool:
        runs = dict(zip(decks, pool.map(lambda name: simulate(setup, name, decks[name]), decks)))
    release = settling(*runs["powerup_release"], setup.vdd, "PD release")
    ramp = settling(*runs["powerup_ramp"], setup.vdd, "supply ramp")
    return {"settle_us": release["settle_us"], "supply_settle_us": ramp["settle_us"],
            "iref_ua": release["iref_ua"], "vdd_minus_vnw_v": release["vdd_minus_vnw_v"],
            "vnw_ripple_mv": release["vnw_ripple_mv"], "line_mhz": release["line_mhz"]}


def run(setup, options):
    for name, value in measure_powerup(setup).items():
        print(f"{name} = {value:.4f}")
