# Safvane

Safvane is a multiplying DLL on SKY130 that makes the 800 MHz transmit clock of a 1.6 Gb/s serial-link PHY from a
100 MHz reference (600 MHz at N=6 for 1.2 Gb/s, and a bypass), from one 1.8 V ±5 % supply over −40 to 125 °C.
A three-stage ring runs free for N−1 cycles and takes the reference edge in place of every N-th, so its phase is
reset once per reference cycle and a charge pump only has to trim its frequency. The line core described here is
its fourth revision.

Each of the two line stages is a current-starved inverter that slews its own ramp node, where the band
capacitors sit, followed by a plain inverter that gives the next stage a sharp edge. The starving PMOS take VBP,
a fixed bias referred to VDD. The pull-down is a fixed starving NMOS on VBN_FIX beside a control NMOS whose gate
is VCTRL itself. No bias network sits between the loop capacitor and the line, so a pump pulse reaches the line
within the same reference cycle. A weak keeper holds ramp2 at ground from FB's rise until MID falls, so the wait
for REF finds ramp2 at its rail.

bias_vtmon gives IREF and copies of a threshold-referenced current that falls with temperature. Four times that
current is drawn from VBP through an n-diffusion resistor in line_bias, which puts the PMOS source-gate voltage
at about 1.30 V at tt. It does not depend on the PMOS threshold or the resistor corner, and it moves with the
NMOS corner the way the PMOS threshold does. About 70 % of VBN_FIX's current is constant and sets the line's
temperature slope, so a band kept from calibration holds the line within 3 % over −40 to 125 °C. The rest comes
through a pair that compares half of VDD with a quiet, decoupled VR and takes current away as VDD rises. Its
tail is a constant current less what a replica of the gates' NMOS draws, so the correction is strongest where
the gates speed up most with supply (slow devices, cold). Nothing on that path is decoupled, and VBN_FIX answers
a supply step within 2 ns. The well servo compares a replica of the line's PMOS, biased on VBP, with IREF_SERVO and
moves the n-well of every PMOS in the line (VNW) until they match. Because VBP already follows the process, the
servo is left with mismatch and what remains. doc/datasheet.rst describes the line core in more detail.

REFCLK reaches the mux and the PFD through one input buffer (ref_buffer), so a slow reference edge is timed alike
in both. The control logic (rtl/safvane_ctrl.sv) runs the start-up, band search, pump trim, lock detection,
modes and registers, and doc/logic.rst describes it.

```
                                                     REFCLK ─> ref_buffer ─REF─────────┐
                                                                                       │
  bias_vtmon ─IREF_SERVO────────────> well_servo ─VNW (all line PMOS wells)─┐          │
       │  │                                 ^ VBP                           v          v
       │  ├─IREF_TH ─────┐                                  ┌──────── delay_line ──────────┐
       │  ├─IREF_LINE ───┼─> line_bias ─VBP─┴──────────────>│ inj_mux ─> stage1 ─> stage2  ├─FB──┬─> out_buffer ─> CLKOUT
       │  └─IREF_VBP ────┘       └─VBN_FIX─────────────────>│   ^ SEL   band caps BAND     │     │
       │                              ┌─VCTRL──────────────>│   │                          │     │
       │                              │                     └───┼──────────────────────────┘     │
       │                              │                         │                                │
       └─IREF_PUMP─> charge_pump ─> VCTRL <─ loop_filter        │                                │
                     ^ UP DN                 (MIM, preset)      │                                │
                     pfd <── REF, FB gated by SEL               │                                │
             select_counter (TSPC, N=6/8) ──────────────────────┘ <───────────────────────── FB ─┤
             line_counter (ripple, 9 bit)  <──────────────────────────────────────────────── FB ─┘
```

## Results

Each figure names its row of the specification (or "design" for a figure no row holds), the limit, the corner
and its source. The delay line is drawn (layout/delay_line.py), and every bench of signoff/safvane.toml simulates
its extracted netlist (capacitance only) with the other blocks as schematics; such figures say "extracted line".
"Schematic" means the hand-written SPICE of spice/ alone, simulated with junction areas and estimated wire loads,
before the line was drawn. Figures marked "design run" come from `python3 benches/mdll.py STAGE --corner X
--extracted delay_line` outside signoff on the circuits of this commit; the others name the run that made them.
The model figures are the discrete-time model fitted to block benches at that corner.

| figure | row | limit | value | corner | source, run |
|---|---|---|---|---|---|
| lock error in the last 10 cycles before the step | lock, lock_typical | 50 ps | 1.48 (tt), 4.88 (ss), 5.27 (ff) ps | all | extracted line, clean-clone run of commit 81f2245, bench loop |
| reference spur from the loop's period sequence | ref_spur | −35 dBc | −46.3 (tt), −41.5 (ss), −44.2 (ff) dBc | all | extracted line, clean-clone run of commit 81f2245, bench loop |
| power at 800 MHz | power | 8 mW | 2.75 mW | tt | extracted line, clean-clone run of commit 81f2245, bench loop |
| model against the transistor loop after a 100 ps reference step | model_agreement | 20 % | 39.4 (tt), 46.6 (ss), 42.3 (ff) %, not met (four attempts in doc/failures.rst) | all | model and extracted line, clean-clone run of commit 81f2245, bench loop |
| loop gain a cycle fitted to the settling, and to the step | design | plan 0.061 to 0.172 | 0.126 and 0.172 (tt), 0.085 and 0.110 (ss), 0.226 and 0.281 (ff) | all | extracted line, clean-clone run of commit 81f2245, bench loop |
| start band, VCTRL and ICP code of the loop | design | 0.45 to 1.35 V | band 13, 0.849 V, code 12 (tt); 15, 0.790 V, 22 (ss); 10, 0.888 V, 8 (ff) | all | extracted line, clean-clone run of commit 81f2245, bench loop |
| CLKOUT's duty in the spur window | design | none | 45.7 (tt), 46.0 (ss), 44.7 (ff) % | all | extracted line, clean-clone run of commit 81f2245, bench loop |
| loop bandwidth after pump trim, N=8 and N=6 | bandwidth_n8, bandwidth_n6 | 1.0 to 3.0 MHz | 1.65 and 1.86 (tt), 1.25 and 1.36 (ss), 2.25 and 2.21 (ff) MHz | all | model fitted to the extracted line, clean-clone run of commit 81f2245, bench model |
| peaking after pump trim, N=8 and N=6 | peaking_n8, peaking_n6 | 1 dB | 0.38 and 0.41 (tt), 0.29 and 0.30 (ss), 0.52 and 0.49 (ff) dB | all | model, extracted line, clean-clone run of commit 81f2245, bench model |
| integrated random jitter, 10 kHz to 50 MHz, N=8, bias nodes through the loop (an estimate) | jitter, jitter_typical_fast | 8 ps | 3.55 (tt), 4.04 (ss), 3.74 (ff) ps | all | estimate from .noise and the line's sensitivities, extracted line, clean-clone run of commit 81f2245, bench model |
| the same from VBN_FIX, VDD − VBP and VDD − VNW together | jitter_bias_nodes | 2 ps | 2.26 (tt), 1.99 (ss), 2.08 (ff) ps, not met at tt and ff | all | estimate, extracted line, clean-clone run of commit 81f2245, bench model |
| lock from reset and relock from N=8 to N=6, RTL closed around the model fitted at the corner | lock_time, relock_time | 10 and 3 µs | 5.84 and 2.88 (tt), 5.79 and 2.89 (ss), 5.82 and 2.82 (ff) µs | all | model, extracted line, clean-clone run of commit 81f2245, bench model |
| static offset, nominal, sharp and 1 ns reference edge | offset_systematic, offset_slow_edge | 10 ps | 4.95 and 6.45 (tt), 8.43 and 9.10 (ss), −1.05 and 0.65 (ff) ps | all | extracted line, clean-clone run of commit 81f2245, bench offset |
| static offset, ten mismatch samples | offset_mismatch | 20 ps | 1.83 to 23.28 ps, sample 4 over 20 ps, not met | tt | extracted line, clean-clone run of commit 81f2245, bench offset |
| share of a 100 ps reference step left at the next injection, pump off, worst of N=8 and N=6 | line_memory, line_memory_tight | 5 %, 0.5 % | 1.48 (tt), 3.24 (ss), 0.88 (ff) %, the second not met | all | extracted line, clean-clone run of commit 81f2245, bench line_memory |
| first reference cycle's share of a VCTRL step put in right after an injection, pump off, N=8 | line_first_cycle | at least 90 % | 99.4 (tt), 99.9 (ss), 100.4 (ff) % | all | extracted line, clean-clone run of commit 81f2245, bench line_memory |
| supply sensitivity at the band and control of 800 MHz | line_supply | 2 % per 100 mV | 0.45 (tt), 3.12 (ss), 0.30 (ff) %, not met at ss | all | extracted line, clean-clone run of commit 81f2245, bench line_supply |
| shift of CLKOUT's eighth edge per mV of a 5 mV, 7.1 MHz tone on the core's VDD, loop near lock | supply_tone | 2 ps/mV | 1.98 (tt), 3.08 (ss), 2.57 (ff) ps/mV, not met at ss and ff | all | extracted line, clean-clone run of commit 81f2245, bench supply_tone |
| VBN_FIX's 90 % answer to a 50 mV, 1 ns supply step | bias_supply_step | 2 ns | 1.46 (tt), 1.75 (ss), 1.52 (ff) ns | all | schematic bias, extracted line as load, clean-clone run of commit 81f2245, bench line_bias |
| the pull-ups' VSG at −40 and 125 °C, and its move from 1.71 to 1.89 V | bias_vsg, bias_vsg_supply | 1.40 V, 5 mV | 1.186 to 1.385 V; 17.4 (tt), 14.8 (ss), 20.0 (ff) mV, the second not met | all | schematic, clean-clone run of commit 81f2245, bench line_bias |
| VBP sink's VDS − VDSsat and gm/ID at 1.71 V, −40 and 125 °C | bias_sink_headroom, bias_sink_gm_id | 50 mV, 12 | 224 to 389 mV; 12.39 to 15.93 | all | schematic, clean-clone run of commit 81f2245, bench line_bias |
| band set, free-running, VCTRL 0.45 to 1.35 V | band_bottom, band_top, band_overlap | 560, 880 MHz, 1 % | 366 to 1144 MHz, 19.8 % (tt); 297 to 926 MHz, 9.8 % (ss); 449 to 1412 MHz, 33.9 % (ff) | all | extracted line, clean-clone run of commit 81f2245, bench line |
| line at mid control, band 8, servo on and wells held | goals corner_ratio, corner_ratio_open | 1.8 | 489.9 (ss) and 731.0 (ff) MHz with the servo, ratio 1.492; 482.6 and 732.8 MHz held, ratio 1.519 | all | extracted line, clean-clone run of commit 81f2245, bench line |
| servo's shift of that line against the wells held, at the corner and at its crossing | servo_shift_slow, servo_shift_slow_cold, servo_shift_fast, servo_shift_fast_hot | at least 0 (ss), at most 0 (ff) | +1.51 and +2.62 % (ss, and ss at −40 °C), −0.25 and −0.73 % (ff, and ff at 125 °C and 1.71 V) | ss, ff | extracted line, clean-clone run of commit 81f2245, bench line |
| line at band 8 and mid control, ten mismatch samples | line_spread_servo | σ/μ 2 % | σ/μ 2.82 % with the servo, 2.73 % with the wells held, not met | tt | extracted line, clean-clone run of commit 81f2245, bench line_spread |
| band 15 at VCTRL 1.35 V, ten mismatch samples | band_top_mismatch | mean − 3σ 880 MHz | mean 920.9 MHz, σ 9.3 MHz, mean − 3σ 893.0 MHz, lowest 910.3 MHz | ss | extracted line, clean-clone run of commit 81f2245, bench line_top |
| top of the drawn line's band set, band code 15, VCTRL 1.35 V | drawn_band_top | 880 MHz | 1142.6 (tt), 924.4 (ss), 1414.1 (ff) MHz | all | extracted layout, `signoff run signoff/line.toml` in the clean-clone run of commit 81f2245 |
| N=6 on transistors: line cycles a reference period, and the sign of the correction | n6_cycles, n6_correction | exactly 6, right sign | 6 in every period, right sign | all | extracted line, clean-clone run of commit 81f2245, bench loop_n6 |
| bias, servo and line settling from PD release | powerup_settle | 3 µs | 1.63 (tt), 2.05 (ss), 1.39 (ff) µs | all | extracted line, clean-clone run of commit 81f2245, bench powerup |
| well drop below VDD and reference start at both temperature and supply ends | servo_range, servo_headroom, reference_start | 0.05 to 0.4 V, 0.05 to 0.35 V, 3 µs | 0.174 to 0.253 V, 1.25 to 2.32 µs | all, at −40 and 125 °C, 1.71 and 1.89 V | schematic, benches/well_servo.sp and benches/bias_powerup.sp in the clean-clone run of commit 81f2245 |
| count ripple from the late FB edge after CNT_EN falls, FB at 1 GHz at its worst phase | counter_ripple | 2.7 ns | 1.77 (tt), 2.46 (ss), 1.29 (ff) ns; 2.71 ns at slow and cold (make crossings on the third revision) | all | schematic counter, bench line_counter in the clean-clone run of commit 81f2245 |
| logic bench closed around the model | logic_bench, logic_cases, logic_reset, logic_latches | 0 failures, 7 cases, 0 unknown bits, 0 latches | 0 failures, 16 cases, 0 unknown bits, 0 latches | tt | RTL in Icarus with the model at nominal parameters, bench logic in the clean-clone run of commit 81f2245 |
| the same lock and relock at nominal model parameters | design | 10 and 3 µs | 5.79 and 2.75 µs | nominal | RTL with the model at nominal parameters, bench logic |
| detailed-route violations, and worst setup and hold slack with a 5 % derate | route_violations, setup_slow, hold_slow, setup_fast, hold_fast, flow_derate | 0, at least 0 ns, 5 % | 0; +0.076 and +0.403 ns (slow); +0.841 and +0.113 ns (fast); 5 % | flow corners | logic, stock OpenROAD flow, bench flow in the clean-clone run of commit 81f2245 |
| band kept from calibration at one temperature and supply end, 800 and 600 MHz at the other ends | design (bench drift, outside CI) | no miss | no miss at tt, ss and ff with the band the search keeps and with the lock forced to mid; with the lock forced half a band step away 1 and 4 misses of 24 at ss, one step away 5 of 24 at tt and 5 and 11 at ss | all | extracted line, make sweeps (doc/sweeps/long.rst) |
| loop through a 50 mV supply droop and rise in 1 ns | design (bench supply_step, outside CI) | 8 line cycles every period | met at tt, ss and ff; at slow devices and −40 °C the droop slips and the loop stays slipped | all, and slow and cold | extracted line, make sweeps (doc/sweeps/long.rst) |
| band set at −40 and 125 °C and at 1.71 and 1.89 V of every corner, corner ratio over the crossings | band_bottom, band_top, band_overlap at the ends, goal corner_ratio at the crossings (outside CI) | 560, 880 MHz, 1 %, 1.8 | not recorded on the fourth revision: make crossings was stopped unfinished on a loaded machine (signoff/pending, crossings_fourth_revision); doc/crossings.rst is the third revision's | crossings | extracted line, make crossings (doc/crossings.rst) |
| lag, INJ_EN phase, offset samples, cold start (make sweeps, inj-phase, offset-samples, cold-start) | design (outside CI) | as in doc/sweeps/ | not rerun on the fourth revision; the records in doc/sweeps/ are of earlier revisions | all | doc/sweeps/ |

The jitter is an estimate: ngspice has no periodic noise analysis, so the line's impulse sensitivity comes from
small charge kicks in one transient and the device noise from .noise at the cycle's bias points. The bias nodes
(VBN_FIX, VDD − VBP and VDD − VNW) enter through their .noise densities, the line's measured period change per
volt on each and the model's loop (doc/jitter.rst). At ss the line's flicker noise (2.9 ps), the bias nodes
(2.0 ps) and the line's thermal noise (1.9 ps) lead. signoff/pending lists every row
not met yet with its reason, and doc/failures.rst the attempts at each.

![Band set](doc/bands.png) ![Lock transient at tt](doc/lock_tt.png)

![Jitter by source](doc/jitter_sources.png) ![Spread with and without the servo](doc/spread_servo.png)

scripts/plots.py makes these plots and the phase noise by source (`make plots`) from the benches loop, line
and model of the clean-clone CI run of commit 81f2245, on the extracted line. doc/datasheet_figures.rst is
generated from the rows of the same run by scripts/datasheet_figures.py (`make datasheet-figures`).
doc/datasheet.rst is the datasheet.

## Drawn delay line

layout/delay_line.py draws the line and its injection mux with gdstk into build/gds/delay_line.gds (`make layout`,
which `make signoff` runs first). The transistors sit in one row: the mux on the left, then the two stages (a
starved inverter and its output inverter each), and the four band-select inverters on the right. Every PMOS shares
one n-well, tied to VNW by a tap strip along the bottom edge, and the NMOS bodies are tapped to VSS under the rail
above the row. Each ramp node has its own array of 15 MIM units (3 columns by 5 rows) right above its stage, with
each unit's band switch drawn under it. The top plates of an array are joined on met4 straps that reach only the
outer vias, and come down to the stage's NMOS drain through one stack. Both arrays and their stacks are drawn alike,
so ramp1 and ramp2 carry the same wiring apart from stage 2's keeper.
The FB and REF legs of the mux are mirror images about A, their shared drain, and the PFD's replica nodes ref_r and
fb_r must carry the same A strap and gate runs.

In each stage the PMOS strip holds the three starving fingers (3.5 µm each) and the switch. The NMOS strip holds,
from the left, the control finger on VCTRL (1.95 µm), the four fixed fingers on VBN_FIX (2.2 µm each) and the
switch. The control finger shares n_bot with the first fixed finger, and the diffusion between them steps down to
the narrower finger. Both strips end on the ramp drain, so a change of the finger counts or widths (constants at the
top of the script) moves only their left ends. The script's comment there gives how far they can grow in this
floorplan. VBP, VBN_FIX and VCTRL each run to both stages on their own met2 line: VBP below the PMOS row, VBN_FIX
above the NMOS row and VCTRL across it. FB runs back to the mux on met3 along the channel, above the A and MID lines
on met1. VCTRL first ran beside FB in the channel and took 1.0 fF from it, against 0.1 fF now.

Stage 2 also holds the ramp2 keeper, two 0.42 µm NMOS fingers in series (xmn_keep2 on FB, xmn_keepm2 on MID). It
continues the NMOS strip to the right of the ramp drain at the keeper's width, so the FB finger shares ramp2's drain
diffusion and the MID finger's source is the first VSS region of the output inverter. Both gates come down into the
channel for their contacts. The FB pad sits just under the FB line and takes vias up to it, and MID reaches its pad
on met1 from the switch gates' contact. Nothing new runs beside ramp2 in the NMOS row, and ramp2 gains only 0.07 fF
of wire against the extraction of commit 2706e8a. To make room, stage 2's output inverter starts 0.46 µm further
right than stage 1's, and the band-select inverters sit further right to match.

### Where the drawn line loses its speed

At ss, band 15 and VCTRL 1.35 V the extracted line runs at 0.74 of its schematic, and all of that is wiring. The
schematic carries no wire loads once a block is drawn, and the extracted netlist with every wire capacitor taken out
runs slightly faster than the schematic (1251 against 1243 MHz), so the drawn diffusions cost nothing against the
schematic's ad, as, pd and ps. We found where the wiring sits by taking groups of extracted capacitors out of the
netlist and running the line again. The figures of this section come from scratch runs of benches/line_fmax.sp at ss
with edge measures added, on the extraction of commit 299cb75 (`make extracted`) and on spice/delay_line.spice.

| capacitors taken out of the extracted netlist | top band at ss | gain |
|---|---|---|
| none | 916.7 MHz | |
| every wire capacitor | 1250.9 MHz | 36.4 % |
| ramp1 and ramp2 to everything but their own units' bottom plates | 1016.5 MHz | 10.9 % |
| ramp1 and ramp2 to their own units' bottom plates | 917.9 MHz | 0.1 % |
| every unit's bottom plate to VSS | 987.8 MHz | 7.7 % |
| every unit's bottom plate to every net but its own ramp | 1016.4 MHz | 10.9 % |
| A | 961.7 MHz | 4.9 % |
| MID | 950.9 MHz | 3.7 % |
| FB | 956.4 MHz | 4.3 % |
| p_top and n_bot | 922.0 MHz | 0.6 % |

The ramp nodes, the unit plates and the three full-swing nets each cost about a tenth. An off unit loads its ramp
with its MIM in series with whatever its bottom plate sees, and each plate sees about 0.33 fF to VSS beside its
switch junction. Scratch extractions without the row's VSS rail, the band lines or the switch's source strap moved
the plates' load by 12 % at most, so most of it is the fringe of the met3 plate to the substrate. The coupling of a
ramp to its own plates costs nothing, because those plates follow the ramp while their switches are off. Scratch
Magic runs with the stack, the spine or the straps left out put about 2.0 fF of the rest of each ramp's wiring on
the stage side (drain li, the crossing of the channel and the stack), about 0.9 fF on the met4 spine and about
1.1 fF on the straps and top plates, nearly all of it to VSS.

The edges at VDD/2 show the same split. Each figure is the sum of the rising and the falling edge of the stage:

| stage, input to output | schematic | extracted | added |
|---|---|---|---|
| mux, FB to A | 193.2 ps | 223.2 ps | 30.1 ps |
| stage 1 ramp, A to ramp1 | 179.7 ps | 267.8 ps | 88.1 ps |
| stage 1 inverter, ramp1 to MID | 111.1 ps | 152.9 ps | 41.8 ps |
| stage 2 ramp, MID to ramp2 | 182.8 ps | 274.5 ps | 91.8 ps |
| stage 2 inverter, ramp2 to FB | 138.2 ps | 172.8 ps | 34.6 ps |
| period | 804.9 ps | 1091.2 ps | 286.3 ps |

Magic's extraction (capacitance only, `signoff extract signoff/line.toml delay_line`) gives these wire loads for
commit 299cb75 and for the drawing now (commit ca63a14). Plate figures are sums over a ramp's 15 units:

| net | 299cb75 | ca63a14 |
|---|---|---|
| A | 2.26 fF | 2.20 fF |
| MID | 3.04 fF | 2.86 fF |
| FB | 4.33 fF | 4.34 fF |
| ramp1, to its own plates and to the rest | 3.79 and 4.50 fF | 3.44 and 4.38 fF |
| ramp2, to its own plates and to the rest | 3.79 and 4.84 fF | 3.44 and 4.73 fF |
| ramp1's plates, to VSS and to other nets | 5.08 and 1.56 fF | 5.00 and 1.63 fF |
| ramp2's plates, to VSS and to other nets | 4.70 and 2.00 fF | 4.66 and 2.03 fF |

### What the drawing gave back, and what it held back

Each step below was checked on its own extraction (top band at ss), and bench offset was run at ss on each as a
design run (`python3 benches/mdll.py offset --corner ss --extracted delay_line --spice-jobs 2`), because a faster
line locks at ss at a lower VCTRL. The VCTRL is the one that the bench starts its slow-edge runs from.

| drawing | top band at ss | VCTRL at ss | static offset | slow edge |
|---|---|---|---|---|
| commit 299cb75 | 916.7 MHz | 0.898 V | 7.83 ps | 9.33 ps |
| FB on met3 and the met4 straps cut back (the drawing now) | 921.6 MHz | 0.887 V | 8.19 ps | 9.66 ps |
| and band switches of 0.42 µm (commit 573085e) | 936.6 MHz | 0.849 V | 9.12 ps | 10.52 ps |
| and the PMOS ramp switch folded about the ramp drain (commit ca93675) | 951.8 MHz | 0.808 V | 9.45 ps | 10.61 ps |
| the fold alone, band switches of 0.5 µm | 936.3 MHz | 0.847 V | 9.38 ps | 10.73 ps |

FB on met3 took 0.06 fF off its coupling to A and 0.19 fF off MID's. The narrower band switches (the kit's narrowest,
0.42 µm) hang less junction on the ramp through every off unit and pass a 5 fF unit in about 18 ps at ss. The fold
draws the 4 µm PMOS switch as two 2 µm fingers about the ramp drain, which halves the junction it hangs on the ramp.
Both raise the schematic too, to 1300 MHz. The two steps add 3.3 % at ss, but either one moves the lock
down far enough that bench offset's slow edge misses its 10 ps row at ss. Moving FB back to met2 does not change
that (10.74 ps at 0.814 V), so it comes from the lock point and not from the mux's wiring. They are held back
until the line bias slows the line at ss again, which raises the lock point, or until the static offset at a low
lock point is mended. Two routes were tried and dropped: MID on met2 gave 919.6 against 921.6 MHz, because it took
0.45 fF from FB's met3, and FB's met3 one track higher gave 951.1 against 951.8 MHz.

Held back, they leave the top band short of its margin over mismatch at ss. Bench line_top runs the free line in
the core at band 15 and VCTRL 1.35 V in one mismatch sample a run, and row band_top_mismatch holds its mean less
three sigma over CI's ten samples at ss to 880 MHz or more. `make line-top-samples` runs 30 samples and writes
doc/sweeps/line_top.rst:

| drawing | samples | mean | sigma | mean less three sigma | lowest |
|---|---|---|---|---|---|
| the drawing now (commit ca63a14) | 1 to 10 | 921.35 MHz | 11.45 MHz | 887.00 MHz | 912.69 MHz |
| the drawing now (commit ca63a14) | 1 to 30 | 923.34 MHz | 16.05 MHz | 875.20 MHz | 879.94 MHz |
| both steps held back (commit ca93675) | 1 to 10 | 953.41 MHz | 11.56 MHz | 918.74 MHz | 938.87 MHz |
| both steps held back (commit ca93675) | 1 to 30 | 954.05 MHz | 13.77 MHz | 912.73 MHz | 923.77 MHz |

So with the line bias of this commit, no drawing meets both the slow-edge offset at ss and 880 MHz at mean less three
sigma over 30 samples at ss.

### Checks

All the results below come from one `signoff run signoff/line.toml -j 2` on commit ca63a14, which ended in SIGNOFF
PASS.

| check (signoff/line.toml) | result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no violation |
| LVS | match, 107 devices |
| drawn_band_top, at least 880 MHz | 1169 (tt), 921.6 (ss), 1486 (ff) MHz on the extracted line |
| fault layout_select_pad | caught by Magic's rule licon.9 + psdm.5a |

The keeper costs the top band about 2 % at every corner. The same bench on the extracted line without it
(`signoff sim signoff/line.toml line` on commit 2706e8a, the last before the keeper) gives 1197 (tt), 920 (ss) and
1541 (ff) MHz. On the schematics alone it costs 2.1 % at ss (1249 MHz on 2706e8a against 1223 MHz on 67557f2, both
with `signoff sim --schematic`), so nearly all of the loss comes with the devices and little with their wiring.

Every bench of signoff/safvane.toml simulates the extracted line (its `layout` key there).

![Drawn delay line](doc/layout_delay_line.png)

The picture is made by scripts/layout_plot.py (`make layout-plot`, with KLayout's Python in $PYTHON_EXE).

## Control logic through the OpenROAD flow

flow/run.py takes rtl/safvane_ctrl.sv through the stock OpenROAD flow for sky130hd, from Yosys (with its slang
front end) to detailed routing and the final report. The flow's own files stay in $FLOW_HOME, and everything it
writes goes to build/flow/. The design's part is flow/config.mk and flow/constraint.sdc, which holds REFCLK at
100 MHz, the 5 % derate and the budgets of every port, each with its reason. The flow repairs the slow
(ss_100C_1v60) and fast (ff_n40C_1v95) corners together, with 0.1 ns of hold margin.

The script reads its figures from the flow's reports. Violations come from the detailed router's DRC report,
checked against the count in its log. After the final extraction, flow/corner_reports.tcl writes the worst
path of each path group at each corner and the constraints as the timer holds them, so the derate is read back
from what was applied. Recovery and removal of the asynchronous reset count with setup and hold. A missing
report or a line the script cannot read stops it with an error. The flow's `make lvs` fails as installed, so
its DRC report and routing check stand for the layout, and no GDS from it is judged.

In the run of the results table, the flow took 286 s with two threads. It placed 1,987 cells (190 flops, 247
repair buffers and 390 taps among them) on 14,787 µm², about half of a 29,875 µm² core. Two choices, found
in design runs of the flow, got the slow corner to close. With the kit's full adders, which take 0.75 ns a bit
there, the slowest path between registers kept 0.17 ns, and with adders built by ABC it keeps 1.7 ns. Keeping
ABC off or3, or4, nor3 and nor4, whose PMOS stacks took up to 1.1 ns, then moved the paths from CNT from
−0.16 to +0.20 ns. The worst path left is INJ_EN from the falling edge to its port.

The port budgets are requirements on the core as much as on the logic. The tightest is CNT, which must settle
within 9 ns of the edge that lowers CNT_EN, and goes straight into a register at the next edge. The logic's
CNT_EN reaches the core within 2.5 ns, the counter may take one more FB edge an FB period later (3.8 ns at the
slowest band at ss), and its ripple must then end within 2.7 ns. benches/line_counter.sp measures that ripple
with FB at 1 GHz at its worst phase (row counter_ripple). The first budget of 4 ns was missed at every corner
(doc/failures.rst, "Count still moving after its budget").

## Running it

The project needs the machine's stock tools on PATH: ngspice, Icarus Verilog, Yosys, the SKY130 kit under
`$PDK_ROOT`, and `signoff`, the sign-off command. signoff's last line is its verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, signoff/pending.

On a fresh machine, the typical transistor loop runs and prints its figures with

```
bash scripts/setup && make loop
```

which draws and extracts the delay line (`make extracted`) and then runs bench loop at tt as a design run on the
extracted line, with its decks and logs in build/loop_tt/. On a fresh clone of commit 6e45273 with an empty
HOME, on a machine whose packages were already installed and with other design runs sharing it, scripts/setup
took 3 s and `make loop` 598 s (the band choice and 82 reference cycles of the loop fixture), both ending with
exit 0. scripts/setup takes longer where it has packages to install. The run only prints the figures and ends in exit 0
once they are printed. Judging them against the rows is left to the tests, where a missed row on the pending
list (signoff/pending) leaves the verdict open and any other miss fails. The tests (pytest of the measurements,
the model and the logic bench's helpers, then `signoff run` on every configuration in signoff/) run with

```
bash .ci/run
```

signoff runs the benches and corners side by side, so bench line's parts are benches of their own (line,
line_memory, line_supply). The model measures no offset of its own: its lock figures are the worse of two runs
with the static offset at either end of row offset_mismatch (±20 ps), which moves them by a few tens of ns, so
the offset's transistor runs are made once, by bench offset. Every command bench prints its wall time (wall_time_s). The clean-clone CI run of commit
81f2245, with an empty HOME, ended with exit 0 in 59 minutes (spec check 2969 s, the three planted faults
512 s), with two to three design runs sharing the machine for most of it. The table below is from that run.
Each bench's wall time a corner (tt, ss, ff, in seconds; signoff runs up to eight at once, each with about two
ngspice runs):

| bench | tt | ss | ff |
|---|---|---|---|
| loop | 1068 | 1011 | 1867 |
| line_memory | 1100 | 1078 | 1227 |
| supply_tone | 786 | 721 | 743 |
| line_supply | 526 | 446 | 534 |
| powerup | 525 | 542 | 549 |
| line | 349 | 323 | 394 |
| model | 246 | 247 | 594 |
| offset (and each of ten samples at tt, 191 to 416) | 442 | 439 | 449 |
| loop_n6 | 214 | 150 | 291 |
| line_spread (each of ten samples at tt) | 19 to 29 | | |
| line_top (each of ten samples at ss) | | 12 to 33 | |
| flow (no corner) | 792 | | |
| logic (no corner) | 13 | | |

| target | what it runs |
|---|---|
| `make loop`, `make loop-ss`, `make loop-ff` | the transistor loop at one corner, a design run on the extracted line that prints its figures (build/loop_CORNER/) |
| `make logic` | the control logic's bench around the model, the reset test and the synthesis check |
| `make flow` | the control logic through the stock OpenROAD flow (about 5 minutes), with its DRC, slacks and derate |
| `make sweeps` | design runs on the extracted line at tt, ss and ff of lag, drift (with the lock also forced half a band step and one step from mid control) and supply_step (also at slow devices and −40 °C), which are too long for CI (about four hours on three cores); logs in build/sweeps/, written up in doc/sweeps/long.rst, failures too |
| `make benches`, `make tables`, `make plots` | block decks at tt, device tables, plots |
| `make layout`, `make layout-plot` | the drawn delay line's GDS, and its picture |
| `make line-ends` | the band set on the extracted line at −40 and 125 °C and at 1.71 and 1.89 V of tt, ss and ff (12 design runs of bench line's bands, 10 to 15 minutes each); logs in build/sweeps/, written up in doc/sweeps/ends.rst |
| `make inj-phase` | the hand-over to injection with INJ_EN at eight phases of FB at ss and ff, on the extracted line (about 30 minutes), written up in doc/sweeps/inj_phase.rst |
| `make offset-samples` | bench offset in mismatch samples 1 to 30 at tt on the extracted line, two samples at once (6 to 8 minutes a sample, so about 100 minutes), written up in doc/sweeps/offset_samples.rst, failed runs too |
| `make cold-start` | the whole transistor loop at tt from a cold start, with rtl/safvane_ctrl.sv acting in Icarus through ngspice's d_cosim, for 9 µs of simulated time (hours); it writes doc/sweeps/cold_start_tt.rst from its log, failures too |
| `make crossings` | each block deck once at slow and cold, fast and hot at 1.71 V, and devices against passives, next to tt, on the extracted line (about an hour), written up in doc/crossings.rst |

While designing, one bench runs at one corner with `signoff sim signoff/safvane.toml BENCH --corner tt`, and a
stage of the command bench runs outside signoff with `python3 benches/mdll.py STAGE --corner tt --folder DIR`.
With `--sample K` such a run gets the mismatch of signoff's sample K at that corner (the kit's mismatch switch on
and seed K), and `--spice-jobs N` keeps it to N ngspice runs at once.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one subcircuit a block, and safvane_core.spice joining them |
| rtl/ | safvane_ctrl.sv, the control logic on REFCLK |
| flow/ | the OpenROAD flow's design configuration and constraints, and run.py, which runs it and reads its reports |
| benches/ | ngspice decks of the blocks; mdll.py, the command bench, with one stage a file in benches/stages/ and shared code in harness.py and linebench.py |
| benches/logic/ | the logic's cocotb bench around the model, its runner and the reset test |
| benches/behavioural/ | ideal stand-ins used only while designing, never in a signoff bench |
| model/ | measurements on ngspice output, the discrete-time loop model (loop.py) and the jitter estimate (noise.py) |
| sizing/ | the device-table generator and its tables |
| layout/ | delay_line.py, the gdstk script of the drawn line |
| signoff/ | the locked specification limits, the two configurations and the pending list |
| doc/ | design review, design failures, the control logic, the block benches at the crossings, the records of longer sweeps (doc/sweeps/), plots |
| tests/ | pytest known-answer tests, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
