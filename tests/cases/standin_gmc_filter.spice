.subckt gmc_filter VDD VSS VIN VOUT TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0]

* TRIM DECODER
bcode code VSS v = 16 * (v(TRIM[4], VSS) > v(VDD, VSS) / 2) + 8 * (v(TRIM[3], VSS) > v(VDD, VSS) / 2)
+ + 4 * (v(TRIM[2], VSS) > v(VDD, VSS) / 2) + 2 * (v(TRIM[1], VSS) > v(VDD, VSS) / 2)
+ + (v(TRIM[0], VSS) > v(VDD, VSS) / 2)

* TRANSCONDUCTANCE
* gm in uS on node gm, 1 V per uS. The temperature factor is 1 at 27 C, and the common-mode
* factor is 1 with VIN at 0.6 V.
bslope slope VSS v = {gm_tc} + {gm_tc_step} * (v(code) - 16)
bcm cmfactor VSS v = 1 + {cm_slope} * (v(VIN, VSS) - 0.6) + {cm_square} * (v(VIN, VSS) - 0.6) * (v(VIN, VSS) - 0.6)
bgm gm VSS v = {gm16} * (1 + {gm_step} * (v(code) - 16)) * v(cmfactor, VSS)
+ * (1 + v(slope) * (temper - 27) + {gm_square} * ((temper - {t_peak}) * (temper - {t_peak})
+ - (27 - {t_peak}) * (27 - {t_peak})))

* INTEGRATORS
* V1 takes gm (VIN - X) on C1 and X takes gm (V1 - X) on C2. Each output has the conductance go
* to the 0.6 V common mode.
vcm cm VSS 0.6
bint1 VSS v1 i = v(gm, VSS) * 1e-6 * v(VIN, X)
c1 v1 VSS {c1}
bload1 v1 cm i = {go} * v(v1, cm)
bint2 VSS X i = v(gm, VSS) * 1e-6 * v(v1, X)
c2 X VSS {c2}
bload2 X cm i = {go} * v(X, cm)

* OUTPUT
* A memoryless cubic about the common mode follows the loop, so HD3 has a closed form.
* Products, not powers, because ngspice takes x^3 of a negative x as |x|^3. The input reaches
* VOUT directly with the gain feed, as through a coupling capacitance.
bout VOUT VSS v = v(X, VSS) + {k3} * v(X, cm) * v(X, cm) * v(X, cm) + {feed} * v(VIN, cm)

* SUPPLY
bsupply VDD VSS i = {idd}
.ends
