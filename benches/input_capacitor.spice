hoswake input droop behind a harvester impedance
.include ip/core.spice
.include ip/hoswake.spice

.param rsource=10k cinput=1n imean=0 calibrate=1
.param rharvester={rsource}
.param rseries={calibrate * 10 + (1 - calibrate) * rharvester}

* harvester and input capacitor
* the open-circuit voltage is vdd plus imean times rsource, so that VIN rests
* at vdd and not up to 0.25 V below it. imean is measured first, behind 10 Ohm
vharvester vin_src 0 {vdd + imean * rseries}
rharvester vin_src vin_r {rseries}
vsense vin_r vin_cap 0
* a plain capacitor stands in for the integrator's capacitor outside the macro
cinput vin_cap 0 {cinput}
vpin vin_cap vin 0

vctlsrc vctl 0 {vctl}
venable en_src 0 pwl(0 0 10n 0 11n {vctl})
renable en_src en 1k
vrefsrc vref_src 0 0.3
rref vref_src vref 50k

xdut vin vout 0 vctl en vref trip hoswake

iload vout 0 {iload}
ctrip trip 0 20f

.ic v(vout)=1.0 v(vin)={vdd}

.control
set num_threads=1
save vout vin xdut.stop vsense#branch vpin#branch

* mean input current behind 10 Ohm
tran 0.2n 15u 0 0.5n
meas tran imean_a avg i(vsense) from=5u to=15u
let imean_ua = 1e6 * imean_a
print imean_ua

alterparam imean = $&imean_a
alterparam calibrate = 0
reset
tran 0.2n 15u 0 0.5n
set mainplot = $curplot

* last 10 us on a uniform grid
linearize v(xdut.stop) v(vin) v(vout) i(vsense) i(vpin)
let points = length(time)
let first = floor(points / 3)
let high = v(xdut.stop)[first, points - 1] gt 0.5
let vin = v(vin)[first + 1, points - 1]
let isource = i(vsense)[first + 1, points - 1]
let ipin = i(vpin)[first + 1, points - 1]
let samples = length(vin)
let step = time[1] - time[0]

let vout_mean_v = mean(v(vout)[first + 1, points - 1])
let iin_ua = 1e6 * mean(isource)
let isource_peak_ma = 1e3 * vecmax(isource)
let ipin_peak_ma = 1e3 * vecmax(ipin)
print vout_mean_v iin_ua isource_peak_ma ipin_peak_ma

* number the bursts by the fall of STOP that starts each
* a burst runs until the next fall, and one that is cut by the window's
* start (label 0) or end (STOP still low) is dropped
let falls = high[0, samples - 1] gt high[1, samples]
let label = floor(avg(falls) * (vector(samples) + 1) + 0.5)
let count = vecmax(label)
let bursts = 0
if count gt 0
  let bursts = count - 1 + high[samples]
end
print bursts

* droop from the level at the fall to the lowest point of each burst
if bursts gt 0
  let rest = vector(bursts)
  let droop = vector(bursts)
  let charge = vector(bursts)
  let k = 0
  while k lt bursts
    let inside = abs(label - k - 1) lt 0.5
    let rest[k] = samples * mean(vin * falls * inside)
    let droop[k] = rest[k] - vecmin(vin + 10 * (1 - inside))
    let charge[k] = step * samples * mean(ipin * inside)
    let k = k + 1
  end
  let vin_droop_mv = 1000 * vecmax(droop)
  let vin_rest_min_v = vecmin(rest)
  let vin_rest_max_v = vecmax(rest)
  let burst_charge_pc = 1e12 * vecmax(charge)
  print vin_droop_mv vin_rest_min_v vin_rest_max_v burst_charge_pc
end

setplot $mainplot
set wr_singlescale
set wr_vecnames
let vin = v(vin)
let vout = v(vout)
let stop = v(xdut.stop)
let isource = i(vsense)
let ipin = i(vpin)
wrdata input_capacitor.txt vin vout stop isource ipin
.endc
.end
