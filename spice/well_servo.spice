* Line n-well servo, after the body-bias control of "Low-Voltage Process-Compensated VCO with On-Chip Process Monitoring and Body-Biasing Circuit Techniques", section 2
.subckt well_servo VDD VSS PD IREF VBP_MID VNW

* power-down inverter
xpdp pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpdn pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reference in, k times out
xsin iref_src VSS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same drop as xson
xdio IREF IREF iref_src VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt, leaves IREF near 1.1 V for the source
xson ref_src PD VDD VDD sky130_fd_pr__pfet_01v8 w=4.85 l=0.15 ad=1.4065 as=1.4065 pd=10.28 ps=10.28 $ k times xsin, opens in power-down
xref sum IREF ref_src VDD sky130_fd_pr__pfet_01v8_lvt w=19.4 l=1 ad=5.626 as=5.626 pd=39.38 ps=39.38 $ k = 2.43, puts VNW at VDD - 0.2 V at tt

* replica pull-up path
xrst rep_mid VBP_MID VDD VNW sky130_fd_pr__pfet_01v8 w=1.375 l=0.3 ad=0.39875 as=0.39875 pd=3.33 ps=3.33 $ 1/8 of mp_starve
xrsw rep VSS rep_mid VNW sky130_fd_pr__pfet_01v8 w=0.6875 l=0.15 ad=0.199375 as=0.199375 pd=1.955 ps=1.955 $ 1/8 of mp_sw, held on

* replica current onto the summing node
xrdio rep rep rep_foot VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ holds rep near VDD/2, where the line edge is timed
xrdsw rep_foot pdb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xrmsw
xrm sum rep mirror_foot VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1:1 with xrdio
xrmsw mirror_foot pdb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ opens in power-down

* summing node
xcsum sum VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF dominant pole, unity gain near 1 MHz
xsumoff sum PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* well divider
* With the driver fully on, the divider leaves VNW at 0.79 VDD, so the line wells never
* see more than 0.4 V of forward bias whatever the amplifier does.
xrtop VDD VNW VSS sky130_fd_pr__res_high_po w=1.41 l=80 $ 18.7 kohm, VNW pole near 4 MHz with the line wells
xrbot VNW drv VSS sky130_fd_pr__res_high_po w=1.41 l=185 $ with xrdeg, 3.8x xrtop
xdrv drv sum drv_src VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on resistance small against the divider
xrdeg drv_src VSS VSS sky130_fd_pr__res_high_po w=1.41 l=120 $ 1.5x xrtop, loop gain near 0.5
.ends well_servo
