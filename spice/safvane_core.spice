* Safvane analog core: the blocks joined, nothing else

.subckt safvane_core VDD VSS REFCLK CLKOUT PD INJ_EN N6 BYPASS PD_EN
+ ICP4 ICP3 ICP2 ICP1 ICP0 VPRE4 VPRE3 VPRE2 VPRE1 VPRE0 VPRE_EN
+ BAND3 BAND2 BAND1 BAND0 CNT_EN CNT_CLR
+ CNT8 CNT7 CNT6 CNT5 CNT4 CNT3 CNT2 CNT1 CNT0 LEAD LAG

* bias and well servo
xbias VDD VSS PD IREF_SERVO IREF_PUMP IREF_LINE VBP IREF_TH bias_vtmon
xservo VDD VSS PD IREF_SERVO VBP VNW well_servo
xlinebias VDD VSS VBP VBN_FIX IREF_LINE IREF_TH line_bias

* line and injection
xrefbuf VDD VSS REFCLK REF ref_buffer
xline VDD VSS VNW REF SEL SELB VBP VBN_FIX VCTRL BAND3 BAND2 BAND1 BAND0 A FB delay_line
xselect VDD VSS FB A INJ_EN N6 BYPASS SEL SELB select_counter

* phase loop
xpfd VDD VSS REF FB SEL SELB PD_EN UP UPB DN DNB LEAD LAG pfd
xpump VDD VSS IREF_PUMP ICP4 ICP3 ICP2 ICP1 ICP0 UP UPB DN DNB VCTRL charge_pump
xfilter VDD VSS VCTRL VPRE4 VPRE3 VPRE2 VPRE1 VPRE0 VPRE_EN loop_filter

* count and output
xcount VDD VSS FB CNT_EN CNT_CLR CNT8 CNT7 CNT6 CNT5 CNT4 CNT3 CNT2 CNT1 CNT0 line_counter
xout VDD VSS FB CLKOUT out_buffer

* wires between blocks, estimated
* FB and REF run from the line to the PFD, the counters and the buffer
cw_fb FB VSS 6f
cw_ref REFCLK VSS 2f
cw_ref_buffered REF VSS 5f
cw_sel SEL VSS 3f
cw_selb SELB VSS 3f
cw_vctrl VCTRL VSS 4f
cw_vbp VBP VSS 10f
cw_vbn VBN_FIX VSS 10f
cw_vnw VNW VSS 10f
cw_up UP VSS 2f
cw_upb UPB VSS 2f
cw_dn DN VSS 2f
cw_dnb DNB VSS 2f
.ends safvane_core
