import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from model.noise import (NoiseError, band_density_rms, group_density, integrated_jitter,  # noqa: E402
                         node_period_psd, read_noise_table, step_sensitivities, Sources)
from stages import model as model_stage  # noqa: E402

F_REF = 100e6
N = 8
# A slow period change moves edge j of a reference cycle by j times it, 3.5 times on average at N=8
MEAN_EDGE = (N - 1) / 2
LOW, HIGH = 100e3, 2e6
BOLTZMANN_300K = 4 * 1.380649e-23 * 300.15


def band_white(level):
    """A density of level inside LOW to HIGH and nothing outside, on a grid fine enough for its edges."""
    frequency = np.logspace(3, 9, 6 * 100 + 1)
    return frequency, np.where((frequency >= LOW) & (frequency <= HIGH), level, 0.0)


def loop_power(beta, low=LOW, high=HIGH):
    """Integral over low to high of |1 - 1/z|^2 / |1 - (1 - beta)/z|^2 with z = exp(j 2 pi f / F_REF), the
    model's transfer from a slow period change to the edge error, in closed form."""
    pole = 1 - beta

    def primitive(frequency):
        angle = 2 * math.pi * frequency / F_REF
        return (angle - 2 * (1 - pole) / (1 + pole) *
                math.atan((1 + pole) / (1 - pole) * math.tan(angle / 2))) / pole

    return (primitive(high) - primitive(low)) * F_REF / (2 * math.pi)


# Bias node through the loop

def test_open_line_takes_the_node_on_every_edge():
    level, sensitivity = 1e-14, 3e-9
    frequency, density = band_white(level)
    source = Sources(period_psd=node_period_psd(frequency, density, sensitivity))
    jitter = integrated_jitter(source, N, 1e-6, F_REF)
    assert jitter == pytest.approx(MEAN_EDGE * sensitivity * math.sqrt(level * (HIGH - LOW)), rel=0.05, abs=0)


@pytest.mark.parametrize("beta", [0.08, 0.15])
def test_first_order_loop_known_answer(beta):
    level, sensitivity = 1e-14, 3e-9
    frequency, density = band_white(level)
    source = Sources(period_psd=node_period_psd(frequency, density, sensitivity))
    jitter = integrated_jitter(source, N, beta, F_REF)
    expected = MEAN_EDGE * sensitivity * math.sqrt(level * loop_power(beta))
    assert jitter == pytest.approx(expected, rel=0.05, abs=0)
    # the loop takes off a good part of it, so the open answer is no fit
    assert expected < 0.8 * MEAN_EDGE * sensitivity * math.sqrt(level * (HIGH - LOW))


def test_sign_of_sensitivity_does_not_change_one_node():
    frequency, density = band_white(1e-14)
    rising = integrated_jitter(Sources(period_psd=node_period_psd(frequency, density, 3e-9)), N, 0.1, F_REF)
    falling = integrated_jitter(Sources(period_psd=node_period_psd(frequency, density, -3e-9)), N, 0.1, F_REF)
    assert rising == pytest.approx(falling, rel=1e-9, abs=0)


@pytest.mark.parametrize("density, sensitivity", [
    (np.array([1e-14, -1e-14]), 1e-9),
    (np.array([1e-14, np.nan]), 1e-9),
    (np.array([1e-14, 1e-14]), math.inf),
])
def test_node_period_psd_rejects(density, sensitivity):
    with pytest.raises(NoiseError):
        node_period_psd(np.array([1e3, 1e4]), density, sensitivity)


def test_band_density_rms_of_white():
    frequency = np.logspace(3, 9, 7)
    expected = 2e-8 * math.sqrt(50e6 - 10e3)
    assert band_density_rms(frequency, np.full(7, 4e-16)) == pytest.approx(expected, rel=1e-3, abs=0)


# Period change per volt from stepped windows

def stepped_edges(period, order, changes, step, width, drift=lambda time: 0.0, start=8e-9):
    """Rising edges of a line whose period moves by changes[node] * step in the windows of order (None held),
    with a slow drift of the period given as a function of time."""
    schedule = [(node, start + index * width, start + (index + 1) * width) for index, node in enumerate(order)]
    edges, time = [], 0.0
    while time < schedule[-1][2] + 2 * period:
        node = next((node for node, begin, end in schedule if begin <= time < end), None)
        time += period + drift(time) + (changes[node] * step if node is not None else 0.0)
        edges.append(time)
    return np.array(edges), schedule


CHANGES = {"vbn_fix": -3.1e-9, "vbp": 1.0e-9, "vnw": -0.4e-9}
ORDER = [None, "vbn_fix", None, "vbp", None, "vnw", None]


def test_step_sensitivities_read_known_changes():
    period, step = 1.25e-9, 5e-3
    edges, schedule = stepped_edges(period, ORDER, CHANGES, step, 6 * period, drift=lambda time: -2e-5 * time)
    found, drift = step_sensitivities(edges, schedule, step, 1.5)
    assert set(found) == set(CHANGES)
    for node, value in found.items():
        assert value == pytest.approx(CHANGES[node], rel=0.02, abs=0)
    assert drift < 0


def test_step_sensitivities_take_drift_from_the_neighbours():
    # a period drift that turns over within the run, 0.75 ps at its ends, would bias a straight line through
    # the end windows by 15 % of the VNW step
    period, step = 1.25e-9, 5e-3
    width = 6 * period
    middle, span = 8e-9 + 3.5 * width, 3.5 * width
    edges, schedule = stepped_edges(period, ORDER, CHANGES, step, width,
                                    drift=lambda time: -0.75e-12 * ((time - middle) / span) ** 2)
    found, _ = step_sensitivities(edges, schedule, step, 1.5)
    for node, value in found.items():
        assert value == pytest.approx(CHANGES[node], rel=0.05, abs=0)


def test_step_sensitivities_reject_schedule_without_held_ends():
    edges = np.arange(100) * 1e-9
    with pytest.raises(NoiseError, match="held window"):
        step_sensitivities(edges, [("vbn_fix", 0, 20e-9), (None, 20e-9, 40e-9), (None, 40e-9, 60e-9)], 3e-3, 1.5)


def test_step_sensitivities_reject_empty_window():
    edges = np.arange(30) * 1e-9
    schedule = [(None, 0, 10e-9), ("vbn_fix", 10e-9, 20e-9), (None, 40e-9, 50e-9)]
    with pytest.raises(NoiseError, match="edges in the window"):
        step_sensitivities(edges, schedule, 3e-3, 1.5)


# Noise tables of the bias nodes

GROUPS = {"xline": "line", "xlinebias": "bias", "xbias": "bias"}
VR = "onoise.m.xline_core.xlinebias.xmp_thc.msky130_fd_pr__pfet_01v8"
STARVE = "onoise.m.xline_core.xline.xmn_starve1.msky130_fd_pr__nfet_01v8"


def write_table(path, columns):
    names = ["frequency", *columns]
    rows = np.column_stack([[1e3, 1e6, 1e9], *columns.values()])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows))
    return path


def test_group_density_takes_the_bias_parts_only(tmp_path):
    table = read_noise_table(write_table(tmp_path / "vbn.txt", {
        VR + ".id": np.array([3e-8, 2e-8, 1e-9]), VR + ".1overf": np.array([4e-8, 1e-9, 0.0]),
        STARVE + ".id": np.array([5e-8, 5e-8, 5e-8])}))
    frequency, density = group_density(table, GROUPS, "xline_core", "bias")
    assert frequency.tolist() == [1e3, 1e6, 1e9]
    assert density == pytest.approx([25e-16, 4.01e-16, 1e-18], rel=1e-4, abs=0)


def test_group_density_rejects_a_table_without_the_group(tmp_path):
    table = read_noise_table(write_table(tmp_path / "line.txt", {STARVE + ".id": np.array([5e-8, 5e-8, 5e-8])}))
    with pytest.raises(NoiseError, match="bias"):
        group_density(table, GROUPS, "xline_core", "bias")


def test_group_density_rejects_missing_or_garbled_table(tmp_path):
    with pytest.raises(NoiseError, match="cannot read"):
        read_noise_table(tmp_path / "missing.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(f"frequency {VR}.id\n1e3 3e-8\n1e6 x\n")
    with pytest.raises(NoiseError):
        read_noise_table(garbled)


# The weighted .noise output keeps each device's sign at every node

CHAIN_DECK = """* period chain
.subckt bias VDD n1 vbp vnw
r1 n1 0 1k
e_vsg VDD vbp n1 0 1
e_vnw VDD vnw n1 0 0.5
.ends
.subckt core VDD
xlinebias VDD vbn_fix vbp vnw bias
.ends
vdd vdd 0 1.8
vin in 0 dc 0 ac 0
rin in 0 1k noisy=0
xline_core vdd core
{chain}.control
set wr_singlescale
set wr_vecnames
op
noise {output} vin dec 1 1k 1meg 1
setplot previous
wrdata chain.txt all
.endc
.end
"""


def test_period_chain_adds_nodes_with_their_signs(tmp_path):
    # one resistor moves VBN_FIX, VDD - VBP by the same and VDD - VNW by half, so the output in ps is
    # (2 - 1 + 0.5 * 4) times its voltage
    chain, output = model_stage.period_chain({"vbn_fix": 2e-12, "vbp": -1e-12, "vnw": 4e-12})
    (tmp_path / "chain.sp").write_text(CHAIN_DECK.format(chain=chain, output=output))
    done = subprocess.run(["ngspice", "-b", "chain.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    table = read_noise_table(tmp_path / "chain.txt")
    _, density = group_density(table, {"xlinebias": "bias"}, "xline_core", "bias")
    assert density == pytest.approx(9 * BOLTZMANN_300K * 1e3, rel=1e-3, abs=0)
