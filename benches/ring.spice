hoswake ring oscillator, running frequency and rest state

* supply, enable and stop through their real impedances
* the supply ramps from 0 V as VSW does behind the power gate. A supply present at
* the operating point lets the solver settle on the balanced state of the ring.
vsupply vsw_src 0 pwl(0 0 2n {vdd})
rsupply vsw_src vsw_r 10
vsense vsw_r vsw 0
csupply vsw 0 5p
venable en_src 0 pwl(0 0 10n 0 11n {vctl})
renable en_src en 1k
vstop stop_src 0 pwl(0 0 1500n 0 1501n 1.0 1700n 1.0 1701n 0)
rstop stop_src stop 1k
* input monitor's call held off
vlowin lowin_src 0 0
rlowin lowin_src lowin 1k

xring vsw 0 en stop lowin ck run tap ring_osc
xphase vsw 0 ck run p1 p2 tap nonoverlap

* macro wiring and taper inputs
cp1 p1 0 5f
cp2 p2 0 5f
ctap tap 0 3f

.control
set num_threads=1
save vsw ck run tap vsense#branch
tran 0.05n 1900n 0 0.2n

let half = 0.5 * v(vsw)[length(v(vsw)) - 1]

* running, ten periods before the stop even for a ring at a third of its speed
meas tran t_first when v(ck)=$&half rise=3
meas tran t_last when v(ck)=$&half rise=13
meas tran t_fall when v(ck)=$&half fall=3
let f_mhz = 10 / (t_last - t_first) / 1e6
let duty_pct = 100 * (t_fall - t_first) * f_mhz * 1e6

* TAP falls after CK rises
meas tran t_ck when v(ck)=$&half rise=4
let window = t_ck - 0.25 / (f_mhz * 1e6)
meas tran t_tap when v(tap)=$&half fall=1 td=$&window
let tap_lag_ns = 1e9 * (t_tap - t_ck)

* supply current, ring and phase gates
meas tran iin_run avg i(vsense) from=300n to=700n
meas tran iin_rest avg i(vsense) from=1600n to=1690n
let i_run_ua = 1e6 * iin_run
let i_rest_na = 1e9 * iin_rest

* rest after the stop, then restart
meas tran ck_rest_v find v(ck) at=1680n
meas tran run_rest_v find v(run) at=1680n
meas tran tap_rest_v find v(tap) at=1680n
meas tran t_restart when v(ck)=$&half rise=1 td=1700n
let restart_ns = 1e9 * (t_restart - 1700n)

print f_mhz duty_pct tap_lag_ns i_run_ua i_rest_na ck_rest_v run_rest_v tap_rest_v restart_ns
.endc
.end
