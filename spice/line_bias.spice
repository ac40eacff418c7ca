* Safvane line bias: a VDD-referred VBP for the pull-ups and a VBN_FIX that falls with VDD
.subckt line_bias VDD VSS VBP VBN_FIX IREF IREF_TH

* VBP
* bias_vtmon sinks four times xt1's current from VBP, so VSG is xt1's VGS times the ratio of two
* n-diffusion resistors: it holds over the resistor corner, falls with temperature, and is
* independent of the PMOS threshold. The MIM to VDD keeps VSG fixed through a supply step.
xr_vbp VDD VBP VSS sky130_fd_pr__res_generic_nd w=1 l=449 $ 0.5 x xrt of bias_vtmon, VSG 2 x VGS of xt1, 1.34 V at tt
xc_vbp VBP VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF

* reference in
xmp_ref IREF IREF VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ IREF_LINE of bias_vtmon sinks 10 uA
xmp_th IREF_TH IREF_TH VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias_vtmon sinks xt1's current
xmp_thc vr IREF_TH VDD VDD sky130_fd_pr__pfet_01v8 w=11.5 l=1 ad=3.335 as=3.335 pd=24.58 ps=24.58 $ 2.9 of it
xr_vr vr VSS VSS sky130_fd_pr__res_generic_nd w=1 l=741 $ 0.9 V at tt, falling 1.8 mV/K
xmn_vro vr tbias VSS VSS sky130_fd_pr__nfet_01v8 w=2.31 l=1 ad=0.67 as=0.67 pd=5.2 ps=5.2 $ takes 0.52 IREF off VR, which steepens its fall with temperature
xmp_tb tbias IREF VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ 4.5 IREF
xmn_tb tbias tbias VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn_tail tail tbias VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide, for headroom at 1.71 V

* supply sense
* The pair compares half VDD with VR, about 0.9 V, and takes tail current away from VBN_FIX as VDD
* rises, about 16 % of the fixed current per 100 mV, which cancels most of the ring's own speed-up.
* The pair runs in weak inversion, so the source resistors set its gain and the slope holds over
* temperature.
xr_top VDD vdiv VSS sky130_fd_pr__res_xhigh_po w=1 l=85 $ about 180 kohm
xr_bot vdiv VSS VSS sky130_fd_pr__res_xhigh_po w=1 l=85 $ half VDD
* The MIM from VDD lifts the divider to about 0.9 of a fast supply change, against 0.5 of a slow one, because
* the ring follows a supply tone of several MHz harder than a slow change (7.1 MHz tone in lock at tt:
* 6.5 ps per mV with the divider bare, 1.4 with the MIM).
xc_top VDD vdiv sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xmn_sense VDD vdiv src_s VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmn_hold fixp vr src_h VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xr_degs src_s tail VSS sky130_fd_pr__res_high_po w=1.41 l=12 $ about 2.8 kohm
xr_degh src_h tail VSS sky130_fd_pr__res_high_po w=1.41 l=12
xmp_fixd fixp fixp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_fixo VBN_FIX fixp VDD VDD sky130_fd_pr__pfet_01v8 w=4.4 l=0.5 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ 1.1 of the pair's half

* VBN_FIX
xmn_d VBN_FIX VBN_FIX VSS VSS sky130_fd_pr__nfet_01v8 w=1.32 l=0.3 ad=0.383 as=0.383 pd=3.22 ps=3.22 $ 1/6.7 of a stage's fixed NMOS
* Decoupled to ground alone: a cap to VDD would kick VBN_FIX up on a supply rise, against the pair.
* 0.5 pF keeps its pole near 60 MHz, so the compensation holds for a supply tone of several MHz.
xc_vbn VBN_FIX VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
.ends line_bias
