Design review
=============

The architecture was reviewed by reading the specification and the architecture alone and working concrete
failing cases through them. The first review found ten faults (R1 to R10), all fixed in the architecture before
any circuit was drawn. A second reading found six more cases (C1 to C6), and each was then checked with the
shortest simulation that could show it, where the part exists. The tables give each case, its severity, the fix,
and the test or run that covers it with its state. "In place" means the test or run exists in the repository.
"Pending" means it comes with the part named, and signoff/pending lists it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - R1
     - A band set of 420 to 1180 MHz (2.81:1) misses 560 to 880 MHz at a corner ratio of 1.8, and small MIM
       units spread more than the loop capacitor.
     - high
     - Band set of about 385 to 1300 MHz at typical, bottom above 380 MHz, top step about 10 %.
     - Rows band_bottom, band_top and band_overlap of bench line at every corner: met on the extracted line
       (358 to 1176 MHz at tt, 266 to 929 MHz at ss, 494 to 1495 MHz at ff). The same at the temperature and
       supply ends in make line-ends (D11).
   * - R2
     - A 3-bit preset can leave the first injection a full step slow, a lag beyond T/2 − t_set.
     - high
     - 5-bit preset DAC in 22.6 mV steps, search ending on the fast side, preset restored for 5·R·C before
       release.
     - benches/loop_filter.sp prints the preset at codes 0, 15 and 31 and its settling (in place). The logic
       bench case preset_step runs the target at ten points across one preset step at KVCO 250 and 450 MHz/V (in place, met).
   * - R3
     - INJ_EN from REFCLK logic can set SEL while REF is high, giving a runt on A and a long first pump pulse.
     - high
     - INJ_EN from a REFCLK falling-edge register, first SEL on the next FB fall, pump off until the second
       injection.
     - The loop bench starts this way at every corner. ``make inj-phase`` raises INJ_EN at eight phases of FB at
       ss and ff on the whole core with the extracted line (doc/sweeps/inj_phase.rst): met at every phase, with no
       pulse on A narrower than 592 ps against 312 ps, no charge on the first injection and 8 cycles in every
       period. The logic bench is cycle-based and has no time of INJ_EN against FB. Its case injection_phase
       starts the model at eight phases of the line, which the model's aligned start drops, so the case checks the
       sequence and not the phase (open, ``r3_logic_phase`` in signoff/pending).
   * - R4
     - A 60 MHz reference locks at N=8, so a case that expects CAL_FAIL there cannot pass.
     - high
     - The unreachable case runs at N=6 (360 MHz). A 60 MHz reference at N=8 is a case that locks.
     - Logic bench cases reference_60mhz_n6 (CAL_FAIL) and reference_60mhz_n8 (locks at 480 MHz), in place and met.
   * - R5
     - Clearing SEL on MID rising loses the race at ss and stretches the first free cycle. SELB = not(SEL) opens
       both mux legs for a moment.
     - high
     - Clear SEL once A is low and FB is high, SELB from the register and SEL = not(SELB).
     - benches/select_cycles.sp prints the clear margin and the peak of A during the clear. Row ref_spur: met
       at every corner (−48.6, −45.7 and −51.6 dBc at tt, ss and ff, bench loop).
   * - R6
     - FB's slow edge meets the mux leg and the PFD's input gate with different loads, about 29 ps of
       systematic offset.
     - high
     - The PFD takes REF and FB through replicas of the mux legs. The mux is now built as two tristate legs
       (doc/failures.rst), and the replicas copy them.
     - The loop bench measures the error at the real mux output A, so a replica that differs from the mux shows
       as error and spur. Rows offset_systematic and offset_slow_edge of bench offset: met at every corner.
   * - R7
     - Model agreement divided by the step-cycle error cannot fail.
     - medium
     - Compare the 29 errors after the step cycle, each against the mean of the 10 lock cycles, as a share of
       the largest.
     - The loop bench prints the 29 errors. tests/test_model.py holds the known-answer test where a model with β
       halved must fail. Row model_agreement is open (D3).
   * - R8
     - Entering bypass trips loss of lock and CAL_FAIL.
     - high
     - Bypass is a state of its own with the lock detector held in reset.
     - Logic bench case bypass, with auto-relock set and 100 cycles in bypass (in place, met).
   * - R9
     - The spur window carried the step transient, and the spur formula was 0.22 dB optimistic.
     - medium
     - Settle 60 cycles, then 20 spur cycles and 10 lock cycles, then the step. Spur from the period-pattern
       fundamental.
     - tests/test_measure.py reads −35.0 dBc for 21.7 ps at N=8 and 28.3 ps at N=6; the loop bench prints the
       error at the start of the spur window (both in place).
   * - R10
     - CI over its time aim.
     - medium
     - The loop bench measures only what its run needs, and every bench prints its wall time.
     - The loop bench prints wall_time_s (in place).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - C1
     - Calibrated cold, the chip warms to 125 °C at a fixed band. Nothing limits the drift, so VCTRL can leave
       the pump's range and lock is lost.
     - high
     - Budget drift at a fixed band. For each process corner, calibrate at one temperature and supply extreme,
       keep the band, and require 800 and 600 MHz within VCTRL 0.45 to 1.35 V at the others.
     - The case holds. benches/line_drift.sp, run by hand at tt, ss and ff with the band chosen at −40 °C and
       1.89 V or at 125 °C and 1.71 V, needs VCTRL outside 0.45 to 1.35 V for 800 MHz at two or more of the
       other extremes in every case (doc/failures.rst, open items). Still open, listed as ``drift_fixed_band``.
   * - C2
     - The lock-time row passes even if the bias starts late or never starts, because the model uses settled
       tuning and the loop starts from presets.
     - high
     - bias_vtmon has a start-up circuit. Bias, servo and line are simulated from the supply ramp and PD release,
       and the measured settling feeds the model's lock time.
     - benches/bias_powerup.sp (in place): IREF reaches 90 % of its final value 0.18 µs after PD release at tt,
       0.19 µs at ss and 0.16 µs at ff (hand runs). With the start-up branch removed in a scratch copy, the core
       still carries only 3 pA to 0.2 nA after 8.5 µs, so the start-up circuit is needed. Row powerup_settle
       (bench powerup, every corner): met, 1.07, 1.10 and 0.88 µs at tt, ss and ff. Bench model measures the bias
       settling at its corner and feeds it to the lock time (1.02 µs at tt).
   * - C3
     - N=6 never runs on transistors, so a counter that counts seven would ship.
     - high
     - A short transistor run at N=6 at every corner, failing unless there are exactly six output cycles per
       reference cycle and the correction has the right sign.
     - benches/select_cycles.sp prints the cycles per reference cycle. With N6 high at tt it counts exactly 6,
       also over four phases of INJ_EN (hand runs of scratch copies). Rows n6_cycles and n6_correction (bench
       loop_n6, every corner): met.
   * - C4
     - The extracted line never goes back into the loop, so routing offset on the drawn mux is missed.
     - medium
     - Once drawn, the extracted line is used in the loop and offset benches at every corner.
     - Every bench of signoff/safvane.toml simulates the drawn line's extracted netlist (capacitance), and the
       line configuration holds its DRC, LVS and top band. Met in the CI runs.
   * - C5
     - In bypass after lock the loop capacitor floats and leaks, so the starved stages leave their range.
     - medium
     - VPRE_EN is high throughout bypass with a valid preset code.
     - The leakage is real: benches/loop_filter.sp at ss (hand run) gives a droop of 49 µV/µs at 0.89 V with
       VPRE_EN low, so VCTRL reaches 0.45 V in about 9 ms. Rule in doc/logic.rst. The logic bench's bypass case
       checks VPRE_EN high throughout bypass (met). No transistor run of bypass has been made.
   * - C6
     - The CAL_FAIL rule has the control polarity reversed and rejects targets inside the end bands.
     - high
     - CAL_FAIL when the slowest band at the lowest preset is still too fast, or the fastest band at the highest
       preset is too slow. Targets inside both end bands are tested.
     - The case holds on the tuning table of benches/line_tune.sp at tt: 480 MHz (60 MHz at N=8) lies inside bands
       0 to 4, while band 0 at VCTRL 1.35 V runs at 546 MHz, so the first rule would set CAL_FAIL. Rule corrected
       in doc/logic.rst. The logic bench case end_bands runs targets just inside both end bands (in place, met).

Review of the first transistor loop
-----------------------------------

The first loop on transistors was reviewed by reading its netlists and by runs of that schematic: the core at tt
and ff with the pump off, VCTRL held and a 100 ps step in the reference's delay; the same at ff with VBP, VBN and
VNW each held by an ideal 10 nF capacitor in a diagnostic copy; the free line at tt at 1.75, 1.80 and 1.85 V;
the tt loop with a 1 ns reference edge; the free line at the crossings of process and temperature; bench
line_servo with 20 mismatch samples. Each finding has a row of the project's configuration or a run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - R11
     - The injected edge is not a full phase reset. With the pump off, 19 % (tt) to 50 % (ff) of a 100 ps
       reference step comes back at the next injection, alternating in sign, all of it in the first period after
       injection. FB stands at about 70 % of VDD when REF arrives, still charging through a starving PMOS in
       triode. Closed, the loop rings at ff and the fitted loop gain is 0.022 to 0.033.
     - high
     - Starving devices that stay in saturation over the swing, so each stage output ramps at I/C and reaches its
       rail before the next edge. Low-impedance, decoupled bias.
     - Row ``line_memory`` (line.memory_pct, 5 % or less at every corner, N=8 and N=6). The loop bench prints
       the loop gain fitted to the settling and the errors after the step.
       Met on the extracted line in make sweeps: 2.13, 3.16 and 1.51 % at tt, ss and ff, the worst of N=8 and
       N=6 (doc/sweeps/long.rst). Bench line measures it in CI at every corner.
   * - R12
     - The static offset moves with the corner (−17, −31 and −27 ps at tt, ss and ff), and the spur is −31 dBc
       at ss. The pump's dummy node follows VCTRL through a 13 kΩ follower, and the offset was trimmed by driver
       strength at tt.
     - high
     - A replica amplifier that holds the sink equal to the source at VCTRL, a dummy buffer that takes the full
       pump current, equal drivers, charge-cancelling switches and a short PFD reset.
     - Rows ``offset_systematic`` (every corner) and ``offset_mismatch`` (ten samples at tt), and ``ref_spur`` in
       the loop at every corner.
       Met in CI: 2.7, 6.6 and 5.6 ps at tt, ss and ff, 1.3 to 17.2 ps over ten samples at tt, and a spur of
       −45.7 dBc or less. In 30 samples (make offset-samples, doc/sweeps/offset_samples.rst) three exceed 20 ps,
       up to 24.6 ps (open, doc/failures.rst).
   * - R13
     - The line follows temperature and supply. Its extremes are the crossings of process and temperature (slow
       devices cold, fast devices hot), where 800 MHz or 600 MHz drops out of the band set. The supply moves it
       by 5.6 % per 100 mV at tt. A kept band leaves the control range (C1).
     - high
     - A reference whose slope cancels the line's over the whole range, VBP from a PMOS diode carrying a control
       current taken from the reference, starving devices in saturation.
     - Rows ``line_supply`` (2 % per 100 mV or less), ``band_bottom_ends``, ``band_top_ends`` and
       ``band_overlap_ends`` (both temperature ends and both supply ends of every process corner), and
       ``drift_fixed_band`` (C1).
       Open. The supply slope is 4.32, 5.27 and 3.15 % per 100 mV on the extracted line (make sweeps; three attempts in
       doc/failures.rst). The band set at the ends: met in all 12 runs, with the highest bottom at 494 MHz (ff, −40 °C, 1.89 V), the lowest top at 929 MHz (ss, 125 °C, 1.71 V) and the smallest overlap 11.7 % (ss, −40 °C, 1.71 V) (make line-ends). Drift at a kept band: no miss at
       tt and ff, 4 of 24 at ss (make sweeps). All run outside CI, recorded in doc/sweeps/.
   * - R14
     - A lag beyond about half a stage delay stalls the ring for a whole reference period, because a FB rise cut
       by REF before mid-supply leaves SEL set.
     - medium
     - A clear that a cut FB edge still fires, and a time-out in the PFD.
     - Bench lag at every corner in make sweeps, against 100 ps (doc/sweeps/long.rst). The clear is armed by a
       latch once A is seen high with SEL set. Bench lag recovers from 283, 222 and 407 ps at tt, ss and ff. Bench model counts the stalls of the lock sequence
       with no lag allowed, and finds none at any corner, so the lock time does not depend on the limit.
   * - R15
     - VNW has no decoupling and the line's drains kick it every edge. The servo sits at VDD at 125 °C and 1.89 V.
     - medium
     - VNW decoupled to VDD, the servo's settling and range checked again.
     - Row ``powerup_settle`` (bias, servo and line settling at every corner).
       VNW now carries 5 pF of MIM to VDD. After a 50 mV supply step the well overshoots by 1.4 mV and settles to 1 mV in 0.27 to 0.63 µs over the 27 combinations of process, temperature and supply (design runs of benches/well_servo.sp). Rows powerup_settle, servo_range and reference_start run in CI.
   * - R16
     - A 1 ns reference edge moves the static error at tt from −17 to +13 ps and the spur to −31.7 dBc, because
       the mux's REF leg and the PFD's REF replica time a slow edge differently.
     - medium
     - One REFCLK input buffer inside the IP (ref_buffer) feeds both.
     - Row ``offset_slow_edge`` (bench offset with a 1 ns reference edge, every corner).
       Met in CI: 3.2, 6.8 and 0.5 ps at tt, ss and ff.
   * - R17
     - The servo adds its own mismatch to the whole line. In 20 samples at tt VNW spreads with σ = 52 mV, and the
       line at mid control with σ = 30.5 MHz, against 14.9 MHz with the wells held.
     - high
     - The replica, its diode and the mirror sized for matching.
     - Row ``line_spread_servo`` (σ/μ of the mid-control frequency in ten samples at tt, 2 % or less), printed
       beside ``line_spread_open``.
       Open. The servo replica is now 16 stacked copies of the starving PMOS, but in the rebuilt line the line
       already mirrors a diode fed from IREF, so the servo can only add mismatch (D4 below). σ/μ reads 5.8 % with
       the servo and 4.0 % with the wells held in ten samples at tt (bench line_spread, CI).

The cases C1 to C3 of the second review are rows of the project's configuration too: ``drift_fixed_band`` (C1),
``powerup_settle`` (C2), and ``n6_cycles`` with ``n6_correction`` (C3).

Review of the rebuilt line
--------------------------

The rebuilt line (each stage a starved inverter on its own ramp node, followed by a restoring inverter), its new
bias (VBP from a PMOS diode carrying 1.2·IREF plus a VCTRL-controlled current) and the REFCLK input buffer
change the plan, so the changed plan was reviewed by a reviewer who had only the specification and the changed
plan. The reviewer worked the cases by hand and with a small loop model of its own, and ran no circuit
simulation. Each finding now has a row, a bench or a recorded sweep that covers it, named in the last column with
its state on the drawn and extracted line. D2, D3 and D4 are open, and their rows stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - D1
     - A ramp node reaches its rail only a mux and two inverter delays before it is switched again, less a triode
       tail of about 120 ps (1.3 kΩ across 96 fF). Memory at ff, N=6, is 7.9 % against 5 %.
     - high
     - A rail-restore device on each ramp node, or a shorter tail from wider switches and starving devices.
     - Row line_memory at N=6 and N=8, every corner, bench line in CI. Met in make sweeps: 2.13, 3.16 and
       1.51 % at tt, ss and ff, the worst of N=8 and N=6 (doc/sweeps/long.rst).
   * - D2
     - The line moves +5.5 to +6.2 % per 100 mV. At ss a 50 mV droop delays the eighth edge by about 310 ps,
       past the lag limit, and the loop slips.
     - high
     - Cascode the three mirrors of line_bias (or L of 1 µm or more) and replica-bias the diodes at the ramp's
       mean drain voltage.
     - Row line_supply: open, 4.32, 5.27 and 3.15 % per 100 mV against 2 (make sweeps), after three recorded
       attempts. Bench supply_step at ss (make sweeps): a 50 mV droop in 1 ns makes the loop slip and it has not
       recovered seven cycles later, as the finding says (doc/failures.rst). Bench drift at ss misses 4 of 24.
   * - D3
     - The 2.5 pF on VBP and VBN sit on diodes of about 18 µA, poles of 7 to 25 ns inside the loop. A loop model
       with two such poles answers a phase step with a delayed hump, not a first-order decay.
     - high
     - Keep the control path's poles under about 0.5 ns and filter only the fixed 1.2·IREF mirror. Partly done:
       diodes of 1/4 with 1 pF settle a VCTRL step within about two reference cycles (doc/failures.rst).
     - Row model_agreement: open after three recorded attempts, 52 to 128 % (bench loop). The bias now follows a
       VCTRL step within two reference cycles (doc/failures.rst, "Bias pole inside the loop").
   * - D4
     - VBP_MID comes from a PMOS diode that shares the replica's threshold and mobility, so the servo's error is
       the same at every corner and the servo no longer sees process.
     - high
     - Bias the line's PMOS and the replica from a VDD-referred voltage that no PMOS diode makes.
     - Open. Goal corner_ratio gives 1.76 with the servo against 1.62 for corner_ratio_open with the wells held,
       so the servo widens the spread; row line_spread_servo reads σ/μ 5.8 % with the servo and 4.0 % held, in
       ten samples at tt (bench line_spread). Both stand in signoff/pending.
   * - D5
     - KVCO of 154 MHz/V at ss covers only ±8.7 % over the control range, less than a band step with the count
       resolution, so the lock point can sit at the pump's compliance floor.
     - high
     - Choose the band that centres the target, raise KVCO at ss, or add a band bit.
     - Met at the signed corners. At ss bench loop starts 800 MHz in band 15 at VCTRL 0.75 V with KVCO about
       230 MHz/V, and bench model locks N=8 at 0.82 V, far from the pump's floor at 0.45 V. Bench drift at
       ss shows where the range runs out once supply and temperature move (D2).
   * - D6
     - At ss the trim needs about 104 µA against a 93 µA DAC, so the trim saturates (β about 0.07 to 0.09).
     - medium
     - A 6-bit DAC or a 4 µA LSB, and a V-to-I whose threshold drops out.
     - Rows bandwidth_n8 and bandwidth_n6: met at every corner (1.32 MHz at ss, bench model). At ss the trim
       gives code 26 at N=8 and 21 at N=6 of 31 (bench model, design runs on the extracted line), so the DAC
       keeps some range there.
   * - D7
     - The plan's CAL_FAIL test reads the wrong end of each band.
     - medium
     - Already fixed in the logic (C6): the slowest band at the lowest preset, the fastest at the highest.
     - Logic bench cases end_bands and reference_60mhz_n6: met (bench logic).
   * - D8
     - Five inversions make the duty cycle depend on the trip point and on P/N skew (about 45/55 % at tt).
     - medium
     - Trip points at VDD/2 with matched ramp currents.
     - Bench loop prints CLKOUT's duty cycle over the spur window. In the clean-clone CI run of commit 2b8c452
       it reads 49.4 % at tt, 50.6 % at ss and 47.1 % at ff. The specification sets no limit
       and names a duty-cycle corrector as later work.
   * - D9
     - Bias-path noise is about 1.9 ps against 1.5 ps budgeted, and the restoring inverters' flicker is not in
       the budget.
     - medium
     - More diode current, degenerated mirrors, larger restoring-inverter devices.
     - Row jitter: met at ss, 4.38 ps against 8 (estimate, bench model), each source printed. The estimate
       kicks A, MID and FB but not the ramp nodes (signoff/pending, ``jitter_ramp_kicks``).
   * - D10
     - Tristate mux legs are not the specification's NAND mux, and fight when both are on with unequal inputs.
     - medium
     - Keep the legs matched by the PFD replicas, or return to NAND legs.
     - Rows offset_systematic and offset_mismatch: met (2.7, 6.6 and 5.6 ps at tt, ss and ff; 1.3 to 17.2 ps
       over ten samples at tt, bench offset).
   * - D11
     - The block table gives IREF a positive slope where the rebuilt line needs a negative one, and the pump's
       LSB now falls about 11 % at 125 °C.
     - low
     - Give the line its own temperature correction and keep the pump on a flat reference.
     - Bench line at both temperature ends and both supply ends of every corner (make line-ends,
       doc/sweeps/ends.rst): met in all 12 runs, with the highest bottom at 494 MHz (ff, −40 °C, 1.89 V), the lowest top at 929 MHz (ss, 125 °C, 1.71 V) and the smallest overlap 11.7 % (ss, −40 °C, 1.71 V). Rows bandwidth_n8 and bandwidth_n6 at every corner: met.
