"""Bench line_top: the top of the band set, band 15 at the highest control, one mismatch sample a run."""

import linebench


def run(setup, options):
    line = linebench.Line(setup)
    frequency = line.frequency(linebench.BANDS[-1], linebench.CONTROLS[-1])
    print(f"ftop_mhz = {frequency / 1e6:.2f}")
