"""Bench drift: a band chosen at one end of temperature and supply must still hold the target at the others."""

import linebench
from harness import at_conditions

EXTREMES = ((-40, 1.71), (-40, 1.89), (125, 1.71), (125, 1.89))
TARGETS = {8: 800e6, 6: 600e6}
LOW, HIGH = linebench.CONTROLS[0], linebench.CONTROLS[-1]

# Lock points forced away from mid control at calibration, in half band steps: the target is moved along the
# kept band toward its neighbour's mid-control frequency, by half the way or all of it.
LOCK_OFFSETS = {"mid": 0, "half_fast": 1, "half_slow": -1, "step_fast": 2, "step_slow": -2}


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


def forced_target(mid, half_steps):
    """Target that puts the kept band's lock point the given number of half band steps from mid control.

    mid maps -1, 0 and +1 to the mid-control frequencies of the slower neighbour, the kept band and the faster
    neighbour; a missing neighbour (band 0 or 15) mirrors the step on the other side."""
    if half_steps == 0:
        return mid[0]
    side = 1 if half_steps > 0 else -1
    neighbour = mid.get(side)
    step = neighbour - mid[0] if neighbour is not None else mid[0] - mid[-side]
    return mid[0] + abs(half_steps) / 2 * step


def neighbours(band):
    """The kept band's faster and slower neighbours (more band code, less capacitance, is faster)."""
    return {side: band + side for side in (-1, 1) if 0 <= band + side <= 15}


def run(setup, options):
    lines = {extreme: linebench.Line(at_conditions(setup, temp=extreme[0], vdd=extreme[1]),
                                     f"_t{extreme[0]}_v{round(extreme[1] * 1000)}".replace("-", "m"))
             for extreme in EXTREMES}
    chosen = dict(zip(EXTREMES, linebench.side_by_side(lambda extreme: calibrate(lines[extreme]), EXTREMES)))

    # the kept bands' neighbours at mid control where they were calibrated, for the forced lock points
    linebench.side_by_side(
        lambda extreme: lines[extreme].sweep(
            sorted({chosen[extreme][n] + side for n in TARGETS for side in neighbours(chosen[extreme][n])}),
            linebench.MID_CONTROL),
        EXTREMES)

    # the kept bands at both control ends of every other extreme
    wanted = {extreme: sorted({chosen[other][n] for other in EXTREMES if other != extreme for n in TARGETS})
              for extreme in EXTREMES}
    linebench.side_by_side(lambda job: lines[job[0]].sweep(wanted[job[0]], job[1]),
                           [(extreme, vctrl) for extreme in EXTREMES for vctrl in (LOW, HIGH)])

    def points(extreme, band):
        line = lines[extreme]
        return {vctrl: line.frequency(band, vctrl) for vctrl in linebench.CONTROLS
                if vctrl != linebench.MID_CONTROL or line.known(band, vctrl)}

    def margin_mv(extreme, band, target):
        needed = linebench.needed_control(points(extreme, band), target)
        return needed, 1000 * min(needed - LOW, HIGH - needed)

    misses, worst = 0, None
    forced_misses = dict.fromkeys(LOCK_OFFSETS, 0)
    forced_worst = dict.fromkeys(LOCK_OFFSETS)
    for calibration in EXTREMES:
        for n, target in TARGETS.items():
            band = chosen[calibration][n]
            mid = {side: lines[calibration].frequency(band + side, linebench.MID_CONTROL)
                   for side in (0, *neighbours(band))}
            for extreme in EXTREMES:
                if extreme == calibration:
                    continue
                needed, margin = margin_mv(extreme, band, target)
                misses += margin < 0
                worst = margin if worst is None else min(worst, margin)
                span = points(extreme, band)
                print(f"band {band:2d} kept from {calibration[0]} C, {calibration[1]} V for {target / 1e6:.0f} MHz: "
                      f"at {extreme[0]} C, {extreme[1]} V it needs VCTRL {needed:.3f} V "
                      f"({span[LOW] / 1e6:.1f} to {span[HIGH] / 1e6:.1f} MHz over the range)")
                for name, half_steps in LOCK_OFFSETS.items():
                    forced = forced_target(mid, half_steps)
                    _, margin = margin_mv(extreme, band, forced)
                    forced_misses[name] += margin < 0
                    if forced_worst[name] is None or margin < forced_worst[name]:
                        forced_worst[name] = margin
    print(f"misses = {misses}")
    print(f"worst_margin_mv = {worst:.1f}")
    for name in LOCK_OFFSETS:
        print(f"misses_lock_{name} = {forced_misses[name]}")
        print(f"worst_margin_lock_{name}_mv = {forced_worst[name]:.1f}")
    print(f"settle_drift_pct = {100 * max(line.worst_drift() for line in lines.values()):.3f}")
