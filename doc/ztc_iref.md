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

## Schematic

![ztc_iref schematic](ztc_iref_schematic.svg)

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

## Specification after extraction

The table below and the section Figures after extraction come from one run: `.ci/run` on a clean clone of main at
commit 609255c, on 2026-12-24, limited to two cores, which ran `signoff run signoff/ztc_iref.toml`
(signoff 1.6c) on the netlist that Magic extracted from the layout, with parasitic capacitance. Its
verdict was SIGNOFF PASS, and `make check` took 477 s. The tables were written from that run's
`spec/values.csv` and dc bench logs by `doc/figures.py`.

The binding rows are met at every corner. The stretch rows iref_corners, supply_current and
tc_eff_untrimmed are missed at the untrimmed code, where R and VGZ move apart (slow_low_res and
fast_high_res), and stand in `signoff/pending`. The own rows startup_live and trim_repeat belong to
the second review's cases 1 and 2. The margin is the distance to the nearer limit. The layout is
91.32 x 70.28 um.

| row | limit | worst | unit | margin | where | status |
|---|---|---|---|---|---|---|
| iref_nominal | min 4.5 and max 5.5 | 5.072 | uA | 0.4276 | typical temp=125 | met |
| tc_eff | max 150 | 101.9 | ppm/C | 48.12 | fast_high_res | met |
| line_sensitivity | max 3 | 1.169 | %/V | 1.831 | fast_high_res temp=-40 | met |
| mismatch | max 0.03 | 0.01148 | 1 | 0.01852 | typical temp=125, sigma/mean of 100 samples | met |
| startup | max 20 | 1.425 | us | 18.57 | slow_hot temp=-40 | met |
| area | max 20000 | 6418 | um2 | 1.358e+04 | the bounding box of ztc_iref | met |
| iref_corners | min 4.5 and max 5.5 | 6.885 | uA | -1.385 | slow_low_res temp=125 | missed (stretch) |
| tc_eff_mismatch | max 150 | 73.26 | ppm/C | 76.74 | typical sample 28 | met (stretch) |
| supply_current | max 20 | 23.72 | uA | -3.721 | slow_low_res temp=125 | missed (stretch) |
| startup_slow_ramp | max 20 | 0 | us | 20 | typical temp=-40 | met (stretch) |
| tc_eff_untrimmed | max 150 | 331.1 | ppm/C | -181.1 | slow_low_res | missed (stretch) |
| startup_live | min 1 | 1 | 1 | 0 | typical temp=-40 | met |
| startup_slow_live | min 1 | 1 | 1 | 0 | typical temp=-40 | met (stretch) |
| trim_repeat | max 100 | 0.8922 | ppm | 99.11 | fast_hot_low | met |
| trim_repeat_mismatch | max 100 | 1.491 | ppm | 98.51 | typical sample 10 | met |

## Curves

The curves were written by `make views` on 2026-12-24 from the netlist that `signoff extract` gave for
the layout of that commit (the schematic has not changed since), with the tc and line benches. Each
corner is trimmed at 27 C as in the tc bench.

![current against temperature](ztc_iref_temperature.png)

![current against supply](ztc_iref_supply.png)

## Layout

The layout is built from the netlist that xschem writes. Magic's kit generators draw one cell for
each distinct device, and a KLayout script places them in three rows: the resistor string at the
bottom in series order, the NMOS devices in the middle and the PMOS devices on top under one NWell.
The mirror is placed LB M4 M3 M2 M1 M1 M2 M3 LA and the OTA pair MB MA MA MB, each group with a
dummy at both ends. Every net runs on its own Metal3 track in the channels between the rows, and
the ports are labelled on Metal3 in the top cell.

![ztc_iref layout](ztc_iref_layout.png)

## Sizing by the tool

The first sizing (below) came from one sweep. The `ztc` tool now sizes the devices that the
specification's rows depend on, and `tests/test_ztc_iref_sizes.py` holds the schematic's devices to
its figures within 5 %. The commands below were run on 2026-12-24 after `make kit` and `ztc pelgrom`.

| devices | command | tool's figure | drawn |
|---|---|---|---|
| MZ | `ztc size --device sg13_lv_nmos --current 5e-6 --length 4 --finger-width 2.1 --level ztc --corner tt` | W 2.06 um (one 2.1 um finger), simulated VGZ 0.4457 V and IDZ 4.99 uA | 2.1/4 um |
| M1 to M3 | `ztc mirror --device sg13_lv_pmos --sigma-ratio 0.005 --current 5e-6 --length 4 --level if=46` | W 8.03 um, L 4 um, sigma 0.47 % | two units of 4/4 um |
| MA, MB | `ztc pair --device sg13_lv_nmos --sigma-vos 1.63e-3 --current 0.5e-6 --length 4 --level if=2.5` | W 4.04 um, L 4 um, sigma 1.37 mV | two units of 2/4 um |
| LA, LB, M4 | a tenth and a fifth of the mirror's width at its length | 0.80 and 1.61 um | 0.8/4 and 1.6/4 um |

- MZ sits at the ZTC level because the resistor mix was chosen for no first-order drift
  (R_rhigh x 2300 ppm/C = R_rppd x 170 ppm/C), so Eq. 2.89 asks for TC_I = 0, which is i_fz.
- The mismatch budget gives 0.5 % of the current to each of the OTA offset and the mirror ratio. The
  loop raises VGB's error by 1.37, so the offset may be 0.005 x 0.446 V / 1.37 = 1.63 mV. MZ's own
  threshold spread (3.9 mV um per device over 8.4 um2) adds 0.41 %. The resistors' share was not
  computed apart; the mismatch row's 100-sample Monte Carlo measures the whole.
- The mirror's level is not set by mismatch. At W/L = 2 (i_f 46) the output-side pair device MB
  keeps 62 mV of saturation margin at slow_hot and 125 C (dc bench table below). A mirror sized for
  mismatch alone (4.4/4 um, i_f 85) needs about 90 mV more gate overdrive by n phi_t f(i_f) with
  the extracted n, which is more than that margin.
- The pair runs at i_f 2.5 (W/L = 1 at 0.5 uA), in moderate inversion, which keeps its gate
  voltage low for the tail below it.

The trim range follows from the spread of R against VGZ. MZ's simulated ZTC crossing moves from
0.4086 V (ff) to 0.4857 V (ss) around 0.4465 V (tt), while the kit's rppd sheet moves by -10 and
+10 % (234 and 286 against 260 ohm), and the ZTC current per square barely moves. R must therefore
change by -16.8 % (ff with high resistors) to +20.9 % (ss with low resistors). The five segments
cover -30 to +32 % in steps of 2 %, which leaves about 9 % for mismatch and the trim's own errors.
The test also holds the range to these corners.

## First sizing from one sweep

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

The same run as the specification table above.

### Every row at every corner

| row | where | figure | unit | limit | margin | netlist |
|---|---|---|---|---|---|---|
| iref_nominal | typical temp=-40 | 5.04 | uA | min 4.5 and max 5.5 | 0.4596 | layout |
| iref_nominal | typical temp=27 | 5.067 | uA | min 4.5 and max 5.5 | 0.433 | layout |
| iref_nominal | typical temp=125 | 5.072 | uA | min 4.5 and max 5.5 | 0.4276 | layout |
| tc_eff | typical | 47.34 | ppm/C | max 150 | 102.7 | layout |
| tc_eff | slow_hot | 59.57 | ppm/C | max 150 | 90.43 | layout |
| tc_eff | fast_cold | 36.44 | ppm/C | max 150 | 113.6 | layout |
| tc_eff | fast_hot_low | 31.1 | ppm/C | max 150 | 118.9 | layout |
| tc_eff | slow_low_res | 41.52 | ppm/C | max 150 | 108.5 | layout |
| tc_eff | fast_high_res | 101.9 | ppm/C | max 150 | 48.12 | layout |
| line_sensitivity | typical temp=-40 | 0.9693 | %/V | max 3 | 2.031 | layout |
| line_sensitivity | typical temp=27 | 0.925 | %/V | max 3 | 2.075 | layout |
| line_sensitivity | typical temp=125 | 0.8958 | %/V | max 3 | 2.104 | layout |
| line_sensitivity | slow_hot temp=-40 | 0.8154 | %/V | max 3 | 2.185 | layout |
| line_sensitivity | slow_hot temp=27 | 0.7845 | %/V | max 3 | 2.216 | layout |
| line_sensitivity | slow_hot temp=125 | 0.7139 | %/V | max 3 | 2.286 | layout |
| line_sensitivity | fast_cold temp=-40 | 1.106 | %/V | max 3 | 1.894 | layout |
| line_sensitivity | fast_cold temp=27 | 1.047 | %/V | max 3 | 1.953 | layout |
| line_sensitivity | fast_cold temp=125 | 0.9983 | %/V | max 3 | 2.002 | layout |
| line_sensitivity | fast_hot_low temp=-40 | 1.102 | %/V | max 3 | 1.898 | layout |
| line_sensitivity | fast_hot_low temp=27 | 1.047 | %/V | max 3 | 1.953 | layout |
| line_sensitivity | fast_hot_low temp=125 | 1.001 | %/V | max 3 | 1.999 | layout |
| line_sensitivity | slow_low_res temp=-40 | 0.7192 | %/V | max 3 | 2.281 | layout |
| line_sensitivity | slow_low_res temp=27 | 0.7229 | %/V | max 3 | 2.277 | layout |
| line_sensitivity | slow_low_res temp=125 | 1.168 | %/V | max 3 | 1.832 | layout |
| line_sensitivity | fast_high_res temp=-40 | 1.169 | %/V | max 3 | 1.831 | layout |
| line_sensitivity | fast_high_res temp=27 | 1.102 | %/V | max 3 | 1.898 | layout |
| line_sensitivity | fast_high_res temp=125 | 1.022 | %/V | max 3 | 1.978 | layout |
| mismatch | typical temp=-40, sigma/mean of 100 samples | 0.0106 | 1 | max 0.03 | 0.0194 | layout |
| mismatch | typical temp=27, sigma/mean of 100 samples | 0.01071 | 1 | max 0.03 | 0.01929 | layout |
| mismatch | typical temp=125, sigma/mean of 100 samples | 0.01148 | 1 | max 0.03 | 0.01852 | layout |
| startup | typical temp=-40 | 0.885 | us | max 20 | 19.11 | layout |
| startup | typical temp=27 | 0.855 | us | max 20 | 19.14 | layout |
| startup | typical temp=125 | 0.475 | us | max 20 | 19.52 | layout |
| startup | slow_hot temp=-40 | 1.425 | us | max 20 | 18.57 | layout |
| startup | slow_hot temp=27 | 1.255 | us | max 20 | 18.75 | layout |
| startup | slow_hot temp=125 | 1.245 | us | max 20 | 18.75 | layout |
| startup | fast_cold temp=-40 | 0.555 | us | max 20 | 19.45 | layout |
| startup | fast_cold temp=27 | 0.525 | us | max 20 | 19.48 | layout |
| startup | fast_cold temp=125 | 0.105 | us | max 20 | 19.89 | layout |
| startup | fast_hot_low temp=-40 | 0.875 | us | max 20 | 19.12 | layout |
| startup | fast_hot_low temp=27 | 0.715 | us | max 20 | 19.29 | layout |
| startup | fast_hot_low temp=125 | 0.205 | us | max 20 | 19.8 | layout |
| startup | slow_low_res temp=-40 | 1.045 | us | max 20 | 18.95 | layout |
| startup | slow_low_res temp=27 | 0.985 | us | max 20 | 19.02 | layout |
| startup | slow_low_res temp=125 | 1.105 | us | max 20 | 18.89 | layout |
| startup | fast_high_res temp=-40 | 0.725 | us | max 20 | 19.27 | layout |
| startup | fast_high_res temp=27 | 0.605 | us | max 20 | 19.39 | layout |
| startup | fast_high_res temp=125 | 0.135 | us | max 20 | 19.86 | layout |
| area | the bounding box of ztc_iref | 6418 | um2 | max 20000 | 1.358e+04 | layout |
| iref_corners | typical temp=-40 | 5.04 | uA | min 4.5 and max 5.5 | 0.4596 | layout |
| iref_corners | typical temp=27 | 5.067 | uA | min 4.5 and max 5.5 | 0.433 | layout |
| iref_corners | typical temp=125 | 5.072 | uA | min 4.5 and max 5.5 | 0.4276 | layout |
| iref_corners | slow_hot temp=-40 | 4.927 | uA | min 4.5 and max 5.5 | 0.4268 | layout |
| iref_corners | slow_hot temp=27 | 4.958 | uA | min 4.5 and max 5.5 | 0.4584 | layout |
| iref_corners | slow_hot temp=125 | 4.97 | uA | min 4.5 and max 5.5 | 0.47 | layout |
| iref_corners | fast_cold temp=-40 | 5.212 | uA | min 4.5 and max 5.5 | 0.2883 | layout |
| iref_corners | fast_cold temp=27 | 5.236 | uA | min 4.5 and max 5.5 | 0.2638 | layout |
| iref_corners | fast_cold temp=125 | 5.248 | uA | min 4.5 and max 5.5 | 0.2525 | layout |
| iref_corners | fast_hot_low temp=-40 | 5.198 | uA | min 4.5 and max 5.5 | 0.3021 | layout |
| iref_corners | fast_hot_low temp=27 | 5.223 | uA | min 4.5 and max 5.5 | 0.277 | layout |
| iref_corners | fast_hot_low temp=125 | 5.235 | uA | min 4.5 and max 5.5 | 0.2651 | layout |
| iref_corners | slow_low_res temp=-40 | 6.521 | uA | min 4.5 and max 5.5 | -1.021 | layout |
| iref_corners | slow_low_res temp=27 | 6.659 | uA | min 4.5 and max 5.5 | -1.159 | layout |
| iref_corners | slow_low_res temp=125 | 6.885 | uA | min 4.5 and max 5.5 | -1.385 | layout |
| iref_corners | fast_high_res temp=-40 | 3.908 | uA | min 4.5 and max 5.5 | -0.5918 | layout |
| iref_corners | fast_high_res temp=27 | 3.853 | uA | min 4.5 and max 5.5 | -0.6468 | layout |
| iref_corners | fast_high_res temp=125 | 3.699 | uA | min 4.5 and max 5.5 | -0.8013 | layout |
| supply_current | typical temp=-40 | 17.55 | uA | max 20 | 2.45 | layout |
| supply_current | typical temp=27 | 17.64 | uA | max 20 | 2.359 | layout |
| supply_current | typical temp=125 | 17.69 | uA | max 20 | 2.307 | layout |
| supply_current | slow_hot temp=-40 | 16.88 | uA | max 20 | 3.116 | layout |
| supply_current | slow_hot temp=27 | 17.03 | uA | max 20 | 2.967 | layout |
| supply_current | slow_hot temp=125 | 17.14 | uA | max 20 | 2.86 | layout |
| supply_current | fast_cold temp=-40 | 18.6 | uA | max 20 | 1.396 | layout |
| supply_current | fast_cold temp=27 | 18.61 | uA | max 20 | 1.39 | layout |
| supply_current | fast_cold temp=125 | 18.62 | uA | max 20 | 1.385 | layout |
| supply_current | fast_hot_low temp=-40 | 18.14 | uA | max 20 | 1.862 | layout |
| supply_current | fast_hot_low temp=27 | 18.23 | uA | max 20 | 1.774 | layout |
| supply_current | fast_hot_low temp=125 | 18.3 | uA | max 20 | 1.695 | layout |
| supply_current | slow_low_res temp=-40 | 22.39 | uA | max 20 | -2.391 | layout |
| supply_current | slow_low_res temp=27 | 22.89 | uA | max 20 | -2.892 | layout |
| supply_current | slow_low_res temp=125 | 23.72 | uA | max 20 | -3.721 | layout |
| supply_current | fast_high_res temp=-40 | 13.95 | uA | max 20 | 6.049 | layout |
| supply_current | fast_high_res temp=27 | 13.73 | uA | max 20 | 6.274 | layout |
| supply_current | fast_high_res temp=125 | 13.21 | uA | max 20 | 6.791 | layout |
| startup_slow_ramp | typical temp=-40 | 0 | us | max 20 | 20 | layout |
| startup_slow_ramp | typical temp=27 | 0 | us | max 20 | 20 | layout |
| startup_slow_ramp | typical temp=125 | 0 | us | max 20 | 20 | layout |
| startup_slow_ramp | slow_hot temp=-40 | 0 | us | max 20 | 20 | layout |
| startup_slow_ramp | slow_hot temp=27 | 0 | us | max 20 | 20 | layout |
| startup_slow_ramp | slow_hot temp=125 | 0 | us | max 20 | 20 | layout |
| startup_slow_ramp | fast_cold temp=-40 | 0 | us | max 20 | 20 | layout |
| startup_slow_ramp | fast_cold temp=27 | 0 | us | max 20 | 20 | layout |
| startup_slow_ramp | fast_cold temp=125 | 0 | us | max 20 | 20 | layout |
| startup_slow_ramp | fast_hot_low temp=-40 | 0 | us | max 20 | 20 | layout |
| startup_slow_ramp | fast_hot_low temp=27 | 0 | us | max 20 | 20 | layout |
| startup_slow_ramp | fast_hot_low temp=125 | 0 | us | max 20 | 20 | layout |
| startup_slow_ramp | slow_low_res temp=-40 | 0 | us | max 20 | 20 | layout |
| startup_slow_ramp | slow_low_res temp=27 | 0 | us | max 20 | 20 | layout |
| startup_slow_ramp | slow_low_res temp=125 | 0 | us | max 20 | 20 | layout |
| startup_slow_ramp | fast_high_res temp=-40 | 0 | us | max 20 | 20 | layout |
| startup_slow_ramp | fast_high_res temp=27 | 0 | us | max 20 | 20 | layout |
| startup_slow_ramp | fast_high_res temp=125 | 0 | us | max 20 | 20 | layout |
| tc_eff_untrimmed | typical | 47.34 | ppm/C | max 150 | 102.7 | layout |
| tc_eff_untrimmed | slow_hot | 59.57 | ppm/C | max 150 | 90.43 | layout |
| tc_eff_untrimmed | fast_cold | 44.53 | ppm/C | max 150 | 105.5 | layout |
| tc_eff_untrimmed | fast_hot_low | 45.78 | ppm/C | max 150 | 104.2 | layout |
| tc_eff_untrimmed | slow_low_res | 331.1 | ppm/C | max 150 | -181.1 | layout |
| tc_eff_untrimmed | fast_high_res | 329.5 | ppm/C | max 150 | -179.5 | layout |
| startup_live | typical temp=-40 | 1 | 1 | min 1 | 0 | layout |
| startup_live | typical temp=27 | 1 | 1 | min 1 | 0 | layout |
| startup_live | typical temp=125 | 1 | 1 | min 1 | 0 | layout |
| startup_live | slow_hot temp=-40 | 1 | 1 | min 1 | 0 | layout |
| startup_live | slow_hot temp=27 | 1 | 1 | min 1 | 0 | layout |
| startup_live | slow_hot temp=125 | 1 | 1 | min 1 | 0 | layout |
| startup_live | fast_cold temp=-40 | 1 | 1 | min 1 | 0 | layout |
| startup_live | fast_cold temp=27 | 1 | 1 | min 1 | 0 | layout |
| startup_live | fast_cold temp=125 | 1 | 1 | min 1 | 0 | layout |
| startup_live | fast_hot_low temp=-40 | 1 | 1 | min 1 | 0 | layout |
| startup_live | fast_hot_low temp=27 | 1 | 1 | min 1 | 0 | layout |
| startup_live | fast_hot_low temp=125 | 1 | 1 | min 1 | 0 | layout |
| startup_live | slow_low_res temp=-40 | 1 | 1 | min 1 | 0 | layout |
| startup_live | slow_low_res temp=27 | 1 | 1 | min 1 | 0 | layout |
| startup_live | slow_low_res temp=125 | 1 | 1 | min 1 | 0 | layout |
| startup_live | fast_high_res temp=-40 | 1 | 1 | min 1 | 0 | layout |
| startup_live | fast_high_res temp=27 | 1 | 1 | min 1 | 0 | layout |
| startup_live | fast_high_res temp=125 | 1 | 1 | min 1 | 0 | layout |
| startup_slow_live | typical temp=-40 | 1 | 1 | min 1 | 0 | layout |
| startup_slow_live | typical temp=27 | 1 | 1 | min 1 | 0 | layout |
| startup_slow_live | typical temp=125 | 1 | 1 | min 1 | 0 | layout |
| startup_slow_live | slow_hot temp=-40 | 1 | 1 | min 1 | 0 | layout |
| startup_slow_live | slow_hot temp=27 | 1 | 1 | min 1 | 0 | layout |
| startup_slow_live | slow_hot temp=125 | 1 | 1 | min 1 | 0 | layout |
| startup_slow_live | fast_cold temp=-40 | 1 | 1 | min 1 | 0 | layout |
| startup_slow_live | fast_cold temp=27 | 1 | 1 | min 1 | 0 | layout |
| startup_slow_live | fast_cold temp=125 | 1 | 1 | min 1 | 0 | layout |
| startup_slow_live | fast_hot_low temp=-40 | 1 | 1 | min 1 | 0 | layout |
| startup_slow_live | fast_hot_low temp=27 | 1 | 1 | min 1 | 0 | layout |
| startup_slow_live | fast_hot_low temp=125 | 1 | 1 | min 1 | 0 | layout |
| startup_slow_live | slow_low_res temp=-40 | 1 | 1 | min 1 | 0 | layout |
| startup_slow_live | slow_low_res temp=27 | 1 | 1 | min 1 | 0 | layout |
| startup_slow_live | slow_low_res temp=125 | 1 | 1 | min 1 | 0 | layout |
| startup_slow_live | fast_high_res temp=-40 | 1 | 1 | min 1 | 0 | layout |
| startup_slow_live | fast_high_res temp=27 | 1 | 1 | min 1 | 0 | layout |
| startup_slow_live | fast_high_res temp=125 | 1 | 1 | min 1 | 0 | layout |
| trim_repeat | typical | 0.6875 | ppm | max 100 | 99.31 | layout |
| trim_repeat | slow_hot | 0.3499 | ppm | max 100 | 99.65 | layout |
| trim_repeat | fast_cold | 0.1347 | ppm | max 100 | 99.87 | layout |
| trim_repeat | fast_hot_low | 0.8922 | ppm | max 100 | 99.11 | layout |
| trim_repeat | slow_low_res | 0.3405 | ppm | max 100 | 99.66 | layout |
| trim_repeat | fast_high_res | 0.3473 | ppm | max 100 | 99.65 | layout |

### Mismatch samples

| row | where | samples | least | greatest |
|---|---|---|---|---|
| tc_eff_mismatch | typical | 30 | 21.11 | 73.26 |
| trim_repeat_mismatch | typical | 30 | 0.07195 | 1.491 |

### OTA gain and saturation margins (dc bench, code 16)

The margins are VDS - VDsat in mV of the tail MT, the output-side pair device MB, the output-side
load LB, the mirror device M2 and the output device M3, read from replicas of those devices biased
from the cell's nodes.

| where | ota_gain_db | sat_tail_mv | sat_pair_mv | sat_load_mv | sat_mirror_mv | sat_out_mv |
|---|---|---|---|---|---|---|
| fast_cold_temp_-40 | 57.43 | 55.81 | 523.1 | 353.1 | 711.1 | 525.6 |
| fast_cold_temp_125 | 59.21 | 84.3 | 394.9 | 238.5 | 631 | 449.1 |
| fast_cold_temp_27 | 58.89 | 65.5 | 466.2 | 314 | 677.5 | 493.1 |
| fast_high_res_temp_-40 | 56.64 | 44.16 | 451.5 | 341.3 | 637.1 | 425 |
| fast_high_res_temp_125 | 56.94 | 62.27 | 359.1 | 217 | 592.9 | 358 |
| fast_high_res_temp_27 | 58.2 | 50.55 | 406.4 | 299.3 | 615.4 | 396 |
| fast_hot_low_temp_-40 | 54.71 | 51.8 | 285.4 | 353.8 | 470.8 | 285.3 |
| fast_hot_low_temp_125 | 56.66 | 78.32 | 158.6 | 239.2 | 390.7 | 208.7 |
| fast_hot_low_temp_27 | 56.15 | 60.67 | 229.2 | 314.8 | 437.2 | 252.8 |
| slow_hot_temp_-40 | 53.42 | 52.46 | 194.5 | 451.5 | 398.7 | 287.1 |
| slow_hot_temp_125 | 57.14 | 78.52 | 62.15 | 339.3 | 315.2 | 206.2 |
| slow_hot_temp_27 | 55.04 | 61.05 | 135.9 | 413.3 | 363.5 | 252.6 |
| slow_low_res_temp_-40 | 54.46 | 65.66 | 260.5 | 463.9 | 467.6 | 385.5 |
| slow_low_res_temp_125 | 57.75 | 102.4 | 89.05 | 360.8 | 344.7 | 293.2 |
| slow_low_res_temp_27 | 55.82 | 77.87 | 188.6 | 428.6 | 418.9 | 346.8 |
| typical_temp_-40 | 55.49 | 54.35 | 357.9 | 403.3 | 556.2 | 406.4 |
| typical_temp_125 | 59.44 | 81.77 | 228.6 | 289.7 | 475.5 | 328.2 |
| typical_temp_27 | 56.95 | 63.52 | 300.5 | 364.6 | 522.1 | 373.2 |
