.subckt ls_det VCTL VSS DET TRIP
* pull-down against a weak load, so DET high at 0.9 V wins easily
XN1 SHIFT DET VSS VSS sg13_lv_nmos w=0.5u l=0.5u
* load gated by DET: on while DET is low, and while DET is high its gate is
* at most 0.33 V below VCTL, under threshold, so SHIFT rises fast and the
* output inverter never idles half on
XP1 SHIFT DET VCTL VCTL sg13_lv_pmos w=0.15u l=2u

* output inverter
XN2 TRIP SHIFT VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP2 TRIP SHIFT VCTL VCTL sg13_lv_pmos w=1u l=0.13u

* wire load
CSHIFT SHIFT VSS 2f
.ends ls_det
