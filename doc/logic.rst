Control logic
=============

The control logic (safvane_ctrl) is synchronous SystemVerilog on REFCLK. It is not built yet, so this page holds
the rules that the RTL and its bench must follow. The rules for calibration failure and bypass correct two faults
of the first design (C6 and C5 in doc/design_review.rst).

Start-up sequence
-----------------

After reset the sequencer runs these steps:

1. Hold VCTRL at the mid preset and wait for bias_vtmon and well_servo to settle (3 us, cold start only).
2. Search the 4-bit band, counting line cycles over an 8-cycle window against 8·N.
3. Search the 5-bit preset over 16-cycle windows and end on the fast side, at the lowest-voltage code whose count
   is at least 16·N+1.
4. Trim the pump. KVCO comes from two counts at preset codes 6 and 25, and the ICP code is set in proportion to
   N/Δcount to hold β at 0.10.
5. Restore the searched preset for 5·R·C, release it, and start injection aligned (INJ_EN from a register on
   REFCLK's falling edge, PD_EN one reference cycle later).

A mode change between N=8 and N=6 runs steps 2 to 5. LOCK rises after 32 consecutive cycles without LEAD or LAG,
and four consecutive flags raise loss of lock, which restarts at step 2 when auto-relock is set.

Calibration failure
-------------------

A higher VCTRL makes the line faster, and a higher band code does too. The search cannot bracket the target
when even the slowest setting is too fast or even the fastest setting is too slow, so CAL_FAIL is set when:

* the slowest band (code 0) at the lowest preset (code 0) still counts above 16·N, or
* the fastest band (code 15) at the highest preset (code 31) still counts below 16·N.

With CAL_FAIL, injection stays off and the preset stays on. The bench must include targets just inside both end
bands, which must lock, next to the unreachable 60 MHz reference at N=6 (360 MHz), which must end in CAL_FAIL. A
60 MHz reference at N=8 asks for 480 MHz, which the bands reach, so it locks. LOCK does not check the reference
rate.

Bypass
------

Bypass is a state of its own, entered from any state on the mode write. SEL is held high so that REF passes
through the line and the buffer, injection and the pump are off, the band is frozen, and the lock detector is held
in reset. VPRE_EN is high for the whole of bypass with the last valid preset code, because the loop capacitor
would otherwise float with only the pump off. At 125 °C a leakage of 100 pA moves 2 pF by 50 mV per millisecond,
which takes the starved stages out of their range within about 10 ms. CAL_FAIL and sticky loss keep their values.
Leaving bypass runs the mode-change sequence.
