hoswake input monitor, trips, start hold and idle current
* run with vdd=0.75, the idle current point. The other tests set VIN themselves.

* input through the power gate
* VIN rises from 0 V in 2 ns to va, holds until t1, ramps to vb at t2 and back to va at t3
.param va={vdd} vb={vdd} t1=1 t2=2 t3=3 toff=1
vsupply vin_src 0 pwl(0 0 2n {va} {t1} {va} {t2} {vb} {t3} {va})
rsupply vin_src vin 10
vcontrol vctl 0 pwl(0 0 2n {vctl})
venable en_src 0 pwl(0 0 1u 0 1.001u {vctl} {toff} {vctl} {toff + 1n} 0)
renable en_src en 1k
xgate vin vctl 0 en vsw enb powergate

* reference pin
vreference vref_src 0 pwl(0 0 2n 0.3)
rreference vref_src vref 50k

* monitor, its supply current sensed at the VSW pin
vsense vsw vsw_monitor 0
xmonitor vsw_monitor 0 vref lowin vinmon

* LOWIN load, wire and two minimum inverters
clowin lowin 0 5f
xnload1 lowinb lowin 0 0 sg13_lv_nmos w=0.15u l=0.13u
xpload1 lowinb lowin vsw vsw sg13_lv_pmos w=0.3u l=0.13u
xnload2 lowinbb lowinb 0 0 sg13_lv_nmos w=0.15u l=0.13u
xpload2 lowinbb lowinb vsw vsw sg13_lv_pmos w=0.3u l=0.13u

.control
set num_threads=1
save vin vsw lowin vsense#branch

* idle current at vdd, after the hold cap has charged
tran 10n 30u 0 50n
meas tran iin_avg avg i(vsense) from=25u to=30u
let vinmon_iin_ua = 1e6 * iin_avg
print vinmon_iin_ua

* start at 0.9 V and 0.65 V, LOWIN must stay low. at 0.9 V EN falls at
* 9 us, and VSW must be discharged rather than decay through the trip
alterparam va=0.9
alterparam vb=0.9
alterparam toff=9u
reset
tran 10n 12u 0 20n
meas tran start_max max v(lowin)
meas tran vinmon_off_vsw_v find v(vsw) at=12u
let vinmon_start_lowin_v = start_max
print vinmon_start_lowin_v vinmon_off_vsw_v

alterparam toff=1

alterparam va=0.65
alterparam vb=0.65
reset
tran 10n 12u 0 20n
meas tran start_max max v(lowin)
let vinmon_start_lowin_065_v = start_max
print vinmon_start_lowin_065_v

* start at 0.50 V and 0.45 V, LOWIN rises after the hold and stays high
alterparam va=0.5
alterparam vb=0.5
reset
tran 10n 20u 0 20n
* LOWIN that never rises reads as a 99 us hold
let t_rise = 100u
let high_min = 0
meas tran t_rise when v(lowin)=0.25 rise=1
if t_rise lt 19u
  meas tran high_min min v(lowin) from={t_rise + 1u} to=20u
end
let vinmon_hold_us = 1e6 * (t_rise - 1u)
let vinmon_lowin_high_050_v = high_min
print vinmon_hold_us vinmon_lowin_high_050_v

alterparam va=0.45
alterparam vb=0.45
reset
tran 10n 20u 0 20n
let t_rise = 100u
let high_min = 0
meas tran t_rise when v(lowin)=0.225 rise=1
if t_rise lt 19u
  meas tran high_min min v(lowin) from={t_rise + 1u} to=20u
end
let vinmon_hold_045_us = 1e6 * (t_rise - 1u)
let vinmon_lowin_high_045_v = high_min
print vinmon_hold_045_us vinmon_lowin_high_045_v

* trips, VIN 0.52 V to 0.68 V and back at 0.1 mV/us
* at a quarter of this rate the trips move by under 1 mV at slow, the slowest corner,
* so the comparator delay costs about 1.5 mV here.
* keep the 0.1 us step limit. With 0.2 us ngspice stopped on a too small timestep
* at the flip in some corners.
alterparam va=0.52
alterparam vb=0.68
alterparam t1=10u
alterparam t2=1610u
alterparam t3=3210u
reset
tran 0.1u 3210u 0 0.1u
let lowin_mid = v(lowin) - 0.5 * v(vsw)
* a trip that is never crossed reads as 0 V
let vinmon_trip_rise_v = 0
let vinmon_trip_fall_v = 0
meas tran vinmon_trip_rise_v find v(vin) when lowin_mid=0 fall=1 td=12u
meas tran vinmon_trip_fall_v find v(vin) when lowin_mid=0 rise=1 td=1610u
let vinmon_hysteresis_mv = 1e3 * (vinmon_trip_rise_v - vinmon_trip_fall_v)
print vinmon_trip_rise_v vinmon_trip_fall_v vinmon_hysteresis_mv
.endc
.end
