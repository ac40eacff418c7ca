* Behavioural stand-in for design runs only: outputs held low
.subckt line_counter VDD VSS FB CNT_EN CNT_CLR CNT8 CNT7 CNT6 CNT5 CNT4 CNT3 CNT2 CNT1 CNT0
r8 CNT8 VSS 1k
r7 CNT7 VSS 1k
r6 CNT6 VSS 1k
r5 CNT5 VSS 1k
r4 CNT4 VSS 1k
r3 CNT3 VSS 1k
r2 CNT2 VSS 1k
r1 CNT1 VSS 1k
r0 CNT0 VSS 1k
.ends line_counter
