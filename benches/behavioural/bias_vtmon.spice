* Behavioural stand-in for design runs only: five ideal sinks at the typical currents
.subckt bias_vtmon VDD VSS PD IREF_SERVO IREF_PUMP IREF_LINE IREF_VBP IREF_TH
iservo IREF_SERVO VSS 5.87u
ipump IREF_PUMP VSS 10u
iline IREF_LINE VSS 10u
ivbp IREF_VBP VSS 23.8u
ith IREF_TH VSS 5.9u
.ends bias_vtmon
