XYC alone, gate at VSS and the rest at VDD
vs s 0 {vdd}
vg g 0 0
xc s g s s sg13_lv_pmos DEVICE

.control
set num_threads=1
op
let lone_ua = i(vg) * 1e6
print lone_ua
.endc
.end
