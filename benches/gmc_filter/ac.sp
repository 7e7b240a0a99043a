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

* OPERATING POINTS
* The operating points of 41 % (ftc) to 65 % (ac) of the analyses fail plain Newton iteration and
* fall back on gmin stepping after the 100 iterations of itl1, so the bench steps gmin at once.
* Against the default this shortened a run of the ftc, thd and ac benches by 9, 14 and 30 % and
* moved no trim code, no f0, Q or gain by more than 4e-6 of its value and f0_tc_ppm by 0.01 ppm/C
* at most.
option noopiter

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

* STOPBAND
* The greatest gain from 10 to 100 MHz, on the points of the sweep above, whose grid holds both
* band edges. The mask starts a tenth of a grid step below 10 MHz, so that an edge point that
* rounds low is kept.
let frequency_hz = real(frequency)
let in_band = (frequency_hz gt 9.95e6) & (frequency_hz lt 100.5e6)
let stopband_db = vecmax(20 * log10(gain) * in_band - 1000 * (1 - in_band))
print stopband_db

* INPUT COMMON MODE
* f0 at 0.6 V and at 0.5 to 0.7 V on VIN, set by alter on the same trim and mismatch sample, each
* from a sweep of 100 points a decade from half to twice f0 above. f0 at 0.6 V is measured again on
* this grid, so that every f0 of the comparison has the same interpolation.
let f_low = f0 / 2
let f_high = f0 * 2
set f_low = "$&f_low"
set f_high = "$&f_high"
set cm_dev = 0
foreach cm 0.6 0.5 0.55 0.65 0.7
  alter vin dc = $cm
  ac dec 100 $f_low $f_high
  let phase = 180 / pi * cph(v(vout))
  let f0_point = 0
  meas ac f0_point when phase=-90
  if f0_point le 0
    echo "Error: no f0 from $f_low to $f_high Hz at an input common mode of $cm V"
    quit 1
  end
  let cm_mv = $cm * 1000
  set cm_name = "$&cm_mv"
  let f0_cm_mhz_$cm_name = f0_point / 1e6
  print f0_cm_mhz_$cm_name
  if $cm eq 0.6
    set f0_mid = "$&f0_point"
  else
    let deviation = abs(f0_point / $f0_mid - 1) * 100
    if deviation gt $cm_dev
      set cm_dev = "$&deviation"
    end
  end
end
alter vin dc = 0.6
let f0_cm_dev_pct = $cm_dev
print f0_cm_dev_pct

* UNTRIMMED AT CODE 16
* The sweep of the trim search, whose grid the response's sweep shares.
alter vcode dc = 16
ac dec 50 100k 10Meg
let phase = 180 / pi * cph(v(vout))
meas ac f0_code16 when phase=-90
let f0_untrimmed_mhz = f0_code16 / 1e6
print f0_untrimmed_mhz
.endc
.end
