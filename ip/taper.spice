.subckt taper VSW VSS ENB A Y
* stage 1, small load on the nonoverlap gate
XN1 N1 A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP1 N1 A VSW VSW sg13_lv_pmos w=0.75u l=0.13u

* stages 2 to 4, taper factor 3
XN2 N2 N1 VSS VSS sg13_lv_nmos w=0.9u l=0.13u
XP2 N2 N1 VSW VSW sg13_lv_pmos w=2.2u l=0.13u
XN3 N3 N2 VSS VSS sg13_lv_nmos w=2.7u l=0.13u
XP3 N3 N2 VSW VSW sg13_lv_pmos w=6.6u l=0.13u ng=2
* last stage, the p-device at half the n-device's drive. a plate that rests
* charged to vin then rises slowly enough for its transfer switch to follow
XN4 Y N3 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4
XP4 Y N3 VSW VSW sg13_lv_pmos w=10u l=0.13u ng=4

* holds the plate low while VSW is off
XNH Y ENB VSS VSS sg13_lv_nmos w=1u l=0.13u

* wire loads
CN1 N1 VSS 1f
CN2 N2 VSS 2f
CN3 N3 VSS 4f
.ends taper
