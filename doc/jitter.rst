Bias nodes in the jitter estimate
=================================

The line's period depends on three bias voltages besides VCTRL: VBN_FIX, the starving PMOS source-gate voltage
(VDD − VBP) and the wells' drop below VDD (VDD − VNW). Most of their noise lies below the bias nodes' poles, so it
moves all eight periods of a reference cycle together. The loop sees it as a slow change of the line period, the
way it sees the line's own flicker noise, and the pump can only take out the part below the loop bandwidth.

Bench model therefore costs each bias node from two measurements at the band and VCTRL of the N=8 lock point,
and puts the product through the same loop integration as its other jitter terms (model/noise.py).

How the terms are made
----------------------

Sensitivity
   One transient of the free line holds all three nodes at their operating voltages through 1 Ω, over what drives
   them. Each node in turn is raised by 5 mV for six line periods, with six held periods before and after it.
   The first 1.5 periods of every window are left out. The period of a stepped window is compared with the held
   period drawn through the held windows on either side, because the free line still drifts by 0.7 to 2.7 ps
   over the 60 ns of the run. Steps of 2 and 10 mV at tt (the bench's step run called from a script, extracted
   line) give sensitivities within 4 % of the 5 mV ones.

Density
   .noise runs with the line at its metastable point (the same deck that reads the line's own noise) and reads
   the voltage of each node, VBP and VNW against VDD, at five points a decade from 1 kHz to 1 GHz. Only the
   devices of bias_vtmon, well_servo and line_bias are kept. The nodes are found by name through CORE_NETS in
   benches/harness.py, so a redesigned line_bias is measured as it stands. A new block instance in
   safvane_core must be added to NOISE_GROUPS, or the bench stops.

Together
   The three nodes take their currents from the same devices in bias_vtmon, so their terms are not
   independent. One more .noise therefore reads the output of three bench voltage-controlled sources in series,
   whose gains are the three sensitivities in ps per volt. Its density is the period change in ps²/Hz with
   every device's share added at its own sign, and it gives rj_nodes_ps.

Loop
   A node's density times its sensitivity squared is a period density, which enters the model as a slow
   period fluctuation (Sources.period_psd). The model resets the phase at each injection, takes β/N of the
   error at injection off the period each reference cycle, and integrates the output edges' error from
   10 kHz to 50 MHz.

rj_ps, the estimate that row jitter holds, takes rj_nodes_ps in place of rj_bias_ps, because both count the same
devices: rj_bias_ps reads them as noise currents into A, MID and FB with those nodes held. The earlier total, with
rj_bias_ps, is still printed as rj_bias_as_currents_total_ps.

Figures
-------

==============================  ====================================================================
Figure                          Meaning
==============================  ====================================================================
bias_node_ROLE_v                held voltage of VBN_FIX, VDD − VBP or VDD − VNW (ROLE vbn_fix, vbp, vnw)
bias_node_ROLE_ps_per_mv        change of the line period per mV on that node (negative: faster)
bias_node_ROLE_uv_rms           node noise from the bias blocks, 10 kHz to 50 MHz
bias_step_drift_ps              change of the held period from the first held window to the last
rj_node_ROLE_ps                 integrated jitter from that node alone
rj_nodes_separate_ps            root sum of squares of the three, as if independent
rj_nodes_ps                     the three together, from the weighted .noise
rj_ps                           total with rj_nodes_ps in place of rj_bias_ps
rj_bias_as_currents_total_ps    total with rj_bias_ps, as the estimate was made before
==============================  ====================================================================

Results
-------

Design runs of ``python3 benches/mdll.py model --corner CORNER --extracted delay_line --spice-jobs 1`` on the
extracted line with the other blocks as schematics, third-revision line_bias (commit 509ccd6). Every figure is a
model estimate from these transistor measurements.

=================================  ============  ============  ============
Figure                             tt            ss            ff
=================================  ============  ============  ============
band and VCTRL at N=8              13, 0.861 V   15, 0.936 V   8, 0.944 V
β after trim                       0.0985        0.0871        0.1258
VBN_FIX sensitivity (ps/mV)        −3.160        −1.861        −3.304
VDD − VBP sensitivity (ps/mV)      −0.956        −0.666        −1.229
VDD − VNW sensitivity (ps/mV)      −0.363        −0.336        −0.404
VBN_FIX noise (µV rms)             680.5         755.0         644.5
VDD − VBP noise (µV rms)           444.4         462.6         443.3
VDD − VNW noise (µV rms)           384.2         379.3         371.0
rj_node_vbn_fix_ps                 6.12          3.96          5.98
rj_node_vbp_ps                     0.97          0.70          1.21
rj_node_vnw_ps                     0.26          0.21          0.27
rj_nodes_separate_ps               6.20          4.03          6.11
rj_nodes_ps                        6.44          4.20          6.40
rj_bias_ps (currents, as before)   2.28          2.97          2.09
total with rj_bias_ps              3.60          4.22          3.51
total with rj_nodes_ps (rj_ps)     7.01          5.16          6.99
=================================  ============  ============  ============

VBN_FIX carries nearly all of the bias term. Six devices give 78 to 85 % of its noise power at the three corners
(the runs' model_noise_vbn_fix.txt): xoth and xtd in bias_vtmon, which set IREF_TH, and xmp_th, xmn_vro, xmn_d
and xmp_thc in line_bias, which make VR and VBN_FIX from it. The well servo adds nothing measurable there. The
total stays under 8 ps at every corner, but the bias nodes together give 4.2 to 6.4 ps against a budget of 2 ps,
which waits for a decoupled and quieter VR.

In these runs the two totals were printed as rj_ps (with rj_bias_ps) and rj_with_nodes_ps. The phase-noise table
(phase_noise.csv) and the jitter plot still show the five terms with rj_bias_ps only.
