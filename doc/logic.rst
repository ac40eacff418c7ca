Control logic
=============

safvane_ctrl (rtl/safvane_ctrl.sv) brings the loop up from reset, watches its lock and holds the registers. It
is synchronous SystemVerilog on REFCLK with an asynchronous active-low reset, and it drives the analog core with
static levels. Every flop uses REFCLK's rising edge except the two that launch INJ_EN and PD_EN, which use the
falling edge.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - use
   * - refclk, rst_n
     - in
     - reference clock, asynchronous reset (active low)
   * - addr[3:0], wdata[7:0], wr
     - in
     - register bus, written on the rising edge while wr is high
   * - rdata[7:0]
     - out
     - the register at the address of the previous cycle
   * - pd
     - out
     - power-down of the bias and the servo
   * - band[3:0]
     - out
     - band code, higher is faster
   * - vpre[4:0], vpre_en
     - out
     - preset code (0.55 V plus 22.6 mV a step) and the switch that puts it on VCTRL
   * - icp[4:0]
     - out
     - pump current code, 3 µA a step at typical
   * - inj_en, pd_en
     - out
     - injection enable and PFD enable, from falling-edge flops
   * - n6, bypass
     - out
     - mode levels of select_counter
   * - cnt_en, cnt_clr
     - out
     - count window of line_counter
   * - cnt[8:0], lead, lag
     - in
     - line cycle count and the PFD's window flags, from the FB domain
   * - lock, cal_fail
     - out
     - status pins

Start-up sequence
-----------------

After reset the state machine runs the states below in order. The state code is readable in the status register.

.. list-table::
   :header-rows: 1

   * - code
     - state
     - what happens
     - length in REFCLK cycles
   * - 0
     - IDLE
     - PD high, preset on at the mid code 16
     - until enable is set
   * - 1
     - SETTLE
     - bias and well servo settle, preset at the mid code (cold start only)
     - 4 × settle time + 1 (301 after reset, 3 µs at 100 MHz)
   * - 2
     - BAND
     - band search at the mid preset
     - 4 windows of 8 + 5
   * - 3
     - PRESET
     - preset search
     - 5 windows of 16 + 5, a sixth at code 31 where needed
   * - 4
     - TRIM
     - counts 4 codes below and 4 codes above the searched preset
     - 2 windows of 32 + 5
   * - 5
     - RESTORE
     - searched preset back on VCTRL while the divider runs
     - 7
   * - 6
     - TRACK
     - preset released, injection on, waiting for lock
     - until 32 clean cycles
   * - 7
     - LOCKED
     - LOCK high
     - until four flagged cycles in a row
   * - 8
     - BYPASS
     - see Bypass
     - while the bypass bit is set
   * - 9
     - FAILED
     - CAL_FAIL high, injection off, preset on
     - until a mode change, bypass or power-down

Every count window has the same shape. The new code is applied while CNT_CLR is high for three cycles, which
also lets VCTRL settle to a new preset through the DAC's resistance (about 5 kΩ into 2 pF, so 10 ns). CNT_EN is
then high for the window's 8, 16 or 32 cycles. One more cycle with both low follows, at whose end CNT goes into a
register, and the decision is taken from that register at the end of the next cycle. A window of W cycles
therefore takes W + 5.

The band search ends on the band whose count at the mid preset is nearest 8·N (64 at N=8, 48 at N=6). This
puts the lock point as close to mid control as the bands allow, so a band kept from calibration has about
±10 % of room for temperature and supply on either side. The search is a successive approximation over four
bits from band 8, which by itself would end on the highest band counting at most 8·N. The band just above that
one is always among the four bands counted, because it is the trial at the lowest zero bit of the result. So
the logic keeps the last count at or below 8·N and the last count above it, and after the fourth window it
takes the upper band of that pair when the two counts add up to 16·N or less (a tie goes up). The comparison
needs no window of its own and is made in the decision cycle of the fourth window, so the search still takes
four windows of 8 + 5 cycles (52 cycles, 0.52 µs at 100 MHz).

The pair is held in count_low and remainder, the registers of the trim's lower count and of the divider, which
are idle during the band search. With two registers of its own (18 more flops) the OpenROAD flow left INJ_EN
0.147 ns short of its output budget at the slow corner, because that path runs from a falling-edge flop straight
to its port and any growth of the clock tree reaches it. Pinning REFCLK beside INJ_EN did not help (−0.159 ns),
since the tree's three buffer levels set the latency. Sharing the registers gives +0.076 ns (`make flow`).

The two counts of the pair do not always come from neighbouring windows. If bands 8, 4, 6 and 5 count 80, 60,
70 and 65 at N=8, the pair is band 4 from the second window and band 5 from the fourth, and 60 + 65 = 125 keeps
band 5. A side that was never counted reads 511, which keeps the lower band. This covers two ends. When every
band counted is slow the search ends on band 15, and when every one is fast it ends on band 0, which is never
counted. Band 0 is then kept even where band 1 would have been nearer, and the preset search still finds the
target, with the lock point above mid control.

A count resolves 1.6 % of the target at N=8 and 2.1 % at N=6, and the line's phase at the start of a window can
add one count. Two bands whose distances from the target differ by less than about two counts can therefore be
taken either way, so the band kept can be up to about 3 % (N=8) or 4 % (N=6) farther from the target than the
nearer one.

The preset search then looks for the lowest code whose count is at least 16·N + 1, which leaves the line
slightly fast at the first injection. A lead is harmless there, because the ring simply waits for REF. The
search is a successive approximation too, but each step counts the code one below the trial value. After five
steps the result has been counted and found fast, except when every code up to 30 was slow, and then code 31 is
counted in a sixth window.

As an example, the nominal run at N=8 (100 MHz reference, lock_n8 below) counts bands 8, 12, 10 and 11 as 54,
70, 61 and 65. Band 10 (61) and band 11 (65) bracket 64 and add up to 126, so band 11 is kept. The preset
search counts codes 15, 7, 11, 13 and 14 as 129, 120, 124, 126 and 128 against 129, so it ends on code 15, the
lowest code found fast. The first injected error is then a lead of 80 ps.

If the preset search ends on code 0 with the line still fast, and the band is not 0, the band is lowered by one
and the preset search runs again. Code 31 with the line still slow raises the band in the same way. The band
keeps moving in one direction until the preset search brackets the target or an end band is reached, so the
search cannot loop. If two adjacent bands leave a gap around the target, the search ends on the upper band at
code 0, the faster side, so the first injection is still a lead and the loop can pull VCTRL below the preset
range.

Pump trim
---------

The loop gain is β = KVCO·ICP/(C·N·fref²), and we hold it at 0.10. The control devices of the line take VCTRL on
their gates, so KVCO grows with VCTRL, and the trim has to measure it where the loop will lock. It therefore
counts the line over two 32-cycle windows, 4 codes below and 4 codes above the searched preset. The slope
between them is the local one, and the lock point lies between them. Near an end of the preset range the pair is
moved inward and stays 8 codes apart, so a searched preset of 0 to 4 is trimmed at codes 0 and 8, and 27 to 31
at codes 23 and 31. The windows give KVCO as Δcount·fref/(32·ΔV), where ΔV is the 0.181 V of 8 preset steps.
Putting this into β gives an ICP code of 38.6·N/Δcount with C = 2 pF, fref = 100 MHz and an LSB of 3 µA. The
logic computes

   ICP code = round(T·N / (4·Δcount)), held to 1 to 31,

with the trim target register T = 154 (38.5 in quarter steps). A Δcount of zero or less gives 31. The division
is a six-step restoring divider that runs during RESTORE. In the nominal N=8 run the preset search ends on code
15, the two counts at codes 11 and 19 are 249 and 267, so Δcount = 18 and the code is round(17.1) = 17.

The former trim counted 16 cycles at the fixed presets 6 and 25 (0.69 and 1.11 V). With a square-law gain that
chord is the slope at 0.9 V, so a loop that locks elsewhere gets β off by the ratio of its own slope to that
one, about 40 % low for a lock point near 0.68 V at ss in the design review. Case
trim_local_slope of the logic bench holds a table of that kind, on which the former trim sets β to 0.21 and 0.18
at N=8 and N=6, and this trim to 0.089 and 0.099.

Injection and lock
------------------

RESTORE puts the searched code back on VCTRL for 7 cycles, longer than 5·R·C (50 ns). TRACK then releases the
preset and requests injection. INJ_EN rises on the next falling edge of REFCLK, so select_counter's first SEL
comes while REF is low and the ring waits for the next REF edge. PD_EN follows one reference cycle later, so the
pump is off at that first, aligned injection and starts at the second.

LEAD and LAG are ignored for the first three cycles of TRACK, while the synchroniser fills. LOCK rises after 32
consecutive cycles without either flag. In LOCKED, four consecutive flagged cycles set the sticky loss bit and
drop LOCK. With auto-relock set the sequence restarts at the band search. Without it the loop keeps injecting
and TRACK counts clean cycles again.

Calibration failure
-------------------

A higher VCTRL makes the line faster, and so does a higher band code. The search cannot bracket the target
when even the slowest setting is too fast or even the fastest setting is too slow, so CAL_FAIL is set when:

* the slowest band (code 0) at the lowest preset (code 0) still counts above 16·N, or
* the fastest band (code 15) at the highest preset (code 31) still counts below 16·N.

With CAL_FAIL, injection stays off and the preset stays on at the end code. A 60 MHz reference at N=6 asks for
360 MHz, below every band at typical, and ends here. At N=8 the same reference asks for 480 MHz, which the bands
reach, so it locks. LOCK does not check the reference rate. Targets just inside both end bands must still lock,
which the first form of this rule, with the control polarity reversed, would have refused (C6 in the design
review). CAL_FAIL is cleared when the next band search starts.

Bypass
------

Bypass is a state of its own, entered at once from any state when the bypass bit is written. BYPASS is high, so
select_counter holds SEL high and REF passes through the line and the buffer. Injection and the pump are off,
the band is frozen, and the lock detector is held in reset with LEAD and LAG ignored, because in bypass FB is
REF through the mux and four inversions and the PFD flags every cycle. CAL_FAIL and the sticky loss bit keep their values.

VPRE_EN is high for the whole of bypass with the last searched preset code (16 before the first search),
because the loop capacitor would otherwise float with only the pump off. At 125 °C a leakage of 100 pA moves
2 pF by 50 mV per millisecond, which takes the starved stages out of their range within about 10 ms (C5 in the
design review, where R8 gives the loss-of-lock trip that the detector's reset avoids).

Leaving bypass runs the mode-change sequence from the band search once a bias settle has finished since the last
IDLE, and from SETTLE otherwise (bypass entered during SETTLE also returns through SETTLE).
Bypass overrides the enable bit, since the line must stay biased to pass REF.

Mode changes and register writes
--------------------------------

A change between N=8 and N=6 runs the sequence from the band search with injection off. N6 itself moves only
once INJ_EN is low, so select_counter never changes its modulus while injecting.

A write to the control register that arrives mid-sequence takes effect at the next state boundary. For example,
N=6 written during the bias settle applies when SETTLE ends, and N=8 written back during the preset search lets
that search finish its five windows and then restarts at the band search. In IDLE, TRACK, LOCKED, BYPASS and
FAILED the control register applies at once. Two bits act at once from any state: bypass, and enable, whose
clearing powers the core down. The settle time is loaded when SETTLE starts, the trim target when the trim
ends, and the override codes when their search step comes round. The ICP override also applies in TRACK and
LOCKED, so the bandwidth can be changed in lock.

Clock-domain crossings
----------------------

CNT, LEAD and LAG come from the FB domain. CNT needs no synchroniser, because it is taken a whole reference
period after CNT_EN fell, by a register with no logic in front of it. The counter may still take one FB edge
after CNT_EN falls and then ripples through its nine bits, which at the slowest band at ss ends about 9 ns after
the REFCLK edge that lowered CNT_EN (2.5 ns for CNT_EN to arrive, one FB period of 3.8 ns and 2.5 ns of ripple,
bench line_counter). flow/constraint.sdc gives CNT an input delay of 9 ns to match, and the comparisons work on
the register a cycle later.
LEAD and LAG are set by the PFD within a few hundred picoseconds of REFCLK's rising edge, so each passes two
flops before the lock detector sees it.

Registers
---------

.. list-table::
   :header-rows: 1

   * - address
     - register
     - access
     - reset
     - contents
   * - 0
     - control
     - read and write
     - 0x09
     - bit 0 enable, 1 N=6, 2 bypass, 3 auto-relock, 4 band override, 5 preset override, 6 ICP override
   * - 1
     - status
     - read, write 1 to bit 1 to clear it
     - 0x00
     - bit 0 lock, 1 sticky loss, 2 cal fail, 7:4 state code
   * - 2
     - band
     - read the band in use, write the override code
     - 8
     - bits 3:0
   * - 3
     - ICP
     - read the code in use, write the override code
     - 15
     - bits 4:0
   * - 4
     - preset
     - read VPRE, write the override code
     - 16
     - bits 4:0
   * - 5
     - last count
     - read
     - 0
     - CNT[7:0] of the last window
   * - 6
     - last count, high bit
     - read
     - 0
     - bit 0 is CNT[8]
   * - 7
     - trim target
     - read and write
     - 154
     - T of the pump trim, in quarters
   * - 8
     - settle time
     - read and write
     - 75
     - bias settle in units of 4 REFCLK cycles

Other addresses read 0.

Verification
------------

The logic bench (benches/logic/run.py, bench logic) runs the RTL in Icarus under cocotb, closed around the
discrete-time model of the analog core (model/loop.py). The bench drives REFCLK itself. Each cycle it reads the
RTL's outputs just before the rising edge, calls Analog.cycle, and drives CNT, LEAD and LAG back 1 ns after the
edge. The model runs at the nominal parameters of tests/cases/logic_nominal.json, a typical-like table of 16
bands from 385 to 1300 MHz with about 300 MHz/V at 800 MHz and a top band step of 9 %, 3 µA per ICP step and
2 pF. Case end_band_presets also runs on tests/cases/logic_ss.json, the table that bench model fitted at ss on
the extracted line (the design run `python3 benches/mdll.py model --corner ss --extracted delay_line --folder
build/model_ss2 --spice-jobs 1` on commit 9be30ca), with the offset set to 0 and a lag limit of 100 ps. Its bands
run from 187 MHz (band 0 at preset 0) to 880 MHz (band 15 at preset 31). Every case counts its checks, and a
case that fails stays in and is listed.

.. list-table::
   :header-rows: 1

   * - case
     - what it checks
   * - lock_n8, lock_n6
     - lock from reset within 10 µs; in every lock of every case also: every band search ends on the band that
       the model's search (loop.BandSearch) keeps from the same four counts, INJ_EN and PD_EN move only on the
       falling edge, the pump is off at the first injection, the first injected error is a lead under a quarter
       of the line period, the two trim windows sit at the searched preset −4 and +4 codes (held inside 0 to
       31), the ICP code follows the rounding above, β after trim lies in 0.061 to 0.172, and the line runs
       within 0.6 % of N·fref
   * - bypass
     - 100 cycles of bypass from lock with auto-relock set and the PFD flagging every cycle, then 30 more entered
       during a preset search with the sticky loss set: VPRE_EN high, band and preset unchanged, no loss trip,
       status kept, lock at N=8 within 3 µs after leaving
   * - mode_change
     - relock from N=8 to N=6 and back within 3 µs each, N6 moving only with injection off
   * - loss_relock
     - three flagged cycles keep LOCK, four drop it and start the search; the sticky bit and its clearing; loss
       without auto-relock; a 3 % reference step
   * - registers
     - reset values, write and read back, writes mid-sequence, overrides, last count, settle time
   * - reference_60mhz_n6
     - CAL_FAIL with injection off and the preset on, kept through bypass, cleared by a change to N=8
   * - reference_60mhz_n8
     - lock at 480 MHz
   * - end_bands
     - targets 1 % inside the bottom and top of the band set lock, targets 1 % outside end in CAL_FAIL
   * - injection_phase
     - lock from eight start phases of the line (the model's start_phase)
   * - preset_step
     - targets at ten points across one preset step, at KVCO 250 and 450 MHz/V
   * - trim_range
     - the ICP code from KVCO 5 to 1500 MHz/V, saturation and the trim codes held at 0 and 8 included
   * - trim_local_slope
     - bands 15 % apart whose KVCO grows with VCTRL above 0.75 V (a square law), locking near 1.08 V at N=8
       and N=6: β within 15 % of 0.10, where the former trim at presets 6 and 25 sets it outside 0.061 to
       0.172; and a third table locking at preset 29, trimmed at codes 23 and 31
   * - band_gap
     - a target in a gap between two bands, reached from either band, ends on the faster side
   * - band_nearest
     - bands 10 % apart with the target 4 % below a band's mid-preset rate, at N=8 and N=6, end on that band
       (the band below is 5.5 % slow, and the former search ended there); bands 12 % apart with the target 4 %
       above a band's rate end on that band (the band above is 7.7 % fast); all three lock within 10 µs
   * - end_band_presets
     - on the nominal and the ss table: a target inside band 15 below its rate at preset 0 and one inside band 0
       above its rate at preset 31 lock; 1 % above band 15 at preset 31 and 1 % below band 0 at preset 0 end in
       CAL_FAIL at those codes, with injection off and the preset on

The reset test (benches/logic/reset_test.sv) asserts reset with every input at a defined level, releases it and
counts the output bits that are ever x or z. Bench model calls closed_loop.run_case("lock_n8" or "relock_n6",
params, folder) to get the lock and relock times at each corner's fitted parameters. Before that it runs the
same band search (loop.BandSearch) on the transistor line at N=8 and N=6 to choose which bands to measure, and
gives each window the likelier of its two possible counts (the rounded one), because the logic counts a line
that starts each window at an arbitrary phase. With a plain floor the bench kept band 13 at ss and N=6, where
bands 12 and 13 run at 46.9 and 50.9 counts against 48 and the logic keeps band 12.

`make cold-start` runs the RTL once more, in Icarus inside ngspice through d_cosim, against the whole core on
transistors at tt with the extracted line. It starts from reset with nothing preset and runs 9 µs of simulated
time, which takes hours. doc/sweeps/cold_start_tt.rst records the run, failures too.

The planted fault tests/faults/logic_loss_count.patch sets the loss-of-lock count to three flags. The bench
catches it in loss_relock (two failed checks).

Results
-------

All figures come from the model closed around the RTL, in `python3 benches/logic/run.py` (the same as
`signoff sim signoff/safvane.toml logic --corner tt`), at the nominal parameters above.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - value
   * - failed checks (logic.failures)
     - 0
     - 0 of 1057
   * - cases (logic.cases)
     - at least 7
     - 16
   * - unknown output bits after reset (logic.unknown_outputs)
     - 0
     - 0
   * - latch cells (logic.latches)
     - 0
     - 0
   * - lock from reset at N=8 (logic.lock_us)
     - 10 µs
     - 5.79 µs
   * - relock from N=8 to N=6 (logic.relock_us)
     - 3 µs
     - 2.75 µs
   * - largest first injected lead over every case (logic.first_lead_max_ps)
     - a quarter of the line period
     - 196.2 ps (480 MHz from a 60 MHz reference at N=8, where the limit is 521 ps)
   * - β after trim on the square-law table, N=8 and N=6 (logic.local_slope_beta_n8, _n6)
     - 0.085 to 0.115
     - 0.089 and 0.099

In band_nearest the two targets 4 % below a band's rate lock in that band at VCTRL 0.805 V, and the target 4 %
above a band's rate locks in it at 1.018 V, against 0.91 V at the mid preset. The same case on the RTL of commit
299cb75, whose search kept the highest band at most 3 % fast, ends the first two on the band below and fails 6 of
its 54 checks. In end_band_presets the targets inside band 15 and band 0 lock in bands 13 and 3 on both tables,
and the targets outside end in CAL_FAIL at band 15 and preset 31, and at band 0 and preset 0.

Bench model closes the same RTL around the model fitted at each corner on the extracted line. The figures below
come from the design runs `python3 benches/mdll.py model --corner CORNER --extracted delay_line --folder
build/model_final_CORNER --spice-jobs 1` on commit bf4d9d5, and each time is the worse of the runs with the
static offset at −20 and +20 ps. The mid preset (code 16) sits at 0.911 V at tt, 0.868 V at ss and 0.954 V at
ff, as measured by the bench.

.. list-table::
   :header-rows: 1

   * - corner
     - band kept, N=8 and N=6
     - lock VCTRL, N=8 and N=6
     - lock from reset (limit 10 µs)
     - relock N=8 to N=6 (limit 3 µs)
   * - tt
     - 13 and 8
     - 0.861 and 0.914 V
     - 5.75 µs
     - 2.87 µs
   * - ss
     - 15 and 12
     - 0.936 and 0.902 V
     - 5.82 µs
     - 2.90 µs
   * - ff
     - 8 and 0
     - 0.944 and 0.977 V
     - 5.80 µs
     - 2.75 µs

At ff and N=6, band 1 runs at 48.6 counts and band 0 at 47.1, so band 1 usually reads 49 and the search ends on
band 0, which it never counts. In the run with +20 ps of offset the first injection there is a lag of 6.1 ps, one
check of the relock case fails, and the bench measures the lag limit (430 ps) before it takes the figures. On
these tables the former search (at most 3 % fast) would keep the same bands everywhere except there, where it
kept band 1. The former search was not run at the corners.

Lock from reset takes one cycle in IDLE after reset, 301 cycles of bias settle, 52 of band search, 105 of preset
search, 74 of trim, 7 of restore and 39 in TRACK, where the first lead of 80 ps decays inside the PFD's window and
LOCK then waits for 32 clean cycles. The 32-cycle trim windows take 32 cycles more than the 16-cycle windows of
the former trim, which moved relock from N=8 to N=6 from 2.43 to 2.75 µs. They are that long because the two
trim codes are now only 0.181 V apart: over 32 cycles the count difference (18 in the nominal run) is about as
large as the former one over 0.429 V and 16 cycles (21), so the ICP code keeps its resolution of about 5 %.
