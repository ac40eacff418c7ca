Safvane datasheet
=================

Safvane is a multiplying DLL on SKY130 that makes the transmit clock of a serial-link PHY. From a 100 MHz
reference it gives 800 MHz at N=8 or 600 MHz at N=6, and in bypass it passes the reference through. It runs from
one 1.8 V ±5 % supply over −40 to 125 °C.

The line is an injection mux followed by two current-starved stages. It runs free for N−1 cycles, and in the
N-th the mux hands the reference edge to the line in place of the line's next edge, so the line's phase is reset
once per reference cycle. A tristate PFD compares the reference edge with the edge that the line would have made,
and a charge pump trims the line's frequency on a MIM loop capacitor, whose voltage VCTRL drives a control NMOS in
each stage directly. The rest of each stage's current comes from fixed biases that follow process, temperature
and supply so that the line's frequency at a fixed band and control moves less, and a servo moves the n-well of
the line's PMOS to take out mismatch and what the biases leave. Sixteen switched-capacitor bands cover the rest.
The line core described here is its third revision.

The IP comes in two parts. The analog core is hand-written SPICE (spice/safvane_core.spice, one subcircuit a
block in spice/). The control logic is SystemVerilog on REFCLK (rtl/safvane_ctrl.sv). It powers the core up,
picks the band and the preset by counting line cycles, trims the pump current, starts injection and watches the
lock. A discrete-time model of the loop (model/loop.py) comes with them.

Block diagram
-------------

The upper part is the core as spice/safvane_core.spice joins it, and the lower part is the logic with the
signals it exchanges with the core. Signals that carry the same name are connected.

::

                                            PD        REFCLK ─> ref_buffer ─REF─────────┐
                                             v                                          │
    PD ─> bias_vtmon ─IREF_SERVO────────> well_servo ─VNW (line PMOS wells)───┐         │
           │  │                                 ^ VBP                         v         v
           │  ├─IREF_TH ─────┐                                  ┌──────── delay_line ────────┐
           │  ├─IREF_LINE ───┼─> line_bias ─VBP─┴──────────────>│ mux ─> stage 1 ─> stage 2  ├─FB─┬─> out_buffer ─> CLKOUT
           │  └─IREF_VBP ────┘       └─VBN_FIX─────────────────>│  ^ SEL, SELB   ^ BAND[3:0] │    │
           │                              ┌─VCTRL──────────────>│  │                         │    │
           │                              │                     └──┼──┬──────────────────────┘    │
           │                              │                        │  v A                         │
           └─IREF_PUMP─> charge_pump ─> VCTRL <─ loop_filter   select_counter <─ FB ──────────────┤
                         ^ UP, DN  ^ ICP[4:0]    ^ VPRE[4:0], VPRE_EN   ^ INJ_EN, N6, BYPASS      │
                         pfd <─ REF, FB, SEL, PD_EN                                               │
                         v LEAD, LAG                        line_counter <─ FB ───────────────────┘
                                                             ^ CNT_EN, CNT_CLR  v CNT[8:0]

    rst_n, addr[3:0], wdata[7:0], wr ─> ┌──── safvane_ctrl, on REFCLK ──────┐ ─> rdata[7:0], lock, cal_fail
                                        │ sequencer, lock detector,         │
                                        │ registers, modes                  │
                                        └───────────────────────────────────┘
          to the core:   PD, BAND[3:0], ICP[4:0], VPRE[4:0], VPRE_EN, INJ_EN, PD_EN, N6, BYPASS, CNT_EN, CNT_CLR
          from the core: CNT[8:0], LEAD, LAG

bias_vtmon holds two current references. IREF (10 µA on IREF_LINE and IREF_PUMP) mixes a threshold-independent
core with a threshold-referenced one, whose current is set by the gate-source voltage of xt1 in weak inversion
across an n-diffusion resistor and falls with temperature. IREF_VBP sinks four times that current and IREF_TH
once, and IREF_SERVO is part of it and part IREF. IREF_VBP is the VBP net itself.

Each line stage is a starved inverter that slews its own ramp node (ramp1, ramp2), where the band capacitors sit,
and a plain inverter after it that gives the next stage a sharp edge. A ramp's pull-up is a starving PMOS of
10.5 µm on VBP. Its pull-down is a fixed starving NMOS of 8.8 µm on VBN_FIX beside a control NMOS of 1.95 µm whose
gate is VCTRL. No bias network sits between the loop capacitor and the line, so a pump pulse reaches the line in
the same reference cycle. A weak keeper (two 0.42 µm NMOS in series, gates on FB and MID) holds ramp2 at ground
from FB's rise until MID falls, so the wait for REF finds ramp2 at its rail.

line_bias makes the two fixed biases. IREF_VBP draws its current from VBP through an n-diffusion resistor to VDD,
so the starving PMOS see a source-gate voltage of twice xt1's gate-source voltage times a resistor ratio, about
1.30 V at tt and 1.40 V or less at every corner and temperature. It does not depend on the PMOS threshold or on
the resistor corner, it falls with temperature, and it moves with the NMOS corner the way the PMOS threshold
does. 1 pF from VBP to VDD holds it through a supply step. VBN_FIX is the gate of an NMOS diode. About 70 % of
its current is constant, mostly IREF, whose temperature slope holds the line within 3 % from −40 to 125 °C at a
fixed band and control. The rest comes from a pair of lvt NMOS in weak inversion that compares half of VDD with
VR and steers current away from the diode as VDD rises. Its tail is four IREF less what a 0.15 µm NMOS biased
near its threshold draws. That replica of the gates' NMOS is weakest at slow devices and cold, where the ring
speeds up most with VDD, so the pair is steepest there. VR (about 0.91 V at every corner and temperature) comes
from the threshold-referenced current and IREF through n-diffusion resistors and is decoupled to ground with
2 pF (0.1 µs). Nothing on the compensation path is decoupled, so VBN_FIX answers a 50 mV supply step within 2 ns
(row bias_supply_step).

well_servo compares a replica of the line's PMOS, biased on VBP with its well on VNW, with IREF_SERVO, and moves
VNW until they match (Performance describes how it behaves). The PFD sees REF and FB only while SEL is high, each
through a replica of its mux leg. line_counter is a 9-bit ripple counter of FB (bit 0 TSPC, the others static).

In the clean-clone run of commit 81f2245 (extracted line, the other blocks as schematics) the line's supply slope
at about 800 MHz is 0.45, 3.12 and 0.30 % per 100 mV at tt, ss and ff, so row line_supply is still missed at ss.
For the chip team's supply budget, a supply change shifts CLKOUT's eighth edge after an injection by about that
many ps per mV: a 5 mV, 7.1 MHz tone on the core's VDD moves it by 1.98, 3.08 and 2.57 ps per mV at tt, ss and ff
(row supply_tone). This is supply sensitivity, not random jitter. The model's error against the transistor loop
after a reference step is 39.4, 46.6 and 42.3 %, over the limit of row model_agreement, and the top of the drawn
band set is 924.4 MHz at ss (drawn_band_top).

There is no top cell that joins the core and the logic in the repository, so the chip team connects them. The
netlist names are upper case and its buses are split into bits (ICP4 is icp[4] of the logic).

Pins
----

These pins leave the IP.

.. list-table::
   :header-rows: 1
   :widths: 18 10 10 22 40

   * - pin
     - part
     - direction
     - level
     - description
   * - VDD
     - core
     - supply
     - 1.8 V ±5 %
     - supply of the analog blocks
   * - VSS
     - core
     - ground
     - 0 V
     - ground of the analog blocks, and the NMOS bodies
   * - REFCLK (refclk)
     - core and logic
     - in
     - 1.8 V CMOS clock
     - 100 MHz reference, the same net into the core and the logic
   * - CLKOUT
     - core
     - out
     - 1.8 V CMOS clock
     - line output through out_buffer, usable while LOCK is high or in bypass
   * - rst_n
     - logic
     - in
     - 1.8 V CMOS
     - asynchronous reset, active low
   * - addr[3:0], wdata[7:0], wr
     - logic
     - in
     - 1.8 V CMOS
     - register bus, written on REFCLK's rising edge while wr is high
   * - rdata[7:0]
     - logic
     - out
     - 1.8 V CMOS
     - the register at the address of the previous cycle
   * - lock
     - logic
     - out
     - 1.8 V CMOS
     - LOCK, the same as bit 0 of the status register
   * - cal_fail
     - logic
     - out
     - 1.8 V CMOS
     - CAL_FAIL, the same as bit 2 of the status register

These signals stay inside the IP, between the logic and the core. All of them are 1.8 V CMOS levels, and
none of the core's analog nodes (IREF, VNW, VBP, VBN_FIX, VCTRL) is brought out.

.. list-table::
   :header-rows: 1
   :widths: 24 16 60

   * - signal (logic, core)
     - direction
     - description
   * - pd, PD
     - logic to core
     - power-down of bias_vtmon and well_servo, high in IDLE
   * - band[3:0], BAND3 to BAND0
     - logic to core
     - band code of the line, higher is faster
   * - icp[4:0], ICP4 to ICP0
     - logic to core
     - pump current code, 3 µA a step at typical
   * - vpre[4:0], VPRE4 to VPRE0
     - logic to core
     - preset code, 0.55 V plus 22.6 mV a step
   * - vpre_en, VPRE_EN
     - logic to core
     - puts the preset on VCTRL and turns the preset string on
   * - inj_en, INJ_EN
     - logic to core
     - injection enable, from a flop on REFCLK's falling edge, taken again on FB inside select_counter
   * - pd_en, PD_EN
     - logic to core
     - PFD enable, one reference cycle after INJ_EN
   * - n6, N6
     - logic to core
     - select_counter counts 6 when high and 8 when low
   * - bypass, BYPASS
     - logic to core
     - holds SEL high so that REF passes through the line
   * - cnt_en, CNT_EN
     - logic to core
     - count window of line_counter, taken again on FB
   * - cnt_clr, CNT_CLR
     - logic to core
     - clears line_counter
   * - cnt[8:0], CNT8 to CNT0
     - core to logic
     - FB cycles counted in the last window, held still after it
   * - lead, LEAD
     - core to logic
     - the line's edge came more than about 60 ps before REF at the last injection
   * - lag, LAG
     - core to logic
     - the line's edge came more than about 60 ps after REF at the last injection

Registers
---------

The registers sit on a synchronous bus clocked by REFCLK. A write takes addr and wdata on the rising edge while
wr is high, and rdata shows the register addressed at the previous rising edge. Unused bits read 0, and so do
addresses 9 to 15, and writes to read-only bits are ignored. Registers 2 to 4 read the code in use and write the
override code, so an override code cannot be read back before it applies.

.. list-table::
   :header-rows: 1
   :widths: 8 16 8 22 10 36

   * - address
     - register
     - bits
     - access
     - reset
     - contents
   * - 0
     - control
     - 6:0
     - read and write, bit 7 reads 0
     - 0x09
     - mode and control bits, below
   * - 1
     - status
     - 7:4, 2:0
     - read, write 1 to bit 1 to clear it
     - 0x00
     - state code, cal fail, sticky loss, lock (below)
   * - 2
     - band
     - 3:0
     - read the band in use, write the override code
     - 8
     - band code
   * - 3
     - ICP
     - 4:0
     - read the code in use, write the override code
     - 15
     - pump current code
   * - 4
     - preset
     - 4:0
     - read VPRE, write the override code
     - 16
     - preset code
   * - 5
     - last count
     - 7:0
     - read
     - 0
     - CNT[7:0] of the last count window
   * - 6
     - last count, high bit
     - 0
     - read
     - 0
     - CNT[8] of the last count window
   * - 7
     - trim target
     - 7:0
     - read and write
     - 154
     - T of the pump trim, in quarters
   * - 8
     - settle time
     - 7:0
     - read and write
     - 75
     - bias settle in units of 4 REFCLK cycles

.. list-table:: Control register (address 0)
   :header-rows: 1
   :widths: 8 18 10 64

   * - bit
     - name
     - reset
     - effect
   * - 0
     - enable
     - 1
     - starts the sequence from IDLE. Clearing it powers the core down at once from any state but BYPASS.
   * - 1
     - N=6
     - 0
     - 1 selects N=6 and 0 selects N=8. A change reruns the search at the next state boundary.
   * - 2
     - bypass
     - 0
     - enters BYPASS at once from any state
   * - 3
     - auto-relock
     - 1
     - after a loss of lock, restart at the band search instead of tracking on
   * - 4
     - band override
     - 0
     - skip the band search and use the code written to address 2
   * - 5
     - preset override
     - 0
     - skip the preset search and use the code written to address 4
   * - 6
     - ICP override
     - 0
     - skip the pump trim and use the code written to address 3, also at once in TRACK and LOCKED

.. list-table:: Status register (address 1)
   :header-rows: 1
   :widths: 8 18 74

   * - bit
     - name
     - meaning
   * - 0
     - lock
     - LOCKED state, the same as the lock pin
   * - 1
     - sticky loss
     - set when lock is lost, kept until a 1 is written to this bit
   * - 2
     - cal fail
     - FAILED state, the same as the cal_fail pin
   * - 7:4
     - state
     - state code of the sequencer (table below)

Bits 1 and 3 to 6 of the control register take effect at the next state boundary when they are written in
SETTLE, BAND, PRESET, TRIM or RESTORE. In IDLE, TRACK, LOCKED, BYPASS and FAILED they take effect at once. Enable
and bypass always act at once. For example, N=6 written during the bias settle applies when SETTLE ends.
The settle time is loaded when SETTLE starts, the trim target when the trim ends, and an override code when its
step of the sequence comes round.

Operation
---------

Modes
~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 26 26 34

   * - mode
     - control bits 2 and 1
     - CLKOUT at 100 MHz
     - what the core does
   * - N=8
     - 0 and 0 (reset)
     - 800 MHz
     - select_counter injects one edge in 8
   * - N=6
     - 0 and 1
     - 600 MHz
     - select_counter injects one edge in 6
   * - bypass
     - 1, bit 1 ignored
     - REFCLK, inverted
     - SEL held high, REF passes through the mux, the line and out_buffer

A change between N=8 and N=6 stops injection and runs the sequence again from the band search. N6 itself moves
only once INJ_EN is low, so select_counter does not change its count while it injects. Bypass is described below.

Start-up
~~~~~~~~

The control register resets to enable and auto-relock at N=8, so the IP starts by itself once rst_n is
released. The sequencer then steps through the states below. The cycle counts come from the RTL, and the times
are at a 100 MHz reference.

.. list-table::
   :header-rows: 1
   :widths: 6 10 48 20 16

   * - code
     - state
     - what happens
     - REFCLK cycles
     - time
   * - 0
     - IDLE
     - PD high, preset on VCTRL at the mid code 16
     - 1 after reset
     - 10 ns
   * - 1
     - SETTLE
     - PD low, bias and well servo settle, line free at band 8 and the mid preset
     - 4 × settle time + 1 (301)
     - 3.01 µs
   * - 2
     - BAND
     - band search, 4 windows of 8 + 5 cycles
     - 52
     - 0.52 µs
   * - 3
     - PRESET
     - preset search, 5 windows of 16 + 5 cycles, a sixth at code 31 when all lower codes are slow
     - 105 (126)
     - 1.05 µs (1.26 µs)
   * - 4
     - TRIM
     - counts 4 codes below and 4 codes above the searched preset, 2 windows of 32 + 5 cycles, ICP code from
       their difference
     - 74
     - 0.74 µs
   * - 5
     - RESTORE
     - searched preset back on VCTRL while the ICP division runs
     - 7
     - 70 ns
   * - 6
     - TRACK
     - preset released, injection on, LOCK waits for 32 clean cycles
     - 3 + 32 at least
     - 0.35 µs at least
   * - 7
     - LOCKED
     - LOCK high
     - until lock is lost
     -
   * - 8
     - BYPASS
     - see Bypass
     - while the bypass bit is set
     -
   * - 9
     - FAILED
     - CAL_FAIL high, injection off, preset on
     - until a mode change, bypass or power-down
     -

From reset to LOCK this is at least 575 cycles (5.75 µs), and TRACK takes a few cycles more while the first
error decays into the PFD's window. SETTLE runs only on a cold start, so a relock or a mode change starts at BAND
and takes at least 273 cycles (2.73 µs). In the logic bench (RTL in Icarus closed around the model at its
nominal parameters), lock from reset takes 5.79 µs and relock from N=8 to N=6 takes 2.75 µs. The lock and relock
times at each process corner are rows lock_time and relock_time under Performance.

Each count window has the same shape. The new code is applied while CNT_CLR is high for three cycles, which also
lets VCTRL settle to a new preset through the DAC (about 5 kΩ into 2 pF). CNT_EN is then high for the 8, 16 or 32
cycles of the window, and one more cycle follows with both low. At the end of that cycle, a whole reference
period after CNT_EN fell, CNT goes into a register with no logic in front of it. The decision is taken from that
register at the end of the next cycle, so a window of W cycles takes W + 5.

The count needs no synchroniser, because line_counter has stopped long before the register takes it. After
CNT_EN falls the counter may still take one more FB edge, and that count then ripples through all nine bits.
Row counter_ripple holds the ripple after that late FB edge to 2.7 ns (bench line_counter, FB at 1 GHz at its
worst phase). It reads 1.77, 2.46 and 1.29 ns at tt, ss and ff on the schematic counter, in design runs of the
bench through ``signoff sim``.

The band search is a successive approximation from band 8 that ends on the band whose count at the mid preset
is nearest 8·N (64 at N=8, 48 at N=6). It keeps the last count at or below 8·N and the last one above it, which
always belong to the result and the band just above it, and takes the upper one when the two add up to 16·N or
less, so no window is added. The lock point then sits as near mid control as the bands allow, which leaves a kept
band the most room for temperature and supply. The preset search looks for the lowest code whose 16-cycle count is at least 16·N + 1 (129 at N=8,
97 at N=6). That leaves the line slightly fast at the first injection, which is harmless because a fast ring
simply waits for REF. If the search ends on code 0 with the line still fast, the band is lowered by one and the
preset search runs again, and code 31 with the line still slow raises the band. Each such step adds another
105 or 126 cycles. If two adjacent bands leave a gap around the target, the search ends on the upper band at
code 0.

The trim sets the pump current for a loop gain β = KVCO·ICP/(C·N·fref²) of 0.10. The line's gain grows with
VCTRL, so the trim measures it around the lock point: two 32-cycle windows count the line 4 codes below and 4
codes above the searched preset (0.181 V apart), moved inward together where either would leave codes 0 to 31.
Their count difference Δcount gives the local gain, and the logic sets

   ICP code = round(T·N / (4·Δcount)), held to 1 to 31,

with T from the trim target register (154 for C = 2 pF, 3 µA a step and 100 MHz). A Δcount of zero or less gives
code 31. For example, a search that ends on code 15 at N=8 counts 249 at code 11 and 267 at code 19, so
Δcount = 18 and the code is round(17.1) = 17. T scales the loop gain in proportion.

Injection starts aligned. TRACK releases the preset and requests injection, INJ_EN rises on the next falling
edge of REFCLK, and select_counter's first SEL then comes while REF is low, so the ring waits for the next REF
edge. PD_EN follows one reference cycle later, so the pump is off at the first injection and starts at the
second. LEAD and LAG pass two flops on REFCLK and are ignored for the first three cycles of TRACK. LOCK rises
after 32 consecutive cycles with neither flag.

Loss of lock and relock
~~~~~~~~~~~~~~~~~~~~~~~

In LOCKED, a cycle counts as flagged when LEAD or LAG is set. Four flagged cycles in a row drop LOCK and set the
sticky loss bit, and one clean cycle starts the count again. With auto-relock set (the reset value) the sequence
restarts at the band search without a bias settle, and LOCK returns no sooner than 241 cycles later. With
auto-relock clear the loop keeps injecting with its codes as they are, and TRACK counts 3 + 32 clean cycles
again. The sticky loss bit stays set until a 1 is written to bit 1 of the status register.

Calibration failure
~~~~~~~~~~~~~~~~~~~

CAL_FAIL means that the search could not bracket N times the reference rate with the band set. It is set when:

* the slowest band (code 0) at the lowest preset (code 0) still counts above 16·N, or
* the fastest band (code 15) at the highest preset (code 31) still counts below 16·N.

The sequencer then stays in FAILED with injection off and the preset on at its end code, so the line runs free
at an end of the band set. Auto-relock does not retry. A mode change, entering bypass or clearing enable leaves
FAILED, and CAL_FAIL clears when the next band search starts. A 60 MHz reference at N=6 asks for 360 MHz, below
every band at typical, and ends here. With the band override set the search does not change the band, so it
ends in FAILED only at band 0 or 15. At any other band it stops at preset code 0 or 31 and goes on to lock.

Bypass
~~~~~~

Bypass is a separate state, entered at once from any state when the bypass bit is written. BYPASS holds SEL
high, and REF passes through the mux, both stages and out_buffer, so CLKOUT is REFCLK inverted and delayed.
Injection and the pump are off, and the band stays as it was. VPRE_EN stays high with the last searched preset
(16 before the first search), because the loop capacitor would otherwise leak. The lock detector is held in
reset, because the PFD flags every cycle in bypass, so LOCK is low. CAL_FAIL and the sticky loss bit keep their
values, and bypass keeps the core powered even with enable clear.

Leaving bypass runs the sequence from the band search. If the bias had not finished SETTLE since its last
power-down, it runs from SETTLE, and with enable clear the logic goes to IDLE. Entering and leaving bypass is
also a way to force a new band search without a bias settle. Bypass has been run in the logic bench around the
model only. No transistor run has passed a running reference through the core in bypass.

What LOCK does not check
------------------------

LOCK only says that the PFD's window flags stayed low for 32 reference cycles. These are not checked:

* The reference rate. The search compares line cycles with N times the reference cycles, so a reference whose
  N-th multiple lies inside the band set calibrates and locks at N times its rate. A 60 MHz reference at N=8
  locks at 480 MHz in the logic bench (case reference_60mhz_n8). Only a multiple outside the band set ends in
  CAL_FAIL.
* The multiplication factor. line_counter is idle in TRACK and LOCKED, and the PFD sees only the edge that
  select_counter injects, so a count of the wrong length would lock as well. The count of N line cycles per
  reference cycle is checked by transistor runs, not in the chip.
* Errors inside the window. The window flops flag an error of more than about ±60 ps at injection. That is the
  PFD's design value and no row measures it. LOCK says nothing about jitter, the reference spur or the duty
  cycle of CLKOUT.
* Short or intermittent errors. A loss needs four flagged cycles in a row, so a loop that flags every other
  cycle keeps LOCK high. Flags in the first three cycles of TRACK are ignored.
* A loop that never locks. TRACK has no time-out and no status bit for this case, and LOCK simply stays low
  while injection goes on. The chip team should time out on LOCK itself.
* A stopped reference. The logic runs on REFCLK, so if REFCLK stops, LOCK and the other outputs keep their last
  value.
* Drift after lock. VCTRL is not watched. A line that drifts toward an end of the pump's range with temperature
  or supply keeps LOCK high until the error leaves the window, and only then is the band searched again (with
  auto-relock).
* The trim and the bias. A trim that ends at ICP code 1 or 31 is not flagged (read address 3). SETTLE is a fixed
  wait, and a bias that has not started shows up only through the counts of the search.

Performance
-----------

.. include:: datasheet_figures.rst

The table above is generated from the rows of a clean-clone CI run by scripts/datasheet_figures.py (``make
datasheet-figures``).

Rows lock_time and relock_time come from bench model at each corner. The bench closes the RTL around the model
fitted at that corner and runs lock from reset at N=8 and relock from N=8 to N=6. The lock runs with a lag
limit of zero, so any lag at injection stalls the model, and the bench counts the stalls. Bench lag, which
measures the real limit, runs only when a stall shows. The model's static offset is set to either end of row
offset_mismatch (−20 and +20 ps) in turn, and each figure is the worse of the two. Over that range the lock
moves by a few tens of ns (5.75 to 5.78 µs at nominal parameters, model runs of benches/logic/closed_loop.py),
so the part's own offset, which bench offset measures, is not measured again here. In design runs of bench model on the extracted line,
made before CNT had its own register, no stall occurred at tt, ss or ff. Lock took 5.32, 5.36 and 5.38 µs at
tt, ss and ff, and relock 2.32, 2.32 and 2.38 µs. The register added a cycle to every count window, which moved
lock from reset in the logic bench from 5.36 to 5.47 µs.

The figures below take too long for CI. Each comes from design runs of the named make target on the extracted
line, with the other blocks as schematics, and the target writes its record under doc/sweeps/.

.. list-table:: Figures from runs outside CI, extracted line
   :header-rows: 1
   :widths: 30 20 30 20

   * - Figure
     - Row or pending entry, limit
     - Value
     - Run, record
   * - share of a 100 ps reference step left at the next injection, pump off, worst of N=8 and N=6
     - line_memory, 5 %
     - 1.48 (tt), 3.24 (ss), 0.88 (ff) %, met
     - CI, bench line_memory (clean-clone run of commit 81f2245)
   * - supply slope of the line at the band and control of 800 MHz
     - line_supply, 2 % per 100 mV
     - 0.45 (tt), 3.12 (ss), 0.30 (ff) % per 100 mV, not met at ss
     - CI, bench line_supply (clean-clone run of commit 81f2245)
   * - largest lag at injection that the line recovers from
     - none, at least 100 ps
     - 283 (tt), 222 (ss), 407 (ff) ps on the second revision, not rerun since
     - ``make sweeps`` (bench lag), doc/sweeps/long.rst
   * - band chosen at one temperature and supply end and kept, 800 and 600 MHz within VCTRL 0.45 to 1.35 V at
       the other ends
     - drift_forced_lock_points, no miss
     - no miss at tt, ss and ff with the band the search keeps and with the lock forced to mid control; with the
       lock forced half a band step away 1 and 4 of 24 at ss, and one step away 5 of 24 at tt and 5 and 11 at ss
     - ``make sweeps`` (bench drift), doc/sweeps/long.rst
   * - loop near lock through a 50 mV supply step in 1 ns
     - supply_step_fourth_revision, no slip
     - 8 line cycles in every period at tt, ss and ff through the droop and the rise (largest lag 66, 149 and
       46 ps). At slow devices and −40 °C the droop makes the loop slip, and it stays slipped.
     - ``make sweeps`` (bench supply_step), doc/sweeps/long.rst
   * - hand-over to injection with INJ_EN at eight phases of FB, ss and ff
     - none (R3 of the design review), pulses on A of at least 312.5 ps, at most 1 fC into the loop filter
     - every phase passes, narrowest pulse on A 591.7 ps (ss) and 602.9 ps (ff)
     - ``make inj-phase``, doc/sweeps/inj_phase.rst
   * - static offset in mismatch samples 1 to 30, tt
     - offset_samples_30, 20 ps in every sample
     - 3 of 30 over 20 ps (samples 11, 27 and 28), worst 24.6 ps, σ 11.3 ps, so not met. CI's ten samples pass.
     - ``make offset-samples``, doc/sweeps/offset_samples.rst
   * - band set at −40 and 125 °C and at 1.71 and 1.89 V of tt, ss and ff
     - band_bottom 560 MHz, band_top 880 MHz, band_overlap 1 %
     - met in all 12 runs, with the lowest top 929 MHz (ss, 125 °C, 1.71 V), the highest bottom 494 MHz (ff,
       −40 °C, 1.89 V) and the smallest overlap 11.7 % (ss, −40 °C, 1.71 V)
     - ``make line-ends``, doc/sweeps/ends.rst

A cold start of the core on transistors at tt, with the RTL acting through ngspice's d_cosim, is run by ``make
cold-start`` and recorded in doc/sweeps/cold_start_tt.rst. Its full run of 9 µs takes over four hours and has not
finished yet. A design try with the settle register at 38 locked 4.09 µs after reset release, at band 12 and
VCTRL 0.890 V with a lock error of 6.0 ps, after a first lead that grew to 548 ps (doc/failures.rst).

The well servo holds the strength of the line's PMOS. Its replica is 16 PMOS in series, 12 µm each, with their
gates on VBP and their wells on VNW, so it is biased as the line's PMOS are. The error node integrates the
difference between the replica's current and IREF_SERVO on 1 pF, and a follower pulls VNW down from VDD until they
match. IREF_SERVO is part threshold-referenced current and part IREF, mixed so that it falls with temperature as
the replica's current does at its source-gate voltage, and the servo leaves temperature to the biases. Because
VBP already follows the NMOS corner, the PMOS current at a fixed well bias is nearly the same at ss, tt and ff,
and the servo answers mismatch and what is left. In design runs of the bias blocks VNW sits 0.08 to 0.30 V below
VDD over the corners, temperatures and supplies, inside rows servo_range and servo_headroom.

The servo's target is part a long PMOS on VBP and part the threshold-independent core's current, so slow devices
get more forward bias than typical ones and fast devices less. Its shift against the wells held is +1.51 % at ss
(+2.62 % at −40 °C) and −0.25 % at ff (−0.73 % at 125 °C and 1.71 V), the signs that rows servo_shift_slow and
servo_shift_fast ask for.

.. list-table:: Line at band 8 and mid control (MHz), extracted line, clean-clone run of commit 81f2245
   :header-rows: 1

   * - Corner
     - Servo on
     - Wells held
     - VDD − VNW, servo on
   * - tt
     - 596.4
     - 592.0
     - 0.218 V
   * - ss
     - 489.9
     - 482.6
     - 0.239 V
   * - ff
     - 731.0
     - 732.8
     - 0.191 V
   * - ratio of ff to ss
     - 1.492
     - 1.519
     -

The rows servo_slowest to open_fastest of bench line give this table. At the crossings (``make crossings`` on
the third revision) the ratio was 1.75 with the servo and 1.71 with the wells held. Over ten fixed-seed mismatch
samples at tt the same frequency spreads with σ/μ of 2.82 % with the servo and 2.73 % with the wells held (bench
line_spread in the same run), against 2 % for the row line_spread_servo. The fourth revision's line bias took
most of the spread out of VR's generator (6.97 % before), and the servo adds a little of its own target's error
because its replica sees only VBP, so the servo does not narrow what is left. Where the remaining spread sits
has not been measured yet. In the second revision the figures were 1.76 and 1.62 for the ratio and 5.8 and 4.0 %
for the spread.

.. image:: bands.png
   :alt: Band set at tt, ss and ff, extracted line

.. image:: spread_servo.png
   :alt: Line at band 8 and mid control, servo on and wells held

.. image:: lock_tt.png
   :alt: Lock transient at tt

.. image:: jitter_sources.png
   :alt: Random jitter by source, estimate

.. image:: phase_noise.png
   :alt: Phase noise by source at N=8, ss, estimate

.. image:: layout_delay_line.png
   :alt: Drawn delay line

scripts/plots.py makes the first five plots (``make plots``) from the folders of benches loop, line and model
of the clean-clone CI run of commit 2b8c452, and scripts/layout_plot.py the last (``make layout-plot``). The jitter plot gives
the integrated jitter of each source, as bench model prints it. The phase-noise plot gives the spectrum of each
source from the phase_noise.csv that bench model writes at each corner (``scripts/plots.py --phase-noise``).
The one shown is at ss, the specification's jitter corner. Both plots are estimates, made
as described below.

Estimates
---------

Random jitter and phase noise are estimates, not simulated noise. ngspice has no periodic noise analysis, and its
devices make no noise in a transient run. In the estimate (model/noise.py, run by bench model) we take the line's
impulse sensitivity from small charge kicks (0.5 fC into A, MID and FB, at eight phases of the period), all in
one transient of the free line. The device noise comes from .noise analyses at the bias points of that cycle. The
model turns both into noise of the line's period and of the output edges, resets the phase at each injection,
closes the loop and integrates from 10 kHz to 50 MHz.

The jitter figures and the phase-noise plot in Performance are such estimates. A transient run is noiseless,
so the spread of its periods is deterministic (the reference spur, the line's memory of the wait, settling) and
is not given as random jitter.

Integration notes
-----------------

Supply and ground
   The core has one VDD and one VSS, shared by the bias, the line, the pump and the output buffer. The line's
   frequency follows the supply more than the specification allows (row line_supply, not met). At ss a droop
   of 50 mV in 1 ns makes the loop slip, and it has not recovered seven reference cycles later, while a rise of
   50 mV is taken back (bench supply_step, design run of ``make sweeps`` on the extracted line, D2 in
   doc/design_review.rst). We therefore need a quiet, well decoupled 1.8 V supply for the core, kept apart from
   the PHY's switching supplies. The RTL has no power pins. It is meant for the kit's 1.8 V standard cells on
   the same supply.

Power-down
   Clearing enable puts the logic in IDLE, where PD switches off bias_vtmon and well_servo. line_bias has no
   power-down of its own, but its currents all come from bias_vtmon. Nothing then draws current from VBP, whose
   resistor pulls it to VDD and turns the starving PMOS off, and VBN_FIX loses its current. The servo opens its
   replica and lets VNW rise to VDD. VPRE_EN stays high in IDLE, so the preset string keeps drawing current and
   holds VCTRL at the mid code, and the half-VDD divider of line_bias stays across the supply. The line should
   therefore stop while PD is high, but no run has looked at CLKOUT or the supply current in IDLE.

Loop filter and other MIM
   The loop capacitor is four cap_mim_m3_1 units of 15.66 µm × 15.66 µm (981 µm², 2 pF) from VCTRL to VSS. The
   core holds about 7100 µm² of MIM in all. Most of it is in well_servo (2984 µm²: 2500 µm² of VNW decoupling to
   VDD and 484 µm² on the error node) and in line_bias (2476 µm²: 484 µm², about 1 pF, from VBP to VDD, 968 µm²,
   about 2 pF, from VR to VSS, and 1024 µm² from VDD to the supply sense's divider). VBN_FIX has no MIM of its
   own. In lock VCTRL is a high-impedance node fed only by pump pulses, and
   it drives the control NMOS of the line directly, so anything coupled onto it reaches the line in the same
   cycle. Clock and data routes must be kept off the loop capacitor and the VCTRL line.

Output load
   out_buffer is four tapered inverters whose last stage (32 µm PMOS, 16 µm NMOS) is sized for 200 fF, the PHY's
   clock input and its wire, and the benches load CLKOUT with 200 fF. A heavier load slows the edges and moves
   the duty cycle. Bench loop prints CLKOUT's duty cycle over the spur window (clkout_duty_pct). In the
   clean-clone CI run of commit 2b8c452, on the extracted line with 200 fF, it reads 49.4 % at
   tt, 50.6 % at ss and 47.1 % at ff. The IP has no duty-cycle corrector, and the specification names one as
   later work. CLKOUT runs during the search at the frequency of each band and preset tried, and in FAILED
   at an end of the band set, so the PHY must use it only while LOCK is high (or in bypass).

REFCLK input
   REFCLK enters through ref_buffer, two plain inverters (the first 1 µm PMOS and 0.5 µm NMOS) that feed the mux
   and the PFD from one edge, so a slow reference edge is timed alike in both. REFCLK must be a full-swing 1.8 V
   CMOS clock. The benches drive it at 50 % duty through a 200 Ω kit resistor and two kit inverters, and bench
   offset also runs it with 1 ns edges behind a kit resistor. No other duty cycle has been run. The logic must
   be clocked from the same REFCLK net. INJ_EN and PD_EN change on its falling edge to reach the core while REF
   is low, so the skew between the logic's clock and the core's REFCLK pin must stay small against half a
   reference period.

Logic
   The logic goes through the stock OpenROAD flow for sky130hd (flow/run.py, ``make flow``), and bench flow
   runs it in CI. The generated table under Performance gives the route violations, slacks and derate of that
   run. In a design run of flow/run.py at the current RTL the detailed route has no violations, and with a 5 %
   derate on cells and nets the worst slacks are those below. The logic takes 1768 cells and 13780 µm² in that
   run. The outputs leave their flops without a port buffer (flow/config.mk), because a port buffer left INJ_EN
   0.01 ns short of its 3 ns budget. The flow's ``make lvs`` fails as installed, so no GDS from the flow has been judged.

   .. list-table::
      :header-rows: 1

      * - corner (Liberty)
        - setup slack
        - hold slack
      * - slow (ss, 100 °C, 1.60 V)
        - +0.099 ns
        - +0.340 ns
      * - fast (ff, −40 °C, 1.95 V)
        - +0.845 ns
        - +0.165 ns

   flow/constraint.sdc holds REFCLK at 100 MHz and gives every port a budget against REFCLK's rising edge. The
   flow closes the logic against these budgets, and the chip and the core must keep to them on their side of
   each port.

   .. list-table::
      :header-rows: 1
      :widths: 26 10 64

      * - ports
        - direction
        - budget
      * - cnt[8:0]
        - in
        - settled within 9 ns of the edge that lowers CNT_EN, and not moving before 0.6 ns after the next edge
      * - lead, lag
        - in
        - set within 1.5 ns of the edge
      * - rst_n, addr[3:0], wdata[7:0], wr
        - in
        - from REFCLK flops in the chip, 0.5 to 4 ns after the edge
      * - cnt_en, cnt_clr
        - out
        - at line_counter within 2.5 ns of the edge, which leaves the count 6.5 ns of the 9 ns of CNT
      * - inj_en, pd_en and the other outputs to the core
        - out
        - at the core 3 ns before the next rising edge, which select_counter needs to take INJ_EN on FB
      * - rdata[7:0], lock, cal_fail
        - out
        - at the chip's REFCLK flops 4 ns before the next rising edge

   There is no reset synchroniser in the RTL, so rst_n must be released synchronously to REFCLK. LEAD and LAG
   pass two flops, and CNT is taken by a register a whole reference period after the window closes (Start-up).

Layout
   The delay line with its mux is drawn by layout/delay_line.py (gdstk, ``make layout``). It passes the DRC and
   LVS of signoff/line.toml, and all benches of signoff/safvane.toml simulate its extracted netlist (capacitance
   only). Its PMOS share one n-well tied to VNW, which sits up to 0.4 V below VDD, so that well must not merge
   with any n-well on VDD. The other blocks are schematics and are not drawn yet, so there is no layout, abstract
   or timing view of the whole core.

Open rows
   signoff/pending lists the rows of the specification that are not met yet and the parts not done, each with
   its reason.
