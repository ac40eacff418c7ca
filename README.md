# Safvane

Safvane is a multiplying DLL on SKY130 that makes the 800 MHz transmit clock of a 1.6 Gb/s serial-link PHY from a
100 MHz reference (600 MHz at N=6 for 1.2 Gb/s, and a bypass), from one 1.8 V ±5 % supply over −40 to 125 °C.
A three-stage ring runs free for N−1 cycles and takes the reference edge in place of every N-th, so its phase is
reset once per reference cycle and a charge pump only has to trim its frequency. A threshold-monitor current
reference and a well servo hold the strength of every PMOS in the line, so the line's frequency at a fixed band
and control moves less over process and temperature.

Each of the two line stages is a current-starved inverter that slews its own ramp node, where the band
capacitors sit, followed by a plain inverter that gives the next stage a sharp edge. A ramp node is then back at
its rail before it is switched again, so the line keeps almost nothing of how long it waited for the reference
(the first line, whose stage outputs were still moving when REF arrived, kept 19 to 50 % of a reference step).
line_bias makes VBP from a PMOS diode that carries the control current (1.2·IREF plus a current set by VCTRL),
and both VBP and VBN are decoupled. REFCLK reaches the mux and the PFD through one input buffer (ref_buffer), so
a slow reference edge is timed alike in both. The control logic (rtl/safvane_ctrl.sv) runs the start-up, band
search, pump trim, lock detection, modes and registers, and doc/logic.rst describes it.

```
            REFCLK ─> ref_buffer ─REF─┬─────────────────────────┐
                                      │                         │
  bias_vtmon ──IREF──> well_servo ──VNW (all line PMOS wells)   │
      │                  ^ VBP_MID       │                      v
      │          line_bias <── VCTRL ──┐ │   ┌──────── delay_line ──────────┐
      │            │ VBP VBN           │ └──>│ inj_mux ─> stage1 ─> stage2 ─┼─FB──┬─> out_buffer ─> CLKOUT
      │            └──────────────────────-->│   ^ SEL      band caps BAND    │     │
      │                                │     └───┼────────────────────────────┘     │
      └─IREF─> charge_pump ──> loop_filter       │                                  │
                 ^ UP DN         (MIM, preset)   │                                  │
                 pfd <── REF, FB gated by SEL    │                                  │
                                                 │                                  │
           select_counter (TSPC, N=6/8) ─────────┘ <──────────────────────── FB ────┤
           line_counter (TSPC ripple, 9 bit) <────────────────────────────── FB ────┘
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
| lock error in the last 10 cycles before the step | lock, lock_typical | 50 ps | 2.6 (tt), 4.8 (ss), 2.4 (ff) ps | all | extracted line, design runs of bench loop |
| reference spur from the loop's period sequence | ref_spur | −35 dBc | −48.5 (tt), −43.9 (ss), −50.0 (ff) dBc | all | extracted line, design runs of bench loop |
| power at 800 MHz | power | 8 mW | 2.19 (tt), 1.92 (ss), 2.48 (ff) mW | all | extracted line, design runs of bench loop |
| model against the transistor loop after a 100 ps reference step | model_agreement | 20 % | 99 (tt), 144 (ss), 52 (ff) %, not met (three attempts in doc/failures.rst) | all | model and extracted line, design runs of bench loop |
| loop gain a cycle fitted to the settling, and to the step | design | plan 0.061 to 0.172 | 0.128 and 0.237 (tt), 0.079 and 0.588 (ss), 0.177 and 0.216 (ff) | all | extracted line, design runs of bench loop |
| start band, VCTRL and ICP code of the loop | design | 0.45 to 1.35 V | band 12, 0.933 V, code 18 (tt); 15, 0.775 V, 24 (ss); 8, 0.847 V, 15 (ff) | all | extracted line, design runs of bench loop |
| loop bandwidth after pump trim, N=8 and N=6 | bandwidth_n8, bandwidth_n6 | 1.0 to 3.0 MHz | 1.670 and 1.609 (tt), 1.405 and 1.422 (ss), 2.211 and 2.265 (ff) MHz | all | model, bench model in the clean-clone run of commit 0f11ce7 |
| ICP code after trim, N=8 and N=6 | design | 1 to 31 | 20 and 17 (tt), 31 (the DAC's top) and 25 (ss), 16 and 14 (ff) | all | model, bench model in the clean-clone run of commit 0f11ce7 |
| peaking after pump trim, N=8 and N=6 | peaking_n8, peaking_n6 | 1 dB | 0.39 and 0.36 (tt), 0.33 and 0.32 (ss), 0.51 and 0.50 (ff) dB | all | model, bench model in the clean-clone run of commit 0f11ce7 |
| integrated random jitter, 10 kHz to 50 MHz, N=8 (an estimate) | jitter | 8 ps | 5.44 ps (ss); 4.24 (tt), 2.58 (ff) | all | estimate from .noise and the line's impulse sensitivity, bench model in the clean-clone run of commit 0f11ce7 |
| static offset, ten mismatch samples | offset_mismatch | 20 ps | 0.6 to 17.3 ps | tt | schematic, bench offset in the clean-clone run of commit 0f11ce7 |
| static offset, nominal, sharp and 1 ns reference edge | offset_systematic, offset_slow_edge | 10 ps | +2.8 and +3.2 (tt), +6.9 and +7.4 (ss), −5.8 and +0.4 (ff) ps | all | extracted line, design runs of bench offset |
| line at band 8 and mid control, ten mismatch samples | line_spread_servo | σ/μ 2 % | σ/μ 6.0 % with the servo, 3.6 % with the wells held | tt | schematic, bench line_spread in the clean-clone run of commit 0f11ce7 |
| share of a 100 ps reference step left at the next injection, pump off | line_memory | 5 % | 1.4 % (N=8), 3.4 % (N=6) | tt | schematic, `benches/mdll.py line --part memory` (design run) |
| supply sensitivity at a fixed band and control | line_supply | 2 % per 100 mV | 5.9 (tt), 7.4 (ss), 3.9 (ff) % | all | schematic, scratch deck (tt) and bench line (ss, ff) before the final bias |
| top of the drawn line's band set, band code 15, VCTRL 1.35 V | drawn_band_top | 880 MHz | 1172 (tt), 927 (ss), 1494 (ff) MHz | all | extracted layout, `signoff run signoff/line.toml` |
| band set, free-running, VCTRL 0.45 to 1.35 V | band_bottom, band_top | 560, 880 MHz | 388 to 1104 MHz (ss), 463 to 1551 MHz (ff) | ss, ff | schematic, `signoff sim ... line` on an intermediate bias |
| line at mid control, band 8, servo on and wells held | goals corner_ratio | 1.8 | 518 and 838 MHz at ss and ff, ratio 1.62 (1.48 with the wells held) | ss, ff | schematic, benches/line_servo.sp |
| largest lag that recovers within one reference cycle | design (lag_recovery, outside CI) | 100 ps | 284 ps | tt | schematic, `benches/mdll.py lag --corner tt` (design run) |
| N=6 on transistors: line cycles a reference period, and the sign of the correction | n6_cycles, n6_correction | exactly 6, right sign | 6 in every period, right sign | all | extracted line, design runs of bench loop_n6 |
| logic bench closed around the model | logic_bench, logic_cases, logic_reset | 0 failures, 7 cases, 0 unknown bits | 0 of 717 checks failed, 13 cases, 0 unknown bits, 0 latches | tt | RTL in Icarus with the model at nominal parameters, bench logic |
| lock from reset and relock from N=8 to N=6 | design (lock_time, relock_time need the corner's model) | 10 and 3 µs | 5.36 and 2.40 µs | nominal | RTL with the model at nominal parameters, bench logic |
| bias, servo and line settling from PD release | powerup_settle | 3 µs | 1.12 (tt), 1.07 (ss), 0.88 (ff) µs | all | schematic, bench powerup in the clean-clone run of commit 0f11ce7 |
| well drop below VDD and reference start at both temperature and supply ends | servo_range, reference_start | 0.05 to 0.4 V, 3 µs | 0.082 to 0.240 V, 0.66 to 1.52 µs | all, at −40 and 125 °C, 1.71 and 1.89 V | schematic, benches/well_servo.sp and benches/bias_powerup.sp |

The jitter is an estimate: ngspice has no periodic noise analysis, so the line's impulse sensitivity comes from
small charge kicks in one transient and the device noise from .noise at the cycle's bias points. At ss the
line's flicker noise (4.4 ps), its thermal noise (2.7 ps) and the bias (2.7 ps) lead. The supply sensitivity, the servo's spread and the
findings D1 to D11 of the review of the rebuilt line (doc/design_review.rst) are the open design work, and
signoff/pending lists every row not met yet with its reason.

![Band set at tt](doc/tuning_tt.png) ![Lock transient at tt](doc/lock_tt.png)

The two plots show the first line (before the rebuild). They are made by scripts/plots.py (`make plots`).

## Drawn delay line

layout/delay_line.py draws the line and its injection mux with gdstk into build/gds/delay_line.gds (`make layout`,
which `make signoff` runs first). The transistors sit in one row: the mux on the left, then the two stages (a
starved inverter and its output inverter each), and the four band-select inverters on the right. Every PMOS shares
one n-well, tied to VNW by a tap strip along the bottom edge, and the NMOS bodies are tapped to VSS under the rail
above the row. Each ramp node has its own array of 15 MIM units (3 columns by 5 rows) right above its stage, with
each unit's band switch drawn under it. The top plates of an array are joined on met4 and come down to the stage's
NMOS drain through one stack. Both arrays and their stacks are drawn alike, so ramp1 and ramp2 carry the same wiring.
The FB and REF legs of the mux are mirror images about A, their shared drain, and the PFD's replica nodes ref_r and
fb_r must carry the same A strap and gate runs.

Magic's extraction (capacitance only) gives these wire loads, against the estimates that spice/delay_line.spice
carried before the line was drawn (they are gone from it now):

| net | extracted | former estimate |
|---|---|---|
| A | 2.3 fF | 3 fF |
| MID | 2.5 fF | 3 fF |
| FB | 3.8 fF | 4 fF |
| ramp1 | 8.3 fF | none |
| ramp2 | 8.6 fF | none |

About 3.8 fF of each ramp node's load couples to the bottom plates of its own units. Those plates follow the ramp
while their switches are off, so that part costs little. What slows the line is the rest of the ramp wiring, and
the switch junction and bottom-plate fringe that every unit hangs on the ramp even when off, which is why the band
switches are 0.5 µm wide.

| check (signoff/line.toml) | result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no violation |
| LVS | match, 88 devices and 14 ports |
| drawn_band_top, at least 880 MHz | 1172 (tt), 927 (ss), 1494 (ff) MHz on the extracted line |
| fault layout_select_pad | caught by Magic's rule licon.9 + psdm.5a |

Every bench of signoff/safvane.toml simulates the extracted line (its `layout` key there).

![Drawn delay line](doc/layout_delay_line.png)

The picture is made by scripts/layout_plot.py (`make layout-plot`, with KLayout's Python in $PYTHON_EXE).

## Running it

The project needs the machine's stock tools on PATH: ngspice, Icarus Verilog, Yosys, the SKY130 kit under
`$PDK_ROOT`, and `signoff`, the sign-off command. signoff's last line is its verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, signoff/pending.

On a fresh machine, the typical transistor loop runs and prints its figures with

```
bash scripts/setup && make loop
```

which takes about 10 to 15 minutes on an idle machine (the band choice and 90 reference cycles of the loop
fixture). It ends in an error while a row it prints is still missed. The tests (pytest of the
measurements, the model and the logic bench's helpers, then `signoff run` on every configuration in signoff/)
run with

```
bash .ci/run
```

| target | what it runs |
|---|---|
| `make loop`, `make loop-ss`, `make loop-ff` | the transistor loop at one corner, through `signoff sim` |
| `make logic` | the control logic's bench around the model, the reset test and the synthesis check |
| `make sweeps` | the benches too long for CI, as design runs on the extracted line at tt, ss and ff: line (about 27 minutes a corner), lag (about 40), drift (about 30) and the model bench with its lock figures (over 40); logs in build/sweeps/ |
| `make benches`, `make tables`, `make plots` | block decks at tt, device tables, plots |
| `make layout`, `make layout-plot` | the drawn delay line's GDS, and its picture |
| `make line-ends` | the band set on the extracted line at −40 and 125 °C and at 1.71 and 1.89 V of tt, ss and ff (12 design runs of bench line's bands); logs in build/sweeps/ |
| `make crossings` | each block deck once at slow and cold, fast and hot at 1.71 V, and devices against passives, next to tt, on the extracted line (about an hour), written up in doc/crossings.rst |

While designing, one bench runs at one corner with `signoff sim signoff/safvane.toml BENCH --corner tt`, and a
stage of the command bench runs outside signoff with `python3 benches/mdll.py STAGE --corner tt --folder DIR`.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one subcircuit a block, and safvane_core.spice joining them |
| rtl/ | safvane_ctrl.sv, the control logic on REFCLK |
| benches/ | ngspice decks of the blocks; mdll.py, the command bench, with one stage a file in benches/stages/ and shared code in harness.py and linebench.py |
| benches/logic/ | the logic's cocotb bench around the model, its runner and the reset test |
| benches/behavioural/ | ideal stand-ins used only while designing, never in a signoff bench |
| model/ | measurements on ngspice output, the discrete-time loop model (loop.py) and the jitter estimate (noise.py) |
| sizing/ | the device-table generator and its tables |
| layout/ | delay_line.py, the gdstk script of the drawn line |
| signoff/ | the locked specification limits, the two configurations and the pending list |
| doc/ | design review, design failures, the control logic, the block benches at the crossings, plots |
| tests/ | pytest known-answer tests, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
