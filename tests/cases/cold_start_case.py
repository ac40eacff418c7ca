#!/usr/bin/env python3
"""Writes cold_start_run.txt, a short wrdata file in the shape that benches/cold_start.py writes, with its
edges placed at known times for tests/test_cold_start.py."""

from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
VDD = 1.8
NS = 1e-9
PS = 1e-12
T_REF = 10 * NS
PERIOD = T_REF / 8
EDGE = 20 * PS
RELEASE = 30 * NS
INJECT = 45 * NS
LOCK = 100 * NS
STOP = 170 * NS
REF = [5 * NS + k * T_REF for k in range(17)]
# Line error at each reference edge from 65 ns on (negative: the line leads), then the leg from FB to A
ERRORS = [-80, -41, -20.5, 9.5, -6, 3.2, -2.4, 1.8, -4.7, 2.1, -1.1]
FIRST_ERROR_REF = 6
LEG = 110 * PS
INJECTED_DELAY = 95 * PS


def step(time, before, after, at):
    """A level that moves from before to after through the mid level at `at`, over EDGE."""
    return np.interp(time, [at - EDGE / 2, at + EDGE / 2], [before, after])


def pulses(time, rises, width, high=True):
    low, top = (0, VDD) if high else (VDD, 0)
    value = np.full(time.shape, low, dtype=float)
    for rise in rises:
        value += step(time, 0, top - low, rise) - step(time, 0, top - low, rise + width)
    return value


def code(time, changes, bit):
    """Bit of a code that takes the value of each (time, code) pair from that time on."""
    value = np.zeros(time.shape)
    for at, new in changes:
        value = np.where(time >= at, (new >> bit & 1) * VDD, value)
    return value


def write(name):
    ref = np.array(REF)
    errors = np.zeros(ref.size)
    errors[FIRST_ERROR_REF:] = np.array(ERRORS) * PS
    free = ref - PERIOD
    fb_rises = np.sort(np.concatenate([free, ref + errors]))
    a_falls = np.sort(np.concatenate([free + LEG, ref + INJECTED_DELAY]))

    marks = [0.0, STOP, RELEASE, INJECT, LOCK, 42 * NS, 50 * NS, 150 * NS]
    for edge in np.concatenate([ref, ref + T_REF / 2, fb_rises, fb_rises + PERIOD / 2, a_falls, a_falls + PERIOD / 2]):
        marks += [edge - EDGE / 2, edge + EDGE / 2]
    time = np.unique(np.round(np.clip(marks, 0, STOP), 15))

    vectors = {
        "v(refclk)": pulses(time, ref, T_REF / 2),
        "v(xcore.fb)": pulses(time, fb_rises, PERIOD / 2),
        "v(xcore.a)": pulses(time, a_falls, PERIOD / 2, high=False),
        # VCTRL falls from 0.95 V at 40 ns to 0.85 V at 160 ns, so 0.9 V at lock
        "v(xcore.vctrl)": np.interp(time, [40 * NS, 160 * NS], [0.95, 0.85]),
        "v(rst_n)": step(time, 0, VDD, RELEASE),
        "v(inj_en)": step(time, 0, VDD, INJECT),
        "v(pd_en)": step(time, 0, VDD, INJECT + T_REF),
        "v(vpre_en)": step(time, VDD, 0, INJECT),
        "v(pd)": step(time, VDD, 0, RELEASE + 5 * NS),
        "v(n6)": np.zeros(time.shape),
    }
    bands = [(0, 8), (50 * NS, 11)]
    codes = [(0, 15), (42 * NS, 17)]
    presets = [(0, 16), (42 * NS, 14)]
    states = [(0, 0), (INJECT, 6), (LOCK, 7)]
    vectors |= {f"v(band{bit})": code(time, bands, bit) for bit in range(4)}
    vectors |= {f"v(icp{bit})": code(time, codes, bit) for bit in range(5)}
    vectors |= {f"v(vpre{bit})": code(time, presets, bit) for bit in range(5)}
    vectors["v(probe_lock)"] = step(time, 0, VDD, LOCK)
    vectors["v(probe_cal_fail)"] = np.zeros(time.shape)
    vectors |= {f"v(probe_state{bit})": code(time, states, bit) for bit in range(3, -1, -1)}

    rows = [" ".join(["time", *vectors])]
    rows += [" ".join([f"{moment:.10g}", *(f"{vector[index]:.5g}" for vector in vectors.values())])
             for index, moment in enumerate(time)]
    (HERE / name).write_text("\n".join(rows) + "\n")


if __name__ == "__main__":
    write("cold_start_run.txt")
