.subckt ztc_iref VDD VSS IOUT TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0]

* TRIM DECODER
bcode code VSS v = 16 * (v(TRIM[4], VSS) > v(VDD, VSS) / 2) + 8 * (v(TRIM[3], VSS) > v(VDD, VSS) / 2)
+ + 4 * (v(TRIM[2], VSS) > v(VDD, VSS) / 2) + 2 * (v(TRIM[1], VSS) > v(VDD, VSS) / 2)
+ + (v(TRIM[0], VSS) > v(VDD, VSS) / 2)

* OUTPUT
* table in uA, one row per code
btable table VSS v = pwl(v(code),
+ 0, {i_code0}, 1, {i_code1}, 2, {i_code2}, 3, {i_code3}, 4, {i_code4}, 5, {i_code5}, 6, {i_code6}, 7, {i_code7},
+ 8, {i_code8}, 9, {i_code9}, 10, {i_code10}, 11, {i_code11}, 12, {i_code12}, 13, {i_code13}, 14, {i_code14}, 15, {i_code15},
+ 16, {i_code16}, 17, {i_code17}, 18, {i_code18}, 19, {i_code19}, 20, {i_code20}, 21, {i_code21}, 22, {i_code22}, 23, {i_code23},
+ 24, {i_code24}, 25, {i_code25}, 26, {i_code26}, 27, {i_code27}, 28, {i_code28}, 29, {i_code29}, 30, {i_code30}, 31, {i_code31})
bslope slope VSS v = {tc_zero} + {tc_step} * v(code)
* temperature factor is 1 at 27 C
bout VDD IOUT i = v(table) * 1e-6 * (1 + v(slope) * (temper - 27)
+ - {tc_square} * ((temper - {t_peak}) ** 2 - (27 - {t_peak}) ** 2))

* INNER NETS
rvr vr VSS 100k
rvgb vgb VSS 100k
rpg pg VSS 100k
rnd nd VSS 100k
rnb nb VSS 100k
rnt nt VSS 100k
rs s VSS 100k
.ends
