.subckt efuse_read VDD VSS FUSE RDEN Q READY TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0]

* READ CURRENT
* The reference is taken to start start_us after time 0 and to reach its current ramp_us later.
* The start and READY come from sources with breakpoints, so that the long time steps of the
* power-up benches cannot pass them. The same current flows through the fuse and through the
* reference resistor r_trip at RN.
vstarted started VSS pwl(0 0 {start_us * 1e-6 + 1e-12} 0 {start_us * 1e-6 + max(ramp_us * 1e-6, 1e-9)} 1)
bread FUSE VSS i = {i_read} * (v(RDEN, VSS) > {vdd / 2}) * v(started, VSS)
rref VDD RN {r_trip}
bref RN VSS i = {i_read} * (v(RDEN, VSS) > {vdd / 2}) * v(started, VSS)

* READY
* READY rises ready_us after time 0, and is high from the start where ready_us is 0. With gate = 1 it holds off the strobe and the decision, and
* with clear_unready = 1 it clears the latch while it is low.
vready READY VSS pwl(0 {vdd * (ready_us <= 0)} {ready_us * 1e-6 + 1e-12} {vdd * (ready_us <= 0)} {ready_us * 1e-6 + 1e-9} {vdd})
bgate gate VSS v = {gate} > 0.5 ? v(READY, VSS) > {vdd / 2} : 1

* STROBE TIMER
* The timer node rises 1 V a nanosecond while RDEN is high and falls back with a 0.2 ns time
* constant while it is low.
ctimer timer VSS 1p
btimer VSS timer i = v(RDEN, VSS) > {vdd / 2} ? 1m : -5m * v(timer, VSS)

* STROBE
* The read bench probes CLK only to place its fine time steps, so it rises delay_strobe ns after
* RDEN whatever the decision delays.
bclk CLK VSS v = {vdd} * (v(timer, VSS) > {delay_strobe}) * v(gate, VSS)

* HELD BIT
* The held node follows the latch while RDEN is low and keeps the bit that the read started from.
cheld held VSS 1p
bheld VSS held i = 10m * (1 - v(enable, VSS)) * (v(state, VSS) - v(held, VSS))

* DECISION
* A fuse that drops more than the reference resistor is blown; from a set latch the trip
* resistance is r_trip_set in place of r_trip. Without current the decision is early_bit. The set
* and clear inputs act from their delays after RDEN rises until RDEN falls.
bblown blown VSS v = v(started, VSS) < 1e-3 ? {early_bit} :
+ v(VDD, FUSE) > v(VDD, RN) * (1 + ({r_trip_set} / {r_trip} - 1) * (v(held, VSS) > 0.5))
benable enable VSS v = (v(RDEN, VSS) > {vdd / 2}) * v(gate, VSS)
bset set VSS v = v(enable, VSS) * v(blown, VSS) * (v(timer, VSS) > {delay_rise})
bclear clear VSS v = {clear_enable} * v(enable, VSS) * (1 - v(blown, VSS)) * (v(timer, VSS) > {delay_fall})
breset reset VSS v = {clear_unready} * (v(READY, VSS) < {vdd / 2})

* LATCH
* The state node holds between 0 and 1 V on its capacitor and starts at q_start. Q drives out
* through 1 kohm, and the state follows Q weakly, so a bench that holds Q at the operating point
* sets the state there.
clatch state VSS 1p
rlatch state VSS 1T
blatch VSS state i = 10m * (v(set, VSS) * (1 - v(state, VSS)) - (v(clear, VSS) + v(reset, VSS)) * v(state, VSS))
+ + 1u * (v(Q, VSS) / {vdd} - v(state, VSS))
bstart VSS state i = {q_start} * (time < 1e-12) * (1 - v(state, VSS))
bq qdrive VSS v = v(VDD, VSS) * (v(state, VSS) > 0.5)
rq qdrive Q 1k
.ends
