gmc_filter response after a trim at 27 C to the code nearest f0 = 1 MHz
vdd vdd 0 {vdd}
vin vin 0 dc 0.6 ac 1
xdut vdd 0 vin vout t4 t3 t2 t1 t0 gmc_filter

* CORNER TEMPERATURE
* The trim runs at 27 C and the response at the corner's own temperature, which this source reads.
btemp tsense 0 v = temper

* TRIM CODE DECODER
* The half step keeps a swept code that lands just below an integer on its own code.
vcode code 0 dc 16
bt4 t4 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bt3 t3 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bt2 t2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bt1 t1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bt0 t0 0 v = {vdd} * (floor((v(code) + 0.5)) - 2 * floor((v(code) + 0.5) / 2))

.control
set num_threads=1

* CORNER TEMPERATURE
op
let corner_temp = v(tsense)
set row_temp = "$&corner_temp"

* TRIM SEARCH AT 27 C
* Every code gets its own ac run with the code set by alter, never by reset, so the mismatch
* sample that is trimmed is the one that is measured. The first code with the least error wins.
option temp=27
set best_code = -1
set best_err = 1e12
set trial = 0
repeat 32
  alter vcode dc = $trial
  ac dec 50 1k 100Meg
  let phase = 180 / pi * cph(v(vout))
  meas ac f0_trial when phase=-90
  let err = abs(f0_trial - 1e6)
  if err lt $best_err
    set best_err = "$&err"
    set best_code = $trial
    set best_f0 = "$&f0_trial"
  end
  let next = $trial + 1
  set trial = "$&next"
end
let trim_code = $best_code
print trim_code

* REPEAT AT THE CHOSEN CODE
alter vcode dc = $best_code
ac dec 50 1k 100Meg
let phase = 180 / pi * cph(v(vout))
meas ac f0_again when phase=-90
let f0_repeat_ppm = abs(f0_again / $best_f0 - 1) * 1e6
print f0_repeat_ppm

* RESPONSE AT THE CORNER TEMPERATURE
* f0 is where the phase passes -90 deg and Q is the gain there over the gain at 1 kHz,
* which both hold exactly for a second-order low-pass.
option temp=$row_temp
op
let idd_ua = -i(vdd) * 1e6
print idd_ua
ac dec 50 1k 100Meg
let phase = 180 / pi * cph(v(vout))
let gain = abs(v(vout))
meas ac f0 when phase=-90
meas ac gain_f0 find gain at=f0
meas ac gain_dc find gain at=1k
let f0_mhz = f0 / 1e6
let q = gain_f0 / gain_dc
let gain_db = 20 * log10(gain_dc)
print f0_mhz q gain_db

* UNTRIMMED AT CODE 16
alter vcode dc = 16
ac dec 50 1k 100Meg
let phase = 180 / pi * cph(v(vout))
meas ac f0_code16 when phase=-90
let f0_untrimmed_mhz = f0_code16 / 1e6
print f0_untrimmed_mhz
.endc
.end
