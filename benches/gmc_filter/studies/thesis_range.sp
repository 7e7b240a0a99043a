gmc_filter f0 over -45 to 85 C and over -40 to 125 C in 5 C steps after a trim at 27 C
vdd vdd 0 {vdd}
vin vin 0 dc 0.6 ac 1
xdut vdd 0 vin vout t4 t3 t2 t1 t0 gmc_filter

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
option noopiter

* TRIM AT 27 C
* The ftc bench's search, from the folder of the gmc_filter benches.
setcs sourcepath = ( $sourcepath $ROOT/benches/gmc_filter )
option temp=27
trim_search
if $?best_code eq 0
  echo "Error: no trim_search in $ROOT/benches/gmc_filter"
  quit 1
end

* F0 OVER TEMPERATURE
* The ftc bench's sweep at the chosen code, in 5 C steps from -45 to 125 C. The thesis's range
* is -45 to 85 C and the specification's -40 to 125 C; each gets its own box, both divided by
* f0 at 27 C. f0 is carried as its offset from 1 MHz in hertz, as in the ftc bench.
set thesis_high = -1e12
set thesis_low = 1e12
set full_high = -1e12
set full_low = 1e12
set peak_temp = 0
foreach temp_c -45 -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 27 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105 110 115 120 125
  option temp=$temp_c
  ac dec 500 300k 3.3Meg
  let phase = 180 / pi * cph(v(vout))
  let f0_point = 0
  meas ac f0_point when phase=-90
  if f0_point le 0
    echo "Error: no f0 from 300 kHz to 3.3 MHz at $temp_c C"
    quit 1
  end
  let offset = f0_point - 1e6
  if $temp_c le 85
    if offset gt $thesis_high
      set thesis_high = "$&offset"
      set peak_temp = $temp_c
    end
    if offset lt $thesis_low
      set thesis_low = "$&offset"
    end
  end
  if $temp_c ge -40
    if offset gt $full_high
      set full_high = "$&offset"
    end
    if offset lt $full_low
      set full_low = "$&offset"
    end
  end
  if $temp_c eq -45
    set f0_cold = "$&offset"
  end
  if $temp_c eq 27
    set f0_room = "$&offset"
  end
end

* BOXES
let f0_room_mhz = (1e6 + ($f0_room)) / 1e6
let f0_tc_thesis_ppm = (($thesis_high) - ($thesis_low)) / ((1e6 + ($f0_room)) * 130) * 1e6
let f0_tc_full_ppm = (($full_high) - ($full_low)) / ((1e6 + ($f0_room)) * 165) * 1e6
let f0_peak_c = $peak_temp
let f0_cold_drop_pct = (($thesis_high) - ($f0_cold)) / (1e6 + ($thesis_high)) * 100
print f0_room_mhz f0_tc_thesis_ppm f0_tc_full_ppm f0_peak_c f0_cold_drop_pct
.endc
.end
