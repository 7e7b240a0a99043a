ztc_iref operating point of the cell's own devices
vdd vdd 0 {vdd}
vout iout 0 0.6
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
xdut vdd 0 iout t4 t3 t2 t1 t0 ztc_iref

* START NEAR THE LIVE STATE
.nodeset v(xdut.vgb)=0.45 v(xdut.vr)=0.45 v(xdut.pg)={vdd-0.6} v(xdut.nd)={vdd-0.6}
+ v(xdut.nb)=0.27 v(xdut.nt)=0.2 v(xdut.s)=0

.control
set num_threads=1
option reltol=1e-5 vntol=1e-9 abstol=1e-13
op

let iref_ua = i(vout) * 1e6
print iref_ua

* DEVICE VOLTAGES
* PSP gives a PMOS's vds and vdss as source-to-drain values, so every device in
* forward operation prints both as positive numbers.
let vds_tail = @n.xdut.xmt.nsg13_lv_nmos[vds]
let vdss_tail = @n.xdut.xmt.nsg13_lv_nmos[vdss]
let vds_pair = @n.xdut.xmb.nsg13_lv_nmos[vds]
let vdss_pair = @n.xdut.xmb.nsg13_lv_nmos[vdss]
let vds_load = @n.xdut.xlb.nsg13_lv_pmos[vds]
let vdss_load = @n.xdut.xlb.nsg13_lv_pmos[vdss]
let vds_mirror = @n.xdut.xm2.nsg13_lv_pmos[vds]
let vdss_mirror = @n.xdut.xm2.nsg13_lv_pmos[vdss]
let vds_out = @n.xdut.xm3.nsg13_lv_pmos[vds]
let vdss_out = @n.xdut.xm3.nsg13_lv_pmos[vdss]
print vds_tail vdss_tail vds_pair vdss_pair vds_load vdss_load
print vds_mirror vdss_mirror vds_out vdss_out
.endc
.end
