.subckt nonoverlap VSW VSS CK RUN P1 P2 TAP
* clock inverter, the size TAP copies in the ring
XNI CKB CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPI CKB CK VSW VSW sg13_lv_pmos w=1.2u l=0.13u

* phase 1 gate
* the other gate's output, which arrives last, is placed at the top of the stack
* wide stack because its fall is the dead time, 1 um p-devices for the slow-corner release
XNA1 A B A1 VSS sg13_lv_nmos w=1.5u l=0.13u
XNA2 A1 CK A2 VSS sg13_lv_nmos w=1.5u l=0.13u
XNA3 A2 RUN VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPA1 A B VSW VSW sg13_lv_pmos w=1u l=0.13u
XPA2 A CK VSW VSW sg13_lv_pmos w=1u l=0.13u
XPA3 A RUN VSW VSW sg13_lv_pmos w=1u l=0.13u
* fanout of one taper input
XNP1 P1 A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPP1 P1 A VSW VSW sg13_lv_pmos w=1.2u l=0.13u

* phase 2 gate
* TAP or RUNB takes the place of RUN. RUN falls at once on a stop in the CK-low
* half, while TAP stays high until that half ends. RUNB then holds P2 high through
* the rest, so a burst starts with a falling plate, as a running pump does.
XNB1 B A B1 VSS sg13_lv_nmos w=1.5u l=0.13u
XNB2 B1 CKB B2 VSS sg13_lv_nmos w=1.5u l=0.13u
XNB3 B2 TAP VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XNB4 B2 RUNB VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPB1 B A VSW VSW sg13_lv_pmos w=1u l=0.13u
XPB2 B CKB VSW VSW sg13_lv_pmos w=1u l=0.13u
* series pair at the single width, as more drain on B shortens P1
XPB3 B TAP B3 VSW sg13_lv_pmos w=1u l=0.13u
XPB4 B3 RUNB VSW VSW sg13_lv_pmos w=1u l=0.13u
XNP2 P2 B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPP2 P2 B VSW VSW sg13_lv_pmos w=1.2u l=0.13u

* RUNB, switches once per burst
XNRB RUNB RUN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPRB RUNB RUN VSW VSW sg13_lv_pmos w=0.75u l=0.13u

* wire loads
CCKB CKB VSS 2f
CA A VSS 2f
CB B VSS 2f
.ends nonoverlap
