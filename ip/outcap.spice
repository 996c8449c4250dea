.subckt outcap VOUT VSS
* 12 units of 8.3 pF, separate instances
XC1 VOUT VSS cap_cmim w=74.5u l=74.5u
XC2 VOUT VSS cap_cmim w=74.5u l=74.5u
XC3 VOUT VSS cap_cmim w=74.5u l=74.5u
XC4 VOUT VSS cap_cmim w=74.5u l=74.5u
XC5 VOUT VSS cap_cmim w=74.5u l=74.5u
XC6 VOUT VSS cap_cmim w=74.5u l=74.5u
XC7 VOUT VSS cap_cmim w=74.5u l=74.5u
XC8 VOUT VSS cap_cmim w=74.5u l=74.5u
XC9 VOUT VSS cap_cmim w=74.5u l=74.5u
XC10 VOUT VSS cap_cmim w=74.5u l=74.5u
XC11 VOUT VSS cap_cmim w=74.5u l=74.5u
XC12 VOUT VSS cap_cmim w=74.5u l=74.5u
.ends outcap
