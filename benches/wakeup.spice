hoswake wake-up from an empty output with the power-good controller
.include ip/core.spice
.include ip/hoswake.spice

* sources through their real impedances
vsupply vin_src 0 {vdd}
rsupply vin_src vin_r 10
vsense vin_r vin 0
vctlsrc vctl 0 {vctl}
venable en_src 0 pwl(0 0 100n 0 101n {vctl})
renable en_src en 1k
vrefsrc vref_src 0 0.3
rref vref_src vref 50k
vclock clk_src 0 pulse(0 {vctl} 37n 1n 1n 124n 250n)
rclock clk_src clk 1k
cclock clk 0 5f

xdut vin vout 0 vctl en vref trip hoswake

* load
vloadsense vout ld 0
iload ld 0 {iload}

* power-good controller in icarus
.model ctl_in adc_bridge(in_low={vctl/2} in_high={vctl/2})
.model ctl_out dac_bridge(out_low=0 out_high={vctl} t_rise=1n t_fall=1n)
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pgood.vvp"]
abridge_in [clk en trip] [dclk den dtrip] ctl_in
acontroller [dclk den dtrip] [dpgood] controller
abridge_out [dpgood] [pgood] ctl_out
rpgood pgood 0 1meg

.ic v(vout)=0

* 22 us for the wake-up row. the start below the monitor's trip runs longer,
* with a 2 ns step limit that keeps its figures and takes a third of the time
.param tlimit=22u tmax=0.5n
.csparam tlimit={tlimit}
.csparam tmax={tmax}

.control
set num_threads=1
* the controller's bridges make ngspice cut trtol to 1; 7 is what the
* decks without them run at
set xtrtol=7
save vout pgood xdut.xstart.mid xdut.xstart.top2a xdut.xstart.top2b

* pause at the first rise of pgood, then run on for the 1 us mean and a margin
stop when v(pgood) > 0.6
tran 0.2n $&tlimit 0 $&tmax
if time[length(time) - 1] lt tlimit
  let settle_end = time[length(time) - 1] + 2.5u
  delete all
  stop when time > $&settle_end
  resume
end

* the starter's highest node, which stays near VOUT unless the starter runs
let starter_top = max(vecmax(v(xdut.xstart.top2a)), vecmax(v(xdut.xstart.top2b)))
let starter_peak_v = max(starter_top, vecmax(v(xdut.xstart.mid)))
print starter_peak_v

* settled: 1 us running mean within 3% of final, with pgood high
* linearize grids up to the requested stop, so samples past the pause are dropped
let t_last = time[length(time) - 1]
linearize v(vout) v(pgood)
let step = time[1] - time[0]
let samples = floor(tran1.t_last / step) + 1
if samples gt length(time)
  let samples = length(time)
end
let window = floor(1u / step + 0.5)
let area = integ(v(vout))
let running = (area[window, samples - 1] - area[0, samples - 1 - window]) / (window * step)
let moment = time[window, samples - 1]
let final = running[samples - 1 - window]
let high = v(pgood)[window, samples - 1] gt 0.5
let near = abs(running - final) le 0.03 * final
let settled = near * high
let last_unsettled = vecmax(moment * (1 - settled))
let vout_final_v = final
let pgood_final = high[samples - 1 - window]
if settled[samples - 1 - window] gt 0.5
  let t_wake_us = 1e6 * (last_unsettled + step - 100.5n)
else
  let t_wake_us = 99
end
print t_wake_us vout_final_v
echo "pgood = $&pgood_final"

* waveforms for the datasheet, as simulated
setplot tran1
set wr_singlescale
set wr_vecnames
let vout = v(vout)
let pgood = v(pgood)
wrdata wakeup.txt vout pgood
.endc
.end
