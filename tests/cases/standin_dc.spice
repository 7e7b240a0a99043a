.subckt ztc_iref VDD VSS IOUT TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0]

* OTA
vvgb vgb VSS 0.45
vvr vr VSS 0.45
vpg pg VSS {vdd - 0.6}

* BIAS NETS
vnd nd VSS {vdd - 0.6}
vnb nb VSS 0.5
vnt nt VSS 0.2
rs s VSS 100k

* CURRENTS
iout VDD IOUT {i_out}
ibias VDD VSS {i_bias}
.ends
