gmc_filter f0 from -40 to 125 C after a trim at 27 C to the code nearest f0 = 1 MHz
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

* F0 OVER TEMPERATURE
* One ac run per temperature, 15 C steps from -40 to 125 C and 27 C, first at the chosen code,
* which also prints the curve, then at code 16. The sweep of 500 points a decade keeps the
* interpolated f0 within a few ppm, where 50 points a decade leave up to 270 ppm. f0 stays
* between 0.7 and 1.4 MHz at every corner and temperature, at the chosen code and at code 16.
* Vectors are lost with each new ac run, so f0 is kept in shell variables as its offset from
* 1 MHz in hertz, because a "$&" expansion keeps six digits.
set curve = 1
foreach code $best_code 16
  alter vcode dc = $code
  set f0_high = -1e12
  set f0_low = 1e12
  foreach temp_c -40 -25 -10 5 20 27 35 50 65 80 95 110 125
    option temp=$temp_c
    ac dec 500 300k 3.3Meg
    let phase = 180 / pi * cph(v(vout))
    let f0_point = 0
    meas ac f0_point when phase=-90
    if f0_point le 0
      echo "Error: no f0 from 300 kHz to 3.3 MHz at code $code and $temp_c C"
      quit 1
    end
    let offset = f0_point - 1e6
    if offset gt $f0_high
      set f0_high = "$&offset"
    end
    if offset lt $f0_low
      set f0_low = "$&offset"
    end
    if $temp_c eq 27
      set f0_room = "$&offset"
    end
    if $curve eq 1
      if $temp_c lt 0
        let magnitude = 0 - ($temp_c)
        set temp_name = "m$&magnitude"
      else
        set temp_name = $temp_c
      end
      let f0_t_$temp_name = f0_point / 1e6
      print f0_t_$temp_name
    end
  end

  * BOX METHOD
  let tc = (($f0_high) - ($f0_low)) / ((1e6 + ($f0_room)) * 165) * 1e6
  if $curve eq 1
    let f0_tc_ppm = tc
    print f0_tc_ppm
  else
    let f0_tc_untrimmed_ppm = tc
    print f0_tc_untrimmed_ppm
  end
  set curve = 0
end
.endc
.end
