ztc_iref operating point and headroom
* The replicas below copy the bias of the OTA tail (MT), the output-side pair device (MB),
* the output-side load (LB) and the mirror devices (M2, M3) from the cell's nodes, so their
* saturation voltage can be read from the model. Their sizes must equal the schematic's.
.param w_tail=4u l_tail=4u m_tail=1 w_pair=2u l_pair=4u m_pair=2 w_load=5u l_load=10u m_load=1
+ w_mirror=10u l_mirror=10u m_mirror=5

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

* REPLICAS
vrep vddr 0 {vdd}
eout od 0 iout 0 1
etg tg 0 xdut.nb 0 1
etd td 0 xdut.nt 0 1
xrt td tg 0 0 sg13_lv_nmos w={w_tail} l={l_tail} ng=1 m={m_tail}
epd pd 0 xdut.pg 0 1
epg pg 0 xdut.vgb 0 1
eps ps 0 xdut.nt 0 1
xrp pd pg ps 0 sg13_lv_nmos w={w_pair} l={l_pair} ng=1 m={m_pair}
eld ld 0 xdut.pg 0 1
elg lg 0 xdut.nd 0 1
xrl ld lg vddr vddr sg13_lv_pmos w={w_load} l={l_load} ng=1 m={m_load}
emd md 0 xdut.vgb 0 1
xrm md ld vddr vddr sg13_lv_pmos w={w_mirror} l={l_mirror} ng=1 m={m_mirror}
xro od ld vddr vddr sg13_lv_pmos w={w_mirror} l={l_mirror} ng=1 m={m_mirror}

.control
set num_threads=1
option reltol=1e-5 vntol=1e-9 abstol=1e-13
save all @n.xrt.nsg13_lv_nmos[vdss] @n.xrp.nsg13_lv_nmos[vdss] @n.xrl.nsg13_lv_pmos[vdss] @n.xrm.nsg13_lv_pmos[vdss] @n.xro.nsg13_lv_pmos[vdss]

* OPERATING POINT
* The OTA's own gain is printed by the loop bench, which opens the loop.
op
let iref_ua = i(vout) * 1e6
let idd_ua = -i(vdd) * 1e6
print iref_ua idd_ua

* SATURATION MARGINS
let sat_tail_mv = (v(xdut.nt) - abs(@n.xrt.nsg13_lv_nmos[vdss])) * 1000
let sat_pair_mv = (v(xdut.pg) - v(xdut.nt) - abs(@n.xrp.nsg13_lv_nmos[vdss])) * 1000
let sat_load_mv = (v(vdd) - v(xdut.pg) - abs(@n.xrl.nsg13_lv_pmos[vdss])) * 1000
let sat_mirror_mv = (v(vdd) - v(xdut.vgb) - abs(@n.xrm.nsg13_lv_pmos[vdss])) * 1000
let sat_out_mv = (v(vdd) - v(iout) - abs(@n.xro.nsg13_lv_pmos[vdss])) * 1000
print sat_tail_mv sat_pair_mv sat_load_mv sat_mirror_mv sat_out_mv
.endc
.end
