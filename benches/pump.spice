doubler output current at held output levels, and its start from 0 v
.include ip/core.spice

* supplies through their real impedances
vsupply vin_src 0 {vdd}
rsupply vin_src vin_r 10
vsense vin_r vin 0
vctlsrc vctl 0 {vctl}
venable en_src 0 pwl(0 0 10n 0 11n {vctl})
renable en_src en 1k
vstop stop_src 0 0
rstop stop_src stop 1k

* clock chain of the macro, running free
xgate vin vctl 0 en vsw enb powergate
xring vsw 0 en stop ck run tap ring_osc
xphase vsw 0 ck run p1 p2 tap nonoverlap
xbuf1 vsw 0 enb p1 ph1 taper
xbuf2 vsw 0 enb p2 ph2 taper
xpump vin vout 0 ph1 ph2 doubler

* output: free on the output capacitor first, then held
xcap vout 0 outcap
vhold hold 0 0.5
rhold hold vout 1e12

* threshold replicas at 100 na per square, bodies as in the switches
vreplica rail 0 1.5
ireplica_n rail nrep {2.4u}
xrep_n nrep nrep vin 0 sg13_lv_nmos w=2u l=0.5u m=6
ireplica_p prep 0 {4.8u}
xrep_p prep prep rail rail sg13_lv_pmos w=4u l=0.5u m=6

.ic v(vout)=0

.control
set num_threads=1
save vin vout ph1 ph2 xpump.top1 xpump.top2 xpump.well1 xpump.well2 nrep prep vhold#branch

* figures kept across runs in the constant plot
setplot const
let currents = vector(4)
let forward = 0
let stress = 0
let drive = 9

* pass 0 starts from an empty output, passes 1 to 3 hold it
let pass = 0
while pass lt 4
  if pass eq 1
    alter rhold 10
    alter vhold dc = 0.5
  end
  if pass eq 2
    alter vhold dc = 0.8
  end
  if pass eq 3
    alter vhold dc = 0.99
  end
  tran 0.1n 2u 0 0.2n

  let top1 = v(xpump.top1)
  let top2 = v(xpump.top2)
  let well1 = v(xpump.well1)
  let well2 = v(xpump.well2)
  let bias = max(vecmax(top1 - well1), vecmax(top2 - well2))
  let bias = max(bias, max(vecmax(v(vout) - well1), vecmax(v(vout) - well2)))
  let bias = max(bias, max(vecmax(-top1), vecmax(-top2)))
  let const.forward = max(const.forward, bias)

  let across = max(vecmax(abs(top1 - top2)), max(vecmax(top1), vecmax(top2)))
  let across = max(across, max(vecmax(abs(top1 - v(vout))), vecmax(abs(top2 - v(vout)))))
  let const.stress = max(const.stress, across)

  if pass gt 0
    meas tran held avg vhold#branch from=1u to=2u
    let const.currents[pass] = 1e6 * held
  end

  if pass eq 3
    let last = length(time) - 1
    let vtn = v(nrep)[last] - v(vin)[last]
    let vtp = 1.5 - v(prep)[last]
    let window = time ge 1u
    let gate_n1 = vecmax((top2 - v(vin)) * window) - vtn
    let gate_n2 = vecmax((top1 - v(vin)) * window) - vtn
    let gate_p1 = vecmax((top1 - top2) * window) - vtp
    let gate_p2 = vecmax((top2 - top1) * window) - vtp
    let least = min(min(gate_n1, gate_n2), min(gate_p1, gate_p2))
    let const.drive = least
  end
  let pass = pass + 1
end

let iout_050_ua = currents[1]
let iout_080_ua = currents[2]
let iout_099_ua = currents[3]
let overdrive_v = drive
let fwd_bias_v = forward
let vstress_v = stress
print iout_050_ua iout_080_ua iout_099_ua overdrive_v fwd_bias_v vstress_v
.endc
.end
