* Bench-side drivers and loads built from kit devices

* Clock source: an ideal pulse behind 200 ohm, squared up by two kit inverters
* sized like an ordinary logic gate, so the block sees a real edge and impedance
.subckt bench_clock_driver in out vdd vss
xr in in_r vss sky130_fd_pr__res_high_po w=1.41 l=0.9
xp1 mid in_r vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 mid in_r vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bench_clock_driver

* Static logic level: a kit inverter holding the node, as a register output would
.subckt bench_level in out vdd vss
xp1 out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 out in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends bench_level
