ztc_iref temperature coefficient after a trim at 27 C
vdd vdd 0 {vdd}
vout iout 0 0.6
xdut vdd 0 iout t4 t3 t2 t1 t0 ztc_iref

* START NEAR THE LIVE STATE
.nodeset v(xdut.vgb)=0.45 v(xdut.vr)=0.45 v(xdut.pg)={vdd-0.6} v(xdut.nd)={vdd-0.6}
+ v(xdut.nb)=0.27 v(xdut.nt)=0.2 v(xdut.s)=0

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
* The repeat below must agree with the sweep to far better than the 1e-3 of the default reltol.
option reltol=1e-5 vntol=1e-9 abstol=1e-13

* TRIM SEARCH AT 27 C
* The code is stepped by a source in one run, never by alterparam and reset,
* so the mismatch sample that is trimmed is the one that is swept.
* The trim temperature is a sweep of one point, so the corner's own temperature stays set.
dc vcode 0 31 1 temp 27 27 1
let icode = i(vout)
let err = abs(icode - 5e-6)
let emin = vecmin(err)
let best = 0
let k = 0
while k < length(err)
  if err[k] le emin
    let best = k
    break
  end
  let k = k + 1
end
let trim_code = best
let ibest = icode[best]
let i27_trimmed_ua = ibest * 1e6
print trim_code i27_trimmed_ua
set best_code = "$&best"
set best_current = "$&ibest"

* REPEAT AT THE CHOSEN CODE
alter vcode dc = $best_code
dc temp 27 27 1
let trim_repeat_ppm = abs(i(vout) / $best_current - 1) * 1e6
print trim_repeat_ppm

* TRIMMED SWEEP
dc temp -40 125 5
let itemp = i(vout)
meas dc i_27 find itemp at=27
let tc_ppm = (vecmax(itemp) - vecmin(itemp)) / (i_27 * 165) * 1e6
print tc_ppm

* UNTRIMMED SWEEP AT CODE 16
alter vcode dc = 16
dc temp -40 125 5
let iuntrim = i(vout)
meas dc iu_27 find iuntrim at=27
let tc_untrimmed_ppm = (vecmax(iuntrim) - vecmin(iuntrim)) / (iu_27 * 165) * 1e6
print tc_untrimmed_ppm
.endc
.end
