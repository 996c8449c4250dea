hoswake enable on a charged output, above and below the detector's lockout
.include ip/core.spice
.include ip/hoswake.spice

* charged=1: regulating at 5 uA, EN low for 2 us, then high at {iload}
* charged=0: EN rises on an output left at 0.55 V, at {iload}
.param charged=1
.param t_low={0.05u + 1.95u * charged} t_high={0.1u + 3.9u * charged}
* 3 us past EN, by when the first burst after the hold has ended
.csparam t_rise={t_high} t_end={t_high + 3u}

* sources through their real impedances
vsupply vin_src 0 {vdd}
rsupply vin_src vin 10
vctlsrc vctl 0 {vctl}
venable en_src 0 pwl(0 0 10n 0 11n {vctl * charged} {t_low} {vctl * charged} {t_low + 1n} 0
+ {t_high} 0 {t_high + 1n} {vctl})
renable en_src en 1k
vrefsrc vref_src 0 0.3
rref vref_src vref 50k

xdut vin vout 0 vctl en vref trip hoswake
iload vout 0 pwl(0 {5u * charged + iload * (1 - charged)} {t_high} {5u * charged} {t_high + 1n} {iload})

.ic v(vout)={0.55 + 0.45 * charged}

.control
set num_threads=1
save vout xdut.stop
tran 0.2n $&t_end 0 0.5n
meas tran vout_peak_enable_v max v(vout) from=$&t_rise to=$&t_end
meas tran vout_low_enable_v min v(vout) from=$&t_rise to=$&t_end
meas tran stop_end find v(xdut.stop) at=$&t_end

* a burst still running at the end leaves the peak undecided
if stop_end lt 0.5 * vout_peak_enable_v
  let vout_peak_enable_v = 99
end
print vout_peak_enable_v vout_low_enable_v
.endc
.end
