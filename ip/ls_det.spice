.subckt ls_det VCTL VSS DET TRIP
* pull-down against a weak load, so DET high at 0.9 V wins easily
XN1 SHIFT DET VSS VSS sg13_lv_nmos w=0.5u l=0.5u
* long load holds the VCTL current under 200 nA with DET high at ff
XP1 SHIFT VSS VCTL VCTL sg13_lv_pmos w=0.15u l=50u

* output inverter
XN2 TRIP SHIFT VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP2 TRIP SHIFT VCTL VCTL sg13_lv_pmos w=1u l=0.13u

* wire load
CSHIFT SHIFT VSS 2f
.ends ls_det
