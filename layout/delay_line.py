"""Safvane delay line with its injection mux, drawn into build/gds/delay_line.gds."""

import pathlib

import gdstk

GRID = 0.005
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
}

# Rows, bottom to top: well taps and VDD, PMOS, channel, NMOS, VSS, capacitor array
P_TOP = 6.3
N_BOTTOM = 8.9
LOWEST = 6.5
LOW = 6.95
MID = 7.535
HIGH = 8.1
HIGHEST = 8.55
ARRAY_Y = 12.35
PITCH = 3.2

MUX_X = 0.55
SEL_X = 0.25
SELB_X = 3.3
SLICE_X = (3.9, 13.5)
BAND_PAIRS = (6.46, 8.36)
TRUNKS = (8.8, 9.3, 9.8, 10.3)
TRUNK_LEVELS = (LOWEST, LOW, HIGH, HIGHEST)
RIGHT = SLICE_X[1] + 10.7

# Bits of the 15 units on each ramp node, by array row (nearest the stages first), and each row's two gate lines
ROW_BITS = ((3, 3, 3), (3, 3, 3), (3, 3, 2), (2, 2, 2), (1, 1, 0))
ROW_SLOTS = ((3, None), (3, None), (3, 2), (2, None), (1, 0))
SLOT_Y = (0.2, 0.585)
SWITCH_WIDTH = 0.5

# Starving and control devices of each stage, in l=0.3 fingers of the given width (um). The floorplan takes up
# to 6 PMOS fingers of 4.2 um and 5 NMOS fingers in all, fixed ones up to 2.2 um and control ones up to 1.95 um.
# A sixth NMOS finger runs stage 1 into the mux's SELB line and needs the slices moved.
STARVE_FINGERS = 3
STARVE_WIDTH = 3.5
FIXED_FINGERS = 4
FIXED_WIDTH = 2.2
CONTROL_FINGERS = 1
CONTROL_WIDTH = 1.95

# Stage switches, one finger each at minimum length
RAMP_SWITCH_P = 4
RAMP_SWITCH_N = 2

# A region between gates of different widths is wider and steps 0.1 um from the narrower gate. That keeps
# 0.075 um from the narrower gate's end cap and 0.25 um of diffusion beyond the wider gate.
REGION = 0.29
STEP_REGION = 0.36
STEP_CLEARANCE = 0.1

# Ramp2 keeper, two series fingers at minimum length and the gap between them
KEEPER_WIDTH = 0.42
KEEPER_GAP = 0.25

cell = gdstk.Cell("delay_line")
npc_boxes = []


def snap(value):
    return round(value / GRID) * GRID


def box(layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             *LAYERS[layer]))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=LAYERS[layer][0], texttype=5))


# Contacts and vias

def diffusion_contacts(x, y0, y1):
    """licons down a diffusion region centred on x, under an li strip; returns the strip's ends."""
    count = max(1, int((y1 - y0 - 0.25) / 0.34 + 1e-9) + 1)
    start = (y0 + y1 - (count * 0.34 - 0.17)) / 2
    for index in range(count):
        bottom = start + index * 0.34
        box("licon", x - 0.085, bottom, x + 0.085, bottom + 0.17)
    bottom, top = start - 0.08, start + count * 0.34 - 0.17 + 0.08
    box("li", x - 0.085, bottom, x + 0.085, top)
    return bottom, top


def gate_contact(x, y):
    square("licon", x, y, 0.17)
    box("poly", x - 0.135, y - 0.165, x + 0.135, y + 0.165)
    box("li", x - 0.085, y - 0.175, x + 0.085, y + 0.175)
    npc_boxes.append(gdstk.rectangle((x - 0.185, y - 0.185), (x + 0.185, y + 0.185)))


def mcon(x, y):
    square("mcon", x, y, 0.17)
    square("met1", x, y, 0.29)


def via1(x, y):
    square("via", x, y, 0.15)
    square("met1", x, y, 0.32)
    square("met2", x, y, 0.32)


def slot_via(x, y):
    square("via", x, y, 0.15)
    box("met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
    box("met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def via2(x, y):
    square("via2", x, y, 0.2)
    square("met2", x, y, 0.37)
    square("met3", x, y, 0.5)


def via3(x, y):
    square("via3", x, y, 0.2)
    square("met3", x, y, 0.5)
    square("met4", x, y, 0.5)


def vline(layer, x, y0, y1, width):
    box(layer, x - width / 2, y0, x + width / 2, y1)


def hline(layer, y, x0, x1, width):
    box(layer, x0, y - width / 2, x1, y + width / 2)


# Devices

def strip(x, y, width, regions, gates):
    """A diffusion strip from x: region widths with gates of the given lengths between them.

    Returns the regions' centres and the gates' x spans; each gate gets its 0.13 um end caps.
    """
    centres, spans, left = [], [], x
    for index, region in enumerate(regions):
        centres.append(left + region / 2)
        left += region
        if index < len(gates):
            spans.append((left, left + gates[index]))
            box("poly", left, y - 0.13, left + gates[index], y + width + 0.13)
            left += gates[index]
    box("diff", x, y, left, y + width)
    return centres, spans


def mim(x, y, slot):
    """One 1.44 um MIM unit with its band switch underneath, in the array cell at (x, y)."""
    slot_y = y + SLOT_Y[slot]

    # capacitor: top plate up to met4, bottom plate tab out to via2 clear of capm
    box("capm", x + 0.2, y + 0.9, x + 1.64, y + 2.34)
    box("met3", x + 0.06, y + 0.76, x + 1.78, y + 2.48)
    box("met3", x + 1.7, y + 1.765, x + 2.045, y + 2.135)
    for dx in (0.72, 1.12):
        square("via3", x + dx, y + 1.62, 0.2)

    # switch: source to the row's tap, drain up to the bottom plate, gate down to its band line
    bottom = y + 1.95 - SWITCH_WIDTH / 2
    centres, spans = strip(x + 1.255, bottom, SWITCH_WIDTH, (0.29, 0.29), (0.15,))
    source, drain = centres
    diffusion_contacts(source, bottom, bottom + SWITCH_WIDTH)
    box("li", source - 0.085, y + 1.95, source + 0.085, y + 3.04)
    diffusion_contacts(drain, bottom, bottom + SWITCH_WIDTH)
    mcon(drain, y + 1.95)
    via1(drain, y + 1.95)
    square("via2", drain + 0.04, y + 1.95, 0.2)
    box("met2", drain - 0.185, y + 1.765, drain + 0.225, y + 2.135)
    gate = sum(spans[0]) / 2
    box("poly", spans[0][0], y + 1.0, spans[0][1], bottom)
    gate_contact(gate, y + 1.085)
    box("li", gate - 0.085, slot_y - 0.085, gate + 0.085, y + 1.26)
    square("mcon", gate, slot_y, 0.17)


def tap_row(kind, x0, x1, y0, y1, rail, rail_width):
    """A tap strip from x0 to x1, contacted along its length, under a met1 rail."""
    box("tap", x0, y0, x1, y1)
    box("nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    middle = (y0 + y1) / 2
    count = int((x1 - x0 - 0.4) / 0.5) + 1
    for index in range(count):
        square("licon", x0 + 0.2 + 0.5 * index, middle, 0.17)
        if index % 2 == 0:
            square("mcon", x0 + 0.2 + 0.5 * index, middle, 0.17)
    box("li", x0 + 0.02, middle - 0.085, x0 + 0.38 + 0.5 * (count - 1), middle + 0.085)
    hline("met1", rail, x0, x1, rail_width)


# Rails and wells

def rails():
    box("nwell", 0, 0, RIGHT, P_TOP + 0.18)
    tap_row("n", 0.3, RIGHT - 0.3, 0.3, 0.71, 0.505, 0.51)
    hline("met1", 1.25, 0, RIGHT, 0.5)
    tap_row("p", 0.3, RIGHT - 0.3, 11.75, 12.16, 11.955, 0.51)
    box("psdm", 0.2, 0.835, RIGHT - 0.2, P_TOP + 0.125)
    box("nsdm", 0.2, N_BOTTOM - 0.125, RIGHT - 0.2, 11.625)
    label("met1", "VNW", 0.5, 0.505)
    label("met1", "VDD", 0.5, 1.25)
    label("met1", "VSS", 0.5, 11.955)


def to_vdd(x, bottom):
    box("li", x - 0.085, 1.0, x + 0.085, bottom + 0.1)
    square("mcon", x, 1.25, 0.17)


def to_vss(x, top):
    box("li", x - 0.085, top - 0.1, x + 0.085, 12.0)


# Injection mux

def mux():
    # The REF leg mirrors the FB leg about A, their shared drain. The PFD's replica nodes ref_r and fb_r must
    # carry the same A strap with its met1 run to stage 1, and their inputs the same FB and REF gate runs.
    regions, gates = (0.55, 0.29, 0.29, 0.29, 0.55), (0.15,) * 4
    p_centres, spans = strip(MUX_X, P_TOP - 2, 2, regions, gates)
    strip(MUX_X, N_BOTTOM, 1, regions, gates)
    gate = [sum(span) / 2 for span in spans]
    outer = (MUX_X + 0.145, MUX_X + 2.57 - 0.145)

    # supplies on the outer contacts
    for x in outer:
        diffusion_contacts(x, P_TOP - 2, P_TOP)
        to_vdd(x, P_TOP - 2)
        diffusion_contacts(x, N_BOTTOM, N_BOTTOM + 1)
        to_vss(x, N_BOTTOM + 1)

    # A, its contacts kept clear of the select gate pads beside the strips
    a = p_centres[2]
    diffusion_contacts(a, P_TOP - 1.8, P_TOP)
    diffusion_contacts(a, N_BOTTOM, N_BOTTOM + 0.8)
    box("li", a - 0.085, P_TOP - 0.1, a + 0.085, N_BOTTOM + 0.1)
    mcon(a, MID)
    hline("met1", MID, a - 0.145, SLICE_X[0] + 3.93, 0.29)
    label("met1", "A", a + 0.6, MID)

    # FB and REF gates run through the channel
    for index in (1, 3):
        box("poly", spans[index][0], P_TOP - 2 - 0.13, spans[index][1], N_BOTTOM + 1 + 0.13)
    fb_pad = gate[1] - 0.12
    gate_contact(fb_pad, HIGH)
    mcon(fb_pad, HIGH)
    hline("met1", HIGH, fb_pad - 0.145, SLICE_X[0] - 0.15 + 0.16, 0.29)
    via1(SLICE_X[0] - 0.15, HIGH)
    via2(SLICE_X[0] - 0.15, HIGH)
    ref_pad = gate[3] + 0.145
    gate_contact(ref_pad, LOW)
    mcon(ref_pad, LOW)
    hline("met1", LOW, 0, ref_pad + 0.145, 0.29)
    label("met1", "REF", 0.1, LOW)

    # SEL and SELB cross between the legs, with P pads below the strips and N pads above.
    # The P pads sit lower because a poly contact keeps 0.235 um from P+ diffusion, against 0.19 from N+.
    below, above = P_TOP - 2 - 0.32, N_BOTTOM + 1 + 0.295
    for index in (0, 2):
        box("poly", spans[index][0], below, spans[index][1], P_TOP - 2)
        box("poly", spans[index][0], N_BOTTOM + 1, spans[index][1], above)
        gate_contact(gate[index], below)
        gate_contact(gate[index], above)
        mcon(gate[index], below)
        mcon(gate[index], above)
    hline("met1", below, SEL_X, gate[0] + 0.145, 0.29)
    hline("met1", below, gate[2] - 0.145, SELB_X, 0.29)
    via1(SEL_X, below)
    via1(SELB_X, below)
    via1(gate[2], above)
    hline("met2", above, SEL_X, gate[2], 0.32)
    vline("met2", SEL_X, below, above, 0.14)
    vline("met1", gate[0], above, 10.75, 0.29)
    hline("met1", 10.75, gate[0] - 0.145, SELB_X + 0.16, 0.23)
    via1(SELB_X, 10.75)
    vline("met2", SELB_X, below, 10.75, 0.14)
    label("met2", "SEL", SEL_X, 7.6)
    label("met2", "SELB", SELB_X, 7.6)


# Stages

def region_widths(gates):
    widths = [REGION]
    for before, after in zip(gates, gates[1:]):
        widths.append(REGION if before[1] == after[1] else STEP_REGION)
    return widths + [REGION]


def stepped_strip(x, edge, side, gates):
    """A strip from x whose gates, given as (length, width), all start at the channel edge and grow up (side 1)
    or down (side -1). Returns the regions' centres, the height each region can take contacts over, and the
    gates' x spans."""
    regions = region_widths(gates)
    centres, heights, spans, left = [], [], [], x
    for index, region in enumerate(regions):
        before = gates[index - 1][1] if index > 0 else gates[0][1]
        after = gates[index][1] if index < len(gates) else gates[-1][1]
        if before == after:
            box("diff", left, edge, left + region, edge + side * before)
        else:
            step = left + STEP_CLEARANCE if before < after else left + region - STEP_CLEARANCE
            box("diff", left, edge, step, edge + side * before)
            box("diff", step, edge, left + region, edge + side * after)
        centres.append(left + region / 2)
        heights.append(min(before, after))
        left += region
        if index < len(gates):
            length, width = gates[index]
            spans.append((left, left + length))
            box("diff", left, edge, left + length, edge + side * width)
            box("poly", left, edge - side * 0.13, left + length, edge + side * (width + 0.13))
            left += length
    return centres, heights, spans


def strip_left(ramp, gates):
    """The x where a strip must start for its last region, the ramp drain, to be centred on ramp."""
    regions = region_widths(gates)
    return ramp - sum(regions) + regions[-1] / 2 - sum(length for length, _ in gates)


def stage(x, fingers, inverter_p, inverter_n, last):
    """A starved inverter driving its ramp node, then the plain inverter; input at the A pad, output to the right.

    Both strips end on the ramp drain at a fixed place, so the starving fingers grow to the left."""
    ramp = x + 4.125
    p_gates = [(0.3, STARVE_WIDTH)] * STARVE_FINGERS + [(0.15, RAMP_SWITCH_P)]
    n_gates = ([(0.3, CONTROL_WIDTH)] * CONTROL_FINGERS + [(0.3, FIXED_WIDTH)] * FIXED_FINGERS
               + [(0.15, RAMP_SWITCH_N)])
    p_left, n_left = strip_left(ramp, p_gates), strip_left(ramp, n_gates)
    p_centres, p_heights, p_spans = stepped_strip(p_left, P_TOP, -1, p_gates)
    n_centres, n_heights, n_spans = stepped_strip(n_left, N_BOTTOM, 1, n_gates)
    pads = {}

    # starving gates on a bar below to VBP
    bottom = P_TOP - STARVE_WIDTH
    box("poly", p_left - 0.45, bottom - 0.46, p_spans[STARVE_FINGERS - 1][1], bottom - 0.13)
    pads["VBP"] = (p_left - 0.265, bottom - 0.295)

    # fixed gates on a bar above to VBN_FIX, clear of the control gates' end caps
    fixed = n_spans[CONTROL_FINGERS:CONTROL_FINGERS + FIXED_FINGERS]
    bar = N_BOTTOM + max(FIXED_WIDTH, CONTROL_WIDTH + 0.21) + 0.13
    for span in fixed:
        box("poly", span[0], N_BOTTOM + FIXED_WIDTH, span[1], bar)
    box("poly", n_left - 0.385, bar, fixed[-1][1], bar + 0.33)
    pads["VBN_FIX"] = (n_left - 0.2, bar + 0.165)

    for pad_x, pad_y in pads.values():
        gate_contact(pad_x, pad_y)
        mcon(pad_x, pad_y)
        via1(pad_x, pad_y)

    # control gates on a bar below to VCTRL. The via is lifted on li so that VCTRL crosses over the NMOS
    # row: at the pad's own height its met2 ran 0.19 um from FB and took 1.0 fF from it, against 0.4 fF here.
    box("poly", n_left - 0.385, N_BOTTOM - 0.46, n_spans[CONTROL_FINGERS - 1][1], N_BOTTOM - 0.13)
    control = n_left - 0.2
    gate_contact(control, N_BOTTOM - 0.295)
    box("li", control - 0.085, N_BOTTOM - 0.295, control + 0.085, N_BOTTOM + 0.6)
    pads["VCTRL"] = (control, N_BOTTOM + 0.5)
    mcon(*pads["VCTRL"])
    via1(*pads["VCTRL"])

    # p_top and n_bot combs on li, supplies to the rails; the regions next to the switches are p_top and n_bot
    p_count, n_count = len(p_gates), len(n_gates)
    for index, centre in enumerate(p_centres[:-1]):
        _, top = diffusion_contacts(centre, P_TOP - p_heights[index], P_TOP)
        if (p_count - 1 - index) % 2:
            to_vdd(centre, P_TOP - p_heights[index])
        else:
            box("li", centre - 0.085, top - 0.1, centre + 0.085, 6.68)
    box("li", p_centres[(p_count - 1) % 2] - 0.085, 6.51, p_centres[-2] + 0.085, 6.68)
    for index, centre in enumerate(n_centres[:-1]):
        bottom, _ = diffusion_contacts(centre, N_BOTTOM, N_BOTTOM + n_heights[index])
        if (n_count - 1 - index) % 2:
            to_vss(centre, N_BOTTOM + n_heights[index])
        else:
            box("li", centre - 0.085, 8.52, centre + 0.085, bottom + 0.1)
    box("li", n_centres[(n_count - 1) % 2] - 0.085, 8.52, n_centres[-2] + 0.085, 8.69)

    # input A (or MID) on the switch gates
    switch = p_spans[-1]
    box("poly", switch[0], P_TOP, switch[1], N_BOTTOM)
    input_pad = switch[0] - 0.045
    gate_contact(input_pad, MID)
    mcon(input_pad, MID)

    # ramp node: drains joined on li, stacked up from the NMOS drain to the met4 spine of its array
    diffusion_contacts(ramp, P_TOP - RAMP_SWITCH_P, P_TOP)
    diffusion_contacts(ramp, N_BOTTOM, N_BOTTOM + RAMP_SWITCH_N)
    box("li", ramp - 0.085, P_TOP - 0.1, ramp + 0.085, N_BOTTOM + 0.1)
    tap = N_BOTTOM + 1.65
    mcon(ramp, tap)
    via1(ramp, tap)
    via2(ramp, tap)
    via3(ramp, tap)
    box("met4", ramp - 0.15, tap - 0.25, ramp + 0.15, ARRAY_Y + 4 * PITCH + 1.785)

    # output inverter, one or two fingers with the output in the middle
    left = keeper(ramp, input_pad) if last else x + 4.56
    regions = (0.29,) * (fingers + 1)
    p_width, n_width = inverter_p / fingers, inverter_n / fingers
    p_centres, spans = strip(left, P_TOP - p_width, p_width, regions, (0.15,) * fingers)
    strip(left, N_BOTTOM, n_width, regions, (0.15,) * fingers)
    for span in spans:
        box("poly", span[0], P_TOP, span[1], N_BOTTOM)
    box("poly", left + 0.11, MID - 0.165, spans[-1][1], MID + 0.165)
    gate_contact(left + 0.245, MID)
    box("li", ramp - 0.085, MID - 0.085, left + 0.33, MID + 0.085)
    output = left + 0.585
    for centre in p_centres[0::2]:
        diffusion_contacts(centre, P_TOP - p_width, P_TOP)
        to_vdd(centre, P_TOP - p_width)
        diffusion_contacts(centre, N_BOTTOM, N_BOTTOM + n_width)
        to_vss(centre, N_BOTTOM + n_width)
    diffusion_contacts(output, P_TOP - p_width, P_TOP)
    diffusion_contacts(output, N_BOTTOM, N_BOTTOM + n_width)
    box("li", output - 0.085, P_TOP - 0.1, output + 0.085, N_BOTTOM + 0.1)
    if last:
        mcon(output, HIGH)
        via1(output, HIGH)
        via2(output, HIGH)
    else:
        mcon(output, MID)
        hline("met1", MID, output - 0.145, SLICE_X[1] + 3.93, 0.29)
    return pads, output


def keeper(ramp, switch_pad):
    """Draws the ramp2 keeper on from the ramp drain along the foot of the NMOS strip, and returns where the
    output inverter starts. The FB finger shares the ramp drain and the MID finger's source is the inverter's
    first VSS region. Both gates take their contacts in the channel, so no FB or MID wire runs beside ramp2 in
    the NMOS row."""
    fb = ramp + REGION / 2 + STEP_CLEARANCE
    mid = fb + 0.15 + KEEPER_GAP
    left = mid + 0.15 + STEP_CLEARANCE
    box("diff", ramp, N_BOTTOM, left, N_BOTTOM + KEEPER_WIDTH)
    top = N_BOTTOM + KEEPER_WIDTH + 0.13

    # FB pad just under its via to the FB line, its li clear of the ramp's li at MID
    fb_pad = (fb + 0.105, HIGH - 0.13)
    box("poly", fb, fb_pad[1], fb + 0.15, top)
    gate_contact(*fb_pad)
    mcon(*fb_pad)
    via1(fb_pad[0], HIGH)
    via2(fb_pad[0], HIGH)

    # MID pad, on met1 over to the switch gates' contact. It sits as high as the NMOS row lets it, because
    # its npc must keep 0.27 um from the FB pad's, corner to corner.
    mid_pad = (mid + 0.135, N_BOTTOM - 0.28)
    box("poly", mid, mid_pad[1], mid + 0.15, top)
    gate_contact(*mid_pad)
    mcon(*mid_pad)
    vline("met1", switch_pad, MID, mid_pad[1] + 0.07, 0.14)
    hline("met1", mid_pad[1], switch_pad - 0.07, mid_pad[0], 0.14)
    return left


def stages():
    first, _ = stage(SLICE_X[0], 1, 3, 1.5, False)
    second, output = stage(SLICE_X[1], 2, 6, 3, True)
    hline("met3", HIGH, SLICE_X[0] - 0.15, output, 0.3)
    label("met3", "FB", SLICE_X[0] + 0.5, HIGH)

    # bias lines to both stages
    for name, (start, y) in first.items():
        hline("met2", y, start, second[name][0], 0.32)
        label("met2", name, start + 0.5, y)


# Band select inverters and their lines into the array

def band_inverters():
    outputs = []
    for pair, left in enumerate(BAND_PAIRS):
        x = SLICE_X[1] + left
        regions = (0.29, 0.75, 0.29)
        p_centres, spans = strip(x, P_TOP - 0.42, 0.42, regions, (0.15, 0.15))
        strip(x, N_BOTTOM, 0.42, regions, (0.15, 0.15))
        for span in spans:
            box("poly", span[0], P_TOP, span[1], N_BOTTOM)
        middle = p_centres[1]
        diffusion_contacts(middle, P_TOP - 0.42, P_TOP)
        to_vdd(middle, P_TOP - 0.42)
        diffusion_contacts(middle, N_BOTTOM, N_BOTTOM + 0.42)
        to_vss(middle, N_BOTTOM + 0.42)
        for side, pad in ((0, x + 0.485), (1, x + 1.075)):
            gate_contact(pad, MID)
            mcon(pad, MID)
            label("met1", f"BAND{2 * pair + side}", pad, MID)
            centre = p_centres[2 * side]
            diffusion_contacts(centre, P_TOP - 0.42, P_TOP)
            diffusion_contacts(centre, N_BOTTOM, N_BOTTOM + 0.42)
            box("li", centre - 0.085, P_TOP - 0.1, centre + 0.085, N_BOTTOM + 0.1)
            outputs.append(centre)
    top = ARRAY_Y + 4 * PITCH + SLOT_Y[1] + 0.2
    for output, trunk, level in zip(outputs, TRUNKS, TRUNK_LEVELS):
        trunk += SLICE_X[1]
        mcon(output, level)
        hline("met1", level, output - 0.145, trunk + 0.16, 0.29 if level in (LOW, HIGH) else 0.23)
        via1(trunk, level)
        vline("met2", trunk, level, top, 0.14)


# Capacitor arrays

def arrays():
    left, right = SLICE_X[0] - 0.6, SLICE_X[1] + 8.5
    vss_x = SLICE_X[0] - 0.4
    via1(vss_x, 11.955)
    for row, (bits, slots) in enumerate(zip(ROW_BITS, ROW_SLOTS)):
        y = ARRAY_Y + row * PITCH
        box("nsdm", SLICE_X[0] + 1.13, y + 1.325, SLICE_X[1] + 6.4 + 2.11, y + 2.575)
        tap_row("p", SLICE_X[0] - 0.2, SLICE_X[1] + 8.5, y + 2.75, y + 3.16, y + 2.955, 0.35)
        hline("met1", y + 2.955, left, right, 0.35)
        via1(vss_x, y + 2.955)
        for slot, bit in enumerate(slots):
            if bit is not None:
                hline("met1", y + SLOT_Y[slot], SLICE_X[0] + 1.3, SLICE_X[1] + TRUNKS[bit] + 0.16, 0.23)
                slot_via(SLICE_X[1] + TRUNKS[bit], y + SLOT_Y[slot])
        for origin in SLICE_X:
            box("met4", origin + 0.555, y + 1.455, origin + 6.4 + 1.285, y + 1.785)
            for column, bit in enumerate(bits):
                mim(origin + column * PITCH, y, slots.index(bit))
    vline("met2", vss_x, 11.955, ARRAY_Y + 4 * PITCH + 2.955, 0.14)


def npc():
    closed = gdstk.offset(npc_boxes, 0.135, join="miter")
    for polygon in gdstk.offset(closed, -0.135, join="miter"):
        cell.add(gdstk.Polygon(polygon.points, *LAYERS["npc"]))


def main():
    rails()
    mux()
    stages()
    band_inverters()
    arrays()
    npc()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    path = pathlib.Path("build/gds/delay_line.gds")
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)


if __name__ == "__main__":
    main()
