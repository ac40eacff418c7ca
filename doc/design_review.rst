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
     - benches/line_tune.sp prints every band at VCTRL 0.45, 0.9 and 1.35 V (in place at tt, run by hand at ss
       and ff). The line bench rows band_bottom, band_top and band_overlap at every corner are pending with the
       bench ``line``.
   * - R2
     - A 3-bit preset can leave the first injection a full step slow, a lag beyond T/2 − t_set.
     - high
     - 5-bit preset DAC in 22.6 mV steps, search ending on the fast side, preset restored for 5·R·C before
       release.
     - benches/loop_filter.sp prints the preset at codes 0, 15 and 31 and its settling (in place). The logic
       bench cases at ten points across one preset step are pending with the logic.
   * - R3
     - INJ_EN from REFCLK logic can set SEL while REF is high, giving a runt on A and a long first pump pulse.
     - high
     - INJ_EN from a REFCLK falling-edge register, first SEL on the next FB fall, pump off until the second
       injection.
     - The loop bench starts this way at every corner (in place). The INJ_EN phase sweep at ss and ff on transistors and
       in the logic bench is pending.
   * - R4
     - A 60 MHz reference locks at N=8, so a case that expects CAL_FAIL there cannot pass.
     - high
     - The unreachable case runs at N=6 (360 MHz). A 60 MHz reference at N=8 is a case that locks.
     - Logic bench cases, pending with the logic (doc/logic.rst).
   * - R5
     - Clearing SEL on MID rising loses the race at ss and stretches the first free cycle. SELB = not(SEL) opens
       both mux legs for a moment.
     - high
     - Clear SEL once A is low and FB is high, SELB from the register and SEL = not(SELB).
     - benches/select_cycles.sp prints the clear margin and the peak of A during the clear (in place at tt). The
       loop spur at ss is pending with the row ref_spur.
   * - R6
     - FB's slow edge meets the mux leg and the PFD's input gate with different loads, about 29 ps of
       systematic offset.
     - high
     - The PFD takes REF and FB through replicas of the mux legs. The mux is now built as two tristate legs
       (doc/failures.rst), and the replicas copy them.
     - The loop bench measures the error at the real mux output A, so a replica that differs from the mux shows
       as error and spur (in place). The offset bench is pending.
   * - R7
     - Model agreement divided by the step-cycle error cannot fail.
     - medium
     - Compare the 29 errors after the step cycle, each against the mean of the 10 lock cycles, as a share of
       the largest.
     - The loop bench prints the 29 errors (in place). The model and its known-answer test are pending.
   * - R8
     - Entering bypass trips loss of lock and CAL_FAIL.
     - high
     - Bypass is a state of its own with the lock detector held in reset.
     - Logic bench bypass case, pending with the logic.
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
       still carries only 3 pA to 0.2 nA after 8.5 µs, so the start-up circuit is needed. The power-up run at
       every corner in CI and its use in the model are pending (``powerup_corners``).
   * - C3
     - N=6 never runs on transistors, so a counter that counts seven would ship.
     - high
     - A short transistor run at N=6 at every corner, failing unless there are exactly six output cycles per
       reference cycle and the correction has the right sign.
     - benches/select_cycles.sp prints the cycles per reference cycle. With N6 high at tt it counts exactly 6,
       also over four phases of INJ_EN (hand runs of scratch copies). The N=6 transistor loop at every corner is
       pending (``loop_n6``).
   * - C4
     - The extracted line never goes back into the loop, so routing offset on the drawn mux is missed.
     - medium
     - Once drawn, the extracted line is used in the loop and offset benches at every corner.
     - Not built yet. Pending with the layout (``line_layout``).
   * - C5
     - In bypass after lock the loop capacitor floats and leaks, so the starved stages leave their range.
     - medium
     - VPRE_EN is high throughout bypass with a valid preset code.
     - The leakage is real: benches/loop_filter.sp at ss (hand run) gives a droop of 49 µV/µs at 0.89 V with
       VPRE_EN low, so VCTRL reaches 0.45 V in about 9 ms. Rule in doc/logic.rst. The logic bench check and a
       transistor bypass run are pending with the logic.
   * - C6
     - The CAL_FAIL rule has the control polarity reversed and rejects targets inside the end bands.
     - high
     - CAL_FAIL when the slowest band at the lowest preset is still too fast, or the fastest band at the highest
       preset is too slow. Targets inside both end bands are tested.
     - The case holds on the tuning table of benches/line_tune.sp at tt: 480 MHz (60 MHz at N=8) lies inside bands
       0 to 4, while band 0 at VCTRL 1.35 V runs at 546 MHz, so the first rule would set CAL_FAIL. Rule corrected
       in doc/logic.rst. The logic bench cases are pending with the logic.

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
       STATE_R11
   * - R12
     - The static offset moves with the corner (−17, −31 and −27 ps at tt, ss and ff), and the spur is −31 dBc
       at ss. The pump's dummy node follows VCTRL through a 13 kΩ follower, and the offset was trimmed by driver
       strength at tt.
     - high
     - A replica amplifier that holds the sink equal to the source at VCTRL, a dummy buffer that takes the full
       pump current, equal drivers, charge-cancelling switches and a short PFD reset.
     - Rows ``offset_systematic`` (every corner) and ``offset_mismatch`` (ten samples at tt), and ``ref_spur`` in
       the loop at every corner.
       STATE_R12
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
       STATE_R13
   * - R14
     - A lag beyond about half a stage delay stalls the ring for a whole reference period, because a FB rise cut
       by REF before mid-supply leaves SEL set.
     - medium
     - A clear that a cut FB edge still fires, and a time-out in the PFD.
     - Row ``lag_recovery`` (bench lag at every corner), whose figure is the model's slip rule.
       STATE_R14
   * - R15
     - VNW has no decoupling and the line's drains kick it every edge. The servo sits at VDD at 125 °C and 1.89 V.
     - medium
     - VNW decoupled to VDD, the servo's settling and range checked again.
     - Row ``powerup_settle`` (bias, servo and line settling at every corner).
       STATE_R15
   * - R16
     - A 1 ns reference edge moves the static error at tt from −17 to +13 ps and the spur to −31.7 dBc, because
       the mux's REF leg and the PFD's REF replica time a slow edge differently.
     - medium
     - One REFCLK input buffer inside the IP (ref_buffer) feeds both.
     - Row ``offset_slow_edge`` (bench offset with a 1 ns reference edge, every corner).
       STATE_R16
   * - R17
     - The servo adds its own mismatch to the whole line. In 20 samples at tt VNW spreads with σ = 52 mV, and the
       line at mid control with σ = 30.5 MHz, against 14.9 MHz with the wells held.
     - high
     - The replica, its diode and the mirror sized for matching.
     - Row ``line_spread_servo`` (σ/μ of the mid-control frequency in ten samples at tt, 2 % or less), printed
       beside ``line_spread_open``.
       STATE_R17

The cases C1 to C3 of the second review are rows of the project's configuration too: ``drift_fixed_band`` (C1),
``powerup_settle`` (C2), and ``n6_cycles`` with ``n6_correction`` (C3).
