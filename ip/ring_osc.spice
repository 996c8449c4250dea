.subckt ring_osc VSW VSS EN STOP LOWIN CK RUN TAP
* stop request, on STOP or LOWIN
* EN and STOP swing above VSW, which only turns their p-devices harder off.
* minimum devices, these nets switch once per burst
XNS NSTOP STOP VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPS NSTOP STOP VSW VSW sg13_lv_pmos w=0.3u l=0.13u
XNW NLOWIN LOWIN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPW NLOWIN LOWIN VSW VSW sg13_lv_pmos w=0.3u l=0.13u
XNH1 HALT EN H1 VSS sg13_lv_nmos w=0.45u l=0.13u
XNH2 H1 NSTOP H2 VSS sg13_lv_nmos w=0.45u l=0.13u
XNH3 H2 NLOWIN VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XPH1 HALT EN VSW VSW sg13_lv_pmos w=0.3u l=0.13u
XPH2 HALT NSTOP VSW VSW sg13_lv_pmos w=0.3u l=0.13u
XPH3 HALT NLOWIN VSW VSW sg13_lv_pmos w=0.3u l=0.13u

* run latch
* RUN and the ring gate form a set-reset pair that S0 low holds set. RUN can
* therefore fall only while S0 is high, and the ring halts at the end of that half.
* small, it drives one ring-gate input
XNL1 RUN HALT L1 VSS sg13_lv_nmos w=0.3u l=0.13u
XNL2 L1 S0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPL1 RUN HALT VSW VSW sg13_lv_pmos w=0.3u l=0.13u
XPL2 RUN S0 VSW VSW sg13_lv_pmos w=0.3u l=0.13u

* ring gate
* stack at twice the inverter width, p-device doubled to hold the CK duty near 50%
XNG1 S0 S6 G1 VSS sg13_lv_nmos w=0.3u l=0.9u
XNG2 G1 RUN VSS VSS sg13_lv_nmos w=0.3u l=0.9u
XPG1 S0 S6 VSW VSW sg13_lv_pmos w=0.8u l=0.9u
XPG2 S0 RUN VSW VSW sg13_lv_pmos w=0.8u l=0.9u

* ring inverters
* minimum width for low current, 0.9 um length sets 30 MHz at slow and narrows the corner spread
XN1 S1 S0 VSS VSS sg13_lv_nmos w=0.15u l=0.9u
XP1 S1 S0 VSW VSW sg13_lv_pmos w=0.4u l=0.9u
XN2 S2 S1 VSS VSS sg13_lv_nmos w=0.15u l=0.9u
XP2 S2 S1 VSW VSW sg13_lv_pmos w=0.4u l=0.9u
XN3 S3 S2 VSS VSS sg13_lv_nmos w=0.15u l=0.9u
XP3 S3 S2 VSW VSW sg13_lv_pmos w=0.4u l=0.9u
XN4 S4 S3 VSS VSS sg13_lv_nmos w=0.15u l=0.9u
XP4 S4 S3 VSW VSW sg13_lv_pmos w=0.4u l=0.9u
XN5 S5 S4 VSS VSS sg13_lv_nmos w=0.15u l=0.9u
XP5 S5 S4 VSW VSW sg13_lv_pmos w=0.4u l=0.9u
XN6 S6 S5 VSS VSS sg13_lv_nmos w=0.15u l=0.9u
XP6 S6 S5 VSW VSW sg13_lv_pmos w=0.4u l=0.9u

* clock output, rests low
* sized for sharp CK edges into both phase gates at slow
XNC CK S0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPC CK S0 VSW VSW sg13_lv_pmos w=1.5u l=0.13u

* tap output
* TAP copies the path from S6 through the ring gate, CK and the CKB inverter of the
* phase gates, without the RUN input. It therefore rests low and is high only in the
* CK-low half of a running ring, including the last half after a stop.
* the weak 1.5 um stack makes TAP fall after CKB at every corner, and the ring-size
* p-device on a light load makes it rise before CKB
XNR1 TAPR S6 R1 VSS sg13_lv_nmos w=0.15u l=1.5u
XNR2 R1 VSW VSS VSS sg13_lv_nmos w=0.15u l=1.5u
XPR1 TAPR S6 VSW VSW sg13_lv_pmos w=0.8u l=0.9u
* the same sizes as the CK inverter and the CKB inverter of the phase gates
XNT1 TAPB TAPR VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPT1 TAPB TAPR VSW VSW sg13_lv_pmos w=1.5u l=0.13u
XNT2 TAP TAPB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPT2 TAP TAPB VSW VSW sg13_lv_pmos w=1.2u l=0.13u

* wire loads
CS0 S0 VSS 1f
CS1 S1 VSS 1f
CS2 S2 VSS 1f
CS3 S3 VSS 1f
CS4 S4 VSS 1f
CS5 S5 VSS 1f
CS6 S6 VSS 1f
CHALT HALT VSS 1f
CNLOWIN NLOWIN VSS 1f
CRUN RUN VSS 2f
CCK CK VSS 3f
CTAPR TAPR VSS 1f
CTAPB TAPB VSS 1f
CTAP TAP VSS 3f
.ends ring_osc
