* Two-pole loop in place of ztc_iref: a transconductor from VR - VGB into PG (pole 1 at PG),
* a follower on PG with a gain set by TRIM[4] and TRIM[0], and a pole 2 into VGB. PG rests at 0 V.
.subckt ztc_iref VDD VSS IOUT TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0]

* OUTPUT
iout VDD IOUT {i_out}

* OTA
gota VSS PG VR VGB {gm_ota}
rota PG VSS {r_ota}
cota PG VSS {c_ota}
rvr VR VSS 1k

* GATES
* A kit device's gate on PG moves to the gate side of the break with the follower's input.
xgate VSS PG VSS VSS sg13_lv_nmos w={w_gate} l={l_gate} ng=1 m=1
esense SENSED VSS PG VSS 1
et4 T4 VSS TRIM[4] VSS 1
et0 T0 VSS TRIM[0] VSS 1
bgain DRIVEN VSS v = {k_gates} * (1 + {step4} * v(T4) / {vdd} + {step0} * v(T0) / {vdd}) * v(SENSED)
rgates DRIVEN VGB {r_gates}
cgates VGB VSS {c_gates}
.ends
