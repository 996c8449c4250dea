.subckt powergate VIN VCTL VSS EN VSW ENB
* enable inverter on VCTL, ENB above VIN when off
XNI ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPI ENB EN VCTL VCTL sg13_lv_pmos w=1u l=0.13u

* header, 32 um refills the reservoir between plate edges
XPH VSW ENB VIN VIN sg13_lv_pmos w=4u l=0.13u ng=2 m=8

* local reservoir for the plate edges, 24 pF
XCR1 VSW VSS cap_cmim w=90u l=90u
XCR2 VSW VSS cap_cmim w=90u l=90u
* bottom plate on VSS, so its parasitic adds to the reservoir
.ends powergate
