.subckt ztc_iref VDD VSS IOUT TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0]

* SUPPLY SETTLED
* The gate closes exactly when the ramp reaches its final value, so the RC node below
* charges as exp(-(t - tramp) / settle_tau) whatever the ramp length.
bgate gate VSS v = v(VDD, VSS) >= {vdd} * (1 - 1e-9)
rsettle gate e 1k
csettle e VSS {settle_tau / 1000}

* OUTPUT
* Follows the supply scaled by 1 + settle_step during the ramp, then decays to i_final.
bout VDD IOUT i = {i_final} * v(VDD, VSS) / {vdd} * (1 + {settle_step} * (1 - v(e, VSS)))

* INNER NETS
rvr vr VSS 100k
rvgb vgb VSS 100k
rpg pg VSS 100k
rnd nd VSS 100k
rnb nb VSS 100k
rnt nt VSS 100k
rs s VSS 100k
.ends
