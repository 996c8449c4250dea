hoswake power-good held through regulation, clock phase swept
.include ip/core.spice
.include ip/hoswake.spice

* sources through their real impedances
vsupply vin_src 0 {vdd}
rsupply vin_src vin 10
vctlsrc vctl 0 {vctl}
venable en_src 0 pwl(0 0 100n 0 101n {vctl})
renable en_src en 1k
vrefsrc vref_src 0 0.3
rref vref_src vref 50k
vclock clk_src 0 pulse(0 {vctl} {37n + clkphase} 1n 1n 124n 250n)
rclock clk_src clk 1k
cclock clk 0 5f

xdut vin vout 0 vctl en vref trip hoswake
iload vout 0 {iload}

* power-good controller in icarus
.model ctl_in adc_bridge(in_low={vctl/2} in_high={vctl/2})
.model ctl_out dac_bridge(out_low=0 out_high={vctl} t_rise=1n t_fall=1n)
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pgood.vvp"]
abridge_in [clk en trip] [dclk den dtrip] ctl_in
acontroller [dclk den dtrip] [dpgood] controller
abridge_out [dpgood] [pgood] ctl_out
rpgood pgood 0 1meg

.ic v(vout)=1.0

.control
set num_threads=1
* the controller's bridges make ngspice cut trtol to 1; 7 is what the
* decks without them run at
set xtrtol=7
save pgood

* pause at the first rise of pgood, then watch 3 us of regulation, twelve
* controller cycles and about ten bursts at 5 uA
stop when v(pgood) > 0.6
tran 0.2n 15u 0 0.5n
if time[length(time) - 1] lt 15u
  let watch_end = time[length(time) - 1] + 3u
  delete all
  stop when time > $&watch_end
  resume
end

* falls of pgood after its first rise
let pgood_drops = 99
let first_high = 0
meas tran first_high when v(pgood)=0.6 rise=1
let pgood_rise_us = 1e6 * first_high
if first_high gt 0
  * linearize grids up to the requested stop, so samples past the pause are dropped
  let t_last = time[length(time) - 1]
  linearize v(pgood)
  let points = floor(tran1.t_last / (time[1] - time[0])) + 1
  if points gt length(time)
    let points = length(time)
  end
  let high = v(pgood)[0, points - 1] gt 0.6
  let falls = high[0, points - 2] * (1 - high[1, points - 1])
  let pgood_drops = mean(falls) * (points - 1)
  let pgood_rise_us = tran1.pgood_rise_us
end
print pgood_drops pgood_rise_us
.endc
.end
