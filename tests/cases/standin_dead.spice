.subckt ztc_iref VDD VSS IOUT TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0]

* LATCH
* Bistable at full supply with states near 0 V and near VDD. The benches' nodeset on nd
* picks the live state in the operating point, while a ramp from 0 V keeps it dead.
bkeep VSS nd i = v(VDD, VSS) / 1k / (1 + exp(-(v(nd, VSS) - 0.3) / 0.02))
rkeep nd VSS 1k

* OUTPUT
bout VDD IOUT i = {i_leak} + {i_final} * v(nd, VSS) / {vdd}

* INNER NETS
rvr vr VSS 100k
rvgb vgb VSS 100k
rpg pg VSS 100k
rnb nb VSS 100k
rnt nt VSS 100k
rs s VSS 100k
.ends
