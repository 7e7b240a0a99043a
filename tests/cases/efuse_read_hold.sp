efuse_read detector current once READY is high, read enable low
vdd vdd 0 pwl(0 0 1u {vdd})
xdut vdd 0 fuse 0 q ready vdd 0 0 0 0 efuse_read
rfuse vdd fuse 200

.control
set num_threads=1
save v(ready) @n.xdut.xyp.nsg13_lv_pmos[ids] @n.xdut.xyh.nsg13_lv_pmos[ids] @n.xdut.xyc.nsg13_lv_pmos[ige]

* RAMP AND START-UP
tran 10n 15u 0 100n
meas tran ready_end find v(ready) at=15u
meas tran hold avg @n.xdut.xyp.nsg13_lv_pmos[ids] from=12u to=15u
meas tran extra avg @n.xdut.xyh.nsg13_lv_pmos[ids] from=12u to=15u
meas tran gate avg @n.xdut.xyc.nsg13_lv_pmos[ige] from=12u to=15u
let hold_ua = hold * 1e6
let extra_ua = extra * 1e6
let gate_ua = gate * 1e6
print ready_end hold_ua extra_ua gate_ua
.endc
.end
