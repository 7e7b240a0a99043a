efuse_read reads of a blown and an intact fuse after the supply ramps up
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
xdut vdd 0 fuse rden q ready vdd 0 0 0 0 efuse_read
.csparam supply={vdd}

* FUSE MODEL
* sel = 1 picks the intact strip and sel = 0 the 5 kohm blown fuse.
xstrip vdd strip 0 rsil w=0.5u l=13.52u m=1 b=0
rbench vdd bench 5k
vsel sel 0 pwl(0 0 20.08u 0 20.0801u 1)
bstrip strip fuse i = v(strip, fuse) * v(sel) * 1000
bbench bench fuse i = v(bench, fuse) * (1 - v(sel)) * 1000

* READ ENABLE
* The reference takes up to 14 us to start at the slow corners, so the reads begin at 20 us.
vrd rden 0 pwl(0 0 20u 0 20.0001u {vdd} 20.05u {vdd} 20.0501u 0
+ 20.1u 0 20.1001u {vdd} 20.15u {vdd} 20.1501u 0)

* TIME STEP
* The comparator needs steps below 0.1 ns. Each edge of these pulse trains is a breakpoint, so the
* steps stay short from 5 to 30 ns after each rising read enable, where the strobe rises at every
* corner, while the start-up runs with long ones.
vtick1 tick1 0 pulse(0 1 20.005u 0.1n 0.1n 0.1n 0.4n 63)
rtick1 tick1 0 1k
vtick2 tick2 0 pulse(0 1 20.105u 0.1n 0.1n 0.1n 0.4n 63)
rtick2 tick2 0 1k

* INTEGRATION
* With the trapezoidal rule the transient stopped on a time step too small at the floating node SF
* when READY rose at slow_hot and 27 C. Gear integration damps that node.
.option method=gear

.control
set num_threads=1

* RAMP AND READS
tran 1n 20.2u 0 20n
let half = $&supply / 2
meas tran held_blown find v(q) at=20.095u
meas tran held_intact find v(q) at=20.195u
let powerup_ok = (held_blown gt half) and (held_intact lt half)
print powerup_ok
.endc
.end
