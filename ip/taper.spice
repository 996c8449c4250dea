.subckt taper VSW VSS ENB A Y
* stage 1, small load on the nonoverlap gate
XN1 N1 A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP1 N1 A VSW VSW sg13_lv_pmos w=1.2u l=0.13u

* stages 2 to 4, taper factor 3.5
XN2 N2 N1 VSS VSS sg13_lv_nmos w=1.75u l=0.13u
XP2 N2 N1 VSW VSW sg13_lv_pmos w=4.2u l=0.13u ng=2
XN3 N3 N2 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
XP3 N3 N2 VSW VSW sg13_lv_pmos w=14u l=0.13u ng=4
* last stage, 2 pF plate plus its parasitic in 5 ns at slow
XN4 Y N3 VSS VSS sg13_lv_nmos w=20u l=0.13u ng=8
XP4 Y N3 VSW VSW sg13_lv_pmos w=48u l=0.13u ng=16

* holds the plate low while VSW is off
XNH Y ENB VSS VSS sg13_lv_nmos w=1u l=0.13u

* wire loads
CN1 N1 VSS 1f
CN2 N2 VSS 2f
CN3 N3 VSS 5f
.ends taper
