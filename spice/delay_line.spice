* Safvane delay line with its injection mux and band caps
.subckt delay_line VDD VSS VNW REF SEL SELB VBP VBN BAND3 BAND2 BAND1 BAND0 A FB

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

* stage 1
xmp_starve1 p_top1 VBP VDD VNW sky130_fd_pr__pfet_01v8 w=11 l=0.3 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ 2x min L for flicker, 2x mp_sw
xmp_sw1 MID A p_top1 VNW sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ MID rise equals fall at 800 MHz
xmn_sw1 MID A n_bot1 VSS sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ 1300 MHz top band with 21 fF on FB
xmn_starve1 n_bot1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.3 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ 2x min L, 2x mn_sw

* stage 2
xmp_starve2 p_top2 VBP VDD VNW sky130_fd_pr__pfet_01v8 w=11 l=0.3 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ 2x min L for flicker, 2x mp_sw
xmp_sw2 FB MID p_top2 VNW sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ MID rise equals fall at 800 MHz
xmn_sw2 FB MID n_bot2 VSS sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ 1300 MHz top band with 21 fF on FB
xmn_starve2 n_bot2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.3 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ 2x min L, 2x mn_sw

* band select inverters, wells on VNW with the rest of the line
xmp_band0 band_on0 BAND0 VDD VNW sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xmn_band0 band_on0 BAND0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xmp_band1 band_on1 BAND1 VDD VNW sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_band1 band_on1 BAND1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_band2 band_on2 BAND2 VDD VNW sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_band2 band_on2 BAND2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_band3 band_on3 BAND3 VDD VNW sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_band3 band_on3 BAND3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* band bit 0, 1 unit a node
xc_mid0_0 MID cb_mid0_0 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44 $ 5.1 fF unit, 10% step at the top band
xms_mid0_0 cb_mid0_0 band_on0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.9 kohm on, 5 ps with the unit
xc_fb0_0 FB cb_fb0_0 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xms_fb0_0 cb_fb0_0 band_on0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* band bit 1, 2 units a node
xc_mid1_0 MID cb_mid1_0 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xms_mid1_0 cb_mid1_0 band_on1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc_mid1_1 MID cb_mid1_1 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xms_mid1_1 cb_mid1_1 band_on1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc_fb1_0 FB cb_fb1_0 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xms_fb1_0 cb_fb1_0 band_on1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc_fb1_1 FB cb_fb1_1 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xms_fb1_1 cb_fb1_1 band_on1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* band bit 2, 4 units a node
xc_mid2_0 MID cb_mid2_0 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xms_mid2_0 cb_mid2_0 band_on2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc_mid2_1 MID cb_mid2_1 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xms_mid2_1 cb_mid2_1 band_on2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc_mid2_2 MID cb_mid2_2 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xms_mid2_2 cb_mid2_2 band_on2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc_mid2_3 MID cb_mid2_3 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xms_mid2_3 cb_mid2_3 band_on2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc_fb2_0 FB cb_fb2_0 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xms_fb2_0 cb_fb2_0 band_on2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc_fb2_1 FB cb_fb2_1 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xms_fb2_1 cb_fb2_1 band_on2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc_fb2_2 FB cb_fb2_2 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xms_fb2_2 cb_fb2_2 band_on2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc_fb2_3 FB cb_fb2_3 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xms_fb2_3 cb_fb2_3 band_on2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* band bit 3, 8 units a node
xc_mid3_0 MID cb_mid3_0 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xms_mid3_0 cb_mid3_0 band_on3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc_mid3_1 MID cb_mid3_1 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xms_mid3_1 cb_mid3_1 band_on3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc_mid3_2 MID cb_mid3_2 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xms_mid3_2 cb_mid3_2 band_on3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc_mid3_3 MID cb_mid3_3 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xms_mid3_3 cb_mid3_3 band_on3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc_mid3_4 MID cb_mid3_4 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xms_mid3_4 cb_mid3_4 band_on3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc_mid3_5 MID cb_mid3_5 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xms_mid3_5 cb_mid3_5 band_on3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc_mid3_6 MID cb_mid3_6 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xms_mid3_6 cb_mid3_6 band_on3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc_mid3_7 MID cb_mid3_7 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xms_mid3_7 cb_mid3_7 band_on3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc_fb3_0 FB cb_fb3_0 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xms_fb3_0 cb_fb3_0 band_on3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc_fb3_1 FB cb_fb3_1 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xms_fb3_1 cb_fb3_1 band_on3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc_fb3_2 FB cb_fb3_2 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xms_fb3_2 cb_fb3_2 band_on3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc_fb3_3 FB cb_fb3_3 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xms_fb3_3 cb_fb3_3 band_on3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc_fb3_4 FB cb_fb3_4 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xms_fb3_4 cb_fb3_4 band_on3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc_fb3_5 FB cb_fb3_5 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xms_fb3_5 cb_fb3_5 band_on3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc_fb3_6 FB cb_fb3_6 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xms_fb3_6 cb_fb3_6 band_on3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc_fb3_7 FB cb_fb3_7 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xms_fb3_7 cb_fb3_7 band_on3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads, to be removed once the line is drawn
cw_a A VSS 3f
cw_mid MID VSS 3f
cw_fb FB VSS 4f
.ends delay_line
