starter cold-start pump: output current at held levels, start from an empty output, gate stress
* written by benches/starter_deck.py from benches/starter.spice.in and ip/starter.spice
.include ip/powergate.spice
.include ip/outcap.spice
.include ip/starter.spice

* supplies through their real impedances
vsupply vin_src 0 pwl(0 0 2n {vdd})
rsupply vin_src vin_r 10
vsense vin_r vin 0
vctlsrc vctl 0 {vctl}
venable en_src 0 pwl(0 0 10n 0 11n {vctl})
renable en_src en 1k
* input monitor, LOWIN at the input level
vlow low_src 0 pwl(0 0 20n 0 21n {vdd})
rlow low_src lowin 1k

* time base of the passes
* VSW takes 1 to 2 us to settle through the soft start of the power gate at
* every corner, while the ring runs 5 MHz at slow and 85 MHz at fast. The
* windows shrink with the ring period, which rises with vdd and where vctl
* marks a fast corner, so a run stays near 120 CPU seconds.
.param slowest = {vctl < 1.1}
.param settle = {slowest ? 2u : 1.2u}
.param span = {vdd < 0.56 ? (slowest ? 0.8u : 0.4u) : (vctl < 1.25 ? 0.3u : 0.2u)}
.param gap = {slowest ? 0.3u : 0.15u}
.param level2 = {settle + span}
.param level3 = {level2 + gap + span}
.param stopped = {level3 + gap + span}
.param restarted = {stopped + gap}
.param finish = {restarted + (slowest ? 2 : 1.5) * gap}
.param starting = {slowest ? 3u : (vctl < 1.25 ? 1.5u : 1u)}
.csparam supply_level={vdd}
.csparam settle={settle}
.csparam level2={level2}
.csparam level3={level3}
.csparam gap={gap}
.csparam stopped={stopped}
.csparam restarted={restarted}
.csparam finish={finish}
.csparam starting={starting}

* detector, one stop and restart while the output is held at 0.99 V
.param stopping=0
vstop stop_src 0 pwl(0 0 {stopped} 0 {stopped + 1n} {stopping} {restarted} {stopping} {restarted + 1n} 0)
rstop stop_src stop 1k

xgate vin vctl 0 en vsw enb powergate
* pin currents of the block
vswpin vsw vsw_s 0
vinpin vin vin_s 0
xstarter vin_s vsw_s vout 0 stop lowin starter

* output: free on the 100 pF output capacitor from 0 V, or held through 10 Ohm
* at 0.5, 0.8 and 0.99 V in turn. The held output rises over 0.3 us, as a
* charged output would; a 2 ns step drives its well junctions forward while
* the block is still unpowered.
.param holding=1
xcap vcap 0 outcap
rcap vout vcap {1m + holding * 1e12}
vhold hold 0 pwl(0 0 0.3u 0.5 {level2} 0.5 {level2 + 10n} 0.8 {level3} 0.8 {level3 + 10n} 0.99)
rhold hold vout {10 + (1 - holding) * 1e12}

.control
set num_threads=1
save vin vsw vout stop lowin vhold#branch vsense#branch vswpin#branch vinpin#branch xstarter.stopn xstarter.runn xstarter.r1 xstarter.run xstarter.vswlow xstarter.s0 xstarter.s14 xstarter.g1 xstarter.s1 xstarter.s2 xstarter.s3 xstarter.s4 xstarter.s5 xstarter.s6 xstarter.s7 xstarter.s8 xstarter.s9 xstarter.s10 xstarter.s11 xstarter.s12 xstarter.s13 xstarter.phasea xstarter.a1 xstarter.a2 xstarter.phaseb xstarter.b1 xstarter.b2 xstarter.ta1 xstarter.ta2 xstarter.plate1a xstarter.tb1 xstarter.tb2 xstarter.plate1b xstarter.boosta xstarter.boostb xstarter.bsa xstarter.bsb xstarter.gate1b xstarter.wellba xstarter.gate1a xstarter.wellbb xstarter.supplya xstarter.partnera xstarter.supplyb xstarter.partnerb xstarter.nga xstarter.wellga xstarter.ngb xstarter.wellgb xstarter.top1a xstarter.top1b xstarter.mid xstarter.well1a xstarter.well1b xstarter.plate2a xstarter.plate2b xstarter.top2a xstarter.top2b xstarter.well2a xstarter.well2b

* figures kept across passes in the constant plot
setplot const
let oxide = vector(2) * 0
let forward = 0
let start_level = 0
let currents = vector(3) * 0
let supply = 0
let frequency = 0
let droop = 0
let rest = 0
let restart = 0
let restart_current = 0

* pass 0 starts from an empty output, pass 1 holds it and stops once
let pass = 0
while pass lt 2
  if pass eq 0
    alterparam holding = 0
    alterparam stopping = 0
    reset
    tran 0.5n $&starting 0 0.5n
    * the start counts while the output is below its regulated level
    let window = v(vout) le 1.05
    let const.start_level = v(vout)[length(time) - 1]
  else
    alterparam holding = 1
    alterparam stopping = 0.99
    reset
    tran 0.5n $&finish 0 0.5n
    let window = time ge 0
  end
  let outside = 10 * (1 - window)

  * node voltages of the block
  let vss = 0 * time
    let stopn = v(xstarter.stopn)
    let runn = v(xstarter.runn)
    let r1 = v(xstarter.r1)
    let run = v(xstarter.run)
    let vswlow = v(xstarter.vswlow)
    let s0 = v(xstarter.s0)
    let s14 = v(xstarter.s14)
    let g1 = v(xstarter.g1)
    let s1 = v(xstarter.s1)
    let s2 = v(xstarter.s2)
    let s3 = v(xstarter.s3)
    let s4 = v(xstarter.s4)
    let s5 = v(xstarter.s5)
    let s6 = v(xstarter.s6)
    let s7 = v(xstarter.s7)
    let s8 = v(xstarter.s8)
    let s9 = v(xstarter.s9)
    let s10 = v(xstarter.s10)
    let s11 = v(xstarter.s11)
    let s12 = v(xstarter.s12)
    let s13 = v(xstarter.s13)
    let phasea = v(xstarter.phasea)
    let a1 = v(xstarter.a1)
    let a2 = v(xstarter.a2)
    let phaseb = v(xstarter.phaseb)
    let b1 = v(xstarter.b1)
    let b2 = v(xstarter.b2)
    let ta1 = v(xstarter.ta1)
    let ta2 = v(xstarter.ta2)
    let plate1a = v(xstarter.plate1a)
    let tb1 = v(xstarter.tb1)
    let tb2 = v(xstarter.tb2)
    let plate1b = v(xstarter.plate1b)
    let boosta = v(xstarter.boosta)
    let boostb = v(xstarter.boostb)
    let bsa = v(xstarter.bsa)
    let bsb = v(xstarter.bsb)
    let gate1b = v(xstarter.gate1b)
    let wellba = v(xstarter.wellba)
    let gate1a = v(xstarter.gate1a)
    let wellbb = v(xstarter.wellbb)
    let supplya = v(xstarter.supplya)
    let partnera = v(xstarter.partnera)
    let supplyb = v(xstarter.supplyb)
    let partnerb = v(xstarter.partnerb)
    let nga = v(xstarter.nga)
    let wellga = v(xstarter.wellga)
    let ngb = v(xstarter.ngb)
    let wellgb = v(xstarter.wellgb)
    let top1a = v(xstarter.top1a)
    let top1b = v(xstarter.top1b)
    let mid = v(xstarter.mid)
    let well1a = v(xstarter.well1a)
    let well1b = v(xstarter.well1b)
    let plate2a = v(xstarter.plate2a)
    let plate2b = v(xstarter.plate2b)
    let top2a = v(xstarter.top2a)
    let top2b = v(xstarter.top2b)
    let well2a = v(xstarter.well2a)
    let well2b = v(xstarter.well2b)

  * gate oxide: every gate against its source, drain and bulk
  let peak = 0
    let peak = max(peak, vecmax(abs(stop - stopn) - outside))
    let peak = max(peak, vecmax(abs(stop - vss) - outside))
    let peak = max(peak, vecmax(abs(stop - vsw) - outside))
    let peak = max(peak, vecmax(abs(runn - stopn) - outside))
    let peak = max(peak, vecmax(abs(r1 - stopn) - outside))
    let peak = max(peak, vecmax(abs(stopn - vss) - outside))
    let peak = max(peak, vecmax(abs(lowin - r1) - outside))
    let peak = max(peak, vecmax(abs(lowin - vss) - outside))
    let peak = max(peak, vecmax(abs(stopn - vsw) - outside))
    let peak = max(peak, vecmax(abs(lowin - runn) - outside))
    let peak = max(peak, vecmax(abs(lowin - vsw) - outside))
    let peak = max(peak, vecmax(abs(run - runn) - outside))
    let peak = max(peak, vecmax(abs(runn - vss) - outside))
    let peak = max(peak, vecmax(abs(runn - vsw) - outside))
    let peak = max(peak, vecmax(abs(vsw - vswlow) - outside))
    let peak = max(peak, vecmax(abs(vss - vsw) - outside))
    let peak = max(peak, vecmax(abs(vin - vsw) - outside))
    let peak = max(peak, vecmax(abs(s0 - s14) - outside))
    let peak = max(peak, vecmax(abs(g1 - s14) - outside))
    let peak = max(peak, vecmax(abs(s14 - vss) - outside))
    let peak = max(peak, vecmax(abs(g1 - run) - outside))
    let peak = max(peak, vecmax(abs(run - vss) - outside))
    let peak = max(peak, vecmax(abs(s14 - vsw) - outside))
    let peak = max(peak, vecmax(abs(run - s0) - outside))
    let peak = max(peak, vecmax(abs(run - vsw) - outside))
    let peak = max(peak, vecmax(abs(s0 - s1) - outside))
    let peak = max(peak, vecmax(abs(s0 - vss) - outside))
    let peak = max(peak, vecmax(abs(s0 - vsw) - outside))
    let peak = max(peak, vecmax(abs(s1 - s2) - outside))
    let peak = max(peak, vecmax(abs(s1 - vss) - outside))
    let peak = max(peak, vecmax(abs(s1 - vsw) - outside))
    let peak = max(peak, vecmax(abs(s2 - s3) - outside))
    let peak = max(peak, vecmax(abs(s2 - vss) - outside))
    let peak = max(peak, vecmax(abs(s2 - vsw) - outside))
    let peak = max(peak, vecmax(abs(s3 - s4) - outside))
    let peak = max(peak, vecmax(abs(s3 - vss) - outside))
    let peak = max(peak, vecmax(abs(s3 - vsw) - outside))
    let peak = max(peak, vecmax(abs(s4 - s5) - outside))
    let peak = max(peak, vecmax(abs(s4 - vss) - outside))
    let peak = max(peak, vecmax(abs(s4 - vsw) - outside))
    let peak = max(peak, vecmax(abs(s5 - s6) - outside))
    let peak = max(peak, vecmax(abs(s5 - vss) - outside))
    let peak = max(peak, vecmax(abs(s5 - vsw) - outside))
    let peak = max(peak, vecmax(abs(s6 - s7) - outside))
    let peak = max(peak, vecmax(abs(s6 - vss) - outside))
    let peak = max(peak, vecmax(abs(s6 - vsw) - outside))
    let peak = max(peak, vecmax(abs(s7 - s8) - outside))
    let peak = max(peak, vecmax(abs(s7 - vss) - outside))
    let peak = max(peak, vecmax(abs(s7 - vsw) - outside))
    let peak = max(peak, vecmax(abs(s8 - s9) - outside))
    let peak = max(peak, vecmax(abs(s8 - vss) - outside))
    let peak = max(peak, vecmax(abs(s8 - vsw) - outside))
    let peak = max(peak, vecmax(abs(s10 - s9) - outside))
    let peak = max(peak, vecmax(abs(s9 - vss) - outside))
    let peak = max(peak, vecmax(abs(s9 - vsw) - outside))
    let peak = max(peak, vecmax(abs(s10 - s11) - outside))
    let peak = max(peak, vecmax(abs(s10 - vss) - outside))
    let peak = max(peak, vecmax(abs(s10 - vsw) - outside))
    let peak = max(peak, vecmax(abs(s11 - s12) - outside))
    let peak = max(peak, vecmax(abs(s11 - vss) - outside))
    let peak = max(peak, vecmax(abs(s11 - vsw) - outside))
    let peak = max(peak, vecmax(abs(s12 - s13) - outside))
    let peak = max(peak, vecmax(abs(s12 - vss) - outside))
    let peak = max(peak, vecmax(abs(s12 - vsw) - outside))
    let peak = max(peak, vecmax(abs(s13 - s14) - outside))
    let peak = max(peak, vecmax(abs(s13 - vss) - outside))
    let peak = max(peak, vecmax(abs(s13 - vsw) - outside))
    let peak = max(peak, vecmax(abs(phasea - s0) - outside))
    let peak = max(peak, vecmax(abs(a1 - s0) - outside))
    let peak = max(peak, vecmax(abs(a1 - s2) - outside))
    let peak = max(peak, vecmax(abs(a2 - s2) - outside))
    let peak = max(peak, vecmax(abs(a2 - run) - outside))
    let peak = max(peak, vecmax(abs(phasea - s2) - outside))
    let peak = max(peak, vecmax(abs(phasea - run) - outside))
    let peak = max(peak, vecmax(abs(phaseb - s1) - outside))
    let peak = max(peak, vecmax(abs(b1 - s1) - outside))
    let peak = max(peak, vecmax(abs(b1 - s3) - outside))
    let peak = max(peak, vecmax(abs(b2 - s3) - outside))
    let peak = max(peak, vecmax(abs(b2 - run) - outside))
    let peak = max(peak, vecmax(abs(phaseb - s3) - outside))
    let peak = max(peak, vecmax(abs(phaseb - run) - outside))
    let peak = max(peak, vecmax(abs(phasea - ta1) - outside))
    let peak = max(peak, vecmax(abs(phasea - vss) - outside))
    let peak = max(peak, vecmax(abs(phasea - vsw) - outside))
    let peak = max(peak, vecmax(abs(ta1 - ta2) - outside))
    let peak = max(peak, vecmax(abs(ta1 - vss) - outside))
    let peak = max(peak, vecmax(abs(ta1 - vsw) - outside))
    let peak = max(peak, vecmax(abs(plate1a - ta2) - outside))
    let peak = max(peak, vecmax(abs(ta2 - vss) - outside))
    let peak = max(peak, vecmax(abs(ta2 - vsw) - outside))
    let peak = max(peak, vecmax(abs(phaseb - tb1) - outside))
    let peak = max(peak, vecmax(abs(phaseb - vss) - outside))
    let peak = max(peak, vecmax(abs(phaseb - vsw) - outside))
    let peak = max(peak, vecmax(abs(tb1 - tb2) - outside))
    let peak = max(peak, vecmax(abs(tb1 - vss) - outside))
    let peak = max(peak, vecmax(abs(tb1 - vsw) - outside))
    let peak = max(peak, vecmax(abs(plate1b - tb2) - outside))
    let peak = max(peak, vecmax(abs(tb2 - vss) - outside))
    let peak = max(peak, vecmax(abs(tb2 - vsw) - outside))
    let peak = max(peak, vecmax(abs(plate1a - vswlow) - outside))
    let peak = max(peak, vecmax(abs(vss - vswlow) - outside))
    let peak = max(peak, vecmax(abs(plate1b - vswlow) - outside))
    let peak = max(peak, vecmax(abs(boosta - vswlow) - outside))
    let peak = max(peak, vecmax(abs(boostb - vswlow) - outside))
    let peak = max(peak, vecmax(abs(boosta - boostb) - outside))
    let peak = max(peak, vecmax(abs(boostb - bsa) - outside))
    let peak = max(peak, vecmax(abs(boostb - vss) - outside))
    let peak = max(peak, vecmax(abs(boosta - bsb) - outside))
    let peak = max(peak, vecmax(abs(boosta - vss) - outside))
    let peak = max(peak, vecmax(abs(boosta - gate1b) - outside))
    let peak = max(peak, vecmax(abs(bsa - gate1b) - outside))
    let peak = max(peak, vecmax(abs(gate1b - wellba) - outside))
    let peak = max(peak, vecmax(abs(boostb - gate1a) - outside))
    let peak = max(peak, vecmax(abs(bsb - gate1a) - outside))
    let peak = max(peak, vecmax(abs(gate1a - wellbb) - outside))
    let peak = max(peak, vecmax(abs(bsa - vswlow) - outside))
    let peak = max(peak, vecmax(abs(vin - vswlow) - outside))
    let peak = max(peak, vecmax(abs(bsb - vswlow) - outside))
    let peak = max(peak, vecmax(abs(vin - wellba) - outside))
    let peak = max(peak, vecmax(abs(boosta - vin) - outside))
    let peak = max(peak, vecmax(abs(boosta - wellba) - outside))
    let peak = max(peak, vecmax(abs(vin - wellbb) - outside))
    let peak = max(peak, vecmax(abs(boostb - vin) - outside))
    let peak = max(peak, vecmax(abs(boostb - wellbb) - outside))
    let peak = max(peak, vecmax(abs(partnera - supplya) - outside))
    let peak = max(peak, vecmax(abs(partnera - vin) - outside))
    let peak = max(peak, vecmax(abs(partnera - vss) - outside))
    let peak = max(peak, vecmax(abs(supplya - vin) - outside))
    let peak = max(peak, vecmax(abs(supplya - vss) - outside))
    let peak = max(peak, vecmax(abs(partnerb - supplyb) - outside))
    let peak = max(peak, vecmax(abs(partnerb - vin) - outside))
    let peak = max(peak, vecmax(abs(partnerb - vss) - outside))
    let peak = max(peak, vecmax(abs(supplyb - vin) - outside))
    let peak = max(peak, vecmax(abs(supplyb - vss) - outside))
    let peak = max(peak, vecmax(abs(gate1a - plate1a) - outside))
    let peak = max(peak, vecmax(abs(nga - plate1a) - outside))
    let peak = max(peak, vecmax(abs(plate1a - vss) - outside))
    let peak = max(peak, vecmax(abs(nga - ta1) - outside))
    let peak = max(peak, vecmax(abs(gate1a - ta1) - outside))
    let peak = max(peak, vecmax(abs(supplya - ta1) - outside))
    let peak = max(peak, vecmax(abs(ta1 - wellga) - outside))
    let peak = max(peak, vecmax(abs(gate1b - plate1b) - outside))
    let peak = max(peak, vecmax(abs(ngb - plate1b) - outside))
    let peak = max(peak, vecmax(abs(plate1b - vss) - outside))
    let peak = max(peak, vecmax(abs(ngb - tb1) - outside))
    let peak = max(peak, vecmax(abs(gate1b - tb1) - outside))
    let peak = max(peak, vecmax(abs(supplyb - tb1) - outside))
    let peak = max(peak, vecmax(abs(tb1 - wellgb) - outside))
    let peak = max(peak, vecmax(abs(gate1a - wellga) - outside))
    let peak = max(peak, vecmax(abs(gate1a - supplya) - outside))
    let peak = max(peak, vecmax(abs(supplya - wellga) - outside))
    let peak = max(peak, vecmax(abs(gate1b - wellgb) - outside))
    let peak = max(peak, vecmax(abs(gate1b - supplyb) - outside))
    let peak = max(peak, vecmax(abs(supplyb - wellgb) - outside))
    let peak = max(peak, vecmax(abs(boostb - top1a) - outside))
    let peak = max(peak, vecmax(abs(boosta - top1b) - outside))
    let peak = max(peak, vecmax(abs(gate1a - top1a) - outside))
    let peak = max(peak, vecmax(abs(gate1a - mid) - outside))
    let peak = max(peak, vecmax(abs(gate1a - well1a) - outside))
    let peak = max(peak, vecmax(abs(gate1b - top1b) - outside))
    let peak = max(peak, vecmax(abs(gate1b - mid) - outside))
    let peak = max(peak, vecmax(abs(gate1b - well1b) - outside))
    let peak = max(peak, vecmax(abs(top1a - well1a) - outside))
    let peak = max(peak, vecmax(abs(mid - top1a) - outside))
    let peak = max(peak, vecmax(abs(top1b - well1b) - outside))
    let peak = max(peak, vecmax(abs(mid - top1b) - outside))
    let peak = max(peak, vecmax(abs(plate1b - plate2a) - outside))
    let peak = max(peak, vecmax(abs(gate1a - plate2a) - outside))
    let peak = max(peak, vecmax(abs(plate1a - plate2b) - outside))
    let peak = max(peak, vecmax(abs(gate1b - plate2b) - outside))
    let peak = max(peak, vecmax(abs(plate2a - vswlow) - outside))
    let peak = max(peak, vecmax(abs(plate2b - vswlow) - outside))
    let peak = max(peak, vecmax(abs(boostb - top2a) - outside))
    let peak = max(peak, vecmax(abs(boosta - top2b) - outside))
    let peak = max(peak, vecmax(abs(top2a - top2b) - outside))
    let peak = max(peak, vecmax(abs(top2b - vout) - outside))
    let peak = max(peak, vecmax(abs(top2b - well2a) - outside))
    let peak = max(peak, vecmax(abs(top2a - vout) - outside))
    let peak = max(peak, vecmax(abs(top2a - well2b) - outside))
    let peak = max(peak, vecmax(abs(top2a - well2a) - outside))
    let peak = max(peak, vecmax(abs(top2b - well2b) - outside))
    let peak = max(peak, vecmax(abs(vout - well2a) - outside))
    let peak = max(peak, vecmax(abs(vout - well2b) - outside))
  let const.oxide[pass] = peak

  * junctions: source and drain against bulk, forward direction
  let bias = 0
    let bias = max(bias, vecmax(vss - stopn - outside))
    let bias = max(bias, vecmax(stopn - vsw - outside))
    let bias = max(bias, vecmax(vss - runn - outside))
    let bias = max(bias, vecmax(vss - r1 - outside))
    let bias = max(bias, vecmax(runn - vsw - outside))
    let bias = max(bias, vecmax(vss - run - outside))
    let bias = max(bias, vecmax(run - vsw - outside))
    let bias = max(bias, vecmax(vss - vswlow - outside))
    let bias = max(bias, vecmax(vswlow - vin - outside))
    let bias = max(bias, vecmax(vss - s0 - outside))
    let bias = max(bias, vecmax(vss - g1 - outside))
    let bias = max(bias, vecmax(s0 - vsw - outside))
    let bias = max(bias, vecmax(vss - s1 - outside))
    let bias = max(bias, vecmax(s1 - vsw - outside))
    let bias = max(bias, vecmax(vss - s2 - outside))
    let bias = max(bias, vecmax(s2 - vsw - outside))
    let bias = max(bias, vecmax(vss - s3 - outside))
    let bias = max(bias, vecmax(s3 - vsw - outside))
    let bias = max(bias, vecmax(vss - s4 - outside))
    let bias = max(bias, vecmax(s4 - vsw - outside))
    let bias = max(bias, vecmax(vss - s5 - outside))
    let bias = max(bias, vecmax(s5 - vsw - outside))
    let bias = max(bias, vecmax(vss - s6 - outside))
    let bias = max(bias, vecmax(s6 - vsw - outside))
    let bias = max(bias, vecmax(vss - s7 - outside))
    let bias = max(bias, vecmax(s7 - vsw - outside))
    let bias = max(bias, vecmax(vss - s8 - outside))
    let bias = max(bias, vecmax(s8 - vsw - outside))
    let bias = max(bias, vecmax(vss - s9 - outside))
    let bias = max(bias, vecmax(s9 - vsw - outside))
    let bias = max(bias, vecmax(vss - s10 - outside))
    let bias = max(bias, vecmax(s10 - vsw - outside))
    let bias = max(bias, vecmax(vss - s11 - outside))
    let bias = max(bias, vecmax(s11 - vsw - outside))
    let bias = max(bias, vecmax(vss - s12 - outside))
    let bias = max(bias, vecmax(s12 - vsw - outside))
    let bias = max(bias, vecmax(vss - s13 - outside))
    let bias = max(bias, vecmax(s13 - vsw - outside))
    let bias = max(bias, vecmax(vss - s14 - outside))
    let bias = max(bias, vecmax(s14 - vsw - outside))
    let bias = max(bias, vecmax(vss - phasea - outside))
    let bias = max(bias, vecmax(vss - a1 - outside))
    let bias = max(bias, vecmax(vss - a2 - outside))
    let bias = max(bias, vecmax(phasea - vsw - outside))
    let bias = max(bias, vecmax(vss - phaseb - outside))
    let bias = max(bias, vecmax(vss - b1 - outside))
    let bias = max(bias, vecmax(vss - b2 - outside))
    let bias = max(bias, vecmax(phaseb - vsw - outside))
    let bias = max(bias, vecmax(vss - ta1 - outside))
    let bias = max(bias, vecmax(ta1 - vsw - outside))
    let bias = max(bias, vecmax(vss - ta2 - outside))
    let bias = max(bias, vecmax(ta2 - vsw - outside))
    let bias = max(bias, vecmax(vss - plate1a - outside))
    let bias = max(bias, vecmax(plate1a - vsw - outside))
    let bias = max(bias, vecmax(vss - tb1 - outside))
    let bias = max(bias, vecmax(tb1 - vsw - outside))
    let bias = max(bias, vecmax(vss - tb2 - outside))
    let bias = max(bias, vecmax(tb2 - vsw - outside))
    let bias = max(bias, vecmax(vss - plate1b - outside))
    let bias = max(bias, vecmax(plate1b - vsw - outside))
    let bias = max(bias, vecmax(vss - boosta - outside))
    let bias = max(bias, vecmax(vss - boostb - outside))
    let bias = max(bias, vecmax(vss - bsa - outside))
    let bias = max(bias, vecmax(vss - bsb - outside))
    let bias = max(bias, vecmax(boosta - wellba - outside))
    let bias = max(bias, vecmax(bsa - wellba - outside))
    let bias = max(bias, vecmax(boostb - wellbb - outside))
    let bias = max(bias, vecmax(bsb - wellbb - outside))
    let bias = max(bias, vecmax(bsa - vin - outside))
    let bias = max(bias, vecmax(bsb - vin - outside))
    let bias = max(bias, vecmax(vin - wellba - outside))
    let bias = max(bias, vecmax(vin - wellbb - outside))
    let bias = max(bias, vecmax(vss - supplya - outside))
    let bias = max(bias, vecmax(vss - vin - outside))
    let bias = max(bias, vecmax(vss - partnera - outside))
    let bias = max(bias, vecmax(vss - supplyb - outside))
    let bias = max(bias, vecmax(vss - partnerb - outside))
    let bias = max(bias, vecmax(vss - gate1a - outside))
    let bias = max(bias, vecmax(vss - nga - outside))
    let bias = max(bias, vecmax(gate1a - wellga - outside))
    let bias = max(bias, vecmax(supplya - wellga - outside))
    let bias = max(bias, vecmax(vss - gate1b - outside))
    let bias = max(bias, vecmax(vss - ngb - outside))
    let bias = max(bias, vecmax(gate1b - wellgb - outside))
    let bias = max(bias, vecmax(supplyb - wellgb - outside))
    let bias = max(bias, vecmax(vss - top1a - outside))
    let bias = max(bias, vecmax(vss - top1b - outside))
    let bias = max(bias, vecmax(top1a - well1a - outside))
    let bias = max(bias, vecmax(mid - well1a - outside))
    let bias = max(bias, vecmax(top1b - well1b - outside))
    let bias = max(bias, vecmax(mid - well1b - outside))
    let bias = max(bias, vecmax(vss - plate2a - outside))
    let bias = max(bias, vecmax(plate2a - mid - outside))
    let bias = max(bias, vecmax(vss - plate2b - outside))
    let bias = max(bias, vecmax(plate2b - mid - outside))
    let bias = max(bias, vecmax(vss - top2a - outside))
    let bias = max(bias, vecmax(vss - top2b - outside))
    let bias = max(bias, vecmax(top2a - well2a - outside))
    let bias = max(bias, vecmax(vout - well2a - outside))
    let bias = max(bias, vecmax(top2b - well2b - outside))
    let bias = max(bias, vecmax(vout - well2b - outside))
  let const.forward = max(const.forward, bias)

  if pass eq 1
    * settled windows, whole ring periods from the second ring tap
    let half = 0.5 * v(vsw)[length(time) - 1]
    let ends = vector(3)
    let starts = vector(3)
    let starts[0] = settle
    let starts[1] = level2 + gap
    let starts[2] = level3 + gap
    let ends[0] = level2
    let ends[1] = level3
    let ends[2] = stopped
    let level = 0
    while level lt 3
      let from = starts[level]
      let to = ends[level]
      meas tran first when v(xstarter.s1)=$&half rise=1 td=$&from
      meas tran second when v(xstarter.s1)=$&half rise=2 td=$&from
      let period = second - first
      let count = floor((to - first) / period)
      let last = first + count * period
      meas tran held avg vhold#branch from=$&first to=$&last
      let const.currents[level] = 1e6 * held
      if level eq 2
        meas tran drawn avg vsense#branch from=$&first to=$&last
        meas tran input avg v(vin) from=$&first to=$&last
        meas tran lowest min v(vsw) from=$&first to=$&last
        let const.supply = 1e6 * drawn
        let const.frequency = 1e-6 / period
        let const.droop = 1e3 * (input - lowest)
      end
      let level = level + 1
    end

    * rest while STOP is high, then the restart from its fall
    let quiet = stopped + gap / 2
    meas tran resting avg vswpin#branch from=$&quiet to=$&restarted
    let const.rest = 1e9 * resting
    meas tran back_a when v(xstarter.plate1a)=$&half rise=1 td=$&restarted
    meas tran back_b when v(xstarter.plate1b)=$&half rise=1 td=$&restarted
    let const.restart = 1e9 * (min(back_a, back_b) - restarted - 0.5n)
    meas tran again avg vhold#branch from=$&restarted to=$&finish
    let const.restart_current = 1e6 * again
  end
  let pass = pass + 1
end

let starter_iout_050_ua = currents[0]
let starter_iout_080_ua = currents[1]
let starter_iout_ua = currents[2]
let starter_iin_ua = supply
let starter_eff_pct = 100 * 0.99 * currents[2] / (supply_level * supply)
let starter_f_mhz = frequency
let starter_vsw_droop_mv = droop
let starter_vox_v = max(oxide[0], oxide[1])
let starter_vox_start_v = oxide[0]
let starter_vox_held_v = oxide[1]
let starter_fwd_bias_v = forward
let starter_start_v = start_level
let starter_rest_isw_na = rest
let starter_restart_ns = restart
let starter_restart_iout_ua = restart_current
print starter_iout_ua starter_iout_050_ua starter_iout_080_ua starter_iin_ua starter_eff_pct
print starter_f_mhz starter_vsw_droop_mv starter_vox_v starter_vox_start_v starter_vox_held_v starter_fwd_bias_v
print starter_start_v starter_rest_isw_na starter_restart_ns starter_restart_iout_ua
.endc
.end
