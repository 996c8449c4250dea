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

.control
set num_threads=1
save vout pgood en trip
tran 0.2n 16u 0 0.5n

* settled: 1 us running mean within 3% of final, with pgood high
linearize v(vout) v(pgood)
let samples = length(time)
let step = time[1] - time[0]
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

* waveforms for the datasheet
set wr_singlescale
set wr_vecnames
let vout = v(vout)
let pgood = v(pgood)
wrdata wakeup.txt vout pgood
.endc
.end
