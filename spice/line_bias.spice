* Safvane line bias: a VDD-referred VBP for the pull-ups and a VBN_FIX that falls with VDD
.subckt line_bias VDD VSS VBP VBN_FIX IREF IREF_TH

* VBP
* bias_vtmon sinks four times xt1's current from VBP, so VSG is xt1's VGS times the ratio of two
* n-diffusion resistors: it holds over the resistor corner, falls with temperature, and is
* independent of the PMOS threshold. VBP carries no supply correction, and the MIM to VDD keeps
* VSG fixed through a supply step.
xr_vbp VDD VBP VSS sky130_fd_pr__res_generic_nd w=1 l=463 $ VSG 1.30 V at tt, 1.40 V or less at ss and -40 C
xc_vbp VBP VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF

* reference in
xmp_ref IREF IREF VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ IREF_LINE of bias_vtmon sinks 10 uA
xmp_th IREF_TH IREF_TH VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ bias_vtmon sinks xt1's current

* VR
* VR stays within 15 mV of 0.91 V at every corner and temperature, so the pair below balances near
* 1.8 V. Its mirrors run at low gm/ID, and the MIMs filter them from the pair.
xmp_vrt vr IREF_TH VDD VDD sky130_fd_pr__pfet_01v8 w=10.4 l=4 ad=3.016 as=3.016 pd=21.38 ps=21.38 $ 1.3 of xt1's current, falls with temperature
xmp_vrr vr IREF VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 IREF, which falls less
xr_vr vr vtap VSS sky130_fd_pr__res_generic_nd w=1 l=67
xr_vrt vtap VSS VSS sky130_fd_pr__res_generic_nd w=1 l=380 $ vtap at 0.85 of VR
xc_vr0 vr VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 2 pF with xc_vr1, 0.1 us with the resistors
xc_vr1 vr VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* tail
* The tail is a constant current less what a replica of the gates' NMOS (L 0.15 um, gate near its
* threshold) draws. The replica is weak at slow devices and cold, where the ring speeds up most
* with VDD, so more tail and a steeper pair are left there.
xmp_tc tsum IREF VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 4 IREF
xmn_rep tsum vtap VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 24 uA at tt
xmn_tb tsum tsum VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_tail tail tsum VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 6x, 91 uA at tt

* supply sense
* The pair compares half VDD with VR in weak inversion and takes current away from VBN_FIX as
* VDD rises. Nothing on this path is decoupled, so VBN_FIX follows a supply step within 2 ns.
xr_top VDD vdiv VSS sky130_fd_pr__res_xhigh_po w=1 l=20 $ about 42 kohm, low against the pair's gates
xr_bot vdiv VSS VSS sky130_fd_pr__res_xhigh_po w=1 l=20 $ half VDD
* The MIM from VDD lifts the divider's share of a fast supply change well above the 0.5 of a slow
* one, because the ring follows a supply tone of several MHz harder than a slow change.
xc_top VDD vdiv sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xmn_sense VDD vdiv tail VSS sky130_fd_pr__nfet_01v8_lvt w=240 l=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58
xmn_hold fixp vr tail VSS sky130_fd_pr__nfet_01v8_lvt w=240 l=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58
xmp_fixd fixp fixp VDD VDD sky130_fd_pr__pfet_01v8 w=14.4 l=0.3 ad=4.176 as=4.176 pd=29.38 ps=29.38 $ short, for a fast fixp
xmp_fixo VBN_FIX fixp VDD VDD sky130_fd_pr__pfet_01v8 w=14.4 l=0.3 ad=4.176 as=4.176 pd=29.38 ps=29.38

* fixp keep-alive
* At 125 C the pair's tail is small and fixp alone answered a step in 3 to 5 ns. 3 IREF more through
* xmp_fixd keeps its gm up, and xmp_br gives up the same current.
xmp_kc kd IREF VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn_kd kd kd VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_ka fixp kd VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 3 IREF

* fixed current
* About 70 % of VBN_FIX's current is constant, mostly IREF, whose slope over temperature keeps
* the line within 3 % from -40 to 125 C at a fixed band and control.
xmp_bt VBN_FIX IREF_TH VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 1.5 of xt1's current
xmp_br VBN_FIX IREF VDD VDD sky130_fd_pr__pfet_01v8 w=52.8 l=4 ad=15.31 as=15.31 pd=106.18 ps=106.18 $ 6.6 IREF, and 3 more through xmp_fixo

* VBN_FIX
* No MIM here: VBN_FIX carries the eight fixed NMOS gates of the line and about 4 fF of drawn
* wiring, and xmn_d alone keeps its pole far above 100 MHz.
xmn_d VBN_FIX VBN_FIX VSS VSS sky130_fd_pr__nfet_01v8 w=7.92 l=0.3 ad=2.297 as=2.297 pd=16.42 ps=16.42 $ 0.9 of a stage's fixed NMOS, 145 uA at tt
.ends line_bias
