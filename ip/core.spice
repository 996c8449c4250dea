.subckt core VIN VOUT VSS PH1 PH2 VREF EN ENB DET STOP
Xpump VIN VOUT VSS PH1 PH2 doubler
Xdet VOUT VSS VREF EN ENB DET STOP detector
.ends core
