RC step written by wrdata for the reader tests
vdd vdd 0 pulse(0 1.8 20p 50p 50p 0.4n 1n)
r1 vdd out 1k
c1 out 0 20f
.control
set wr_singlescale
set wr_vecnames
tran 10p 120p
wrdata rc_step.txt v(vdd) v(out) i(vdd)
.endc
.end
