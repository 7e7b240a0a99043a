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

* TRIM AT 27 C
* The search and its repeat are in trim_search beside this deck, which the three gmc_filter
* benches share, and ngspice runs it as a command found on sourcepath. An unknown command is no
* error to ngspice, so the deck stops when the search has set no code.
setcs sourcepath = ( $sourcepath $ROOT/benches/gmc_filter )
option temp=27
trim_search
if $?best_code eq 0
  echo "Error: no trim_search in $ROOT/benches/gmc_filter"
  quit 1
end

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
