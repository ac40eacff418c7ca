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

Review of the drawn loop
------------------------

The loop with the drawn and extracted line (commit 4b6cc7c) was reviewed by reading its netlists and the figures
of a clean-clone CI run, and by probes built on the benches' own fixtures: the tt loop at 85 °C, with a 60 %
reference duty, with the reference stopped for five periods, and in lock with a 5 mV supply tone. The 60 % duty
gave −48.0 dBc and 2.6 ps of lock error, and 85 °C gave −44.3 dBc and 5.3 ps, so both hold. Each fix is the third
revision of the line core in the architecture. The states name the clean-clone run of commit 34bfe32, the first
on that revision. "Not built yet" means it comes with later work.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - R18
     - The loop answers a reference step a cycle late. After the 100 ps step the errors read 0.0, 9.4, 9.3 and
       7.9 ps at tt against the model's 9.7, 8.8, 7.9 and 7.2 (ss −3.1, 7.4, 8.3 against 7.6, 7.0, 6.5; ff 5.6,
       14.7, 9.7 against 13.2, 11.5, 9.9), so model_agreement reads 103, 128 and 52 %. Only 42 % of a VCTRL step
       reaches the line within the first reference cycle (three bias nodes, two with 1 pF), and the longer wait
       takes back 2.1 to 3.1 ps (memory 1.65 to 3.07 %). The first sample is missing at 85 °C and at 60 % duty
       too.
     - high
     - Each stage's pull-down is a fixed starving NMOS on VBN_FIX beside a control NMOS whose gate is VCTRL, so
       the loop capacitor is the control node's only capacitance. Any network between VCTRL and the line keeps
       its poles under 1 ns. Memory 0.5 % or less. Bench loop reads ICP and KVCO at its lock window's VCTRL. The
       trim, lag and duty as in E4.
     - Bench line_memory prints the first-cycle share of a VCTRL step (free line with injection, pump off,
       against a twin without the step). Row line_first_cycle, 90 % or more at every corner. Row
       line_memory_tight, 0.5 % or less (line_memory stays at 5 %). Row model_agreement at every corner (bench
       loop). Rows bandwidth, peaking and relock_time with the trim at the searched preset ±4 codes (bench
       model). Bench lag with lock one band step on the slow side (make sweeps). CLKOUT's duty printed by bench
       loop. In the clean-clone run of commit 34bfe32: line_first_cycle met (99.3, 99.5 and 99.0 % at tt, ss and ff); line_memory met
       (2.37, 3.65 and 2.14 %) but line_memory_tight not; model_agreement not met (32.4, 51.5 and 47.2 %, the N=8
       memory taking 3 to 5 ps off the first error); bandwidth 1.34 to 2.19 MHz, peaking at most 0.51 dB and relock
       at most 2.85 µs, all met; duty 43 to 46 %. Bench lag is not rerun on this revision.
   * - R19
     - The line follows the supply: 4.32, 5.27 and 3.13 % per 100 mV at tt, ss and ff, 4.3 to 5.3 ps at the
       eighth edge per mV of a slow change. In lock at tt, a 5 mV tone at 7.1 MHz on the core's VDD moves
       CLKOUT's eighth edge by ±40 ps (18 ps rms over all edges against 0.2 ps without it), 8 ps per mV, twice
       the static figure. A 50 mV droop slips the loop at ss, and a kept band fails at ss over the supply range
       (D2, C1).
     - high
     - Find where the slope sits by holding VBP, VBN_FIX, VNW and VCTRL in turn from 1.71 to 1.89 V (E1). Then
       the fixed NMOS current falls with VDD by the amount measured at each corner, its temperature slope kept.
       VBN_FIX follows a supply step within a reference period, decoupled to VDD as much as to VSS. A regulated
       rail only if the top band reaches 880 MHz at ss at the rail voltage.
     - Bench line_supply prints the supply slope and, as a diagnosis, the slope with VBP, VBN_FIX, VNW and VCTRL
       held in turn. Row line_supply at every corner. Bench supply_tone (loop in lock, 5 mV at about 7 MHz on
       the core's VDD) prints the eighth edge's shift; row supply_tone, 2 ps per mV or less. Bench supply_step
       at tt, ss and ff (make sweeps), 8 line cycles in every reference period. Bench drift with no miss (make
       sweeps). In the clean-clone run of commit 34bfe32: line_supply 0.36, 2.16 and 2.34 % per 100 mV, not met at ss and ff (from 4.32,
       5.27 and 3.13); supply_tone 1.09, 2.21 and 3.76 ps per mV, met at tt only. Holding VBN_FIX moves tt's slope
       from 0.36 to 3.80 %, so the fixed current's fall does the compensating. Supply step and drift are not
       rerun on this revision.
   * - R20
     - The servo works against the corners. At band 8 and mid control it gives 470.4 MHz at ss against 504.8
       with the wells held, and 827.0 at ff against 815.7: VDD−VNW is 0.100 V at ss and 0.219 V at ff, less
       forward bias where more is needed. Corner ratio 1.76 against 1.62 held, σ/μ 5.8 against 4.0 %. The
       replica takes VBP_MID from a PMOS diode that absorbs its own threshold (D4).
     - high
     - The line's PMOS and the servo's replica share one fixed VDD-referred source-gate voltage of about 1.4 to
       1.5 V, from IREF through a kit resistor, with no PMOS diode. The servo's target follows the typical
       replica over temperature, so the servo answers process and mismatch and the ramp currents answer
       temperature (E3).
     - Bench line prints the servo's shift of the mid-band frequency against the wells held: rows positive at ss
       and at slow devices and −40 °C, negative at ff and at fast devices, 125 °C, 1.71 V. A goal holds
       corner_ratio below corner_ratio_open. Row line_spread_servo. Row servo_headroom of bench well_servo,
       VDD−VNW 0.05 to 0.35 V at both temperature and supply ends of every corner. Corner ratio over the
       crossings 1.8 or less (make crossings). In the clean-clone run of commit 34bfe32: corner ratio 1.751 with the servo and 1.706 held
       (goal met, but the servo's goal against the held line not); the servo's shift has the wrong sign at ss
       (−1.70 %) and ff (+0.91 %) and at fast and hot (+0.37 %), and the right one at slow and cold (+0.08 %),
       because its target follows the resistor corner while VBP takes out the PMOS corner (doc/failures.rst);
       line_spread_servo 0.064 against 0.072 held, not met; servo_headroom met (0.084 to 0.298 V). make crossings
       on this revision gives 1.75 over the crossings. The servo's target now comes from a long PMOS on VBP plus
       the threshold-independent core's current. Design runs of bench line (extracted line) give shifts of
       +0.75 % at ss (+1.01 % slow and cold), −1.09 % at ff (−0.56 % fast and hot) and a corner ratio of 1.676
       against 1.707 held; with the bias cores as four copies, line_spread 0.0697 against 0.0694 held, still
       not met, because line_bias's VR generator carries most of it (doc/failures.rst). make crossings is not
       rerun with this target.
   * - R21
     - CI takes about twice its 30 minutes: 68 and 38 minutes for the clean-clone runs of 2b8c452 and c0631cd,
       56 minutes for 4b6cc7c on 8 idle cores (spec check 2367 s, the three faults of configuration safvane
       947 s). Bench line takes 27 to 31 minutes a corner.
     - medium
     - Benches and corners side by side, nothing measured twice, each fault aimed at the shortest bench whose
       row it moves, and every bench prints its wall time.
     - A clean-clone .ci/run within 45 minutes on 8 cores, and each bench's wall time in the README. The
       clean-clone run of commit 34bfe32 took 50 minutes (spec check 2466 s, faults 514 s), not met: the new benches supply_tone and
       line_memory add about as much as the split and the shorter model bench saved.
   * - R22
     - The README's first command ends in ``make: *** Error`` while only pending rows miss.
     - low
     - The main job exits 0 when every failure is pending.
     - The README's two commands on a fresh clone with an empty HOME end with exit 0. ``make loop`` is now a
       design run of bench loop that exits 0. On a fresh clone of commit 6e45273 with an empty HOME, scripts/setup took 3 s
       (packages already installed) and make loop 598 s, both exit 0, with other design runs sharing the machine.
   * - R23
     - The first cold start on transistors corrected the wrong way: with the line leading by 113 ps after PD_EN
       rose, VCTRL climbed from 0.915 to 1.051 V over four pump cycles and the lead grew to 548 ps (design try,
       ``cold_start_first_lead``). The loop bench starts from .ic, so the preset release and PD_EN hand-over
       never run on transistors.
     - medium
     - Find the cause in the hand-over: the preset switch's release, the PFD's state at PD_EN, the pump's
       polarity in the first cycles.
     - A short transistor run of the logic's real hand-over at every corner, the error shrinking from the first
       pump cycle. Not built yet.
   * - R24
     - A missing reference edge stalls the ring for a period. At tt VCTRL falls 45 mV (the PFD's time-out ends
       the pump pulse after about 1.7 ns), and the loop takes the 130 ps lag back by itself in about 25 cycles,
       but the logic turns the six flagged cycles into a loss of lock and a band search of several µs. At ss
       the hit is larger and near the lag limit. With the reference stopped, LOCK stays high while CLKOUT
       stands still.
     - medium
     - Four flags drop LOCK and set the sticky loss bit, but the loop keeps tracking, and the band is searched
       again only if LOCK is not back within 64 reference cycles, once recovery is shown at every corner. The
       time-out is shortened (normal pulses stay under 0.5 ns) if the lag passes the limit. The datasheet
       states that LOCK keeps its last value with the reference stopped.
     - One missing reference edge at every corner on transistors (make target) and in the logic bench around
       the model. Not built yet.
   * - R25
     - The jitter estimate kicks only A, MID and FB, eight phases a node at 125 points a cycle, while the rebuilt
       line's timing is set on the ramp nodes, where the starving devices' noise lands. A five-node try gave
       0.80 ps against 4.38 ps and is not understood (``jitter_ramp_kicks``). The jitter row rests on it.
     - medium
     - 20 to 50 kicks a node in one transient at 200 points a cycle, into every node that times the edges, each
       device's noise read at the node it drives. A seeded transient-noise run of the free line checks the
       estimate at the eighth edge.
     - The estimate and the seeded transient-noise run within 30 % of each other at ss. Not built yet.
   * - R26
     - Under mismatch the static offset has σ 11.3 ps over 30 samples at tt, three beyond 20 ps (worst
       24.6 ps), so about 6 % of parts would miss row offset_mismatch (R12, ``offset_samples_30``).
     - medium
     - The mux legs, their PFD replicas and the pump's switches sized for σ of 6 ps or less, after finding
       which set the spread.
     - make offset-samples: every sample within 20 ps, σ 7 ps or less. Not built yet.

Review of the planned third revision
------------------------------------

A reviewer with only the specification and the planned third revision worked cases through it by hand. The
five faults found are fixed in the architecture. E3's first fix was then checked by DC sweeps of the kit's
PMOS and replaced.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - E1
     - Fixed currents that track the restoring stage's trip point make the supply slope worse. The second
       revision's ramp currents were already flat and its ring still ran 3 to 5 % faster per 100 mV, so the
       speed-up sits in the full-swing parts (mux, switches, restoring inverters), and the ramps, whose trip
       point rises with VDD, partly offset it. Tracking would remove that offset, about +1.1 %, to 4 to 6.5 %.
       The servo would undo any supply tracking put into VBP, and a regulated rail costs about 0.15 V at 1.71 V
       against 5 % of top-band margin at ss.
     - high
     - As R19: the slope located first, then a fixed NMOS current that falls with VDD by the measured amount,
       temperature slope kept; a rail only if the top band reaches 880 MHz at ss at the rail voltage.
     - R19's bench line_supply with its diagnosis, and row line_supply at every corner, with R19's tone, step
       and drift runs. State as in R19.
   * - E2
     - A missing reference edge could drive VCTRL to its floor if nothing ended the pump pulse. The PFD's
       time-out (about 1.5 ns) ends it, and at tt the hit was 45 mV with recovery, but at ss the hit grows with
       ICP and the time-out's RC and comes near the 222 ps lag limit.
     - medium
     - One missing edge at every corner, the time-out shortened if it slips. The 64-cycle rule stands only once
       recovery is shown (R24).
     - R24's runs. Not built yet.
   * - E3
     - A fixed source-gate voltage at 0.25 V of overdrive spreads the PMOS current 2.4 to 4 times over process
       and temperature against the servo's lever of about 2, so VNW pins at VDD fast and hot and at its clamp
       slow and cold, and the top band misses 880 MHz at ss and −40 °C. The first fix, a source-gate voltage at
       the zero-temperature-coefficient point, fails on this kit: pfet_01v8 has none below 1.8 V. From −40 to
       125 °C at tt its current rises 3.9, 1.9, 1.6 and 1.14 times at 1.2, 1.4, 1.5 and 1.8 V, and over three
       corners and three temperatures it spreads 5.9, 2.5, 2.0 and 1.4 times, while 0.4 V of forward well bias
       gives only 1.3 to 1.45 times at 1.4 to 1.5 V (27 °C, less hot). No servo within 0.4 V takes out both
       process and temperature, and one with a flat target gives a slow, hot part less forward bias (R20). The
       lvt PMOS has such a point near 1.2 to 1.4 V but a lever of 1.05 to 1.12 times.
     - high
     - A source-gate voltage of about 1.4 to 1.5 V, where the process spread fits the lever, with narrower
       starving PMOS, and the line's PMOS kept pfet_01v8. The servo's target follows the typical replica over
       temperature, so the servo answers process and the reference's slope answers temperature. k set for VNW
       near VDD − 0.2 V at tt.
     - R20's rows and runs: servo_headroom of bench well_servo at both temperature and supply ends of every
       corner, and the corner ratio over the crossings (make crossings). State as in R20: headroom met, and
       the top band at ss and −40 °C 986 MHz (make crossings).
   * - E4
     - With its gate on VCTRL the control device makes KVCO grow with VCTRL, so the trim's slope between presets
       6 and 25 sets β 40 % low at a lock point near 0.68 V at ss: 0.93 MHz against the 1.0 MHz row, 0.57 MHz at
       ss and −40 °C. A degenerated device runs out of headroom at 1.71 V. Control on the pull-downs alone puts
       the tuning into one half of the period, a duty near 55/45 and a lag window of 160 ps against 225 ps at
       ss.
     - high
     - The trim takes its two counts at the searched preset ±4 codes (about ±90 mV) over 32-cycle windows
       (relock about 2.5 µs against 3). The lag is measured with lock one band step on the slow side, and
       CLKOUT's duty is printed.
     - Rows bandwidth, peaking and relock_time with that trim (bench model), bench lag (make sweeps) and the
       duty of bench loop, as in R18. State as in R18: the rows met, bench lag not rerun.
   * - E5
     - Model agreement has about 0.5 ps to spare at ss once a 1 % memory is spent, and ICP moves 7 to 11 % and
       KVCO moves with VCTRL over the range.
     - medium
     - Memory 0.5 % or less. Bench loop reads ICP and KVCO at its lock window's VCTRL.
     - Rows line_memory_tight and model_agreement at every corner, as in R18. Both not met (R18).

Review of the third revision
----------------------------

The landed third revision (commit 299cb75) was reviewed by reading its netlists and failure notes, by a
clean-clone CI run, by .noise and sensitivity runs of the bias blocks, and by probes of the drawn line and of the
whole loop at the fast and hot crossing. R27, R28 and R31 are taken by the line bias's fourth revision below, and
R29, R30 and R32 by the later work on the reset, the offset and CI time.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - R27
     - Noise on VBN_FIX sets most of the random jitter. .noise of bias_vtmon, well_servo and line_bias, loaded
       with the line's starving devices, gives 679, 755 and 643 µV rms on VBN_FIX from 10 kHz to 50 MHz at tt,
       ss and ff, about 92 % of it from VR's generator. The line moves 2.33, 1.36 and 2.9 % per 10 mV of
       VBN_FIX, so this term alone is about 5.6, 3.9 and 6.8 ps rms through the loop, against a printed total
       of 4.22 ps at ss. The estimate took bias noise in only as currents into A, MID and FB.
     - medium
     - VR decoupled and its generator at low gm/ID. Each bias node's .noise density times the line's measured
       sensitivity to it goes through the model's loop integration.
     - Bench model prints the bias terms and the total at tt, ss and ff, with project rows on the total at tt
       and ff and on the bias terms together. State: bench model prints the terms. In the clean-clone run of
       commit 81f2245 rj_ps is 3.55, 4.04 and 3.74 ps at tt, ss and ff (rows jitter and jitter_typical_fast
       met), and the bias nodes together 2.26, 1.99 and 2.08 ps, so row jitter_bias_nodes is not met at tt and
       ff (6.44, 4.20 and 6.40 ps on the third revision's bias).
   * - R28
     - The supply compensation was fitted at the signed corners through VR's temperature slope. Because the
       signed corners tie slow devices to 125 °C and fast ones to −40 °C, that slope moves the line with
       temperature: at tt, band 12 and 0.9 V give 836 MHz at −40 °C and 680 MHz at 125 °C, and bench drift
       misses 9, 11 and 8 of 24 at tt, ss and ff. line_supply still reads 1.51, 2.29 and 1.41 % per 100 mV and
       supply_tone 0.78, 1.21 and 4.69 ps per mV, and VR's generator carries 5.3 of the 7.0 % mid-band spread.
     - high
     - The fourth revision: the nearest-band search, a compensation whose strength follows the gates and does
       not depend on the lock point, and a quiet, matched VR.
     - Bench drift with no miss at every corner, rows line_supply, supply_tone and line_spread_servo, and the
       supply slope at lock points forced to mid, ± half a band step and ± one step. State: the fourth
       revision's line bias has no miss in bench drift at any corner with the band that the search keeps and
       with the lock forced to mid control. Half a band step away it misses at ss, one step away at tt and ss
       (make sweeps). In the clean-clone run of commit 81f2245 line_supply reads 0.45, 3.12 and 0.30 % per 100
       mV, supply_tone 1.98, 3.08 and 2.57 ps per mV and line_spread_servo 2.82 %, so the three rows stay in
       signoff/pending.
   * - R29
     - offset_mismatch was met in the clean-clone run of commit 4b6cc7c and then read 28.7 ps in one of ten
       samples at tt while signoff/pending held it, so CI passed on a miss of a met row.
     - high
     - The row leaves signoff/pending once the offset's spread is sized (R26) so that each of CI's ten samples
       is within 20 ps.
     - CI's ten offset samples at tt with the row out of signoff/pending. Not built yet.
   * - R30
     - The clean-clone CI run of commit 299cb75 took 63 minutes (spec check 3284 s, faults 446 s). Bench loop at
       ff took 2375 s, line_memory about 1200 s a corner, supply_tone about 800 s a corner.
     - medium
     - Every bench runs only what its rows read: the loop at ff cut to the cycles its rows use, the memory and
       tone benches' tuning runs cut, the offset samples started from the nominal run's operating point.
     - A clean-clone .ci/run within 45 minutes on 8 cores, each bench's wall time in the README. Not built yet.
   * - R31
     - The drawn line runs at 0.74 of its schematic at ss, band 15 and VCTRL 1.35 V (916 against 1242 MHz), 4 %
       over row band_top. Doubling the starving devices buys 1.4 % and doubling the restoring inverters as well
       4.3 %, so the gates' own loads and the drawn wiring set the top band. Ten mismatch samples there give a
       mean of 916.5 MHz and σ of 11.4 MHz, so mean − 3σ is 882.3 MHz.
     - high
     - Measure which parasitics of the drawing cost the speed and give back what the drawing can. Hold the top
       band at ss over mismatch.
     - drawn_band_top at ss with 3 % to spare (signoff/line.toml), and mean − 3σ of band 15 at VCTRL 1.35 V over
       mismatch at ss, 880 MHz or more. State: FB on met3 and shorter met4 straps give drawn_band_top 924.4 MHz
       at ss in the clean-clone run of commit 81f2245. Row band_top_mismatch reads 893.0 MHz over CI's ten
       samples, and 30 samples give 901.8 MHz (make line-top-samples).
   * - R32
     - A design run of bench loop at fast devices, 125 °C and 1.71 V locks with a static error of −48.2 ps, a lock
       error of 48.3 ps and a spur of −26.6 dBc. The bench's measure of the loop capacitance reads 4.30 pF there
       against 1.78 pF at ff, which points at lvt switches leaking onto VCTRL (preset switches, pump switches and
       its charge-cancelling devices).
     - high
     - Find the leak with VCTRL held at the lock point at the crossing, and use switches that do not leak there
       (standard threshold, stacked, or with the far side driven to VCTRL while off).
     - Bench offset prints the static offset and VCTRL's leakage at the fast and hot crossing, held by a project
       row at 10 ps, and the whole loop at both crossings by a make target. Not built yet.

Review of the planned fourth revision
-------------------------------------

A first plan for the fourth revision put the line on a regulated rail. A reviewer with only the specification
and that plan found F1 to F5, and probes of the drawn line showed that the rail costs more speed than the line
has. A second reviewer took the plan that replaced it and found G1 to G5. Both sets are fixed in the
architecture.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - F1
     - A rail at 1.55 V leaves 0.16 V across its pass device at 1.71 V, which cannot stay saturated at 125 °C, so
       ss gets almost no rejection (about 9 % per 100 mV). A rail low enough to reject (1.45 to 1.50 V) leaves
       the drawn top band at ss at 721 to 763 MHz.
     - high
     - No rail is built (R31's figures).
     - None needed, no rail exists.
   * - F2
     - A reference filter with a pole below 10 kHz cannot settle within the 3 µs bias settle, so a cold start
       would end in CAL_FAIL.
     - high
     - Moot without the rail. Every decoupled bias node still settles within the 3 µs budget.
     - Bench powerup at every corner and make crossings. State: bench powerup settles in 1.63, 2.05 and 1.39
       µs in the clean-clone run of commit 81f2245. make crossings was stopped unfinished on a loaded
       machine (signoff/pending).
   * - F3
     - The plan's CAL_FAIL sentence had the presets the wrong way round. The logic itself tests code 0 of band 0
       and code 31 of band 15, which is right, but no case held it.
     - high for the plan, none in the RTL
     - Sentence corrected.
     - Logic-bench cases on the ss model table: a target inside band 15 below its lowest-preset rate and one
       inside band 0 above its highest-preset rate, both locking, and one just outside each end, ending in
       CAL_FAIL. State: case end_band_presets, met.
   * - F4
     - The rail's rejection left 10 to 50 MHz open, and the output buffer on VDD adds about 0.1 to 0.15 ps per mV
       of its own.
     - medium
     - Moot without the rail. supply_tone stays read at CLKOUT, so the buffer counts.
     - Row supply_tone. State: not met at ss and ff (3.08 and 2.57 ps per mV).
   * - F5
     - Bias noise was budgeted as √8 times a period's jitter, but a bias node's noise lies below its pole and
       moves the eight periods together, about 8 times.
     - low
     - Bias noise costed through the model's integration of each node's density and the line's sensitivity.
     - As R27.
   * - G1
     - A kept band has too little room for drift. A band spans about ±15 % over the control range and the bands
       are about 10 % apart, so a search that ends with the lock point up to a band step from mid control leaves
       5.3 to 7 % on one side, while 5 % of temperature and 2 % per 100 mV over 180 mV of supply ask for 8.8 %.
     - high
     - The band search ends on the band whose count at the mid preset is nearest 8·N, without a whole extra
       window. The line at a kept band moves 3 % or less over temperature. The budget is half the span less the
       lock point's offset, at least the temperature drift plus 0.18 V times the supply slope plus 1 %.
     - Bench drift with the lock forced to mid, ± half a step and ± one step, both directions and both modes, at
       every corner, and a logic-bench case with the target 4 % from a band boundary. State: the search is in
       the RTL and the model, case band_nearest is met, and bench drift is as in R28.
   * - G2
     - A correction through the fixed NMOS reaches the period only through the fixed share of the ramp current,
       which moves by about ±30 % between lock points a band step apart, so one strength leaves about ±2.3 % per
       100 mV between them at tt and −40 °C. The threshold alone cannot tell ss from ff, and a weakly inverted
       pair's gain is 1.7 times higher at −40 °C than at 125 °C.
     - high
     - The correction acts on a path the control does not share, or on both alike, with its strength from a
       replica of the full-swing gates, and a pair with a PTAT tail or in strong inversion.
     - The supply slope on 100 mV windows at the three corners and the four crossings, at lock points forced to
       mid, ± half a step and ± one step, at 800 and 600 MHz. State: the correction stays on VBN_FIX, because
       the drawn line and the servo put about 2.3 pF on VBP,
       where a pole above 100 MHz would take about 2.6 mA. Its strength comes from a replica of the gates' NMOS
       in the pair's tail. The slope still depends on the lock point (−2.2 to +5.3 % per 100 mV on band 12 at
       tt), and the runs at forced lock points and crossings are not done (signoff/pending).
   * - G3
     - With the compensation path decoupled (a 16 ns pole) only 26 % of the correction acts in the first
       reference cycle after a step, and a 50 mV droop at slow and cold moves the eighth edge by about 340 ps,
       past the lag the line recovers from. A capacitor from VBN_FIX to VDD pulls it the wrong way on a droop.
     - high
     - Only VR is decoupled. The compensation path keeps its pole above 100 MHz and no capacitor to either rail,
       and every decoupled node's time constant is 0.4 µs or less.
     - The compensated node reaches 90 % of its static move within 2 ns of a 50 mV, 1 ns supply step (a project
       row at every corner), and bench supply_step with a 50 mV droop and rise at tt, ss, ff and slow and cold.
       State: only VR is decoupled (2 pF, 0.1 µs). Row bias_supply_step reads 1.46, 1.75 and 1.52 ns at tt, ss
       and ff in the clean-clone run of commit 81f2245. Bench supply_step keeps 8 cycles a period at tt, ss and
       ff, but at slow devices and −40 °C the droop slips (make sweeps). At fast devices, 125 °C
       and 1.71 V VBN_FIX takes 11.5 ns (crossings design run, signoff/pending).
   * - G4
     - With VSG at 1.4 to 1.5 V the sink that draws IREF_VBP from VBP has 0.21 to 0.31 V at 1.71 V, too little
       at low gm/ID, so VSG sags and follows VDD and the servo rails at ss.
     - medium
     - VSG 1.40 V or less, the sink at gm/ID of 12 or more, one resistor type for IREF_VBP and the VBP resistor.
     - line_bias at ss, slow and cold, and high R prints the sink's VDS − VDSsat (50 mV or more) and VSG from 1.71
       to 1.89 V (5 mV or less). State: rows bias_vsg, bias_sink_headroom and bias_sink_gm_id are met in the
       clean-clone run of commit 81f2245. VSG moves by 14.8 to 20.0 mV, so row bias_vsg_supply is not met.
   * - G5
     - A 2 % spread does not fit a 3 % top-band margin at ss: 880 MHz is 1.46σ below a 906 MHz mean, so about 7 %
       of ss parts could not reach it.
     - medium
     - mean − 3σ of the top band at ss over mismatch is 880 MHz or more.
     - Samples of band 15 at VCTRL 1.35 V at ss: ten in CI with a project row, 30 by a make target (mean, σ and
       minimum). State: as R31.
