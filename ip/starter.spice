.subckt starter VIN VSW VOUT VSS STOP LOWIN
* run enable
* STOP swings to VOUT, above VSW, which only turns its p-device harder off
XNSI STOPN STOP VSS VSS sg13_lv_nmos w=0.3u l=0.3u
XPSI STOPN STOP VSW VSW sg13_lv_pmos w=0.6u l=0.2u
XNR1 RUNN STOPN R1 VSS sg13_lv_nmos w=0.6u l=0.3u
XNR2 R1 LOWIN VSS VSS sg13_lv_nmos w=0.6u l=0.3u
XPR1 RUNN STOPN VSW VSW sg13_lv_pmos w=0.6u l=0.2u
XPR2 RUNN LOWIN VSW VSW sg13_lv_pmos w=0.6u l=0.2u
XNRI RUN RUNN VSS VSS sg13_lv_nmos w=0.3u l=0.3u
XPRI RUN RUNN VSW VSW sg13_lv_pmos w=0.6u l=0.2u

* VSW low detector, from VIN
* holds every plate low while VSW is off or ramping. Otherwise the tops,
* charged from VIN, lift the floating plates over their driver wells.
XNV VSWLOW VSW VSS VSS sg13_lv_nmos w=0.5u l=0.3u
XPV VSWLOW VSW VIN VIN sg13_lv_pmos w=0.3u l=1u

* ring gate and 14 inverters
* l=0.3u on both devices, l=0.13u n-devices do not pull down at 0.5 V, ss, 0 C.
* p-devices six times wider, they carry a tenth of the n-device current there
XNG1 S0 S14 G1 VSS sg13_lv_nmos w=1u l=0.3u
XNG2 G1 RUN VSS VSS sg13_lv_nmos w=1u l=0.3u
XPG1 S0 S14 VSW VSW sg13_lv_pmos w=3u l=0.3u
XPG2 S0 RUN VSW VSW sg13_lv_pmos w=3u l=0.3u
XN1 S1 S0 VSS VSS sg13_lv_nmos w=0.5u l=0.3u
XP1 S1 S0 VSW VSW sg13_lv_pmos w=3u l=0.3u
XN2 S2 S1 VSS VSS sg13_lv_nmos w=0.5u l=0.3u
XP2 S2 S1 VSW VSW sg13_lv_pmos w=3u l=0.3u
XN3 S3 S2 VSS VSS sg13_lv_nmos w=0.5u l=0.3u
XP3 S3 S2 VSW VSW sg13_lv_pmos w=3u l=0.3u
XN4 S4 S3 VSS VSS sg13_lv_nmos w=0.5u l=0.3u
XP4 S4 S3 VSW VSW sg13_lv_pmos w=3u l=0.3u
XN5 S5 S4 VSS VSS sg13_lv_nmos w=0.5u l=0.3u
XP5 S5 S4 VSW VSW sg13_lv_pmos w=3u l=0.3u
XN6 S6 S5 VSS VSS sg13_lv_nmos w=0.5u l=0.3u
XP6 S6 S5 VSW VSW sg13_lv_pmos w=3u l=0.3u
XN7 S7 S6 VSS VSS sg13_lv_nmos w=0.5u l=0.3u
XP7 S7 S6 VSW VSW sg13_lv_pmos w=3u l=0.3u
XN8 S8 S7 VSS VSS sg13_lv_nmos w=0.5u l=0.3u
XP8 S8 S7 VSW VSW sg13_lv_pmos w=3u l=0.3u
XN9 S9 S8 VSS VSS sg13_lv_nmos w=0.5u l=0.3u
XP9 S9 S8 VSW VSW sg13_lv_pmos w=3u l=0.3u
XN10 S10 S9 VSS VSS sg13_lv_nmos w=0.5u l=0.3u
XP10 S10 S9 VSW VSW sg13_lv_pmos w=3u l=0.3u
XN11 S11 S10 VSS VSS sg13_lv_nmos w=0.5u l=0.3u
XP11 S11 S10 VSW VSW sg13_lv_pmos w=3u l=0.3u
XN12 S12 S11 VSS VSS sg13_lv_nmos w=0.5u l=0.3u
XP12 S12 S11 VSW VSW sg13_lv_pmos w=3u l=0.3u
XN13 S13 S12 VSS VSS sg13_lv_nmos w=0.5u l=0.3u
XP13 S13 S12 VSW VSW sg13_lv_pmos w=3u l=0.3u
XN14 S14 S13 VSS VSS sg13_lv_nmos w=0.5u l=0.3u
XP14 S14 S13 VSW VSW sg13_lv_pmos w=3u l=0.3u

* phases, active low
* taps two stages apart, so the dead times are one and three ring stages.
* RUN low holds both phases idle and both first stage plates low
XNA1 PHASEA S0 A1 VSS sg13_lv_nmos w=1u l=0.3u
XNA2 A1 S2 A2 VSS sg13_lv_nmos w=1u l=0.3u
XNA3 A2 RUN VSS VSS sg13_lv_nmos w=1u l=0.3u
XPA1 PHASEA S0 VSW VSW sg13_lv_pmos w=3u l=0.2u
XPA2 PHASEA S2 VSW VSW sg13_lv_pmos w=3u l=0.2u
XPA3 PHASEA RUN VSW VSW sg13_lv_pmos w=3u l=0.2u
XNB1 PHASEB S1 B1 VSS sg13_lv_nmos w=1u l=0.3u
XNB2 B1 S3 B2 VSS sg13_lv_nmos w=1u l=0.3u
XNB3 B2 RUN VSS VSS sg13_lv_nmos w=1u l=0.3u
XPB1 PHASEB S1 VSW VSW sg13_lv_pmos w=3u l=0.2u
XPB2 PHASEB S3 VSW VSW sg13_lv_pmos w=3u l=0.2u
XPB3 PHASEB RUN VSW VSW sg13_lv_pmos w=3u l=0.2u

* first stage plate drivers, taper factor 3
* the last p-device carries the whole first stage transfer current, at
* ss, 0 C and 0.5 V the plate still sags about 0.1 V at the start of a phase
XNTA1 TA1 PHASEA VSS VSS sg13_lv_nmos w=1.8u l=0.3u
XPTA1 TA1 PHASEA VSW VSW sg13_lv_pmos w=10.8u l=0.2u ng=3
XNTA2 TA2 TA1 VSS VSS sg13_lv_nmos w=5.4u l=0.3u
XPTA2 TA2 TA1 VSW VSW sg13_lv_pmos w=32u l=0.2u ng=8
XNTA3 PLATE1A TA2 VSS VSS sg13_lv_nmos w=16u l=0.3u ng=4
XPTA3 PLATE1A TA2 VSW VSW sg13_lv_pmos w=96u l=0.2u ng=24
XNTB1 TB1 PHASEB VSS VSS sg13_lv_nmos w=1.8u l=0.3u
XPTB1 TB1 PHASEB VSW VSW sg13_lv_pmos w=10.8u l=0.2u ng=3
XNTB2 TB2 TB1 VSS VSS sg13_lv_nmos w=5.4u l=0.3u
XPTB2 TB2 TB1 VSW VSW sg13_lv_pmos w=32u l=0.2u ng=8
XNTB3 PLATE1B TB2 VSS VSS sg13_lv_nmos w=16u l=0.3u ng=4
XPTB3 PLATE1B TB2 VSW VSW sg13_lv_pmos w=96u l=0.2u ng=24
XNLA PLATE1A VSWLOW VSS VSS sg13_lv_nmos w=1u l=0.3u
XNLB PLATE1B VSWLOW VSS VSS sg13_lv_nmos w=1u l=0.3u
* booster tops low while VSW is off. at VIN they held the charge switches on,
* and in power-down VIN charged an empty output through the second stage
XNKA BOOSTA VSWLOW VSS VSS sg13_lv_nmos w=0.5u l=0.3u
XNKB BOOSTB VSWLOW VSS VSS sg13_lv_nmos w=0.5u l=0.3u

* gate booster, a small doubler on the first stage plates
* its tops swing from VIN to twice VIN and drive the charge switches of both stages
XCBA BOOSTA PLATE1A cap_cmim w=22u l=22u
XCBB BOOSTB PLATE1B cap_cmim w=22u l=22u
CPBA PLATE1A VSS 6.3f
CPBB PLATE1B VSS 6.3f
XNBA BOOSTA BOOSTB BSA VSS sg13_lv_nmos w=6u l=0.5u
XNBB BOOSTB BOOSTA BSB VSS sg13_lv_nmos w=6u l=0.5u
* the n-devices alone leave the tops a threshold short of VIN at ss,
* the p-devices finish the charge in the opposite phase
XPBA BOOSTA GATE1B BSA WELLBA sg13_lv_pmos w=4u l=0.2u
XPBB BOOSTB GATE1A BSB WELLBB sg13_lv_pmos w=4u l=0.2u
* booster supplies, cut while VSW is off. there the p-device gates rest a
* threshold under VIN, and the n-devices leak 0.1 uA each at fast
XPKA BSA VSWLOW VIN VIN sg13_lv_pmos w=8u l=0.2u ng=2
XPKB BSB VSWLOW VIN VIN sg13_lv_pmos w=8u l=0.2u ng=2
* well selection, higher of VIN and the top. the tops rest low while VSW
* is off, so VIN alone lifts the wells at power-up
XWBA1 WELLBA VIN BOOSTA WELLBA sg13_lv_pmos w=1u l=0.2u
XWBA2 WELLBA BOOSTA VIN WELLBA sg13_lv_pmos w=2u l=0.2u
XWBB1 WELLBB VIN BOOSTB WELLBB sg13_lv_pmos w=1u l=0.2u
XWBB2 WELLBB BOOSTB VIN WELLBB sg13_lv_pmos w=2u l=0.2u

* transfer gate supplies, twice VIN whenever their phase is idle
* driven from the first taper stages, which have no dead time between them
XCGA SUPPLYA TA2 cap_cmim w=14u l=14u
XCHA PARTNERA TA1 cap_cmim w=8u l=8u
CPGA TA2 VSS 2.5f
CPHA TA1 VSS 0.8f
XNSA SUPPLYA PARTNERA VIN VSS sg13_lv_nmos w=1u l=0.5u
XNPA PARTNERA SUPPLYA VIN VSS sg13_lv_nmos w=1u l=0.5u
XCGB SUPPLYB TB2 cap_cmim w=14u l=14u
XCHB PARTNERB TB1 cap_cmim w=8u l=8u
CPGB TB2 VSS 2.5f
CPHB TB1 VSS 0.8f
XNSB SUPPLYB PARTNERB VIN VSS sg13_lv_nmos w=1u l=0.5u
XNPB PARTNERB SUPPLYB VIN VSS sg13_lv_nmos w=1u l=0.5u

* transfer gates, 0 V while their plate is high
* on only after the plate has risen, the stack waits for the plate itself.
* off from the first taper stage, two stages before the plate falls, to avoid
* MID flowing back into a falling top
XNGA GATE1A PLATE1A NGA VSS sg13_lv_nmos w=4u l=0.3u
XNHA NGA TA1 VSS VSS sg13_lv_nmos w=4u l=0.3u
XPGA GATE1A TA1 SUPPLYA WELLGA sg13_lv_pmos w=2u l=0.2u
XNGB GATE1B PLATE1B NGB VSS sg13_lv_nmos w=4u l=0.3u
XNHB NGB TB1 VSS VSS sg13_lv_nmos w=4u l=0.3u
XPGB GATE1B TB1 SUPPLYB WELLGB sg13_lv_pmos w=2u l=0.2u
* well selection, the supply drops at the start of the phase before the gate follows
XWGA1 WELLGA GATE1A SUPPLYA WELLGA sg13_lv_pmos w=0.5u l=0.2u
XWGA2 WELLGA SUPPLYA GATE1A WELLGA sg13_lv_pmos w=0.5u l=0.2u
XWGB1 WELLGB GATE1B SUPPLYB WELLGB sg13_lv_pmos w=0.5u l=0.2u
XWGB2 WELLGB SUPPLYB GATE1B WELLGB sg13_lv_pmos w=0.5u l=0.2u

* first stage, VIN to MID
* flying capacitors 4.1 pF, bottom plate parasitic 35 fF
XC1A TOP1A PLATE1A cap_cmim w=52u l=52u
XC1B TOP1B PLATE1B cap_cmim w=52u l=52u
CP1A PLATE1A VSS 35f
CP1B PLATE1B VSS 35f
* charge switches, l=0.5u has the lowest threshold at ss, 0 C
XN1A TOP1A BOOSTB VIN VSS sg13_lv_nmos w=12u l=0.5u ng=3
XN1B TOP1B BOOSTA VIN VSS sg13_lv_nmos w=12u l=0.5u ng=3
* transfer switches, each in its own well
XP1A TOP1A GATE1A MID WELL1A sg13_lv_pmos w=8u l=0.2u ng=2
XP1B TOP1B GATE1B MID WELL1B sg13_lv_pmos w=8u l=0.2u ng=2
* well selection, the top through the transfer, MID otherwise
XW1A WELL1A GATE1A TOP1A WELL1A sg13_lv_pmos w=1u l=0.2u
XW1B WELL1B GATE1B TOP1B WELL1B sg13_lv_pmos w=1u l=0.2u
XW1C WELL1A TOP1A MID WELL1A sg13_lv_pmos w=4u l=0.2u
XW1D WELL1B TOP1B MID WELL1B sg13_lv_pmos w=4u l=0.2u
* the wells lag the rising tops, so a small mim couples each well to its top
XCW1A TOP1A WELL1A cap_cmim w=3u l=3u
XCW1B TOP1B WELL1B cap_cmim w=3u l=3u
CPW1A WELL1A VSS 0.1f
CPW1B WELL1B VSS 0.1f
XCMID MID VSS cap_cmim w=10u l=10u

* second stage plate drivers, supplied from MID
* pulled up by the transfer gate of the same side, so each plate rises while
* its first stage partner feeds MID, and pulled down by the opposite plate
XND2A PLATE2A PLATE1B VSS VSS sg13_lv_nmos w=8u l=0.3u ng=2
XPD2A PLATE2A GATE1A MID MID sg13_lv_pmos w=16u l=0.2u ng=4
XND2B PLATE2B PLATE1A VSS VSS sg13_lv_nmos w=8u l=0.3u ng=2
XPD2B PLATE2B GATE1B MID MID sg13_lv_pmos w=16u l=0.2u ng=4
XNLC PLATE2A VSWLOW VSS VSS sg13_lv_nmos w=1u l=0.3u
XNLD PLATE2B VSWLOW VSS VSS sg13_lv_nmos w=1u l=0.3u

* second stage, VIN to VOUT
* its plates swing to MID, so the tops reach three times VIN and every gate
* here stays within twice VIN of its source, drain and bulk
XC2A TOP2A PLATE2A cap_cmim w=52u l=52u
XC2B TOP2B PLATE2B cap_cmim w=52u l=52u
CP2A PLATE2A VSS 35f
CP2B PLATE2B VSS 35f
* charge switches from VIN, gates on the booster
XN2A TOP2A BOOSTB VIN VSS sg13_lv_nmos w=12u l=0.5u ng=3
XN2B TOP2B BOOSTA VIN VSS sg13_lv_nmos w=12u l=0.5u ng=3
* transfer switches, cross-coupled, each in its own well
XP2A TOP2A TOP2B VOUT WELL2A sg13_lv_pmos w=8u l=0.2u ng=2
XP2B TOP2B TOP2A VOUT WELL2B sg13_lv_pmos w=8u l=0.2u ng=2
* well selection, higher of top plate and VOUT
XW2A WELL2A TOP2B TOP2A WELL2A sg13_lv_pmos w=1u l=0.2u
XW2B WELL2B TOP2A TOP2B WELL2B sg13_lv_pmos w=1u l=0.2u
XW2C WELL2A TOP2A VOUT WELL2A sg13_lv_pmos w=8u l=0.2u
XW2D WELL2B TOP2B VOUT WELL2B sg13_lv_pmos w=8u l=0.2u
XCW2A TOP2A WELL2A cap_cmim w=2u l=2u
XCW2B TOP2B WELL2B cap_cmim w=2u l=2u
CPW2A WELL2A VSS 0.05f
CPW2B WELL2B VSS 0.05f
* start-up clamps, they hold the tops within about 1 V of an empty output
XD2A VOUT VOUT TOP2A WELL2A sg13_lv_pmos w=2u l=0.2u
XD2B VOUT VOUT TOP2B WELL2B sg13_lv_pmos w=2u l=0.2u
.ends starter
