.subckt efuse_read VDD VSS FUSE RDEN Q TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0]

* READ CURRENT
* The reference is taken to start start_us after time 0.
bread FUSE VSS i = {i_read} * (v(RDEN, VSS) > {vdd / 2}) * (time >= {start_us * 1e-6})

* STROBE TIMER
* The timer node rises 1 V a nanosecond while RDEN is high and falls back with a 0.2 ns time
* constant while it is low.
ctimer timer VSS 1p
btimer VSS timer i = v(RDEN, VSS) > {vdd / 2} ? 1m : -5m * v(timer, VSS)

* STROBE
* The read bench probes CLK only to place its fine time steps, so it rises delay_strobe ns after
* RDEN whatever the decision delays.
bclk CLK VSS v = {vdd} * (v(timer, VSS) > {delay_strobe})

* HELD BIT
* The held node follows the latch while RDEN is low and keeps the bit that the read started from.
cheld held VSS 1p
bheld VSS held i = 10m * (1 - v(enable, VSS)) * (v(state, VSS) - v(held, VSS))

* DECISION
* A fuse that drops more than the trip resistance would at the read current is blown. The trip
* resistance is r_trip from a cleared latch and r_trip_set from a set one. The set and clear
* inputs act from their delays after RDEN rises until RDEN falls.
bblown blown VSS v = v(VDD, FUSE) > {i_read} * ({r_trip} + ({r_trip_set} - {r_trip}) * (v(held, VSS) > 0.5))
benable enable VSS v = v(RDEN, VSS) > {vdd / 2}
bset set VSS v = v(enable, VSS) * v(blown, VSS) * (v(timer, VSS) > {delay_rise})
bclear clear VSS v = {clear_enable} * v(enable, VSS) * (1 - v(blown, VSS)) * (v(timer, VSS) > {delay_fall})

* LATCH
* The state node holds between 0 and 1 V on its capacitor. Q drives out through 1 kohm, and the
* state follows Q weakly, so a bench that holds Q at the operating point sets the state there.
clatch state VSS 1p
blatch VSS state i = 10m * (v(set, VSS) * (1 - v(state, VSS)) - v(clear, VSS) * v(state, VSS))
+ + 1u * (v(Q, VSS) / {vdd} - v(state, VSS))
bq qdrive VSS v = v(VDD, VSS) * (v(state, VSS) > 0.5)
rq qdrive Q 1k
.ends
