"""Bench drift: a band chosen at one end of temperature and supply must still hold the target at the others."""

import linebench
from harness import at_conditions

EXTREMES = ((-40, 1.71), (-40, 1.89), (125, 1.71), (125, 1.89))
TARGETS = {8: 800e6, 6: 600e6}
LOW, HIGH = linebench.CONTROLS[0], linebench.CONTROLS[-1]


def calibrate(line):
    """The band the logic would keep for each target, from mid-control runs along the search's path."""
    first = line.run(linebench.MID_BAND, linebench.MID_CONTROL)["frequency"]
    scale = first / linebench.frequency_guess(linebench.MID_BAND, linebench.MID_CONTROL)
    path = set()
    for target in TARGETS.values():
        path |= set(linebench.search_path(
            lambda band: scale * linebench.frequency_guess(band, linebench.MID_CONTROL), target))
    line.sweep(sorted(path), linebench.MID_CONTROL)
    return {n: linebench.mid_band(lambda band: line.frequency(band, linebench.MID_CONTROL), target)
            for n, target in TARGETS.items()}


def run(setup, options):
    lines = {extreme: linebench.Line(at_conditions(setup, temp=extreme[0], vdd=extreme[1]),
                                     f"_t{extreme[0]}_v{round(extreme[1] * 1000)}".replace("-", "m"))
             for extreme in EXTREMES}
    chosen = dict(zip(EXTREMES, linebench.side_by_side(lambda extreme: calibrate(lines[extreme]), EXTREMES)))

    # the kept bands at both control ends of every other extreme
    wanted = {extreme: sorted({chosen[other][n] for other in EXTREMES if other != extreme for n in TARGETS})
              for extreme in EXTREMES}
    linebench.side_by_side(lambda job: lines[job[0]].sweep(wanted[job[0]], job[1]),
                           [(extreme, vctrl) for extreme in EXTREMES for vctrl in (LOW, HIGH)])

    misses, worst = 0, None
    for calibration in EXTREMES:
        for n, target in TARGETS.items():
            band = chosen[calibration][n]
            for extreme in EXTREMES:
                if extreme == calibration:
                    continue
                line = lines[extreme]
                points = {vctrl: line.frequency(band, vctrl) for vctrl in linebench.CONTROLS
                          if vctrl != linebench.MID_CONTROL or line.known(band, vctrl)}
                needed = linebench.needed_control(points, target)
                margin = 1000 * min(needed - LOW, HIGH - needed)
                misses += margin < 0
                worst = margin if worst is None else min(worst, margin)
                print(f"band {band:2d} kept from {calibration[0]} C, {calibration[1]} V for {target / 1e6:.0f} MHz: "
                      f"at {extreme[0]} C, {extreme[1]} V it needs VCTRL {needed:.3f} V "
                      f"({points[LOW] / 1e6:.1f} to {points[HIGH] / 1e6:.1f} MHz over the range)")
    print(f"misses = {misses}")
    print(f"worst_margin_mv = {worst:.1f}")
    print(f"settle_drift_pct = {100 * max(line.worst_drift() for line in lines.values()):.3f}")
