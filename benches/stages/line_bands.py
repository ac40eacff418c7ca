"""Bench line_bands: the band set alone, for rows at the ends of temperature and supply."""

import linebench


def run(setup, options):
    line = linebench.Line(setup)
    figures = linebench.band_figures(line)
    for name in ("fmin_mhz", "fmax_mhz", "overlap_pct"):
        print(f"{name} = {figures[name]:.2f}")
    print(f"settle_drift_pct = {100 * line.worst_drift():.3f}")
