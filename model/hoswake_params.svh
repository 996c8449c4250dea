// typical corner, written by benches/model.py at tt with the core extracted
`define HOSWAKE_PARAMS \
    .F_OSC_LO(41344120), .F_OSC_HI(78554890), \
    .ISAT_LO(3.319879e-05), .ISAT_HI(0.0001252098), \
    .VOC_LO(1.124368), .VOC_HI(1.545429), \
    .ROUT_LO(5810.35986541), .ROUT_HI(4803.34469679), \
    .IQ_LO(1.227441e-06), .IQ_HI(1.227441e-06), \
    .V_TRIP_LO(1.001152), .V_TRIP_HI(1.001152), \
    .V_HYST_LO(0.0121604), .V_HYST_HI(0.0121604), \
    .DELAY_RISE_LO(4.43e-08), .DELAY_RISE_HI(4.43e-08), \
    .DELAY_FALL_LO(1.0388e-07), .DELAY_FALL_HI(1.0388e-07), \
    .T_START_LO(8.08499e-07), .T_START_HI(8.08499e-07), \
    .V_LOCKOUT(0.65), \
    .C_OUT(1.000475e-10)
