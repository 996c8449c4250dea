hoswake droop on a load step
.include ip/core.spice
.include ip/hoswake.spice

* sources through their real impedances
vsupply vin_src 0 {vdd}
rsupply vin_src vin_r 10
vsense vin_r vin 0
vctlsrc vctl 0 {vctl}
venable en_src 0 pwl(0 0 10n 0 11n {vctl})
renable en_src en 1k
vrefsrc vref_src 0 0.3
rref vref_src vref 50k

xdut vin vout 0 vctl en vref trip hoswake

* load step 0 to 5 uA in 100 ns
iload vout 0 pwl(0 0 5u 0 5.1u 5u)

.ic v(vout)=1.0

.control
set num_threads=1
save vout
tran 0.2n 9u 0 0.5n
meas tran before avg v(vout) from=2u to=5u
meas tran lowest min v(vout) from=5u to=9u
let droop_mv = 1000 * (before - lowest)
print droop_mv
.endc
.end
