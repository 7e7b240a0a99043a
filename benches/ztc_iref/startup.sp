ztc_iref start-up from supply ramps of 1 us and 1 ms
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vout iout 0 0.6
xdut vdd 0 iout vdd 0 0 0 0 ztc_iref

* START NEAR THE LIVE STATE
* Only the operating point uses this guess; the ramps start from a supply of 0 V.
.nodeset v(xdut.vgb)=0.45 v(xdut.vr)=0.45 v(xdut.pg)={vdd-0.6} v(xdut.nd)={vdd-0.6}
+ v(xdut.nb)=0.27 v(xdut.nt)=0.2 v(xdut.s)=0

.control
set num_threads=1

* LIVE OPERATING POINT
* A reference that never starts settles on its leakage, so the settling time alone
* would pass. The final current must also be within 1 % of the live operating
* point, and above 2.5 uA, or the figure is the whole 60 us window.
op
let ilive = i(vout)
let vfinal = v(vdd)
set live_current = "$&ilive"
set supply = "$&vfinal"

* FAST RAMP
* The simulator's step is held to 50 ns. The settling time is the first sample inside the
* band, so it may read up to one step late.
tran 50n 61u
let tramp = 1e-6
let io = i(vout)
let t = time
let n = length(io)
let ifinal = io[n - 1]
let k = n - 1
let tout = 0
while k ge 0
  if abs(io[k] - ifinal) gt 0.01 * abs(ifinal)
    let tout = t[k + 1]
    break
  end
  let k = k - 1
end
let start_error_pct = abs(ifinal / $live_current - 1) * 100
let start_ok = (start_error_pct le 1) and (ifinal gt 2.5e-6)
let t_start_us = 60
if start_ok
  let t_start_us = 0
  if tout gt tramp
    let t_start_us = (tout - tramp) * 1e6
  end
end
print start_ok start_error_pct t_start_us

* SLOW RAMP
* The step is held to 200 ns, and the settling time may read up to one step late.
alter @vdd[pwl] = [ 0 0 1m $supply ]
tran 200n 1.06m
let tramp = 1e-3
let io = i(vout)
let t = time
let n = length(io)
let ifinal = io[n - 1]
let k = n - 1
let tout = 0
while k ge 0
  if abs(io[k] - ifinal) gt 0.01 * abs(ifinal)
    let tout = t[k + 1]
    break
  end
  let k = k - 1
end
let start_slow_error_pct = abs(ifinal / $live_current - 1) * 100
let start_slow_ok = (start_slow_error_pct le 1) and (ifinal gt 2.5e-6)
let t_start_slow_us = 60
if start_slow_ok
  let t_start_slow_us = 0
  if tout gt tramp
    let t_start_slow_us = (tout - tramp) * 1e6
  end
end
print start_slow_ok start_slow_error_pct t_start_slow_us
.endc
.end
