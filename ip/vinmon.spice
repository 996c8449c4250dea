.subckt vinmon VSW VSS VREF LOWIN
* divider, eight equal units, tap at half VSW
XRD1 VSS DIV1 VSS rhigh w=0.5u l=400u
XRD2 DIV1 DIV2 VSS rhigh w=0.5u l=400u
XRD3 DIV2 DIV3 VSS rhigh w=0.5u l=400u
XRD4 DIV3 TAP VSS rhigh w=0.5u l=400u
XRD5 TAP DIV5 VSS rhigh w=0.5u l=400u
XRD6 DIV5 DIV6 VSS rhigh w=0.5u l=400u
XRD7 DIV6 DIV7 VSS rhigh w=0.5u l=400u
XRD8 DIV7 VSW VSS rhigh w=0.5u l=400u

* tap lead
* sized above the tap load, so the tap starts near 0.6 VSW while VSW ramps and
* settles onto the divider from above, the safe side
XCL TAP VSW cap_cmim w=14u l=14u
CCL VSW VSS 2.5f

* input pair, 16 um2 each for matching
XN1 DRAIN1 TAP TAIL VSS sg13_lv_nmos w=0.5u l=4u m=8
XN2 DRAIN2 VREF TAIL VSS sg13_lv_nmos w=0.5u l=4u m=8

* hysteresis, a ninth unit on the side that holds the present state
XNH1 HYS1 TAP TAIL VSS sg13_lv_nmos w=0.5u l=4u
XNS1 HYS1 ABOVE DRAIN1 VSS sg13_lv_nmos w=0.3u l=0.13u
XNH2 HYS2 VREF TAIL VSS sg13_lv_nmos w=0.5u l=4u
XNS2 HYS2 BELOW DRAIN2 VSS sg13_lv_nmos w=0.3u l=0.13u

* tail resistor
* the pair sources sit at VREF less a subthreshold gate drive, so the tail
* current needs no bias branch (8 to 34 nA from slow to fast)
XRT1 TAIL T1 VSS rhigh w=0.5u l=400u
XRT2 T1 T2 VSS rhigh w=0.5u l=400u
XRT3 T2 T3 VSS rhigh w=0.5u l=400u
XRT4 T3 T4 VSS rhigh w=0.5u l=400u
XRT5 T4 T5 VSS rhigh w=0.5u l=400u
XRT6 T5 T6 VSS rhigh w=0.5u l=400u
XRT7 T6 T7 VSS rhigh w=0.5u l=400u
XRT8 T7 T8 VSS rhigh w=0.5u l=400u
XRT9 T8 VSS VSS rhigh w=0.5u l=400u

* mirror loads, 8 um2 each
XP1 DRAIN1 DRAIN1 VSW VSW sg13_lv_pmos w=2u l=2u m=2
XP2 DRAIN2 DRAIN2 VSW VSW sg13_lv_pmos w=2u l=2u m=2
XP3 SINK DRAIN1 VSW VSW sg13_lv_pmos w=2u l=2u m=2
XP4 OUT DRAIN2 VSW VSW sg13_lv_pmos w=2u l=2u m=2
* narrow and long, so SINK stays near 0.12 V at fast. At w=2u l=2u it sat at
* 40 mV, below saturation, and the offset reached 18 mV
XN3 SINK SINK VSS VSS sg13_lv_nmos w=0.5u l=12u
XN4 OUT SINK VSS VSS sg13_lv_nmos w=0.5u l=12u

* comparator held in the above state through the start hold
XNF OUT WAIT VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* second stage, switches where OUT equals SINK
* load is half of each mirror current, so it matches XN3 at balance
XP5 OUT2 DRAIN1 VSW VSW sg13_lv_pmos w=2u l=2u
XP6 OUT2 DRAIN2 VSW VSW sg13_lv_pmos w=2u l=2u
* W/L of XN3 at a third of its area, OUT has to slew nA into this gate
XN5 OUT2 OUT VSS VSS sg13_lv_nmos w=0.3u l=7.2u

* comparator state
XNB BELOW OUT2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPB BELOW OUT2 VSW VSW sg13_lv_pmos w=0.3u l=0.13u
XNA ABOVE BELOW VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPA ABOVE BELOW VSW VSW sg13_lv_pmos w=0.3u l=0.13u

* start hold, RC ramp from VSW
XRH1 VSW H1 VSS rhigh w=0.5u l=400u
XRH2 H1 H2 VSS rhigh w=0.5u l=400u
XRH3 H2 H3 VSS rhigh w=0.5u l=400u
XRH4 H3 RAMP VSS rhigh w=0.5u l=400u
XCH RAMP VSS cap_cmim w=16u l=16u
* long n-device, threshold 0.33 to 0.47 VSW over corners and supply. With a
* minimum one the hold at slow and 0.5 V ran to 8.6 us
XNW WAIT RAMP VSS VSS sg13_lv_nmos w=0.3u l=1u
XPW WAIT RAMP VSW VSW sg13_lv_pmos w=0.3u l=0.13u
* WAIT follows VSW up the ramp
XCW WAIT VSW cap_cmim w=3u l=3u
CCW VSW VSS 0.12f

* output gate, LOWIN low while WAIT or ABOVE is high
XPL1 NOR1 ABOVE VSW VSW sg13_lv_pmos w=0.3u l=0.13u
XPL2 LOWIN WAIT NOR1 VSW sg13_lv_pmos w=0.3u l=0.13u
XNL1 LOWIN ABOVE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNL2 LOWIN WAIT VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* 24 fF takes the charge the VSW ramp couples in through the p-devices and the
* load, while the pull-downs are still weak below 0.4 V
XCLO LOWIN VSS cap_cmim w=4u l=4u
* bottom plates of XCH and XCLO are on VSS, so they need no separate parasitic
.ends vinmon
