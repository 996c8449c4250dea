hoswake regulation from a charged output
.include ip/core.spice
.include ip/hoswake.spice

* sources through their real impedances
vsupply vin_src 0 {vdd}
rsupply vin_src vin_r 10
vsense vin_r vin 0
vctlsrc vctl_src 0 {vctl}
vctlsense vctl_src vctl 0
venable en_src 0 pwl(0 0 10n 0 11n {vctl})
renable en_src en 1k
vrefsrc vref_src 0 0.3
rref vref_src vref 50k

xdut vin vout 0 vctl en vref trip hoswake

* load and its sense
vloadsense vout ld 0
iload ld 0 {iload}
ctrip trip 0 20f

.ic v(vout)=1.0

.control
set num_threads=1
save vout vin xdut.stop vsense#branch vctlsense#branch vloadsense#branch
tran 0.2n 13u 0 0.5n

meas tran vout_mean_v avg v(vout) from=3u to=13u
meas tran vout_max max v(vout) from=3u to=13u
meas tran vout_min min v(vout) from=3u to=13u
meas tran iin_avg avg i(vsense) from=3u to=13u
meas tran ictl_avg avg i(vctlsense) from=3u to=13u
let ripple_mv = 1000 * (vout_max - vout_min)
let iin_ua = 1e6 * iin_avg
let ictl_ua = 1e6 * ictl_avg

print vout_mean_v ripple_mv iin_ua ictl_ua

* bursts: rising edges of STOP in the window, counted on a uniform grid
linearize v(xdut.stop)
let stop_level = v(xdut.stop) gt 0.5
let samples = length(stop_level)
let first = floor(3u / (time[1] - time[0]))
let now = stop_level[first + 1, samples - 1]
let before = stop_level[first, samples - 2]
let bursts = mean(now gt before) * length(now)
print bursts

setplot tran1
set wr_singlescale
set wr_vecnames
let vout = v(vout)
let iload = i(vloadsense)
let vin = v(vin)
let iin = i(vsense)
wrdata efficiency.txt vout iload vin iin
.endc
.end
