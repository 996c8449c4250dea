.subckt powergate VIN VCTL VSS EN VSW ENB
* enable inverter on VCTL, ENB above VIN when off
XNI ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPI ENB EN VCTL VCTL sg13_lv_pmos w=1u l=0.13u

* header gate, soft start of VSW
* the weak pull-down against the miller cap sets a VSW ramp of 0.1 to 0.3 us,
* so the first plate edges after enable are small.
* four l=5u in series in place of one l=20u, on which the power-down
* operating point of the macro did not converge at slow
XNG1 HG EN G1 VSS sg13_lv_nmos w=0.15u l=5u
XNG2 G1 EN G2 VSS sg13_lv_nmos w=0.15u l=5u
XNG3 G2 EN G3 VSS sg13_lv_nmos w=0.15u l=5u
XNG4 G3 EN VSS VSS sg13_lv_nmos w=0.15u l=5u
* fast turn-off
XPG HG EN VCTL VCTL sg13_lv_pmos w=1u l=0.13u
XCG HG VSW cap_cmim w=8u l=8u

* header, 48 um for the starter's drive at 0.5 V, ss and 0 c, where
* 32 um let VSW sag 60 mV and cost a fifth of its current
XPH VSW HG VIN VIN sg13_lv_pmos w=4u l=0.13u ng=2 m=12

* discharges VSW in power-down. the monitor and the starter run from VSW,
* and on a rail decaying from 0.9 V the monitor could call the starter
XND VSW ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* local reservoir for the plate edges, 24 pF
XCR1 VSW VSS cap_cmim w=90u l=90u
XCR2 VSW VSS cap_cmim w=90u l=90u
* bottom plate on VSS, so its parasitic adds to the reservoir
.ends powergate
