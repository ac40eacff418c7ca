* Safvane delay line with its injection mux and band caps
.subckt delay_line VDD VSS VNW REF SEL SELB VBP VBN_FIX VCTRL BAND3 BAND2 BAND1 BAND0 A FB

* injection mux
* Two tristate inverters drive A. In an AOI22 the REF PMOS shares the pull-up of the
* free-running FB leg, and the line ran 5% slower while REF was high. The select devices
* sit next to A because with REF there, its inner node joined A while REF was high and the
* period still moved 2%. Both legs may drive A while SEL and SELB overlap, which is safe
* because FB and REF agree whenever SEL switches.

* FB leg, on while SELB is high
xmp_fb A FB p_fb VNW sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2-high stack at 2x the NMOS
xmp_sel p_fb SEL VDD VNW sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as mp_fb
xmn_fb A FB n_fb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ FB leg 3.7 fF of gate, cgg from sizing/tables
xmn_selb n_fb SELB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches its leg

* REF leg, on while SEL is high
xmp_selb A SELB p_ref VNW sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as mp_fb, next to A
xmp_ref p_ref REF VDD VNW sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as mp_fb
xmn_sel A SEL n_ref VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same leg as FB, next to A
xmn_ref n_ref REF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same leg as FB

* Each stage is a starved inverter that ramps its own node (ramp1, ramp2), and a plain
* inverter after it. The next stage's switches then get a sharp edge and pass the full
* starving current at once, so a ramp node is back at its rail long before it is switched
* again and the wait for REF leaves nothing behind for the next period. Four inversions plus
* the mux keep the ring odd, and FB keeps the polarity of the two-stage line.

* stage 1
xmp_starve1 p_top1 VBP VDD VNW sky130_fd_pr__pfet_01v8 w=10.5 l=0.3 ad=3.045 as=3.045 pd=21.58 ps=21.58 $ 2x min L for flicker; VSG of about 1.3 V sets its strength with the well
xmp_sw1 ramp1 A p_top1 VNW sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ min L, a sharp gate keeps the tail at the rail short
xmn_sw1 ramp1 A n_bot1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ min L, a sharp gate keeps the tail at the rail short
xmn_fix1 n_bot1 VBN_FIX VSS VSS sky130_fd_pr__nfet_01v8 w=8.8 l=0.3 ad=2.552 as=2.552 pd=18.18 ps=18.18 $ 6.7x mn_d of line_bias
xmn_ctl1 n_bot1 VCTRL VSS VSS sky130_fd_pr__nfet_01v8 w=1.95 l=0.3 ad=0.5655 as=0.5655 pd=4.88 ps=4.88 $ gate on the loop capacitor itself, so a pump pulse acts in the same cycle
xmp_inv1 MID ramp1 VDD VNW sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ restores the edge for stage 2's switches
xmn_inv1 MID ramp1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* stage 2
xmp_starve2 p_top2 VBP VDD VNW sky130_fd_pr__pfet_01v8 w=10.5 l=0.3 ad=3.045 as=3.045 pd=21.58 ps=21.58 $ as stage 1
xmp_sw2 ramp2 MID p_top2 VNW sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as stage 1
xmn_sw2 ramp2 MID n_bot2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as stage 1
xmn_fix2 n_bot2 VBN_FIX VSS VSS sky130_fd_pr__nfet_01v8 w=8.8 l=0.3 ad=2.552 as=2.552 pd=18.18 ps=18.18 $ as stage 1
xmn_ctl2 n_bot2 VCTRL VSS VSS sky130_fd_pr__nfet_01v8 w=1.95 l=0.3 ad=0.5655 as=0.5655 pd=4.88 ps=4.88 $ as stage 1
xmp_inv2 FB ramp2 VDD VNW sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives about 30 fF on FB
xmn_inv2 FB ramp2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ramp2 keeper
* In the slow bands ramp2's starved fall had not reached ground when MID fell again, so the rise after an
* injection started from a level that depended on the wait. The keeper pulls ramp2 to ground from FB's rise
* until MID falls, in every cycle alike, and is weak enough that MID's fall beats it at once.
xmn_keep2 ramp2 FB n_keep2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_keepm2 n_keep2 MID VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* band select inverters, wells on VNW with the rest of the line
xmp_band0 band_on0 BAND0 VDD VNW sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_band0 band_on0 BAND0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_band1 band_on1 BAND1 VDD VNW sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_band1 band_on1 BAND1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_band2 band_on2 BAND2 VDD VNW sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_band2 band_on2 BAND2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_band3 band_on3 BAND3 VDD VNW sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_band3 band_on3 BAND3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* band bit 0, 1 unit a node
* Units sit on the ramp nodes, which set the delay. 5.1 fF a unit gives a 10 % step at the top.
* Switches of 0.5 um: an off unit still hangs its switch junction on the ramp, and the top band
* needs that speed once drawn. On, they pass 5 fF in about 15 ps at ss.
xc_band1_0_0 ramp1 cb1_0_0 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xms_band1_0_0 cb1_0_0 band_on0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc_band2_0_0 ramp2 cb2_0_0 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xms_band2_0_0 cb2_0_0 band_on0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* band bit 1, 2 units a node
xc_band1_1_0 ramp1 cb1_1_0 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xms_band1_1_0 cb1_1_0 band_on1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc_band1_1_1 ramp1 cb1_1_1 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xms_band1_1_1 cb1_1_1 band_on1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc_band2_1_0 ramp2 cb2_1_0 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xms_band2_1_0 cb2_1_0 band_on1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc_band2_1_1 ramp2 cb2_1_1 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xms_band2_1_1 cb2_1_1 band_on1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* band bit 2, 4 units a node
xc_band1_2_0 ramp1 cb1_2_0 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xms_band1_2_0 cb1_2_0 band_on2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc_band1_2_1 ramp1 cb1_2_1 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xms_band1_2_1 cb1_2_1 band_on2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc_band1_2_2 ramp1 cb1_2_2 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xms_band1_2_2 cb1_2_2 band_on2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc_band1_2_3 ramp1 cb1_2_3 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xms_band1_2_3 cb1_2_3 band_on2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc_band2_2_0 ramp2 cb2_2_0 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xms_band2_2_0 cb2_2_0 band_on2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc_band2_2_1 ramp2 cb2_2_1 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xms_band2_2_1 cb2_2_1 band_on2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc_band2_2_2 ramp2 cb2_2_2 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xms_band2_2_2 cb2_2_2 band_on2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc_band2_2_3 ramp2 cb2_2_3 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xms_band2_2_3 cb2_2_3 band_on2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* band bit 3, 8 units a node
xc_band1_3_0 ramp1 cb1_3_0 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xms_band1_3_0 cb1_3_0 band_on3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc_band1_3_1 ramp1 cb1_3_1 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xms_band1_3_1 cb1_3_1 band_on3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc_band1_3_2 ramp1 cb1_3_2 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xms_band1_3_2 cb1_3_2 band_on3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc_band1_3_3 ramp1 cb1_3_3 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xms_band1_3_3 cb1_3_3 band_on3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc_band1_3_4 ramp1 cb1_3_4 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xms_band1_3_4 cb1_3_4 band_on3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc_band1_3_5 ramp1 cb1_3_5 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xms_band1_3_5 cb1_3_5 band_on3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc_band1_3_6 ramp1 cb1_3_6 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xms_band1_3_6 cb1_3_6 band_on3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc_band1_3_7 ramp1 cb1_3_7 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xms_band1_3_7 cb1_3_7 band_on3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc_band2_3_0 ramp2 cb2_3_0 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xms_band2_3_0 cb2_3_0 band_on3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc_band2_3_1 ramp2 cb2_3_1 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xms_band2_3_1 cb2_3_1 band_on3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc_band2_3_2 ramp2 cb2_3_2 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xms_band2_3_2 cb2_3_2 band_on3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc_band2_3_3 ramp2 cb2_3_3 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xms_band2_3_3 cb2_3_3 band_on3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc_band2_3_4 ramp2 cb2_3_4 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xms_band2_3_4 cb2_3_4 band_on3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc_band2_3_5 ramp2 cb2_3_5 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xms_band2_3_5 cb2_3_5 band_on3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc_band2_3_6 ramp2 cb2_3_6 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xms_band2_3_6 cb2_3_6 band_on3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc_band2_3_7 ramp2 cb2_3_7 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xms_band2_3_7 cb2_3_7 band_on3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends delay_line
