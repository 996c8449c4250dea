.subckt core VIN VOUT VSS PH1 PH2 VREF EN ENB DET
Xpump VIN VOUT VSS PH1 PH2 doubler
Xdet VOUT VSS VREF EN ENB DET detector
.ends core
