hoswake regulation below the monitor's trip, from a charged output, four controllers a quarter clock period apart
.include ip/core.spice
.include ip/hoswake.spice

* sources through their real impedances
vsupply vin_src 0 {vdd}
rsupply vin_src vin_r 10
vsense vin_r vin 0
vctlsrc vctl_src 0 {vctl}
vctlsense vctl_src vctl 0
venable en_src 0 pwl(0 0 10n 0 11n {vctl})
renable en_src en 1k
vrefsrc vref_src 0 0.3
rref vref_src vref 50k

* one clock for each controller, 0, 62, 125 and 187 ns late
vclock0 clk0_src 0 pulse(0 {vctl} 37n 1n 1n 124n 250n)
rclock0 clk0_src clk0 1k
cclock0 clk0 0 5f
vclock1 clk1_src 0 pulse(0 {vctl} 99n 1n 1n 124n 250n)
rclock1 clk1_src clk1 1k
cclock1 clk1 0 5f
vclock2 clk2_src 0 pulse(0 {vctl} 162n 1n 1n 124n 250n)
rclock2 clk2_src clk2 1k
cclock2 clk2 0 5f
vclock3 clk3_src 0 pulse(0 {vctl} 224n 1n 1n 124n 250n)
rclock3 clk3_src clk3 1k
cclock3 clk3 0 5f

xdut vin vout 0 vctl en vref trip hoswake

* load and its sense
vloadsense vout ld 0
iload ld 0 {iload}

* power-good controllers in icarus, all on the one TRIP
.model ctl_in adc_bridge(in_low={vctl/2} in_high={vctl/2})
.model ctl_out dac_bridge(out_low=0 out_high={vctl} t_rise=1n t_fall=1n)
.model controllers d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pgood_phases.vvp"]
abridge_in [clk3 clk2 clk1 clk0 en trip] [dclk3 dclk2 dclk1 dclk0 den dtrip] ctl_in
acontrollers [dclk3 dclk2 dclk1 dclk0 den dtrip] [dpgood3 dpgood2 dpgood1 dpgood0] controllers
abridge_out [dpgood3 dpgood2 dpgood1 dpgood0] [pgood3 pgood2 pgood1 pgood0] ctl_out
rpgood0 pgood0 0 1meg
rpgood1 pgood1 0 1meg
rpgood2 pgood2 0 1meg
rpgood3 pgood3 0 1meg

.ic v(vout)=1.0

.control
set num_threads=1
* the controller's bridges make ngspice cut trtol to 1; 7 is what the
* decks without them run at
set xtrtol=7
save vout vin xdut.lowin vsense#branch vctlsense#branch vloadsense#branch pgood0 pgood1 pgood2 pgood3

* the monitor's hold and the detector's start are over, and the output is
* back at its trip, by 7 us at every corner, so the window opens at 8 us.
* PGOOD first rises 5.2 to 8.6 us after EN, and its drops count from there.
* 2 ns stopped on a time step too small at fast and 1 uA
tran 0.2n 12u 0 1n

meas tran vout_mean_v avg v(vout) from=8u to=12u
meas tran vout_max max v(vout) from=8u to=12u
meas tran vout_min min v(vout) from=8u to=12u
meas tran iin_avg avg i(vsense) from=8u to=12u
meas tran ictl_avg avg i(vctlsense) from=8u to=12u
meas tran lowin_rise when v(xdut.lowin)=0.25 rise=1
let ripple_mv = 1000 * (vout_max - vout_min)
let iin_ua = 1e6 * iin_avg
let ictl_ua = 1e6 * ictl_avg
let lowin_us = 1e6 * (lowin_rise - 10n)
print vout_mean_v ripple_mv iin_ua ictl_ua lowin_us

* falls of each pgood after its first rise, on a uniform grid
let rises = vector(4) + 99
foreach phase 0 1 2 3
  let first_high = 0
  meas tran first_high when v(pgood$phase)=0.6 rise=1
  if first_high gt 0
    let rises[$phase] = 1e6 * first_high
  end
end
linearize v(pgood0) v(pgood1) v(pgood2) v(pgood3)
let points = length(time)
let drops = vector(4) + 99
foreach phase 0 1 2 3
  if tran1.rises[$phase] lt 99
    let high = v(pgood$phase) gt 0.6
    let falls = high[0, points - 2] * (1 - high[1, points - 1])
    let drops[$phase] = mean(falls) * (points - 1)
  end
end
let pgood_drops = vecmax(drops)
let pgood_rise_us = vecmax(tran1.rises)
print pgood_drops pgood_rise_us

setplot tran1
set wr_singlescale
set wr_vecnames
let vout = v(vout)
let iload = i(vloadsense)
let vin = v(vin)
let iin = i(vsense)
wrdata efficiency.txt vout iload vin iin
.endc
.end
