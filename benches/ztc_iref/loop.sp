ztc_iref loop gain broken at the mirror gates, trim codes 0, 16 and 31
* loop.py includes the corner header and the cell with its mirror gates cut from PG onto
* a port of their own (PG_GATES), so the loop can be opened without touching the cell.
vdd vdd 0 {vdd}
vout iout 0 0.6
xdut vdd 0 iout t4 t3 t2 t1 t0 pg pg_gates ztc_iref_open

* BREAK
* Middlebrook's double injection: vinj drives the gates from the OTA output in series,
* iinj pushes a current into the OTA output. Each is switched on in its own AC run.
vinj pg_gates pg dc 0 ac 1
iinj 0 pg dc 0 ac 0

* TRIM CODE DECODER
vcode code 0 dc 16
bt4 t4 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bt3 t3 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bt2 t2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bt1 t1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bt0 t0 0 v = {vdd} * (floor((v(code) + 0.5)) - 2 * floor((v(code) + 0.5) / 2))

.control
set num_threads=1

* OPERATING CURRENT
* A loop opened around a reference that never started is not the loop in use.
op
let iref_ua = i(vout) * 1e6
print iref_ua

foreach code 0 16 31
  alter vcode dc = $code

  * VOLTAGE INJECTION
  alter vinj ac = 1
  alter iinj ac = 0
  ac dec 40 1 1g
  let tv = -v(pg) / v(pg_gates)
  let ota = v(pg) / (v(xdut.vr) - v(xdut.vgb))
  set injected = $curplot

  * CURRENT INJECTION
  alter vinj ac = 0
  alter iinj ac = 1
  ac dec 40 1 1g
  let ib = -i(vinj)
  let ia = 1 - ib

  * LOOP GAIN
  let tv = {$injected}.tv
  * T = (Tv Ti - 1) / (Tv + Ti + 2) with Ti = ia / ib, written without the division by ib,
  * which is zero where nothing but gates sits on the break.
  let loop = (tv * ia - ib) / (tv * ib + ia + 2 * ib)
  let loop_mag = mag(loop)
  let loop_phase = 180 / pi * cph(loop)
  meas ac ugf when loop_mag=1 fall=1
  meas ac phase_at_ugf find loop_phase at=ugf
  let pm_deg_c$code = 180 + phase_at_ugf
  let ugf_mhz_c$code = ugf / 1e6
  let loop_gain_db_c$code = db(loop[0])
  let loop_real_c$code = real(loop[0])
  let ota_gain_db_c$code = db({$injected}.ota[0])
  print loop_gain_db_c$code loop_real_c$code ugf_mhz_c$code pm_deg_c$code ota_gain_db_c$code
end
.endc
.end
