* REFCLK input buffer, one edge for the mux and the PFD

.subckt ref_buffer VDD VSS REFCLK REF

* A slow reference edge is squared here once, so the mux's REF leg and the PFD's
* REF replica both see the same sharp edge and time it alike.
xin_p ref_mid REFCLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin_n ref_mid REFCLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xout_p REF ref_mid VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xout_n REF ref_mid VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
cw_mid ref_mid VSS 1f

.ends ref_buffer
