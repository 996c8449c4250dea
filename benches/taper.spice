taper buffers driving the doubler plates
.include ip/core.spice

* supplies through their real impedances
vsupply vin_src 0 {vdd}
rsupply vin_src vin 10
vctlsrc vctl 0 {vctl}
venable en_src 0 {vctl}
renable en_src en 1k

* two phases at 28 mhz with 2 ns dead time, 1 ns edges
vphase1 a1_src 0 pulse(0 {vdd} 2n 1n 1n 14.9n 35.8n)
rphase1 a1_src a1 1k
vphase2 a2_src 0 pulse(0 {vdd} 19.9n 1n 1n 14.9n 35.8n)
rphase2 a2_src a2 1k

xgate vin vctl 0 en vsw enb powergate
xbuf1 vsw 0 enb a1 ph1 taper
xbuf2 vsw 0 enb a2 ph2 taper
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
save vin vsw ph1 ph2
tran 0.05n 1.5u 0 0.1n

meas tran vsw_mean avg v(vsw) from=1u to=1.5u
meas tran vsw_min min v(vsw) from=1u to=1.5u
let low = 0.1 * vsw_mean
let high = 0.9 * vsw_mean
meas tran rise_time trig v(ph1) val=$&low rise=1 td=1.21u targ v(ph1) val=$&high rise=1 td=1.21u
meas tran fall_time trig v(ph1) val=$&high fall=1 td=1.228u targ v(ph1) val=$&low fall=1 td=1.228u
let edge_ns = 1e9 * rise_time
if fall_time gt rise_time
  let edge_ns = 1e9 * fall_time
end
let vsw_droop_mv = 1000 * (vsw_mean - vsw_min)
print edge_ns vsw_droop_mv
.endc
.end
