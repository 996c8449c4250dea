efficiency of a resistor network with a known answer
* vin 0.8 V through 2k into out, 10k shunt, load pulsed 0/100u at 50% duty
* load on: vout 0.5 V, pin 120 uW, pout 50 uW; load off: vout 2/3 V, pin 53.33 uW, pout 0
* ratio of means 25/86.667 = 28.846 %, where a mean of ratios would give 20.83 %
vsupply src 0 0.8
vsense src in 0
r1 in out 2k
r2 out 0 10k
vloadsense out ld 0
iload ld 0 pulse(0 100u 0 1p 1p 0.5u 1u)

.control
set num_threads=1
tran 1n 4u
set wr_singlescale
set wr_vecnames
let vout = v(out)
let iload = i(vloadsense)
let vin = v(in)
let iin = i(vsense)
wrdata efficiency.txt vout iload vin iin
.endc
.end
