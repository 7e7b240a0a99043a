ztc_iref current step of each trim code at 27 C
vdd vdd 0 {vdd}
vout iout 0 0.6
xdut vdd 0 iout t4 t3 t2 t1 t0 ztc_iref

* START NEAR THE LIVE STATE
.nodeset v(xdut.vgb)=0.45 v(xdut.vr)=0.45 v(xdut.pg)={vdd-0.6} v(xdut.nd)={vdd-0.6}
+ v(xdut.nb)=0.27 v(xdut.nt)=0.2 v(xdut.s)=0

* TRIM CODE DECODER
* The same decoder as the tc bench, with its half step.
vcode code 0 dc 16
bt4 t4 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bt3 t3 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bt2 t2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bt1 t1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bt0 t0 0 v = {vdd} * (floor((v(code) + 0.5)) - 2 * floor((v(code) + 0.5) / 2))

.control
set num_threads=1
option reltol=1e-5 vntol=1e-9 abstol=1e-13

* CODE SWEEP AT 27 C
dc vcode 0 31 1 temp 27 27 1
let icode = i(vout)
let n = length(icode)
let i_code0_ua = icode[0] * 1e6
let i_code16_ua = icode[16] * 1e6
let i_code31_ua = icode[n - 1] * 1e6
print i_code0_ua i_code16_ua i_code31_ua

* STEP OF EACH CODE
* The step of code k is the change to code k + 1 over the current at k.
let step_pct = vector(n - 1)
let k = 0
while k lt n - 1
  let step_pct[k] = (icode[k + 1] / icode[k] - 1) * 100
  let k = k + 1
end
let step_min_pct = vecmin(step_pct)
let step_max_pct = vecmax(step_pct)
print step_min_pct step_max_pct

* RESOLUTION AROUND 5.00 UA
* Half the step between the two codes that enclose 5.00 uA, over 5.00 uA, is the most that
* a trim to the nearest code leaves. No figure where 5.00 uA lies outside the codes' range.
if (icode[0] lt 5e-6) and (icode[n - 1] gt 5e-6)
  let k = 0
  while icode[k + 1] lt 5e-6
    let k = k + 1
  end
  let enclosing_code = k
  let resolution_pct = (icode[k + 1] - icode[k]) / 2 / 5e-6 * 100
  print enclosing_code resolution_pct
else
  echo "trim_steps: 5.00 uA lies outside the codes' range, so no resolution figure"
end
.endc
.end
