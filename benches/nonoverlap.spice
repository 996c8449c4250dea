hoswake nonoverlap phases, dead time and stop timing

* supply, enable and stop through their real impedances
* the supply ramps from 0 V as VSW does behind the power gate. A supply present at
* the operating point lets the solver settle on the balanced state of the ring.
vsupply vsw_src 0 pwl(0 0 2n {vdd})
rsupply vsw_src vsw_r 10
vsense vsw_r vsw 0
csupply vsw 0 5p
venable en_src 0 pwl(0 0 10n 0 11n {vctl})
renable en_src en 1k
vbufenable enb_src 0 0
rbufenable enb_src enb 1k

* stop after runs of 150 ns plus 2.7 ns per cycle, each followed by 100 ns of rest
* the 20 stops fall at spread points of the running period at every corner.
vstop stop_src 0 pwl(0 0 161.00n 0 162.00n 1.0 261.00n 1.0 262.00n 0 414.70n 0 415.70n 1.0
+ 514.70n 1.0 515.70n 0 671.10n 0 672.10n 1.0 771.10n 1.0 772.10n 0 930.20n 0 931.20n 1.0
+ 1030.20n 1.0 1031.20n 0 1192.00n 0 1193.00n 1.0 1292.00n 1.0 1293.00n 0
+ 1456.50n 0 1457.50n 1.0 1556.50n 1.0 1557.50n 0 1723.70n 0 1724.70n 1.0
+ 1823.70n 1.0 1824.70n 0 1993.60n 0 1994.60n 1.0 2093.60n 1.0 2094.60n 0
+ 2266.20n 0 2267.20n 1.0 2366.20n 1.0 2367.20n 0 2541.50n 0 2542.50n 1.0
+ 2641.50n 1.0 2642.50n 0 2819.50n 0 2820.50n 1.0 2919.50n 1.0 2920.50n 0
+ 3100.20n 0 3101.20n 1.0 3200.20n 1.0 3201.20n 0 3383.60n 0 3384.60n 1.0
+ 3483.60n 1.0 3484.60n 0 3669.70n 0 3670.70n 1.0 3769.70n 1.0 3770.70n 0
+ 3958.50n 0 3959.50n 1.0 4058.50n 1.0 4059.50n 0 4250.00n 0 4251.00n 1.0
+ 4350.00n 1.0 4351.00n 0 4544.20n 0 4545.20n 1.0 4644.20n 1.0 4645.20n 0
+ 4841.10n 0 4842.10n 1.0 4941.10n 1.0 4942.10n 0 5140.70n 0 5141.70n 1.0
+ 5240.70n 1.0 5241.70n 0 5443.00n 0 5444.00n 1.0)
rstop stop_src stop 1k
* input monitor's call held off
vlowin lowin_src 0 0
rlowin lowin_src lowin 1k

xring vsw 0 en stop lowin ck run tap ring_osc
xphase vsw 0 ck run p1 p2 tap nonoverlap

* buffers, flying-capacitor plates and macro wiring
xbuf1 vsw 0 enb p1 ph1 taper
xbuf2 vsw 0 enb p2 ph2 taper
xplate1 ph1 0 cap_cmim w=38u l=38u
xplate2 ph2 0 cap_cmim w=38u l=38u
cph1 ph1 0 100f
cph2 ph2 0 100f
cp1 p1 0 3f
cp2 p2 0 3f
ctap tap 0 3f

.control
set num_threads=1
save vsw p1 p2
tran 0.05n 5543n 0 0.2n

let half = 0.5 * v(vsw)[length(v(vsw)) - 1]

* the ring's latch settles while the supply rises with EN low, so the figures
* count from EN, as VSW rises only after EN in the macro
let start = 10n

* running period and dead times, first run
meas tran t_start when v(p1)=$&half rise=2 td=$&start
meas tran t_end when v(p1)=$&half rise=4 td=$&start
let period_ns = 1e9 * (t_end - t_start) / 2
* each dead time from a phase's fall to the next rise of the other
meas tran fall_1 when v(p1)=$&half fall=2 td=$&start
meas tran rise_2 when v(p2)=$&half rise=1 td=$&fall_1
meas tran fall_2 when v(p2)=$&half fall=2 td=$&start
meas tran rise_1 when v(p1)=$&half rise=1 td=$&fall_2
let dead_12_ns = 1e9 * (rise_2 - fall_1)
let dead_21_ns = 1e9 * (rise_1 - fall_2)
let dead_ns = min(dead_12_ns, dead_21_ns)
let dead_pct = 100 * dead_ns / period_ns

* both phases high at once anywhere in the run
let running = time ge start
let lower = 0.5 * (v(p1) + v(p2) - abs(v(p1) - v(p2))) * running
let overlap_v = vecmax(lower)

* shortest pulses over every stop and restart
let high1 = v(p1) gt half
let high2 = v(p2) gt half
let points = length(high1)
let rises1 = high1[1, points - 1] * (1 - high1[0, points - 2]) * running[1, points - 1]
let rises2 = high2[1, points - 1] * (1 - high2[0, points - 2]) * running[1, points - 1]
let count1 = mean(rises1) * (points - 1)
let count2 = mean(rises2) * (points - 1)
* p2 rests high, so its last pulse has no fall and is left out
let count2 = count2 - high2[points - 1]
let widths = vector(2)
let phase = 0
while phase lt 2
  if phase eq 0
    let wave = v(p1)
    let count = count1
  else
    let wave = v(p2)
    let count = count2
  end
  let least = 0
  if count gt 0.5
    let least = 1e3
    let k = 1
    while k le count
      meas tran up when wave=$&half rise=$&k td=$&start
      meas tran down when wave=$&half fall=1 td=$&up
      let width = 1e9 * (down - up)
      if width lt least
        let least = width
      end
      let k = k + 1
    end
  end
  let widths[phase] = least
  let phase = phase + 1
end
let min_p1_ns = widths[0]
let min_p2_ns = widths[1]

* shortest pulse against half the running period
let phase_pct = 100 * min(min_p1_ns, min_p2_ns) / (0.5 * period_ns)

* rest after the last stop
meas tran p1_rest_v find v(p1) at=5533n
meas tran p2_rest_v find v(p2) at=5533n

print period_ns dead_12_ns dead_21_ns dead_ns dead_pct overlap_v count1 count2 min_p1_ns min_p2_ns phase_pct p1_rest_v p2_rest_v
.endc
.end
