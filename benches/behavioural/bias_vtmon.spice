* Behavioural stand-in for design runs only: three ideal sinks at the typical currents
.subckt bias_vtmon VDD VSS PD IREF_SERVO IREF_PUMP IREF_LINE
iservo IREF_SERVO VSS 8u
ipump IREF_PUMP VSS 10u
iline IREF_LINE VSS 10u
.ends bias_vtmon
