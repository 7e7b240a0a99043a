efuse_read READY held off on a 1 us supply ramp until the read current flows
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
xdut vdd 0 fuse rden q ready vdd 0 0 0 0 efuse_read
.param vdd_low=1.08 current_least=0.1 read_first=1u read_later=1.02u
.csparam supply={vdd}
.csparam vdd_low={vdd_low}
.csparam current_least={current_least}
.csparam read_first={read_first}
.csparam read_later={read_later}

* FUSE
* The fuse is blown: 5 kohm from FUSE to VDD. A read without current must not read it as 1.
rfuse vdd fuse 5k

* READ ENABLE AND LOADS
* A kit buffer drives RDEN from a 50 ns pulse; kit inverters load READY and Q. The first run
* enables the read when VDD reaches its final value, the second run 20 ns later.
vrd rden_in 0 pwl(0 0 1u 0 1.0001u {vdd} 1.05u {vdd} 1.0501u 0)
xbuf rden rden_in vdd 0 sg13g2_buf_2
xready ready_b ready vdd 0 sg13g2_inv_1
xq q_b q vdd 0 sg13g2_inv_1

* READ CURRENT
* XPROBE is drawn like the read path's diode XMD and takes its gate, so it carries a tenth of the
* current of each read branch.
vprobe vdd probe 0
xprobe probe xdut.iref 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1

.control
set num_threads=1

* FIRST RUN
* The transient runs on until the current has settled, 20 us, in steps of at most 5 ns. READY is
* judged at every step from VDD reaching vdd_low until the current reaches current_least of its
* settled value, against half the supply at that step.
tran 1n 20u 0 5n
let in_range = 1u * $&vdd_low / $&supply
let current = i(vprobe)
meas tran current_settled find current at=20u
let least = $&current_least * current_settled

* The read enable's edge lifts the probe's current through current_least for a moment at
* fast_high_res, so the last rising crossing is taken.
meas tran t_current when current=$&least rise=last
let t_current_us = t_current * 1e6
let above_half = v(ready) - v(vdd) / 2
let held_off_ok = 1
if t_current gt in_range
  meas tran ready_above max above_half from=$&in_range to=$&t_current
  if ready_above ge 0
    let held_off_ok = 0
    echo "READY rose above half the supply while the read current was below its least"
  end
else
  let ready_above = -1
end
let read_start = $&read_first
let read_end = read_start + 50n
let after = read_start + 100n
meas tran strobe_first max v(xdut.clk) from=$&read_start to=$&after
meas tran q_first find v(q) at=$&after
meas tran current_first find current at=$&read_end
let current_first_ratio = current_first / current_settled
if strobe_first ge $&supply / 2
  let held_off_ok = 0
  echo "the strobe rose in the read enabled at $&read_start s"
end
if q_first ge $&supply / 2
  let held_off_ok = 0
  echo "Q was high after the read enabled at $&read_start s"
end
set held_off_first = "$&held_off_ok"
print current_settled t_current_us ready_above current_first_ratio strobe_first q_first

* SECOND RUN
* The same ramp with the read enabled 20 ns later; the run ends 100 ns after the read. Vectors
* are lost with each new transient, so what the second run needs is kept in shell variables.
let later = $&read_later
let later_up = later + 0.1n
let later_end = later + 50n
let later_down = later_end + 0.1n
let stop = later + 100n
let window_end = stop
if t_current lt stop
  let window_end = t_current
end
set later = "$&later"
set stop = "$&stop"
set in_range = "$&in_range"
set window_end = "$&window_end"
alter vrd pwl = [ 0 0 $&later 0 $&later_up $&supply $&later_end $&supply $&later_down 0 ]
tran 1n $stop 0 5n
let held_off_ok = $held_off_first
let above_half = v(ready) - v(vdd) / 2
let ready_above_later = -1
if $window_end gt $in_range
  meas tran ready_above_later max above_half from=$in_range to=$window_end
end
if ready_above_later ge 0
  let held_off_ok = 0
  echo "READY rose above half the supply in the second run while the read current was below its least"
end
meas tran strobe_later max v(xdut.clk) from=$later to=$stop
meas tran q_later find v(q) at=$stop
if strobe_later ge $&supply / 2
  let held_off_ok = 0
  echo "the strobe rose in the read enabled at $later s"
end
if q_later ge $&supply / 2
  let held_off_ok = 0
  echo "Q was high after the read enabled at $later s"
end
print ready_above_later strobe_later q_later
print held_off_ok
.endc
.end
