gmc_filter power-up as in the startup bench, with steps of at most 10 ns on the fast ramp and 100 ns on the slow one
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vin vin 0 0.6
xdut vdd 0 vin vout vdd 0 0 0 0 gmc_filter

.control
set num_threads=1

* LIVE OPERATING POINT
* The bias shows in the supply current, which is the generator's current and its copies into the
* two tails; with VIN held at the common mode no signal current flows. A generator that never
* starts settles on its leakage, so the operating point must also draw more than 5 uA, under half
* the least supply current of the trimmed filter (12 uA).
op
let idd_op = -i(vdd)
let vout_op = v(vout)
let supply_v = v(vdd)
set idd_live = "$&idd_op"
set vout_live = "$&vout_op"
set supply = "$&supply_v"
let idd_live_ua = idd_op * 1e6
print idd_live_ua
set live = 0
if idd_op gt 5e-6
  set live = 1
end

* FAST RAMP
* Trapezoidal integration leaves an undamped ringing in the current of the capacitors between
* the bench's sources (1 uA in the supply current at slow_hot and -40 C), so the ramps are
* integrated by Gear, whose settled current equals the operating point's.
option method=gear
* The band is 1 % of the live supply current and 1 mV on VOUT. The settling time runs from the
* end of the ramp to the first point of the last stretch inside the band, which must reach the
* end of the window; a run that ends outside the band reads as the whole 30 us window.
tran 10n 31u
let tramp = 1e-6
let idd = -i(vdd)
let outside = (abs(idd - $idd_live) gt 0.01 * $idd_live) | (abs(v(vout) - $vout_live) gt 1e-3)
let n = length(time)
let index = vector(n)
let last = vecmax(outside * (index + 1)) - 1
let start_ok = $live and (last lt n - 1)
let t_start_us = 30
if start_ok
  let t_start_us = 0
  let settled_at = time[last + 1]
  if settled_at gt tramp
    let t_start_us = (settled_at - tramp) * 1e6
  end
end
print start_ok t_start_us

* SLOW RAMP
alter @vdd[pwl] = [ 0 0 1m $supply ]
tran 100n 1.03m
let tramp = 1e-3
let idd = -i(vdd)
let outside = (abs(idd - $idd_live) gt 0.01 * $idd_live) | (abs(v(vout) - $vout_live) gt 1e-3)
let n = length(time)
let index = vector(n)
let last = vecmax(outside * (index + 1)) - 1
let start_slow_ok = $live and (last lt n - 1)
let t_start_slow_us = 30
if start_slow_ok
  let t_start_slow_us = 0
  let settled_at = time[last + 1]
  if settled_at gt tramp
    let t_start_slow_us = (settled_at - tramp) * 1e6
  end
end
print start_slow_ok t_start_slow_us
.endc
.end
