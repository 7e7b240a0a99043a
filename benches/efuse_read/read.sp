efuse_read reads of a blown and an intact fuse, read time and trip resistance from either latch state
vdd vdd 0 {vdd}
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
xdut vdd 0 fuse rden q ready t4 t3 t2 t1 t0 efuse_read
.csparam supply={vdd}

* LATCH PRESET
* Every transient starts from an operating point, where a bench switch holds Q at the preset bit
* until 0.1 ns. Left free, the operating point of mismatch sample 3 at fast_cold held Q and QN
* both near 0.7 V, and the transient that followed stopped on a time step too small.
vpreset preset 0 0
vhold hold 0 pwl(0 1 0.1n 0)
spreset preset q hold 0 presetswitch
.model presetswitch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* FUSE MODEL
* Both fuses hang from VDD through ideal switches, so the reads can change fuses within one
* transient and each read starts from the bit that the previous one left in the latch.
* sel = 1 picks the intact strip and sel = 0 the bench resistance.
xstrip vdd strip 0 rsil w=0.5u l=13.52u m=1 b=0
rbench vdd bench 5k
vsel sel 0 pwl(0 0 100n 0 100.1n 1 200n 1 200.1n 0)
bstrip strip fuse i = v(strip, fuse) * v(sel) * 1000
bbench bench fuse i = v(bench, fuse) * (1 - v(sel)) * 1000

* STRIP PROBE
* At the operating point the strip is off the fuse node and carries 50 uA from this source alone,
* so its own resistance at the corner and temperature is the drop over it divided by 50 uA.
iprobe strip 0 pwl(0 50u 0.1n 0)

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

* STRIP RESISTANCE
* Below 1 ohm the drop is rounding, and the probe drove no current.
let r_strip_ohm = (v(vdd)[0] - v(strip)[0]) / 50u
set r_strip = "$&r_strip_ohm"
if r_strip_ohm gt 1
  print r_strip_ohm
else
  echo "no strip resistance, because the strip showed no drop"
end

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
* read enable of a trial and a cleared latch. Vectors are lost with each new transient, so the
* results are kept in shell variables.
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
* It starts from its own operating point, like the first read after power-up. Nothing drives the
* read mirror's sources SF and SR, the comparator tail X and the strobe gate's node AX while RDEN
* is low, and they take microseconds to return after a read, so a trial that followed another in
* the same transient would trip at a higher resistance. The operating point leaves them at the
* same voltages in every trial of a run.
alter @vsel[pwl] = [ 0 0 1u 0 ]
alter @vrd[pwl] = [ 0 0 5n 0 5.1n $&supply 55n $&supply 55.1n 0 ]

* SEARCH FROM A CLEARED LATCH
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
  print rtrip_repeat_ok

  * SEARCH FROM A SET LATCH
  * Rtrip from a set latch lies near the first, so this search starts from the first search's
  * last bracket. While an end of the bracket reads wrong, the bracket moves out past it by a
  * step that squares at every move, and is then halved back to the first bracket's ratio. 5 kohm
  * and 200 ohm bound it, and each must read right once the bracket reaches it.
  alter @vpreset[dc] = $&supply
  let ratio = $high / $low
  set ratio = "$&ratio"
  set step = $ratio
  set low_set = $low
  set high_set = $high
  set low_read = 0
  set high_read = 0
  set searching = 1
  set trials = 0
  while $searching eq 1
    if $high_read eq 0
      set trial = $high_set
    else
      if $low_read eq 0
        set trial = $low_set
      else
        let middle = sqrt($low_set * $high_set)
        set trial = "$&middle"
      end
    end
    alter rbench = $trial
    tran 1n 65n
    meas tran trial_q find v(q) at=64n
    let blown = trial_q gt $&supply / 2
    set trial_blown = "$&blown"

    * BRACKET UPDATE
    if $high_read eq 0
      if $trial_blown eq 1
        set high_read = 1
      else
        if $high_set ge 5000
          set search_ok = 0
          set searching = 0
        end
        set low_set = $high_set
        set low_read = 1
        let next = $high_set * $step
        if next gt 5000
          let next = 5000
        end
        set high_set = "$&next"
        let next = $step * $step
        set step = "$&next"
      end
    else
      if $low_read eq 0
        if $trial_blown eq 0
          set low_read = 1
        else
          if $low_set le 200
            set search_ok = 0
            set searching = 0
          end
          set high_set = $low_set
          let next = $low_set / $step
          if next lt 200
            let next = 200
          end
          set low_set = "$&next"
          let next = $step * $step
          set step = "$&next"
        end
      else
        if $trial_blown eq 1
          set high_set = $trial
        else
          set low_set = $trial
        end
      end
    end
    if ($high_read eq 1) and ($low_read eq 1)
      if $high_set / $low_set lt $ratio * 1.0001
        set searching = 0
      end
    end

    * A search that has not closed in 24 trials fails.
    let next = $trials + 1
    set trials = "$&next"
    if ($searching eq 1) and ($trials ge 24)
      set search_ok = 0
      set searching = 0
    end
  end
end

if $search_ok eq 1
  * WORSE MARGIN
  let rtrip_q0_ohm = sqrt($low * $high)
  let rtrip_q1_ohm = sqrt($low_set * $high_set)
  let rtrip_low = rtrip_q0_ohm
  let rtrip_high = rtrip_q1_ohm
  if rtrip_q1_ohm lt rtrip_q0_ohm
    let rtrip_low = rtrip_q1_ohm
    let rtrip_high = rtrip_q0_ohm
  end
  let margin = rtrip_low / 200
  let rtrip_ohm = rtrip_low
  if 5000 / rtrip_high lt margin
    let margin = 5000 / rtrip_high
    let rtrip_ohm = rtrip_high
  end
  print rtrip_q0_ohm rtrip_q1_ohm rtrip_ohm margin
  if $r_strip gt 1
    let margin_own_fuse = rtrip_low / $r_strip
    if 5000 / rtrip_high lt margin_own_fuse
      let margin_own_fuse = 5000 / rtrip_high
    end
    print margin_own_fuse
  end
else
  echo "no trip resistance, because 200 ohm must read intact and 5 kohm blown from either latch state"
end
.endc
.end
