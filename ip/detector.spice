.subckt detector VOUT VSS VREF EN ENB DET STOP
* divider, 10 units of 544 kOhm over 1000 um2, tap at 0.30
XR1 VSS D1 VSS rhigh w=0.5u l=200u
XR2 D1 D2 VSS rhigh w=0.5u l=200u
XR3 D2 TAP VSS rhigh w=0.5u l=200u
XR4 TAP D4 VSS rhigh w=0.5u l=200u
XR5 D4 D5 VSS rhigh w=0.5u l=200u
XR6 D5 D6 VSS rhigh w=0.5u l=200u
XR7 D6 D7 VSS rhigh w=0.5u l=200u
XR8 D7 D8 VSS rhigh w=0.5u l=200u
XR9 D8 D9 VSS rhigh w=0.5u l=200u
XR10 D9 DTOP VSS rhigh w=0.5u l=200u
* switch at the top, so the divider rests at 0 V in power-down.
* wide, its on-resistance moves the level by under 1 mV
XPDIV DTOP ENB VOUT VOUT sg13_lv_pmos w=4u l=0.13u

* lead across the upper leg, about balanced against the tap load at tt.
* split so that the tap settles within 1 % of its ratio 0.5 us after EN
* rises, before READY
XCLEAD TAP DTOP cap_cmim w=5.9u l=5.9u
XCLEADV TAP VOUT cap_cmim w=3.5u l=3.5u

* comparator rail, switched so that PBIAS rests at 0 V and the bias starts
* strong when EN rises. from VOUT it took 0.4 to 0.8 us through the chain
XPV VDET ENB VOUT VOUT sg13_lv_pmos w=2u l=0.13u

* bias from VDET, about 90 nA at slow
XPB PBIAS PBIAS VDET VOUT sg13_lv_pmos w=1u l=2u m=5
XRB1 PBIAS B1 VSS rhigh w=0.5u l=200u
XRB2 B1 B2 VSS rhigh w=0.5u l=200u
XRB3 B2 B3 VSS rhigh w=0.5u l=200u
XRB4 B3 B4 VSS rhigh w=0.5u l=200u
XRB5 B4 B5 VSS rhigh w=0.5u l=200u
XRB6 B5 VSS VSS rhigh w=0.5u l=200u

* input stage, 2.4 times the bias
XPT TAIL PBIAS VDET VOUT sg13_lv_pmos w=1u l=2u m=12
* 20 um2 each for matching, wells on the tail for headroom
XP1 MIRROR TAP TAIL TAIL sg13_lv_pmos w=10u l=2u
XP2 OUT1 VREF TAIL TAIL sg13_lv_pmos w=10u l=2u
* 40 um2 each for matching
XN1 MIRROR MIRROR VSS VSS sg13_lv_nmos w=6.3u l=6.3u
XN2 OUT1 MIRROR VSS VSS sg13_lv_nmos w=6.3u l=6.3u
* OUT1 is held within tens of mV of MIRROR, so the slow load gates never have to swing.
* the resistor carries no current at balance and adds no offset. A gain near 7 keeps the second stage offset under 2 mV at VOUT.
XRG OUT1 MIRROR VSS rhigh w=0.5u l=400u

* hysteresis, 7% more width on the reference side while DET is high
XPHS HYS DETB TAIL TAIL sg13_lv_pmos w=1u l=0.13u
XPH OUT1 VREF HYS TAIL sg13_lv_pmos w=0.7u l=2u

* second stage, OUT1 against MIRROR so its threshold tracks the loads
XPT2 TAIL2 PBIAS VDET VOUT sg13_lv_pmos w=1u l=2u m=10
XP3 SENSE2 OUT1 TAIL2 TAIL2 sg13_lv_pmos w=2u l=1u
XP4 OUT2 MIRROR TAIL2 TAIL2 sg13_lv_pmos w=2u l=1u
* 2 um2 each, their offset is divided by the first stage gain
XN3 SENSE2 SENSE2 VSS VSS sg13_lv_nmos w=1u l=2u
XN4 OUT2 SENSE2 VSS VSS sg13_lv_nmos w=1u l=2u

* third stage, same W/L and current as XN4, so it switches near SENSE2
XN5 OUT3 OUT2 VSS VSS sg13_lv_nmos w=0.5u l=1u
XP6 OUT3 PBIAS VDET VOUT sg13_lv_pmos w=1u l=2u m=5

* lockout on the EN rail, releases near 0.65 V
* below about 0.55 V at ss the starved stages have no defined state, so LOW holds DET low from 0 V.
XPU LOW VOUT EN EN sg13_lv_pmos w=0.15u l=2u
XNU LOW VOUT LOWS VSS sg13_lv_nmos w=0.15u l=2u
* diode raises the release at ss, where the comparator needs more supply
XND LOWS LOWS VSS VSS sg13_lv_nmos w=0.5u l=0.5u

* start hold. T ramps from 0 V on a weak fixed current, and READY, T
* squared up by two inverters, releases OUT3 and the ring stop at once.
* XPO let go slowly on the ramp itself, which left the comparator
* about 0.1 us late on the first burst.
* fed from the EN rail, so the ramp keeps its pace while VOUT starts from 0 V
XPS T VSS EN EN sg13_lv_pmos w=0.15u l=40u
XNS T ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XCT T VSS cap_cmim w=11u l=11u
* threshold above mid-rail, a strong p-device
XNTB TB T VSS VSS sg13_lv_nmos w=0.15u l=1u
XPTB TB T VDET VOUT sg13_lv_pmos w=0.6u l=0.13u
XNRD READY TB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPRD READY TB VDET VOUT sg13_lv_pmos w=0.6u l=0.13u
* wide, it must hold OUT3 against XN5 driven from a full OUT2
XPO OUT3 READY VDET VOUT sg13_lv_pmos w=4u l=0.13u

* output NOR, ENB and LOW hold DET low
* pull-up on VDET, so DET cannot rise before OUT3 when EN rises
XPN1 NOR1 ENB VDET VOUT sg13_lv_pmos w=1u l=0.13u
XPN2 NOR2 LOW NOR1 VOUT sg13_lv_pmos w=1u l=0.13u
XPN3 DET OUT3 NOR2 VOUT sg13_lv_pmos w=1u l=0.13u
XNN1 DET ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNN2 DET LOW VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNN3 DET OUT3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNI DETB DET VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPI DETB DET VOUT VOUT sg13_lv_pmos w=1u l=0.13u

* ring stop, high above the lockout until READY, then as DET.
* the ring waits through the start hold instead of pumping blind.
* pull-up on VOUT, so STOP rises with EN
XPQ1 STOP1 ENB VOUT VOUT sg13_lv_pmos w=1u l=0.13u
XPQ2 STOP2 LOW STOP1 VOUT sg13_lv_pmos w=1u l=0.13u
XPQ3 STOP OUT3 STOP2 VOUT sg13_lv_pmos w=1u l=0.13u
XPQ4 STOP READY STOP2 VOUT sg13_lv_pmos w=1u l=0.13u
XNQ1 STOP ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNQ2 STOP LOW VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNQ3 STOP OUT3 STOPN VSS sg13_lv_nmos w=0.5u l=0.13u
XNQ4 STOPN READY VSS VSS sg13_lv_nmos w=0.5u l=0.13u

.ends detector
