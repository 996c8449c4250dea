hoswake handover between the doubler and the starter, input ramped through the monitor's trips
.include ip/core.spice
.include ip/hoswake.spice

* input from 0.68 V down to 0.50 V and back, each way in 12 us (15 mV/us);
* the sweep outside CI steps it with a short ramp
.param ramp=12u
.csparam tend={16u + 2 * ramp}
vsupply vin_src 0 pwl(0 0.68 4u 0.68 {4u + ramp} 0.50 {12u + ramp} 0.50 {12u + 2 * ramp} 0.68
+ {16u + 2 * ramp} 0.68)
rsupply vin_src vin 10
vctlsrc vctl 0 {vctl}
venable en_src 0 pwl(0 0 10n 0 11n {vctl})
renable en_src en 1k
vrefsrc vref_src 0 0.3
rref vref_src vref 50k

xdut vin vout 0 vctl en vref trip hoswake
iload vout 0 {iload}
ctrip trip 0 20f

.ic v(vout)=1.0

.control
set num_threads=1
save vout vin xdut.lowin
tran 0.2n $&tend 0 2n

* the first 3 us are the detector's start from the charged output
meas tran handover_min_v min v(vout) from=3u to=$&tend
meas tran handover_max_v max v(vout) from=3u to=$&tend
meas tran to_starter when v(xdut.lowin)=0.3 rise=1 td=3u
meas tran to_doubler when v(xdut.lowin)=0.3 fall=1 td=$&to_starter
meas tran vin_to_starter_v find v(vin) at=$&to_starter
meas tran vin_to_doubler_v find v(vin) at=$&to_doubler
print handover_min_v handover_max_v vin_to_starter_v vin_to_doubler_v
.endc
.end
