* Safvane line bias: VBP and VBN carry a control current taken from IREF and VCTRL
.subckt line_bias VDD VSS VNW VCTRL VBP VBN VBP_MID IREF

* VNW is not used here. The diodes keep their wells on VDD, so the line's PMOS on VNW still
* carry more or less current as the servo moves their wells.

* reference in
xmp_ref IREF IREF VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ IREF_LINE of bias_vtmon sinks 10 uA
xmp_fix VBN IREF VDD VDD sky130_fd_pr__pfet_01v8 w=19.2 l=1 ad=5.568 as=5.568 pd=39.38 ps=39.38 $ 4.8 IREF into diodes of 1/4: the line's 1.2 IREF at the bottom of the control range
xmp_fixm vbn_mid IREF VDD VDD sky130_fd_pr__pfet_01v8 w=7.2 l=1 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ 1.8 IREF, the current at VCTRL 0.9 V at tt

* control current
* At VCTRL 1.35 V the source of mn_v sits above VBP, so its current is folded through an lvt
* mirror into the VBN diode and not drawn from the VBP diode directly.
xmn_v vdio VCTRL vdeg VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, conducts from about 0.45 V
xr_v vdeg VSS VSS sky130_fd_pr__res_xhigh_po w=1 l=30 $ about 64 kohm, up to 12 uA at 1.35 V
xmp_vd vdio vdio VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt leaves mn_v its drain headroom
xmp_vm VBN vdio VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:4, for diodes of 1/4

* VBN and VBP
xmn_d VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1/4 of mn_starve: 4x the gm of 1/16, so VBN settles 4x faster
xmn_pd VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as mn_d
xmp_d VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 1/4 of mp_starve with its forward-biased well
xc_vbp VBP VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF to VDD: with the 1/4 diode a pole near 15 ns at tt, while it still holds VSG through line edges
xc_vbn VBN VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF

* mid-control copy for the servo replica
* VBP_MID is the VBP of 1.8 IREF. It is built from IREF alone, so it follows neither VDD nor the
* corner of the control NMOS, and the servo compares like with like.
xmn_dm vbn_mid vbn_mid VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as mn_d
xmn_pm VBP_MID vbn_mid VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as mn_d
xmp_mid VBP_MID VBP_MID VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ same as mp_d
xc_mid VBP_MID VDD sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF
.ends line_bias
