"""Bench supply_tone: the transistor loop near lock with a small sine on the core's VDD, and how far it moves
CLKOUT's last edge before each injection."""

from concurrent.futures import ThreadPoolExecutor

from harness import LOOP_POINTS, T_REF, BenchError, closed_loop
from model import measure
from stages import loop as loop_stage
from stages import model as model_stage

N = 8
REF_DELAY = 5e-9
LEAD_START = 30e-12
SETTLE_CYCLES = 10
# A little over one period of the tone, so that its peak and trough both fall inside
TONE_CYCLES = 16
TONE_VOLTS = 5e-3
TONE_HZ = 7.1e6


def supply_line(setup, amplitude, start):
    # The twin keeps the sine source at zero amplitude, so both runs take the same time steps until the tone.
    return f"vdd vdd 0 sin({setup.vdd} {amplitude:g} {TONE_HZ:g} {start:.6e} 0 0)\n"


def tone_run(setup, band, vctrl, icp, amplitude, name):
    """The loop fixture from a small lead; the tone starts at the reference edge SETTLE_CYCLES after the first
    injection. Returns the reference edges of the tone's cycles and CLKOUT's last edge in each."""
    inject_first = REF_DELAY + 2 * T_REF
    edges = [REF_DELAY + k * T_REF for k in range(SETTLE_CYCLES + TONE_CYCLES + 3)]
    start = inject_first + SETTLE_CYCLES * T_REF
    stop = start + TONE_CYCLES * T_REF + T_REF / N
    vectors = "v(refclk) v(clkout) v(xcore.fb)"
    data = closed_loop(setup, name, band, vctrl, icp, N, edges, stop, inject_first, vectors, 30,
                       supply=supply_line(setup, amplitude, start))
    t, half = data["time"], setup.vdd / 2
    ref = measure.crossings(t, data["v(refclk)"], half, "rise")
    ref = ref[(ref > start - T_REF / 4) & (ref < stop)]
    if len(ref) != TONE_CYCLES + 1:
        raise BenchError(f"{name}: {len(ref)} reference edges from the tone on, {TONE_CYCLES + 1} expected")
    clkout = measure.crossings(t, data["v(clkout)"], half, "rise")
    return ref, measure.last_edges(ref, clkout, N)


def run(setup, options):
    # the start and trim of bench loop, from the same tuning runs
    presets = model_stage.measure_filter(setup)[0]
    band, vctrl, frequency, kvco, _, trim = loop_stage.start_point(setup, N, presets, LEAD_START)
    icp = trim["code"]
    print(f"loop_fixture = line_counter cut to its FB buffer (CNT_EN held low), {LOOP_POINTS} steps a line period")
    print(f"start_band = {band}")
    print(f"start_vctrl_v = {vctrl:.4f}")
    print(f"start_freq_mhz = {frequency / 1e6:.2f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"icp_code = {icp}")

    with ThreadPoolExecutor(2) as pool:
        (ref, toned), (_, still) = pool.map(lambda case: tone_run(setup, band, vctrl, icp, *case),
                                            ((TONE_VOLTS, "tone"), (0.0, "tone_still")))
    shifts = (toned - still) * 1e12
    print(f"tone of {TONE_VOLTS * 1e3:g} mV at {TONE_HZ / 1e6:g} MHz on VDD: shift of CLKOUT's last edge before "
          "each injection (ps) " + " ".join(f"{value:.2f}" for value in shifts))
    print(f"shift_peak_to_peak_ps = {(shifts.max() - shifts.min()):.2f}")
    print(f"eighth_edge_ps_per_mv = {measure.tone_shift(toned, still, TONE_VOLTS) * 1e9:.3f}")
