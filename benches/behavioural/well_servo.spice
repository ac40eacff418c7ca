* Behavioural stand-in for design runs only: wells held 0.2 V below VDD
.subckt well_servo VDD VSS PD IREF VBP VNW
rload VDD IREF 20k
ecopy copy VSS VDD VSS 1
vshift copy VNW 0.2
.ends well_servo
