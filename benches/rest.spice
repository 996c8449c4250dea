doubler leakage at rest below the monitor's trip, output held at its regulated level
.include ip/core.spice

* supplies through their real impedances
vsupply vin_src 0 {vdd}
rsupply vin_src vin_r 10
vsense vin_r vin 0
vctlsrc vctl 0 {vctl}

* twenty cycles at 31 MHz, then the plates as the stopped clock chain leaves
* them, phase 2 high
vplate1 ph1_src 0 pulse(0 {vdd} 10n 1n 1n 14n 32n 20)
rplate1 ph1_src ph1 1k
vplate2 ph2_src 0 pulse({vdd} 0 26n 1n 1n 14n 32n 20)
rplate2 ph2_src ph2 1k

* the detector of the core is held off
vref vref_src 0 0.3
rref vref_src vref 50k
vdetoff detoff_src 0 0
rdetoff detoff_src detoff 1k
rdeton vctl deton 1k
xcore vin vout 0 ph1 ph2 vref detoff deton det detstop core

* output held at its regulated level
vhold hold 0 1.0
rhold hold vout 10

.control
set num_threads=1
save vsense#branch
tran 0.2n 2.5u 0 1n

* current back into the input, which the starter must make up
meas tran iin_rest avg i(vsense) from=2u to=2.5u
let rest_leak_ua = -1e6 * iin_rest
print rest_leak_ua
.endc
.end
