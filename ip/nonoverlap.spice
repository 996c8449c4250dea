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
* TAP takes the place of RUN. RUN falls at once on a stop in the CK-low half, while
* TAP stays high until that half ends and is low at rest and on restart.
XNB1 B A B1 VSS sg13_lv_nmos w=1.5u l=0.13u
XNB2 B1 CKB B2 VSS sg13_lv_nmos w=1.5u l=0.13u
XNB3 B2 TAP VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPB1 B A VSW VSW sg13_lv_pmos w=1u l=0.13u
XPB2 B CKB VSW VSW sg13_lv_pmos w=1u l=0.13u
XPB3 B TAP VSW VSW sg13_lv_pmos w=1u l=0.13u
XNP2 P2 B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPP2 P2 B VSW VSW sg13_lv_pmos w=1.2u l=0.13u

* wire loads
CCKB CKB VSS 2f
CA A VSS 2f
CB B VSS 2f
.ends nonoverlap
