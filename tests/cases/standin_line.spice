.subckt ztc_iref VDD VSS IOUT TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0]

* OUTPUT
bout VDD IOUT i = {i_nominal} * (1 + {line_slope} * (v(VDD, VSS) - {vdd}))

* INNER NETS
bvr vr VSS v = 0.45 * (1 + {branch_slope} * (v(VDD, VSS) - {vdd}))
bvgb vgb VSS v = 0.45 - {error_slope} * (v(VDD, VSS) - {vdd})
rpg pg VSS 100k
rnd nd VSS 100k
rnb nb VSS 100k
rnt nt VSS 100k
rs s VSS 100k
.ends
