* Safvane line bias with its mid-control replica
.subckt line_bias VDD VSS VNW VCTRL VBP VBN VBP_MID

* VBP divider
* VBP sits at a fixed fraction of VDD and the control current drawn from tap x pulls it down.
* Every resistor here is a string of one xhigh_po unit, so VBP and VBP_MID depend on ratios
* and the res corner drops out. No PMOS diode sets VBP, because the line's starving PMOS must
* carry what its own well gives it for the servo to have any effect.
xra_0 VDD ra_1 VSS sky130_fd_pr__res_xhigh_po w=1 l=13 $ unit, 27.6 kohm
xra_1 ra_1 x VSS sky130_fd_pr__res_xhigh_po w=1 l=13 $ unit
xrc_0 x rc_1 VSS sky130_fd_pr__res_xhigh_po w=1 l=13 $ unit
xrc_1 rc_1 rc_2 VSS sky130_fd_pr__res_xhigh_po w=1 l=13 $ unit
xrc_2 rc_2 rc_3 VSS sky130_fd_pr__res_xhigh_po w=1 l=13 $ unit
xrc_3 rc_3 VBP VSS sky130_fd_pr__res_xhigh_po w=1 l=13 $ unit
xrb_0 VBP rb_1 VSS sky130_fd_pr__res_xhigh_po w=1 l=13 $ unit
xrb_1 rb_1 rb_2 VSS sky130_fd_pr__res_xhigh_po w=1 l=13 $ unit
xrb_2 rb_2 VSS VSS sky130_fd_pr__res_xhigh_po w=1 l=13 $ 3 of 9 units, VSG 1.27 V at mid, 13.6 uA/um at tt and ff, 16.6 at ss (gmid_pfet L 0.3, sizing/tables)

* control current
xmn_in x VCTRL ndeg VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt and wide, still conducts at VCTRL 0.45 V
xrd_0 ndeg rd_1 VSS sky130_fd_pr__res_xhigh_po w=1 l=13 $ unit
xrd_1 rd_1 rd_2 VSS sky130_fd_pr__res_xhigh_po w=1 l=13 $ unit
xrd_2 rd_2 rd_3 VSS sky130_fd_pr__res_xhigh_po w=1 l=13 $ unit
xrd_3 rd_3 VSS VSS sky130_fd_pr__res_xhigh_po w=1 l=6.5 $ half unit, 3.5 in all, 0.45 to 7.4 uA over 0.45-1.35 V

* VBN from a quarter pull-up path into a quarter pull-down path
* The starving NMOS gate is tied to the top of its stack, so the whole pull-down path, switch
* included, carries the pull-up path current at the servoed well.
xmp_rs vbn_p VBP VDD VNW sky130_fd_pr__pfet_01v8 w=2.75 l=0.3 ad=0.7975 as=0.7975 pd=6.08 ps=6.08 $ 1/4 of mp_starve
xmp_rw VBN VSS vbn_p VNW sky130_fd_pr__pfet_01v8 w=1.375 l=0.15 ad=0.39875 as=0.39875 pd=3.33 ps=3.33 $ 1/4 of mp_sw, held on
xmn_rw VBN VDD vbn_n VSS sky130_fd_pr__nfet_01v8 w=0.5625 l=0.15 ad=0.163125 as=0.163125 pd=1.705 ps=1.705 $ 1/4 of mn_sw, held on
xmn_rs vbn_n VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.125 l=0.3 ad=0.32625 as=0.32625 pd=2.83 ps=2.83 $ 1/4 of mn_starve

* mid-supply divider
xrh_0 VDD vhalf VSS sky130_fd_pr__res_xhigh_po w=1 l=100 $ 210 kohm each, 4 uA, only its own ratio matters
xrh_1 vhalf VSS VSS sky130_fd_pr__res_xhigh_po w=1 l=100

* mid-control replica, same units
* VBP_MID is the VBP of VCTRL = VDD/2, which is 0.9 V at 1.8 V and within 8 mV of VBP at 0.9 V
* at 1.71 and 1.89 V.
xra_0m VDD ra_1m VSS sky130_fd_pr__res_xhigh_po w=1 l=13
xra_1m ra_1m xm VSS sky130_fd_pr__res_xhigh_po w=1 l=13
xrc_0m xm rc_1m VSS sky130_fd_pr__res_xhigh_po w=1 l=13
xrc_1m rc_1m rc_2m VSS sky130_fd_pr__res_xhigh_po w=1 l=13
xrc_2m rc_2m rc_3m VSS sky130_fd_pr__res_xhigh_po w=1 l=13
xrc_3m rc_3m VBP_MID VSS sky130_fd_pr__res_xhigh_po w=1 l=13
xrb_0m VBP_MID rb_1m VSS sky130_fd_pr__res_xhigh_po w=1 l=13
xrb_1m rb_1m rb_2m VSS sky130_fd_pr__res_xhigh_po w=1 l=13
xrb_2m rb_2m VSS VSS sky130_fd_pr__res_xhigh_po w=1 l=13
xmn_inm xm vhalf ndegm VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrd_0m ndegm rd_1m VSS sky130_fd_pr__res_xhigh_po w=1 l=13
xrd_1m rd_1m rd_2m VSS sky130_fd_pr__res_xhigh_po w=1 l=13
xrd_2m rd_2m rd_3m VSS sky130_fd_pr__res_xhigh_po w=1 l=13
xrd_3m rd_3m VSS VSS sky130_fd_pr__res_xhigh_po w=1 l=6.5
.ends line_bias
