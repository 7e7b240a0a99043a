# ztc_iref: self-biased ZTC current reference

The reference sources 5 uA from IOUT (the drain of the PMOS mirror device M3) into the user's NMOS
mirror at a supply of 1.08 to 1.32 V. It follows the self-biased reference of the thesis "MOSFET
Zero-Temperature-Coefficient (ZTC) Effect Modeling and Analysis for Low Thermal Sensitivity Analog
Applications", section 3.1 (Fig. 3.2), moved to ihp-sg13g2 at 1.2 V, with a trimmed resistor and an
NMOS-input OTA.

| port | direction | use |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | ground | substrate and ground |
| IOUT | output | 5 uA sourced into the user's mirror; within 1 % of its value at 0.6 V from 0 to 0.83 V at every corner and temperature (0 to 0.92 V at 1.2 V) |
| TRIM[4:0] | input | resistor trim code, 0 or VDD; code 16 is the untrimmed middle |

## Schematic

![ztc_iref schematic](ztc_iref_schematic.svg)

`make views` draws this picture from the xschem schematic.

## Operation

The diode-connected `sg13_lv_nmos` MZ carries the mirror current at its gate voltage VGB. The OTA
forces the top of the resistor string (VR) to VGB, so the loop settles where I = VGB / R. When MZ
sits at its ZTC point, VGB does not move with temperature at that current, and a resistor with no
drift then holds the current. The loop raises an error of VGB by VGB / (VGB - I/gm), about 1.37.

- The PMOS mirror M1 to M3 feeds the resistor (M1), MZ (M2) and the output (M3). Each is five units
  of 10/10 um. M4, one such unit, takes a fifth of the current into the diode MN, which biases the
  OTA tail MT.
- The OTA is an NMOS pair MA (VR, non-inverting) and MB (VGB) with PMOS loads LA and LB (5/10 um) of
  the mirror's length and a tenth of its width. Each carries a tenth of the mirror's current, so it
  runs at the mirror's current density, and the output rests at the mirror's gate voltage at every
  supply, with no systematic offset.
- The start-up inverter SP and SN senses VGB. While VGB is low, its output S turns on SK, which pulls
  the mirror gate PG toward VGB and starts the current. Once VGB rises, S falls and SK turns off.
  SK's source is tied to VGB and not to VSS, so in operation its gate sits 0.45 V below its source.
  With its source at VSS, its leakage at the fast corners raised the trimmed TC at fast_high_res
  from 96 to 157 ppm/C and the line figure there at 125 C from 0.52 to 2.1 %/V (`signoff sim
  signoff/ztc_iref.toml tc dc line --schematic` on a copy of the schematic with SK's source moved to
  VSS, run on 2026-12-25 at commit c033fc4).
- The resistor string is `rhigh` RH on top of `rppd` segments. RP1 to RP4 are fixed; R0 to R3 and
  R4A with R4B are the trim segments of 1, 2, 4, 8 and 16 units, each shorted by an NMOS switch
  S0 to S4 whose gate is the TRIM bit. The largest segment sits at the bottom, so its switch has the
  lowest source voltage.

## Output compliance

M3 sources the output into the user's mirror, so the highest IOUT voltage is set by M3's own
saturation. The compliance bench sweeps IOUT from 0 V to the supply at code 16 and prints the
lowest and highest voltage at which the current stays within 1 % of its value at 0.6 V. The own
rows compliance_low and compliance_high hold at least 0.3 to 0.8 V at every corner and at -40, 27
and 125 C.

The first mirror (two units of 4/4 um per device, i_f about 46) held only 0.10 to 0.845 V at the
typical corner and 0.245 to 0.77 V at slow_hot and -40 C. At -40 C the 4 um device's output
conductance near 0.3 V of drain-source voltage took the current 1 % down before 0.8 V, and at
125 C its saturation voltage did. The mirror is now five units of 10/10 um per device (i_f about
20): the longer channel keeps the output conductance low, and the lower inversion level lowers the
saturation voltage. The least upper end after extraction is 0.833 V (slow_hot, 125 C), and the
current stays within 1 % down to 0 V at every corner, though only narrowly at -40 C. The
compliance bench prints the greatest deviation below 0.6 V as low_deviation_pct, which was 0.914 %
at fast_hot_low and 0.910 % at slow_hot, both at -40 C, so the least margin to the band is 0.09 %
(`signoff run signoff/ztc_iref.toml` on the extracted netlist at commit 3dde8bb, on 2026-12-25).

## Loop stability

The loop bench breaks the loop at PG, between the OTA output and the mirror gates, which the OTA
loop and the mirror's positive loop both pass through. `benches/ztc_iref/loop.py` copies the cell
with every gate on PG moved to a node of its own, and the deck `benches/ztc_iref/loop.sp` joins the
two through Middlebrook's double injection (a series voltage source and a shunt current source,
each driven in its own AC run). The loop gain is T = (Tv Ti - 1) / (Tv + Ti + 2). The bench runs
codes 0, 16 and 31 in one deck and prints the least phase margin (pm_deg), the least DC loop gain,
the greatest unity-gain frequency and the least OTA gain over the three codes. The own rows
phase_margin and phase_margin_mismatch hold at least 45 degrees at every corner and temperature and
for every one of 30 mismatch samples at the typical corner and each temperature.

On the first layout (commit 3940d51) the loop gave 29.8 to 62.6 degrees (review item L1), least at
ss, 1.08 V, -40 C with high resistors, and the same method as the loop bench gave 31.1 degrees at
code 0 there. No capacitor was added: the resized mirror puts about 1700 um2 of gate on PG, which
lowers the dominant pole, so the unity-gain frequency fell from 1.8 to 6.8 MHz to 0.29 to 0.93 MHz,
below the poles at VR (the 90 kohm string with the OTA input) and VGB. The least margin after extraction is 59.4 degrees (slow_hot,
-40 C, code 0). The row phase_margin_mismatch is taken at the typical corner only, where the least
margin over its 30 samples is 60.5 degrees (-40 C). No mismatch samples were run at slow_hot.

`tests/test_loop.py` holds the method against hand calculations of a two-pole stand-in loop: with
nothing but a follower on the break the margin agrees within 0.01 degrees, and with a gate load as
large as the OTA's own capacitance, which makes the voltage injection alone read 57 degrees against
34, within 2 degrees. A loop with no unity-gain crossing, a positive-feedback loop and a reference
that has not started fail the bench. The OTA gain read from the opened loop (32.48 dB at the typical
corner, 27 C, code 16) agrees with a separate open-loop simulation of the OTA's own devices biased
at the loop's operating point (32.50 dB).

The larger gate capacitance slows the start-up. The start-up device pulls PG only as fast as MZ
accepts current at the low VGB of start-up, so the current settles 13.4 us after a 1 us ramp at
slow_hot and 27 C, against 1.4 us with the first mirror. A weaker sense inverter (SN 0.5/4 um, SP
0.3/5 um) settled in 5 us but left S partly high at the fast corners and -40 C, which raised the
line figure to 90 %/V at fast_high_res. It was not kept.

## Specification after extraction

The table below and the section Figures after extraction come from one `make check` run (`.ci/run` with CI=true and an empty HOME, signoff 1.6c) on a clean clone
of main at commit b765eff, on 2026-12-25, on six cores (`taskset -c 2-7`), on the netlist that
Magic extracted from the layout with parasitic capacitance. Its
`signoff run signoff/ztc_iref.toml` gave SIGNOFF PASS in 96 s, with both planted faults caught
in its faults check (ztc_off_level by tc_eff_typical and startup_dead by startup_typical). The
tables were written from that run's `spec/values.csv` and bench logs by `doc/figures.py
build/signoff/ztc_iref ztc_iref --write=doc/ztc_iref.md`.

The binding rows are met at every corner. The stretch rows iref_corners, supply_current and
tc_eff_untrimmed are missed at the untrimmed code, where R and VGZ move apart (slow_low_res and
fast_high_res), and stand in `signoff/pending` under `stretch:` keys. The rows ending in `_held`
repeat met stretch rows and bind, and tc_eff_typical and startup_typical repeat locked rows at the
typical corner for the planted faults. The own rows startup_live and trim_repeat belong to the
second review's cases 1 and 2, phase_margin and compliance to review items L1 and L4. The
margin is the distance to the nearer limit. The layout is 142.87 x 83.94 um.

<!-- figures: summary -->
| row | limit | worst | unit | margin | where | status |
|---|---|---|---|---|---|---|
| iref_nominal | min 4.5 and max 5.5 | 5.079 | uA | 0.4207 | typical temp=125 | met |
| tc_eff | max 150 | 96.31 | ppm/C | 53.69 | fast_high_res | met |
| line_sensitivity | max 3 | 0.6835 | %/V | 2.316 | fast_high_res temp=-40 | met |
| mismatch | max 0.03 | 0.009625 | 1 | 0.02037 | typical temp=125, sigma/mean of 100 samples | met |
| startup | max 20 | 13.38 | us | 6.625 | slow_hot temp=27 | met |
| area | max 20000 | 1.199e+04 | um2 | 8007 | the bounding box of ztc_iref | met |
| iref_corners | min 4.5 and max 5.5 | 6.892 | uA | -1.392 | slow_low_res temp=125 | missed (stretch) |
| tc_eff_mismatch | max 150 | 66.09 | ppm/C | 83.91 | typical sample 19 | met (stretch) |
| supply_current | max 20 | 23.58 | uA | -3.584 | slow_low_res temp=125 | missed (stretch) |
| startup_slow_ramp | max 20 | 0 | us | 20 | typical temp=-40 | met (stretch) |
| tc_eff_untrimmed | max 150 | 336.3 | ppm/C | -186.3 | fast_high_res | missed (stretch) |
| startup_live | min 1 | 1 | 1 | 0 | typical temp=-40 | met |
| startup_slow_live | min 1 | 1 | 1 | 0 | typical temp=-40 | met |
| trim_repeat | max 100 | 0.9123 | ppm | 99.09 | fast_cold | met |
| trim_repeat_mismatch | max 100 | 1.037 | ppm | 98.96 | typical sample 19 | met |
| phase_margin | min 45 | 59.41 | deg | 14.41 | slow_hot temp=-40 | met |
| phase_margin_mismatch | min 45 | 60.46 | deg | 15.46 | typical temp=-40 sample 8 | met |
| compliance_low | max 0.3 | 0 | V | 0.3 | typical temp=-40 | met |
| compliance_high | min 0.8 | 0.8325 | V | 0.03253 | slow_hot temp=125 | met |
| tc_eff_typical | max 150 | 26.1 | ppm/C | 123.9 | typical | met |
| startup_typical | max 20 | 8.975 | us | 11.03 | typical temp=27 | met |
| tc_eff_mismatch_held | max 150 | 66.09 | ppm/C | 83.91 | typical sample 19 | met |
| startup_slow_ramp_held | max 20 | 0 | us | 20 | typical temp=-40 | met |

## Curves

The curves were written by `make views` on 2026-12-25 at commit 7b8a51a from the netlist that
`signoff extract` gave for the layout, with the tc and line benches. Each
corner is trimmed at 27 C as in the tc bench.

![current against temperature](ztc_iref_temperature.png)

![current against supply](ztc_iref_supply.png)

## Layout

The layout is built from the netlist that xschem writes. Magic's kit generators draw one cell for
each distinct device, and a KLayout script places and routes them. The bottom row holds the
resistor string in series order with a dummy at each end, the OTA pair MB MA MA MB between two
dummies, and the other NMOS devices and SP, so that the NMOS devices use the height of the 27.4 um
rppd segments. The mirror (M1 to M4, LA and LB) fills two PMOS rows of nine units as a
two-dimensional common-centroid grid, with unit pairs placed point-symmetrically about its centre
and a dummy at both ends of each row. Every mirror device has an odd unit count, so its odd unit
sits next to the centre: M1 and M2 are centred in x and lie 1.75 um below and above the centre, and
M3 lies 2.46 um left of it and 1.75 um below. Every net runs on its own Metal3 track in the
channels between the rows, and the ports are labelled on Metal3 in the top cell. `make layout`
prints 142.87 x 83.94 um (11993 um2).

The extracted netlist holds 13 nets that only coupling capacitors reach (`Rfloat0` to `Rfloat12`
in `build/extracted/ztc_iref.spice`). They are the bodies of the 11 rppd and 2 rhigh resistors,
dummies included: Magic extracts each resistor body as a node of its own that carries the body's
capacitance (about 4 fF to VSS for a 27.4 um segment), apart from the resistor's terminals. A wire
cannot tie them without shorting the resistor, so they stay. Every dummy terminal is tied to its
group's supply and every guard ring is routed, so no other floating piece remains.
`tests/test_layout_netlist.py` holds the floating nets to one per resistor, and its case that asks
for none is a listed miss.

The rule meter measures LU.b and the wide-metal spacing rules on the built layout (tool notes,
section Rule meter). `make rulemeter` (`$PYTHON_EXE -m layout.rulemeter build/gds/ztc_iref.gds`)
on 2026-12-25 at commit 06cf752 gave an LU.b margin of 17.560 um, as at commit 2828a63: the
farthest N+ Activ lies 2.440 um from its tie, in the middle of a channel inside its guard ring at
(86.64, 24.77) um. The wide-space margin was 0.060 um on Metal2 (M2.e), where the 0.6 um supply
spines stand 0.3 um apart against the 0.24 um the rule asks. The meter found no violation.

![ztc_iref layout](ztc_iref_layout.png)

`make views` draws this picture from the layout that `make layout` builds.

## Sizing by the tool

The first sizing (below) came from one sweep. The `ztc` tool now sizes the devices that the
specification's rows depend on, and `tests/test_ztc_iref_sizes.py` holds the schematic's devices to
its figures within 5 %. The MZ command was run on 2026-12-24 after `make kit` and `ztc pelgrom`. The
pair and mirror commands were run again on 2026-12-25 at commit 5eefc31, after `make kit` and
`ztc pelgrom`, with the mismatch model that carries width and length terms (tool notes, section
Sizing).

| devices | command | tool's figure | drawn |
|---|---|---|---|
| MZ | `ztc size --device sg13_lv_nmos --current 5e-6 --length 4 --finger-width 2.1 --level ztc --corner tt` | W 2.06 um (one 2.1 um finger), simulated VGZ 0.4457 V and IDZ 4.99 uA | 2.1/4 um |
| M1 to M3 | `ztc mirror --device sg13_lv_pmos --sigma-ratio 0.005 --current 5e-6 --length 10 --level if=20` | W 50.1 um, L 10 um, sigma 0.16 % | five units of 10/10 um |
| MA, MB | `ztc pair --device sg13_lv_nmos --sigma-vos 1.63e-3 --current 0.5e-6 --length 4 --level if=2.5` | W 4.02 um, L 4 um, sigma 1.37 mV | two units of 2/4 um |
| LA, LB, M4 | a tenth and a fifth of the mirror's width at its length | 5.04 and 10.1 um | 5/10 and 10/10 um |

- MZ sits at the ZTC level because the resistor mix was chosen for no first-order drift
  (R_rhigh x 2300 ppm/C = R_rppd x 170 ppm/C), so Eq. 2.89 asks for TC_I = 0, which is i_fz.
- The mismatch budget gives 0.5 % of the current to each of the OTA offset and the mirror ratio. The
  loop raises VGB's error by 1.37, so the offset may be 0.005 x 0.446 V / 1.37 = 1.63 mV. MZ's own
  threshold spread (3.9 mV um per device over 8.4 um2) adds 0.41 %. The resistors' share was not
  computed apart; the mismatch row's 100-sample Monte Carlo measures the whole.
- The mirror's size is set by the output compliance, not by mismatch. W/L = 5 at L = 10 um (i_f 20)
  keeps M3 within 1 % up to 0.83 V at 1.08 V (section Output compliance). Its lower gate overdrive
  also raises PG, so the output-side pair device MB keeps 172 mV of saturation margin at slow_hot
  and 125 C, against 62 mV with the first mirror.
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
| mirror | M1 to M3 each two units of 4/4 um (now five units of 10/10 um, section Output compliance) | saturated at 1.08 V with VGB up to 0.51 V |
| OTA pair | MA and MB each two units of 2/4 um, 0.5 uA each | sigma(VT) about 1 mV for A_VT 3.9 mV um |
| OTA loads | 0.8/4 um (now 5/10 um) | mirror length, a tenth of the width for a tenth of the current |
| tail and bias | MT and MN 4/4 um, M4 1.6/4 um (now 10/10 um), 1 uA | tail below VGB - VGS(pair) |
| start-up | SP 0.3/10 um, SN 1/1 um, SK 0.5/1 um | |

The switch figures come from `benches/kit/switch_ron.sp` (20/0.13 um, 4 fingers, gate at 1.08 V), run on
2026-12-25 at commit 7c077f7 with ngspice 45 once per corner, with its `.lib cornerMOSlv.lib mos_ff`
line replaced by `mos_tt`, `mos_ss` and `mos_ff` in turn:

| corner | on-resistance at -40 / 27 / 125 C | off current at 0.14 V, 125 C |
|---|---|---|
| tt | 58 / 58 / 65 ohm | 15.5 nA |
| ss | 67 / 67 / 73 ohm | 2.1 nA |
| ff | 50 / 52 / 59 ohm | 61 nA |

The worst off current is 1.2 % of the branch current, flowing beside a segment that holds at most a
third of R, and only at ff and 125 C.

Each trim step takes 2 % of R at code 16 out of the string, and the loop raises the step by about
1.37. The step is a larger share of a smaller R, so it grows with the code. The study deck
`benches/ztc_iref/studies/trim_steps.sp` sweeps the code at 27 C and prints the current step from
each code to the next over the current at that code, and half the step between the two codes that
enclose 5.00 uA, which is the most that a trim to the nearest code leaves. Over the six corners the
step was 1.92 to 4.18 % of the current per code, and the half step 1.08 % (slow_low_res) to 1.63 %
(fast_high_res) of 5.00 uA (`signoff sim benches/ztc_iref/studies/trim_steps.toml trim_steps
--corner typical,slow_hot,fast_cold,fast_hot_low,slow_low_res,fast_high_res` on the extracted
netlist at commit 3dde8bb, on 2026-12-25). In the run of section Specification after extraction
the tc bench trimmed every corner to 4.93 to 5.07 uA at 27 C (i27_trimmed_ua), that is within
1.4 % of 5.00 uA. At the architecture's 12 to 17 ppm/C for each 1 % that i_f sits off i_fz, that
residue is worth up to about 24 ppm/C; this figure is an estimate and was not simulated apart.

## Budgets

| figure | limit | design |
|---|---|---|
| line sensitivity | 3 %/V | output mirror (IOUT over VR) at most 0.62 %/V, resistor branch (OTA input error and MZ) at most 0.085 %/V; measured 0.26 to 0.68 %/V |
| local mismatch sigma/mu | 3 % | mirror 50/10 um and pair 4/4 um in total, rppd strips of 27 um |
| supply current | 20 uA (stretch) | three mirror branches 15.25 uA, bias branch 1.02 uA, OTA 0.99 uA, start-up inverter 0.26 uA (17.52 uA at the typical corner and 27 C) |

The line budget comes from measured shares, not from an OTA gain. The line bench prints the swing
of VR over the supply sweep (the resistor is linear, so VR carries M1's current) as
line_branch_pct_per_v, and the swing of IOUT over VR (the M3 to M1 ratio) as line_mirror_pct_per_v,
both in the units of the row. The OTA's open-loop gain is only 27 to 35 dB (loop bench), well
below the 46 dB of the first budget, yet its input error moves by at most 67 uV over the sweep and
the whole resistor branch takes at most 0.085 %/V. The output mirror takes the rest, because M3's
drain sits 0.15 V below M1's, so their output conductances differ. The figures are those of the run
of section Specification after extraction (table Line shares below).

The supply-current split is an operating point of the schematic netlist at the typical corner, 1.2 V
and 27 C (ngspice `op`, device currents from `@n.xdut.xm1.nsg13_lv_pmos[ids]` and so on), run on
2026-12-25 at commit 7b8a51a.

## Figures after extraction

The same run as the specification table above.

### Every row at every corner

<!-- figures: rows -->
| row | where | figure | unit | limit | margin | netlist |
|---|---|---|---|---|---|---|
| iref_nominal | typical temp=-40 | 5.05 | uA | min 4.5 and max 5.5 | 0.4505 | layout |
| iref_nominal | typical temp=27 | 5.076 | uA | min 4.5 and max 5.5 | 0.4243 | layout |
| iref_nominal | typical temp=125 | 5.079 | uA | min 4.5 and max 5.5 | 0.4207 | layout |
| tc_eff | typical | 26.1 | ppm/C | max 150 | 123.9 | layout |
| tc_eff | slow_hot | 59.57 | ppm/C | max 150 | 90.43 | layout |
| tc_eff | fast_cold | 42.81 | ppm/C | max 150 | 107.2 | layout |
| tc_eff | fast_hot_low | 36.71 | ppm/C | max 150 | 113.3 | layout |
| tc_eff | slow_low_res | 42.69 | ppm/C | max 150 | 107.3 | layout |
| tc_eff | fast_high_res | 96.31 | ppm/C | max 150 | 53.69 | layout |
| line_sensitivity | typical temp=-40 | 0.5652 | %/V | max 3 | 2.435 | layout |
| line_sensitivity | typical temp=27 | 0.5006 | %/V | max 3 | 2.499 | layout |
| line_sensitivity | typical temp=125 | 0.4218 | %/V | max 3 | 2.578 | layout |
| line_sensitivity | slow_hot temp=-40 | 0.4808 | %/V | max 3 | 2.519 | layout |
| line_sensitivity | slow_hot temp=27 | 0.4315 | %/V | max 3 | 2.569 | layout |
| line_sensitivity | slow_hot temp=125 | 0.3688 | %/V | max 3 | 2.631 | layout |
| line_sensitivity | fast_cold temp=-40 | 0.6346 | %/V | max 3 | 2.365 | layout |
| line_sensitivity | fast_cold temp=27 | 0.5616 | %/V | max 3 | 2.438 | layout |
| line_sensitivity | fast_cold temp=125 | 0.4628 | %/V | max 3 | 2.537 | layout |
| line_sensitivity | fast_hot_low temp=-40 | 0.6341 | %/V | max 3 | 2.366 | layout |
| line_sensitivity | fast_hot_low temp=27 | 0.5605 | %/V | max 3 | 2.439 | layout |
| line_sensitivity | fast_hot_low temp=125 | 0.4598 | %/V | max 3 | 2.54 | layout |
| line_sensitivity | slow_low_res temp=-40 | 0.4154 | %/V | max 3 | 2.585 | layout |
| line_sensitivity | slow_low_res temp=27 | 0.3585 | %/V | max 3 | 2.641 | layout |
| line_sensitivity | slow_low_res temp=125 | 0.2631 | %/V | max 3 | 2.737 | layout |
| line_sensitivity | fast_high_res temp=-40 | 0.6835 | %/V | max 3 | 2.316 | layout |
| line_sensitivity | fast_high_res temp=27 | 0.6072 | %/V | max 3 | 2.393 | layout |
| line_sensitivity | fast_high_res temp=125 | 0.5213 | %/V | max 3 | 2.479 | layout |
| mismatch | typical temp=-40, sigma/mean of 100 samples | 0.00904 | 1 | max 0.03 | 0.02096 | layout |
| mismatch | typical temp=27, sigma/mean of 100 samples | 0.009087 | 1 | max 0.03 | 0.02091 | layout |
| mismatch | typical temp=125, sigma/mean of 100 samples | 0.009625 | 1 | max 0.03 | 0.02037 | layout |
| startup | typical temp=-40 | 8.625 | us | max 20 | 11.38 | layout |
| startup | typical temp=27 | 8.975 | us | max 20 | 11.03 | layout |
| startup | typical temp=125 | 5.775 | us | max 20 | 14.22 | layout |
| startup | slow_hot temp=-40 | 13.27 | us | max 20 | 6.731 | layout |
| startup | slow_hot temp=27 | 13.38 | us | max 20 | 6.625 | layout |
| startup | slow_hot temp=125 | 9.575 | us | max 20 | 10.43 | layout |
| startup | fast_cold temp=-40 | 6.225 | us | max 20 | 13.78 | layout |
| startup | fast_cold temp=27 | 6.475 | us | max 20 | 13.53 | layout |
| startup | fast_cold temp=125 | 3.625 | us | max 20 | 16.38 | layout |
| startup | fast_hot_low temp=-40 | 9.375 | us | max 20 | 10.62 | layout |
| startup | fast_hot_low temp=27 | 9.075 | us | max 20 | 10.93 | layout |
| startup | fast_hot_low temp=125 | 3.875 | us | max 20 | 16.12 | layout |
| startup | slow_low_res temp=-40 | 9.975 | us | max 20 | 10.03 | layout |
| startup | slow_low_res temp=27 | 10.62 | us | max 20 | 9.375 | layout |
| startup | slow_low_res temp=125 | 8.525 | us | max 20 | 11.47 | layout |
| startup | fast_high_res temp=-40 | 7.275 | us | max 20 | 12.72 | layout |
| startup | fast_high_res temp=27 | 7.325 | us | max 20 | 12.68 | layout |
| startup | fast_high_res temp=125 | 3.625 | us | max 20 | 16.38 | layout |
| area | the bounding box of ztc_iref | 1.199e+04 | um2 | max 20000 | 8007 | layout |
| iref_corners | typical temp=-40 | 5.05 | uA | min 4.5 and max 5.5 | 0.4505 | layout |
| iref_corners | typical temp=27 | 5.076 | uA | min 4.5 and max 5.5 | 0.4243 | layout |
| iref_corners | typical temp=125 | 5.079 | uA | min 4.5 and max 5.5 | 0.4207 | layout |
| iref_corners | slow_hot temp=-40 | 4.937 | uA | min 4.5 and max 5.5 | 0.4367 | layout |
| iref_corners | slow_hot temp=27 | 4.968 | uA | min 4.5 and max 5.5 | 0.4685 | layout |
| iref_corners | slow_hot temp=125 | 4.98 | uA | min 4.5 and max 5.5 | 0.4797 | layout |
| iref_corners | fast_cold temp=-40 | 5.22 | uA | min 4.5 and max 5.5 | 0.2798 | layout |
| iref_corners | fast_cold temp=27 | 5.243 | uA | min 4.5 and max 5.5 | 0.2567 | layout |
| iref_corners | fast_cold temp=125 | 5.251 | uA | min 4.5 and max 5.5 | 0.2493 | layout |
| iref_corners | fast_hot_low temp=-40 | 5.212 | uA | min 4.5 and max 5.5 | 0.2877 | layout |
| iref_corners | fast_hot_low temp=27 | 5.236 | uA | min 4.5 and max 5.5 | 0.2638 | layout |
| iref_corners | fast_hot_low temp=125 | 5.245 | uA | min 4.5 and max 5.5 | 0.2553 | layout |
| iref_corners | slow_low_res temp=-40 | 6.53 | uA | min 4.5 and max 5.5 | -1.03 | layout |
| iref_corners | slow_low_res temp=27 | 6.667 | uA | min 4.5 and max 5.5 | -1.167 | layout |
| iref_corners | slow_low_res temp=125 | 6.892 | uA | min 4.5 and max 5.5 | -1.392 | layout |
| iref_corners | fast_high_res temp=-40 | 3.917 | uA | min 4.5 and max 5.5 | -0.5827 | layout |
| iref_corners | fast_high_res temp=27 | 3.861 | uA | min 4.5 and max 5.5 | -0.6389 | layout |
| iref_corners | fast_high_res temp=125 | 3.703 | uA | min 4.5 and max 5.5 | -0.797 | layout |
| supply_current | typical temp=-40 | 17.42 | uA | max 20 | 2.577 | layout |
| supply_current | typical temp=27 | 17.52 | uA | max 20 | 2.482 | layout |
| supply_current | typical temp=125 | 17.57 | uA | max 20 | 2.426 | layout |
| supply_current | slow_hot temp=-40 | 16.78 | uA | max 20 | 3.218 | layout |
| supply_current | slow_hot temp=27 | 16.93 | uA | max 20 | 3.066 | layout |
| supply_current | slow_hot temp=125 | 17.05 | uA | max 20 | 2.955 | layout |
| supply_current | fast_cold temp=-40 | 18.44 | uA | max 20 | 1.561 | layout |
| supply_current | fast_cold temp=27 | 18.45 | uA | max 20 | 1.55 | layout |
| supply_current | fast_cold temp=125 | 18.46 | uA | max 20 | 1.542 | layout |
| supply_current | fast_hot_low temp=-40 | 17.98 | uA | max 20 | 2.018 | layout |
| supply_current | fast_hot_low temp=27 | 18.07 | uA | max 20 | 1.926 | layout |
| supply_current | fast_hot_low temp=125 | 18.16 | uA | max 20 | 1.844 | layout |
| supply_current | slow_low_res temp=-40 | 22.25 | uA | max 20 | -2.251 | layout |
| supply_current | slow_low_res temp=27 | 22.76 | uA | max 20 | -2.755 | layout |
| supply_current | slow_low_res temp=125 | 23.58 | uA | max 20 | -3.584 | layout |
| supply_current | fast_high_res temp=-40 | 13.82 | uA | max 20 | 6.175 | layout |
| supply_current | fast_high_res temp=27 | 13.61 | uA | max 20 | 6.394 | layout |
| supply_current | fast_high_res temp=125 | 13.1 | uA | max 20 | 6.904 | layout |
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
| tc_eff_untrimmed | typical | 45.93 | ppm/C | max 150 | 104.1 | layout |
| tc_eff_untrimmed | slow_hot | 59.57 | ppm/C | max 150 | 90.43 | layout |
| tc_eff_untrimmed | fast_cold | 40.51 | ppm/C | max 150 | 109.5 | layout |
| tc_eff_untrimmed | fast_hot_low | 42.4 | ppm/C | max 150 | 107.6 | layout |
| tc_eff_untrimmed | slow_low_res | 329.4 | ppm/C | max 150 | -179.4 | layout |
| tc_eff_untrimmed | fast_high_res | 336.3 | ppm/C | max 150 | -186.3 | layout |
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
| trim_repeat | typical | 0.3492 | ppm | max 100 | 99.65 | layout |
| trim_repeat | slow_hot | 0.4078 | ppm | max 100 | 99.59 | layout |
| trim_repeat | fast_cold | 0.9123 | ppm | max 100 | 99.09 | layout |
| trim_repeat | fast_hot_low | 0.6302 | ppm | max 100 | 99.37 | layout |
| trim_repeat | slow_low_res | 0.3153 | ppm | max 100 | 99.68 | layout |
| trim_repeat | fast_high_res | 0.1074 | ppm | max 100 | 99.89 | layout |
| phase_margin | typical temp=-40 | 61.32 | deg | min 45 | 16.32 | layout |
| phase_margin | typical temp=27 | 66.92 | deg | min 45 | 21.92 | layout |
| phase_margin | typical temp=125 | 73.54 | deg | min 45 | 28.54 | layout |
| phase_margin | slow_hot temp=-40 | 59.41 | deg | min 45 | 14.41 | layout |
| phase_margin | slow_hot temp=27 | 65.13 | deg | min 45 | 20.13 | layout |
| phase_margin | slow_hot temp=125 | 71.93 | deg | min 45 | 26.93 | layout |
| phase_margin | fast_cold temp=-40 | 63.25 | deg | min 45 | 18.25 | layout |
| phase_margin | fast_cold temp=27 | 68.73 | deg | min 45 | 23.73 | layout |
| phase_margin | fast_cold temp=125 | 74.84 | deg | min 45 | 29.84 | layout |
| phase_margin | fast_hot_low temp=-40 | 63.65 | deg | min 45 | 18.65 | layout |
| phase_margin | fast_hot_low temp=27 | 69.07 | deg | min 45 | 24.07 | layout |
| phase_margin | fast_hot_low temp=125 | 75.29 | deg | min 45 | 30.29 | layout |
| phase_margin | slow_low_res temp=-40 | 59.78 | deg | min 45 | 14.78 | layout |
| phase_margin | slow_low_res temp=27 | 65.26 | deg | min 45 | 20.26 | layout |
| phase_margin | slow_low_res temp=125 | 71.65 | deg | min 45 | 26.65 | layout |
| phase_margin | fast_high_res temp=-40 | 63.14 | deg | min 45 | 18.14 | layout |
| phase_margin | fast_high_res temp=27 | 68.9 | deg | min 45 | 23.9 | layout |
| phase_margin | fast_high_res temp=125 | 75.16 | deg | min 45 | 30.16 | layout |
| compliance_low | typical temp=-40 | 0 | V | max 0.3 | 0.3 | layout |
| compliance_low | typical temp=27 | 0 | V | max 0.3 | 0.3 | layout |
| compliance_low | typical temp=125 | 0 | V | max 0.3 | 0.3 | layout |
| compliance_low | slow_hot temp=-40 | 0 | V | max 0.3 | 0.3 | layout |
| compliance_low | slow_hot temp=27 | 0 | V | max 0.3 | 0.3 | layout |
| compliance_low | slow_hot temp=125 | 0 | V | max 0.3 | 0.3 | layout |
| compliance_low | fast_cold temp=-40 | 0 | V | max 0.3 | 0.3 | layout |
| compliance_low | fast_cold temp=27 | 0 | V | max 0.3 | 0.3 | layout |
| compliance_low | fast_cold temp=125 | 0 | V | max 0.3 | 0.3 | layout |
| compliance_low | fast_hot_low temp=-40 | 0 | V | max 0.3 | 0.3 | layout |
| compliance_low | fast_hot_low temp=27 | 0 | V | max 0.3 | 0.3 | layout |
| compliance_low | fast_hot_low temp=125 | 0 | V | max 0.3 | 0.3 | layout |
| compliance_low | slow_low_res temp=-40 | 0 | V | max 0.3 | 0.3 | layout |
| compliance_low | slow_low_res temp=27 | 0 | V | max 0.3 | 0.3 | layout |
| compliance_low | slow_low_res temp=125 | 0 | V | max 0.3 | 0.3 | layout |
| compliance_low | fast_high_res temp=-40 | 0 | V | max 0.3 | 0.3 | layout |
| compliance_low | fast_high_res temp=27 | 0 | V | max 0.3 | 0.3 | layout |
| compliance_low | fast_high_res temp=125 | 0 | V | max 0.3 | 0.3 | layout |
| compliance_high | typical temp=-40 | 0.9275 | V | min 0.8 | 0.1275 | layout |
| compliance_high | typical temp=27 | 0.9456 | V | min 0.8 | 0.1456 | layout |
| compliance_high | typical temp=125 | 0.9374 | V | min 0.8 | 0.1374 | layout |
| compliance_high | slow_hot temp=-40 | 0.8484 | V | min 0.8 | 0.04836 | layout |
| compliance_high | slow_hot temp=27 | 0.8519 | V | min 0.8 | 0.05194 | layout |
| compliance_high | slow_hot temp=125 | 0.8325 | V | min 0.8 | 0.03253 | layout |
| compliance_high | fast_cold temp=-40 | 1.005 | V | min 0.8 | 0.2048 | layout |
| compliance_high | fast_cold temp=27 | 1.035 | V | min 0.8 | 0.235 | layout |
| compliance_high | fast_cold temp=125 | 1.039 | V | min 0.8 | 0.2391 | layout |
| compliance_high | fast_hot_low temp=-40 | 0.8475 | V | min 0.8 | 0.04748 | layout |
| compliance_high | fast_hot_low temp=27 | 0.8517 | V | min 0.8 | 0.05166 | layout |
| compliance_high | fast_hot_low temp=125 | 0.8337 | V | min 0.8 | 0.0337 | layout |
| compliance_high | slow_low_res temp=-40 | 0.9295 | V | min 0.8 | 0.1295 | layout |
| compliance_high | slow_low_res temp=27 | 0.9382 | V | min 0.8 | 0.1382 | layout |
| compliance_high | slow_low_res temp=125 | 0.9199 | V | min 0.8 | 0.1199 | layout |
| compliance_high | fast_high_res temp=-40 | 0.9243 | V | min 0.8 | 0.1243 | layout |
| compliance_high | fast_high_res temp=27 | 0.9504 | V | min 0.8 | 0.1504 | layout |
| compliance_high | fast_high_res temp=125 | 0.9509 | V | min 0.8 | 0.1509 | layout |
| tc_eff_typical | typical | 26.1 | ppm/C | max 150 | 123.9 | layout |
| startup_typical | typical temp=27 | 8.975 | us | max 20 | 11.03 | layout |
| startup_slow_ramp_held | typical temp=-40 | 0 | us | max 20 | 20 | layout |
| startup_slow_ramp_held | typical temp=27 | 0 | us | max 20 | 20 | layout |
| startup_slow_ramp_held | typical temp=125 | 0 | us | max 20 | 20 | layout |
| startup_slow_ramp_held | slow_hot temp=-40 | 0 | us | max 20 | 20 | layout |
| startup_slow_ramp_held | slow_hot temp=27 | 0 | us | max 20 | 20 | layout |
| startup_slow_ramp_held | slow_hot temp=125 | 0 | us | max 20 | 20 | layout |
| startup_slow_ramp_held | fast_cold temp=-40 | 0 | us | max 20 | 20 | layout |
| startup_slow_ramp_held | fast_cold temp=27 | 0 | us | max 20 | 20 | layout |
| startup_slow_ramp_held | fast_cold temp=125 | 0 | us | max 20 | 20 | layout |
| startup_slow_ramp_held | fast_hot_low temp=-40 | 0 | us | max 20 | 20 | layout |
| startup_slow_ramp_held | fast_hot_low temp=27 | 0 | us | max 20 | 20 | layout |
| startup_slow_ramp_held | fast_hot_low temp=125 | 0 | us | max 20 | 20 | layout |
| startup_slow_ramp_held | slow_low_res temp=-40 | 0 | us | max 20 | 20 | layout |
| startup_slow_ramp_held | slow_low_res temp=27 | 0 | us | max 20 | 20 | layout |
| startup_slow_ramp_held | slow_low_res temp=125 | 0 | us | max 20 | 20 | layout |
| startup_slow_ramp_held | fast_high_res temp=-40 | 0 | us | max 20 | 20 | layout |
| startup_slow_ramp_held | fast_high_res temp=27 | 0 | us | max 20 | 20 | layout |
| startup_slow_ramp_held | fast_high_res temp=125 | 0 | us | max 20 | 20 | layout |

### Mismatch samples

<!-- figures: samples -->
| row | where | samples | least | greatest |
|---|---|---|---|---|
| tc_eff_mismatch | typical | 30 | 21.57 | 66.09 |
| trim_repeat_mismatch | typical | 30 | 0.01602 | 1.037 |
| phase_margin_mismatch | typical temp=-40 | 30 | 60.46 | 61.98 |
| phase_margin_mismatch | typical temp=27 | 30 | 66.37 | 67.37 |
| phase_margin_mismatch | typical temp=125 | 30 | 73.27 | 73.86 |
| tc_eff_mismatch_held | typical | 30 | 21.57 | 66.09 |

### Saturation margins (dc bench, code 16)

The margins are VDS - VDsat in mV of the tail MT, the output-side pair device MB, the output-side
load LB, the mirror device M2 and the output device M3, read from replicas of those devices biased
from the cell's nodes. `tests/test_saturation_margins.py` holds each printed margin within 10 mV of
the real device's own VDS - VDsat at the typical corner and at slow_hot and 125 C (they agreed to
better than 0.001 mV).

<!-- figures: dc -->
| where | sat_tail_mv | sat_pair_mv | sat_load_mv | sat_mirror_mv | sat_out_mv |
|---|---|---|---|---|---|
| fast_cold_temp_-40 | 60.89 | 602.3 | 318.6 | 761.5 | 576 |
| fast_cold_temp_125 | 91.9 | 503.5 | 188.1 | 693.7 | 511.6 |
| fast_cold_temp_27 | 71.57 | 557.3 | 273.5 | 733.5 | 549.1 |
| fast_high_res_temp_-40 | 48.88 | 521 | 309.3 | 679.8 | 467.7 |
| fast_high_res_temp_125 | 69.05 | 452.8 | 170 | 643.4 | 408.5 |
| fast_high_res_temp_27 | 56.15 | 486 | 261.4 | 662.1 | 442.7 |
| fast_hot_low_temp_-40 | 57.24 | 364.7 | 318.9 | 521.3 | 335.9 |
| fast_hot_low_temp_125 | 86.57 | 267.2 | 188.5 | 453.6 | 271.5 |
| fast_hot_low_temp_27 | 67.21 | 320.3 | 273.8 | 493.4 | 309 |
| slow_hot_temp_-40 | 57.1 | 273.9 | 413.6 | 448.3 | 336.7 |
| slow_hot_temp_125 | 86.25 | 172.4 | 284.8 | 378.6 | 269.7 |
| slow_hot_temp_27 | 66.86 | 227.9 | 369 | 419.4 | 308.6 |
| slow_low_res_temp_-40 | 70.72 | 350.5 | 423.2 | 525.5 | 443.5 |
| slow_low_res_temp_125 | 111.1 | 216 | 302.4 | 421.5 | 370.1 |
| slow_low_res_temp_27 | 84.26 | 293.4 | 381.3 | 485.1 | 413 |
| typical_temp_-40 | 59.07 | 437.4 | 366.8 | 606.1 | 456.4 |
| typical_temp_125 | 89.26 | 337.9 | 236.9 | 538.3 | 391 |
| typical_temp_27 | 69.31 | 392.1 | 321.8 | 578 | 429 |

### Loop (loop bench)

The OTA gain, DC loop gain and unity-gain frequency are the least, least and greatest over codes
0, 16 and 31, and pm_code is the code of the least phase margin.

<!-- figures: loop -->
| where | ota_gain_db | loop_gain_db | ugf_mhz | pm_deg | pm_code |
|---|---|---|---|---|---|
| fast_cold_temp_-40 | 34.83 | 45.33 | 0.735 | 63.25 | 0 |
| fast_cold_temp_125 | 30.95 | 37.05 | 0.3517 | 74.84 | 31 |
| fast_cold_temp_27 | 33.14 | 41.73 | 0.5358 | 68.73 | 0 |
| fast_high_res_temp_-40 | 34.44 | 45.59 | 0.6425 | 63.14 | 0 |
| fast_high_res_temp_125 | 30.72 | 37.02 | 0.2866 | 75.16 | 31 |
| fast_high_res_temp_27 | 32.78 | 41.88 | 0.4583 | 68.9 | 0 |
| fast_hot_low_temp_-40 | 32.69 | 43.28 | 0.7225 | 63.65 | 0 |
| fast_hot_low_temp_125 | 28.82 | 35.08 | 0.3467 | 75.29 | 31 |
| fast_hot_low_temp_27 | 31.03 | 39.74 | 0.528 | 69.07 | 0 |
| slow_hot_temp_-40 | 31.49 | 44.31 | 0.8231 | 59.41 | 0 |
| slow_hot_temp_125 | 27.34 | 36.11 | 0.395 | 71.93 | 0 |
| slow_hot_temp_27 | 29.83 | 40.91 | 0.6033 | 65.13 | 0 |
| slow_low_res_temp_-40 | 32.01 | 44.13 | 0.934 | 59.78 | 0 |
| slow_low_res_temp_125 | 27.66 | 36.03 | 0.4688 | 71.65 | 0 |
| slow_low_res_temp_27 | 30.27 | 40.75 | 0.6953 | 65.26 | 0 |
| typical_temp_-40 | 33.23 | 44.99 | 0.7765 | 61.32 | 0 |
| typical_temp_125 | 29.37 | 37.04 | 0.3731 | 73.54 | 0 |
| typical_temp_27 | 31.54 | 41.53 | 0.5679 | 66.92 | 0 |

### Line shares (line bench, code 16)

<!-- figures: line -->
| where | line_pct_per_v | line_branch_pct_per_v | line_mirror_pct_per_v | ota_error_swing_uv |
|---|---|---|---|---|
| fast_cold_temp_-40 | 0.6346 | 0.06562 | 0.569 | 40.21 |
| fast_cold_temp_125 | 0.4628 | 0.03973 | 0.4306 | 6.539 |
| fast_cold_temp_27 | 0.5616 | 0.06545 | 0.4962 | 33.92 |
| fast_high_res_temp_-40 | 0.6835 | 0.0594 | 0.6241 | 36.44 |
| fast_high_res_temp_125 | 0.5213 | 0.04016 | 0.4811 | 6.739 |
| fast_high_res_temp_27 | 0.6072 | 0.06033 | 0.5469 | 30.91 |
| fast_hot_low_temp_-40 | 0.6341 | 0.06484 | 0.5693 | 39.63 |
| fast_hot_low_temp_125 | 0.4598 | 0.03973 | 0.4307 | 7.468 |
| fast_hot_low_temp_27 | 0.5605 | 0.06441 | 0.4961 | 33.2 |
| slow_hot_temp_-40 | 0.4808 | 0.07689 | 0.4039 | 60.5 |
| slow_hot_temp_125 | 0.3688 | 0.0559 | 0.3129 | 24.2 |
| slow_hot_temp_27 | 0.4315 | 0.07709 | 0.3544 | 54 |
| slow_low_res_temp_-40 | 0.4154 | 0.08463 | 0.3308 | 66.71 |
| slow_low_res_temp_125 | 0.2631 | 0.06098 | 0.2101 | 28.02 |
| slow_low_res_temp_27 | 0.3585 | 0.08437 | 0.2741 | 59.33 |
| typical_temp_-40 | 0.5652 | 0.07052 | 0.4947 | 49.02 |
| typical_temp_125 | 0.4218 | 0.04347 | 0.3784 | 11.61 |
| typical_temp_27 | 0.5006 | 0.06829 | 0.4323 | 41.09 |

### Output compliance (compliance bench, code 16)

<!-- figures: compliance -->
| where | i_06_ua | compliance_low_v | compliance_high_v | low_deviation_pct |
|---|---|---|---|---|
| fast_cold_temp_-40 | 5.22 | 0 | 1.005 | 0.6563 |
| fast_cold_temp_125 | 5.251 | 0 | 1.039 | 0.5198 |
| fast_cold_temp_27 | 5.243 | 0 | 1.035 | 0.5558 |
| fast_high_res_temp_-40 | 3.917 | 0 | 0.9243 | 0.797 |
| fast_high_res_temp_125 | 3.703 | 0 | 0.9509 | 0.6297 |
| fast_high_res_temp_27 | 3.861 | 0 | 0.9504 | 0.6673 |
| fast_hot_low_temp_-40 | 5.212 | 0 | 0.8475 | 0.9135 |
| fast_hot_low_temp_125 | 5.245 | 0 | 0.8337 | 0.7054 |
| fast_hot_low_temp_27 | 5.236 | 0 | 0.8517 | 0.7768 |
| slow_hot_temp_-40 | 4.937 | 0 | 0.8484 | 0.9102 |
| slow_hot_temp_125 | 4.98 | 0 | 0.8325 | 0.6929 |
| slow_hot_temp_27 | 4.968 | 0 | 0.8519 | 0.7712 |
| slow_low_res_temp_-40 | 6.53 | 0 | 0.9295 | 0.7237 |
| slow_low_res_temp_125 | 6.892 | 0 | 0.9199 | 0.555 |
| slow_low_res_temp_27 | 6.668 | 0 | 0.9382 | 0.618 |
| typical_temp_-40 | 5.05 | 0 | 0.9275 | 0.7612 |
| typical_temp_125 | 5.079 | 0 | 0.9374 | 0.5877 |
| typical_temp_27 | 5.076 | 0 | 0.9456 | 0.6439 |
