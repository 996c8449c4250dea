.subckt hoswake VIN VOUT VSS VCTL EN VREF TRIP
Xgate VIN VCTL VSS EN VSW ENB powergate
Xmon VSW VSS VREF LOWIN vinmon
Xring VSW VSS EN STOP LOWIN CK RUN TAP ring_osc
Xphase VSW VSS CK RUN P1 P2 TAP nonoverlap
Xbuf1 VSW VSS ENB P1 PH1 taper
Xbuf2 VSW VSS ENB P2 PH2 taper
Xcore VIN VOUT VSS PH1 PH2 VREF EN ENB DET STOP core
Xshift VCTL VSS DET TRIP ls_det
Xcap VOUT VSS outcap
Xstart VIN VSW VOUT VSS STOP LOWIN starter

* wire loads, macro level
Cvsw VSW VSS 30f
Cdet DET VSS 10f
Cstop STOP VSS 10f
Cenb ENB VSS 15f
Cen EN VSS 10f
Cp1 P1 VSS 3f
Cp2 P2 VSS 3f
Ctap TAP VSS 3f
Cph1 PH1 VSS 20f
Cph2 PH2 VSS 20f
Ctrip TRIP VSS 10f
Clowin LOWIN VSS 5f
.ends hoswake
