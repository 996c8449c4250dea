hoswake mode changes: EN dropped within a burst, then VIN ramped with EN high
.include ip/core.spice
.include ip/hoswake.spice

* ramp=0: power-down case, ramp=1: input ramp
.param ramp=0 fall=1

* sources through their real impedances
vsupply vin_src 0 pwl(0 {vdd*(1-ramp)} 10u {vdd})
rsupply vin_src vin 10
vctlsrc vctl 0 {vctl}
venable en_src 0 pwl(0 {vctl*ramp} 10n {vctl*ramp} 11n {vctl} {fall} {vctl} {fall+1n} 0
+ {fall+5u} 0 {fall+5u+1n} {vctl})
renable en_src en 1k
vrefsrc vref_src 0 0.3
rref vref_src vref 50k

xdut vin vout 0 vctl en vref trip hoswake
* load current fades below 0.1 v, as a domain's would, so that an empty
* output is not pulled below ground while vin ramps
bload vout 0 i={iload}*min(1, max(v(vout), 0)/0.1)

.ic v(vout)={1-ramp}

.control
set num_threads=1
save vout xdut.stop xdut.ph1 xdut.ph2

* find the first burst after the start
tran 0.2n 3u 0 0.5n
meas tran burst_start when v(xdut.stop)=0.5 fall=1 td=1.5u
meas tran burst_end when v(xdut.stop)=0.5 rise=1 td=$&burst_start
let burst_ns = 1e9 * (burst_end - burst_start)
print burst_ns
let fall = (burst_start + burst_end) / 2
let rise = fall + 5u
let settled = fall + 100n
let stop = rise + 6u
set fall = $&fall
set rise = $&rise
set settled = $&settled
set stop = $&stop

* EN falls halfway through that burst
alterparam fall = $fall
reset
tran 0.2n $stop 0 0.5n
meas tran stop_at_fall_v find v(xdut.stop) at=$fall
meas tran vout_at_rise_v find v(vout) at=$rise
meas tran ph1_max max v(xdut.ph1) from=$settled to=$rise
meas tran ph2_max max v(xdut.ph2) from=$settled to=$rise
let plates_off_v = ph1_max
if ph2_max gt ph1_max
  let plates_off_v = ph2_max
end
print stop_at_fall_v vout_at_rise_v plates_off_v

* re-wake: 1 us running mean within 3% of a regulated final value
linearize v(vout)
let samples = length(time)
let step = time[1] - time[0]
let window = floor(1u / step + 0.5)
let area = integ(v(vout))
let running = (area[window, samples - 1] - area[0, samples - 1 - window]) / (window * step)
let moment = time[window, samples - 1]
let final = running[samples - 1 - window]
let near = abs(running - final) le 0.03 * final
let awake = moment ge $rise
let last_unsettled = vecmax(moment * (1 - near) * awake)
let rewake_final_v = final
let rewake_us = 99
if near[samples - 1 - window] gt 0.5 and abs(final - 1) lt 0.05
  let rewake_us = 1e6 * (last_unsettled + step - $rise)
end
print rewake_us rewake_final_v

* VIN ramps from 0 V in 10 us with EN high
alterparam ramp = 1
alterparam fall = 1
reset

* pause once the output nears its level, then average the microsecond that
* ends 1.5 us later, and never before 11 us
* 2 ns step limit, as the cold-start decks
stop when v(vout) > 0.97
tran 0.2n 20u 0 2n
let ramp_end = 20u
if time[length(time) - 1] lt 20u
  let ramp_end = time[length(time) - 1] + 1.5u
  if ramp_end lt 11u
    let ramp_end = 11u
  end
  delete all
  stop when time > $&ramp_end
  resume
end
let ramp_from = ramp_end - 1u
meas tran ramp_low_v min v(vout) from=10u to=$&ramp_end
meas tran ramp_vout_v avg v(vout) from=$&ramp_from to=$&ramp_end
print ramp_low_v ramp_vout_v
.endc
.end
