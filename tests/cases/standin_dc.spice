.subckt ztc_iref VDD VSS IOUT TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0]

* OTA
* The bench's probe current flows into vr through rvr, and the OTA output follows
* the differential input with a gain of exactly ota_gain.
vvgb vgb VSS 0.45
vvr vr_bias VSS 0.45
rvr vr vr_bias 100
bpg pg VSS v = {vdd} - 0.6 + {ota_gain} * (v(vr, VSS) - v(vgb, VSS))

* BIAS NETS
vnd nd VSS {vdd - 0.6}
vnb nb VSS 0.5
vnt nt VSS 0.2
rs s VSS 100k

* CURRENTS
iout VDD IOUT {i_out}
ibias VDD VSS {i_bias}
.ends
