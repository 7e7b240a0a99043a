rom_sense pattern read of all 16 words at trim code 16, then the reference, cell and leakage currents of every bitline
vdd vdd 0 {vdd}
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
xdut vdd 0 wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0 pre sae
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 t4 t3 t2 t1 t0 rom_sense
.csparam supply={vdd}

* READS
* Word w is read from 5w ns. The bitlines precharge from 0.2 to 1.1 ns, the word line and SAE
* rise at 1.2 ns, and Q is captured when SAE falls at 4.9 ns, 3.7 ns after the word line, against
* the longest access time of 2.8 ns after extraction (slow_hot, -40 C).
vpre pre 0 pulse({vdd} 0 0.2n 0.1n 0.1n 0.8n 5n 16)
vsae sae 0 pulse(0 {vdd} 1.2n 0.1n 0.1n 3.6n 5n 16)
vwl0 wl0 ws0 pulse(0 {vdd} 1.2n 0.1n 0.1n 3.7n 200n)
vwl1 wl1 ws1 pulse(0 {vdd} 6.2n 0.1n 0.1n 3.7n 200n)
vwl2 wl2 ws2 pulse(0 {vdd} 11.2n 0.1n 0.1n 3.7n 200n)
vwl3 wl3 ws3 pulse(0 {vdd} 16.2n 0.1n 0.1n 3.7n 200n)
vwl4 wl4 ws4 pulse(0 {vdd} 21.2n 0.1n 0.1n 3.7n 200n)
vwl5 wl5 ws5 pulse(0 {vdd} 26.2n 0.1n 0.1n 3.7n 200n)
vwl6 wl6 ws6 pulse(0 {vdd} 31.2n 0.1n 0.1n 3.7n 200n)
vwl7 wl7 ws7 pulse(0 {vdd} 36.2n 0.1n 0.1n 3.7n 200n)
vwl8 wl8 ws8 pulse(0 {vdd} 41.2n 0.1n 0.1n 3.7n 200n)
vwl9 wl9 ws9 pulse(0 {vdd} 46.2n 0.1n 0.1n 3.7n 200n)
vwl10 wl10 ws10 pulse(0 {vdd} 51.2n 0.1n 0.1n 3.7n 200n)
vwl11 wl11 ws11 pulse(0 {vdd} 56.2n 0.1n 0.1n 3.7n 200n)
vwl12 wl12 ws12 pulse(0 {vdd} 61.2n 0.1n 0.1n 3.7n 200n)
vwl13 wl13 ws13 pulse(0 {vdd} 66.2n 0.1n 0.1n 3.7n 200n)
vwl14 wl14 ws14 pulse(0 {vdd} 71.2n 0.1n 0.1n 3.7n 200n)
vwl15 wl15 ws15 pulse(0 {vdd} 76.2n 0.1n 0.1n 3.7n 200n)

* WORD SELECT
* In the sweeps each word line is raised by a second source in series, which follows vword.
* vword at -1 raises none.
vword word 0 -1
bws0 ws0 0 v = {vdd} * (abs(v(word) - 0) < 0.5)
bws1 ws1 0 v = {vdd} * (abs(v(word) - 1) < 0.5)
bws2 ws2 0 v = {vdd} * (abs(v(word) - 2) < 0.5)
bws3 ws3 0 v = {vdd} * (abs(v(word) - 3) < 0.5)
bws4 ws4 0 v = {vdd} * (abs(v(word) - 4) < 0.5)
bws5 ws5 0 v = {vdd} * (abs(v(word) - 5) < 0.5)
bws6 ws6 0 v = {vdd} * (abs(v(word) - 6) < 0.5)
bws7 ws7 0 v = {vdd} * (abs(v(word) - 7) < 0.5)
bws8 ws8 0 v = {vdd} * (abs(v(word) - 8) < 0.5)
bws9 ws9 0 v = {vdd} * (abs(v(word) - 9) < 0.5)
bws10 ws10 0 v = {vdd} * (abs(v(word) - 10) < 0.5)
bws11 ws11 0 v = {vdd} * (abs(v(word) - 11) < 0.5)
bws12 ws12 0 v = {vdd} * (abs(v(word) - 12) < 0.5)
bws13 ws13 0 v = {vdd} * (abs(v(word) - 13) < 0.5)
bws14 ws14 0 v = {vdd} * (abs(v(word) - 14) < 0.5)
bws15 ws15 0 v = {vdd} * (abs(v(word) - 15) < 0.5)

* BITLINE FORCING
* After the reads a switch joins every bitline to vforce, each through its own 0 V source.
* The switches reach the inner nets BL0 to BL15, so the layout must label them in its top cell.
.model force_switch sw vt={vdd/2} vh=0.1 ron=1 roff=1e12
vclose close 0 0
vforce force 0 {vdd/2}
sf0 xdut.bl0 f0 close 0 force_switch
vf0 f0 force 0
sf1 xdut.bl1 f1 close 0 force_switch
vf1 f1 force 0
sf2 xdut.bl2 f2 close 0 force_switch
vf2 f2 force 0
sf3 xdut.bl3 f3 close 0 force_switch
vf3 f3 force 0
sf4 xdut.bl4 f4 close 0 force_switch
vf4 f4 force 0
sf5 xdut.bl5 f5 close 0 force_switch
vf5 f5 force 0
sf6 xdut.bl6 f6 close 0 force_switch
vf6 f6 force 0
sf7 xdut.bl7 f7 close 0 force_switch
vf7 f7 force 0
sf8 xdut.bl8 f8 close 0 force_switch
vf8 f8 force 0
sf9 xdut.bl9 f9 close 0 force_switch
vf9 f9 force 0
sf10 xdut.bl10 f10 close 0 force_switch
vf10 f10 force 0
sf11 xdut.bl11 f11 close 0 force_switch
vf11 f11 force 0
sf12 xdut.bl12 f12 close 0 force_switch
vf12 f12 force 0
sf13 xdut.bl13 f13 close 0 force_switch
vf13 f13 force 0
sf14 xdut.bl14 f14 close 0 force_switch
vf14 f14 force 0
sf15 xdut.bl15 f15 close 0 force_switch
vf15 f15 force 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* With trapezoidal integration the bitlines rang and Q overshot to 1.35 V (typical, 27 C; 1.27 V
* with gear), so the deck integrates with gear.
option method=gear

* OPERATING POINTS
* Gmin stepping took three quarters of the time of the current sweeps at fast_cold, 27 C, and
* direct Newton steps, with source stepping behind them, reach the same currents within 4 pA.
option gminsteps=0

* READS
* Steps of up to 0.2 ns moved the access time by at most 0.02 ns from steps of 0.1 ns (fast_cold at
* 27 C and slow_hot at -40 C, extracted) and halved the run time.
tran 0.2n 80n

* The first two bitlines are saved for the datasheet's waveforms.
wrdata pattern_reads.txt v(vdd) v(pre) v(sae) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xdut.bl0) v(xdut.bl1)

* REFERENCE AND CELL CURRENTS
* The bitlines sit at half the supply. With no word raised, the current out of a bitline is
* its reference current, and a raised 0-cell takes its own current from it.
alter vclose dc = $&supply
dc vword -1 15 1
wrdata pattern_cells.txt i(vf0) i(vf1) i(vf2) i(vf3) i(vf4) i(vf5) i(vf6) i(vf7) i(vf8) i(vf9) i(vf10) i(vf11) i(vf12) i(vf13) i(vf14) i(vf15)

* LEAKAGE
* At the supply the reference copy carries nothing, so the current into a bitline is the
* leakage of its cells.
alter vforce dc = $&supply
dc vword -1 15 1
wrdata pattern_leakage.txt i(vf0) i(vf1) i(vf2) i(vf3) i(vf4) i(vf5) i(vf6) i(vf7) i(vf8) i(vf9) i(vf10) i(vf11) i(vf12) i(vf13) i(vf14) i(vf15)
.endc
.end
