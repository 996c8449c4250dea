doubler output current at held output levels, and its start from 0 v
.include ip/core.spice

* supplies through their real impedances
vsupply vin_src 0 {vdd}
rsupply vin_src vin_r 10
vsense vin_r vin 0
vctlsrc vctl 0 {vctl}
venable en_src 0 pwl(0 0 10n 0 11n {vctl})
renable en_src en 1k
* the held pass at 0.99 V stops the ring at 1 us and restarts it from rest
.param rest=0
vstop stop_src 0 pwl(0 0 1u 0 1.001u {rest} 1.2u {rest} 1.201u 0)
rstop stop_src stop 1k
* input monitor's call held off
vlowin lowin_src 0 0
rlowin lowin_src lowin 1k

* clock chain of the macro, running free
xgate vin vctl 0 en vsw enb powergate
xring vsw 0 en stop lowin ck run tap ring_osc
xphase vsw 0 ck run p1 p2 tap nonoverlap
xbuf1 vsw 0 enb p1 ph1 taper
xbuf2 vsw 0 enb p2 ph2 taper
* the detector of the core is held off
vref vref_src 0 0.3
rref vref_src vref 50k
vdetoff detoff_src 0 0
rdetoff detoff_src detoff 1k
rdeton vctl deton 1k
xcore vin vout 0 ph1 ph2 vref detoff deton det detstop core

* output: free on the output capacitor first, then held, then open without
* the capacitor for the unloaded level
.param holding=0 vheld=0 unloaded=0
* fromempty=0 leaves out the start from an empty output
.param fromempty=1
.csparam fromempty={fromempty}
xcap vcap 0 outcap
rcap vout vcap {1m + unloaded * 1e12}
vhold hold 0 {vheld}
rhold hold vout {10 + (1 - holding) * 1e12}

* threshold replicas at 100 na per square, bodies as in the switches
vreplica rail 0 1.5
ireplica_n rail nrep {2.4u}
xrep_n nrep nrep vin 0 sg13_lv_nmos w=2u l=0.5u m=6
ireplica_p prep 0 {4.8u}
xrep_p prep prep rail rail sg13_lv_pmos w=4u l=0.5u m=6

.ic v(vout)={vheld}

.control
set num_threads=1
save vin vsw vout ph1 ph2 xcore.xpump.top1 xcore.xpump.top2 xcore.xpump.well1 xcore.xpump.well2 nrep prep vhold#branch

* figures kept across runs in the constant plot
setplot const
let currents = vector(4)
let forward = 0
let stress = 0
let oxide = vector(3) * 0
let drive = 9
let open_level = 0
let soft = 0

* pass 0 starts from an empty output, passes 1 to 3 hold it and pass 4
* leaves it open without its capacitor
let pass = 1 - fromempty
while pass lt 5
  if pass eq 4
    alterparam holding = 0
    alterparam unloaded = 1
    alterparam vheld = 1.0
    alterparam rest = 0
    reset
  end
  if pass gt 0 and pass lt 4
    alterparam holding = 1
    if pass eq 1
      alterparam vheld = 0.5
    end
    if pass eq 2
      alterparam vheld = 0.8
    end
    if pass eq 3
      alterparam vheld = 0.99
      alterparam rest = 1.0
    end
    reset
  end
  let tend = 1u
  if pass eq 3
    let tend = 1.4u
  end
  tran 0.1n $&tend 0 0.2n

  if pass eq 4
    meas tran unloaded_level avg v(vout) from=0.8u to=1u
    let const.open_level = unloaded_level
  end

  * the open pass is a model point, never an operating state, so it stays
  * out of the stress figures
  if pass lt 4
    * the start counts while the output is below its regulated level, a hold
    * from its enable, since re-enabling a charged output is a start too
    if pass eq 0
      let window = v(vout) le 1.0
    else
      let window = time ge 0
    end
    let outside = 10 * (1 - window)

    let top1 = v(xcore.xpump.top1)
    let top2 = v(xcore.xpump.top2)
    let well1 = v(xcore.xpump.well1)
    let well2 = v(xcore.xpump.well2)
    let out = v(vout)
    let supply = v(vin)
    let bias = max(vecmax(top1 - well1 - outside), vecmax(top2 - well2 - outside))
    let bias = max(bias, max(vecmax(out - well1 - outside), vecmax(out - well2 - outside)))
    let bias = max(bias, max(vecmax(-top1 - outside), vecmax(-top2 - outside)))
    let const.forward = max(const.forward, bias)

    * peak of each node pair over the window
    let peak_plates = vecmax(abs(top1 - top2) - outside)
    let peak_top_out = max(vecmax(abs(top1 - out) - outside), vecmax(abs(top2 - out) - outside))
    let peak_top_vin = max(vecmax(abs(top1 - supply) - outside), vecmax(abs(top2 - supply) - outside))
    let peak_top_sub = max(vecmax(abs(top1) - outside), vecmax(abs(top2) - outside))
    let peak_out_well = max(vecmax(abs(out - well1) - outside), vecmax(abs(out - well2) - outside))
    let peak_own_well = max(vecmax(abs(top1 - well1) - outside), vecmax(abs(top2 - well2) - outside))
    let peak_cross_well = max(vecmax(abs(top2 - well1) - outside), vecmax(abs(top1 - well2) - outside))

    let across = max(peak_plates, max(vecmax(top1 - outside), vecmax(top2 - outside)))
    let across = max(across, peak_top_out)
    let const.stress = max(const.stress, across)

    * gate oxide: each gate against its source, drain and bulk
    * charge switches: plate gates against the other plate, vin and the substrate
    let charge = max(max(peak_plates, peak_top_vin), peak_top_sub)
    * transfer switches and clamps: plate or vout gates against plates, vout and wells
    let transfer = max(max(peak_plates, peak_top_out), max(peak_cross_well, peak_out_well))
    * well selection: vout and plate gates against plates, vout and wells
    let select = max(max(peak_out_well, peak_own_well), max(peak_top_out, peak_cross_well))
    let const.oxide[0] = max(const.oxide[0], charge)
    let const.oxide[1] = max(const.oxide[1], transfer)
    let const.oxide[2] = max(const.oxide[2], select)

    if pass gt 0
      meas tran held avg vhold#branch from=0.5u to=1u
      let const.currents[pass] = 1e6 * held
    end

    * soft start, from EN to VSW at half the input, for the model
    if pass eq 1
      let half_in = 0.5 * v(vin)[length(time) - 1]
      meas tran vsw_half when v(vsw)=$&half_in rise=1
      let const.soft = 1e9 * (vsw_half - 10n)
    end

    if pass eq 3
      let last = length(time) - 1
      let vtn = v(nrep)[last] - v(vin)[last]
      let vtp = 1.5 - v(prep)[last]
      let window = (time ge 0.5u) * (time le 1u)
      let gate_n1 = vecmax((top2 - v(vin)) * window) - vtn
      let gate_n2 = vecmax((top1 - v(vin)) * window) - vtn
      let gate_p1 = vecmax((top1 - top2) * window) - vtp
      let gate_p2 = vecmax((top2 - top1) * window) - vtp
      let least = min(min(gate_n1, gate_n2), min(gate_p1, gate_p2))
      let const.drive = least
    end
  end
  let pass = pass + 1
end

let iout_050_ua = currents[1]
let iout_080_ua = currents[2]
let iout_099_ua = currents[3]
* knee from the open level through the hold at 0.99 V
let voc_v = open_level
let rout_kohm = 1e3 * (voc_v - 0.99) / iout_099_ua
let overdrive_v = drive
let fwd_bias_v = forward
let vstress_v = stress
let vox_charge_v = oxide[0]
let vox_transfer_v = oxide[1]
let vox_select_v = oxide[2]
let vox_v = max(max(oxide[0], oxide[1]), oxide[2])
let soft_start_ns = soft
print iout_050_ua iout_080_ua iout_099_ua overdrive_v fwd_bias_v vstress_v soft_start_ns
print vox_v vox_charge_v vox_transfer_v vox_select_v
print voc_v rout_kohm
.endc
.end
