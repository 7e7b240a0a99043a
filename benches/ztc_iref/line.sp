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
.endc
.end
