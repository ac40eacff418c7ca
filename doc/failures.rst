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

Injected edge remembered the wait
   In the two-stage line each stage's switches were driven by the slow ramp of the stage before, so they turned
   on as that ramp passed a threshold and switched a node back long before it reached its rail. At ff, FB stood
   near 1.3 V of 1.89 V when REF arrived, and 19 % (tt) to 50 % (ff) of a 100 ps reference step came back at the
   next injection. Each starved stage now ramps a node of its own (ramp1, ramp2, which carry the band units), and
   a plain inverter after it gives the next stage a sharp edge. A ramp node is then at its rail a mux and two
   inverter delays before it is switched again. The memory runs of bench line (``benches/mdll.py line --corner C
   --part memory``, schematic, design runs with the well servo of the time, VNW about 0.35 V below VDD) give:

   ======  ======  ======  ====================================
   corner  N=8     N=6     first and free period at N=8
   ======  ======  ======  ====================================
   tt      4.19 %  2.08 %  1246.6 and 1242.3 ps
   ss      2.57 %  0.97 %  1254.2 and 1238.5 ps
   ff      0.61 %  7.92 %  1250.4 and 1245.5 ps
   ======  ======  ======  ====================================

   These runs had xr_v of line_bias 40 µm long (it is now 30 µm, for KVCO), and the tt and ff runs took the
   memory from the error two injections apart, before the bench compared the step run with a run without the
   step. With the present bias the tt run gives 1.43 % (N=8) and 3.39 % (N=6), and KVCO 288 MHz/V. At ff the 600 MHz point sits in band 0, where the ramp nodes carry all fifteen units, and the next
   period after the longer wait came out about 8 ps longer. That case is not understood yet and stays open. The
   first period after each injection is also longer than the free ones, by 16 ps at ss, which repeats every
   reference cycle in lock. We suspect the same undecoupled well (next entry), but that is not yet shown.

Well ripple carries the wait
   In the tt memory run VNW moved 134 mV peak to peak within each line period, because the line's PMOS drains
   kick the well and nothing holds it. The starving PMOS run at low overdrive and follow their well closely, so the
   first period after an injection was about 4 ps longer than the free ones. In diagnostic copies of the core
   (scratch decks, tt, N=8, band 10), the error change at the next injection, taken against the mean of the
   three errors before the step, was 7.1 % of the step as drawn and 2.6 % with 4 pF from VNW to VDD (VCTRL
   raised from 0.874 to 0.93 V to keep a lead), and most of what was left was the well still settling. With
   3 pF more on VBP and VBN as well it was 1.7 %. The decoupling of VNW is part of the well servo,
   and the line's memory must be measured again once it is in.

Supply sensitivity not met
   With VBP from a PMOS diode that carries the control current, VBP and VBN follow the current and not VDD, and
   yet the free line moves +5.9 % per 100 mV at tt (807.0 and 855.9 MHz at 1.75 and 1.85 V), +6.2 % at ss and
   +5.5 % at ff (band 11, VCTRL 0.9 V, wells held 0.2 V below VDD, IREF from bias_vtmon, scratch deck of the two
   blocks). The specification's 2 % per 100 mV is not met. These were tried:

   - A current that grows with VDD subtracted from the VBN node (a high_po resistor from VDD into an NMOS diode,
     mirrored): +0.3 % (tt), +4.1 % (ss), +1.0 % (ff). The difference of two currents doubled the reference's
     temperature slope in the line current. At ss and −40 °C band 15 reached only 830 MHz at VCTRL 1.35 V, and at
     ff, 125 °C and 1.71 V band 0 started at 649 MHz, so the bands no longer covered 560 to 880 MHz. Removed.
   - Restoring inverters starved from the same bias: +5.4 % (tt), +5.8 % (ss), +4.5 % (ff).
   - Switches at the rails and the starving devices next to the ramp node: +4.0 % at tt, and the line fell to
     295 MHz at band 11 because the switch drop took the starving PMOS's headroom.

   Every delay around the ring shortens with VDD, the ramps included. We think much of each ramp is the step
   when a switch closes and the starving device's inner node (p_top, n_bot) shares its charge with the ramp
   node, a step that grows with VDD, but that is not yet shown.

Line faster hot at a fixed reference
   With IREF held at 10 µA the line runs at 752.3, 811.6 and 864.9 MHz at −40, 27 and 125 °C (tt, band 11,
   VCTRL 0.9 V, wells held 0.2 V below VDD, scratch deck of the two blocks), 15 % faster over the range. The
   current no longer falls with mobility, and the lvt control NMOS conducts more when hot. A reference that rises
   with temperature makes this worse, so IREF_LINE must fall by about 0.09 % per kelvin to hold the line.

Bias pole inside the loop
   A charge kick of 20 µA for 2 ns on VCTRL of the free line moved its frequency with a time constant of about
   35 ns at tt and over 100 ns at ss (scratch runs, schematic), because the line_bias diodes were 1/16 of the
   starving devices and drove 2.5 pF on VBP and VBN (finding D3 of doc/design_review.rst). The loop's step
   answer therefore rose for 5 to 10 cycles before it decayed. The diodes are now 1/4 of the starving devices
   and carry four times the current, and VBP and VBN have 1 pF each. After a −3.4 mV step of VCTRL at tt (band
   11, 0.83 V) the sum of the next eight periods moves by 4.9 ps in the first reference cycle and by 10.8 to
   11.5 ps in every later one (scratch run against a twin run without the step, schematic), so the bias now
   settles within about two reference cycles. The band set moved up by about 3 % (band 11 at tt needs 0.83 V
   for 808 MHz, 0.91 V before).

Top band too slow once drawn
   The first drawing of the line (layout/delay_line.py) reached 828 MHz at ss on its extracted netlist at band 15
   and VCTRL 1.35 V, against the 880 MHz of row drawn_band_top and 1018 MHz on the schematic
   (``signoff sim signoff/line.toml line --corner ss``). Shorter met4 straps from the ramp stacks to the capacitor
   arrays gave 841 MHz, and with the faster line bias 832 MHz. With every unit off, each band unit still hangs
   its switch's drain junction and its bottom plate's fringe (0.34 fF) on the ramp node through the MIM, about
   13 fF a ramp node in all. Raising the line's fixed current by half (mp_fix of line_bias 4.8 to 7.2·IREF) gave
   only 896 MHz, so the band switches were halved to 0.5 µm instead, which gives 927 MHz at ss, 1172 at tt and
   1494 at ff on the extracted line. Their on-resistance with a 5 fF unit is a time constant of about 15 ps at ss,
   short against the ramp.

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

Reference rose with temperature
   The first reference, a beta multiplier with a res_high_po resistor, gave 8.43, 9.88 and 11.74 µA at −40, 27
   and 125 °C (bench bias_vtmon at tt with ``--at temp``). The new line carries a current taken from IREF, and
   a design run of the earlier line with VBP from a PMOS diode on a fixed 37.5 µA already ran 11 % faster at
   125 °C than at −40 °C, so the two slopes added up. An n-diffusion resistor brings the multiplier to +12 %,
   and a threshold-referenced core adds a current that falls by about a third over the range. The two are
   summed in xsum, and the output falls about 13 % from −40 to 125 °C at every process corner. The width ratio
   of xmb to xmt sets the slope. With a 6 % fall the line with the servo still ran 4 to 9 % faster at 125 °C
   (bench line_servo with ``--at temp=-40,125`` and ``vdd=1.71,1.89`` at tt, ss and ff). With the 13 % fall it
   moves by −0.2 to +1.1 % at 1.89 V and by +3.4 to +5.3 % at 1.71 V, and the band-8 line spans 501 MHz
   (ss, −40 °C, 1.71 V) to 847 MHz (ff, 125 °C, 1.89 V), a ratio of 1.69. What is left follows the supply.

Reference stuck at ss, −40 °C, 1.71 V
   The start-up device fed vn from vp. At slow and cold with the low supply, the PMOS diode and the NMOS monitor
   stacked through it took the whole supply at a few nanoamps, with vp and vn both at 0.57 V, and the sense
   node never fell. The servo then saw no current (design run of bench well_servo at ss, −40 °C, 1.71 V). The
   start-up device now feeds vn from VDD, and the reference starts at all 27 combinations of process, −40, 27
   and 125 °C, and 1.71, 1.8 and 1.89 V.

Transient stalled on entering power-down
   With the new reference, runs of bench bias_powerup stopped advancing at the power-down edge at some crossings
   (ss at −40 °C, ff at 27 °C). A floating ty let xt2 fight the tz pull-up, and a hard clamp on vn pulled vsrc
   0.19 V below ground through xwide's gate. ty is now clamped and vn is left to fall through xmon.

Servo spread from a small replica
   With one 1.375/0.3 replica, VNW spread σ = 47 mV over 10 samples at tt (``signoff sim`` of bench well_servo
   with ``--samples 10``). Making the k-mirror or the NMOS mirror four times larger left σ at 47 to 50 mV, so
   the replica dominated. A larger replica at the line's current density costs current in proportion to its
   area, so the replica is now sixteen copies of mp_starve in series, which gives the area at a sixteenth of
   the current, and it is compared straight against the reference's sink with no mirror between.

Well without decoupling
   VNW had only its wire and well capacitance behind the 18.7 kΩ pull-up, a time constant near 1 ns, and the
   line's drains kicked it every edge. VNW is now decoupled to VDD with 5 pF of MIM, and a source follower
   from the error node drives it. The error node's 1 pF sets the crossover well below the VNW pole, so the
   servo settles without ringing.

Servo range with a VBP_MID that followed VDD
   With the earlier line_bias, whose VBP_MID was a fixed fraction of VDD, the replica's current rose much faster
   with temperature than IREF. At ff, −40 °C, 1.71 V the well reached the clamp and still delivered only
   4.8 µA of 10 µA, and at 125 °C it sat within 5 to 17 mV of VDD (bench bias_powerup). With VBP_MID made from
   IREF the well sits 0.13 to 0.27 V below VDD at every combination of process, temperature and supply.

Power-up period read from too few steps
   On the drawn line at ff, bench powerup stopped in the clean-clone run of commit 5d8b32a: "line period still
   moves in the last 0.5 us". The line had settled by 1.75 µs, but ngspice's own steps of up to 100 ps left about
   13 points a period of 1224 ps, and the mean of 64 periods still scattered by ±1.1 %, more than the 1 % the
   period must settle within. The bench now takes steps of at most 50 ps and averages 128 periods, and reads
   0.88 µs at ff (design run on the extracted line).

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

Dead zone in the pump's switch pairs
   The first replica-biased pump drove its four steering switches from four inverters. While the gates of a
   pair crossed, both switches were off, because their common source sat only about 0.2 V from VCTRL, and the
   charge that the DAC units put on that node meanwhile went to VCTRL once the pulse had started. A copy of
   benches/pfd_pump.sp at tt, with UP and DN aligned, gave +1.9 to +3.0 fC a cycle for several inverter sizes
   (about 40 to 60 ps at 48 µA). Drivers that turn a switch on fast and off slowly gave +1.4 to +2.3 fC,
   because the slow edges of the PMOS and NMOS sides cross their switch thresholds at different times. Each pair
   is now driven by a cross-coupled NOR, so one switch of a pair is always on and a pulse starts and ends on the
   same kind of NOR edge. The same copy then gives +0.29 fC, most of it from UP leading DN by 8 ps in that bench.

Pump pulses shifted by the PFD's pass gates
   A first cross-coupled driver switched the NMOS pair on from DNB and off from DN, while the PMOS pair took UP
   and UPB. The pass-gate outputs lead the inverter outputs by about 38 ps, so UP was shortened and DN lengthened
   by that much, and the copy above gave −1.46 fC a cycle. Both pairs now start on UP or DN and stop on UPB or
   DNB, so a skew between the PFD's two outputs shortens UP and DN alike.

Operating point of the held offset runs
   The offset bench first set VCTRL to its run value by ``.ic``. At tt with VCTRL at 0.848 V, gmin and source
   stepping both failed and ngspice's transient operating point ran past the 20-minute limit, while the same deck
   converged at 0.9 V. The bench now finds the operating point at 0.9 V and moves VCTRL within the first
   nanosecond through a source in series with its bench capacitor. The line bias then needs about 25 ns to
   follow (2.5 pF on VBP and VBN), so a free run away from 0.9 V counts edges from 20 ns, and the held runs take
   each measured cycle's error and charge as a point of its own.

LAG window moved out by the faster reset
   The wider PFD output drivers made UP and DN about 20 ps later, and the LAG flop then stayed low at a lag of
   100 ps (a copy of benches/pfd_pump.sp at tt with FB skewed). Its clock inverter went from L = 0.34 to 0.6 µm.
   LAG is now set at +60, +80 and +100 ps and LEAD at −80 and −100 ps, while neither is set at ±40 ps (the
   ±40 ps case was run before the change) and LEAD is not set at −60 ps.

Offset samples stopped by the deck time limit
   ``signoff sim ... offset --corner tt`` runs the nominal deck and the ten mismatch samples of offset_mismatch
   side by side, about 22 ngspice runs on 8 shared cores. A free run of 20 ns then took over 10 minutes and eight
   samples stopped on the bench's own 10-minute deck limit. Each deck now has 45 minutes and the bench 90.

Reset pulse too long
   With two weak delay inverters and a weak reset device in each flop, UP and DN overlapped for 262 ps at tt
   (benches/pfd_pump.sp). The delay inverters were removed and the reset devices, the NAND and the output
   drivers widened, which gives 186 ps in the same copy.

Offset bench start search at ss
   In the clean-clone CI run the offset bench stopped at ss: its band search keeps the fastest band that is not
   faster than the target at mid control, which at ss was band 13, and with the low KVCO there that band needs
   VCTRL 1.535 V for 800 MHz, outside the pump's range. Its free runs were also started at mid control and then
   moved, so they read the line before its bias had settled (a KVCO of 46 to 63 MHz/V at ss, where the settled
   line gives about 210). The bench now takes its band and VCTRL from the loop fixture's tuning runs, as the loop
   bench does (the band whose line at mid control is nearest the target). With the faster line bias it gives
   +9.1, +3.6 and −2.8 ps with a sharp reference edge and +7.4, +4.0 and +0.2 ps with a 1 ns edge at tt, ss and
   ff (bands 11, 14 and 5; design runs of ``benches/mdll.py offset``, schematic).

Pump currents read after the transient
   The static sweep of benches/pfd_pump.sp read 37 µA up and 23 µA down at code 1 and 434 and 659 µA at code 31
   at tt, where the pump gives about 3 µA a code. The sweeps ran as dc analyses straight after the deck's
   transient, and ngspice came back from them with the second pump's reference sinking 138 µA in place of
   10.1 µA. That point is no solution of the circuit, because xwide carried 48.7 µA into the reference's source
   node while its resistor took 0.14 µA. An op, or the same sweep after a reset, gives 10.1 µA and 3.07 µA up
   and 3.06 µA down at code 1 and VCTRL 0.9 V, as model.measure_pump does. The deck now resets the circuit
   before the sweeps, and reads 2.56, 3.07 and 3.61 µA a code up at ss, tt and ff. At ss the full code gives
   69.2 µA up and 73.0 µA down at VCTRL 1.35 V, against 78.1 and 78.4 µA at 0.9 V.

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

A lag stalled the ring
   The clear needed A low and FB high. When REF cut FB's rise before mid-supply, SEL stayed set, REF held A low
   for 5 ns and the ring stood until the next REF edge, with UP on all that time. A clear fired by A low alone
   cleared SEL after a cut edge, but a SEL set while REF was already high was then cleared at once, and with the
   pump off the ring took its phase from the clear in every later period. A clear armed by a TSPC flop that
   sampled SEL at each FB rise recovered from a lag of 174 ps, but the flop's clock chain delayed the arm past
   A's fall whenever the line led by less than about 50 ps, so the clear slowed from 267 to 365 ps after REF.
   The clear is now armed by a static latch once A is seen high with SEL set, about 240 ps after SEL rises,
   long before REF in lock. A SEL set with REF already high pulls A low first, so the ring still waits for the
   next REF edge. These figures are from block runs at tt (line_bias, delay_line and select_counter, as in
   benches/select_cycles.sp, with one REF edge moved early), on the schematic. On the whole core, bench lag
   (``benches/mdll.py lag --corner tt``, schematic) gives a limit of 303.4 ps with the previous line and
   284.3 ps with the rebuilt one.

Runt on FB not counted
   With the clear fixed, a lag of 167 ps at tt gave nine line cycles in the next reference period. The runt on
   FB peaked at 1.0 V, and the flop clock inverter, which carried about 16 fF of clock gates, only fell to
   1.1 V, so the count missed a cycle and the next SEL came after REF. The flop clock now starts at a small
   inverter with an lvt NMOS and an hvt PMOS (0.63 V threshold at tt), followed by two inverters. The same block
   run then recovers from 174 ps of lag at tt and misses at 200 ps, where the runt peaks near 0.7 V.

Ten-cycle bench at the schematic line's operating point
   benches/select_cycles.sp held band 11 at VCTRL 0.85 V, chosen on the schematic line at tt. The extracted line
   is slower (743 MHz at band 11 and 0.9 V in line_tune), so eight periods outlasted the reference period, and
   at tt the deck gave 7, 1 and 7 cycles and a failed measure. The deck now finds its own point. Free runs of
   the line pick the band nearest 8 periods in 9.9 ns at 0.9 V and a first VCTRL, and short injected runs move
   VCTRL until FB rises 100 ps ahead of the third injected REF edge. On the extracted line (``signoff sim``) it
   takes band 12 at 0.835 V, band 14 at 0.913 V and band 8 at 0.849 V at tt, ss and ff, and gives 8 cycles in
   every reference period with FB 114, 109 and 109 ps ahead of REF. With cycles=6 at tt (a scratch run) it takes
   band 7 at 0.918 V and gives 6 cycles.

Loop bench
----------

Fast corner operating point in design runs
   A design run of benches/mdll.py at ff (outside signoff) failed to find its operating point (gmin and source
   stepping both failed), and ngspice's transient fallback ran past the 45-minute limit. signoff starts ngspice
   with ``ngbehavior=hsa`` and a few other settings, under which the same deck converges at once. Design runs now
   write the same settings into their folder's .spiceinit.

CI over its time aim with the rebuilt blocks
   The rebuilt core is heavier to simulate: a free-running point of the whole core costs one to two minutes of
   ngspice at tt on an idle machine, and about twice that with eight benches side by side. A first clean-clone
   run with every new bench in signoff/safvane.toml started 19 ngspice runs on 8 cores, and after 18 minutes the
   three loop benches were still choosing their start band, so the run was on course for well over the 120
   minutes that CI may take. Bench line (27 minutes a corner, two runs side by side), bench lag (40 minutes a
   corner), bench drift (29 minutes a corner) and the lock part of bench model (over 40 minutes a corner) now run
   in ``make sweeps`` outside CI, their rows are listed in signoff/pending, and the mismatch samples of bench
   offset leave out the slow-edge runs, which no sample row reads. Faster fixtures for the free-running line
   (without the pump and the loop filter, which only hang on VCTRL) are the next step.

Loop deck past its time limit
   In the clean-clone run of the rebuilt blocks the 120-cycle loop transient of the whole core ran past its
   60-minute deck limit at tt and ss beside the other benches. The loop now runs on a fixture in which
   line_counter is cut to its FB input buffer (CNT_EN is held low in every loop run, so the rest of the counter
   never moves), at 50 time steps a line period, for 90 reference cycles (40 to settle, 20 for the spur, whose
   last 10 are the lock window, and 30 after the step). The tuning runs that choose the start use the same
   fixture and step. One loop bench takes 8 to 11 minutes on an otherwise quiet machine (design runs at tt, ss
   and ff with the faster line bias).

Slow bands gave too few edges
   With the faster line bias, band 4 at ss gave only four FB edges in the 12 ns window of a tuning run, and the
   offset bench stopped. A tuning run with fewer than five edges now runs once more, three times as long.

Line counter
------------

TSPC bits cannot hold a count
   Bits 1 to 8 of the line counter hold their clock level while the logic reads the count, which TSPC nodes
   cannot do at 125 °C. They are static transmission-gate toggle flops, and only bit 0 is TSPC.

Line counter stuck cold at ss
   With slow devices at −40 °C the line counter's deck counted 1 of 300 FB cycles at 1 GHz, at 1.71 and 1.8 V and
   with high or nominal passives, and at 500 MHz too: bit 0 rose once and never toggled again (``make
   crossings``, extracted line, and scratch runs). Its keeper on s0 (l = 1 µm) beat the hvt PMOS that pulls s0 up
   once the hvt threshold rose in the cold. The keeper is now 2 µm long, and the deck counts 300 of 300 at
   slow-cold, tt and fast-hot (scratch runs), and at every crossing in doc/crossings.rst.

Open items
----------

Line drifts out of its control range at a kept band
   A band chosen at start-up at one temperature and supply end, and kept, must still give 800 and 600 MHz within
   VCTRL 0.45 to 1.35 V at the other three ends. On the first line (schematic) this failed at two or more ends
   at every process corner. On the rebuilt line, drawn and extracted, bench drift gives no miss at tt (worst
   margin 17 mV) and ff (185 mV), and 4 misses of 24 at ss (worst −189 mV): band 15, chosen for 800 MHz at
   −40 °C and 1.71 V, needs 0.26 V at −40 °C and 1.89 V, and band 12, chosen for 600 MHz there, needs 0.43 V
   at 125 °C and 1.89 V (make sweeps, doc/sweeps/long.rst). At ss the supply alone moves the line by about
   9.5 % over 1.71 to 1.89 V (row line_supply), while the control range covers about ±8.7 % around a centred
   band (finding D5), so no band choice holds every end there until the supply slope is met. The logic relocks
   when LOCK falls, which restores the clock after a band search.

   On the third revision it is much worse: 9, 11 and 8 misses of 24 at tt, ss and ff (design runs of bench
   drift on the extracted line at commit 549f62f; the worst needed VCTRL lies far outside the range, so the
   printed margins of −964, −1543 and −1037 mV are extrapolations). The line now runs faster cold: at tt, band
   12 and VCTRL 0.9 V give 836 MHz at −40 °C and 680 MHz at 125 °C, 23 % apart (free-line design runs).
   VBN_FIX rises by 155 mV from 125 to −40 °C, more than the NMOS threshold asks for, because VR falls by
   1.8 mV/K and the supply sense then steers less current away at cold; holding VBN_FIX at its hot value slows
   the cold line to 472 MHz, and holding VBP there to 602 MHz. The same VR slope moves the supply compensation
   with temperature rather than with process: at fast devices, 125 °C and 1.71 V bench line_supply gives
   −3.32 % per 100 mV (overcompensated), and at slow devices and −40 °C the line moves by 5 to 8 % per 100 mV
   in the drift runs. The signed corners pair slow devices with 125 °C and fast ones with −40 °C, so the slope
   that met them there follows the wrong variable. The supply sense's VR has to stay flat over temperature,
   and the share of compensation has to follow the process some other way. A line_supply design run at slow
   devices and −40 °C stopped in its operating point at 1.66 V (singular matrix at the divider's tap, after gmin
   stepping failed and source stepping completed).

   Free-line design runs on the extracted line with the fixed current held by a bench source in place of the
   supply sense show what the line needs. At tt, band 12 and VCTRL 0.9 V, 18 µA gives 709 and 793 MHz at
   −40 °C (1.71 and 1.89 V) and 760 and 802 MHz at 125 °C, so at a fixed current the line is slightly faster
   hot, and the fixed current it needs falls by about 15 % from −40 to 125 °C where the supply sense of the
   third revision lets it fall 2.7 times (26.3 to 9.8 µA at 1.8 V, DC runs of bias_vtmon and line_bias). The
   line's own supply slope at a fixed current is about twice as steep cold as hot: 6.2 against 2.7 % per
   100 mV at tt, 7.0 against 3.7 at ss and 5.1 against 2.3 at ff. The compensation therefore has to be
   strongest cold, which is the opposite of what the falling VR gives.

   Attempt 1, a flat VR and a pair without source resistors. VR is now 1.3 times xt1's current plus one
   IREF through an n-diffusion resistor, which holds it within 10 mV of 0.95 V from −40 to 125 °C at every
   corner, and the pair runs in weak inversion with its source resistors removed, so its gain falls with
   temperature as the line's own slope does. The tail and a small current past the pair into the output
   mirror follow IREF, which falls by 13 % from −40 to 125 °C. The table gives the cold frequency over the hot
   one at each supply end (free-line design runs, extracted line), at band 12 and 0.9 V and at the band and
   VCTRL that give 800 MHz at the corner's own temperature and supply (band 12 at 0.958 V, 15 at 0.895 V and
   9 at 0.872 V at commit 6e45273, before; 12 at 0.935 V, 14 at 0.978 V and 10 at 0.895 V with attempt 1).

   ==============================  =============  =============  =============
   cold over hot, 1.71 / 1.89 V    tt             ss             ff
   ==============================  =============  =============  =============
   band 12, 0.9 V, before          1.120 / 1.306  1.077 / 1.270  1.159 / 1.331
   band 12, 0.9 V, attempt 1       0.968 / 1.008  0.953 / 1.007  0.984 / 1.012
   800 MHz point, before           1.105 / 1.265  1.087 / 1.251  1.179 / 1.379
   800 MHz point, attempt 1        0.974 / 1.017  0.980 / 1.035  0.975 / 1.003
   ==============================  =============  =============  =============

   The temperature slope is met, but bench line_supply (design runs, extracted line) gives 1.02, 4.82 and
   −5.89 % per 100 mV at tt, ss and ff. The weak-inversion pair is steepest near its balance, about 1.85 V, so
   at ss (1.66 to 1.76 V) it is nearly saturated and takes away too little, and at ff (1.84 to 1.94 V, where
   its gain is also highest because it is cold) far too much. Bench drift on it (design runs, extracted line)
   has no miss at tt, ss or ff, with worst margins of 257, 265 and 239 mV. A variant with 1.4 kΩ source
   resistors under the pair gave 4.95 and −2.56 % per 100 mV at ss and ff (design runs of bench line_supply),
   so it still left ss uncompensated. Attempt 1 is not in the schematic, because it trades row line_supply
   and the supply tone for the kept band: the line bias stays as before, and drift keeps its misses.

   Attempt 2, the pair on the steep side of its balance. The fixed current comes mostly from a constant
   part (xmn_base, about 0.8 of it at 1.8 V), and the pair adds the rest from the tail of its transfer, so it
   takes the most away at the low supply, where the line's own slope is steepest. VR is 4.2 times xt1's
   current plus one IREF, and falls by about 0.36 mV/K (0.88 to 0.82 V at tt). The fixed current at 1.8 V is
   13 µA at tt, against 19 µA before, so the line is about 8 % slower and 800 MHz lies at band 14 at tt,
   band 15 at 0.914 V at ss and band 12 at ff. The same free-line design runs give:

   ==============================  =============  =============  =============
   cold over hot, 1.71 / 1.89 V    tt             ss             ff
   ==============================  =============  =============  =============
   band 12, 0.9 V                  0.987 / 0.982  0.981 / 0.971  0.998 / 0.996
   800 MHz point                   0.995 / 0.982  1.004 / 0.999  0.994 / 0.987
   ==============================  =============  =============  =============

   At the 800 MHz point the frequency stays within 2.2, 2.9 and 3.6 % over all four temperature and supply
   ends at tt, ss and ff. Bench line_supply (design runs, extracted line) gives 0.72, 2.45 and 1.11 % per
   100 mV, against 1.52, 2.28 and 1.38 % with the supply sense as it was. Attempt 2 is not in the schematic
   yet: its drift runs, its top band at ss (800 MHz now needs band 15, the top one) and a CI run are still
   to be made.

   Attempt 3 is the fourth revision's line bias, which is in the schematic (entry "Line bias, fourth revision"
   below). It holds the line at band 8 and 0.9 V within 1.84, 0.19 and 2.27 % from −40 to 125 °C at 1.8 V at tt,
   ss and ff (sizing/free_line.py, extracted line). Bench drift (design runs on commit ee17ae3, extracted line)
   has no miss at tt, ss or ff with the band that the nearest-band search keeps (worst margins 236, 233 and
   358 mV) and none with the lock forced to mid control at calibration (305, 216 and 337 mV). With the lock
   forced half a band step away it misses 1 and 4 of 24 at ss (the faster and slower side, worst −174 mV), and
   one band step away 5 of 24 at tt (slower side) and 5 and 11 of 24 at ss, while ff has no miss at any
   forced lock point. At ss the line's supply slope grows with VCTRL, so a lock point away from mid control
   takes room that the supply ends need.

Offset over 20 ps in three of 30 mismatch samples
   The specification allows 20 ps of static offset in every mismatch sample. CI's ten samples at tt stay under
   it (1.3 to 17.2 ps), but in samples 1 to 30 (make offset-samples, doc/sweeps/offset_samples.rst, extracted
   line) samples 11, 27 and 28 give −24.0, +21.8 and +24.6 ps. The spread is σ = 11.3 ps about a mean of
   +3.2 ps, so every sample stays under 20 ps only with σ near 7 ps, about twice the matching area in the
   devices that set the offset. Which devices those are (the mux legs, their replicas in the PFD, the pump's
   switches) has not been measured yet; a sample run with each block's mismatch switched off in turn would
   tell. Listed in signoff/pending as ``offset_samples_30``.

Cold start leads further before it turns
   A cold start on transistors at tt, with the RTL acting through d_cosim and the settle register set to 38
   (1.53 µs) in a design try, locked 4.09 µs after reset release at band 12, ICP code 18 and VCTRL 0.890 V,
   with a lock error of 6.0 ps over the last ten cycles. At the first injection the line led by 113 ps. Once
   PD_EN rose, VCTRL went up from 0.915 to 1.051 V over four reference cycles while the line still led, so the
   lead grew to 548 ps before it turned, and LOCK came after 60 cycles in TRACK against 39 in the logic bench
   around the model. The cause is not found. The loop bench, which starts from a 100 ps lead with VCTRL set by
   .ic and not by the preset switch, settles without it. The full run of ``make cold-start`` with the normal
   settle (9 µs simulated, about 29 minutes a µs on a loaded machine) has not finished yet.

Loop slips on a fast supply droop at ss
   With the loop near lock at ss (band 15, ICP code 24), VDD falling by 50 mV in 1 ns a quarter period after a
   reference edge slows the line by about 2.6 %, which puts the eighth edge well past the lag the line recovers
   from (222 ps at ss, bench lag). The loop slips and does not recover within seven reference cycles: 7, 1, 8, 1,
   7, 7 and 1 line cycles a period (bench supply_step, design run on the extracted line). The same step upward
   gives a lead of 338 ps that the loop takes back, 8 cycles every period. This is finding D2 of
   doc/design_review.rst on transistors. It follows from the line's supply slope (row line_supply, open), and the
   datasheet asks for a quiet, decoupled core supply until that is fixed.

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
   switches should replace the trim. The pump has since been rebuilt with no trim (a replica amplifier, a
   dummy buffer and cross-coupled switch drivers), and bench offset reads +3.9 ps at tt.

Pump mismatch at the ends of its range
   At ss the PMOS cascode runs out of headroom at VCTRL 1.35 V, so UP and DN differ by 6.7 % there. The DAC's
   end codes are 20 % (code 1) and 4 % (code 31) off, from the width effects of single-device bits and the
   shared cascode. Bits built from repeated unit devices with a cascode each should fix both. The rebuilt pump
   has repeated unit devices and no cascode, and its replica amplifier holds the sink equal to the source at the
   output voltage. At tt, code 15 gives 48.6 µA up and 48.7 µA down, within 0.3 % of each other from 0.3 to
   1.5 V (a DC copy of the pump alone, IREF 10 µA).

Count still moving after its budget
   flow/constraint.sdc gives the line counter 1.5 ns from CNT_EN's fall to a settled count at the slow corner.
   benches/line_counter.sp closes its window at the worst FB phase, just after an FB rise at which the enable
   flop still takes CNT_EN as high. The counter then clocks once more, about an FB period after CNT_EN falls,
   and that count (255 to 256) ripples through all nine bits. With FB at 1 GHz the last bit crosses VDD/2 2.74,
   3.44 and 2.27 ns after CNT_EN falls at tt, ss and ff, so the budget is missed at every corner. The ripple
   from the late FB rise takes 1.77, 2.46 and 1.29 ns of that, over the budget by itself at tt and ss. Because
   CNT_EN passes two FB flops, the stop time grows with the FB period. At 266 MHz, the bottom of the band set at
   ss, we expect about 6.2 ns (an estimate from the figures above, not a run). The fix is in the logic, which
   already read CNT a whole reference period after CNT_EN fell but compared it in the same cycle. A register
   with no logic in front of it now takes CNT at that edge, and the comparisons use it a cycle later, which
   adds one cycle to every count window (lock from reset 5.47 µs in place of 5.36 µs, bench logic). CNT's input
   delay in flow/constraint.sdc is now 9 ns: 2.5 ns for CNT_EN to arrive, one FB period at the slowest band
   (3.8 ns at ss) and 2.7 ns for the ripple, which row counter_ripple holds at every signed corner. At slow
   devices and −40 °C the ripple takes 2.71 ns (make crossings), over its share by 0.01 ns. The band set there
   starts at 265.6 MHz, so CNT still settles 8.98 ns after the edge, but the ripple's share is missed and
   stands in signoff/pending.

Attempts at the reference spur
------------------------------

The row ref_spur (−35 dBc at every corner) was not met at ss until the pump was rebuilt. Each attempt, with the
figure it gave:

1. The PFD and pump offset was trimmed by driver strength to −4.3 ps at tt (benches/pfd_pump.sp skew sweep, with
   the first replica legs). It read +29.7 ps at ss and about −16 ps at ff, so the trim does not hold.
2. The mux was rebuilt from two tristate legs, which removed the 5 % period pattern that REF's level put on the
   free-running line. In the closed loop (bench loop, signoff run of the clean-clone CI) the spur is −39.0 dBc at
   tt, −31.0 dBc at ss and −35.5 dBc at ff, with static errors at injection of −17, −31 and −27 ps.
3. The pump was rebuilt with a replica amplifier, a dummy buffer that takes the whole ICP, repeated DAC units and
   cross-coupled switch drivers, the PFD got a shorter reset (186 ps), and REFCLK now reaches the mux and the PFD
   through one input buffer. Bench offset (design run ``benches/mdll.py offset --corner tt``, schematic) gives a
   static offset of +3.9 ps with a sharp reference edge and +3.9 ps with a 1 ns edge. The loop has not been rerun
   with these blocks yet.
4. The same blocks in the loop fixture gave −42.8, −40.7 and −49.7 dBc at tt, ss and ff with the line bias of
   1/16 diodes, and −43.1, −41.7 and −48.5 dBc with diodes of 1/4 (design runs of ``benches/mdll.py loop``,
   schematic). The row is met at every corner in these runs.

Attempts at the supply slope
----------------------------

The row line_supply (2 % per 100 mV at a fixed band and control, every corner) was missed by the first and second
revisions (entry "Supply sensitivity not met", and 4.32, 5.27 and 3.13 % at tt, ss and ff on the drawn second
revision). On the third revision, design runs of the free line at about 800 MHz gave, at tt, ss and ff:

1. VBN_FIX from a PMOS pair at a quarter of VDD: −0.65, 2.74 and −6.55 %.
2. An NMOS pair in weak inversion with source resistors and a VR flat over temperature: −0.90, 2.81 and −4.91 %.
3. VR proportional to the threshold-referenced current, falling with temperature: −1.30, 1.71 and −3.88 %.
4. VR falling at 1.8 mV/K, with the stages balanced as drawn now: −0.06, 2.11 and −1.92 %, and bench
   line_supply at its own tuned point 0.09, 1.75 and −2.41 %. With the ramp2 keeper and the lifted divider,
   the clean-clone run of commit 34bfe32 gives 0.36, 2.16 and 2.34 % (row line_supply, absolute values).
5. A VR flat over temperature and a pair in weak inversion without source resistors, balanced near 1.85 V
   (attempt 1 in entry "Line drifts out of its control range at a kept band"): bench line_supply 1.02, 4.82
   and −5.89 % (design runs, extracted line); with 1.4 kΩ source resistors 4.95 % at ss and −2.56 % at ff.
6. The same pair on the steep side of its balance, with most of the fixed current from a constant part and
   VR falling by 0.36 mV/K (attempt 2 in the same entry): 0.72, 2.45 and 1.11 % (design runs, extracted line).
7. The fourth revision's line bias (entry "Line bias, fourth revision"): VR flat and decoupled, and a
   weakly inverted pair whose tail is a constant current less what a replica of the gates' NMOS draws:
   0.43, 3.22 and 0.21 % (design runs of bench line_supply at commit bf6042f, extracted line).

The row is still missed at ss in the last run. Each corner needs a different share of compensation (see entry
"Supply slope followed the pair's balance"), and at ss, band 15 and 0.8 V the line moves 5.0 % per 100 mV with
VBN_FIX and VBP held, more than one strength of the pair can take out while it serves ff as well.

Attempts at the model agreement
-------------------------------

The row model_agreement (the model within 20 % of the transistor loop on the 29 errors after a 100 ps step of
the reference's delay) is not met. Each attempt, with the figure it gave:

1. The first line, whose VBP was a 55 kΩ tap with no decoupling. The step answer at tt was +41, −18, +15, −2 and
   +7 ps about the locked error, and then a creep of about 0.97 a cycle, and at ff the loop rang (entry "Loop
   response is not first order"). No model figure was printed by that loop.
2. The rebuilt line, with VBP from a PMOS diode of 1/16 and 2.5 pF on VBP and VBN. Model error 195, 68 and
   113 % at tt, ss and ff (design runs of the loop fixture, schematic), because of the bias pole (entry "Bias
   pole inside the loop").
3. Diodes of 1/4 with 1 pF. Model error 123, 84 and 45 % at tt, ss and ff (design runs of
   ``benches/mdll.py loop``, schematic). At tt VCTRL falls by 3.4 mV in the step cycle, and the free line with a
   kick of that size moves the next eight periods by 4.9 ps, but the first error after the step cycle is −0.1 ps
   where the model gives 10.1 ps, so about 5 ps of the first cycle is taken back by something the model does
   not have. A memory of the 100 ps longer wait at the step cycle's injection would do this, but the memory has
   not been measured with this bias. The errors after that decay from 8.2 ps with about 0.1 a cycle for five
   cycles and then faster (β from the step 0.23, from the settling 0.11). At ss β from the settling is 0.048,
   below the plan's 0.061, and at ff 0.20, above its 0.172.
   On the drawn line (extracted, band switches of 0.5 µm) the same bench gives 99, 144 and 52 % at tt, ss and ff
   (design runs with ``--extracted delay_line``).

4. The third revision of the line core, whose control NMOS takes its gate from VCTRL itself. The first error after
   the step now shows at once (8.3 ps against the model's 10.4 ps at tt, 13.4 against 12.2 at ff), and the model
   error is 23.2 % at tt and 36.8 % at ff (design runs of ``benches/mdll.py loop`` on the extracted line before
   the ramp2 keeper). At tt the transistors then decay by about 0.84 a cycle where the model, with β of 0.104
   from KVCO and ICP read at the lock point, decays by 0.90, so the loop gain on transistors is about 1.5 times
   the model's. The memory left at N=8 (entry "Memory left at N=8") takes about 2.7 ps off the first error. The
   extra gain is not found yet. With the ramp2 keeper, the clean-clone run of commit 34bfe32 gives 32.4, 51.5
   and 47.2 % at tt, ss and ff; at ss the first error after the step is 3.3 ps against the model's 8.2 ps, where
   bench line_memory reads 3.65 % of memory at N=8.

Line core, third revision
-------------------------

The figures in this section come from design runs on the extracted line of the redrawn layout, with the stage
devices edited in the extracted netlist where the drawing had not caught up yet, and the other blocks as
schematics.

Supply sense out of headroom
   The first VBN_FIX generator steered its tail with a PMOS pair whose gates sat at a quarter of VDD. With its
   wells on VDD and a length of 1 µm the pair needed 1.3 V of VSG, the tail source went into triode, and VBN_FIX
   rose with VDD where it had to fall. The pair is now lvt NMOS in weak inversion with 2.8 kΩ source resistors,
   comparing half of VDD with VR (about 0.9 V), and its tail sink is wide enough for 1.71 V.

Supply slope followed the pair's balance
   With VR flat over temperature the fixed current fell by 13 to 16 % per 100 mV at every corner, but the line
   needs about twice as much at ss as at ff: ss (slow, 125 °C, 1.71 V) has the steepest slope of its own and the
   smallest share of fixed current at its lock point, ff the opposite. VR now falls with temperature (2.9 times
   the threshold-referenced current less 0.52 IREF through an n-diffusion resistor), so the pair passes less of
   its tail at ss and more at ff, and the relative slope of the fixed current grows where it is needed. A
   steeper VR (3.6 times, less 0.85 IREF) gave 1.05, 3.17 and −0.97 % per 100 mV at tt, ss and ff, but it slowed
   ss and sped up ff so much that band 8 at mid control spread 1.83 between them, over the 1.8 of goal
   corner_ratio, so it was not kept.

Pull-downs too weak for the ramps to reach ground
   The first sizing (starving PMOS 16 µm, fixed NMOS 8 µm, control NMOS 1.5 µm) made each ramp's fall slower
   than the rise that follows it. ramp2 then started its rise from 70 to 215 mV above ground in free runs at
   600 and 800 MHz, FB's duty was 31 to 40 %, and the pump-off memory read 1.0 and 4.6 % at ss and 9.5 and
   25.4 % at ff for N=8 and N=6 (bench line). Holding VBN_FIX, VBP, VNW or VCTRL with an ideal source changed
   none of these, so the memory sat in the line itself. The stages were balanced (PMOS 10.5 µm, fixed NMOS
   8.8 µm, control NMOS 1.95 µm), which left 6.35 % at ff for N=6 (band 1), where the ramp caps are largest. A
   weak keeper on ramp2, on from FB's rise until MID falls, now takes ramp2 to ground in every cycle: that case
   reads 0.72 % and tt's N=6 case 0.93 %, and the line is 1.3 % slower.

Memory left at N=8
   With the keeper, the N=8 cases still read 2.67 % (tt, band 12) and 2.78 to 5.3 % (ss, band 15), and the
   step cycle itself shows 2 to 3 ps less than the 100 ps step. Holding VBN_FIX, VBP, VNW or VCTRL changes
   nothing, so the wait is remembered in the line, and at N=8 the ramps reach their rails. Design runs on the
   extraction of commit 34bfe32 (tt band 12 and ss band 15 at the CI run's VCTRL, 2.38 and 3.67 % as is) with
   one device added to the mux at a time found where it is not and where it is. A PMOS holding the REF leg's
   inner node at VDD while REF is low gave 2.48 and 4.02 %, so that node is not the cause. In the FB leg, which
   is off while SEL is high, holding the inner node between the FB and SELB NMOS at ground gave 10.1 % at tt,
   holding it at VDD 4.6 and 7.0 %, and holding the PMOS inner node at VDD 1.85 % at tt. So the memory moves
   with the state in which the FB leg comes back when SEL is cleared, and the clear's own timing, which the
   select counter's dynamic TSPC nodes set, is the next suspect. Rows line_memory_tight and model_agreement
   wait on it.

   Further design runs of the memory transient on the same extraction, with the free line tuned at a fixed
   band to the bench's target (803 MHz at N=8) and the mux and select nodes saved, found the mechanism. At the
   bench's lead FB rises 50 to 150 ps before REF reaches the mux, so FB's rise overlaps the injected fall of A.
   While SEL is high, FB still couples into A through the 0.43 fF of wiring between them and through mp_fb,
   whose inner node floats, and A is lifted by up to 50 mV. At the same time mn_fb turns on and charges n_fb,
   left near −0.2 V by SELB's fall, from A. The REF leg takes about 100 ps to restore A, so the level that A
   falls from depends on the wait, and at tt the step cycle's REF-to-A delay was 2.2 ps shorter after the
   100 ps longer wait. The clear comes 136 ps after A's fall at tt and does not move A's edge. At ss the clear's
   arming (seld, armed, c3) is still moving at REF's edge, and it leaves about 0.9 % once the FB leg is cut
   off from A.

   The figures below are N=8 at tt band 12, ss band 15 and ff band 8, from these design runs with the
   extracted netlist edited, and read as the bench reads them. As extracted they give 2.35, 3.65 and 2.05 %,
   and N=6 at tt band 8 gives 1.57 %.

   ================================================  =========  =========  =========
   extracted netlist edited                          tt         ss         ff
   ================================================  =========  =========  =========
   wiring between A and FB removed                   1.36 %     2.35 %     1.25 %
   FB leg with its select devices next to A, and     0.09 %     0.87 %     not run
   no wiring between A and FB
   both REF leg PMOS of 4 µm                         2.26 %     not run    not run
   5 fF from the FB leg's PMOS inner node to VDD     2.07 %     not run    not run
   1 fF from n_fb to VSS, no wiring to FB            0.40 %     0.15 %     0.13 %
   2 fF from n_fb to VSS, no wiring to FB            2.09 %     2.18 %     not run
   ================================================  =========  =========  =========

   With the FB leg's PMOS alone reordered the residue changes sign (1.20 and 2.85 % at tt and ss), and with
   the NMOS alone it grows (2.65 and 3.92 %), so the PMOS and the wiring push A up and the draw into n_fb pulls
   it down. Reordering the leg isolates A at tt, but it makes the line 2.9 % slower at tt, which the top band
   at ss (900 MHz against 880) cannot give, and it moves the FB-to-A delay away from the PFD's replica leg.

   Attempt 1, capacitance on n_fb. More capacitance on n_fb, which only acts while SEL is high, so the free-running
   line does not see it, balances the draw against the push. It takes about 1.4 fF with the wiring as drawn, and
   the amount needed differs by about 0.2 fF between tt, ss and ff in the ideal-capacitor runs above. A MOS
   capacitor with its gate on n_fb (0.84 by 0.3 µm) gave 0.17 % at tt but 1.03 % at ss, because it takes its charge
   only above threshold, late in n_fb's rise. An NMOS held off by its gate on VSS, with both diffusions on n_fb
   (0.95 by 0.15 µm), gave 0.47 % at tt and 0.14 % at ss, and two of them 2.48 and 2.87 %. The same device gave
   1.04 % at ff and 1.06 % at N=6 (tt band 8), where the differences after the first cycle alternate by about ±1 ps
   instead of dying out, which is not understood yet. That device was not drawn. The room under the mux's NMOS row
   lies between the SEL and SELB gate pads and the VSS taps, and its gate has no clear way to VSS there. The
   schematic and the layout are unchanged, and bench line_memory was not run on it. Rerouting FB at the mux on the
   top channel track in met1 and met2 cut the wiring from A to FB from 0.43 to 0.27 fF in an extraction, which
   would lower the balancing capacitance to about 1.1 fF.

   With that reroute in the extracted netlist (0.26 fF), an ideal 1.2 fF on n_fb gave 0.24, 0.39 and 0.10 % at
   N=8 (tt, ss and ff), but the N=6 cases (tt band 8, ss band 12, ff band 1) went to 0.87, 1.20 and 0.66 %, and
   without the capacitor they read −1.22, −1.33 and −1.00 %. So one value on n_fb cannot hold both N. A design run
   of the ss N=6 case with the line's nodes saved shows why. The longer wait moves A's injected fall by 3.6 ps, but
   only 0.9 ps of it reaches FB one period later, because stage 2's delay in that first period grows by 2 ps.
   ramp2 is still settling towards ground when MID falls, and after the longer wait it starts its rise 9 mV lower.
   This part acts in the opposite direction to the mux and is largest at ss N=6. The ±1 ps alternation of the
   earlier runs came partly from the run without the step, whose error at ff jumps by up to 1.2 ps from one cycle
   to the next. The bench's N=6 run at tt shows a 0.7 ps jump of the same kind.

   Attempt 2, the off NMOS drawn with FB on its own track. FB now leaves the mux on a track 0.32 µm further from
   A than before (the top track itself brings its gate pad too close to the end of the SELB gate) and steps down
   only after A's line ends. That cuts the wiring from A to FB to 0.30 fF. The SELB pad above the NMOS strip moves
   0.135 µm left, n_fb takes contacts and a li strip past it, and the NMOS (0.84 by 0.15 µm) sits under the strip
   with its gate and far side on VSS. Design runs on extractions of this drawing at the fixed bands above set the
   size. With both sides on n_fb, the smallest NMOS (0.42 µm) gave 0.20 % at ss N=8 but 2.34 % at ss N=6 and
   1.51 % at tt N=6, because the extraction gives n_fb more junction area than the device adds. With one side on
   VSS, 0.42 µm gave −1.75 % at ss N=8, and 0.84 µm −0.69, −0.90 and −0.72 % at N=8 and 0.10, 0.70 and 0.54 %
   at N=6 (tt, ss, ff), which is near the balance at ss. The drawn line passes ``signoff run`` of the line
   configuration (drawn_band_top 922.7 MHz, against 919.0 MHz before at ss). Design runs of bench line_memory on
   its extraction gave the figures below, against 2.37, 3.65 and 2.14 % in the CI run (all N=8).

   ======  =========  =========  ==========  ===============
   corner  N=8        N=6        memory_pct  first_cycle_pct
   ======  =========  =========  ==========  ===============
   tt      0.37 %     0.40 %     0.40 %      99.3 %
   ss      0.68 %     0.62 %     0.68 %      98.9 %
   ff      0.72 %     0.02 %     0.72 %      99.2 %
   ======  =========  =========  ==========  ===============

   At N=8 the residue is still negative at every corner and at ss N=6 positive, so more capacitance on n_fb
   would trade ss N=6 against ff N=8 and cannot bring both under 0.5 %. The stage 2 part has to go first. In
   netlist edits of the 0.42 µm extraction, both keeper devices at 0.84 µm took ss N=6 from 2.34 to 1.24 % and tt
   N=6 from 1.51 to 0.68 %, and at 1.26 µm ss N=6 read 0.89 %. The 0.84 µm keeper, drawn, lowered the drawn band
   top at ss to 910.7 MHz, against 922.6 MHz without it (``signoff sim`` of the line configuration). The keeper
   is not changed here. Attempt 2 is not in the project's drawing yet, because no CI run has taken it.

Supply tone followed harder than a slow change
   With the supply sense's divider made of resistors alone, the loop in lock at tt moved CLKOUT's eighth edge
   by 6.5 ps per mV of a 5 mV, 7.1 MHz tone on the core's VDD (bench supply_tone, design run), although the
   free line's slow slope there was 0.09 % per 100 mV. The pair's gate capacitance lagged the divider, and a
   decoupling MIM from VBN_FIX to VDD kicked VBN_FIX up on a rise, against the pair. VBN_FIX is now decoupled to
   ground alone, with 0.5 pF, and a MIM from VDD to the divider's tap lifts its share of a fast change to about
   0.9. A divider that passed exactly half at every frequency gave 3.5 ps per mV, and the lifted one gives
   1.4 ps per mV.

Servo shift of the wrong sign at the signed corners
   VBP's VSG follows the NMOS threshold of bias_vtmon's xt1, so the PMOS current at a fixed well bias is within
   about 1 % at ss, tt and ff. The servo's target, part threshold-referenced current and part IREF, follows
   the n-diffusion resistor corner instead (about 4 % lower at ss, with high R, and higher at ff). So the servo
   gives ss less forward bias than tt (VDD − VNW 0.148 V against 0.221 V) and ff more (0.227 V): at band 8 and
   mid control 468.0 MHz with the servo against 476.5 with the wells held at ss, and 820.1 against 812.9 at ff
   (``signoff sim`` of the line_servo deck at ss and ff, design runs before the ramp2 keeper). The corner ratio is 1.75 with the servo and 1.71 with the wells held, inside
   goal corner_ratio but not below the held line. A target that does not follow the resistor corner is
   needed, and none of bias_vtmon's currents gives one yet.

   Attempt 1 takes the target from a long PMOS (9.75/4 µm, well on VDD) on VBP, 0.57 of it, plus 0.43 of
   bias_vtmon's threshold-independent core current, which rises with temperature. VBP's VSG follows the NMOS
   threshold and moves between corners more than a 4 µm PMOS threshold does, so the long device runs 9 to 15 %
   stronger at ss and 6 to 13 % weaker at ff while the 0.3 µm replica moves by 3 % or less. Bench line --part mid
   (design runs, extracted line) gave servo shifts of +0.75 % at ss (+1.01 % at −40 °C), −1.09 % at ff
   (−0.56 % at 125 °C and 1.71 V) and −0.10 % at tt, and a corner ratio of 1.676 with the servo against 1.707
   with the wells held. Block decks well_servo and bias_powerup at tt, ss and ff (``signoff sim``) hold VDD −
   VNW between 0.165 and 0.233 V at the temperature and supply ends, and PD release settles within 2.1 µs;
   the overshoot after release still reaches 0.39 V at ff, −40 °C, 1.89 V. It costs two things. Sharing VBP,
   the servo no longer takes out VBP's own mismatch, so bench line_spread at tt gives σ/μ 7.27 % with the servo
   and 7.24 % held (6.36 and 7.17 % before). And its drop no longer falls with VDD, so bench line_supply gives
   1.52, 2.28 and −1.38 % per 100 mV at tt, ss and ff (0.36, 2.16 and −2.34 before). This target is the one
   in the schematics now, and the behavioural stand-in's IREF_SERVO is 5.87 µA to match it.

Mid-band spread set by the line bias
   A fit over the ten mismatch samples of bench line_spread at tt explains 99.6 % of the held line's spread by
   VBN_FIX (σ 27 mV, 2.6 % of frequency per 10 mV) and VBP's VSG (σ 18 mV, 0.8 % per 10 mV). The spread is
   therefore set mostly by line_bias's VBN_FIX generator, not by the line's own devices.

Mid-band spread under mismatch
   The shares below come from DC operating points of bias_vtmon, well_servo and line_bias at tt (schematics),
   with each device's threshold moved by the kit's mismatch sigma for its area. They are weighted by the fit
   above (2.6 % of frequency per 10 mV of VBN_FIX, 0.8 % per 10 mV of VSG) and, with the servo, by 0.33 % per
   10 mV of VDD − VNW, from the servo's shift in the same ten samples. The three-block DC point reproduces the
   core's VNW in every sample of bench line_spread to 0.3 mV, so the same seeds can be studied in seconds.
   Summed over all devices this gives 7.10 % for the held line, of which VR's generator in line_bias carries
   5.3 %: xmp_th 4.4 %, xmp_thc 2.5 % and xmn_vro 1.5 % per sigma, because a 1 mV error in VR moves VBN_FIX by
   0.5 mV through the pair. VR's sigma is 47 mV, and about three quarters of its variance comes from those three
   devices. The other 4.7 % comes from the threshold-referenced copies in bias_vtmon (xpz 2.2 %, xtc 2.1 %, xtd
   2.0 %, xoth 1.3 %) and from the VBN_FIX diode xmn_d (2.1 %). The servo's own error comes mostly from the PMOS
   mirror of the threshold-independent core (xpm and xpd, 11 mV of VDD − VNW per sigma each).

   Area at a fixed current density cannot be bought here with a longer device or a series stack. A longer xtd,
   xov and xoth removed a narrow-width drift of the xov-to-xtd ratio (4.34 at −40 °C, 4.25 at 27 °C, 4.15 at
   125 °C), which is part of VBP's designed temperature slope, and both forms cut the output conductance of xtc,
   xov and xoth. With series stacks of the same devices VSG rose 7 mV less from 1.71 to 1.89 V, and the line
   moved by +1.0 % at −40 °C and −1.7 % at 125 °C at tt (DC estimate). Parallel copies at the same current
   density keep every ratio over corners, at the cost of current.

   Attempt 1 makes both cores of bias_vtmon and the input side of the threshold-referenced copy (xtc, xtd) four
   parallel copies with m=4 and mult=4, while the outputs stay single. A seed then draws the same mismatch for
   every device as before, so the figures below compare the same samples. DC points at tt, ss and ff over −40,
   27 and 125 °C and 1.71, 1.8 and 1.89 V are unchanged except at 125 °C, where ngspice leaves the resistors'
   junction diodes undivided by m, and the held line at ss reads 460.0 MHz against 463.3 MHz. Attempt 1 is kept.
   Attempt 2 added two copies of xmn_d, each with a copy of xmp_fixo, which moves VBN_FIX's pole from about 57
   to 115 MHz. It raised the supply tone at tt to 1.01 ps/mV and was not kept. Four copies of both gave
   1.22 ps/mV, and four copies with xc_vbn at 2 pF gave 3.44 ps/mV, both with attempt 1's cores.

   ==========================================  ================  ================  ================
   figure                                      before            attempt 1         attempt 2
   ==========================================  ================  ================  ================
   line_spread, ten samples, servo / held      7.27 / 7.24 %     6.97 / 6.94 %     6.78 / 6.77 %
   DC estimate, 100 seeds, servo / held        6.93 / 6.98 %     5.96 / 5.97 %     not run
   DC sigma, VBN_FIX, VSG, VR, VDD − VNW (mV)  23, 21, 46, 22    22, 11, 43, 12    not run
   bench line, band 8 at tt, servo / held      602.2 / 602.8     602.2 / 602.8     not run
   servo shift at ss, and at ss −40 °C         +0.75, +1.01 %    +0.84, +1.00 %    not run
   servo shift at ff, and at ff 125 °C 1.71 V  −1.09, −0.56 %    −1.01, −0.51 %    not run
   supply_tone at tt, ss, ff (ps/mV)           0.91, 1.19, 4.53  0.78, 1.21, 4.69  1.01 at tt
   DC power of the three bias blocks at tt     396 µW            547 µW            not run
   bench powerup at tt, settle time            1.43 µs           1.40 µs           not run
   ==========================================  ================  ================  ================

   The line_spread figures are ten design runs of ``benches/mdll.py line_spread --corner tt --extracted
   delay_line --sample K``, the rows of bench line are design runs of ``benches/mdll.py line --part mid``, and
   their "before" figures are the runs of the servo target's attempt 1 on the same schematic. supply_tone is
   ``benches/mdll.py supply_tone --extracted delay_line`` and bench powerup ``benches/mdll.py powerup
   --extracted delay_line`` on each tree. The DC rows are the schematic blocks over seeds 1 to 100. Block decks
   well_servo, bias_powerup and bias_vtmon (``signoff sim`` at tt, ss and ff, with their temperature and supply
   ends) keep VDD − VNW between 0.165 and 0.233 V and the currents within 0.3 %, and PD release settles within
   2.12 µs (2.09 µs before). In a transient of the three blocks with a 50 mV supply step, VSG and VBN_FIX lie
   within 0.3 mV of their old course 10 ns after the step.

   Neither row is met. Even with all of bias_vtmon's and line_bias's own share removed, VR's generator leaves
   5.3 %, so VR must match to a few mV before 2 % is in reach. What is left of the bias blocks' share, 3.4 %,
   sits in devices that work into VR's generator or the pair: xmn_d with xmp_fixo, which needs VBN_FIX's pole
   kept, xoth, which can grow only with xmp_th, xmp_fixd with the pair's hold current, and xmp_ref with xmp_tb.
   The servo stays a little above the held line, because it sees only VBP, whose share is now small, and adds
   the error of its own target.

   Attempt 3 is the fourth revision's line bias (entry "Line bias, fourth revision"), with VR's mirrors at
   4 µm length and low gm/ID and VR decoupled. Bench line_spread at tt gives σ/μ of 2.81 % with the servo and
   2.74 % with the wells held (ten design runs at commit bf6042f, extracted line), against 6.97 and 6.94 %
   before. What is left is not attributed yet. VR's mirrors working through the pair and xmn_d against the
   stages' fixed NMOS are the first suspects.

Well overshoot after power-down
   After PD is released, VDD − VNW overshoots its final value by 53 to 308 mV (bench well_servo at the
   temperature and supply ends) and reaches about 0.39 V at ss, −40 °C, 1.89 V, close to the 0.4 V at which the
   line's wells start to conduct. The servo runs to its rail while VBP is still coming up from VDD. No row holds
   this transient yet.

Control logic
-------------

Bus writes seen a cycle late in the logic bench
   The first logic bench drove addr, wdata and wr in the same time step as REFCLK's rising edge, and Icarus under
   cocotb applied them after the edge, so every write landed one cycle late. It showed as a sticky loss that a
   write of 1 did not clear until the next cycle. The bench now drives the bus 200 ps before the edge.

Line benches
------------

Injected edge remembers the wait
   With the pump off and VCTRL held, a 100 ps step in the reference's delay came back at the next injection as
   25.8 % of the step at N=8 (band 11) and 36.5 % at N=6 (band 6), read against the error before the step and
   alternating in sign over the following cycles (errors −51.1, −150.9, −25.3, −64.5 ps at N=8). The first
   period after an injected edge was 1264.6 ps against 1245.2 ps free. These are the tt figures of the schematic
   before the line and its bias were reworked (``benches/mdll.py line --corner tt --part memory``, design run),
   against the 5 % of line_memory. The cause is
   the one in R11 of doc/design_review.rst: FB is still charging when REF arrives, so the next cycle starts from a
   level that depends on how long the ring waited. The fix is in the line, whose stage outputs must reach their
   rails before the next edge.

Band bits ramped across a whole band
   The first chained sweep gave each band one pair of PWL points, so every band bit ramped linearly from one
   band's level to the next over the whole segment. Bands 9 to 12 drifted by 0.8 to 1.8 % inside their windows
   and band 15 read the frequency of band 14. Each bit now holds its level until the next band starts and then
   switches within 50 ps.

Slow start of the free line
   From its operating point the free line takes 12 to 15 ns to settle within 0.05 % (band 0 at 0.9 V, tt: 2034 ps
   for the first period, 2158.6 ps at 15 ns, 2158.9 ps at the end), because the bias nodes and VNW start at the DC
   point of a stopped ring. After a band switch the period settles in about 2.5 periods. Every free run therefore
   waits 12 ns before it counts edges, and the sweeps chain eight bands in one transient so that only the first
   band pays for the start. On the whole core a free point still costs one to two minutes of ngspice, so bench
   line takes about 25 minutes a corner with two runs side by side, against an aim of 8.

Runs stopped from outside
   Two signoff runs of bench line failed with no figures for reasons outside the bench. One ngspice run ended on
   SIGTERM (return code −15) after 26 minutes at ss. At ff, a deck read safvane_core.spice while its ports were
   being changed, and ngspice found too many ports on line_bias. A run that ends on a signal is now started once
   more. A mismatch between the core and the block netlists still fails the bench, as it must.

Held VCTRL creeps at 125 °C
   In the memory run at ss (pump off, VCTRL held on the loop capacitor), the N=8 error crept by about −2 ps a
   cycle before and after the step (−72.4, −74.7, −76.8, −78.8, −80.7 ps, band 12 at VCTRL 0.883 V), while the
   N=6 run at VCTRL 1.056 V stayed within 0.2 ps. At 124 MHz/V that is VCTRL rising by about 1.3 mV a reference
   cycle, or about 0.26 µA into the 2 pF capacitor, which the pump must return every cycle in lock (signoff sim
   of bench line at ss). Read against the error before the step, the creep gave 6.6 % of memory where the line
   returned about 2 %. A straight line through the three errors before the step gave 2.0 % (N=8) and 2.2 % (N=6)
   from the same run, but it overstated the memory where the errors were still settling rather than creeping
   (ff, N=6: 6.7 % against 4.3 % read against the last error before the step). The memory is now read from the
   difference between the step run and a twin run without the step, which holds nothing but the step. The source
   of the current is not found yet.

Mid-band spread over mismatch
   In ten fixed-seed mismatch samples at tt, band 8 at mid control ran from 626 to 828 MHz with the servo
   (σ/μ 0.100) and from 605 to 795 MHz with the wells held at VDD − 0.2 V (σ/μ 0.098), against 0.02 for
   line_spread_servo (``signoff sim signoff/safvane.toml line_spread --corner tt --samples 10``, schematic as it
   stood at 03:09 UTC). The servo's VNW ranged from VDD − 0.10 V to VDD − 0.33 V. Because the open line spreads
   almost as much, most of the spread does not come from the servo.

Offset aim missed at ff
   In the clean-clone CI run of commit 34bfe32 (extracted line) bench offset stopped at ff, and a design run of
   ``benches/mdll.py offset --corner ff --extracted delay_line`` on the same tree stopped the same way. Its first
   pair of held runs (band 8, VCTRL 0.8949 and 0.9149 V) gave +57.6 and −105.9 ps at A. The error was straight in
   VCTRL (8.2 ps a mV, and the aimed run fell within 1 ps of the pair's line), no aim reached the clip, and every
   measured cycle had its eight FB edges, so neither the ring nor the operating point was at fault. It is the
   pump's net charge that bends with the error. Between the runs it rises by about 56 µA on the lead side and about
   90 µA near zero and on the lag side, so the pair's straight line put zero charge at −15.7 ps. The aimed sharp
   run landed at −15.2 ps (−1.24 fC) and the two slow runs at −24.5 and −16.1 ps, all on the lead side. A line
   through the slow runs then crossed zero charge at +1.1 ps, more than their own span beyond them, and the bench
   stopped. The same bend pulls the old fit through all sharp runs, which crosses zero at −9.5 ps where the nearest
   runs on each side give −1.1 ps. At tt the slow runs had not bracketed zero charge either (−55.0 and −4.9 ps), so
   its 3.58 ps came from extrapolation.

   Each edge's offset is now read from a straight line through its nearest held run on each side of zero charge,
   and the bench fails when one side has no run. After the first three sharp and two slow runs, at most two more
   runs an edge are aimed 5 ps past the zero-charge estimate, towards a side that has no run within 20 ps. The
   second slow run is aimed from the sharp runs' estimate rather than from the first pair's. Design runs of
   ``benches/mdll.py offset --corner C --extracted delay_line`` gave these absolute offsets, before the change from
   the CI run above and after it with the held runs counted:

   ======  ===========  ===========  ==========  ==========  ===========
   corner  sharp edge   sharp edge   slow edge   slow edge   runs
           before       after        before      after       sharp/slow
   ======  ===========  ===========  ==========  ==========  ===========
   tt      0.79 ps      0.52 ps      3.58 ps     1.95 ps     3/3
   ss      7.35 ps      7.51 ps      9.62 ps     8.87 ps     3/3
   ff      stopped      1.45 ps      stopped     1.09 ps     4/3
   ======  ===========  ===========  ==========  ==========  ===========

   The line leads at zero charge at ff (−1.45 and −1.09 ps) and lags at tt and ss. At tt and ss the first three
   sharp runs are the same as before, and the sharp figure moved only because the far runs no longer enter the
   line. A held run still creeps towards lag, by 0.2 to 2 ps from its first measured cycle to its second with a
   sharp edge and 4 to 5 ps with a slow one. Two held runs at ff with six measured cycles (sharp at 0.9015 V, slow
   at 0.9021 V, design runs, extracted line) crept by about 1 ps a cycle for both edges after the first, but their
   points kept to one line of charge against error, which crosses zero at −1.0 ps (sharp) and −1.3 ps (slow). The
   creep moves a run along that line and leaves the zero-charge error in place. With the planted fault
   pump_replica_unit the same bench gave −32.7, −28.2 and −26.2 ps with a sharp edge at tt, ss and ff (design runs,
   extracted line), so offset_systematic fails at every corner.

Model bench
-----------

Tuning read from a stepped VCTRL
   The first tuning sweep stepped VCTRL by 0.1 V every 8 ns through a 100 Ω bench resistor in one transient of
   the free line. The frequency was still moving in every window (band 11 at tt went from 705.6 to 725.5 MHz
   inside one step), because line_bias and the well servo take 12 to 15 ns to follow VCTRL, so the slope read
   low and depended on the step time. Every point now runs from its own operating point and counts edges after
   11 ns. That costs 40 s to a minute of ngspice a point, so the bench measures only the bands that the logic's
   search visits, and the two chosen bands at presets 6, 16 and 25 (``benches/mdll.py model --corner tt``,
   design run, schematic).

VCTRL noise read as a charging current
   The first jitter estimate took the short-circuit noise current of VCTRL at 1 GHz as white and integrated it
   over the whole reference period, which gave 0.14 ps at tt. That density rises tenfold with every decade of
   frequency, so it is the pump's and the preset switch's noise coupled through their capacitance, which moves
   VCTRL by the capacitor ratio instead of charging the loop capacitor. It now enters as a VCTRL voltage, and the
   pump's white current counts only during the reset pulse, which gives 0.005 ps at tt (design run, schematic,
   estimate).

Slow bands ran out of edges
   At ss the band search's first point (band 8 at the mid preset) gave only three FB edges between 11 and 18 ns,
   so the bench stopped. A point with fewer than five edges in its window now runs once more, long enough for
   six periods after the start.

Lock figures waited for the lag limit
   The lock and relock times need the model's lag limit, and bench model measured it by bisecting the early
   edge of bench lag, ten transistor runs. With the offset and the bias settling on top, that kept the lock
   figures out of CI. The logic's sequence starts injection with the line leading and approaches lock from the
   lead side, so a lag may never occur in it. The model now counts its stalls and the largest lag at injection,
   and the lock runs first with a lag limit of zero, where any lag stalls. With no stall the sequence never
   lagged and the real limit cannot change it, so bench lag runs only when a stall shows. At tt the lock part
   now adds about three minutes (design run ``benches/mdll.py model --corner tt --extracted delay_line``: no
   stall, lock in 5.32 µs, relock in 2.32 µs).

Line core, fourth revision
--------------------------

The figures in this section are design runs on the extracted line with the other blocks as schematics, unless an
entry says otherwise.

Drawn line loses a quarter of its speed in wiring
   At ss, band 15 and VCTRL 1.35 V the extracted line of commit 299cb75 ran at 916.7 MHz against its schematic's
   1243.5 MHz. With every wire capacitor taken out of the extracted netlist it ran at 1250.9 MHz, so the drawn
   diffusions cost nothing against the schematic's junction areas and the whole loss is wiring. Taking groups of
   capacitors out one at a time gave about a tenth each to the ramp nodes' own wiring, to the unit bottom plates'
   fringe to the substrate, and to A, MID and FB together (README, "Where the drawn line loses its speed", with
   scratch runs of benches/line_fmax.sp at ss). FB moved to met3 and the met4 straps were cut back to their
   outer vias, which gives 921.6 MHz (drawn_band_top at ss in ``signoff run signoff/line.toml`` on commit
   ca63a14, SIGNOFF PASS). MID on met2 took 0.45 fF from FB on met3 and gave 919.6 MHz, and FB one track higher
   gave nothing, so both were dropped.

Faster line locks lower at ss and raises the slow-edge offset
   Band switches of 0.42 µm and the PMOS ramp switch folded about the ramp drain took the top band at ss to
   951.8 MHz, but the line then locks at ss at 0.808 V against 0.898 V, and bench offset's 1 ns edge at ss read
   10.61 ps against row offset_slow_edge's 10 ps (9.66 ps with FB on met3 alone). The offset rises with the lower
   lock point, not with the mux wiring: the same drawing with FB back on met2 read 10.74 ps. Both steps are
   held back until the line bias slows the line at ss again or the offset at a low VCTRL is mended.

Top band over mismatch at ss
   Bench line_top (band 15, VCTRL 1.35 V, ss) on the drawing of commit ca63a14 gives mean − 3σ of 887.0 MHz over
   CI's ten samples, but 875.2 MHz over 30 (``make line-top-samples``, mean 923.3 MHz, σ 16.1 MHz, lowest
   879.9 MHz). With the held-back switch steps the 30 samples gave 912.7 MHz. With the fourth revision's line
   bias the same 30 samples give mean 923.6 MHz, σ 7.3 MHz and mean − 3σ 901.8 MHz, lowest 910.3 MHz
   (``make line-top-samples`` on commit 9f1753d, doc/sweeps/line_top.rst), so the goal is met without the
   switch steps. The new bias runs ss a little faster at mid control and narrows the spread.

Bias nodes' noise over the budget
   With VBN_FIX, VDD − VBP and VDD − VNW costed through the loop (doc/jitter.rst), the third revision's line_bias
   gives 6.44, 4.20 and 6.40 ps at tt, ss and ff from the three nodes together, against the 2 ps that the
   fourth revision budgets for them, and the total estimate becomes 7.01, 5.16 and 6.99 ps (design runs of bench
   model at commit 509ccd6). VBN_FIX carries nearly all of it, from VR's generator and the threshold-referenced
   copies (xoth, xtd, xmp_th, xmn_vro, xmn_d, xmp_thc). The first step schedule of the sensitivity run held the
   nodes only at its two ends and read VDD − VNW 6 % low, because the free line drifts by about 1.2 ps over 30
   periods with every bias node held. Each step is now compared with held windows on both sides.

Known-answer tests that passed at any value
   pytest.approx with a relative tolerance alone also allows an absolute 1e-12, which is a whole picosecond in
   seconds. The first known-answer test of the bias-node term passed with a doubled density, and six older jitter
   tests had the same gap. They now compare with abs=0.

Band search ties in bench model
   At ss and N=6 bands 12 and 13 sit at 46.9 and 50.9 counts, so their floors tied against 48 and bench model kept
   band 13 where the RTL kept 12. Bench model now gives each window the rounded count, as the counter is more
   likely to read. With ties kept on the lower band the nominal relock ended on band 5 and took 2.83 µs against
   2.75 µs, so ties go to the upper band.

Setup slack lost to two more registers
   The nearest-band search first kept its two bracketing counts in registers of their own (18 flops). The flow
   then gave −0.147 ns of setup at the slow corner on the falling-edge flop to INJ_EN, whose clock arrives about
   0.97 ns late through three clock-buffer levels. Pinning REFCLK beside INJ_EN gave −0.159 ns. The counts now sit
   in the trim's and the divider's registers, which are idle during the band search, and setup is +0.076 ns
   (flow/run.py on commit bf4d9d5). The path is left with little room for a larger clock tree.

Line bias, fourth revision
   VR is now 1.3 times xt1's current plus one IREF through n-diffusion resistors, within 15 mV of 0.91 V at every
   corner and temperature, and decoupled to ground with 2 pF (0.1 µs). About 70 % of VBN_FIX's current is a
   constant part, mostly IREF, whose temperature slope holds the line within 3 % over the temperature range. The
   supply sense is a weakly inverted lvt pair without source resistors, comparing half of VDD with VR. Its tail
   is four IREF less what a 0.15 µm NMOS, a replica of the gates' NMOS biased near its threshold from VR, draws,
   so the tail is largest where the gates speed up most with VDD (slow devices, cold). Nothing on the
   compensation path is decoupled, and VBN_FIX has no MIM. bias_vtmon's xtd, xov and xoth are longer and wider,
   so the sink that draws IREF_VBP from VBP runs at gm/ID of 12 or more. The design runs below are on the
   extracted line at commit bf6042f unless marked.

   ==================================================  ==============  ==============  ==============
   figure                                              tt              ss              ff
   ==================================================  ==============  ==============  ==============
   line at band 8, 0.9 V, over −40 to 125 °C at 1.8 V  1.84 %          0.19 %          2.27 %
   800 MHz point over −40 to 125 °C                    2.98 %          1.59 %          1.15 %
   bench line_supply (% per 100 mV)                    0.43            3.22            0.21
   bench supply_tone (ps per mV)                       1.83            3.31            2.35
   VBN_FIX's 90 % answer to a 50 mV, 1 ns step         1.46 ns         1.75 ns         1.52 ns
   VSG, and its move from 1.71 to 1.89 V               1.301 V, 17 mV  1.190 V, 15 mV  1.375 V, 20 mV
   sink VDS − VDSsat at 1.71 V, gm/ID                  295 mV, 14.2    376 mV, 12.7    250 mV, 15.5
   VBN_FIX noise, 10 kHz to 50 MHz                     213 µV          283 µV          162 µV
   bands, fmin to fmax (MHz)                           364 to 1137     296 to 922      440 to 1404
   mid band, servo and wells held (MHz)                593.0, 588.5    487.2, 480.0    726.4, 728.4
   bench powerup, settle                               1.63 µs         2.05 µs         1.39 µs
   ==================================================  ==============  ==============  ==============

   The corner ratio is 1.49 with the servo and 1.52 with the wells held (1.68 and 1.71 before), and bench
   line_spread at tt gives σ/μ of 2.81 % with the servo and 2.74 % held (6.97 % before). The temperature rows
   come from sizing/free_line.py, the step, VSG, sink and noise rows from bench line_bias, and the others from
   benches/mdll.py line, line_supply, supply_tone, line_spread and powerup (the ff bands at commit 91a6235).
   Design runs of bench model on commit ee17ae3 give the bias nodes' jitter as 2.26 and 2.08 ps at tt and ff
   (rj_ps 3.55 and 3.74 ps), against 6.44 and 6.40 ps before, and bench offset at ss gives 8.43 ps and 9.10 ps
   with the 1 ns edge at a lock VCTRL near 0.77 V.

   Three things are not met. First, line_supply at ss (3.22 % per 100 mV), because one strength of the tail
   cannot serve ss and ff, and the slope still depends on the lock point: on band 12 at tt it reads −2.2 % per
   100 mV at 0.45 V and +5.3 % at 1.35 V, and at the ss 800 MHz point it reaches 8.0 % at −40 °C. Second,
   supply_tone at ss (3.31 ps per mV), because the divider's lift makes VBN_FIX answer a fast change harder than
   a slow one, and a smaller lift misses the 2 ns step. Third, VSG moves 15 to 20 mV from 1.71 to 1.89 V against
   5 mV, through the output conductance of xtc and xov, and a cascode does not fit in the 0.33 V that VBP leaves
   at 1.71 V. It accounts for about 0.4 % per 100 mV of the ss slope.

   The correction was meant for VBP, which carries no control, but the drawn line puts about 2.3 pF on VBP
   (0.76 pF to VDD, 1.16 pF to VNW, 0.37 pF to VSS and 0.12 pF from FB, extracted), and the servo's replica
   about 0.8 pF of gate. A pole above 100 MHz there needs about 500 Ω behind VBP, about 2.6 mA, so the
   correction stays on VBN_FIX.

   Two earlier tries of this revision were not kept. The first had a tail of xt1's current less 0.45 IREF and
   mirrors of 2 µm length: the line held 1.9 % over temperature at tt and 3.9 % at ff, but moved about 4 % per
   100 mV at tt, because the tail was nearly zero at ss and 125 °C and the PMOS copies' output conductance
   raised VR by 21 mV over the supply range. The second lowered VR so that the pair balances near 1.71 V: a
   fast free-line deck gave 2.06, 2.42 and 1.88 % per 100 mV at the 800 MHz points, but the temperature span
   grew to 3.3 and 4.9 % at tt and ss, and with the constant part remixed to bring it back the step at ff took
   3.3 ns. A tail of 5.2 IREF gave 1.77, 2.91 and −1.08 % but a temperature span of 4.45 and 4.26 % at tt and
   ff. At 125 °C the pair's tail is small, and the first version of this revision answered a step in 3 to 5 ns
   there, so 3 IREF more now flows through xmp_fixd to keep its gm up. Bench line_bias's step still reads
   2.83 ns at tt and 125 °C, and at ff and 125 °C the static move is +0.6 mV, so the compensation does not act
   there. Neither is a row condition.

   At the crossings (design runs of the line_bias deck by make crossings on commit 9f1753d) VBN_FIX takes 11.5 ns
   at fast devices, 125 °C and 1.71 V and 3.6 ns at slow devices with fast passives at 125 °C, with static moves
   of −1.6 and −5.8 mV, while slow and cold gives 1.16 ns. The pair's tail is smallest hot, so the answer to a
   step slows where the correction is weakest. The rest of that crossings run was stopped unfinished, because a
   CI run loaded the machine and the pfd_pump, select_cycles and line_counter decks ran past their 20-minute
   guard.

Supply droop at slow and cold
   Bench supply_step (make sweeps on commit 2647cf9, extracted line) keeps 8 line cycles in every reference
   period through a 50 mV droop and rise in 1 ns at tt, ss and ff (largest lag 66, 149 and 46 ps). At slow
   devices and −40 °C the loop locks at band 14 and VCTRL 1.04 V, and the droop makes it slip: after the step
   the periods alternate between 7 and 1 line cycles and do not come back within the run. At that lock point the
   line's supply slope is steepest, both because the gates speed up most with VDD when cold and because the
   slope grows with VCTRL, so the droop moves the eighth edge past the lag the line recovers from. The tt and ff
   logs carry the tree as 2647cf9-dirty, because the first record had been written into doc/sweeps/long.rst;
   the circuits were those of 2647cf9.
