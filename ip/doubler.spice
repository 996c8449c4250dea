.subckt doubler VIN VOUT VSS PH1 PH2
* flying capacitors, 2.17 pF each, for the pump at ss, 0 c and bcs
XC1 TOP1 PH1 cap_cmim w=38u l=38u
XC2 TOP2 PH2 cap_cmim w=38u l=38u

* charge switches, l=0.5u keeps vt near long channel at ss and 0 c
XN1 TOP1 TOP2 VIN VSS sg13_lv_nmos w=2u l=0.5u m=6
XN2 TOP2 TOP1 VIN VSS sg13_lv_nmos w=2u l=0.5u m=6

* transfer switches, each in its own well
* 64 um keeps the running high plate within 1.32 v of the substrate at ff,
* the gate-to-bulk voltage of the opposite charge switch
XP1 TOP1 TOP2 VOUT WELL1 sg13_lv_pmos w=4u l=0.5u m=16
XP2 TOP2 TOP1 VOUT WELL2 sg13_lv_pmos w=4u l=0.5u m=16

* start-up clamps, plate to an empty output
* they hold the first plate edges within about 1 v of vout, which would
* otherwise reach 1.45 v across the gates tied between plate and vout
XD1 VOUT VOUT TOP1 WELL1 sg13_lv_pmos w=4u l=0.5u
XD2 VOUT VOUT TOP2 WELL2 sg13_lv_pmos w=4u l=0.5u

* well selection, higher of top plate and vout
XW1A WELL1 VOUT TOP1 WELL1 sg13_lv_pmos w=2u l=0.5u
XW2A WELL2 VOUT TOP2 WELL2 sg13_lv_pmos w=2u l=0.5u
* wide, vout is only 0.1 to 0.35 v above the plate in the charge phase
XW1B WELL1 TOP1 VOUT WELL1 sg13_lv_pmos w=4u l=0.5u
XW2B WELL2 TOP2 VOUT WELL2 sg13_lv_pmos w=4u l=0.5u
* ties the well to its plate through the transfer phase, gate on the low plate
XW1C WELL1 TOP2 TOP1 WELL1 sg13_lv_pmos w=2u l=0.5u
XW2C WELL2 TOP1 TOP2 WELL2 sg13_lv_pmos w=2u l=0.5u
* the wells lag the rising plate, so a small mim couples each well to its plate.
* only 4 um: a rested plate falling from vout drags its well under vout
XCW1 TOP1 WELL1 cap_cmim w=4u l=4u
XCW2 TOP2 WELL2 cap_cmim w=4u l=4u
.ends doubler
