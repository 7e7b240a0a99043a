# ztc_iref: self-biased ZTC current reference

The reference sinks 5 uA from IOUT into the user's NMOS mirror at a supply of 1.08 to 1.32 V. It
follows the self-biased reference of the thesis "MOSFET Zero-Temperature-Coefficient (ZTC) Effect
Modeling and Analysis for Low Thermal Sensitivity Analog Applications", section 3.1 (Fig. 3.2),
moved to ihp-sg13g2 at 1.2 V, with a trimmed resistor and an NMOS-input OTA.

| port | direction | use |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | ground | substrate and ground |
| IOUT | output | 5 uA sunk by the user's mirror (0.6 V in the benches) |
| TRIM[4:0] | input | resistor trim code, 0 or VDD; code 16 is the untrimmed middle |

## Operation

The diode-connected `sg13_lv_nmos` MZ carries the mirror current at its gate voltage VGB. The OTA
forces the top of the resistor string (VR) to VGB, so the loop settles where I = VGB / R. When MZ
sits at its ZTC point, VGB does not move with temperature at that current, and a resistor with no
drift then holds the current. The loop raises an error of VGB by VGB / (VGB - I/gm), about 1.37.

- The PMOS mirror M1 to M3 feeds the resistor (M1), MZ (M2) and the output (M3). M4 takes a fifth
  of the current into the diode MN, which biases the OTA tail MT.
- The OTA is an NMOS pair MA (VR, non-inverting) and MB (VGB) with PMOS loads LA and LB of the
  mirror's length and a tenth of its width. Each carries a tenth of the mirror's current, so it runs
  at the mirror's current density, and the output rests at the mirror's gate voltage at every
  supply, with no systematic offset.
- The start-up inverter SP and SN senses VGB. While VGB is low, its output S turns on SK, which pulls
  the mirror gate PG toward VGB and starts the current. Once VGB rises, S falls and SK turns off.
  SK's source is tied to VGB and not to VSS, so in operation its gate sits 0.45 V below its source.
  With its source at VSS, its leakage at ff and 125 C lowered the OTA gain to 31 to 37 dB and moved
  the current by 1 %.
- The resistor string is `rhigh` RH on top of `rppd` segments. RP1 to RP4 are fixed; R0 to R3 and
  R4A with R4B are the trim segments of 1, 2, 4, 8 and 16 units, each shorted by an NMOS switch
  S0 to S4 whose gate is the TRIM bit. The largest segment sits at the bottom, so its switch has the
  lowest source voltage.

## Layout

The layout is built from the netlist that xschem writes. Magic's kit generators draw one cell for
each distinct device, and a KLayout script places them in three rows: the resistor string at the
bottom in series order, the NMOS devices in the middle and the PMOS devices on top under one NWell.
The mirror is placed LB M4 M3 M2 M1 M1 M2 M3 LA and the OTA pair MB MA MA MB, each group with a
dummy at both ends. Every net runs on its own Metal3 track in the channels between the rows, and
the ports are labelled on Metal3 in the top cell.

## Hand calculation

The first sweep is `benches/kit/mztc_sweep.sp` (sg13_lv_nmos, W/L = 2/4 um, one finger, tt,
VDS = 0.6 V, -40, 27 and 125 C). Its -40 C and 125 C curves cross at VGZ = 0.4465 V and 4.78 uA,
run on 2026-12-24 with ngspice 45 and the kit's models.

| quantity | value | from |
|---|---|---|
| MZ width | 2.1 um at L = 4 um, one finger | 4.78 uA x 2.1 / 2 = 5.02 uA at the ZTC point |
| R at code 16 | 89.3 kohm | VGZ / 5 uA |
| rhigh share | 6.9 % (6.1 kohm, w 0.5 um, l 1.76 um) | zero drift of the mix: R_rhigh x 2300 ppm/C = R_rppd x 170 ppm/C |
| trim unit u | 1.78 kohm, 2 % of R | architecture's 2 % step |
| segment lengths (rppd, w 0.5 um) | 3.19, 6.65, 13.58, 27.4 and 2 x 27.4 um | 514 ohm/um and 140 ohm of heads, from an operating point of each segment |
| fixed rppd | 4 x 27.4 um | R - 15 u - R_rhigh |
| switch | W 20 um, L 0.13 um, 4 fingers | on-resistance below 0.1 % of R (89 ohm) |
| mirror | M1 to M3 each two units of 4/4 um | saturated at 1.08 V with VGB up to 0.51 V |
| OTA pair | MA and MB each two units of 2/4 um, 0.5 uA each | sigma(VT) about 1 mV for A_VT 3.9 mV um |
| OTA loads | 0.8/4 um | mirror length, a tenth of the width for a tenth of the current |
| tail and bias | MT and MN 4/4 um, M4 1.6/4 um (1 uA) | tail below VGB - VGS(pair) |
| start-up | SP 0.3/10 um, SN 1/1 um, SK 0.5/1 um | |

The switch figures come from `benches/kit/switch_ron.sp` (20/0.13 um, 4 fingers, gate at 1.08 V):

| corner | on-resistance at -40 / 27 / 125 C | off current at 0.14 V, 125 C |
|---|---|---|
| tt | 58 / 58 / 65 ohm | 15.5 nA |
| ss | 67 / 67 / 73 ohm | 2.1 nA |
| ff | 50 / 52 / 59 ohm | 61 nA |

The worst off current is 1.2 % of the branch current, flowing beside a segment that holds at most a
third of R, and only at ff and 125 C.

Because the loop raises a resistor step by 1.37, one trim step moves the current by about 2.8 %.
After the 27 C trim the current lies within 1.4 % of 5.00 uA, which costs up to about 20 ppm/C.

## Budgets

| figure | limit | design |
|---|---|---|
| line sensitivity | 3 %/V | OTA above 46 dB at every corner and temperature (dc bench, ota_gain_db) |
| local mismatch sigma/mu | 3 % | mirror 8/4 um and pair 4/4 um in total, rppd strips of 27 um |
| supply current | 20 uA (stretch) | three mirror branches 15 uA, bias branch and tail 2.2 uA, start-up inverter 0.25 to 0.30 uA (typical corner, operating point of the schematic netlist) |

## Figures after extraction

Every figure below comes from one run: `.ci/run` on a clean clone of main at commit 2a86714, on
2026-12-24, limited to two cores, which ran `signoff run signoff/ztc_iref.toml` (signoff 1.6c) on the
netlist that Magic extracted from the layout, with parasitic capacitance. Its verdict was
SIGNOFF PASS, and `make check` took 374 s. The tables were written from that run's
`spec/values.csv` and dc bench logs by `doc/figures.py`.

The binding rows iref_nominal, tc_eff, line_sensitivity, mismatch, startup and area are met at
every corner. The stretch rows iref_corners, supply_current and tc_eff_untrimmed are missed at
the untrimmed code, where R and VGZ move apart (slow_low_res and fast_high_res), and stand in
`signoff/pending`. The own rows startup_live and trim_repeat belong to the second review's cases 1
and 2. The layout is 78.60 x 74.28 um (5838 um2).

### Every row at every corner

| row | where | figure | unit | netlist |
|---|---|---|---|---|
| iref_nominal | typical temp=-40 | 5.04 | uA | layout |
| iref_nominal | typical temp=27 | 5.067 | uA | layout |
| iref_nominal | typical temp=125 | 5.072 | uA | layout |
| tc_eff | typical | 47.38 | ppm/C | layout |
| tc_eff | slow_hot | 59.63 | ppm/C | layout |
| tc_eff | fast_cold | 36.47 | ppm/C | layout |
| tc_eff | fast_hot_low | 31.2 | ppm/C | layout |
| tc_eff | slow_low_res | 41.44 | ppm/C | layout |
| tc_eff | fast_high_res | 101.8 | ppm/C | layout |
| line_sensitivity | typical temp=-40 | 0.9794 | %/V | layout |
| line_sensitivity | typical temp=27 | 0.9359 | %/V | layout |
| line_sensitivity | typical temp=125 | 0.9098 | %/V | layout |
| line_sensitivity | slow_hot temp=-40 | 0.8233 | %/V | layout |
| line_sensitivity | slow_hot temp=27 | 0.792 | %/V | layout |
| line_sensitivity | slow_hot temp=125 | 0.7239 | %/V | layout |
| line_sensitivity | fast_cold temp=-40 | 1.114 | %/V | layout |
| line_sensitivity | fast_cold temp=27 | 1.061 | %/V | layout |
| line_sensitivity | fast_cold temp=125 | 1.018 | %/V | layout |
| line_sensitivity | fast_hot_low temp=-40 | 1.114 | %/V | layout |
| line_sensitivity | fast_hot_low temp=27 | 1.061 | %/V | layout |
| line_sensitivity | fast_hot_low temp=125 | 1.018 | %/V | layout |
| line_sensitivity | slow_low_res temp=-40 | 0.7265 | %/V | layout |
| line_sensitivity | slow_low_res temp=27 | 0.6885 | %/V | layout |
| line_sensitivity | slow_low_res temp=125 | 1.5 | %/V | layout |
| line_sensitivity | fast_high_res temp=-40 | 1.18 | %/V | layout |
| line_sensitivity | fast_high_res temp=27 | 1.113 | %/V | layout |
| line_sensitivity | fast_high_res temp=125 | 1.036 | %/V | layout |
| mismatch | typical temp=-40, sigma/mean of 100 samples | 0.00937 | 1 | layout |
| mismatch | typical temp=27, sigma/mean of 100 samples | 0.009427 | 1 | layout |
| mismatch | typical temp=125, sigma/mean of 100 samples | 0.0101 | 1 | layout |
| startup | typical temp=-40 | 0.805 | us | layout |
| startup | typical temp=27 | 0.775 | us | layout |
| startup | typical temp=125 | 0.415 | us | layout |
| startup | slow_hot temp=-40 | 1.305 | us | layout |
| startup | slow_hot temp=27 | 1.145 | us | layout |
| startup | slow_hot temp=125 | 1.045 | us | layout |
| startup | fast_cold temp=-40 | 0.495 | us | layout |
| startup | fast_cold temp=27 | 0.445 | us | layout |
| startup | fast_cold temp=125 | 0.075 | us | layout |
| startup | fast_hot_low temp=-40 | 0.795 | us | layout |
| startup | fast_hot_low temp=27 | 0.615 | us | layout |
| startup | fast_hot_low temp=125 | 0.165 | us | layout |
| startup | slow_low_res temp=-40 | 0.965 | us | layout |
| startup | slow_low_res temp=27 | 0.895 | us | layout |
| startup | slow_low_res temp=125 | 0.925 | us | layout |
| startup | fast_high_res temp=-40 | 0.605 | us | layout |
| startup | fast_high_res temp=27 | 0.515 | us | layout |
| startup | fast_high_res temp=125 | 0.105 | us | layout |
| area | the bounding box of ztc_iref | 5838 | um2 | layout |
| iref_corners | typical temp=-40 | 5.04 | uA | layout |
| iref_corners | typical temp=27 | 5.067 | uA | layout |
| iref_corners | typical temp=125 | 5.072 | uA | layout |
| iref_corners | slow_hot temp=-40 | 4.927 | uA | layout |
| iref_corners | slow_hot temp=27 | 4.958 | uA | layout |
| iref_corners | slow_hot temp=125 | 4.97 | uA | layout |
| iref_corners | fast_cold temp=-40 | 5.212 | uA | layout |
| iref_corners | fast_cold temp=27 | 5.236 | uA | layout |
| iref_corners | fast_cold temp=125 | 5.247 | uA | layout |
| iref_corners | fast_hot_low temp=-40 | 5.198 | uA | layout |
| iref_corners | fast_hot_low temp=27 | 5.223 | uA | layout |
| iref_corners | fast_hot_low temp=125 | 5.235 | uA | layout |
| iref_corners | slow_low_res temp=-40 | 6.521 | uA | layout |
| iref_corners | slow_low_res temp=27 | 6.659 | uA | layout |
| iref_corners | slow_low_res temp=125 | 6.885 | uA | layout |
| iref_corners | fast_high_res temp=-40 | 3.908 | uA | layout |
| iref_corners | fast_high_res temp=27 | 3.853 | uA | layout |
| iref_corners | fast_high_res temp=125 | 3.699 | uA | layout |
| supply_current | typical temp=-40 | 17.62 | uA | layout |
| supply_current | typical temp=27 | 17.71 | uA | layout |
| supply_current | typical temp=125 | 17.76 | uA | layout |
| supply_current | slow_hot temp=-40 | 16.95 | uA | layout |
| supply_current | slow_hot temp=27 | 17.1 | uA | layout |
| supply_current | slow_hot temp=125 | 17.2 | uA | layout |
| supply_current | fast_cold temp=-40 | 18.69 | uA | layout |
| supply_current | fast_cold temp=27 | 18.69 | uA | layout |
| supply_current | fast_cold temp=125 | 18.69 | uA | layout |
| supply_current | fast_hot_low temp=-40 | 18.22 | uA | layout |
| supply_current | fast_hot_low temp=27 | 18.31 | uA | layout |
| supply_current | fast_hot_low temp=125 | 18.38 | uA | layout |
| supply_current | slow_low_res temp=-40 | 22.48 | uA | layout |
| supply_current | slow_low_res temp=27 | 22.98 | uA | layout |
| supply_current | slow_low_res temp=125 | 23.8 | uA | layout |
| supply_current | fast_high_res temp=-40 | 14.02 | uA | layout |
| supply_current | fast_high_res temp=27 | 13.79 | uA | layout |
| supply_current | fast_high_res temp=125 | 13.26 | uA | layout |
| startup_slow_ramp | typical temp=-40 | 0 | us | layout |
| startup_slow_ramp | typical temp=27 | 0 | us | layout |
| startup_slow_ramp | typical temp=125 | 0 | us | layout |
| startup_slow_ramp | slow_hot temp=-40 | 0 | us | layout |
| startup_slow_ramp | slow_hot temp=27 | 0 | us | layout |
| startup_slow_ramp | slow_hot temp=125 | 0 | us | layout |
| startup_slow_ramp | fast_cold temp=-40 | 0 | us | layout |
| startup_slow_ramp | fast_cold temp=27 | 0 | us | layout |
| startup_slow_ramp | fast_cold temp=125 | 0 | us | layout |
| startup_slow_ramp | fast_hot_low temp=-40 | 0 | us | layout |
| startup_slow_ramp | fast_hot_low temp=27 | 0 | us | layout |
| startup_slow_ramp | fast_hot_low temp=125 | 0 | us | layout |
| startup_slow_ramp | slow_low_res temp=-40 | 0 | us | layout |
| startup_slow_ramp | slow_low_res temp=27 | 0 | us | layout |
| startup_slow_ramp | slow_low_res temp=125 | 0 | us | layout |
| startup_slow_ramp | fast_high_res temp=-40 | 0 | us | layout |
| startup_slow_ramp | fast_high_res temp=27 | 0 | us | layout |
| startup_slow_ramp | fast_high_res temp=125 | 0 | us | layout |
| tc_eff_untrimmed | typical | 47.38 | ppm/C | layout |
| tc_eff_untrimmed | slow_hot | 59.62 | ppm/C | layout |
| tc_eff_untrimmed | fast_cold | 44.52 | ppm/C | layout |
| tc_eff_untrimmed | fast_hot_low | 45.72 | ppm/C | layout |
| tc_eff_untrimmed | slow_low_res | 331.3 | ppm/C | layout |
| tc_eff_untrimmed | fast_high_res | 329.5 | ppm/C | layout |
| startup_live | typical temp=-40 | 1 | 1 | layout |
| startup_live | typical temp=27 | 1 | 1 | layout |
| startup_live | typical temp=125 | 1 | 1 | layout |
| startup_live | slow_hot temp=-40 | 1 | 1 | layout |
| startup_live | slow_hot temp=27 | 1 | 1 | layout |
| startup_live | slow_hot temp=125 | 1 | 1 | layout |
| startup_live | fast_cold temp=-40 | 1 | 1 | layout |
| startup_live | fast_cold temp=27 | 1 | 1 | layout |
| startup_live | fast_cold temp=125 | 1 | 1 | layout |
| startup_live | fast_hot_low temp=-40 | 1 | 1 | layout |
| startup_live | fast_hot_low temp=27 | 1 | 1 | layout |
| startup_live | fast_hot_low temp=125 | 1 | 1 | layout |
| startup_live | slow_low_res temp=-40 | 1 | 1 | layout |
| startup_live | slow_low_res temp=27 | 1 | 1 | layout |
| startup_live | slow_low_res temp=125 | 1 | 1 | layout |
| startup_live | fast_high_res temp=-40 | 1 | 1 | layout |
| startup_live | fast_high_res temp=27 | 1 | 1 | layout |
| startup_live | fast_high_res temp=125 | 1 | 1 | layout |
| startup_slow_live | typical temp=-40 | 1 | 1 | layout |
| startup_slow_live | typical temp=27 | 1 | 1 | layout |
| startup_slow_live | typical temp=125 | 1 | 1 | layout |
| startup_slow_live | slow_hot temp=-40 | 1 | 1 | layout |
| startup_slow_live | slow_hot temp=27 | 1 | 1 | layout |
| startup_slow_live | slow_hot temp=125 | 1 | 1 | layout |
| startup_slow_live | fast_cold temp=-40 | 1 | 1 | layout |
| startup_slow_live | fast_cold temp=27 | 1 | 1 | layout |
| startup_slow_live | fast_cold temp=125 | 1 | 1 | layout |
| startup_slow_live | fast_hot_low temp=-40 | 1 | 1 | layout |
| startup_slow_live | fast_hot_low temp=27 | 1 | 1 | layout |
| startup_slow_live | fast_hot_low temp=125 | 1 | 1 | layout |
| startup_slow_live | slow_low_res temp=-40 | 1 | 1 | layout |
| startup_slow_live | slow_low_res temp=27 | 1 | 1 | layout |
| startup_slow_live | slow_low_res temp=125 | 1 | 1 | layout |
| startup_slow_live | fast_high_res temp=-40 | 1 | 1 | layout |
| startup_slow_live | fast_high_res temp=27 | 1 | 1 | layout |
| startup_slow_live | fast_high_res temp=125 | 1 | 1 | layout |
| trim_repeat | typical | 3.594 | ppm | layout |
| trim_repeat | slow_hot | 0.5244 | ppm | layout |
| trim_repeat | fast_cold | 0.4547 | ppm | layout |
| trim_repeat | fast_hot_low | 0.8781 | ppm | layout |
| trim_repeat | slow_low_res | 1.413 | ppm | layout |
| trim_repeat | fast_high_res | 0.6808 | ppm | layout |

### Mismatch samples

| row | where | samples | least | greatest |
|---|---|---|---|---|
| tc_eff_mismatch | typical | 30 | 21.12 | 68.65 |
| trim_repeat_mismatch | typical | 30 | 0.1326 | 4.512 |

### OTA gain and saturation margins (dc bench, code 16)

The margins are VDS - VDsat in mV of the tail MT, the output-side pair device MB, the output-side
load LB, the mirror device M2 and the output device M3, read from replicas of those devices biased
from the cell's nodes.

| where | ota_gain_db | sat_tail_mv | sat_pair_mv | sat_load_mv | sat_mirror_mv | sat_out_mv |
|---|---|---|---|---|---|---|
| fast_cold_temp_-40 | 57.33 | 60.82 | 512.8 | 354.5 | 709.2 | 523.8 |
| fast_cold_temp_125 | 59.17 | 88.51 | 384.2 | 240.5 | 628.8 | 446.9 |
| fast_cold_temp_27 | 58.76 | 70.18 | 455.8 | 315.7 | 675.5 | 491.1 |
| fast_high_res_temp_-40 | 56.55 | 49.18 | 441.8 | 342.7 | 635.5 | 423.4 |
| fast_high_res_temp_125 | 57 | 66.59 | 349 | 218.9 | 591.1 | 356.2 |
| fast_high_res_temp_27 | 58.09 | 55.27 | 396.6 | 300.9 | 613.8 | 394.4 |
| fast_hot_low_temp_-40 | 54.58 | 56.72 | 275.2 | 355.2 | 468.9 | 283.4 |
| fast_hot_low_temp_125 | 56.6 | 82.42 | 147.9 | 241.2 | 388.6 | 206.6 |
| fast_hot_low_temp_27 | 55.99 | 65.26 | 218.8 | 316.4 | 435.2 | 250.8 |
| slow_hot_temp_-40 | 53.47 | 61.15 | 181.6 | 452.4 | 397 | 285.3 |
| slow_hot_temp_125 | 56.55 | 86.37 | 48.7 | 340.8 | 313.1 | 204.1 |
| slow_hot_temp_27 | 55.06 | 69.4 | 122.8 | 414.5 | 361.5 | 250.7 |
| slow_low_res_temp_-40 | 54.4 | 74.34 | 247.1 | 464.9 | 465.6 | 383.5 |
| slow_low_res_temp_125 | 57.4 | 110.2 | 74.82 | 362.4 | 342.2 | 290.6 |
| slow_low_res_temp_27 | 55.74 | 86.18 | 174.9 | 429.8 | 416.6 | 344.5 |
| typical_temp_-40 | 55.42 | 61.27 | 346.4 | 404.5 | 554.4 | 404.6 |
| typical_temp_125 | 59.33 | 87.87 | 216.6 | 291.4 | 473.4 | 326.1 |
| typical_temp_27 | 56.89 | 70.11 | 288.8 | 366 | 520.2 | 371.2 |

