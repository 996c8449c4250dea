.subckt core VIN VOUT VSS PH1 PH2 VREF EN ENB DET
Xpump VIN VOUT VSS PH1 PH2 doubler
Xdet VOUT VSS VREF EN ENB DET detector

* wire loads, pump to detector
Cvout VOUT VSS 20f
Cdet DET VSS 3f
.ends core
