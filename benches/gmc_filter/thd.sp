gmc_filter distortion for 100 mVpp at 100 kHz after a trim at 27 C to the code nearest f0 = 1 MHz
vdd vdd 0 {vdd}
vin vin 0 dc 0.6 ac 1 sin(0.6 0.05 100k)
xdut vdd 0 vin vout t4 t3 t2 t1 t0 gmc_filter

* CORNER TEMPERATURE
* The trim runs at 27 C and the transient at the corner's own temperature, which this source reads.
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

* DISTORTION AT THE CORNER TEMPERATURE
* Two periods settle the filter, whose poles decay in 0.23 us, and fourier takes the DFT of the
* third period on 200 even points, so the window holds exactly one period and needs no taper.
* THD sums harmonics 2 to 9. Steps of 20 ns move it by 1e-5 % from steps of 5 ns.
* The saved data start 1 us early, since fourier refuses a span of exactly one period.
option temp=$row_temp
tran 20n 30u 19u 20n
set nfreqs=10
fourier 100k v(vout)

* The first fourier command of a run names its vectors fourier11 and thd11.
let thd_pct = thd11
print thd_pct
.endc
.end
