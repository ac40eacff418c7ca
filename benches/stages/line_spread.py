"""Bench line_spread: band 8 at mid control with the servo and with the wells held, one mismatch sample a run."""

import linebench


def run(setup, options):
    figures = linebench.mid_figures(linebench.Line(setup))
    print(f"fmid_mhz = {figures['fmid_mhz']:.2f}")
    print(f"fmid_open_mhz = {figures['fmid_open_mhz']:.2f}")
    print(f"vdd_minus_vnw_v = {figures['vdd_minus_vnw_v']:.4f}")
