* Loop capacitor and preset DAC

.subckt loop_filter VDD VSS VCTRL VPRE4 VPRE3 VPRE2 VPRE1 VPRE0 VPRE_EN

* loop capacitor, 2 pF in four units
xc0 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc1 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc2 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc3 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* code and enable inverters
xi0p b0n VPRE0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi0n b0n VPRE0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi1p b1n VPRE1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n b1n VPRE1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi2p b2n VPRE2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n b2n VPRE2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi3p b3n VPRE3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3n b3n VPRE3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi4p b4n VPRE4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi4n b4n VPRE4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xiep en_b VPRE_EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xien en_b VPRE_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* last level selects, gated by the enable
xhi1 hi_b VPRE4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhi2 hi_b VPRE_EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhi3 hi_b VPRE4 hi_n VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhi4 hi_n VPRE_EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhi5 hi hi_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhi6 hi hi_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlo1 lo_b b4n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlo2 lo_b VPRE_EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlo3 lo_b b4n lo_n VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlo4 lo_n VPRE_EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlo5 lo lo_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlo6 lo lo_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* string, switched off with the enable
xstop top en_b VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ few tens of ohms, trimmed into the end resistor
xrtop top t31 VSS sky130_fd_pr__res_high_po w=5.73 l=18.96  $ 0.55 V drop
xr31a t31 t30 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5  $ 22.6 mV step, a pair for 1 kohm at the middle tap
xr31b t31 t30 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xr30a t30 t29 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xr30b t30 t29 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xr29a t29 t28 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xr29b t29 t28 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xr28a t28 t27 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xr28b t28 t27 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xr27a t27 t26 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xr27b t27 t26 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xr26a t26 t25 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xr26b t26 t25 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xr25a t25 t24 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xr25b t25 t24 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xr24a t24 t23 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xr24b t24 t23 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xr23a t23 t22 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xr23b t23 t22 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xr22a t22 t21 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xr22b t22 t21 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xr21a t21 t20 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xr21b t21 t20 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xr20a t20 t19 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xr20b t20 t19 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xr19a t19 t18 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xr19b t19 t18 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xr18a t18 t17 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xr18b t18 t17 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xr17a t17 t16 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xr17b t17 t16 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xr16a t16 t15 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xr16b t16 t15 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xr15a t15 t14 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xr15b t15 t14 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xr14a t14 t13 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xr14b t14 t13 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xr13a t13 t12 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xr13b t13 t12 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xr12a t12 t11 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xr12b t12 t11 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xr11a t11 t10 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xr11b t11 t10 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xr10a t10 t9 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xr10b t10 t9 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xr9a t9 t8 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xr9b t9 t8 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xr8a t8 t7 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xr8b t8 t7 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xr7a t7 t6 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xr7b t7 t6 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xr6a t6 t5 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xr6b t6 t5 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xr5a t5 t4 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xr5b t5 t4 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xr4a t4 t3 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xr4b t4 t3 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xr3a t3 t2 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xr3b t3 t2 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xr2a t2 t1 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xr2b t2 t1 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xr1a t1 t0 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xr1b t1 t0 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xrbot t0 bottom VSS sky130_fd_pr__res_high_po w=5.73 l=19.76  $ 0.55 V drop
xsbot bottom VPRE_EN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ few tens of ohms, trimmed into the end resistor

* tree level 0
xs0_0n t0 b0n s0_0 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ lvt, wide for a 5 kohm path at 0.9 V
xs0_0p t0 VPRE0 s0_0 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs0_1n t1 VPRE0 s0_0 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs0_1p t1 b0n s0_0 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs0_2n t2 b0n s0_1 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs0_2p t2 VPRE0 s0_1 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs0_3n t3 VPRE0 s0_1 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs0_3p t3 b0n s0_1 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs0_4n t4 b0n s0_2 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs0_4p t4 VPRE0 s0_2 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs0_5n t5 VPRE0 s0_2 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs0_5p t5 b0n s0_2 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs0_6n t6 b0n s0_3 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs0_6p t6 VPRE0 s0_3 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs0_7n t7 VPRE0 s0_3 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs0_7p t7 b0n s0_3 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs0_8n t8 b0n s0_4 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs0_8p t8 VPRE0 s0_4 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs0_9n t9 VPRE0 s0_4 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs0_9p t9 b0n s0_4 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs0_10n t10 b0n s0_5 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs0_10p t10 VPRE0 s0_5 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs0_11n t11 VPRE0 s0_5 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs0_11p t11 b0n s0_5 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs0_12n t12 b0n s0_6 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs0_12p t12 VPRE0 s0_6 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs0_13n t13 VPRE0 s0_6 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs0_13p t13 b0n s0_6 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs0_14n t14 b0n s0_7 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs0_14p t14 VPRE0 s0_7 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs0_15n t15 VPRE0 s0_7 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs0_15p t15 b0n s0_7 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs0_16n t16 b0n s0_8 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs0_16p t16 VPRE0 s0_8 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs0_17n t17 VPRE0 s0_8 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs0_17p t17 b0n s0_8 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs0_18n t18 b0n s0_9 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs0_18p t18 VPRE0 s0_9 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs0_19n t19 VPRE0 s0_9 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs0_19p t19 b0n s0_9 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs0_20n t20 b0n s0_10 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs0_20p t20 VPRE0 s0_10 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs0_21n t21 VPRE0 s0_10 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs0_21p t21 b0n s0_10 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs0_22n t22 b0n s0_11 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs0_22p t22 VPRE0 s0_11 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs0_23n t23 VPRE0 s0_11 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs0_23p t23 b0n s0_11 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs0_24n t24 b0n s0_12 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs0_24p t24 VPRE0 s0_12 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs0_25n t25 VPRE0 s0_12 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs0_25p t25 b0n s0_12 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs0_26n t26 b0n s0_13 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs0_26p t26 VPRE0 s0_13 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs0_27n t27 VPRE0 s0_13 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs0_27p t27 b0n s0_13 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs0_28n t28 b0n s0_14 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs0_28p t28 VPRE0 s0_14 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs0_29n t29 VPRE0 s0_14 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs0_29p t29 b0n s0_14 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs0_30n t30 b0n s0_15 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs0_30p t30 VPRE0 s0_15 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs0_31n t31 VPRE0 s0_15 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs0_31p t31 b0n s0_15 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* tree level 1
xs1_0n s0_0 b1n s1_0 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs1_0p s0_0 VPRE1 s1_0 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs1_1n s0_1 VPRE1 s1_0 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs1_1p s0_1 b1n s1_0 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs1_2n s0_2 b1n s1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs1_2p s0_2 VPRE1 s1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs1_3n s0_3 VPRE1 s1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs1_3p s0_3 b1n s1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs1_4n s0_4 b1n s1_2 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs1_4p s0_4 VPRE1 s1_2 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs1_5n s0_5 VPRE1 s1_2 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs1_5p s0_5 b1n s1_2 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs1_6n s0_6 b1n s1_3 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs1_6p s0_6 VPRE1 s1_3 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs1_7n s0_7 VPRE1 s1_3 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs1_7p s0_7 b1n s1_3 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs1_8n s0_8 b1n s1_4 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs1_8p s0_8 VPRE1 s1_4 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs1_9n s0_9 VPRE1 s1_4 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs1_9p s0_9 b1n s1_4 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs1_10n s0_10 b1n s1_5 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs1_10p s0_10 VPRE1 s1_5 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs1_11n s0_11 VPRE1 s1_5 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs1_11p s0_11 b1n s1_5 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs1_12n s0_12 b1n s1_6 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs1_12p s0_12 VPRE1 s1_6 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs1_13n s0_13 VPRE1 s1_6 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs1_13p s0_13 b1n s1_6 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs1_14n s0_14 b1n s1_7 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs1_14p s0_14 VPRE1 s1_7 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs1_15n s0_15 VPRE1 s1_7 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs1_15p s0_15 b1n s1_7 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* tree level 2
xs2_0n s1_0 b2n s2_0 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs2_0p s1_0 VPRE2 s2_0 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs2_1n s1_1 VPRE2 s2_0 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs2_1p s1_1 b2n s2_0 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs2_2n s1_2 b2n s2_1 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs2_2p s1_2 VPRE2 s2_1 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs2_3n s1_3 VPRE2 s2_1 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs2_3p s1_3 b2n s2_1 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs2_4n s1_4 b2n s2_2 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs2_4p s1_4 VPRE2 s2_2 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs2_5n s1_5 VPRE2 s2_2 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs2_5p s1_5 b2n s2_2 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs2_6n s1_6 b2n s2_3 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs2_6p s1_6 VPRE2 s2_3 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs2_7n s1_7 VPRE2 s2_3 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs2_7p s1_7 b2n s2_3 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* tree level 3
xs3_0n s2_0 b3n s3_0 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs3_0p s2_0 VPRE3 s3_0 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs3_1n s2_1 VPRE3 s3_0 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs3_1p s2_1 b3n s3_0 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs3_2n s2_2 b3n s3_1 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs3_2p s2_2 VPRE3 s3_1 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs3_3n s2_3 VPRE3 s3_1 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs3_3p s2_3 b3n s3_1 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* tree level 4
xs4_0n s3_0 lo VCTRL VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs4_0p s3_0 lo_b VCTRL VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs4_1n s3_1 hi VCTRL VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs4_1p s3_1 hi_b VCTRL VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

.ends loop_filter
