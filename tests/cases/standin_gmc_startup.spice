.subckt gmc_filter VDD VSS VIN VOUT TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0]

* SUPPLY SETTLED
* The gate closes exactly when the ramp reaches its final value, so node e charges as
* exp(-(t - tramp) / settle_tau) whatever the ramp length. Node late charges with a time constant
* of 1 s, so it stays near 0 V through every window and is at 1 V in the operating point.
bgate gate VSS v = v(VDD, VSS) >= {vdd} * (1 - 1e-9)
rsettle gate e 1k
csettle e VSS {settle_tau / 1000}
rlate gate late 1k
clate late VSS 1m

* SUPPLY CURRENT
* Follows the supply during the ramp, then decays to idd_final by the factor 1 + idd_step;
* idd_drift stays to the end of the window.
bsupply VDD VSS i = {idd_final} * v(VDD, VSS) / {vdd}
+ * (1 + {idd_step} * (1 - v(e, VSS)) + {idd_drift} * (1 - v(late, VSS)))

* OUTPUT
bout VOUT VSS v = v(VIN, VSS) + {vout_step} * (1 - v(e, VSS)) + {vout_drift} * (1 - v(late, VSS))
.ends
