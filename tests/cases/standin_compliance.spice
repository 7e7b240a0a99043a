.subckt ztc_iref VDD VSS IOUT TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0]

* OUTPUT
* i_nominal scaled by a piecewise-linear factor of the IOUT voltage through six points
bout VDD IOUT i = {i_nominal} * pwl(v(IOUT, VSS),
+ {v0}, {f0}, {v1}, {f1}, {v2}, {f2}, {v3}, {f3}, {v4}, {f4}, {v5}, {f5})

* INNER NETS
rvr vr VSS 100k
rvgb vgb VSS 100k
rpg pg VSS 100k
rnd nd VSS 100k
rnb nb VSS 100k
rnt nt VSS 100k
rs s VSS 100k
.ends
