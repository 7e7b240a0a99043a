efuse_read reads enabled early after the supply ramps up, and the time READY rises
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
xdut vdd 0 fuse rden q ready vdd 0 0 0 0 efuse_read
.param coarse=200n fine=0.25n edge=1n current_least=0.1
.csparam supply={vdd}
.csparam coarse={coarse}
.csparam fine={fine}
.csparam edge={edge}
.csparam current_least={current_least}

* FUSE MODEL
* sel = 0 picks the 5 kohm blown fuse and sel = 1 the intact strip.
xstrip vdd strip 0 rsil w=0.5u l=13.52u m=1 b=0
rbench vdd bench 5k
vsel sel 0 dc 0
bstrip strip fuse i = v(strip, fuse) * v(sel) * 1000
bbench bench fuse i = v(bench, fuse) * (1 - v(sel)) * 1000

* READ ENABLE
* The first run reads once at 19.8 us, to time the strobe. The second run's reads are set in
* the control block.
vrd rden 0 pwl(0 0 19.8u 0 19.8001u {vdd} 19.85u {vdd} 19.8501u 0)

* TIME STEP
* Each edge of these pulse trains is a breakpoint, so the steps stay below fine from 1 ns before
* to 2 ns after the strobe of each read that READY may let through. They start after the run
* until the control block moves them.
vtick1 tick1 0 pulse(0 1 1 0.1n 0.1n 0.1n 0.4n 20)
vtick2 tick2 0 pulse(0 1 1 0.1n 0.1n 0.1n 0.4n 20)
vtick3 tick3 0 pulse(0 1 1 0.1n 0.1n 0.1n 0.4n 20)
vtick4 tick4 0 pulse(0 1 1 0.1n 0.1n 0.1n 0.4n 20)
vtick5 tick5 0 pulse(0 1 1 0.1n 0.1n 0.1n 0.4n 20)
vtick6 tick6 0 pulse(0 1 1 0.1n 0.1n 0.1n 0.4n 20)
vtick7 tick7 0 pulse(0 1 1 0.1n 0.1n 0.1n 0.4n 20)
vtick8 tick8 0 pulse(0 1 1 0.1n 0.1n 0.1n 0.4n 20)
vtick9 tick9 0 pulse(0 1 1 0.1n 0.1n 0.1n 0.4n 20)
vtick10 tick10 0 pulse(0 1 1 0.1n 0.1n 0.1n 0.4n 20)
vtick11 tick11 0 pulse(0 1 1 0.1n 0.1n 0.1n 0.4n 20)
vtick12 tick12 0 pulse(0 1 1 0.1n 0.1n 0.1n 0.4n 20)
vtick13 tick13 0 pulse(0 1 1 0.1n 0.1n 0.1n 0.4n 20)
vtick14 tick14 0 pulse(0 1 1 0.1n 0.1n 0.1n 0.4n 20)
rtick1 tick1 0 1k
rtick2 tick2 0 1k
rtick3 tick3 0 1k
rtick4 tick4 0 1k
rtick5 tick5 0 1k
rtick6 tick6 0 1k
rtick7 tick7 0 1k
rtick8 tick8 0 1k
rtick9 tick9 0 1k
rtick10 tick10 0 1k
rtick11 tick11 0 1k
rtick12 tick12 0 1k
rtick13 tick13 0 1k
rtick14 tick14 0 1k

.control
set num_threads=1

* RAMP AND READY
* READY must be high from 15 us on. The read at 19.8 us times the strobe and gives the settled
* drop over the reference resistor. Vectors are lost with each new transient, so what the
* second run needs is kept in shell variables.
tran 1n 20u 0 $&coarse
let half = $&supply / 2
meas tran ready_low min v(ready) from=15u to=20u
set ready_ok = 0
if ready_low gt half
  set ready_ok = 1
  meas tran ready_rise when v(ready)=half rise=last
  meas tran strobe_rise when v(xdut.clk)=half td=19.8u rise=1
  let drop = v(vdd) - v(xdut.rn)
  meas tran drop_settled find drop at=strobe_rise
  let t_ready_us = (ready_rise - 1u) * 1e6
  print t_ready_us
  let strobe_delay = strobe_rise - 19.8u
  let window = strobe_delay - 1n
  let late = ready_rise - 0.5u
  let period = 4 * $&fine
  let pulses = ceil(3n / period)
  set strobe_delay = "$&strobe_delay"
  set window = "$&window"
  set late = "$&late"
  set drop_settled = "$&drop_settled"
  set train_shape = ( $&fine $&fine $&fine "$&period" "$&pulses" )

  * READ TIMES
  * The reads come 0.2, 1, 3, 5, 7 and 10 us after the ramp, and once more 0.5 us after READY
  * rose in the first run; that time moves behind a fixed one that it would overlap. READY rises
  * up to 0.2 us apart in the two runs, because their time steps differ. A time from 0.5 us
  * before READY on holds a blown read and an intact one 0.1 us later, so the intact read must
  * clear the bit that the blown read set. An earlier time holds an intact read alone, because
  * with READY low the strobe is held and the latch cleared whatever the fuse, and an intact fuse
  * is what a read without current gets wrong.
  compose fixed values 1.2u 2u 4u 6u 8u 11u
  let after_ready = ceil((ready_rise + 0.5u) / 10n) * 10n
  let index = 0
  while index lt length(fixed)
    if abs(after_ready - fixed[index]) lt 0.25u
      let after_ready = fixed[index] + 0.3u
    end
    let index = index + 1
  end
  set after_ready = "$&after_ready"
  let t_read_after_us = (after_ready - 1u) * 1e6
  print t_read_after_us
  set times = ( )
  set placed = 0
  let index = 0
  while index lt length(fixed)
    if $placed eq 0
      if after_ready lt fixed[index]
        set times = ( $times $after_ready )
        set placed = 1
      end
    end
    let time = fixed[index]
    set times = ( $times "$&time" )
    let index = index + 1
  end
  if $placed eq 0
    set times = ( $times $after_ready )
  end

  * READ ENABLE, FUSE AND TIME STEP
  * The fuse is intact but for each blown read, from the end of the read before to its own end.
  * Reads that may strobe take the fine steps.
  set enable = ( 0 0 )
  set select = ( 0 1 )
  set reads = ( )
  set blown = ( )
  let previous = 0.5u
  let train = 0
  foreach start $times
    let first = $start
    if first gt $late
      let second = first + 0.1u
      set reads = ( $reads "$&first" "$&second" )
      set blown = ( $blown 1 0 )
      let previous_down = previous + $&edge
      let first_down = first + 50n + $&edge
      let first_back = first_down + $&edge
      set select = ( $select "$&previous" 1 "$&previous_down" 0 "$&first_down" 0 "$&first_back" 1 )
    else
      set reads = ( $reads "$&first" )
      set blown = ( $blown 0 )
    end
    foreach read $reads
      let read_start = $read
      if read_start ge first
        let read_up = read_start + $&edge
        let read_end = read_start + 50n
        let read_down = read_end + $&edge
        set enable = ( $enable "$&read_start" 0 "$&read_up" $&supply "$&read_end" $&supply "$&read_down" 0 )
        if first gt $late
          let train = train + 1
          set train = "$&train"
          let tick = read_start + $window
          alter vtick$train pulse = [ 0 1 $&tick $train_shape ]
        end
        let previous = read_down
      end
    end
  end
  alter vrd pwl = [ $enable ]
  alter vsel pwl = [ $select ]
  let stop = $after_ready + 0.2u
  if stop lt 11.2u
    let stop = 11.2u
  end
  set stop = "$&stop"
end

* EARLY READS
* A read is right when READY was high during it and Q holds the fuse's bit after it, or when
* READY was low, the strobe stayed low and Q holds 0. The reads 0.5 us after READY rose must
* see READY high. A read with READY high must also find at least current_least of the settled
* read current, as the drop over the reference resistor at the strobe shows.
set early_ok = 0
if $ready_ok eq 1
  tran 1n $stop 0 $&coarse
  let half = $&supply / 2
  let drop = v(vdd) - v(xdut.rn)
  let early_ok = 1
  let ready_reads = 0
  let ready_read_ok = 1
  let current_ratio = 1
  let index = 0
  foreach read $reads
    let index = index + 1
    set index = "$&index"
    let first = $read
    let during = first + 25n
    let after = first + 95n
    let settled = first + 60n
    let strobe_at = first + $strobe_delay
    meas tran ready_at find v(ready) at=$&during
    meas tran q_at find v(q) at=$&after
    meas tran strobe_top max v(xdut.clk) from=$&first to=$&settled
    if ready_at gt half
      let ready_reads = ready_reads + 1
      meas tran drop_at find drop at=$&strobe_at
      let ratio = drop_at / $drop_settled
      let right = ((q_at gt half) eq $blown[$index]) and (ratio ge $&current_least)
      if ratio lt current_ratio
        let current_ratio = ratio
      end
      if first lt $late
        let right = 0
        echo "read at $&first s: READY rose earlier than in the first run"
      end
    else
      let right = (q_at lt half) and (strobe_top lt half)
      if first ge $after_ready
        if first lt $after_ready + 0.2u
          let ready_read_ok = 0
        end
      end
    end
    if right eq 0
      let early_ok = 0
      echo "read at $&first s is wrong: READY $&ready_at V, Q $&q_at V, strobe up to $&strobe_top V"
    end
  end
  if ready_read_ok eq 0
    let early_ok = 0
    echo "READY was low in a read 0.5 us after it rose in the first run"
  end
  meas tran second_rise when v(ready)=half rise=last
  let t_ready_moved_ns = (second_rise - $late - 0.5u) * 1e9
  print ready_reads ready_read_ok current_ratio t_ready_moved_ns
  set early_ok = "$&early_ok"
else
  echo "no READY time, because READY is low within 15 to 20 us"
end
let early_ok = $early_ok
print early_ok
.endc
.end
