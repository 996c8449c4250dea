hoswake power-down current
.include ip/core.spice
.include ip/hoswake.spice

* sources through their real impedances
vsupply vin_src 0 {vdd}
rsupply vin_src vin_r 10
vsense vin_r vin 0
vctlsrc vctl_src 0 {vctl}
vctlsense vctl_src vctl 0
venable en_src 0 0
renable en_src en 1k
vrefsrc vref_src 0 0.3
rref vref_src vref 50k

xdut vin vout 0 vctl en vref trip hoswake

.ic v(vout)=0

.control
set num_threads=1
save vout vsense#branch vctlsense#branch xdut.ph1 xdut.ph2
tran 1n 20u 0 20n

* currents from the transient, after the start-up edges
meas tran iin_avg avg i(vsense) from=10u to=20u
meas tran ictl_avg avg i(vctlsense) from=10u to=20u
meas tran vout_v find v(vout) at=20u
meas tran ph1_max max v(xdut.ph1) from=1u to=20u
meas tran ph2_max max v(xdut.ph2) from=1u to=20u
let iin_na = 1e9 * iin_avg
let ictl_na = 1e9 * ictl_avg
let ph_max_v = ph1_max
if ph2_max gt ph1_max
  let ph_max_v = ph2_max
end
print iin_na ictl_na vout_v ph_max_v
.endc
.end
