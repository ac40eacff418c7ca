* Behavioural stand-in for design runs only: two ideal 10 uA sinks
.subckt bias_vtmon VDD VSS PD IREF_SERVO IREF_PUMP
iservo IREF_SERVO VSS 10u
ipump IREF_PUMP VSS 10u
.ends bias_vtmon
