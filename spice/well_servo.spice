* Line n-well servo, after the body-bias control of "Low-Voltage Process-Compensated VCO with On-Chip Process Monitoring and Body-Biasing Circuit Techniques", section 2
.subckt well_servo VDD VSS PD IREF VBP VNW

* power-down inverter
xpdp pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpdn pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* replica pull-up path
* Sixteen devices in series give the matching of a large device at a small current. They keep
* mp_starve's length and its gate on VBP, and three quarters of its width.
xrs0 rep1 VBP VDD VNW sky130_fd_pr__pfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ mp_starve's VBP, length and bin
xrs1 rep2 VBP rep1 VNW sky130_fd_pr__pfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrs2 rep3 VBP rep2 VNW sky130_fd_pr__pfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrs3 rep4 VBP rep3 VNW sky130_fd_pr__pfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrs4 rep5 VBP rep4 VNW sky130_fd_pr__pfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrs5 rep6 VBP rep5 VNW sky130_fd_pr__pfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrs6 rep7 VBP rep6 VNW sky130_fd_pr__pfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrs7 rep8 VBP rep7 VNW sky130_fd_pr__pfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrs8 rep9 VBP rep8 VNW sky130_fd_pr__pfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrs9 rep10 VBP rep9 VNW sky130_fd_pr__pfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrs10 rep11 VBP rep10 VNW sky130_fd_pr__pfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrs11 rep12 VBP rep11 VNW sky130_fd_pr__pfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrs12 rep13 VBP rep12 VNW sky130_fd_pr__pfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrs13 rep14 VBP rep13 VNW sky130_fd_pr__pfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrs14 rep15 VBP rep14 VNW sky130_fd_pr__pfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrs15 rep16 VBP rep15 VNW sky130_fd_pr__pfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrsw IREF PD rep16 VNW sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mp_sw, on like the line's switch, opens in power-down

* target
* The target is 0.57 of a long PMOS's current on VBP plus 0.43 of bias_vtmon's xmon current at tt.
* VBP's VSG follows the NMOS threshold and moves more between corners than a 4 um PMOS threshold
* does, so xref runs 9 to 15 % stronger at ss and 6 to 13 % weaker at ff, where the 0.3 um replica
* moves by 3 % or less. The servo then gives slow devices more forward bias than typical ones and
* fast devices less. xref alone falls faster with temperature than the replica, and xmon's current,
* which rises by 16 % from -40 to 125 C, makes up the difference. Because xref shares VBP, the
* servo takes out only about a sixth of an error in VBP's VSG, and none of its rise with VDD.
xref ref VBP VDD VDD sky130_fd_pr__pfet_01v8 w=9.75 l=4 ad=2.828 as=2.828 pd=20.08 ps=20.08 $ 7.8 uA at tt, well on VDD
xrefd ref ref VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long, for matching at 0.3 V overdrive
xrefo IREF ref VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* error node
* The targets sink their current straight from the replica's drain, so the node integrates the
* difference on its own capacitor.
xcerr IREF VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, loop crossover near 2 MHz
xerroff IREF pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ turns the driver off in power-down

* well driver
* A follower from the error node pulls VNW down against xrtop. With the follower fully on, the
* divider leaves VNW at 0.79 VDD, so the line wells never see more than 0.4 V of forward bias.
xdrv drv IREF VNW VNW sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, holds the error node near VDD/2
xrtop VDD VNW VSS sky130_fd_pr__res_high_po w=1.41 l=80 $ 18.7 kohm
xrbot drv VSS VSS sky130_fd_pr__res_high_po w=1.41 l=305 $ 3.8x xrtop

* well decoupling to VDD
xcnw0 VNW VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcnw1 VNW VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcnw2 VNW VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcnw3 VNW VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends well_servo
