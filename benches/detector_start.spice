hoswake output detector, start on a charged output
.include ip/core.spice
.include ip/ls_det.spice

vsupply vin_src 0 {vdd}
rsupply vin_src vin 10
vph ph_src 0 0
rph1 ph_src ph1 1k
rph2 ph_src ph2 1k

* start on a charged output: EN rises at 1 us after a long power-down, with
* the output held below the lower trip in one copy and above the upper in another
venstart enstart_src 0 pwl(0 0 1u 0 1.001u {vctl})
venstartb enstartb_src 0 pwl(0 {vctl} 1u {vctl} 1.001u 0)
vctlstart vctl_start 0 {vctl}

vlowsrc low_src 0 0.9
rlowsrc low_src vout_low 10
rlowen enstart_src en_low 1k
rlowenb enstartb_src enb_low 1k
vreflow vref_low_src 0 0.3
rreflow vref_low_src vref_low 50k
xlow vin vout_low 0 ph1 ph2 vref_low en_low enb_low det_low stop_low core
xshiftlow vctl_start 0 det_low trip_low ls_det
cdetlow det_low 0 5f
cstoplow stop_low 0 5f

vhighsrc high_src 0 1.05
rhighsrc high_src vout_high 10
rhighen enstart_src en_high 1k
rhighenb enstartb_src enb_high 1k
vrefhigh vref_high_src 0 0.3
rrefhigh vref_high_src vref_high 50k
xhigh vin vout_high 0 ph1 ph2 vref_high en_high enb_high det_high stop_high core
xshifthigh vctl_start 0 det_high trip_high ls_det
cdethigh det_high 0 5f
cstophigh stop_high 0 5f

.control
set num_threads=1
save vout_low det_low stop_low vout_high det_high stop_high
tran 0.5n 6u 0 2n

* start: time high below the lower trip, and the first rise above the upper
let det_low_high = v(det_low) gt 0.5 * v(vout_low)
meas tran det_false_high_s integ det_low_high from=1u to=6u
let det_false_high_ns = 1e9 * det_false_high_s
let det_start_ns = 99999
let t_start_high = 0
meas tran t_start_high when v(det_high)=0.525 rise=1 from=1u to=6u
if t_start_high > 1u
  let det_start_ns = 1e9 * (t_start_high - 1.0005u)
end

* ring stop: held through the start below the trip, never low above it
let stop_low_low = v(stop_low) lt 0.5 * v(vout_low)
let stop_high_low = v(stop_high) lt 0.5 * v(vout_high)
meas tran stop_start_s when stop_low_low=0.5 rise=1 from=1u to=6u
meas tran stop_false_low_s integ stop_high_low from=1.01u to=6u
let stop_hold_ns = 1e9 * (stop_start_s - 1.0005u)
let stop_false_low_ns = 1e9 * stop_false_low_s

print det_false_high_ns det_start_ns stop_hold_ns stop_false_low_ns
.endc
.end
