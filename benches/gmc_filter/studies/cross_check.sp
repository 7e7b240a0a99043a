gmc_filter at a fixed code and input common mode: f0 on a fine sweep and the stopband on a fine sweep
vdd vdd 0 {vdd}
vin vin 0 dc {vcm} ac 1
xdut vdd 0 vin vout t4 t3 t2 t1 t0 gmc_filter

* TRIM CODE DECODER
vcode code 0 dc {code}
bt4 t4 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bt3 t3 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bt2 t2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bt1 t1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bt0 t0 0 v = {vdd} * (floor((v(code) + 0.5)) - 2 * floor((v(code) + 0.5) / 2))

.control
set num_threads=1

* F0
* The ac bench's method on 500 points a decade, with VIN's common mode from the netlist.
ac dec 500 300k 3.3Meg
let phase = 180 / pi * cph(v(vout))
meas ac f0 when phase=-90
let f0_fine_mhz = f0 / 1e6
print f0_fine_mhz

* STOPBAND
ac dec 2000 10Meg 100Meg
let gain_fine_db = db(v(vout))
let stopband_fine_db = vecmax(gain_fine_db)
let at_max = gain_fine_db ge stopband_fine_db
let f_stopband_mhz = vecmax(real(frequency) * at_max) / 1e6
print stopband_fine_db f_stopband_mhz
.endc
.end
