gmc_filter distortion for 100 and 300 mVpp at 100 kHz after a trim at 27 C to the code nearest f0 = 1 MHz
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

* DISTORTION AT THE CORNER TEMPERATURE
* Two periods settle the filter, whose poles decay in 0.23 us, and fourier takes the DFT of the
* third period on 200 even points, so the window holds exactly one period and needs no taper.
* THD sums harmonics 2 to 9. At slow_hot and 125 C, steps of 50 ns move it by 6e-5 % at 100 mVpp
* and by 5e-4 % at 300 mVpp from steps of 5 ns.
* The saved data start 1 us early, since fourier refuses a span of exactly one period.
option temp=$row_temp
tran 50n 30u 19u 50n
set nfreqs=10
fourier 100k v(vout)

* Each fourier command of a run numbers its vectors by its place, fourier11 and thd11 for the first.
let thd_pct = thd11
print thd_pct

* 300 MVPP
alter @vin[sin] = [ 0.6 0.15 100k ]
tran 50n 30u 19u 50n
fourier 100k v(vout)
let thd_300mv_pct = thd21
print thd_300mv_pct
.endc
.end
