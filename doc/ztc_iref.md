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
  mirror's length and a tenth of its width. Both carry a tenth of the mirror current density, so the
  output rests at the mirror's gate voltage at every supply, with no systematic offset.
- The start-up inverter SP and SN senses VGB. While VGB is low, its output S turns on SK, which pulls
  the mirror gate PG toward VGB and starts the current. Once VGB rises, S falls and SK turns off.
  SK's source is tied to VGB and not to VSS, so in operation its gate sits 0.45 V below its source.
  With its source at VSS, its leakage at ff and 125 C lowered the OTA gain to 31 to 37 dB and moved
  the current by 1 %.
- The resistor string is `rhigh` RH on top of `rppd` segments. RP1 to RP4 are fixed; R0 to R3 and
  R4A with R4B are the trim segments of 1, 2, 4, 8 and 16 units, each shorted by an NMOS switch
  S0 to S4 whose gate is the TRIM bit. The largest segment sits at the bottom, so its switch has the
  lowest source voltage.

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
| mirror | 8/4 um | saturated at 1.08 V with VGB up to 0.51 V |
| OTA pair | 4/4 um, 0.5 uA each | sigma(VT) about 1 mV for A_VT 3.9 mV um |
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
| local mismatch sigma/mu | 3 % | mirror 8/4 um, pair 4/4 um, rppd strings of 27 um |
| supply current | 20 uA (stretch) | three mirror branches 15 uA, bias and tail 2 uA, start-up inverter below 0.1 uA |
