* Current-steering charge pump with a 5-bit current DAC

.subckt charge_pump VDD VSS IREF ICP4 ICP3 ICP2 ICP1 ICP0 UP UPB DN DNB VCTRL

* PMOS reference, IREF is the gate line
xpr pref IREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58  $ 10 uA near gm/ID 12
xprc IREF vbpc pref VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ same density as the pump cascode at code 15

* NMOS reference fed by a PMOS copy
xpx px IREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58  $ copy of xpr
xpxc vbn vbpc px VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ copy of xprc
xnrc vbn vbnc nref VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same density as the pump cascode at code 15
xnr nref vbn VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 10 uA near gm/ID 14

* cascode gate biases
xbp1 vbnc IREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.5 l=1 ad=1.305 as=1.305 pd=9.58 ps=9.58  $ 2.5 uA
xbp2 vbnc vbnc VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ weak diode, lifts vbnc above the sink
xbn1 vbpc vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ 2.5 uA
xbn2 vbpc vbpc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ weak diode, drops vbpc below the source

* code inverters
xi0p icp0b ICP0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi0n icp0b ICP0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi1p icp1b ICP1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n icp1b ICP1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi2p icp2b ICP2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n icp2b ICP2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi3p icp3b ICP3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3n icp3b ICP3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi4p icp4b ICP4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi4n icp4b ICP4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* source bit gates, bias or off
xgp0n gp0 ICP0 IREF VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgp0p gp0 icp0b IREF VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgp0o gp0 ICP0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgp1n gp1 ICP1 IREF VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgp1p gp1 icp1b IREF VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgp1o gp1 ICP1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgp2n gp2 ICP2 IREF VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgp2p gp2 icp2b IREF VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgp2o gp2 ICP2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgp3n gp3 ICP3 IREF VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgp3p gp3 icp3b IREF VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgp3o gp3 ICP3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgp4n gp4 ICP4 IREF VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgp4p gp4 icp4b IREF VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgp4o gp4 ICP4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* sink bit gates, bias or off
xgn0n gn0 ICP0 vbn VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgn0p gn0 icp0b vbn VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgn0o gn0 icp0b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgn1n gn1 ICP1 vbn VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgn1p gn1 icp1b vbn VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgn1o gn1 icp1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgn2n gn2 ICP2 vbn VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgn2p gn2 icp2b vbn VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgn2o gn2 icp2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgn3n gn3 ICP3 vbn VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgn3p gn3 icp3b vbn VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgn3o gn3 icp3b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgn4n gn4 ICP4 vbn VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgn4p gn4 icp4b vbn VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgn4o gn4 icp4b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* source DAC, 3 uA a unit
xsp0 psum gp0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.4 l=1 ad=1.566 as=1.566 pd=11.38 ps=11.38  $ 0.3 of xpr
xsp1 psum gp1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10.8 l=1 ad=3.132 as=3.132 pd=22.18 ps=22.18  $ 0.6 of xpr
xsp2 psum gp2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=21.6 l=1 ad=6.264 as=6.264 pd=43.78 ps=43.78  $ 1.2 of xpr
xsp3 psum gp3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=43.2 l=1 ad=12.528 as=12.528 pd=86.98 ps=86.98  $ 2.4 of xpr
xsp4 psum gp4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=86.4 l=1 ad=25.056 as=25.056 pd=173.38 ps=173.38  $ 4.8 of xpr
xspc up_src vbpc psum VDD sky130_fd_pr__pfet_01v8_lvt w=36 l=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58  $ 4.5x xprc

* sink DAC, 3 uA a unit
xsn0 nsum gn0 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 0.3 of xnr
xsn1 nsum gn1 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 0.6 of xnr
xsn2 nsum gn2 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 1.2 of xnr
xsn3 nsum gn3 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ 2.4 of xnr
xsn4 nsum gn4 VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58  $ 4.8 of xnr
xsnc dn_src vbnc nsum VSS sky130_fd_pr__nfet_01v8 w=18 l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58  $ 4.5x xnrc

* switch drivers, fast to turn on and slow to turn off, so each pair of switches
* overlaps and the source node never floats
xdr1p up_on UP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ turn-off speed trimmed for zero offset
xdr1n up_on UP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdr2p up_off UPB VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ weak, slow turn-off
xdr2n up_off UPB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdr3p dn_on DNB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdr3n dn_on DNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ slowest turn-off, trimmed for zero offset
xdr4p dn_off DN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdr4n dn_off DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, slow turn-off

* steering switches
xsw1 VCTRL up_on up_src VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ small drop at VCTRL 1.35 V
xsw2 dummy up_off up_src VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw3 VCTRL dn_on dn_src VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw4 dummy dn_off dn_src VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dummy follower
xft vtail vbn VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 5 uA tail
xfi1 fm VCTRL vtail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ low threshold for VCTRL down to 0.45 V
xfi2 dummy dummy vtail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches xfi1
xfl1 fm fm VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ low threshold for VCTRL up to 1.35 V
xfl2 dummy fm VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches xfl1
xfc dummy VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14  $ 0.4 pF, holds dummy through a pump pulse

.ends charge_pump
