* Behavioural stand-in for design runs only: the bare 2 pF, no preset
.subckt loop_filter VDD VSS VCTRL VPRE4 VPRE3 VPRE2 VPRE1 VPRE0 VPRE_EN
cloop VCTRL VSS 2p
.ends loop_filter
