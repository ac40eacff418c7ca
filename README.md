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
and its source. "Schematic" means the hand-written SPICE of spice/ simulated with junction areas and estimated
wire loads. No block is drawn yet, so nothing here is extracted.

| figure | row | limit | value | corner | source, run |
|---|---|---|---|---|---|
| largest phase error at injection, last 10 cycles | lock_typical | 50 ps | 17.3 ps | tt | schematic, bench loop |
| the same | lock | 50 ps | 32.2 ps (ss), 27.4 ps (ff) | ss, ff | schematic, bench loop |
| reference spur from the period sequence | ref_spur | −35 dBc | −39.0 dBc (tt), −31.0 dBc (ss), −35.5 dBc (ff) | all | schematic, bench loop |
| supply power of the locked loop, CLKOUT into 200 fF | power | 8 mW | 1.86 mW (tt), 1.69 mW (ss), 2.05 mW (ff) | all | schematic, bench loop |
| line frequency in lock | design | 800 MHz | 799.99 MHz (tt), 799.98 MHz (ss), 800.00 MHz (ff) | all | schematic, bench loop |
| loop gain per reference cycle, fitted to the settling (cycles 3 to 60) | design | 0.061 to 0.172 | 0.033 (tt), 0.022 (ss); ff rings, see below | all | schematic, bench loop |
| band set, free-running, VCTRL 0.45 to 1.35 V | band_bottom, band_top | 560 MHz, 880 MHz | 381.5 to 1281.9 MHz | tt | schematic, benches/line_tune.sp |
| KVCO at 800 MHz (band 11, VCTRL 0.9 V) | design | 250 to 450 MHz/V | 300 MHz/V | tt | schematic, benches/line_tune.sp |
| line at mid control, band 8, servo on | servo_slowest, servo_fastest | ratio 1.8 | 666.9 (tt), 583.9 (ss), 802.7 (ff) MHz, ratio 1.37 | all | schematic, benches/line_servo.sp |
| the same with the wells held at the typical servo voltage | open_slowest, open_fastest | printed | 664.2 (tt), 588.6 (ss), 828.9 (ff) MHz, ratio 1.41 | all | schematic, benches/line_servo.sp |
| SEL set path, FB fall to SEL rise | design | 300 ps at ss | 189 ps (tt), 211 ps (ss) | tt, ss | schematic, benches/select_cycles.sp |
| SEL cleared before FB falls, and the peak of A during the clear | design | positive, near 0 V | 238 ps, 0.064 V (tt); 206 ps, 0.12 V (ss) | tt, ss | schematic, benches/select_cycles.sp |
| SEL clear path, A fall to SEL fall | design | 280 ps at ss | 188 ps (tt), 243 ps (ss) | tt, ss | schematic, benches/select_cycles.sp |
| output edges into 200 fF, 20 to 80 % | design | | 57 ps rise, 42 ps fall | tt | schematic, benches/out_buffer.sp |

The tt figures of the block benches come from `signoff sim signoff/safvane.toml BENCH --corner tt`, except
benches/line_tune.sp, which was run as `ngspice -b benches/line_tune.sp` from the repository's root. The ss and
ff figures of benches/line_servo.sp come from `signoff sim` at those corners. The ss figures of
benches/select_cycles.sp come from a copy of the deck run by hand with the kit's ss section at 125 °C and 1.71 V
(nominal passives), band 12 and VCTRL 0.75 V, because that bench needs a band and VCTRL chosen for each corner.
The loop figures come from the bench loop (`benches/mdll.py loop`) in the `signoff run` of a clean clone made by
`.ci/run`, with ICP code 15 at every corner and no trim, and the bench takes 20 to 22 minutes a corner. The servo
lowers the corner ratio only from 1.41 to 1.37, because VBP follows VDD and already lines up the PMOS strength,
so the servo mostly tracks IREF.

![Band set at tt](doc/tuning_tt.png) ![Lock transient at tt](doc/lock_tt.png)

The plots are made by scripts/plots.py (`make plots`) from the tt output of benches/line_tune.sp and of a
design run of the loop bench at tt (`benches/mdll.py loop --corner tt`), whose figures equal those of the signoff
run to the last digit printed.

The loop locks at every corner, but its dynamics are not yet those of the architecture. The error decays by
only 2 to 3 % a cycle at tt and ss, against the 10 % that the loop gain aims at, and the answer to the 100 ps
reference step is not first order: at ff it rings with alternating errors (+73, −67, +56, −48 ps and so on,
decaying by about 15 % a cycle). doc/failures.rst has the suspected cause. The reference spur at ss follows its
static error of −31 ps, which the first PFD and pump do not hold to 10 ps at every corner.

The rows that are not met yet, and the parts not built yet, are in signoff/pending, which CI prints.

## Running it

The project needs the machine's stock tools on PATH: ngspice, Icarus Verilog, Yosys, the SKY130 kit under
`$PDK_ROOT`, and `signoff`, the sign-off command. signoff's last line is its verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, signoff/pending.

On a fresh machine, the typical transistor loop runs and prints its figures with

```
bash scripts/setup && make loop
```

which takes about 50 to 60 minutes on an idle machine (the band choice and the 120 reference cycles of the whole
transistor core). It ends in an error while a row it prints is still missed. The tests (pytest of the
measurements, the model and the logic bench's helpers, then `signoff run` on every configuration in signoff/)
run with

```
bash .ci/run
```

| target | what it runs |
|---|---|
| `make loop`, `make loop-ss`, `make loop-ff` | the transistor loop at one corner, through `signoff sim` |
| `make logic` | the control logic's bench around the model, the reset test and the synthesis check |
| `make sweeps` | the benches too long for CI, as design runs at tt, ss and ff: line (about 27 minutes a corner), lag (about 40), drift (about 30) and the model bench with its lock figures (over 40); logs in build/sweeps/ |
| `make benches`, `make tables`, `make plots` | block decks at tt, device tables, plots |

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
| signoff/ | the locked specification limits, the configuration and the pending list |
| doc/ | design review, design failures, the control logic, plots |
| tests/ | pytest known-answer tests, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
