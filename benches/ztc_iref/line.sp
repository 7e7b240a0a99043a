ztc_iref line sensitivity at trim code 16
vdd vdd 0 {vdd}
vout iout 0 0.6
xdut vdd 0 iout vdd 0 0 0 0 ztc_iref

* START NEAR THE LIVE STATE
.nodeset v(xdut.vgb)=0.45 v(xdut.vr)=0.45 v(xdut.pg)={vdd-0.6} v(xdut.nd)={vdd-0.6}
+ v(xdut.nb)=0.27 v(xdut.nt)=0.2 v(xdut.s)=0

.control
set num_threads=1

* SUPPLY SWEEP
dc vdd 1.08 1.32 0.01
let iline = i(vout)
meas dc i_nominal find iline at=1.2
let line_pct_per_v = (vecmax(iline) - vecmin(iline)) / (i_nominal * 0.24) * 100
print line_pct_per_v

* SHARES OF THE BRANCH AND THE OUTPUT MIRROR
* The resistor is linear, so VR carries the current of M1. Its swing is the share of the OTA's
* input error and of MZ; the swing of IOUT over VR is the share of the M3 to M1 ratio.
let vbranch = v(xdut.vr)
meas dc vr_nominal find vbranch at=1.2
let line_branch_pct_per_v = (vecmax(vbranch) - vecmin(vbranch)) / (vr_nominal * 0.24) * 100
let ratio = iline / vbranch
meas dc ratio_nominal find ratio at=1.2
let line_mirror_pct_per_v = (vecmax(ratio) - vecmin(ratio)) / (ratio_nominal * 0.24) * 100
let error = v(xdut.vr) - v(xdut.vgb)
let ota_error_swing_uv = (vecmax(error) - vecmin(error)) * 1e6
print line_branch_pct_per_v line_mirror_pct_per_v ota_error_swing_uv
.endc
.end
