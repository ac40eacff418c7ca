Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Figures come from the schematic at the
typical corner unless the entry names another corner.

Line and line bias
------------------

Bias control collapsed
   With the VCTRL NMOS driving the VBP diode directly, VBP sat at only 0.4 to 0.6 V and the NMOS had no headroom,
   so VBP fell steeply near 0.9 V and went flat above it. The fix is a degenerated lvt V-to-I into a wide PMOS
   diode near 0.75 V, folded through two mirrors that sink from the VBP diode.

Top band step too large
   A 2 µm × 2 µm band unit (9 fF) gave an 18 to 20 % top step, which leaves gaps between bands. A 1.44 µm unit
   (5.1 fF) gives 10.1 %.

Rise slower than fall
   With a 2:1 PMOS to NMOS ratio the line's rising edges were 25 to 30 % slower. The switching PMOS went to
   5.5 µm, the starving PMOS to 11 µm and the mux PMOS to 2 µm.

Well servo without loop gain
   The first line_bias made VBP and VBP_MID with PMOS diodes whose wells sat on VNW and whose current the
   VCTRL NMOS set. Any PMOS biased from them then carried a mirrored current that did not depend on VNW, so the
   servo had no loop gain and VNW ran to VDD at ss. line_bias now makes VBP in voltage mode, as a tap of an
   xhigh_po divider pulled down by a degenerated lvt NMOS, so VBP depends on resistor ratios and the line's PMOS
   carries what its own well gives it.

Free-running period followed REF
   The first mux was a static AOI22, whose pull-up is (REF ∥ SEL) in series with (FB ∥ SELB). In free run the REF
   PMOS sat in parallel with the SEL PMOS, so A rose more weakly while REF was high, and the free period was 5.1 %
   longer in that half of the reference period at tt (5.9 % at ss, 5.4 % at ff). In lock this repeats every
   reference cycle as a period pattern, a large reference spur. The mux is now two tristate legs on A, each with
   its select devices next to A, so REF only moves inner nodes of an idle leg. The shift is 0.005 % at tt, 0.013 %
   at ss and 0.003 % at ff (benches/line_ref_level.sp, band 11, VCTRL 0.85 V). With the REF devices next to A the
   shift was still 2.2 %. The PFD's replicas were rebuilt as copies of the new legs.

Bias and well servo
-------------------

Well driver out of headroom
   The first VNW driver (NMOS 0.42/4) needed 1.65 V on its gate, which pushed the k·IREF mirror into triode. It
   was widened and given source degeneration.

Forward bias limited at ss
   A 0.42/1 driver had enough on-resistance at ss to stop the forward bias at 0.29 V. A 1/0.5 device with the
   degeneration resistor reaches the 0.33 V clamp at ss.

Reference pushed into triode
   With the 4/2 PMOS diode at the servo's IREF input, the diode needed 1.4 V of VSG and bias_vtmon's output went
   into triode, so VNW stayed at VDD. An lvt 8/1 diode leaves IREF near 1.1 V.

Servo gain lower than designed
   The power-down switch in the servo's output leg was not scaled with the leg, so the effective k was 2.0 in
   place of 2.35. The switch is now scaled by k.

Replica in triode
   A narrow replica NMOS diode held the replica drain at 1.22 V, so 0.2 V of well bias moved the current by only
   ±5 % at ss. A 3/2 diode holds the drain near VDD/2.

Comparisons in ngspice control scripts
   A ``>`` inside ``let`` redirects output to a file instead of comparing. The benches use ``gt`` and ``le``.

PFD, pump and loop filter
-------------------------

Internal nodes named like ports
   Nodes ``dn`` and ``fb`` inside the PFD shorted to the DN and FB ports, because SPICE names are not case
   sensitive, so DN never rose. The internal nodes were renamed.

Offset from a floating sink node
   The UPB and DNB pass gates led the inverters by 34 ps, so the DN switch pair opened before it closed and its
   source node floated, giving +80 ps of static offset. Local drivers in the pump now turn on fast and off slowly.

Preset settling missed 50 ns
   The first preset string took 52 ns to settle from a 0.3 V step because of the tree and tap capacitance. Paired
   string resistors (1 kΩ at the middle tap) bring it to 44 ns, at the cost of 0.8 mW while the preset is on.

Select counter
--------------

Dynamic nodes leak at 125 °C
   A 1 µm pfet_01v8 leaks about 6 nA at ss and 125 °C, which lifts a 3 fF dynamic node by a volt in 0.5 ns,
   and FB can stay high for 5 ns while the ring waits for REF. Every PMOS that guards a dynamic node is hvt.

SEL glitch from a TSPC output
   A plain TSPC output dips at every clock edge while its second stage discharges, which would pulse SEL with REF
   high. The set now goes through a gate that is high only at the edge that ends the count.

Slow direct clear
   A 1.2 µm PMOS on A pulling SELB (about 16 fF) directly gave a clear path of 280 to 360 ps at tt, since the
   2 fF budget on A limits that device. A NOR stage, an inverter and a 5 µm pull-up give 195 ps at tt and 252 ps
   at ss.

INJ_EN released on a falling edge of FB
   In the first closed loop at tt, INJ_EN rose 7 ps before a falling edge of FB. The release of the all-ones
   preset corrupted the Johnson counter, which then ran in its illegal loop, setting SEL twice per eight falls, so
   the line ran 7 and 1 cycles in alternate reference periods for the whole run and the bench reported a slip.
   INJ_EN is now resynchronised by two flops (an FB fall, then the next FB rise), so the preset is released and
   the set gate opened while FB is high, half a cycle from the counting edge. The feedback is now
   d0 = not(last + qb0·(q1 + q2)), which brings every illegal state back to the count within three edges. A sweep
   of INJ_EN over eight phases of FB at tt gives exactly 8 cycles a reference period from the second injection on
   (scratch copies of benches/select_cycles.sp).

Runt on FB when the line lags
   When REF rose while FB was still rising, FB turned back near 1.2 V. The counter missed that runt, and the
   clocked end-of-count stage never disarmed, so SEL was set again on the next FB fall with REF high and the ring
   stalled for a reference period. The end-of-count decode is now a static NAND, and the flop clock inverter has
   a low threshold so that it counts the runt. A lag of about 95 ps at tt no longer leaves SEL stuck. Note that
   the lag tolerance of T/2 − t_set assumed in the frequency plan is optimistic for this reason.

Double FB load in the ten-cycle bench
   benches/select_cycles.sp carried the real select_counter on FB and also 14 fF standing for it, which slowed
   the line by about 3 %, so with the line bias of the time every injection found the line lagging. The explicit
   load is now 9 fF (the PFD replica leg, line_counter and out_buffer).

Loop bench
----------

Fast corner operating point in design runs
   A design run of benches/mdll.py at ff (outside signoff) failed to find its operating point (gmin and source
   stepping both failed), and ngspice's transient fallback ran past the 45-minute limit. signoff starts ngspice
   with ``ngbehavior=hsa`` and a few other settings, under which the same deck converges at once. Design runs now
   write the same settings into their folder's .spiceinit.

Line counter
------------

TSPC bits cannot hold a count
   Bits 1 to 8 of the line counter hold their clock level while the logic reads the count, which TSPC nodes
   cannot do at 125 °C. They are static transmission-gate toggle flops, and only bit 0 is TSPC.

Open items
----------

Line drifts out of its control range at a kept band
   With the band chosen at start-up and kept, the VCTRL that gives 800 MHz leaves 0.45 to 1.35 V at two or more
   of the other temperature and supply extremes, at every process corner and in both calibration directions
   (benches/line_drift.sp in wrapper decks at each process with ``.option temp``, schematic). At tt with the band
   chosen at −40 °C and 1.89 V (band 12, 786 MHz at 0.9 V), the line runs at 914 MHz at 125 °C and 1.71 V even at
   VCTRL 0.45 V, and at 728 MHz at −40 °C and 1.71 V even at 1.35 V. The line is 20 to 28 % faster at 125 °C and
   1.71 V than at −40 °C and 1.89 V, which follows bias_vtmon's positive tempco, and the supply moves it by a
   further 25 to 40 %, because VBP is a fixed fraction of VDD and the servo's replica current does not hold the
   line's speed against the supply. At 125 °C and 1.89 V the servo sits at VNW = VDD in every process. Fixing this
   needs a line bias with less supply and temperature slope, and a band search rerun when VCTRL nears either end.

Loop response is not first order
   After the 100 ps delay step of the reference, the closed loop at tt answers with +41 ps, then −18, +15, −2 and
   +7 ps about its locked error, and then creeps back with a ratio near 0.97 a cycle (benches/mdll.py loop,
   schematic). VCTRL itself moves by exactly ICP·t/C (2.22 mV for the step), which the free-running tuning
   (293 MHz/V) turns into only 8 ps over eight cycles, so the line answers a VCTRL step about 17 times more
   strongly at first than its static tuning says. The settling from the start shows the same slow tail. The
   suspected cause is the bias of the starving devices: VBP is a resistive divider tap of about 55 kΩ with no
   decoupling, it ripples by about ±25 mV at 850 MHz, and how long the ring waits for REF before each injection
   changes that ripple and so the speed of the next cycles. This has not been confirmed by a separate run. At ff
   the same step makes the loop ring, with errors of +73, −67, +56, −48 and +44 ps about the locked error,
   decaying by only about 15 % a cycle, so the fast path there is close to instability (the same bench in the
   clean-clone CI run). A buffered, decoupled VBP and VBN is the first thing to try, and it must be fixed before
   the model can agree with the transistors.

First PFD offset trimmed at tt only
   The PFD and pump offset was trimmed to −4 ps at tt by driver strength, including a 0.42/1.3 NMOS pull-down
   (benches/pfd_pump.sp, skew sweep). That trim moves with process and temperature, which gives +30 ps at ss and
   about −16 ps at ff. Equal-strength drivers for matched switches and half-size charge-cancelling dummy
   switches should replace the trim.

Pump mismatch at the ends of its range
   At ss the PMOS cascode runs out of headroom at VCTRL 1.35 V, so UP and DN differ by 6.7 % there. The DAC's
   end codes are 20 % (code 1) and 4 % (code 31) off, from the width effects of single-device bits and the
   shared cascode. Bits built from repeated unit devices with a cascode each should fix both.

Attempts at the reference spur
------------------------------

The row ref_spur (−35 dBc at every corner) is not met at ss. Each attempt so far, with the figure it gave:

1. The PFD and pump offset was trimmed by driver strength to −4.3 ps at tt (benches/pfd_pump.sp skew sweep, with
   the first replica legs). It read +29.7 ps at ss and about −16 ps at ff, so the trim does not hold.
2. The mux was rebuilt from two tristate legs, which removed the 5 % period pattern that REF's level put on the
   free-running line. In the closed loop (bench loop, signoff run of the clean-clone CI) the spur is −39.0 dBc at
   tt, −31.0 dBc at ss and −35.5 dBc at ff, with static errors at injection of −17, −31 and −27 ps.

The next attempt is the offset bench at each corner and matched, untrimmed pump switches with charge-cancelling
dummies, aimed at the static error.
