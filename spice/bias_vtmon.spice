* Threshold-monitor current reference, after "Low-Voltage Process-Compensated VCO with On-Chip Process Monitoring and Body-Biasing Circuit Techniques", section 2

.subckt bias_vtmon VDD VSS PD IREF_SERVO IREF_PUMP

* power-down inverter
xpdp pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpdn pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* core
* The diode-connected monitor sits at its threshold plus overdrive, and the resistor under the
* 4x device sees only the difference of the two overdrives, so the threshold drops out of the current.
xmon vn vn VSS VSS sky130_fd_pr__nfet_01v8 w=4.8 l=4 ad=1.392 as=1.392 pd=10.18 ps=10.18  $ 0.2 V overdrive at 5 uA, long for matching
xwide vp vn vsrc VSS sky130_fd_pr__nfet_01v8 w=19.2 l=4 ad=5.568 as=5.568 pd=38.98 ps=38.98  $ 4x xmon
xr vsrc VSS VSS sky130_fd_pr__res_high_po w=1.41 l=74  $ 17 kohm, 5 uA in the core at tt
xpm vn vp VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 0.25 V overdrive at 5 uA
xpd vp vp VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ matches xpm

* start-up
* While vn is low, sense is high and xinj pulls current from vp into vn. Once the core runs,
* xsu3 holds sense near ground and only about 70 nA flows in xsu1.
xsu1 sense vn supu VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull-up
xsu2 supu PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsu3 sense vn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ overpowers xsu1 once vn passes 0.5 V
xsu4 sense PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinj vp sense vn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, off once sense falls

* power-down clamps
xoffn vn PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffp vp pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* outputs
xos IREF_SERVO vn VSS VSS sky130_fd_pr__nfet_01v8 w=9.6 l=4 ad=2.784 as=2.784 pd=19.78 ps=19.78  $ 2x xmon, 10 uA, long for output resistance
xop IREF_PUMP vn VSS VSS sky130_fd_pr__nfet_01v8 w=9.6 l=4 ad=2.784 as=2.784 pd=19.78 ps=19.78  $ 2x xmon, 10 uA, long for output resistance

.ends bias_vtmon
