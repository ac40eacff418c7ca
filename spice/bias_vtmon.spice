* Threshold-monitor current reference, after "Low-Voltage Process-Compensated VCO with On-Chip Process Monitoring and Body-Biasing Circuit Techniques", section 2

.subckt bias_vtmon VDD VSS PD IREF_SERVO IREF_PUMP IREF_LINE IREF_VBP IREF_TH

* power-down inverter
xpdp pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpdn pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* threshold-independent core
* The diode-connected monitor sits at its threshold plus overdrive, and the resistor under the
* 4x device sees only the difference of the two overdrives, so the threshold drops out of the current.
* The n-diffusion resistor's tempco cancels most of the mobility term, leaving about +12 % over -40 to 125 C.
* Both cores are four copies in parallel, for the matching of their mirrors, which set the line's VBP
* and VR and the servo target. mult gives the kit's mismatch model the copies' area. The outputs below
* stay single at a copy's current density, so every ratio and its drift over corners is kept.
xmon vn vn VSS VSS sky130_fd_pr__nfet_01v8 w=4.8 l=4 ad=1.392 as=1.392 pd=10.18 ps=10.18 mult=4 m=4  $ 0.2 V overdrive at 5 uA a copy
xwide vp vn vsrc VSS sky130_fd_pr__nfet_01v8 w=19.2 l=4 ad=5.568 as=5.568 pd=38.98 ps=38.98 mult=4 m=4  $ 4x xmon
* The resistors take m=4 rather than four instances, which would shift every later device's mismatch
* draw for a given seed. ngspice does not carry m into their junction diodes, which then leak as one
* strip's, so the line reads about 0.7 % slower at 125 C than with four separate resistors.
xr vsrc VSS VSS sky130_fd_pr__res_generic_nd w=1 l=140 mult=4 m=4  $ 16.8 kohm a copy
xpm vn vp VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=4 m=4  $ 0.25 V overdrive at 5 uA a copy
xpd vp vp VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=4 m=4  $ matches xpm

* start-up
* While vn is low, sense is high and xinj pushes current into vn. Once the core runs, xsu3 holds
* sense near ground and only about 70 nA flows in xsu1. xinj feeds vn from VDD and not from vp,
* because a path from vp to vn held both at 0.57 V at ss, -40 C and 1.71 V, with sense stuck high.
xsu1 sense vn supu VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull-up
xsu2 supu PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsu3 sense vn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ overpowers xsu1 once vn passes 0.5 V
xsu4 sense PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinj VDD sense vn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ off once sense falls

* threshold-referenced core
* xt1 runs in weak inversion, so its gate-source voltage, and the current it sets in xrt, falls
* by about a third from -40 to 125 C.
xt1 ty tx VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=4 m=4
xt2 tz ty tx VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=4 m=4  $ lvt, keeps ty clear of VDD at 1.71 V and -40 C
xrt tx VSS VSS sky130_fd_pr__res_generic_nd w=1 l=900 mult=4 m=4  $ 108 kohm a copy, 5.7 uA a copy at tt
xpz tz tz VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=4 m=4
xpy ty tz VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=4 m=4  $ matches xpz

* The threshold-referenced core has no start-up of its own. The threshold-independent core always
* draws about 0.4 uA a copy from tz through xkick, which starts it.
xkick tz vn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4

* slope mix
* The two cores' currents add in xsum, and the width ratio of xmb to xmt sets the temperature slope.
xmb vsum vp VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 1/2 of an xpd copy
xmt vsum tz VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 3/8 of an xpz copy
xsum vsum vsum VSS VSS sky130_fd_pr__nfet_01v8 w=5.2 l=4 ad=1.508 as=1.508 pd=10.98 ps=10.98  $ 5.4 uA

* power-down clamps
* vn is left to fall through xmon. Pulling it down hard coupled vsrc 0.19 V below ground through
* xwide's gate, and the transient stalled at some crossings on entering power-down.
xoffp vp pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xofftx tx PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffty ty PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xofftz tz pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffs vsum PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* threshold-referenced copy
* The line's VBP comes from xt1's current. Its VGS falls with temperature at about the rate at
* which the PMOS pull-ups strengthen at a fixed VSG, and it moves with the NMOS corner the way the
* PMOS threshold does. xtc and xtd are four copies, like the cores.
xtc vt_n tz VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=4 m=4  $ matches xpz, 5.7 uA a copy at tt
xtd vt_n vt_n VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58 mult=4 m=4  $ low density, so xov reaches gm/ID of 12 and more
xofft vt_n PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* outputs
xos IREF_SERVO vn VSS VSS sky130_fd_pr__nfet_01v8 w=5.44 l=4 ad=1.578 as=1.578 pd=11.46 ps=11.46  $ 1.13x an xmon copy, the part of the servo target that rises with temperature
xov IREF_VBP vt_n VSS VSS sky130_fd_pr__nfet_01v8 w=96 l=8 ad=27.84 as=27.84 pd=192.58 ps=192.58  $ 4x an xtd copy, into line_bias's VBP resistor; long for output resistance at 0.3 V
xoth IREF_TH vt_n VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ 1x an xtd copy, into line_bias's VR and fixed current
xop IREF_PUMP vsum VSS VSS sky130_fd_pr__nfet_01v8 w=9.6 l=4 ad=2.784 as=2.784 pd=19.78 ps=19.78  $ 10 uA
xol IREF_LINE vsum VSS VSS sky130_fd_pr__nfet_01v8 w=9.6 l=4 ad=2.784 as=2.784 pd=19.78 ps=19.78  $ 10 uA

.ends bias_vtmon
