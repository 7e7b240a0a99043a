efuse_read reads of a blown and an intact fuse, read time and trip resistance
vdd vdd 0 {vdd}
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
xdut vdd 0 fuse rden q ready t4 t3 t2 t1 t0 efuse_read
.csparam supply={vdd}

* LATCH START
* Every transient starts from an operating point, so the latch is cleared there. Left free, the
* operating point of mismatch sample 3 at fast_cold held Q and QN both near 0.7 V, and the
* transient that followed stopped on a time step too small.
.ic v(q)=0

* FUSE MODEL
* Both fuses hang from VDD through ideal switches, so the reads can change fuses within one
* transient and each read starts from the bit that the previous one left in the latch.
* sel = 1 picks the intact strip and sel = 0 the bench resistance.
xstrip vdd strip 0 rsil w=0.5u l=13.52u m=1 b=0
rbench vdd bench 5k
vsel sel 0 pwl(0 0 100n 0 100.1n 1 200n 1 200.1n 0)
bstrip strip fuse i = v(strip, fuse) * v(sel) * 1000
bbench bench fuse i = v(bench, fuse) * (1 - v(sel)) * 1000

* READ ENABLE
* Three 50 ns reads: blown, intact, blown
vrd rden 0 pwl(0 0 5n 0 5.1n {vdd} 55n {vdd} 55.1n 0 105n 0 105.1n {vdd} 155n {vdd} 155.1n 0
+ 205n 0 205.1n {vdd} 255n {vdd} 255.1n 0)

* TIME STEP
* Each edge of these pulse trains is a breakpoint, after which ngspice starts again with a tenth
* of the gap to the next one. vedge holds the steps below 0.05 ns over the rising strobe, and
* vintegrate below 0.1 ns while the comparator integrates. Both start after every transient until
* the trials move them to the strobe.
vedge edge 0 pulse(0 1 1u 0.05n 0.05n 0.05n 0.2n 10)
redge edge 0 1k
vintegrate integrate 0 pulse(0 1 1u 0.1n 0.1n 0.1n 0.4n 4)
rintegrate integrate 0 1k

.control
set num_threads=1

* THREE READS
* The reads lie far from the trip resistance, so steps of up to 0.25 ns do here. Steps of 0.5 ns
* made the read time up to 0.17 ns late.
tran 0.25n 300n
let vq = v(q)
let half = $&supply / 2
meas tran held1 find vq at=104n
meas tran held2 find vq at=204n
meas tran held3 find vq at=299n
let blown_ok = (held1 gt half) and (held3 gt half)
let intact_ok = held2 lt half
print intact_ok blown_ok

* READ TIME
* The output is valid at its last crossing before the next read. Each timed read starts from
* the opposite bit, so the crossing exists only when all three reads are right.
if blown_ok and intact_ok
  meas tran enable2 when v(rden)=half rise=2
  meas tran enable3 when v(rden)=half rise=3
  meas tran valid2 when vq=half fall=last from=104n to=204n
  meas tran valid3 when vq=half rise=last from=204n to=299n
  let t_read_ns = (valid2 - enable2) * 1e9
  if valid3 - enable3 gt valid2 - enable2
    let t_read_ns = (valid3 - enable3) * 1e9
  end
  print t_read_ns
else
  echo "no read time, because a read went wrong"
end

* HIGH END OF THE SEARCH
* Up to 64 ns the first read is a trial of 5 kohm: it starts from the operating point, with the
* read enable of a trial. Vectors are lost with each new transient, so the results are kept in
* shell variables.
meas tran trial_q find vq at=64n
let blown = trial_q gt half
set high_blown = "$&blown"

* STROBE WINDOW
* Near the trip resistance the comparator needs steps of about 0.01 ns while the strobe rises, or
* it can resolve the wrong way. Steps of 0.05 ns moved Rtrip by 1.4 % at fast_cold, -40 C. Every
* trial starts like the first read, so its strobe rises within 0.1 ns of the same time, and the
* fine steps run from 1 ns before that edge to 2.6 ns after it. Steps of 2 ns outside them moved
* Rtrip by 1 % at typical.
meas tran strobe when v(xdut.clk)=half rise=1
meas tran enable1 when v(rden)=half rise=1
let t_strobe_ns = (strobe - enable1) * 1e9
print t_strobe_ns
let edge_start = strobe - 1n
let integrate_start = strobe + 1n
alter @vedge[pulse] = [ 0 1 $&edge_start 0.05n 0.05n 0.05n 0.2n 10 ]
alter @vintegrate[pulse] = [ 0 1 $&integrate_start 0.1n 0.1n 0.1n 0.4n 4 ]

* TRIP RESISTANCE
* Every trial is one 50 ns read of the bench resistance, judged 9 ns after the read enable falls.
* The operating point leaves the comparator tail and the read mirror's sources floating. Where
* gmin stepping finds it, they sit at the same voltages in every transient. Source stepping starts
* from the transient before and moved Rtrip by up to 2.5 %, so the bench keeps ngspice's defaults.
alter @vsel[pwl] = [ 0 0 1u 0 ]
alter @vrd[pwl] = [ 0 0 5n 0 5.1n $&supply 55n $&supply 55.1n 0 ]

* BISECTION
* Seven halvings of the ratio 25 on a log scale leave Rtrip within 1.3 %.
set search_ok = 0
if $high_blown eq 1
  set low = 200
  set high = 5000
  repeat 7
    let middle = sqrt($low * $high)
    set trial = "$&middle"
    alter rbench = $trial
    tran 1n 65n
    meas tran trial_q find v(q) at=64n
    let blown = trial_q gt $&supply / 2
    set trial_blown = "$&blown"
    if $trial_blown eq 1
      set high = $trial
    else
      set low = $trial
    end
  end

  * LOW END OF THE SEARCH
  * A trial that read intact above 200 ohm shows the low end, so 200 ohm itself is tried only
  * when every trial read blown.
  set search_ok = 1
  if $low eq 200
    alter rbench = 200
    tran 1n 65n
    meas tran trial_q find v(q) at=64n
    if trial_q gt $&supply / 2
      set search_ok = 0
    end
  end
end

if $search_ok eq 1
  * REPEAT OF THE LAST TRIAL
  alter rbench = $trial
  tran 1n 65n
  meas tran trial_q find v(q) at=64n
  let blown = trial_q gt $&supply / 2
  let rtrip_repeat_ok = blown eq $trial_blown

  let rtrip_ohm = sqrt($low * $high)
  let margin = rtrip_ohm / 200
  if 5000 / rtrip_ohm lt margin
    let margin = 5000 / rtrip_ohm
  end
  print rtrip_ohm margin rtrip_repeat_ok
else
  echo "no trip resistance, because 200 ohm must read intact and 5 kohm blown"
end
.endc
.end
