* Behavioural stand-in for design runs only: ideal 3 uA per code step, ideal switches
.subckt charge_pump VDD VSS IREF ICP4 ICP3 ICP2 ICP1 ICP0 UP UPB DN DNB VCTRL
rload VDD IREF 20k
bpump VSS VCTRL i = 3u*(16*(v(ICP4)>0.9)+8*(v(ICP3)>0.9)+4*(v(ICP2)>0.9)+2*(v(ICP1)>0.9)+(v(ICP0)>0.9))
+ * ((v(UP)>0.9) - (v(DN)>0.9))
.ends charge_pump
