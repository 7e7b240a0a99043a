# gmc_filter: GZTC-biased second-order gm-C low-pass

The filter is the two-integrator loop of thesis Fig. 3.15 (d) with two equal transconductors and
kit `cmim` capacitors. Each transconductor is an NMOS pair with a PMOS mirror load (thesis
Fig. 3.14) whose devices sit at their GZTC level, so their gm holds over temperature as long as the
tail current follows the device's own current at VGGZ. A weak-inversion beta-multiplier with its
own start-up gives that current, and its resistor is trimmed on TRIM[4:0] to set f0 at 27 C.

| port | direction | use |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | ground | substrate and ground |
| VIN | input | filter input, common mode 0.6 V |
| VOUT | output | low-pass output, common mode that of VIN |
| TRIM[4:0] | input | bias resistor trim code; code 16 is the untrimmed middle |

## Schematic

![gmc_filter schematic](gmc_filter_schematic.svg)

`make views` draws this picture from the xschem schematic.

## Operation

- Transconductor 1 (XA1, XB1, loads XLA1, XLB1) drives gm (VIN - VOUT) into C1 on node V1, and
  transconductor 2 (XA2, XB2, XLA2, XLB2) drives gm (V1 - VOUT) into C2 on VOUT. For equal gm
  this gives H(s) = 1 / (s^2 C1 C2 / gm^2 + s C1 / gm + 1), so f0 = gm / (2 pi sqrt(C1 C2)) and
  Q = sqrt(C2 / C1). These are thesis Eq. 3.45 and 3.46 with gm1 = gm2 = gm3, because the second
  transconductor's inverting input on VOUT is the damping stage.
- C1 is nine and C2 four units of 28.9 x 28.9 um (1.33 pF each at typical), so the ratio alone
  gives Q = 0.667. The mirror pole of each transconductor adds phase lag at f0 and lifts Q to
  0.71 at typical, which is why the ratio is 4 to 9 and not 1 to 2.
- The generator is a beta-multiplier: XN1 (5/2 um) against eight units XN2A to XN2H of the same
  size, with a 1:1 PMOS mirror XP1, XP2 (2/10 um). Its current n phi_t ln 8 / R is about 0.45 uA
  at code 16. Four PMOS copies XPC1 to XPC4 feed the tail diode XMD (8/2 um), and each tail is four
  units of XMD, so each pair device carries about 4 uA.
- The start-up senses the tail bias NB. With no current, XSNA and XSNB are off, the weak XSP
  (0.3/20 um) pulls S high, and XSK pulls PG toward NG until the loop runs. The running current in
  XSNA and XSNB then holds S near VSS. Sensing NB rather than NG keeps the sense devices a copy of
  the tail current; at NG (about 0.1 V at 125 C) an inverter stayed half on at the fast corner.
- The multiplier resistor is 36 equal pairs of one `rhigh` unit (0.5/1.31 um) and one `rppd` unit
  (0.5/5.48 um) in series, 7.5 kohm a pair at 27 C. Five pairs are fixed, and segments of 16, 8,
  4, 2 and 1 pairs are shorted by the thick-oxide switches XS4 to XS0 when their TRIM bit is high.
  Every segment therefore keeps the same mix and the same slope.
- The switches are `sg13_hv_nmos` (20/0.45 um). Their nodes lie within 0.1 V of VSS, so a thin-oxide
  switch with its gate at VSS is not off: at ff and 125 C an 8/0.13 um device leaks 15 nA at
  50 mV, and thin-oxide switches of 8/0.5 um moved f0 at fast_cold, 125 C and code 0 by 2.4 %.

## Sizing by the tool

The pair device is sized at its GZTC level for 4 uA at L = 8 um, long enough that the pair's
output conductance leaves the dc gain within 0.35 dB of unity (at L = 4 um it fell to -0.62 dB
at 125 C).

    ztc size --device sg13_lv_nmos --current 4u --length 8 --finger-width 3.84 --level gztc --corner tt
    ztc crossing --device sg13_lv_nmos --w 11.52 --l 8 --fingers 3 --corner tt

| figure | value | source |
|---|---|---|
| i_fgz (re-derived Eq. 2.94) | 13.71 | `ztc size` |
| drawn device | 11.52/8 um, 3 fingers of 3.84 um | `ztc size` (w_total, fingers) |
| VGGZ predicted, simulated gm crossing | 0.304 V, 0.301 V | `ztc crossing` |
| gm at the crossing | 48.5 uS, gm/ID about 12 /V at 4 uA | `ztc crossing` |
| TC_IGZ, printed Eq. 2.89 | 5260 ppm/K | `ztc crossing` (tc_igz) |
| TC_IGZ, re-derived Eq. 2.89 | 5108 ppm/K | `ztc crossing` (tc_igz_rederived) |
| simulated d ln ID/dT at the gm crossing | 5041 ppm/K | `ztc crossing` (tc_igz_simulated) |

- The current must rise with temperature at TC_IGZ = 5108 ppm/K. A weak-inversion multiplier
  gives 1/T0 - TC_R to first order, so the resistor needs TC_R = 3332 - 5108 = -1776 ppm/K. With
  the simulated unit slopes at 27 C (rhigh -2300 ppm/K, rppd +116 ppm/K with its contact heads),
  that is 78 % rhigh by resistance.
- In the drawn circuit 61 % rhigh puts the tail current's simulated slope on TC_IGZ: 5016 ppm/K
  at code 16, tt and 27 C, 1.8 % under the tool's 5108. XN1 runs in moderate inversion, not weak,
  and the copies add their own slope, so the first-order mix is 28 % high. A scan of the mix finds
  the same optimum in f0 itself (table below).
- `tests/test_gmc_filter_sizes.py` holds the drawn pair to `ztc size` and the simulated tail slope
  to the tool's TC_IGZ, both within 5 %. The first-order mix against the drawn one is a listed miss
  in the same file.

The scan keeps the pair at its drawn resistance (7.48 kohm at 27 C and the typical corner) and
sets the rhigh share by the unit lengths of all 36 pairs, from straight-line fits of each unit's
resistance against its length. It then runs the ftc bench on the schematic at each corner, so
every figure is the f0 TC over -40 to 125 C after the trim at 27 C, in ppm/C, with the trim code
in parentheses:

    signoff sim benches/gmc_filter/studies/study.toml mix_scan --schematic

| rhigh share | rhigh / rppd unit (um) | typical | slow_hot | fast_cold | fast_hot_low | slow_low_res | fast_high_res |
|---|---|---|---|---|---|---|---|
| 50 % | 1.057 / 7.094 | 185.6 (16) | 183.8 (23) | 129.7 (4) | 106.1 (6) | 166.9 (11) | 171.3 (20) |
| 55 % | 1.172 / 6.357 | 136.1 (16) | 157.1 (24) | 79.5 (3) | 67.3 (6) | 124.5 (11) | 120.1 (20) |
| 61 % | 1.311 / 5.473 | 81.6 (16) | 106.6 (24) | 82.7 (3) | 97.6 (6) | 114.3 (10) | 65.1 (20) |
| 66 % | 1.427 / 4.736 | 106.0 (16) | 133.3 (24) | 145.9 (3) | 183.2 (5) | 151.4 (10) | 66.2 (20) |
| 72 % | 1.565 / 3.851 | 152.4 (16) | 181.3 (24) | 245.0 (2) | 259.0 (5) | 208.2 (10) | 148.0 (20) |
| 78 % | 1.704 / 2.967 | 231.6 (16) | 240.3 (24) | 325.7 (2) | 338.7 (5) | 301.5 (9) | 229.7 (20) |

- The 61 % row is the drawn mix (the drawn units are 1.31 and 5.48 um). It has the least worst
  case, 65 to 114 ppm/C, against 148 to 259 ppm/C at 72 % and 230 to 339 ppm/C at the first-order
  78 %. A share of 55 % helps fast_cold and fast_hot_low and hurts the other four corners.
- The scan ran on 2026-12-25 at commit 20c7364 on two cores, with `mix_scan.py` beside the study
  configuration. The schematic gives other figures than the extracted netlist (81.6 against
  94.8 ppm/C at typical for the drawn mix).

## Trim

- The bench sets the code at 27 C to the one nearest f0 = 1.000 MHz: one ac run per code, each
  with the code set by `alter`, then a repeat at the chosen code. f0 is where the phase passes
  -90 deg and Q is the gain there over the gain at 1 kHz, both exact for a second-order low-pass.
- A segment pair is 5 % of the resistance at code 16, so code 0 gives 0.56 and code 31 gives 4
  times the current at code 16. The range is wider than the 0.65 to 1.44 that the architecture notes ask for, because f0
  moves with about the 0.6th power of the current: at fast_cold the untrimmed f0 of 1.33 MHz needs
  0.58 times the current.
- Trimming for f0 moves the pair off its GZTC level where the process corner moves the device's
  specific current, since the generator's current does not depend on it. At the fast corners this
  is what is left of f0's temperature slope.

## Layout

![gmc_filter layout](gmc_filter_layout.png)

`make views` draws this picture from the layout that `make layout` builds.

## Power-up

The startup bench ramps VDD from 0 V to the corner's supply in 1 us and, in a second transient of
the same run, in 1 ms, with TRIM at code 16 (the untrimmed middle) and VIN held at 0.6 V. The bias
is read in the supply current, which is the generator's current and its copies into the two
tails, since no signal current flows with VIN at the common mode.

- The filter has started when the supply current lies within 1 % and VOUT within 1 mV of the
  operating point, and stays there to the end of a 30 us window after the ramp. The settling time
  runs from the end of the ramp to the first point of that last stretch.
- A generator that never starts settles on its leakage, so the operating point must draw more
  than 5 uA, under half the least supply current of the trimmed filter (12 uA).
- The transients are integrated by Gear. Trapezoidal integration left an undamped ringing of
  1 uA in the capacitors between the bench's sources at slow_hot and -40 C, and the supply
  current read 2.9 % under the operating point's to the end of the window.
- Steps are 20 ns at most on the fast ramp. VOUT undershoots by 0.94 mV at slow_hot and 27 C,
  just inside its band, and 50 ns steps read that dip as 1.09 mV and the settling 0.46 us late.
  The slow ramp takes steps of up to 10 us, which ngspice shortens where the circuit moves.

| row | figure | limit | about |
|---|---|---|---|
| startup_live | startup.start_ok | 1 | started after the 1 us ramp, with the operating point above 5 uA |
| startup_time | startup.t_start_us | 20 us | settling time after the 1 us ramp |
| startup_slow_live | startup.start_slow_ok | 1 | started after the 1 ms ramp |

The limit of 20 us is the start-up limit of the ZTC reference's specification, so a filter that
shares the reference's supply is no slower to start. The rows hold at every corner at -40, 27 and
125 C after extraction. In the run at commit 20c7364, the
filter started at all 18 points, settled 1.21 to 2.69 us after the 1 us ramp (the latest at
slow_hot and -40 C), and was inside its band when the 1 ms ramp ended at every point. At code 16
the operating point drew 10.2 to 38.9 uA.

The steps were checked once against steps of 10 ns on the fast ramp and 100 ns on the slow one:

    signoff sim benches/gmc_filter/studies/study.toml startup_fine --corner slow_hot --at temp=-40,27

At slow_hot this gave 2.686 and 2.364 us at -40 and 27 C, against the bench's 2.690 and 2.376 us,
and 0 us after the slow ramp in both (run on 2026-12-25 at commit 20c7364).

## Specification after extraction

The tables below come from one `make check` run (`.ci/run` with CI=true and an empty HOME, signoff 1.6c) on a clean clone
of main at commit b765eff, on 2026-12-25, on six cores (`taskset -c 2-7`), on the netlist that
Magic extracted from the layout with parasitic capacitance. Its
`signoff run signoff/gmc_filter.toml` gave SIGNOFF PASS in 99 s, and its faults check caught the
planted fault pure_rppd_bias on the row f0_tc_held. The tables were written from that run's
`spec/values.csv` and bench logs by `doc/figures.py build/signoff/gmc_filter gmc_filter
--write=doc/gmc_filter.md`, which also drew the f0 curves below.

Every binding row is met, the own rows as well as the `_held` rows that repeat the met stretch
rows. The stretch rows stopband, common_mode_range and distortion_large are missed (section
Stopband, common-mode range and large signals). The locked pending list has no `stretch:gmc_filter`
key, and signoff's lock check refuses a pending row that it does not list, so these misses stand in
signoff's notes of every run and not in `signoff/pending`. The margin is the distance to the nearer
limit.

<!-- figures: summary -->
| row | limit | worst | unit | margin | where | status |
|---|---|---|---|---|---|---|
| f0_nominal | min 0.9 and max 1.1 | 1.009 | MHz | 0.0912 | typical temp=27 | met (stretch) |
| f0_tc | max 150 | 107.7 | ppm/C | 42.31 | slow_low_res | met (stretch) |
| f0_corners | min 0.75 and max 1.25 | 0.9757 | MHz | 0.2257 | slow_low_res temp=-40 | met (stretch) |
| quality_factor | min 0.65 and max 0.77 | 0.7317 | 1 | 0.03831 | fast_cold temp=-40 | met (stretch) |
| dc_gain | min -0.5 and max 0.5 | -0.324 | dB | 0.176 | slow_hot temp=125 | met (stretch) |
| distortion | max 1 | 0.1738 | % | 0.8262 | slow_low_res temp=-40 | met (stretch) |
| f0_mismatch | max 0.02 | 0.008761 | 1 | 0.01124 | typical, sigma/mean of 30 samples | met (stretch) |
| supply_current | max 40 | 36.65 | uA | 3.351 | slow_hot temp=125 | met (stretch) |
| area | max 30000 | 2.437e+04 | um2 | 5626 | the bounding box of gmc_filter | met (stretch) |
| stopband | max -36 | -27.21 | dB | -8.792 | fast_hot_low temp=125 | missed (stretch) |
| common_mode_range | max 5 | 6.752 | % | -1.752 | slow_hot temp=125 | missed (stretch) |
| distortion_large | max 1 | 1.26 | % | -0.2596 | slow_hot temp=125 | missed (stretch) |
| trim_repeat | max 100 | 0 | ppm | 100 | typical | met |
| trim_repeat_mismatch | max 100 | 0 | ppm | 100 | typical sample 1 | met |
| f0_tc_held | max 150 | 107.7 | ppm/C | 42.31 | slow_low_res | met |
| startup_live | min 1 | 1 | 1 | 0 | typical temp=-40 | met |
| startup_time | max 20 | 2.69 | us | 17.31 | slow_hot temp=-40 | met |
| startup_slow_live | min 1 | 1 | 1 | 0 | typical temp=-40 | met |
| f0_nominal_held | min 0.9 and max 1.1 | 1.009 | MHz | 0.0912 | typical temp=27 | met |
| f0_corners_held | min 0.75 and max 1.25 | 0.9757 | MHz | 0.2257 | slow_low_res temp=-40 | met |
| quality_factor_held | min 0.65 and max 0.77 | 0.7317 | 1 | 0.03831 | fast_cold temp=-40 | met |
| dc_gain_held | min -0.5 and max 0.5 | -0.324 | dB | 0.176 | slow_hot temp=125 | met |
| distortion_held | max 1 | 0.1738 | % | 0.8262 | slow_low_res temp=-40 | met |
| f0_mismatch_held | max 0.02 | 0.008761 | 1 | 0.01124 | typical, sigma/mean of 30 samples | met |
| supply_current_held | max 40 | 36.65 | uA | 3.351 | slow_hot temp=125 | met |
| area_held | max 30000 | 2.437e+04 | um2 | 5626 | the bounding box of gmc_filter | met |

### f0 over temperature

![f0 after the trim at 27 C over -40 to 125 C at the six corners](gmc_filter_f0.png)

<!-- figures: ftc -->
| where | trim_code | f0_tc_ppm | f0_tc_untrimmed_ppm |
|---|---|---|---|
| fast_cold | 4 | 73.17 | 191.7 |
| fast_high_res | 20 | 62.93 | 130.9 |
| fast_hot_low | 7 | 77.84 | 151.8 |
| slow_hot | 24 | 103.9 | 232.3 |
| slow_low_res | 11 | 107.7 | 122.7 |
| typical | 17 | 94.83 | 78.98 |

- f0_tc_untrimmed_ppm is the same sweep at code 16, before the trim. The trim at 27 C is what
  brings slow_hot, fast_cold and fast_hot_low under 150 ppm/C.
- The fast corners rise again above 95 C. The pair sits below its GZTC level there, because the
  generator's current does not follow the fast device's specific current, and the trim lowers
  it further to reach 1 MHz.

### Response at the corners

<!-- figures: ac -->
| where | trim_code | f0_mhz | q | gain_db | idd_ua | f0_untrimmed_mhz | f0_repeat_ppm | stopband_db | f0_cm_dev_pct |
|---|---|---|---|---|---|---|---|---|---|
| fast_cold | 4 | 0.9876 | 0.7317 | -0.158 | 12.04 | 1.305 | 0 | -28.56 | 4.444 |
| fast_cold_temp_-40 | 4 | 0.9876 | 0.7317 | -0.158 | 12.04 | 1.305 | 0 | -28.56 | 4.444 |
| fast_cold_temp_125 | 4 | 0.9988 | 0.7283 | -0.2085 | 25.93 | 1.266 | 0 | -27.29 | 3.009 |
| fast_cold_temp_27 | 4 | 0.993 | 0.7302 | -0.1804 | 16.55 | 1.298 | 0 | -28.04 | 3.792 |
| fast_high_res | 20 | 0.9859 | 0.717 | -0.2116 | 21.6 | 0.8683 | 0 | -28.97 | 3.536 |
| fast_high_res_temp_-40 | 20 | 0.9797 | 0.7188 | -0.1874 | 15.43 | 0.8581 | 0 | -29.4 | 4.209 |
| fast_high_res_temp_125 | 20 | 0.9798 | 0.7143 | -0.245 | 33.9 | 0.8768 | 0 | -28.37 | 2.946 |
| fast_high_res_temp_27 | 20 | 0.9859 | 0.717 | -0.2116 | 21.6 | 0.8683 | 0 | -28.97 | 3.536 |
| fast_hot_low | 7 | 1.01 | 0.724 | -0.2838 | 26.53 | 1.217 | 0 | -27.21 | 2.882 |
| fast_hot_low_temp_-40 | 7 | 0.9972 | 0.7288 | -0.2141 | 12.07 | 1.244 | 0 | -28.4 | 4.318 |
| fast_hot_low_temp_125 | 7 | 1.01 | 0.724 | -0.2838 | 26.53 | 1.217 | 0 | -27.21 | 2.882 |
| fast_hot_low_temp_27 | 7 | 1.005 | 0.7269 | -0.2428 | 16.8 | 1.242 | 0 | -27.91 | 3.659 |
| slow_hot | 24 | 0.9825 | 0.7104 | -0.324 | 36.65 | 0.7512 | 0 | -28.89 | 6.752 |
| slow_hot_temp_-40 | 24 | 0.9829 | 0.7144 | -0.2362 | 16.39 | 0.7231 | 0 | -29.8 | 4.485 |
| slow_hot_temp_125 | 24 | 0.9825 | 0.7104 | -0.324 | 36.65 | 0.7512 | 0 | -28.89 | 6.752 |
| slow_hot_temp_27 | 24 | 0.9994 | 0.713 | -0.2673 | 23.49 | 0.7464 | 0 | -29.38 | 3.934 |
| slow_low_res | 11 | 0.993 | 0.7264 | -0.2221 | 17.42 | 1.132 | 0 | -28.45 | 4.126 |
| slow_low_res_temp_-40 | 11 | 0.9757 | 0.7273 | -0.1963 | 12.34 | 1.117 | 0 | -28.97 | 4.849 |
| slow_low_res_temp_125 | 11 | 0.981 | 0.7246 | -0.2548 | 26.79 | 1.109 | 0 | -27.81 | 4.124 |
| slow_low_res_temp_27 | 11 | 0.993 | 0.7264 | -0.2221 | 17.42 | 1.132 | 0 | -28.45 | 4.126 |
| typical | 17 | 1.009 | 0.7216 | -0.2176 | 20.15 | 0.9805 | 0 | -28.68 | 3.784 |
| typical_temp_-40 | 17 | 0.9973 | 0.7232 | -0.1928 | 14.32 | 0.9679 | 0 | -29.13 | 4.496 |
| typical_temp_125 | 17 | 0.9931 | 0.7193 | -0.2504 | 31.05 | 0.9677 | 0 | -28.08 | 3.461 |
| typical_temp_27 | 17 | 1.009 | 0.7216 | -0.2176 | 20.15 | 0.9805 | 0 | -28.68 | 3.784 |

- The trim lands on codes 4 to 24. Untrimmed, f0 spans 0.72 to 1.31 MHz, outside the 0.75 to
  1.25 MHz of the f0_corners row at slow_hot and fast_cold, as design review finding G2 describes.
- The supply current is highest at slow_hot and 125 C (36.6 uA against the specification's
  40 uA), where the trim asks for code 24 and the current has risen at TC_IGZ from 27 C.
- Over 30 mismatch samples at the typical corner f0 spread by 0.88 % (sigma over mean) after each
  sample's own trim, and every repeat of the chosen code agreed with the search.

### Distortion

<!-- figures: thd -->
| where | trim_code | thd_pct | thd_300mv_pct |
|---|---|---|---|
| fast_cold_temp_-40 | 4 | 0.155 | 0.4729 |
| fast_cold_temp_125 | 4 | 0.1033 | 0.3139 |
| fast_cold_temp_27 | 4 | 0.1314 | 0.398 |
| fast_high_res_temp_-40 | 20 | 0.1491 | 0.4533 |
| fast_high_res_temp_125 | 20 | 0.1014 | 0.3185 |
| fast_high_res_temp_27 | 20 | 0.125 | 0.3783 |
| fast_hot_low_temp_-40 | 7 | 0.1501 | 0.4572 |
| fast_hot_low_temp_125 | 7 | 0.1087 | 0.3573 |
| fast_hot_low_temp_27 | 7 | 0.1286 | 0.39 |
| slow_hot_temp_-40 | 24 | 0.1614 | 0.4893 |
| slow_hot_temp_125 | 24 | 0.156 | 1.26 |
| slow_hot_temp_27 | 24 | 0.1344 | 0.4308 |
| slow_low_res_temp_-40 | 11 | 0.1738 | 0.5273 |
| slow_low_res_temp_125 | 11 | 0.1183 | 0.4108 |
| slow_low_res_temp_27 | 11 | 0.144 | 0.4383 |
| typical_temp_-40 | 17 | 0.1568 | 0.4759 |
| typical_temp_125 | 17 | 0.1075 | 0.3543 |
| typical_temp_27 | 17 | 0.1306 | 0.3956 |

### Stopband, common-mode range and large signals

- stopband is the greatest gain from VIN to VOUT between 10 and 100 MHz, read from the ac bench's
  response sweep (50 points a decade, whose grid holds both band edges). The gain does not keep
  falling at 40 dB a decade but flattens into a floor of -30 to -27 dB. In the fine sweeps of the
  cross-checks below (fast_hot_low and slow_hot at 125 C) the greatest gain lay at 100 MHz. The
  schematic shows the same floor (-26.3 dB at 56 MHz at fast_hot_low, 125 C and code 7), so it
  comes from the devices and not from the wiring.
- common_mode_range is the greatest |f0 - f0 at 0.6 V| / f0 at 0.6 V with VIN's common mode set
  by `alter` to 0.5, 0.55, 0.65 and 0.7 V after the trim, each f0 from its own sweep of 100 points
  a decade from half to twice f0. At slow_hot and 125 C f0 is 0.916, 0.960, 0.982, 0.992 and
  0.977 MHz at 0.5 to 0.7 V, so the low end sets the figure. The other points lie at 2.88 to
  4.85 %.
- distortion_large is the THD of VOUT for 300 mVpp at 100 kHz, by the method of the distortion
  row. Only slow_hot at 125 C exceeds 1 %; the others lie at 0.31 to 0.53 %.
- For the budget of 6 minutes the ac, ftc and thd benches go to gmin stepping at once
  (`option noopiter`), and the thd bench takes steps of 50 ns instead of 20 ns. Against a rerun
  of the same decks without these changes, no trim code moved, no f0, Q, gain or stopband figure
  by more than 4e-6 of its value, f0_tc by 0.006 ppm/C and f0_cm_dev_pct by 2e-5 % at most, and
  thd_pct by 6e-4 of its value at most (0.17373 to 0.17383 % at slow_low_res and -40 C). The new
  rows added 18 runs of the startup bench and five small ac sweeps to each run of the ac bench.

Each new kind of figure was compared once with a separate simulation. The cross-checks set the
trim code that the bench chose and VIN's common mode in the netlist, with no `alter`:

    signoff sim benches/gmc_filter/studies/study.toml cross_check --corner fast_hot_low --at temp=125 --at code=7 --at vcm=0.6
    signoff sim benches/gmc_filter/studies/study.toml cross_check --corner slow_hot --at temp=125 --at code=24 --at vcm=0.5,0.6
    signoff sim benches/gmc_filter/studies/study.toml thd_wave --corner slow_hot --at temp=125 --at code=24
    signoff sim benches/gmc_filter/studies/study.toml cross_check --corner fast_hot_low --at temp=125 --at code=7 --at vcm=0.6 --schematic

| figure | where | bench | separate run |
|---|---|---|---|
| stopband_db | fast_hot_low, 125 C | -27.208 dB | -27.208 dB at 100 MHz, 2000 points a decade |
| f0 at 0.5 V | slow_hot, 125 C | 0.91600 MHz | 0.91599 MHz, VIN at 0.5 V in the netlist, 500 points a decade |
| f0 at 0.6 V | slow_hot, 125 C | 0.98233 MHz | 0.98231 MHz |
| f0_cm_dev_pct | slow_hot, 125 C | 6.752 % | 6.751 % from the two f0 above |
| thd_300mv_pct | slow_hot, 125 C | 1.2596 % | 1.2601 %, numpy FFT of two whole periods of a 5 ns transient |

The FFT is `thd_fft.py` beside the study configuration, run on the waveform that `thd_wave.sp`
writes. The last command gave the schematic's stopband floor above. All four ran on 2026-12-25 at
commit 20c7364.

### Power-up (startup bench, code 16)

<!-- figures: startup -->
| where | idd_live_ua | start_ok | t_start_us | start_slow_ok | t_start_slow_us |
|---|---|---|---|---|---|
| fast_cold_temp_-40 | 18.37 | 1 | 1.45 | 1 | 0 |
| fast_cold_temp_125 | 38.92 | 1 | 1.21 | 1 | 0 |
| fast_cold_temp_27 | 25.4 | 1 | 1.63 | 1 | 0 |
| fast_high_res_temp_-40 | 12.62 | 1 | 2.09 | 1 | 0 |
| fast_high_res_temp_125 | 28.03 | 1 | 1.59 | 1 | 0 |
| fast_high_res_temp_27 | 17.64 | 1 | 2.27 | 1 | 0 |
| fast_hot_low_temp_-40 | 16.98 | 1 | 1.55 | 1 | 0 |
| fast_hot_low_temp_125 | 36.6 | 1 | 1.41 | 1 | 0 |
| fast_hot_low_temp_27 | 23.66 | 1 | 2.01 | 1 | 0 |
| slow_hot_temp_-40 | 10.23 | 1 | 2.69 | 1 | 0 |
| slow_hot_temp_125 | 23.1 | 1 | 2.51 | 1 | 0 |
| slow_hot_temp_27 | 14.68 | 1 | 2.376 | 1 | 0 |
| slow_low_res_temp_-40 | 15.2 | 1 | 1.82 | 1 | 0 |
| slow_low_res_temp_125 | 33.05 | 1 | 1.89 | 1 | 0 |
| slow_low_res_temp_27 | 21.5 | 1 | 1.835 | 1 | 0 |
| typical_temp_-40 | 13.68 | 1 | 1.97 | 1 | 0 |
| typical_temp_125 | 29.7 | 1 | 1.75 | 1 | 0 |
| typical_temp_27 | 19.25 | 1 | 1.83 | 1 | 0 |

### f0 at each temperature (ftc bench, after the trim)

<!-- figures: ftc_curve -->
| where | f0_t_m40 | f0_t_m25 | f0_t_m10 | f0_t_5 | f0_t_20 | f0_t_27 | f0_t_35 | f0_t_50 | f0_t_65 | f0_t_80 | f0_t_95 | f0_t_110 | f0_t_125 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| fast_cold | 0.9874 | 0.9912 | 0.9933 | 0.994 | 0.9935 | 0.9929 | 0.9921 | 0.99 | 0.988 | 0.9868 | 0.9875 | 0.9911 | 0.9988 |
| fast_high_res | 0.9795 | 0.9836 | 0.9859 | 0.9867 | 0.9863 | 0.9857 | 0.9848 | 0.9827 | 0.9802 | 0.9779 | 0.9765 | 0.9768 | 0.9796 |
| fast_hot_low | 0.9972 | 1.002 | 1.004 | 1.006 | 1.005 | 1.005 | 1.004 | 1.003 | 1.001 | 0.9993 | 0.9998 | 1.003 | 1.01 |
| slow_hot | 0.9827 | 0.9896 | 0.9945 | 0.9975 | 0.9991 | 0.9994 | 0.9994 | 0.9987 | 0.9971 | 0.9946 | 0.9914 | 0.9873 | 0.9823 |
| slow_low_res | 0.9755 | 0.9824 | 0.9873 | 0.9906 | 0.9925 | 0.9929 | 0.9932 | 0.9928 | 0.9916 | 0.9897 | 0.9871 | 0.9841 | 0.9808 |
| typical | 0.9973 | 1.003 | 1.006 | 1.008 | 1.009 | 1.009 | 1.008 | 1.007 | 1.004 | 1.002 | 0.9985 | 0.9955 | 0.993 |

### Every row at every corner

<!-- figures: rows -->
| row | where | figure | unit | limit | margin | netlist |
|---|---|---|---|---|---|---|
| f0_nominal | typical temp=-40 | 0.9973 | MHz | min 0.9 and max 1.1 | 0.0973 | layout |
| f0_nominal | typical temp=27 | 1.009 | MHz | min 0.9 and max 1.1 | 0.0912 | layout |
| f0_nominal | typical temp=125 | 0.9931 | MHz | min 0.9 and max 1.1 | 0.09311 | layout |
| f0_tc | typical | 94.83 | ppm/C | max 150 | 55.17 | layout |
| f0_tc | slow_hot | 103.9 | ppm/C | max 150 | 46.11 | layout |
| f0_tc | fast_cold | 73.17 | ppm/C | max 150 | 76.83 | layout |
| f0_tc | fast_hot_low | 77.84 | ppm/C | max 150 | 72.16 | layout |
| f0_tc | slow_low_res | 107.7 | ppm/C | max 150 | 42.31 | layout |
| f0_tc | fast_high_res | 62.93 | ppm/C | max 150 | 87.07 | layout |
| f0_corners | typical temp=-40 | 0.9973 | MHz | min 0.75 and max 1.25 | 0.2473 | layout |
| f0_corners | typical temp=27 | 1.009 | MHz | min 0.75 and max 1.25 | 0.2412 | layout |
| f0_corners | typical temp=125 | 0.9931 | MHz | min 0.75 and max 1.25 | 0.2431 | layout |
| f0_corners | slow_hot temp=-40 | 0.9829 | MHz | min 0.75 and max 1.25 | 0.2329 | layout |
| f0_corners | slow_hot temp=27 | 0.9994 | MHz | min 0.75 and max 1.25 | 0.2494 | layout |
| f0_corners | slow_hot temp=125 | 0.9825 | MHz | min 0.75 and max 1.25 | 0.2325 | layout |
| f0_corners | fast_cold temp=-40 | 0.9876 | MHz | min 0.75 and max 1.25 | 0.2376 | layout |
| f0_corners | fast_cold temp=27 | 0.993 | MHz | min 0.75 and max 1.25 | 0.243 | layout |
| f0_corners | fast_cold temp=125 | 0.9988 | MHz | min 0.75 and max 1.25 | 0.2488 | layout |
| f0_corners | fast_hot_low temp=-40 | 0.9972 | MHz | min 0.75 and max 1.25 | 0.2472 | layout |
| f0_corners | fast_hot_low temp=27 | 1.005 | MHz | min 0.75 and max 1.25 | 0.2449 | layout |
| f0_corners | fast_hot_low temp=125 | 1.01 | MHz | min 0.75 and max 1.25 | 0.2398 | layout |
| f0_corners | slow_low_res temp=-40 | 0.9757 | MHz | min 0.75 and max 1.25 | 0.2257 | layout |
| f0_corners | slow_low_res temp=27 | 0.993 | MHz | min 0.75 and max 1.25 | 0.243 | layout |
| f0_corners | slow_low_res temp=125 | 0.981 | MHz | min 0.75 and max 1.25 | 0.231 | layout |
| f0_corners | fast_high_res temp=-40 | 0.9797 | MHz | min 0.75 and max 1.25 | 0.2297 | layout |
| f0_corners | fast_high_res temp=27 | 0.9859 | MHz | min 0.75 and max 1.25 | 0.2359 | layout |
| f0_corners | fast_high_res temp=125 | 0.9798 | MHz | min 0.75 and max 1.25 | 0.2298 | layout |
| quality_factor | typical temp=-40 | 0.7232 | 1 | min 0.65 and max 0.77 | 0.04684 | layout |
| quality_factor | typical temp=27 | 0.7216 | 1 | min 0.65 and max 0.77 | 0.04837 | layout |
| quality_factor | typical temp=125 | 0.7193 | 1 | min 0.65 and max 0.77 | 0.05069 | layout |
| quality_factor | slow_hot temp=-40 | 0.7144 | 1 | min 0.65 and max 0.77 | 0.05563 | layout |
| quality_factor | slow_hot temp=27 | 0.713 | 1 | min 0.65 and max 0.77 | 0.05699 | layout |
| quality_factor | slow_hot temp=125 | 0.7104 | 1 | min 0.65 and max 0.77 | 0.05962 | layout |
| quality_factor | fast_cold temp=-40 | 0.7317 | 1 | min 0.65 and max 0.77 | 0.03831 | layout |
| quality_factor | fast_cold temp=27 | 0.7302 | 1 | min 0.65 and max 0.77 | 0.03976 | layout |
| quality_factor | fast_cold temp=125 | 0.7283 | 1 | min 0.65 and max 0.77 | 0.04172 | layout |
| quality_factor | fast_hot_low temp=-40 | 0.7288 | 1 | min 0.65 and max 0.77 | 0.04119 | layout |
| quality_factor | fast_hot_low temp=27 | 0.7269 | 1 | min 0.65 and max 0.77 | 0.04308 | layout |
| quality_factor | fast_hot_low temp=125 | 0.724 | 1 | min 0.65 and max 0.77 | 0.04597 | layout |
| quality_factor | slow_low_res temp=-40 | 0.7273 | 1 | min 0.65 and max 0.77 | 0.04268 | layout |
| quality_factor | slow_low_res temp=27 | 0.7264 | 1 | min 0.65 and max 0.77 | 0.04355 | layout |
| quality_factor | slow_low_res temp=125 | 0.7246 | 1 | min 0.65 and max 0.77 | 0.04541 | layout |
| quality_factor | fast_high_res temp=-40 | 0.7188 | 1 | min 0.65 and max 0.77 | 0.05123 | layout |
| quality_factor | fast_high_res temp=27 | 0.717 | 1 | min 0.65 and max 0.77 | 0.05298 | layout |
| quality_factor | fast_high_res temp=125 | 0.7143 | 1 | min 0.65 and max 0.77 | 0.05572 | layout |
| dc_gain | typical temp=-40 | -0.1928 | dB | min -0.5 and max 0.5 | 0.3072 | layout |
| dc_gain | typical temp=27 | -0.2176 | dB | min -0.5 and max 0.5 | 0.2824 | layout |
| dc_gain | typical temp=125 | -0.2504 | dB | min -0.5 and max 0.5 | 0.2496 | layout |
| dc_gain | slow_hot temp=-40 | -0.2362 | dB | min -0.5 and max 0.5 | 0.2638 | layout |
| dc_gain | slow_hot temp=27 | -0.2673 | dB | min -0.5 and max 0.5 | 0.2327 | layout |
| dc_gain | slow_hot temp=125 | -0.324 | dB | min -0.5 and max 0.5 | 0.176 | layout |
| dc_gain | fast_cold temp=-40 | -0.158 | dB | min -0.5 and max 0.5 | 0.342 | layout |
| dc_gain | fast_cold temp=27 | -0.1804 | dB | min -0.5 and max 0.5 | 0.3196 | layout |
| dc_gain | fast_cold temp=125 | -0.2085 | dB | min -0.5 and max 0.5 | 0.2915 | layout |
| dc_gain | fast_hot_low temp=-40 | -0.2141 | dB | min -0.5 and max 0.5 | 0.2859 | layout |
| dc_gain | fast_hot_low temp=27 | -0.2428 | dB | min -0.5 and max 0.5 | 0.2572 | layout |
| dc_gain | fast_hot_low temp=125 | -0.2838 | dB | min -0.5 and max 0.5 | 0.2162 | layout |
| dc_gain | slow_low_res temp=-40 | -0.1963 | dB | min -0.5 and max 0.5 | 0.3037 | layout |
| dc_gain | slow_low_res temp=27 | -0.2221 | dB | min -0.5 and max 0.5 | 0.2779 | layout |
| dc_gain | slow_low_res temp=125 | -0.2548 | dB | min -0.5 and max 0.5 | 0.2452 | layout |
| dc_gain | fast_high_res temp=-40 | -0.1874 | dB | min -0.5 and max 0.5 | 0.3126 | layout |
| dc_gain | fast_high_res temp=27 | -0.2116 | dB | min -0.5 and max 0.5 | 0.2884 | layout |
| dc_gain | fast_high_res temp=125 | -0.245 | dB | min -0.5 and max 0.5 | 0.255 | layout |
| distortion | typical temp=-40 | 0.1568 | % | max 1 | 0.8432 | layout |
| distortion | typical temp=27 | 0.1306 | % | max 1 | 0.8694 | layout |
| distortion | typical temp=125 | 0.1075 | % | max 1 | 0.8925 | layout |
| distortion | slow_hot temp=-40 | 0.1614 | % | max 1 | 0.8386 | layout |
| distortion | slow_hot temp=27 | 0.1344 | % | max 1 | 0.8656 | layout |
| distortion | slow_hot temp=125 | 0.156 | % | max 1 | 0.844 | layout |
| distortion | fast_cold temp=-40 | 0.155 | % | max 1 | 0.845 | layout |
| distortion | fast_cold temp=27 | 0.1314 | % | max 1 | 0.8686 | layout |
| distortion | fast_cold temp=125 | 0.1033 | % | max 1 | 0.8967 | layout |
| distortion | fast_hot_low temp=-40 | 0.1501 | % | max 1 | 0.8499 | layout |
| distortion | fast_hot_low temp=27 | 0.1286 | % | max 1 | 0.8714 | layout |
| distortion | fast_hot_low temp=125 | 0.1087 | % | max 1 | 0.8913 | layout |
| distortion | slow_low_res temp=-40 | 0.1738 | % | max 1 | 0.8262 | layout |
| distortion | slow_low_res temp=27 | 0.144 | % | max 1 | 0.856 | layout |
| distortion | slow_low_res temp=125 | 0.1183 | % | max 1 | 0.8817 | layout |
| distortion | fast_high_res temp=-40 | 0.1491 | % | max 1 | 0.8509 | layout |
| distortion | fast_high_res temp=27 | 0.125 | % | max 1 | 0.875 | layout |
| distortion | fast_high_res temp=125 | 0.1014 | % | max 1 | 0.8986 | layout |
| f0_mismatch | typical, sigma/mean of 30 samples | 0.008761 | 1 | max 0.02 | 0.01124 | layout |
| supply_current | typical temp=-40 | 14.32 | uA | max 40 | 25.68 | layout |
| supply_current | typical temp=27 | 20.15 | uA | max 40 | 19.85 | layout |
| supply_current | typical temp=125 | 31.05 | uA | max 40 | 8.949 | layout |
| supply_current | slow_hot temp=-40 | 16.39 | uA | max 40 | 23.61 | layout |
| supply_current | slow_hot temp=27 | 23.49 | uA | max 40 | 16.51 | layout |
| supply_current | slow_hot temp=125 | 36.65 | uA | max 40 | 3.351 | layout |
| supply_current | fast_cold temp=-40 | 12.04 | uA | max 40 | 27.96 | layout |
| supply_current | fast_cold temp=27 | 16.55 | uA | max 40 | 23.45 | layout |
| supply_current | fast_cold temp=125 | 25.93 | uA | max 40 | 14.07 | layout |
| supply_current | fast_hot_low temp=-40 | 12.07 | uA | max 40 | 27.93 | layout |
| supply_current | fast_hot_low temp=27 | 16.8 | uA | max 40 | 23.2 | layout |
| supply_current | fast_hot_low temp=125 | 26.53 | uA | max 40 | 13.47 | layout |
| supply_current | slow_low_res temp=-40 | 12.34 | uA | max 40 | 27.66 | layout |
| supply_current | slow_low_res temp=27 | 17.42 | uA | max 40 | 22.58 | layout |
| supply_current | slow_low_res temp=125 | 26.79 | uA | max 40 | 13.21 | layout |
| supply_current | fast_high_res temp=-40 | 15.43 | uA | max 40 | 24.57 | layout |
| supply_current | fast_high_res temp=27 | 21.6 | uA | max 40 | 18.4 | layout |
| supply_current | fast_high_res temp=125 | 33.9 | uA | max 40 | 6.099 | layout |
| area | the bounding box of gmc_filter | 2.437e+04 | um2 | max 30000 | 5626 | layout |
| stopband | typical temp=-40 | -29.13 | dB | max -36 | -6.866 | layout |
| stopband | typical temp=27 | -28.68 | dB | max -36 | -7.324 | layout |
| stopband | typical temp=125 | -28.08 | dB | max -36 | -7.915 | layout |
| stopband | slow_hot temp=-40 | -29.8 | dB | max -36 | -6.205 | layout |
| stopband | slow_hot temp=27 | -29.38 | dB | max -36 | -6.616 | layout |
| stopband | slow_hot temp=125 | -28.89 | dB | max -36 | -7.113 | layout |
| stopband | fast_cold temp=-40 | -28.56 | dB | max -36 | -7.443 | layout |
| stopband | fast_cold temp=27 | -28.04 | dB | max -36 | -7.962 | layout |
| stopband | fast_cold temp=125 | -27.29 | dB | max -36 | -8.715 | layout |
| stopband | fast_hot_low temp=-40 | -28.4 | dB | max -36 | -7.6 | layout |
| stopband | fast_hot_low temp=27 | -27.91 | dB | max -36 | -8.086 | layout |
| stopband | fast_hot_low temp=125 | -27.21 | dB | max -36 | -8.792 | layout |
| stopband | slow_low_res temp=-40 | -28.97 | dB | max -36 | -7.033 | layout |
| stopband | slow_low_res temp=27 | -28.45 | dB | max -36 | -7.546 | layout |
| stopband | slow_low_res temp=125 | -27.81 | dB | max -36 | -8.187 | layout |
| stopband | fast_high_res temp=-40 | -29.4 | dB | max -36 | -6.597 | layout |
| stopband | fast_high_res temp=27 | -28.97 | dB | max -36 | -7.031 | layout |
| stopband | fast_high_res temp=125 | -28.37 | dB | max -36 | -7.632 | layout |
| common_mode_range | typical temp=-40 | 4.496 | % | max 5 | 0.5036 | layout |
| common_mode_range | typical temp=27 | 3.784 | % | max 5 | 1.216 | layout |
| common_mode_range | typical temp=125 | 3.461 | % | max 5 | 1.539 | layout |
| common_mode_range | slow_hot temp=-40 | 4.485 | % | max 5 | 0.515 | layout |
| common_mode_range | slow_hot temp=27 | 3.934 | % | max 5 | 1.066 | layout |
| common_mode_range | slow_hot temp=125 | 6.752 | % | max 5 | -1.752 | layout |
| common_mode_range | fast_cold temp=-40 | 4.444 | % | max 5 | 0.5557 | layout |
| common_mode_range | fast_cold temp=27 | 3.792 | % | max 5 | 1.208 | layout |
| common_mode_range | fast_cold temp=125 | 3.009 | % | max 5 | 1.991 | layout |
| common_mode_range | fast_hot_low temp=-40 | 4.318 | % | max 5 | 0.6818 | layout |
| common_mode_range | fast_hot_low temp=27 | 3.659 | % | max 5 | 1.341 | layout |
| common_mode_range | fast_hot_low temp=125 | 2.882 | % | max 5 | 2.118 | layout |
| common_mode_range | slow_low_res temp=-40 | 4.849 | % | max 5 | 0.1509 | layout |
| common_mode_range | slow_low_res temp=27 | 4.126 | % | max 5 | 0.8745 | layout |
| common_mode_range | slow_low_res temp=125 | 4.124 | % | max 5 | 0.876 | layout |
| common_mode_range | fast_high_res temp=-40 | 4.209 | % | max 5 | 0.7914 | layout |
| common_mode_range | fast_high_res temp=27 | 3.536 | % | max 5 | 1.464 | layout |
| common_mode_range | fast_high_res temp=125 | 2.946 | % | max 5 | 2.054 | layout |
| distortion_large | typical temp=-40 | 0.4759 | % | max 1 | 0.5241 | layout |
| distortion_large | typical temp=27 | 0.3956 | % | max 1 | 0.6044 | layout |
| distortion_large | typical temp=125 | 0.3543 | % | max 1 | 0.6457 | layout |
| distortion_large | slow_hot temp=-40 | 0.4893 | % | max 1 | 0.5107 | layout |
| distortion_large | slow_hot temp=27 | 0.4308 | % | max 1 | 0.5692 | layout |
| distortion_large | slow_hot temp=125 | 1.26 | % | max 1 | -0.2596 | layout |
| distortion_large | fast_cold temp=-40 | 0.4729 | % | max 1 | 0.5271 | layout |
| distortion_large | fast_cold temp=27 | 0.398 | % | max 1 | 0.602 | layout |
| distortion_large | fast_cold temp=125 | 0.3139 | % | max 1 | 0.6861 | layout |
| distortion_large | fast_hot_low temp=-40 | 0.4572 | % | max 1 | 0.5428 | layout |
| distortion_large | fast_hot_low temp=27 | 0.39 | % | max 1 | 0.61 | layout |
| distortion_large | fast_hot_low temp=125 | 0.3573 | % | max 1 | 0.6427 | layout |
| distortion_large | slow_low_res temp=-40 | 0.5273 | % | max 1 | 0.4727 | layout |
| distortion_large | slow_low_res temp=27 | 0.4383 | % | max 1 | 0.5617 | layout |
| distortion_large | slow_low_res temp=125 | 0.4108 | % | max 1 | 0.5892 | layout |
| distortion_large | fast_high_res temp=-40 | 0.4533 | % | max 1 | 0.5467 | layout |
| distortion_large | fast_high_res temp=27 | 0.3783 | % | max 1 | 0.6217 | layout |
| distortion_large | fast_high_res temp=125 | 0.3185 | % | max 1 | 0.6815 | layout |
| trim_repeat | typical | 0 | ppm | max 100 | 100 | layout |
| trim_repeat | slow_hot | 0 | ppm | max 100 | 100 | layout |
| trim_repeat | fast_cold | 0 | ppm | max 100 | 100 | layout |
| trim_repeat | fast_hot_low | 0 | ppm | max 100 | 100 | layout |
| trim_repeat | slow_low_res | 0 | ppm | max 100 | 100 | layout |
| trim_repeat | fast_high_res | 0 | ppm | max 100 | 100 | layout |
| f0_tc_held | typical | 94.83 | ppm/C | max 150 | 55.17 | layout |
| f0_tc_held | slow_hot | 103.9 | ppm/C | max 150 | 46.11 | layout |
| f0_tc_held | fast_cold | 73.17 | ppm/C | max 150 | 76.83 | layout |
| f0_tc_held | fast_hot_low | 77.84 | ppm/C | max 150 | 72.16 | layout |
| f0_tc_held | slow_low_res | 107.7 | ppm/C | max 150 | 42.31 | layout |
| f0_tc_held | fast_high_res | 62.93 | ppm/C | max 150 | 87.07 | layout |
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
| startup_time | typical temp=-40 | 1.97 | us | max 20 | 18.03 | layout |
| startup_time | typical temp=27 | 1.83 | us | max 20 | 18.17 | layout |
| startup_time | typical temp=125 | 1.75 | us | max 20 | 18.25 | layout |
| startup_time | slow_hot temp=-40 | 2.69 | us | max 20 | 17.31 | layout |
| startup_time | slow_hot temp=27 | 2.376 | us | max 20 | 17.62 | layout |
| startup_time | slow_hot temp=125 | 2.51 | us | max 20 | 17.49 | layout |
| startup_time | fast_cold temp=-40 | 1.45 | us | max 20 | 18.55 | layout |
| startup_time | fast_cold temp=27 | 1.63 | us | max 20 | 18.37 | layout |
| startup_time | fast_cold temp=125 | 1.21 | us | max 20 | 18.79 | layout |
| startup_time | fast_hot_low temp=-40 | 1.55 | us | max 20 | 18.45 | layout |
| startup_time | fast_hot_low temp=27 | 2.01 | us | max 20 | 17.99 | layout |
| startup_time | fast_hot_low temp=125 | 1.41 | us | max 20 | 18.59 | layout |
| startup_time | slow_low_res temp=-40 | 1.82 | us | max 20 | 18.18 | layout |
| startup_time | slow_low_res temp=27 | 1.835 | us | max 20 | 18.16 | layout |
| startup_time | slow_low_res temp=125 | 1.89 | us | max 20 | 18.11 | layout |
| startup_time | fast_high_res temp=-40 | 2.09 | us | max 20 | 17.91 | layout |
| startup_time | fast_high_res temp=27 | 2.27 | us | max 20 | 17.73 | layout |
| startup_time | fast_high_res temp=125 | 1.59 | us | max 20 | 18.41 | layout |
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
| f0_nominal_held | typical temp=-40 | 0.9973 | MHz | min 0.9 and max 1.1 | 0.0973 | layout |
| f0_nominal_held | typical temp=27 | 1.009 | MHz | min 0.9 and max 1.1 | 0.0912 | layout |
| f0_nominal_held | typical temp=125 | 0.9931 | MHz | min 0.9 and max 1.1 | 0.09311 | layout |
| f0_corners_held | typical temp=-40 | 0.9973 | MHz | min 0.75 and max 1.25 | 0.2473 | layout |
| f0_corners_held | typical temp=27 | 1.009 | MHz | min 0.75 and max 1.25 | 0.2412 | layout |
| f0_corners_held | typical temp=125 | 0.9931 | MHz | min 0.75 and max 1.25 | 0.2431 | layout |
| f0_corners_held | slow_hot temp=-40 | 0.9829 | MHz | min 0.75 and max 1.25 | 0.2329 | layout |
| f0_corners_held | slow_hot temp=27 | 0.9994 | MHz | min 0.75 and max 1.25 | 0.2494 | layout |
| f0_corners_held | slow_hot temp=125 | 0.9825 | MHz | min 0.75 and max 1.25 | 0.2325 | layout |
| f0_corners_held | fast_cold temp=-40 | 0.9876 | MHz | min 0.75 and max 1.25 | 0.2376 | layout |
| f0_corners_held | fast_cold temp=27 | 0.993 | MHz | min 0.75 and max 1.25 | 0.243 | layout |
| f0_corners_held | fast_cold temp=125 | 0.9988 | MHz | min 0.75 and max 1.25 | 0.2488 | layout |
| f0_corners_held | fast_hot_low temp=-40 | 0.9972 | MHz | min 0.75 and max 1.25 | 0.2472 | layout |
| f0_corners_held | fast_hot_low temp=27 | 1.005 | MHz | min 0.75 and max 1.25 | 0.2449 | layout |
| f0_corners_held | fast_hot_low temp=125 | 1.01 | MHz | min 0.75 and max 1.25 | 0.2398 | layout |
| f0_corners_held | slow_low_res temp=-40 | 0.9757 | MHz | min 0.75 and max 1.25 | 0.2257 | layout |
| f0_corners_held | slow_low_res temp=27 | 0.993 | MHz | min 0.75 and max 1.25 | 0.243 | layout |
| f0_corners_held | slow_low_res temp=125 | 0.981 | MHz | min 0.75 and max 1.25 | 0.231 | layout |
| f0_corners_held | fast_high_res temp=-40 | 0.9797 | MHz | min 0.75 and max 1.25 | 0.2297 | layout |
| f0_corners_held | fast_high_res temp=27 | 0.9859 | MHz | min 0.75 and max 1.25 | 0.2359 | layout |
| f0_corners_held | fast_high_res temp=125 | 0.9798 | MHz | min 0.75 and max 1.25 | 0.2298 | layout |
| quality_factor_held | typical temp=-40 | 0.7232 | 1 | min 0.65 and max 0.77 | 0.04684 | layout |
| quality_factor_held | typical temp=27 | 0.7216 | 1 | min 0.65 and max 0.77 | 0.04837 | layout |
| quality_factor_held | typical temp=125 | 0.7193 | 1 | min 0.65 and max 0.77 | 0.05069 | layout |
| quality_factor_held | slow_hot temp=-40 | 0.7144 | 1 | min 0.65 and max 0.77 | 0.05563 | layout |
| quality_factor_held | slow_hot temp=27 | 0.713 | 1 | min 0.65 and max 0.77 | 0.05699 | layout |
| quality_factor_held | slow_hot temp=125 | 0.7104 | 1 | min 0.65 and max 0.77 | 0.05962 | layout |
| quality_factor_held | fast_cold temp=-40 | 0.7317 | 1 | min 0.65 and max 0.77 | 0.03831 | layout |
| quality_factor_held | fast_cold temp=27 | 0.7302 | 1 | min 0.65 and max 0.77 | 0.03976 | layout |
| quality_factor_held | fast_cold temp=125 | 0.7283 | 1 | min 0.65 and max 0.77 | 0.04172 | layout |
| quality_factor_held | fast_hot_low temp=-40 | 0.7288 | 1 | min 0.65 and max 0.77 | 0.04119 | layout |
| quality_factor_held | fast_hot_low temp=27 | 0.7269 | 1 | min 0.65 and max 0.77 | 0.04308 | layout |
| quality_factor_held | fast_hot_low temp=125 | 0.724 | 1 | min 0.65 and max 0.77 | 0.04597 | layout |
| quality_factor_held | slow_low_res temp=-40 | 0.7273 | 1 | min 0.65 and max 0.77 | 0.04268 | layout |
| quality_factor_held | slow_low_res temp=27 | 0.7264 | 1 | min 0.65 and max 0.77 | 0.04355 | layout |
| quality_factor_held | slow_low_res temp=125 | 0.7246 | 1 | min 0.65 and max 0.77 | 0.04541 | layout |
| quality_factor_held | fast_high_res temp=-40 | 0.7188 | 1 | min 0.65 and max 0.77 | 0.05123 | layout |
| quality_factor_held | fast_high_res temp=27 | 0.717 | 1 | min 0.65 and max 0.77 | 0.05298 | layout |
| quality_factor_held | fast_high_res temp=125 | 0.7143 | 1 | min 0.65 and max 0.77 | 0.05572 | layout |
| dc_gain_held | typical temp=-40 | -0.1928 | dB | min -0.5 and max 0.5 | 0.3072 | layout |
| dc_gain_held | typical temp=27 | -0.2176 | dB | min -0.5 and max 0.5 | 0.2824 | layout |
| dc_gain_held | typical temp=125 | -0.2504 | dB | min -0.5 and max 0.5 | 0.2496 | layout |
| dc_gain_held | slow_hot temp=-40 | -0.2362 | dB | min -0.5 and max 0.5 | 0.2638 | layout |
| dc_gain_held | slow_hot temp=27 | -0.2673 | dB | min -0.5 and max 0.5 | 0.2327 | layout |
| dc_gain_held | slow_hot temp=125 | -0.324 | dB | min -0.5 and max 0.5 | 0.176 | layout |
| dc_gain_held | fast_cold temp=-40 | -0.158 | dB | min -0.5 and max 0.5 | 0.342 | layout |
| dc_gain_held | fast_cold temp=27 | -0.1804 | dB | min -0.5 and max 0.5 | 0.3196 | layout |
| dc_gain_held | fast_cold temp=125 | -0.2085 | dB | min -0.5 and max 0.5 | 0.2915 | layout |
| dc_gain_held | fast_hot_low temp=-40 | -0.2141 | dB | min -0.5 and max 0.5 | 0.2859 | layout |
| dc_gain_held | fast_hot_low temp=27 | -0.2428 | dB | min -0.5 and max 0.5 | 0.2572 | layout |
| dc_gain_held | fast_hot_low temp=125 | -0.2838 | dB | min -0.5 and max 0.5 | 0.2162 | layout |
| dc_gain_held | slow_low_res temp=-40 | -0.1963 | dB | min -0.5 and max 0.5 | 0.3037 | layout |
| dc_gain_held | slow_low_res temp=27 | -0.2221 | dB | min -0.5 and max 0.5 | 0.2779 | layout |
| dc_gain_held | slow_low_res temp=125 | -0.2548 | dB | min -0.5 and max 0.5 | 0.2452 | layout |
| dc_gain_held | fast_high_res temp=-40 | -0.1874 | dB | min -0.5 and max 0.5 | 0.3126 | layout |
| dc_gain_held | fast_high_res temp=27 | -0.2116 | dB | min -0.5 and max 0.5 | 0.2884 | layout |
| dc_gain_held | fast_high_res temp=125 | -0.245 | dB | min -0.5 and max 0.5 | 0.255 | layout |
| distortion_held | typical temp=-40 | 0.1568 | % | max 1 | 0.8432 | layout |
| distortion_held | typical temp=27 | 0.1306 | % | max 1 | 0.8694 | layout |
| distortion_held | typical temp=125 | 0.1075 | % | max 1 | 0.8925 | layout |
| distortion_held | slow_hot temp=-40 | 0.1614 | % | max 1 | 0.8386 | layout |
| distortion_held | slow_hot temp=27 | 0.1344 | % | max 1 | 0.8656 | layout |
| distortion_held | slow_hot temp=125 | 0.156 | % | max 1 | 0.844 | layout |
| distortion_held | fast_cold temp=-40 | 0.155 | % | max 1 | 0.845 | layout |
| distortion_held | fast_cold temp=27 | 0.1314 | % | max 1 | 0.8686 | layout |
| distortion_held | fast_cold temp=125 | 0.1033 | % | max 1 | 0.8967 | layout |
| distortion_held | fast_hot_low temp=-40 | 0.1501 | % | max 1 | 0.8499 | layout |
| distortion_held | fast_hot_low temp=27 | 0.1286 | % | max 1 | 0.8714 | layout |
| distortion_held | fast_hot_low temp=125 | 0.1087 | % | max 1 | 0.8913 | layout |
| distortion_held | slow_low_res temp=-40 | 0.1738 | % | max 1 | 0.8262 | layout |
| distortion_held | slow_low_res temp=27 | 0.144 | % | max 1 | 0.856 | layout |
| distortion_held | slow_low_res temp=125 | 0.1183 | % | max 1 | 0.8817 | layout |
| distortion_held | fast_high_res temp=-40 | 0.1491 | % | max 1 | 0.8509 | layout |
| distortion_held | fast_high_res temp=27 | 0.125 | % | max 1 | 0.875 | layout |
| distortion_held | fast_high_res temp=125 | 0.1014 | % | max 1 | 0.8986 | layout |
| f0_mismatch_held | typical, sigma/mean of 30 samples | 0.008761 | 1 | max 0.02 | 0.01124 | layout |
| supply_current_held | typical temp=-40 | 14.32 | uA | max 40 | 25.68 | layout |
| supply_current_held | typical temp=27 | 20.15 | uA | max 40 | 19.85 | layout |
| supply_current_held | typical temp=125 | 31.05 | uA | max 40 | 8.949 | layout |
| supply_current_held | slow_hot temp=-40 | 16.39 | uA | max 40 | 23.61 | layout |
| supply_current_held | slow_hot temp=27 | 23.49 | uA | max 40 | 16.51 | layout |
| supply_current_held | slow_hot temp=125 | 36.65 | uA | max 40 | 3.351 | layout |
| supply_current_held | fast_cold temp=-40 | 12.04 | uA | max 40 | 27.96 | layout |
| supply_current_held | fast_cold temp=27 | 16.55 | uA | max 40 | 23.45 | layout |
| supply_current_held | fast_cold temp=125 | 25.93 | uA | max 40 | 14.07 | layout |
| supply_current_held | fast_hot_low temp=-40 | 12.07 | uA | max 40 | 27.93 | layout |
| supply_current_held | fast_hot_low temp=27 | 16.8 | uA | max 40 | 23.2 | layout |
| supply_current_held | fast_hot_low temp=125 | 26.53 | uA | max 40 | 13.47 | layout |
| supply_current_held | slow_low_res temp=-40 | 12.34 | uA | max 40 | 27.66 | layout |
| supply_current_held | slow_low_res temp=27 | 17.42 | uA | max 40 | 22.58 | layout |
| supply_current_held | slow_low_res temp=125 | 26.79 | uA | max 40 | 13.21 | layout |
| supply_current_held | fast_high_res temp=-40 | 15.43 | uA | max 40 | 24.57 | layout |
| supply_current_held | fast_high_res temp=27 | 21.6 | uA | max 40 | 18.4 | layout |
| supply_current_held | fast_high_res temp=125 | 33.9 | uA | max 40 | 6.099 | layout |
| area_held | the bounding box of gmc_filter | 2.437e+04 | um2 | max 30000 | 5626 | layout |

### Mismatch samples

<!-- figures: samples -->
| row | where | samples | least | greatest |
|---|---|---|---|---|
| trim_repeat_mismatch | typical | 30 | 0 | 0 |

### Against the thesis

The thesis reports a TC_eff of 44.5 ppm/C for the pole of its first-order GZTC-C filter and 27 ppm/C
for the Q of its second-order one, simulated at the schematic level in a 130 nm process from -45
to 85 C, and 1495 ppm/C for the pole without the current's right TC (thesis section 4.5). Our f0
TC is 63 to 108 ppm/C at the six corners after extraction over -40 to 125 C, 79 to 232 ppm/C at
code 16 without the trim, and 633 to 832 ppm/C with the bias resistor drawn in rppd alone (the
fault run of the same signoff run). Q moves by 23 to 40 ppm/C by the same measure, from its values
at -40, 27 and 125 C in the quality_factor rows.

Neither the wider temperature range nor the extraction explains the gap in f0. On the thesis's
own range the figure is higher, and the schematic's is higher still:

| typical corner, after the trim at 27 C | -45 to 85 C | -40 to 125 C | f0 peak | f0 at -45 C below the peak |
|---|---|---|---|---|
| extracted netlist (code 17) | 105.7 ppm/C | 94.8 ppm/C | 20 C | 1.37 % |
| schematic (code 16) | 114.6 ppm/C | 82.1 ppm/C | 25 C | 1.49 % |

The gap is the bend of f0(T), which is steeper on the cold side. After extraction f0 peaks at
20 C and falls by 1.37 % to -45 C, but by 0.81 % to 85 C and 1.57 % to 125 C. The thesis's range
holds the whole cold fall and divides it by 130 C instead of 165 C, so it gives the larger
figure. The extraction lowers the figure on the thesis's range (114.6 to 105.7 ppm/C) and raises
it on ours (82.1 to 94.8 ppm/C), so it does not account for the gap either.

Each figure is the box (max f0 - min f0) / (f0 at 27 C x span) over f0 in 5 C steps, from the
study deck `thesis_range.sp` beside the study configuration, which runs the ftc bench's trim and
sweep:

    signoff sim benches/gmc_filter/studies/study.toml thesis_range --corner typical
    signoff sim benches/gmc_filter/studies/study.toml thesis_range --corner typical --schematic

Both ran on 2026-12-25 at commit 20c7364. The extracted -40 to 125 C figure equals the ftc
bench's 94.8 ppm/C, whose 15 C steps include the same extremes.
