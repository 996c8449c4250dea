hoswake output detector thresholds, delay and current
.include ip/core.spice
.include ip/ls_det.spice

* rails and controls through their real impedances
vsupply vin_src 0 {vdd}
rsupply vin_src vin 10
vph ph_src 0 0
rph1 ph_src ph1 1k
rph2 ph_src ph2 1k
vrefsrc vref_src 0 0.3
rref vref_src vref 50k
venable en_src 0 pwl(0 0 1n {vctl} 29u {vctl} 29.001u 0)
renable en_src en 1k
venableb enb_src 0 pwl(0 {vctl} 1n 0 29u 0 29.001u {vctl})
renableb enb_src enb 1k
vctlsrc vctl_src 0 {vctl}
vctlsense vctl_src vctl 0

* output forced, slow through the trip at 10 uV/ns, then 1.5 mV/ns, then holds for the currents
voutsrc vout_src 0 pwl(
+ 0 0 8u 0.97 14u 1.03 14.5u 1.2 15u 1.2 16u 1.03 22u 0.97 22.5u 0.9
+ 23u 0.95 24u 0.95 24.0733u 1.06 25u 1.06 25.08u 0.94 26u 0.94
+ 26.2u 0.99 27.5u 0.99 27.7u 1.01 30u 1.01 30.2u 0.99 31u 0.99)
routsrc vout_src vout_r 10
voutsense vout_r vout 0

xdut vin vout 0 ph1 ph2 vref en enb det stop core
xshift vctl 0 det trip ls_det
cdet det 0 5f
cstop stop 0 5f

.control
set num_threads=1
save vout det trip en xdut.xdet.low voutsense#branch vctlsense#branch
tran 0.5n 31u 0 2n

let detmid = v(det) - 0.5 * v(vout)
meas tran vctl_level avg v(en) from=1u to=2u
let vctl_level = 0.5 * vctl_level

* thresholds on the slow ramps
let first_stop_v = 99
let trip_up_v = 99
let trip_down_v = 99
let t_first = 1
meas tran t_first when detmid=0 rise=1 from=0.3u to=14.5u
if t_first < 14.5u
  meas tran first_stop_v find v(vout) at=t_first
end
meas tran trip_up_v find v(vout) when detmid=0 rise=1 from=8u to=14.5u

* lockout: the output where the EN-rail inverter lets the detector go
let lockout_v = 99
let t_lockout = 0
meas tran t_lockout when v(xdut.xdet.low)=vctl_level fall=1 from=0.3u to=8u
if t_lockout > 0.3u
  meas tran lockout_v find v(vout) at=t_lockout
end
meas tran trip_down_v find v(vout) when detmid=0 fall=1 from=16u to=22.5u
let level_mv = 1000 * (trip_up_v - 1.0)
let hysteresis_mv = 1000 * (trip_up_v - trip_down_v)

* delay on the 1.5 mV/ns ramp
let delay_ns = 99
let t_vout = 0
let t_det = 0
meas tran t_vout when v(vout)=trip_up_v rise=1 from=24u to=24.2u
meas tran t_det when detmid=0 rise=1 from=23.5u to=25u
if t_vout > 0 and t_det > 0
  let delay_ns = 1e9 * (t_det - t_vout)
end
let delay_down_ns = 99
let t_vout_down = 0
let t_det_down = 0
meas tran t_vout_down when v(vout)=trip_down_v fall=1 from=25u to=25.2u
meas tran t_det_down when detmid=0 fall=1 from=24.5u to=26u
if t_vout_down > 0 and t_det_down > 0
  let delay_down_ns = 1e9 * (t_det_down - t_vout_down)
end

* currents, both comparator states, then with EN low
* the EN-low holds take out the doubler leakage, which flows from VOUT to VIN through the transfer switches
meas tran iout_low avg voutsense#branch from=27u to=27.5u
meas tran iout_high avg voutsense#branch from=28.5u to=29u
meas tran iout_off_high avg voutsense#branch from=29.5u to=30u
meas tran iout_off_low avg voutsense#branch from=30.5u to=31u
meas tran ictl_low avg vctlsense#branch from=27u to=27.5u
meas tran ictl_high avg vctlsense#branch from=28.5u to=29u
meas tran det_low_state max v(det) from=27u to=27.5u
meas tran det_high_state min v(det) from=28.5u to=29u
let iout_total_ua = 1e6 * max(iout_low, iout_high)
let iout_ua = 1e6 * max(iout_low - iout_off_low, iout_high - iout_off_high)
let iout_off_ua = 1e6 * iout_off_high
let ls_ictl_na = 1e9 * max(ictl_low, ictl_high)

* ls_det output while DET is low on the first ramp
let detstart = v(det) - 0.2 * v(vout)
let t_start = 14.5u
let trip_low_max_v = 99
meas tran t_start when detstart=0 rise=1 from=0.3u to=14.5u
meas tran trip_low_max_v max v(trip) from=0 to=t_start

print first_stop_v lockout_v trip_up_v trip_down_v level_mv hysteresis_mv delay_ns delay_down_ns
print iout_ua iout_total_ua iout_off_ua ls_ictl_na trip_low_max_v det_low_state det_high_state
.endc
.end
