# ztc: ZTC and GZTC bias points from the kit's models

The tool sweeps `sg13_lv_nmos` and `sg13_lv_pmos` over temperature with the kit's models, extracts
the unified current-control model's parameters from the sweeps, solves the ZTC and GZTC inversion
levels of the thesis "MOSFET Zero-Temperature-Coefficient (ZTC) Effect Modeling and Analysis for
Low Thermal Sensitivity Analog Applications" (sections 2.4 and 2.5), and checks the predicted gate
voltages against the crossings of the simulated curves. For the ZTC gate voltage it also has an
extended form, described below, that holds the PMOS crossing as well.

| command | does | writes |
|---|---|---|
| `ztc characterise` | one ngspice run per device, size and corner, VG from -0.4 to 1.2 V in 2 mV steps at VDS = 0.6 V (magnitudes for the PMOS), -40 to 125 C in 15 C steps and 27 C; drain current, gm and bulk current | `build/kit/DEVICE_CORNER.csv` |
| `ztc extract` | n, VT0, IS, IS per square, alpha_VT0 and alpha_mu by the gm/ID method | `build/kit/parameters.csv`, `build/kit/parameters_by_temp.csv` |
| `ztc solve` | i_fz, i_fgz, i_f0 or TC_I from given parameters, printed and re-derived forms | standard output |
| `ztc crossing` | predicted VGZ (printed, re-derived and extended forms), VGGZ and IDZ of one size and corner against the simulated crossings | standard output |
| `ztc report` | tables and curves of every device, size and corner | `build/report/ztc_sg13g2.md` |
| `ztc size` | W, L and fingers for a current at a level (ztc, gztc or if=X), then a simulation of the drawn device | standard output |
| `ztc pelgrom` | area, width and length terms of sigma(dVT) and sigma(dbeta/beta) of both devices from a fixed-seed Monte Carlo of pairs at ten sizes | `build/kit/pelgrom.csv` |
| `ztc pair`, `ztc mirror` | area, W and L of a differential pair for an offset sigma, or of a mirror for a ratio sigma | standard output |

`make kit` runs characterise, extract, pelgrom and report over both devices, the corners tt, ss, ff,
sf and fs and the sizes 2/4, 10/2, 10/10, 4/0.5 and 20/1 um, so every example of these notes and of
the commands' help runs after it. It took 129 s on one core and 73 s on two (section Kit results).
`tests/test_cli.py` runs each quoted command of these notes on a small build, with the whole-table
steps shrunk to one size or a few samples. `make bench` times the characterise table through the
process pool and as a serial loop.

Every numeric option takes a number in the unit its help names (A, V, V/K, 1/K, um) or a number with
a SPICE scale factor, which means what it means in SPICE: `--current 5u` is 5 uA and `--length 2u`
is 2 um, while `--length 2` is 2 um too. A unit name may follow a scale factor (5uA, 2um), and a
bare unit letter is refused because ngspice reads 1a as atto. Negative values may follow an option
directly (`--alpha-vt0 -0.5e-3`), and levels are taken in any case (ZTC, if=20). Each command that
takes numbers prints an example in its help, and `tests/test_cli.py` runs every one of them.
`--build` and `--kit` may stand before or after the command.

Input that the equations or the kit cannot take stops the command with a message on standard error
and exit status 2 before anything is written: a length under the kit's 0.13 um or a finger width
under its 0.15 um, n under 1, an alpha_VT0 that is not negative (the equations take its magnitude,
so a positive value would pass for its negative), a level i_f0 that is not positive, and a
PDK_ROOT whose kit lacks `libs.tech/ngspice/.spiceinit`. `tests/test_cli.py` has a case of each,
with the values just past each limit.

## Method

- Each run has its own folder under `build/kit/run/`, emptied first, one ngspice thread and at most
  one worker per core. A run fails when its log holds an error line (ngspice exits 0 after errors
  in a control block, so the log is scanned), or when a temperature has fewer points than the sweep.
- Every ngspice run of the tool, the tests, `doc/curves.py` and the loop bench goes through one
  runner (`ztc/ngspice.py`). It fails a run on a time-out, a non-zero exit or a log line that holds
  error, no such, abort, fatal, not found, unknown or undefined in any case, since an unknown
  command prints no "Error". A printed figure (NAME = NUMBER) is exempt, because a figure such as
  ota_error_swing_uv carries one of the words in its name.
- gm is read from the PSP instance, since `deriv` of a current converged only to reltol scatters by
  1 to 2 % in weak inversion.
- Both devices are extracted from the channel current, which is the drain current less the bulk
  current. The deck ties the bulk through its own 0 V source for this. The drain junction leakage
  flows out through the bulk and does not depend on VG, so the difference is the current that gm
  belongs to. The view keeps the drain current and the bulk current in separate columns (id_a,
  ib_a), and a view or sweep without the bulk current is an error. The crossings are still taken
  on the drain current.
- Taken from the drain current, the junction leakage had lifted the PMOS n at high temperature. In
  the views of `make kit` on 2026-12-25 at commit 37565c2, the 10/10 um PMOS at tt leaks 0.64 nA
  at 125 C, 30 % of its channel current at the gm/ID peak. Its n is 1.1916, 1.2113 and 1.2517 at
  -40, 27 and 125 C from the channel current, and 1.1916, 1.2115 and 1.3495 with the drain current
  put back in its place. alpha_mu fitted from -40 to 27 C and from 27 to 125 C is -0.904 and -0.889
  from the channel current, and was -0.903 and -0.287 from the drain current. The NMOS leaks
  0.004 nA at most. Against the report of commit 5eefc31 its alpha_mu moved by 0.003 at most and
  its VGZ errors by 0.1 mV or less.
- The bulk source leaves the sweep as it was. On 2026-12-25, `ztc.characterise.run_sweeps` ran the
  default table with the deck of commit 772b8a3 and with that of d0fe949, and the drain current
  and gm agreed to the last digit at every point.
- The source current would also be free of the junction leakage. A trial deck on 2026-12-25 that
  wrote it as well (not committed) showed that the gate-source tunnelling current reverses it at
  low VG, below about -0.06 V at 27 C and -0.22 V at 125 C for the 10/10 um PMOS at tt, so gm/ID
  has no usable peak on it.
- n = 1/(phi_t max(gm/ID)), with the maximum at least 20 mV inside the sweep. VT0 is where gm/ID
  falls to 2/(3 n phi_t) (i_f = 3), and IS = ID/3 there. alpha_VT0 is the slope of a straight line
  through VT0(T), and alpha_mu the slope of ln(IS/(n phi_t^2)) against ln T, with each temperature's
  own n. A fit whose RMS residual exceeds 3 mV (VT0) or 0.06 (the logarithm) is an error. The
  bounds were set from the drain current, whose residuals over the default table were 1.2 to
  2.0 mV and 0.015 to 0.040. From the channel current they are 1.9 to 2.2 mV and 0.001 to 0.015,
  because VT0(T) and the mobility both curve slightly over -40 to 125 C.
- The sweep deck runs with abstol 1e-16 A and reltol 1e-5, with vntol and gmin at their defaults,
  because the coldest gm/ID peak of the default table carries only 0.17 nA (PMOS 2/4 um, ss,
  -40 C). With the default abstol of 1e-12 A, n came out up to 0.20 % low and IS up to 0.58 % low at
  27 C, and IS up to 1.3 % off at other temperatures. Every extracted parameter stops moving at
  abstol 1e-14 and reltol 1e-4, so the deck keeps a decade or more in hand. The gate is driven by
  1 kS into 1 mohm rather than by a voltage source, because the branch current of a gate source is
  the gate leakage, which never meets a tight abstol and made plain Newton fail on PMOS runs. Only
  plain Newton is used (`optran 1 0 0 0 10u 0`, itl1 = itl2 = 100, the least ngspice accepts), so a
  point that does not converge ends the run with "Too many iterations without convergence". The
  300 s time-out only guards against a hung ngspice.
- On 2026-12-25 at commit e285a60, `ztc.characterise.run_sweeps` ran the default table with two
  workers three times: with the committed deck, with the same deck at abstol 1e-18, reltol 1e-6,
  vntol 1e-9 and gmin 1e-18, and with the deck of commit 9980e59. The committed deck matched the
  reference exactly in n, IS, VT0 and both alphas at every temperature.
  `tests/test_characterise.py::test_n_and_is_against_tight_tolerances` repeats the 2/4 um NMOS at tt.

  | device | W/L (um) | corner | n, deck / reference | IS (nA), deck / reference | deck of 9980e59 |
  |---|---|---|---|---|---|
  | sg13_lv_nmos | 2/4 | tt | 1.218915 / 1.218915 | 99.5789 / 99.5789 | n 1.216578 (-0.19 %), IS 99.0232 (-0.56 %) |
  | sg13_lv_pmos | 2/4 | tt | 1.209728 / 1.209728 | 27.2391 / 27.2391 | n 1.207359 (-0.20 %), IS 27.0851 (-0.57 %) |

- T0 is 300.15 K, with the 2019 SI values of k and q. The levels are found by `scipy.optimize.brentq`
  on i_f in [0.01, 1e5]; no root there is an error that names the device, size and corner.
- The crossing is the highest gate voltage where the -40 C and 125 C curves change order, by linear
  interpolation between sweep points. Far below threshold both currents sit at the solver's noise
  floor and cross at random, and the PMOS gm curves change order again near -0.3 V.

## Sizing

- `ztc size` characterises one finger of the drawn width at the chosen length and corner, since
  the current per square depends on the finger width. W/L = I / (IS_square i_f) (thesis Eq. 3.47),
  and W grows by whole fingers. The drawn device is then simulated over temperature, and the bias
  point it prints comes from that simulation: the -40/125 C crossing of its I-V curves
  (vgz_simulated and idz_simulated), of its gm curves (vggz_simulated), or for a level if=X the
  gate voltage that gives the current at 27 C (vgs_simulated). The prediction follows with the
  difference, predicted less simulated (for IDZ their ratio less one). A difference above 10 mV,
  the tolerance of the kit check, or a length outside the characterised 0.5 to 10 um gives a
  warning on standard error, and the exit status stays 0. The levels ztc and gztc take the
  re-derived forms unless `--form printed` is given.
- `ztc pelgrom` runs 400 mismatch samples of pairs at ten sizes for each device (`mos_tt_mismatch`,
  27 C), W/L = 0.3/2, 0.5/0.5, 0.5/8, 1/1, 1/4, 2/0.5, 2/8, 4/1, 4/4 and 8/0.5 um, each size from
  its own seed (1 to 10). From each sample's current ratio at two gate voltages (0.25 and 1.0 V for
  the NMOS, 0.35 and 1.0 V for the PMOS) it separates dVT and dbeta/beta. It then fits
  sigma^2 = A^2/(WL) + B^2/W^2 + C^2/L^2 to each, by least squares on the variances with every size
  weighted by its relative error and the squares held non-negative. A fit whose RMS relative
  residual exceeds three standard errors of one sample sigma, 3/sqrt(2(N-1)) or 10.6 % at 400
  samples, is an error. Every coefficient is quoted for the difference of the two devices, which is
  sqrt(2) times the per-device figure.
- `ztc pair` sizes from sigma(VOS)^2 = sigma(dVT)^2 + sigma(dbeta/beta)^2 / (gm/ID)^2 and
  `ztc mirror` from sigma(dI/I)^2 = (gm/ID)^2 sigma(dVT)^2 + sigma(dbeta/beta)^2, with both sigmas
  from the fit at the pair's W and L, and gm/ID at the level from the extracted n. Every term
  scales as 1/(WL) when W and L grow by one factor, so at a given level the area follows in closed
  form. With a level and a length, W follows from the current, and the command checks the sigma of
  that size and names the length that would meet it.
- Both commands size for the asked sigma divided by one plus the model's margin, 2.1 % for the
  offset and 3.9 % for the current ratio (section Margin of the mismatch model). They print the
  model's sigma of the drawn size (sigma_vos_model, sigma_ratio_model), the margin, and the model's
  sigma raised by the margin (sigma_vos_expected, sigma_ratio_expected), which stays at or under
  the asked sigma.
- `ztc size`, `ztc pair` and `ztc mirror` print a warning on standard error when the level is a
  listed miss for the device, as in the table below. The list was drawn from the sizes 2/4, 10/2
  and 10/10 um, and the tests of those sizes and of the sized device take their listed misses
  from it. The short sizes 4/0.5 and 20/1 um are listed case by case in `tests/test_points.py`,
  each with its figure (section Kit results).

| device | level | form | reason |
|---|---|---|---|
| sg13_lv_pmos | ztc and gztc | printed and re-derived | the I-V curves do not cross in one point (design review R8) |
| sg13_lv_nmos | gztc | printed | the slip of Eq. 2.68 puts VGGZ about 30 mV above the gm crossing (design review R6) |

The extended ZTC form misses only at the 4/0.5 um PMOS (section Kit results), and the sizing
commands do not use it yet (section Sizing with the extended form).

### Mismatch model

The kit's mismatch library draws four figures for every device. The threshold shift (delvto) and the
mobility factor (factuo) have sigmas of 3.9 mV um and 0.5 % um for the NMOS, and 2.2 mV um and
0.33 % um for the PMOS, over sqrt(WL). W and L themselves are drawn with fixed sigmas of 4 nm and
2 nm. A W draw moves the current factor by dW/W and an L draw by dL/L, so their shares fall as 1/W
and 1/L, not as 1/sqrt(WL). Below about 1 um of width the W draw outweighs factuo in a pair. W and L
draws move VT only through the model's narrow-width and short-channel terms.

`ztc characterise --jobs 3`, `ztc extract` and `ztc pelgrom --jobs 3` on 2026-12-25 at commit
ce50354 gave the fit below. The rows "kit draws" are the kit's draws worked out for a pair, with no width or
length term for VT. The terms of VT are in mV um and those of beta in % um.

| device | A_VT | B_VT | C_VT | A_beta | B_beta | C_beta | RMS residual of dVT and dbeta |
|---|---|---|---|---|---|---|---|
| sg13_lv_nmos | 5.45 | 0.50 | 0 | 0.635 | 0.605 | 0.251 | 3.9 and 3.0 % |
| sg13_lv_pmos | 3.09 | 0.27 | 0 | 0.420 | 0.519 | 0.272 | 3.9 and 1.9 % |
| sg13_lv_nmos kit draws | 5.52 | 0 | 0 | 0.707 | 0.566 | 0.283 | |
| sg13_lv_pmos kit draws | 3.11 | 0 | 0 | 0.467 | 0.566 | 0.283 | |

The fit moves part of the area term of beta into its width term (A_beta 10 % under the hand
figure for both devices, B_beta 7 % over it for the NMOS and 8 % under for the PMOS), which the
checks below see only as a sum. The fitted B_VT, 9 % of A_VT, adds 3.9 % to sigma(dVT) of a
0.91/8.74 um pair, on the safe side. The Pelgrom tests hold every term within 20 % of the hand
figures, and B_VT and C_VT below 20 % of A_VT.

### Why the square fit's A_beta stood high

Before commit ce50354, `ztc pelgrom` fitted sigma = A / sqrt(WL) to square pairs of 1, 2 and 4 um
side, 200 samples each from seeds 1 to 3. It gave A_VT 5.49 and 3.11 mV um and A_beta 0.957 and
0.764 % um for the NMOS and the PMOS, on 2026-12-24 and again on 2026-12-25 at commit 9980e59
(`ztc pelgrom --jobs 3` on the parameters of the run above). A_beta stood 35 and 64 % above the 0.707 and
0.467 % um of the kit's factuo draws because on a square of side s the fixed W and L draws move
beta by 4 nm/s and 2 nm/s. These scale like the area term and fold into it. Worked out from those draws,
sqrt(2 (0.5^2 + 0.4^2 + 0.2^2)) = 0.949 % um for the NMOS and sqrt(2 (0.33^2 + 0.4^2 + 0.2^2)) =
0.786 % um for the PMOS, within 1 and 3 % of the extracted figures.

The gate voltages that separate dVT and dbeta add no visible share. With the kit's dw_mm and dl_mm
set to zero by two `.param` lines added to the tool's pair deck, 400 pairs of 2/2 um from seed 301
gave A_beta 0.688 % um for the NMOS and 0.454 % um for the PMOS, both 2.7 % under the factuo
figures and inside the 3.5 % standard error of 400 samples. With the draws left in, the same seed
gave 0.916 and 0.736 % um. These runs were made through `ztc.montecarlo` on 2026-12-25 at commit
ce50354. The Pelgrom test `test_width_and_length_draws_lift_a_beta` repeats the NMOS pair of runs
and holds both figures within 10 % of the hand calculation.

For a narrow pair the area-only model falls short, since the W draw grows as 1/W while it was
counted as 1/sqrt(WL). In that same run at commit 9980e59,
`ztc pair --device sg13_lv_nmos --sigma-vos 2e-3 --current 1e-6 --level ztc` printed W/L 0.91/8.74 um
and 1.992 mV, 7.9 % under the Monte Carlo below. At commit ce50354 the same command prints
1.00/9.60 um and 1.991 mV.

### Checks of the mismatch model

Two narrow pairs, sized by `ztc pair` from the fit above, were simulated as pairs at their own
current, 2000 samples each from seed 201, which no fit uses. For each sample the nominal device's
sweep gives the gate voltage of the current, both devices are swept over 50 mV either side of it
at VDS = 0.6 V and 27 C, and each device's own gate voltage at the current is found by
interpolating ln(ID). The offset is the difference of the two gate voltages, and the mirror error
is ln(I2/I1) at the first device's gate voltage. The runs were made through `ztc.montecarlo` on
2026-12-25 at commit ce50354, as the narrow-pair tests in `tests/test_pelgrom.py` make them, and
those tests hold each figure within 5 %.

| pair | command | sigma(VOS) predicted, Monte Carlo | sigma(dI/I) predicted, Monte Carlo |
|---|---|---|---|
| NMOS 0.91/8.74 um at 1 uA, i_f 46.8 | `ztc pair --device sg13_lv_nmos --sigma-vos 2.5e-3 --current 1e-6 --level ztc --length 8.74` | 2.187 and 2.163 mV (+1.1 %) | 1.767 and 1.727 % (+2.3 %) |
| PMOS 0.75/3.71 um at 0.2 uA, i_f 20 | `ztc pair --device sg13_lv_pmos --sigma-vos 2e-3 --current 0.2e-6 --level if=20` | 1.993 and 1.997 mV (-0.2 %) | 2.286 and 2.414 % (-5.3 %) |

The PMOS mirror figure is a listed miss of the tests. The tool takes gm/ID from the 10/10 um
parameters and gets 11.47 1/V, while the simulated 0.75/3.71 um device has 12.09 1/V, and the
mirror form carries that almost whole. With the simulated gm/ID in place of the tool's, the same
coefficients give 2.396 % for the PMOS mirror (-0.8 %), and both NMOS figures come out 1.3 % high.

The fit was also checked at 3/3 um, a square outside it, with 400 pairs of each device from seed
101 (the test holds it within 20 %). The prediction of sigma(dVT) lay 5.3 % under the Monte Carlo
for both devices (1.824 against 1.925 mV, 1.033 against 1.090 mV), and that of sigma(dbeta/beta)
2.4 % under for the NMOS (0.304 against 0.311 %) and 4.2 % under for the PMOS (0.240 against
0.251 %). The kit's own delvto gives 1.84 mV for the NMOS here, so this seed draws a high sample.

### Margin of the mismatch model

The model leaves a Monte Carlo pair a few percent above its sigma at some sizes, so `ztc pair` and
`ztc mirror` size with a margin. `doc/margin.py` sizes nine check pairs by the model alone, without
the margin, and simulates each at its own current as the checks above do, with two runs of 4000
samples from their own seeds (5001 to 5009 and 5101 to 5109), pooled. The pairs span both devices,
weak to strong inversion, narrow and short devices, and the sizes that the cells took from the tool.
For the offset and for the current ratio it prints the model's sigma, the sigma that the kit's own
draws give for the pair (delvto, factuo, W and L, with the tool's gm/ID), and the Monte Carlo sigma.
The worst excess of the Monte Carlo over the model, rounded up, is the margin in `ztc/matching.py`.
The run below is `.venv/bin/python doc/margin.py build --jobs 2` with the script of commit 99a8635,
after the `make kit` of commit 0f4a756, on 2 cores on 2026-12-25 (17 min).

| command | device | W/L (um) | current (uA) | level | seeds | gm/ID tool, nominal (1/V) | sigma(VOS) model, kit draws, Monte Carlo (mV) | error | sigma(dI/I) model, kit draws, Monte Carlo (%) | error |
|---|---|---|---|---|---|---|---|---|---|
| pair | sg13_lv_nmos | 2.04/3.92 | 5 | ztc | 5001, 5101 | 8.07, 7.97 | 1.997, 2.006, 2.026 | +1.4 % | 1.612, 1.620, 1.616 | +0.2 % |
| pair | sg13_lv_nmos | 3.68/2.06 | 5 | gztc | 5002, 5102 | 13.24, 12.97 | 1.997, 2.019, 2.027 | +1.5 % | 2.644, 2.672, 2.628 | -0.6 % |
| pair | sg13_lv_nmos | 0.91/8.74 | 1 | ztc | 5003, 5103 | 8.07, 7.98 | 2.187, 2.125, 2.129 | -2.7 % | 1.766, 1.716, 1.701 | -3.7 % |
| pair | sg13_lv_nmos | 4.06/0.84 | 20 | if=20 | 5004, 5104 | 11.41, 10.98 | 2.982, 3.022, 3.033 | +1.7 % | 3.402, 3.448, 3.327 | -2.2 % |
| pair | sg13_lv_nmos | 4.02/4 | 0.5 | if=2.5 | 5005, 5105 | 22.10, 22.23 | 1.368, 1.380, 1.397 | +2.1 % | 3.024, 3.049, 3.104 | +2.7 % |
| pair | sg13_lv_pmos | 0.75/3.72 | 0.2 | if=20 | 5006, 5106 | 11.46, 12.07 | 1.991, 1.992, 1.963 | -1.4 % | 2.281, 2.282, 2.369 | +3.9 % |
| pair | sg13_lv_pmos | 1.64/1.73 | 5 | ztc | 5007, 5107 | 5.63, 5.53 | 1.994, 2.028, 2.029 | +1.8 % | 1.123, 1.142, 1.122 | -0.1 % |
| mirror | sg13_lv_pmos | 50.12/10 | 5 | if=20 | 5008, 5108 | 11.44, 10.45 | 0.141, 0.143, 0.144 | +1.7 % | 0.162, 0.163, 0.149 | -7.5 % |
| mirror | sg13_lv_pmos | 4.78/1 | 5 | if=20 | 5009, 5109 | 11.25, 11.15 | 1.447, 1.461, 1.465 | +1.3 % | 1.627, 1.643, 1.634 | +0.4 % |

pair_error = 0.0208 and mirror_error = 0.0386, so the pair margin is 2.1 % and the mirror margin
3.9 %.

- The kit's draws lie within -2.8 to +1.7 % of the model for the offset and for the ratio, so the
  fit holds the mismatch library, and the Monte Carlo offsets lie within -1.5 to +1.2 % of the
  kit's draws. The model's error for the offset therefore comes mostly from the fit, which traded
  part of the area term for a width term (section Mismatch model) and lies 2.8 % above the kit's
  draws for the narrowest pair and up to 1.7 % under them for the others.
- The worst ratio is the narrow PMOS, whose gm/ID the tool takes from the 10/10 um parameters
  (11.46 1/V against 12.07 1/V of the nominal device). The 50/10 um mirror lies 7.5 % under the
  model for the same reason, the other way.
- With the first 4000 samples alone (seeds 5001 to 5009, the same command at commit 0f4a756,
  whose script ran one seed a check) the worst excesses were 3.70 % and 3.25 %, so the margins
  carry a percent or two of sampling error.

`tests/test_pelgrom.py::test_sized_pair_meets_its_target` sizes three pairs with the margin and
simulates each with 2000 samples from a fixed seed that no sizing and no margin was set from (401 to
403). Each Monte Carlo sigma may lie above the asked sigma by at most two standard errors (3.2 %).
The sizes below are what the commands print on the build of the `make kit` above at commit 99a8635,
and the results those of `tests/test_pelgrom.py` at that commit on 2 cores.

| check | command | W/L (um) | seed | test |
|---|---|---|---|---|
| NMOS pair at ZTC | `ztc pair --device sg13_lv_nmos --sigma-vos 2e-3 --current 5u --level ztc` | 2.08/4.01 | 401 | holds |
| NMOS pair at GZTC | `ztc pair --device sg13_lv_nmos --sigma-vos 2e-3 --current 5u --level gztc` | 3.76/2.11 | 402 | holds |
| narrow PMOS mirror | `ztc mirror --device sg13_lv_pmos --sigma-ratio 0.024 --current 0.2u --level if=20` | 0.74/3.68 | 403 | listed miss: 2.500 % against the asked 2.4 % (+4.2 %) |

The margin of the PMOS mirror covers the excess that `doc/margin.py` found for a like pair, but not
this seed, and the cause is the gm/ID above. Before the margin the ZTC pair was drawn at
2.04/3.92 um and the GZTC pair at 3.68/2.06 um, where the check pairs above lie 1.4 and 1.5 % over
the model.

### Sized devices

On 2026-12-25 at commit 5eefc31, after `make kit`,
`ztc size --device sg13_lv_nmos --current 5e-6 --length 4 --finger-width 2.1 --level ztc --corner tt`
gave w_total = 2.1 um in one finger, a predicted VGZ of 0.4478 V and IDZ of 5.07 uA, and a
simulated VGZ of 0.4457 V and IDZ of 4.99 uA. The same command with `--finger-width 1` drew two
1 um fingers, and its prediction lay 3.0 mV and 2.2 % above the simulated device (VGZ 0.4595
against 0.4565 V, IDZ 5.07 against 4.96 uA). With `--device sg13_lv_pmos` it drew three fingers,
printed the listed-miss warning and missed by 45 mV and 30 % (VGZ 0.7059 against 0.6609 V, IDZ 4.82
against 3.72 uA), as its crossing does (design review R8). From the channel current, at commit
772b8a3, the PMOS command drew four fingers and missed by 20 mV and 13 % (VGZ 0.6812 against
0.6609 V, IDZ 5.59 against 4.95 uA), and the two NMOS commands gave the same figures as above.

A short device shows why the printed bias point is the simulated one. On 2026-12-25 at commit
0f4a756, `ztc size --device sg13_lv_nmos --current 50u --length 0.5 --finger-width 2 --level ztc
--form printed --corner tt` drew one 2/0.5 um finger and printed vgz_simulated 0.5584 V and
idz_simulated 47.82 uA, then the predicted 0.5356 V (vgz_difference -22.8 mV) and 41.23 uA
(idz_difference -13.8 %), and it warned that the difference passed 10 mV. The same command with the
re-derived form predicted 0.5502 V (-8.3 mV) and 45.70 uA (-4.4 %) and gave no warning.
`tests/test_size.py` runs the printed command and checks the crossing against a second sweep of
the drawn device.

## The slip in the printed Eq. 2.68

The printed Eq. 2.68 gives the derivative of f(i_f) = sqrt(1+i_f) - 2 + ln(sqrt(1+i_f) - 1) as
1/(2(sqrt(1+i_f)+1)). The derivative is 1/(2(sqrt(1+i_f)-1)), as Eq. 2.83 has it. The slip carries
into the printed Eq. 2.70, 2.74, 2.89 and 2.94. The tool solves the printed equations and, beside
them, the re-derived forms:

- ZTC: |alpha_VT0| q/(n k) = f(i_f) - ((alpha_mu+2)/2)(sqrt(1+i_f)+1)
- GZTC: |alpha_VT0| q/(n k) = f(i_f) - (alpha_mu+1) sqrt(1+i_f)
- Eq. 2.89: |alpha_VT0| q/(n k) = (TC_I T0/2 - (alpha_mu+2)/2)(sqrt(1+i_f0)+1) + f(i_f0)

For the thesis example (alpha_mu -2.5, alpha_VT0 -0.5 mV/C, n 1.3 from the scripts of Appendix C)
the tool gives:

| equation | printed form | re-derived form | thesis's quoted figure |
|---|---|---|---|
| ZTC, Eq. 2.74 | 18.30 | 15.59 | 15.6, which the re-derived form reproduces |
| GZTC, Eq. 2.94 | 9.15 | 4.95 | 9.1, which the printed form reproduces |

The unit tests hold both re-derived levels against the model itself. With IS proportional to
T^(alpha_mu+2) and VT0 linear in T at a fixed gate voltage, the current at the re-derived i_fz and
the gate transconductance at the re-derived i_fgz have no first-order drift at T0, while the current
at the printed i_fz does.

## Extended ZTC form

The PMOS curves of the kit do not meet in one point, so the -40/125 C crossing depends on how VT0,
n and the current bend between the two temperatures (table below). The extended form therefore
models the two crossing temperatures each on its own:

- At -40 C and at 125 C, the gm/ID method gives that temperature's own n, VT0 and IS from the
  channel current.
- Each temperature also gets the mobility reduction of thesis Eq. 2.41 (section 2.3),
  mu = mu0 / (1 + theta (VG - VT0)). theta is matched to the simulated channel current at i_f = 50
  of the same temperature. The reduction acts only above VT0, and since VG = VT0 at i_f = 3 it
  leaves IS and VT0 as the gm/ID method found them.
- The current of each temperature is ID = IS i_f / (1 + theta (VG - VT0)) with i_f from Eq. 2.20
  (VS = 0). VGZ is the highest gate voltage where the two model currents are equal.

`ztc crossing` prints the result as vgz_extended_predicted and its error against the simulated
-40/125 C crossing as vgz_extended_error, and the report has a table of both. The printed and
re-derived forms of Eq. 2.74 are printed beside it as before. `tests/test_points.py` holds the
extended form within 10 mV at every corner and default size of both devices, with its own set of
listed misses. That set holds the 4/0.5 um PMOS at every corner (11.3 to 16.2 mV above the
crossing, section Kit results), and every other case holds. It also holds the worst NMOS error of
the extended form to no more than the worst of either thesis form.

Note that the extended form uses two points of each simulated curve (its gm/ID peak and its current
at i_f = 50). It describes the two measured curves, and it is not a prediction from the parameters
at T0 and two temperature coefficients, as the thesis forms are.

### Forms tried

Every form was set against the -40/125 C crossing of the default table (15 cases per device). The
fitted forms take their fits over all 13 swept temperatures and are then solved for the crossing of
their own -40 C and 125 C model curves, without mobility reduction. The forms are:

- printed and re-derived: Eq. 2.74 and its re-derived form, from the drain current (as up to
  commit d0fe949) and from the channel current.
- linear VT0, n at 27 C: the thesis model itself (linear VT0(T), power-law mobility, one n),
  solved for the crossing instead of for a zero derivative at T0.
- quadratic VT0 and linear n: the same with a quadratic VT0(T), a linear n(T), or both.
- own n, VT0, IS: the gm/ID parameters of the two crossing temperatures themselves, without
  reduction, with the theta of 27 C at both temperatures, and with each temperature's own theta
  (the extended form).

| form | NMOS error (mV) | NMOS held | PMOS error (mV) | PMOS held |
|---|---|---|---|---|
| printed, drain current | -2.8 to +3.3 | 15 of 15 | -50.7 to -21.1 | 0 of 15 |
| re-derived, drain current | -1.4 to +5.4 | 15 of 15 | +26.4 to +89.6 | 0 of 15 |
| printed | -2.8 to +3.3 | 15 of 15 | -55.3 to -35.3 | 0 of 15 |
| re-derived | -1.4 to +5.4 | 15 of 15 | +11.0 to +29.2 | 0 of 15 |
| linear VT0, n at 27 C | -3.3 to +3.6 | 15 of 15 | +12.2 to +31.0 | 0 of 15 |
| quadratic VT0, n at 27 C | -7.0 to -0.2 | 15 of 15 | +7.7 to +26.4 | 5 of 15 |
| linear VT0, linear n | -4.4 to +0.9 | 15 of 15 | -12.3 to +4.9 | 13 of 15 |
| quadratic VT0, linear n | -8.1 to -2.8 | 15 of 15 | -16.8 to +0.3 | 10 of 15 |
| own n, VT0, IS | -6.4 to -1.0 | 15 of 15 | -17.2 to -0.0 | 10 of 15 |
| own n, VT0, IS, theta of 27 C | -6.4 to -0.8 | 15 of 15 | -25.4 to -3.0 | 6 of 15 |
| own n, VT0, IS, theta (extended) | -0.1 to +0.2 | 15 of 15 | -3.7 to +1.4 | 15 of 15 |

The table below shows how the curves bend. The pair crossings are given against the -40/125 C one,
the levels are those of the unified current-control model at the -40/125 C crossing, and alpha_VT0
is fitted over each half of the range.

| device | -40/27 less -40/125 (mV) | 27/125 less -40/125 (mV) | i_f at the crossing, -40 C | i_f at the crossing, 125 C | alpha_VT0 -40 to 27 C (mV/K) | alpha_VT0 27 to 125 C (mV/K) |
|---|---|---|---|---|---|---|
| sg13_lv_nmos | +0.4 to +2.4 | -2.3 to -0.4 | 47 to 53 | 44 to 49 | -0.612 to -0.583 | -0.745 to -0.715 |
| sg13_lv_pmos | -60.5 to -53.7 | +49.4 to +54.3 | 113 to 137 | 62 to 70 | -0.367 to -0.352 | -0.517 to -0.502 |

- The channel current brings the re-derived PMOS error down from +26 to +90 mV to +11 to +29 mV,
  but not within the tolerance.
- A quadratic VT0(T) alone recovers 5 PMOS cases, and a linear n(T) (the PMOS n rises from about
  1.19 at -40 C to 1.25 at 125 C) 13. The last misses are the 10/2 um PMOS at ff and sf.
- The parameters of the two temperatures themselves leave the 10/2 um PMOS 12 to 17 mV low. The
  unified current-control model without reduction overstates the PMOS current at high levels, and
  the PMOS crossing lies at a higher level at -40 C than at 125 C.
- theta differs between the two temperatures (for the 10/2 um PMOS at ff, 0.33 /V at -40 C and
  0.18 /V at 125 C), so one theta of 27 C makes the PMOS worse. Each temperature's own theta holds
  every case of both devices.

The matching level i_f = 50 was chosen in this study. The table below shows the extended form with
theta matched at other levels. Every level from 30 to 100 holds every case, and the NMOS curves
cross near i_f = 50.

| level i_f | NMOS error (mV) | PMOS error (mV) | PMOS held |
|---|---|---|---|
| 30 | +0.6 to +1.0 | -1.9 to +3.3 | 15 of 15 |
| 50 | -0.1 to +0.2 | -3.7 to +1.4 | 15 of 15 |
| 100 | -1.8 to -1.2 | -6.8 to -3.2 | 15 of 15 |
| 150 | -2.9 to -1.8 | -10.4 to -5.3 | 14 of 15 |
| 250 | -4.9 to -3.0 | -19.3 to -9.3 | 1 of 15 |

The form also holds the crossings of the other temperature pairs, which played no part in choosing
it. theta of the NMOS stays within 0.12 /V of zero:

| pair (C) | NMOS error (mV) | PMOS error (mV) |
|---|---|---|
| -40/125 | -0.1 to +0.2 | -3.7 to +1.4 |
| -40/27 | -0.0 to +0.5 | -2.4 to +0.4 |
| 27/125 | -0.1 to -0.0 | -3.5 to +1.8 |

| device | theta at -40 C (1/V) | theta at 27 C (1/V) | theta at 125 C (1/V) |
|---|---|---|---|
| sg13_lv_nmos | -0.012 to 0.117 | -0.033 to 0.031 | -0.044 to -0.006 |
| sg13_lv_pmos | 0.110 to 0.333 | 0.079 to 0.217 | 0.092 to 0.177 |

These tables were printed by `.venv/bin/python doc/forms.py build` after `make kit` on 2026-12-25
at commit 37565c2. `tests/test_forms.py` runs the script on a stand-in of the thesis model, where
every model form must meet the stand-in crossing within 0.5 mV, and `tests/test_extended.py` holds
the extended form to stand-in curves with a planted theta and to a hand inversion of Eq. 2.20.

### Sizing with the extended form

`ztc size` still sizes from the level of the printed or re-derived Eq. 2.74. The extended form
yields a gate voltage for the characterised finger rather than a level, but `ztc size` already
sweeps that finger over every temperature, so the form could serve it. VGZ would come from the
finger's own -40 C and 125 C sweeps, the current per finger at VGZ from either model curve there,
and the finger count from the target current over that. A drawn device of several fingers carries
the current of its finger at every gate voltage, so VGZ does not move with the count.
For a 1/4 um PMOS finger at tt, `ztc crossing --device sg13_lv_pmos --w 1 --l 4 --corner tt` gave
an extended VGZ of 0.6599 V, and `ztc crossing --device sg13_lv_pmos --w 4 --l 4 --fingers 4
--corner tt` gave the drawn device's crossing at 0.6609 V with 4.954 uA (2026-12-25, commit
772b8a3). The finger carries 1.239 uA there, so 5 uA takes four fingers, as the re-derived form
also drew.

It would take a form choice `extended` for the ztc level in `ztc size`, the plan step taking VGZ
and the finger current from the model in place of Eq. 3.47, and a listed-miss set for the extended
form in `tests/test_size.py`. The GZTC level has no extended form yet, and `ztc pair` and
`ztc mirror` would still need a level i_f, which follows from VGZ through Eq. 2.20 at 27 C.

## Current TC at the GZTC point (Eq. 2.89)

A transconductor biased by a tail current holds its GZTC point only when that current follows the
device's own current at VGGZ, so the bias generator must give TC_IGZ, the current's temperature
coefficient at i_fgz from Eq. 2.89. Given a level with `--if0`, `ztc solve` prints `tc_i` (printed
Eq. 2.89) and `tc_i_rederived`, and given a coefficient with `--tc-i` it prints `if0` and
`if0_rederived`. `ztc crossing` and the report
print `tc_igz` (printed Eq. 2.89 at the printed i_fgz), `tc_igz_rederived` (the re-derived form at
the re-derived i_fgz) and `tc_igz_simulated`, d ln ID/dT at the simulated -40/125 C gm crossing and
27 C, from the parabola through the 20, 27 and 35 C sweeps.

- For the 10/2 um NMOS at tt (design review G1) `ztc solve --alpha-mu -1.958 --alpha-vt0 -0.688m
  --n 1.2135 --if0 13.81` gives 8768 ppm/K printed and 5210 ppm/K re-derived, and the report of the
  run below gives 5026 ppm/K simulated. The printed Eq. 2.89 overstates the slope by 75 % where it
  is applied at the re-derived level, which is the level that meets the gm crossing. At the printed
  level of its own (i_fgz 19.6) the printed pair of equations gives 5371 ppm/K, 7 % high, because
  Eq. 2.89 and Eq. 2.94 carry the same slip, but that level puts VGGZ about 30 mV above the gm
  crossing. The tool therefore sizes and biases with the re-derived forms.
- `tests/test_points.py` holds both forms against the simulated slope within 10 % at every corner
  and default size. The NMOS holds in both forms (1.04 to 1.07 printed, 1.005 to 1.04 re-derived), and
  the PMOS, extracted from its channel current, in 13 of 15 cases (0.89 to 0.95). The 10/10 um PMOS at ff and sf is a listed miss
  at 0.89 in both forms. The simulated slope is compared once with a second simulation (the 10/2 um
  NMOS held at its gm crossing and swept from 26 to 28 C), within 1 %, and the hand calculation of
  Eq. 2.89 in both forms agrees with `ztc solve` within 0.1 % (`tests/test_solve.py`).

## Kit results

The tables below are copied from the report that `ztc report` wrote after `make kit` on 2026-12-25 at
commit 0f4a756 (ngspice 45, the kit's models under /opt/pdk, run on 2 cores). Every row of the sizes
2/4, 10/2 and 10/10 um is the same as in the report of commit 37565c2, from which these tables were
copied before, and the sizes 4/0.5 and 20/1 um are new. The parameters come from the channel
current. The errors are the predicted gate voltage minus the crossing of the -40 C and 125 C curves,
and the spread is the range of the -40/125, -40/27 and 27/125 C crossings.

- NMOS at 2/4, 10/2, 10/10 and 20/1 um: all three ZTC forms fall within the 10 mV tolerance at every
  corner (printed -7.2 to +3.3 mV, re-derived -4.6 to +5.4 mV, extended -0.1 to +0.5 mV). For GZTC
  the printed Eq. 2.94 lies 26.7 to 31.9 mV above the gm crossing, and the re-derived form within
  3.9 mV. The kit check therefore favours the re-derived GZTC form. For ZTC the two thesis forms do
  equally well on these sizes, and the extended form better.
- NMOS at 4/0.5 um: the crossings spread over 20.8 to 22.0 mV. The printed Eq. 2.74 lies 19.9 to
  22.1 mV under the crossing and its IDZ at 0.868 to 0.882 times the simulated current, listed
  misses at every corner. The re-derived form lies 7.1 to 9.6 mV under the crossing, inside the
  tolerance with little room, and its IDZ at 0.950 to 0.967 times the current, of which ss (0.950,
  -5.02 %) is a listed miss. The extended form holds within +2.1 to +2.4 mV. The printed GZTC form
  lies 18.3 to 19.7 mV above the gm crossing and the re-derived form 3.7 to 4.7 mV under it.
- PMOS at 2/4, 10/2 and 10/10 um: the curves do not meet in one point (spread 103 to 115 mV), and
  both thesis forms miss at every corner and size: VGZ by -55.3 to -35.3 mV printed and +11.0 to
  +29.2 mV re-derived, and IDZ at 0.73 to 0.77 (printed) and 1.08 to 1.19 (re-derived) times the
  simulated current. The GZTC forms lie 12.2 to 17.8 mV (printed) and 14.8 to 25.3 mV (re-derived)
  above the gm crossing. These are listed misses in the tests, with their figures. The extended
  form holds VGZ within -3.7 to +1.4 mV at every corner and size.
- PMOS at the short sizes: the crossings spread over 114 to 127 mV. At 20/1 um the printed Eq. 2.74
  misses by -69.0 to -54.8 mV, while the re-derived form holds (-4.0 to -0.2 mV, IDZ at 1.017 to
  1.023 times the current). The GZTC forms lie +6.7 to +11.2 mV (printed, ss a listed miss) and
  +10.1 to +10.5 mV (re-derived, every corner a listed miss) from the gm crossing. At 4/0.5 um both
  thesis ZTC forms miss (-89.9 to -72.7 mV printed, -26.3 to -19.3 mV re-derived, IDZ at 0.62 to
  0.65 and 0.92 to 0.93 times the current), and so does the extended form (+11.3 to +16.2 mV),
  its only misses. Both GZTC forms hold there (-4.0 to +3.1 mV).
- TC_IGZ holds within 10 % at both short sizes, 1.043 to 1.092 times the simulated slope for the
  NMOS and 0.982 to 1.065 for the PMOS.
- The listed misses of the short sizes stand case by case in `tests/test_points.py` with the
  figures above. The tool's list of missing levels (section Sizing) still comes from the three
  longer sizes.
- Against the drain-current report of commit 5eefc31 the PMOS VGZ errors moved from -50.7 to
  -21.1 mV (printed) and +26.4 to +89.6 mV (re-derived), its IDZ ratios from 0.75 to 0.86 and 1.17
  to 1.62, and its GZTC errors from +14.3 to +24.6 mV and +22.0 to +54.7 mV.

### Run time

The pool ran the characterise table of that time (30 runs of the sizes 2/4, 10/2 and 10/10 um) in
2.2 s against 16.3 s as a serial loop on 8 cores, a ratio of 7.4 (`make bench` on 2026-12-24). The
ratio describes the characterise table only, not `make kit`, whose report step ran serially then.
`ztc report` now draws its plots through the same pool as the runs (`ztc/pool.py`), as `ztc pelgrom`
runs its Monte Carlo.

| run | commit | 1 core | 2 cores |
|---|---|---|---|
| `make kit`: characterise, extract, pelgrom and report, five sizes | 0f4a756 | 129 s | 73 s |
| `make kit`: characterise, extract and report, three sizes | acc6f76 | 29.8 s | 27.4 s |

Each run started from an empty `build/kit` and `build/report` under `taskset -c 4` or
`taskset -c 4,5` on 2026-12-25. The steps of commit acc6f76 on two cores took 7.8 s
(characterise), 1.6 s (extract) and 11.5 s (report, serial), and on one core 11.9, 1.5 and 13.4 s.

### Extracted parameters

| device | W/L (um) | corner | n | VT0 (V) | IS (nA) | IS per square (nA) | alpha_VT0 (mV/K) | alpha_mu |
|---|---|---|---|---|---|---|---|---|
| sg13_lv_nmos | 2/4 | tt | 1.2189 | 0.2329 | 99.58 | 199.16 | -0.672 | -1.890 |
| sg13_lv_nmos | 4/0.5 | tt | 1.2453 | 0.2860 | 1494.95 | 186.87 | -0.671 | -1.662 |
| sg13_lv_nmos | 10/2 | tt | 1.2135 | 0.2192 | 1015.18 | 203.04 | -0.688 | -1.958 |
| sg13_lv_nmos | 10/10 | tt | 1.2104 | 0.1908 | 205.29 | 205.29 | -0.674 | -1.941 |
| sg13_lv_nmos | 20/1 | tt | 1.2153 | 0.2215 | 4064.85 | 203.24 | -0.695 | -1.920 |
| sg13_lv_nmos | 2/4 | ss | 1.2157 | 0.2694 | 94.63 | 189.25 | -0.678 | -1.888 |
| sg13_lv_nmos | 4/0.5 | ss | 1.2188 | 0.3323 | 1378.89 | 172.36 | -0.672 | -1.662 |
| sg13_lv_nmos | 10/2 | ss | 1.2065 | 0.2561 | 959.79 | 191.96 | -0.693 | -1.956 |
| sg13_lv_nmos | 10/10 | ss | 1.2096 | 0.2186 | 196.30 | 196.30 | -0.681 | -1.939 |
| sg13_lv_nmos | 20/1 | ss | 1.2016 | 0.2616 | 3809.25 | 190.46 | -0.699 | -1.918 |
| sg13_lv_nmos | 2/4 | ff | 1.2197 | 0.1981 | 104.73 | 209.46 | -0.664 | -1.890 |
| sg13_lv_nmos | 4/0.5 | ff | 1.2536 | 0.2419 | 1590.48 | 198.81 | -0.664 | -1.664 |
| sg13_lv_nmos | 10/2 | ff | 1.2155 | 0.1844 | 1069.12 | 213.82 | -0.681 | -1.960 |
| sg13_lv_nmos | 10/10 | ff | 1.2108 | 0.1643 | 215.43 | 215.43 | -0.665 | -1.935 |
| sg13_lv_nmos | 20/1 | ff | 1.2196 | 0.1838 | 4295.08 | 214.75 | -0.689 | -1.923 |
| sg13_lv_nmos | 2/4 | sf | 1.2173 | 0.2511 | 97.05 | 194.10 | -0.675 | -1.889 |
| sg13_lv_nmos | 4/0.5 | sf | 1.2320 | 0.3091 | 1435.65 | 179.46 | -0.671 | -1.662 |
| sg13_lv_nmos | 10/2 | sf | 1.2100 | 0.2376 | 986.92 | 197.38 | -0.691 | -1.957 |
| sg13_lv_nmos | 10/10 | sf | 1.2100 | 0.2046 | 200.67 | 200.67 | -0.678 | -1.940 |
| sg13_lv_nmos | 20/1 | sf | 1.2084 | 0.2415 | 3934.28 | 196.71 | -0.697 | -1.919 |
| sg13_lv_nmos | 2/4 | fs | 1.2192 | 0.2155 | 102.08 | 204.15 | -0.668 | -1.891 |
| sg13_lv_nmos | 4/0.5 | fs | 1.2494 | 0.2639 | 1541.55 | 192.69 | -0.667 | -1.663 |
| sg13_lv_nmos | 10/2 | fs | 1.2144 | 0.2018 | 1041.35 | 208.27 | -0.685 | -1.959 |
| sg13_lv_nmos | 10/10 | fs | 1.2104 | 0.1775 | 210.12 | 210.12 | -0.670 | -1.939 |
| sg13_lv_nmos | 20/1 | fs | 1.2174 | 0.2027 | 4177.55 | 208.88 | -0.692 | -1.922 |
| sg13_lv_pmos | 2/4 | tt | 1.2097 | 0.3669 | 27.23 | 54.47 | -0.454 | -0.935 |
| sg13_lv_pmos | 4/0.5 | tt | 1.2506 | 0.3914 | 456.10 | 57.01 | -0.467 | -0.993 |
| sg13_lv_pmos | 10/2 | tt | 1.2149 | 0.3725 | 261.39 | 52.28 | -0.456 | -0.953 |
| sg13_lv_pmos | 10/10 | tt | 1.2113 | 0.3670 | 49.88 | 49.88 | -0.451 | -0.897 |
| sg13_lv_pmos | 20/1 | tt | 1.2317 | 0.3975 | 1046.05 | 52.30 | -0.452 | -0.972 |
| sg13_lv_pmos | 2/4 | ss | 1.2079 | 0.4133 | 26.24 | 52.47 | -0.457 | -0.984 |
| sg13_lv_pmos | 4/0.5 | ss | 1.2358 | 0.4357 | 431.29 | 53.91 | -0.466 | -1.037 |
| sg13_lv_pmos | 10/2 | ss | 1.2124 | 0.4178 | 252.00 | 50.40 | -0.459 | -1.003 |
| sg13_lv_pmos | 10/10 | ss | 1.2093 | 0.4124 | 48.05 | 48.05 | -0.455 | -0.949 |
| sg13_lv_pmos | 20/1 | ss | 1.2262 | 0.4429 | 1006.11 | 50.31 | -0.454 | -1.021 |
| sg13_lv_pmos | 2/4 | ff | 1.2131 | 0.3186 | 28.51 | 57.02 | -0.449 | -0.895 |
| sg13_lv_pmos | 4/0.5 | ff | 1.2639 | 0.3452 | 484.36 | 60.54 | -0.465 | -0.955 |
| sg13_lv_pmos | 10/2 | ff | 1.2182 | 0.3258 | 273.18 | 54.64 | -0.452 | -0.914 |
| sg13_lv_pmos | 10/10 | ff | 1.2163 | 0.3206 | 52.51 | 52.51 | -0.444 | -0.853 |
| sg13_lv_pmos | 20/1 | ff | 1.2370 | 0.3507 | 1095.05 | 54.75 | -0.449 | -0.932 |
| sg13_lv_pmos | 2/4 | sf | 1.2111 | 0.3427 | 27.83 | 55.67 | -0.452 | -0.916 |
| sg13_lv_pmos | 4/0.5 | sf | 1.2572 | 0.3683 | 469.81 | 58.73 | -0.466 | -0.974 |
| sg13_lv_pmos | 10/2 | sf | 1.2163 | 0.3491 | 267.04 | 53.41 | -0.454 | -0.934 |
| sg13_lv_pmos | 10/10 | sf | 1.2133 | 0.3437 | 51.08 | 51.08 | -0.448 | -0.876 |
| sg13_lv_pmos | 20/1 | sf | 1.2342 | 0.3741 | 1069.60 | 53.48 | -0.451 | -0.952 |
| sg13_lv_pmos | 2/4 | fs | 1.2086 | 0.3901 | 26.71 | 53.42 | -0.456 | -0.960 |
| sg13_lv_pmos | 4/0.5 | fs | 1.2432 | 0.4135 | 443.44 | 55.43 | -0.466 | -1.016 |
| sg13_lv_pmos | 10/2 | fs | 1.2136 | 0.3951 | 256.58 | 51.32 | -0.457 | -0.978 |
| sg13_lv_pmos | 10/10 | fs | 1.2101 | 0.3897 | 48.91 | 48.91 | -0.453 | -0.924 |
| sg13_lv_pmos | 20/1 | fs | 1.2289 | 0.4202 | 1025.52 | 51.28 | -0.453 | -0.997 |

### ZTC point

| device | W/L (um) | corner | i_fz | i_fz re-derived | VGZ (V) | VGZ re-derived (V) | crossing (V) | error (mV) | error re-derived (mV) | spread (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13_lv_nmos | 2/4 | tt | 47.20 | 48.58 | 0.4449 | 0.4485 | 0.4465 | -1.6 | +2.0 | 3.4 |
| sg13_lv_nmos | 4/0.5 | tt | 54.93 | 60.20 | 0.5226 | 0.5354 | 0.5440 | -21.3 | -8.6 | 22.0 |
| sg13_lv_nmos | 10/2 | tt | 46.96 | 47.47 | 0.4296 | 0.4310 | 0.4320 | -2.3 | -1.0 | 4.6 |
| sg13_lv_nmos | 10/10 | tt | 46.16 | 46.88 | 0.3986 | 0.4005 | 0.3959 | +2.7 | +4.6 | 1.3 |
| sg13_lv_nmos | 20/1 | tt | 49.10 | 50.12 | 0.4379 | 0.4405 | 0.4445 | -6.6 | -4.0 | 9.5 |
| sg13_lv_nmos | 2/4 | ss | 48.23 | 49.66 | 0.4835 | 0.4872 | 0.4857 | -2.1 | +1.6 | 3.7 |
| sg13_lv_nmos | 4/0.5 | ss | 57.14 | 62.53 | 0.5692 | 0.5817 | 0.5913 | -22.1 | -9.6 | 20.8 |
| sg13_lv_nmos | 10/2 | ss | 48.10 | 48.65 | 0.4683 | 0.4697 | 0.4712 | -2.8 | -1.4 | 4.7 |
| sg13_lv_nmos | 10/10 | ss | 47.03 | 47.77 | 0.4285 | 0.4305 | 0.4262 | +2.3 | +4.2 | 1.7 |
| sg13_lv_nmos | 20/1 | ss | 50.57 | 51.62 | 0.4792 | 0.4818 | 0.4864 | -7.2 | -4.6 | 9.3 |
| sg13_lv_nmos | 2/4 | ff | 46.20 | 47.56 | 0.4076 | 0.4113 | 0.4086 | -0.9 | +2.7 | 2.8 |
| sg13_lv_nmos | 4/0.5 | ff | 53.26 | 58.40 | 0.4759 | 0.4886 | 0.4957 | -19.9 | -7.1 | 21.1 |
| sg13_lv_nmos | 10/2 | ff | 45.96 | 46.44 | 0.3925 | 0.3938 | 0.3942 | -1.6 | -0.3 | 4.1 |
| sg13_lv_nmos | 10/10 | ff | 45.24 | 46.02 | 0.3697 | 0.3718 | 0.3664 | +3.3 | +5.4 | 0.8 |
| sg13_lv_nmos | 20/1 | ff | 47.97 | 48.93 | 0.3979 | 0.4005 | 0.4036 | -5.7 | -3.2 | 8.9 |
| sg13_lv_nmos | 2/4 | sf | 47.71 | 49.12 | 0.4642 | 0.4678 | 0.4660 | -1.9 | +1.8 | 3.6 |
| sg13_lv_nmos | 4/0.5 | sf | 56.03 | 61.35 | 0.5459 | 0.5585 | 0.5676 | -21.7 | -9.1 | 21.5 |
| sg13_lv_nmos | 10/2 | sf | 47.54 | 48.06 | 0.4490 | 0.4503 | 0.4515 | -2.6 | -1.2 | 4.7 |
| sg13_lv_nmos | 10/10 | sf | 46.60 | 47.33 | 0.4135 | 0.4154 | 0.4110 | +2.5 | +4.4 | 1.5 |
| sg13_lv_nmos | 20/1 | sf | 49.84 | 50.87 | 0.4585 | 0.4611 | 0.4654 | -6.9 | -4.3 | 9.4 |
| sg13_lv_nmos | 2/4 | fs | 46.71 | 48.07 | 0.4263 | 0.4299 | 0.4275 | -1.3 | +2.3 | 3.1 |
| sg13_lv_nmos | 4/0.5 | fs | 54.09 | 59.29 | 0.4992 | 0.5120 | 0.5198 | -20.6 | -7.8 | 21.6 |
| sg13_lv_nmos | 10/2 | fs | 46.47 | 46.96 | 0.4111 | 0.4124 | 0.4131 | -1.9 | -0.6 | 4.4 |
| sg13_lv_nmos | 10/10 | fs | 45.71 | 46.44 | 0.3841 | 0.3861 | 0.3812 | +3.0 | +4.9 | 1.0 |
| sg13_lv_nmos | 20/1 | fs | 48.53 | 49.51 | 0.4179 | 0.4205 | 0.4241 | -6.2 | -3.6 | 9.2 |
| sg13_lv_pmos | 2/4 | tt | 66.60 | 99.46 | 0.6235 | 0.6868 | 0.6666 | -43.2 | +20.2 | 107.6 |
| sg13_lv_pmos | 4/0.5 | tt | 60.70 | 88.47 | 0.6430 | 0.7017 | 0.7249 | -81.9 | -23.2 | 124.0 |
| sg13_lv_pmos | 10/2 | tt | 64.86 | 96.08 | 0.6263 | 0.6878 | 0.6765 | -50.2 | +11.3 | 111.6 |
| sg13_lv_pmos | 10/10 | tt | 69.53 | 105.84 | 0.6302 | 0.6982 | 0.6707 | -40.5 | +27.5 | 107.5 |
| sg13_lv_pmos | 20/1 | tt | 60.78 | 89.79 | 0.6456 | 0.7056 | 0.7080 | -62.5 | -2.4 | 118.9 |
| sg13_lv_pmos | 2/4 | ss | 63.03 | 91.91 | 0.6616 | 0.7193 | 0.6995 | -37.8 | +19.9 | 103.6 |
| sg13_lv_pmos | 4/0.5 | ss | 58.30 | 83.15 | 0.6787 | 0.7321 | 0.7514 | -72.7 | -19.3 | 120.2 |
| sg13_lv_pmos | 10/2 | ss | 61.43 | 88.87 | 0.6634 | 0.7194 | 0.7074 | -44.0 | +12.0 | 107.4 |
| sg13_lv_pmos | 10/10 | ss | 65.68 | 97.39 | 0.6669 | 0.7286 | 0.7022 | -35.3 | +26.4 | 103.3 |
| sg13_lv_pmos | 20/1 | ss | 57.71 | 83.25 | 0.6826 | 0.7372 | 0.7374 | -54.8 | -0.2 | 114.2 |
| sg13_lv_pmos | 2/4 | ff | 69.17 | 105.58 | 0.5814 | 0.6498 | 0.6288 | -47.4 | +21.0 | 110.7 |
| sg13_lv_pmos | 4/0.5 | ff | 62.52 | 93.01 | 0.6039 | 0.6675 | 0.6938 | -89.9 | -26.3 | 126.6 |
| sg13_lv_pmos | 10/2 | ff | 67.40 | 101.94 | 0.5859 | 0.6522 | 0.6412 | -55.3 | +11.0 | 114.8 |
| sg13_lv_pmos | 10/10 | ff | 71.95 | 112.45 | 0.5899 | 0.6641 | 0.6348 | -44.9 | +29.2 | 110.6 |
| sg13_lv_pmos | 20/1 | ff | 63.10 | 95.17 | 0.6052 | 0.6701 | 0.6742 | -69.0 | -4.0 | 122.4 |
| sg13_lv_pmos | 2/4 | sf | 67.90 | 102.46 | 0.6023 | 0.6681 | 0.6475 | -45.2 | +20.6 | 109.1 |
| sg13_lv_pmos | 4/0.5 | sf | 61.58 | 90.66 | 0.6233 | 0.6844 | 0.7091 | -85.7 | -24.7 | 125.3 |
| sg13_lv_pmos | 10/2 | sf | 66.12 | 98.93 | 0.6060 | 0.6698 | 0.6586 | -52.7 | +11.1 | 113.2 |
| sg13_lv_pmos | 10/10 | sf | 70.80 | 109.09 | 0.6099 | 0.6808 | 0.6525 | -42.6 | +28.3 | 109.0 |
| sg13_lv_pmos | 20/1 | sf | 61.93 | 92.42 | 0.6253 | 0.6877 | 0.6908 | -65.5 | -3.1 | 120.6 |
| sg13_lv_pmos | 2/4 | fs | 64.78 | 95.57 | 0.6424 | 0.7028 | 0.6827 | -40.3 | +20.1 | 105.5 |
| sg13_lv_pmos | 4/0.5 | fs | 59.46 | 85.71 | 0.6607 | 0.7167 | 0.7378 | -77.0 | -21.1 | 122.1 |
| sg13_lv_pmos | 10/2 | fs | 63.10 | 92.35 | 0.6447 | 0.7034 | 0.6917 | -46.9 | +11.7 | 109.4 |
| sg13_lv_pmos | 10/10 | fs | 67.58 | 101.48 | 0.6484 | 0.7131 | 0.6861 | -37.7 | +27.0 | 105.4 |
| sg13_lv_pmos | 20/1 | fs | 59.20 | 86.39 | 0.6640 | 0.7212 | 0.7224 | -58.4 | -1.2 | 116.5 |

### GZTC point

| device | W/L (um) | corner | i_fgz | i_fgz re-derived | VGGZ (V) | VGGZ re-derived (V) | crossing (V) | error (mV) | error re-derived (mV) | spread (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13_lv_nmos | 2/4 | tt | 19.66 | 14.08 | 0.3531 | 0.3256 | 0.3236 | +29.4 | +2.0 | 31.7 |
| sg13_lv_nmos | 4/0.5 | tt | 22.22 | 17.11 | 0.4199 | 0.3966 | 0.4014 | +18.6 | -4.7 | 41.5 |
| sg13_lv_nmos | 10/2 | tt | 19.60 | 13.80 | 0.3386 | 0.3100 | 0.3092 | +29.3 | +0.8 | 32.6 |
| sg13_lv_nmos | 10/10 | tt | 19.32 | 13.63 | 0.3086 | 0.2805 | 0.2773 | +31.4 | +3.2 | 31.0 |
| sg13_lv_nmos | 20/1 | tt | 20.33 | 14.51 | 0.3443 | 0.3164 | 0.3170 | +27.3 | -0.6 | 35.4 |
| sg13_lv_nmos | 2/4 | ss | 20.02 | 14.37 | 0.3908 | 0.3635 | 0.3620 | +28.8 | +1.5 | 31.9 |
| sg13_lv_nmos | 4/0.5 | ss | 22.96 | 17.73 | 0.4664 | 0.4436 | 0.4481 | +18.3 | -4.5 | 40.0 |
| sg13_lv_nmos | 10/2 | ss | 19.99 | 14.13 | 0.3765 | 0.3482 | 0.3477 | +28.8 | +0.4 | 32.6 |
| sg13_lv_nmos | 10/10 | ss | 19.62 | 13.88 | 0.3376 | 0.3095 | 0.3067 | +30.9 | +2.8 | 31.3 |
| sg13_lv_nmos | 20/1 | ss | 20.83 | 14.92 | 0.3850 | 0.3575 | 0.3583 | +26.7 | -0.9 | 35.0 |
| sg13_lv_nmos | 2/4 | ff | 19.32 | 13.80 | 0.3168 | 0.2894 | 0.2868 | +30.1 | +2.6 | 31.3 |
| sg13_lv_nmos | 4/0.5 | ff | 21.66 | 16.62 | 0.3743 | 0.3508 | 0.3546 | +19.7 | -3.7 | 41.3 |
| sg13_lv_nmos | 10/2 | ff | 19.25 | 13.52 | 0.3024 | 0.2738 | 0.2724 | +30.0 | +1.5 | 32.3 |
| sg13_lv_nmos | 10/10 | ff | 19.00 | 13.40 | 0.2807 | 0.2527 | 0.2488 | +31.9 | +3.9 | 30.6 |
| sg13_lv_nmos | 20/1 | ff | 19.94 | 14.19 | 0.3052 | 0.2772 | 0.2771 | +28.1 | +0.1 | 35.2 |
| sg13_lv_nmos | 2/4 | sf | 19.84 | 14.22 | 0.3719 | 0.3445 | 0.3428 | +29.1 | +1.8 | 31.8 |
| sg13_lv_nmos | 4/0.5 | sf | 22.59 | 17.42 | 0.4432 | 0.4201 | 0.4247 | +18.4 | -4.6 | 40.8 |
| sg13_lv_nmos | 10/2 | sf | 19.80 | 13.97 | 0.3575 | 0.3291 | 0.3284 | +29.1 | +0.7 | 32.6 |
| sg13_lv_nmos | 10/10 | sf | 19.47 | 13.76 | 0.3231 | 0.2950 | 0.2919 | +31.1 | +3.0 | 31.1 |
| sg13_lv_nmos | 20/1 | sf | 20.58 | 14.72 | 0.3646 | 0.3369 | 0.3376 | +27.0 | -0.8 | 35.2 |
| sg13_lv_nmos | 2/4 | fs | 19.49 | 13.94 | 0.3349 | 0.3075 | 0.3052 | +29.7 | +2.3 | 31.5 |
| sg13_lv_nmos | 4/0.5 | fs | 21.94 | 16.86 | 0.3971 | 0.3737 | 0.3780 | +19.1 | -4.2 | 41.4 |
| sg13_lv_nmos | 10/2 | fs | 19.43 | 13.67 | 0.3205 | 0.2919 | 0.2908 | +29.7 | +1.2 | 32.4 |
| sg13_lv_nmos | 10/10 | fs | 19.16 | 13.51 | 0.2946 | 0.2666 | 0.2630 | +31.6 | +3.5 | 30.8 |
| sg13_lv_nmos | 20/1 | fs | 20.13 | 14.35 | 0.3247 | 0.2968 | 0.2970 | +27.7 | -0.3 | 35.3 |
| sg13_lv_pmos | 2/4 | tt | 25.58 | 26.54 | 0.5102 | 0.5138 | 0.4944 | +15.8 | +19.4 | 34.3 |
| sg13_lv_pmos | 4/0.5 | tt | 23.72 | 23.81 | 0.5321 | 0.5325 | 0.5327 | -0.6 | -0.2 | 44.2 |
| sg13_lv_pmos | 10/2 | tt | 25.04 | 25.71 | 0.5143 | 0.5169 | 0.5010 | +13.3 | +15.9 | 36.4 |
| sg13_lv_pmos | 10/10 | tt | 26.47 | 28.09 | 0.5138 | 0.5197 | 0.4970 | +16.9 | +22.8 | 34.4 |
| sg13_lv_pmos | 20/1 | tt | 23.73 | 24.11 | 0.5362 | 0.5377 | 0.5275 | +8.7 | +10.2 | 40.4 |
| sg13_lv_pmos | 2/4 | ss | 24.47 | 24.69 | 0.5522 | 0.5530 | 0.5352 | +17.0 | +17.8 | 33.0 |
| sg13_lv_pmos | 4/0.5 | ss | 22.98 | 22.51 | 0.5717 | 0.5698 | 0.5686 | +3.1 | +1.2 | 43.3 |
| sg13_lv_pmos | 10/2 | ss | 23.97 | 23.94 | 0.5552 | 0.5551 | 0.5403 | +15.0 | +14.8 | 35.0 |
| sg13_lv_pmos | 10/10 | ss | 25.29 | 26.03 | 0.5546 | 0.5574 | 0.5368 | +17.8 | +20.6 | 33.0 |
| sg13_lv_pmos | 20/1 | ss | 22.77 | 22.51 | 0.5771 | 0.5760 | 0.5659 | +11.2 | +10.1 | 38.9 |
| sg13_lv_pmos | 2/4 | ff | 26.35 | 28.02 | 0.4652 | 0.4712 | 0.4500 | +15.1 | +21.2 | 35.1 |
| sg13_lv_pmos | 4/0.5 | ff | 24.28 | 24.91 | 0.4897 | 0.4923 | 0.4938 | -4.0 | -1.5 | 45.0 |
| sg13_lv_pmos | 10/2 | ff | 25.81 | 27.13 | 0.4710 | 0.4759 | 0.4588 | +12.2 | +17.1 | 37.2 |
| sg13_lv_pmos | 10/10 | ff | 27.19 | 29.67 | 0.4706 | 0.4795 | 0.4542 | +16.4 | +25.3 | 35.2 |
| sg13_lv_pmos | 20/1 | ff | 24.44 | 25.42 | 0.4928 | 0.4967 | 0.4862 | +6.7 | +10.5 | 41.5 |
| sg13_lv_pmos | 2/4 | sf | 25.97 | 27.27 | 0.4876 | 0.4924 | 0.4721 | +15.5 | +20.2 | 34.7 |
| sg13_lv_pmos | 4/0.5 | sf | 23.99 | 24.34 | 0.5109 | 0.5123 | 0.5131 | -2.3 | -0.9 | 44.6 |
| sg13_lv_pmos | 10/2 | sf | 25.42 | 26.40 | 0.4926 | 0.4963 | 0.4798 | +12.8 | +16.4 | 36.8 |
| sg13_lv_pmos | 10/10 | sf | 26.85 | 28.87 | 0.4921 | 0.4994 | 0.4755 | +16.6 | +23.9 | 34.8 |
| sg13_lv_pmos | 20/1 | sf | 24.08 | 24.75 | 0.5145 | 0.5171 | 0.5067 | +7.7 | +10.4 | 41.0 |
| sg13_lv_pmos | 2/4 | fs | 25.02 | 25.59 | 0.5311 | 0.5333 | 0.5147 | +16.4 | +18.6 | 33.6 |
| sg13_lv_pmos | 4/0.5 | fs | 23.34 | 23.14 | 0.5519 | 0.5510 | 0.5505 | +1.3 | +0.5 | 43.7 |
| sg13_lv_pmos | 10/2 | fs | 24.49 | 24.79 | 0.5347 | 0.5359 | 0.5205 | +14.2 | +15.4 | 35.7 |
| sg13_lv_pmos | 10/10 | fs | 25.88 | 27.03 | 0.5341 | 0.5384 | 0.5168 | +17.4 | +21.6 | 33.7 |
| sg13_lv_pmos | 20/1 | fs | 23.24 | 23.28 | 0.5565 | 0.5567 | 0.5465 | +10.0 | +10.2 | 39.7 |

### ZTC point, extended form

| device | W/L (um) | corner | VGZ extended (V) | crossing (V) | error (mV) |
|---|---|---|---|---|---|
| sg13_lv_nmos | 2/4 | tt | 0.4466 | 0.4465 | +0.1 |
| sg13_lv_nmos | 4/0.5 | tt | 0.5463 | 0.5440 | +2.3 |
| sg13_lv_nmos | 10/2 | tt | 0.4320 | 0.4320 | +0.1 |
| sg13_lv_nmos | 10/10 | tt | 0.3959 | 0.3959 | -0.0 |
| sg13_lv_nmos | 20/1 | tt | 0.4449 | 0.4445 | +0.4 |
| sg13_lv_nmos | 2/4 | ss | 0.4858 | 0.4857 | +0.2 |
| sg13_lv_nmos | 4/0.5 | ss | 0.5938 | 0.5913 | +2.4 |
| sg13_lv_nmos | 10/2 | ss | 0.4713 | 0.4712 | +0.2 |
| sg13_lv_nmos | 10/10 | ss | 0.4262 | 0.4262 | +0.0 |
| sg13_lv_nmos | 20/1 | ss | 0.4869 | 0.4864 | +0.5 |
| sg13_lv_nmos | 2/4 | ff | 0.4086 | 0.4086 | +0.0 |
| sg13_lv_nmos | 4/0.5 | ff | 0.4978 | 0.4957 | +2.1 |
| sg13_lv_nmos | 10/2 | ff | 0.3942 | 0.3942 | +0.0 |
| sg13_lv_nmos | 10/10 | ff | 0.3664 | 0.3664 | -0.1 |
| sg13_lv_nmos | 20/1 | ff | 0.4039 | 0.4036 | +0.3 |
| sg13_lv_nmos | 2/4 | sf | 0.4662 | 0.4660 | +0.1 |
| sg13_lv_nmos | 4/0.5 | sf | 0.5701 | 0.5676 | +2.4 |
| sg13_lv_nmos | 10/2 | sf | 0.4517 | 0.4515 | +0.1 |
| sg13_lv_nmos | 10/10 | sf | 0.4110 | 0.4110 | -0.0 |
| sg13_lv_nmos | 20/1 | sf | 0.4659 | 0.4654 | +0.4 |
| sg13_lv_nmos | 2/4 | fs | 0.4276 | 0.4275 | +0.1 |
| sg13_lv_nmos | 4/0.5 | fs | 0.5220 | 0.5198 | +2.2 |
| sg13_lv_nmos | 10/2 | fs | 0.4131 | 0.4131 | +0.1 |
| sg13_lv_nmos | 10/10 | fs | 0.3811 | 0.3812 | -0.0 |
| sg13_lv_nmos | 20/1 | fs | 0.4244 | 0.4241 | +0.3 |
| sg13_lv_pmos | 2/4 | tt | 0.6657 | 0.6666 | -0.9 |
| sg13_lv_pmos | 4/0.5 | tt | 0.7387 | 0.7249 | +13.8 |
| sg13_lv_pmos | 10/2 | tt | 0.6775 | 0.6765 | +1.0 |
| sg13_lv_pmos | 10/10 | tt | 0.6684 | 0.6707 | -2.3 |
| sg13_lv_pmos | 20/1 | tt | 0.7123 | 0.7080 | +4.3 |
| sg13_lv_pmos | 2/4 | ss | 0.6994 | 0.6995 | -0.1 |
| sg13_lv_pmos | 4/0.5 | ss | 0.7627 | 0.7514 | +11.3 |
| sg13_lv_pmos | 10/2 | ss | 0.7088 | 0.7074 | +1.4 |
| sg13_lv_pmos | 10/10 | ss | 0.7011 | 0.7022 | -1.1 |
| sg13_lv_pmos | 20/1 | ss | 0.7413 | 0.7374 | +3.9 |
| sg13_lv_pmos | 2/4 | ff | 0.6269 | 0.6288 | -1.9 |
| sg13_lv_pmos | 4/0.5 | ff | 0.7100 | 0.6938 | +16.2 |
| sg13_lv_pmos | 10/2 | ff | 0.6415 | 0.6412 | +0.3 |
| sg13_lv_pmos | 10/10 | ff | 0.6311 | 0.6348 | -3.7 |
| sg13_lv_pmos | 20/1 | ff | 0.6788 | 0.6742 | +4.6 |
| sg13_lv_pmos | 2/4 | sf | 0.6462 | 0.6475 | -1.3 |
| sg13_lv_pmos | 4/0.5 | sf | 0.7239 | 0.7091 | +14.8 |
| sg13_lv_pmos | 10/2 | sf | 0.6593 | 0.6586 | +0.7 |
| sg13_lv_pmos | 10/10 | sf | 0.6496 | 0.6525 | -2.9 |
| sg13_lv_pmos | 20/1 | sf | 0.6953 | 0.6908 | +4.4 |
| sg13_lv_pmos | 2/4 | fs | 0.6823 | 0.6827 | -0.4 |
| sg13_lv_pmos | 4/0.5 | fs | 0.7502 | 0.7378 | +12.5 |
| sg13_lv_pmos | 10/2 | fs | 0.6929 | 0.6917 | +1.2 |
| sg13_lv_pmos | 10/10 | fs | 0.6844 | 0.6861 | -1.7 |
| sg13_lv_pmos | 20/1 | fs | 0.7264 | 0.7224 | +4.1 |

### ZTC current

| device | W/L (um) | corner | IDZ (uA) | IDZ re-derived (uA) | ID at crossing (uA) |
|---|---|---|---|---|---|
| sg13_lv_nmos | 2/4 | tt | 4.700 | 4.837 | 4.762 |
| sg13_lv_nmos | 4/0.5 | tt | 82.112 | 89.998 | 94.263 |
| sg13_lv_nmos | 10/2 | tt | 47.671 | 48.186 | 48.186 |
| sg13_lv_nmos | 10/10 | tt | 9.476 | 9.624 | 9.291 |
| sg13_lv_nmos | 20/1 | tt | 199.603 | 203.711 | 206.790 |
| sg13_lv_nmos | 2/4 | ss | 4.564 | 4.699 | 4.658 |
| sg13_lv_nmos | 4/0.5 | ss | 78.787 | 86.219 | 90.780 |
| sg13_lv_nmos | 10/2 | ss | 46.168 | 46.692 | 46.984 |
| sg13_lv_nmos | 10/10 | ss | 9.231 | 9.377 | 9.104 |
| sg13_lv_nmos | 20/1 | ss | 192.630 | 196.649 | 200.810 |
| sg13_lv_nmos | 2/4 | ff | 4.839 | 4.981 | 4.863 |
| sg13_lv_nmos | 4/0.5 | ff | 84.702 | 92.879 | 96.051 |
| sg13_lv_nmos | 10/2 | ff | 49.136 | 49.649 | 49.240 |
| sg13_lv_nmos | 10/10 | ff | 9.746 | 9.915 | 9.484 |
| sg13_lv_nmos | 20/1 | ff | 206.016 | 210.167 | 211.291 |
| sg13_lv_nmos | 2/4 | sf | 4.631 | 4.767 | 4.709 |
| sg13_lv_nmos | 4/0.5 | sf | 80.432 | 88.082 | 92.514 |
| sg13_lv_nmos | 10/2 | sf | 46.915 | 47.436 | 47.578 |
| sg13_lv_nmos | 10/10 | sf | 9.352 | 9.497 | 9.196 |
| sg13_lv_nmos | 20/1 | sf | 196.071 | 200.131 | 203.773 |
| sg13_lv_nmos | 2/4 | fs | 4.768 | 4.907 | 4.812 |
| sg13_lv_nmos | 4/0.5 | fs | 83.380 | 91.406 | 95.141 |
| sg13_lv_nmos | 10/2 | fs | 48.390 | 48.903 | 48.704 |
| sg13_lv_nmos | 10/10 | fs | 9.606 | 9.759 | 9.386 |
| sg13_lv_nmos | 20/1 | fs | 202.738 | 206.849 | 209.006 |
| sg13_lv_pmos | 2/4 | tt | 1.814 | 2.709 | 2.401 |
| sg13_lv_pmos | 4/0.5 | tt | 27.683 | 40.351 | 43.797 |
| sg13_lv_pmos | 10/2 | tt | 16.954 | 25.114 | 23.146 |
| sg13_lv_pmos | 10/10 | tt | 3.468 | 5.280 | 4.527 |
| sg13_lv_pmos | 20/1 | tt | 63.584 | 93.924 | 92.112 |
| sg13_lv_pmos | 2/4 | ss | 1.654 | 2.411 | 2.164 |
| sg13_lv_pmos | 4/0.5 | ss | 25.142 | 35.864 | 38.710 |
| sg13_lv_pmos | 10/2 | ss | 15.480 | 22.395 | 20.813 |
| sg13_lv_pmos | 10/10 | ss | 3.156 | 4.680 | 4.081 |
| sg13_lv_pmos | 20/1 | ss | 58.064 | 83.756 | 82.331 |
| sg13_lv_pmos | 2/4 | ff | 1.972 | 3.010 | 2.626 |
| sg13_lv_pmos | 4/0.5 | ff | 30.280 | 45.051 | 49.123 |
| sg13_lv_pmos | 10/2 | ff | 18.414 | 27.849 | 25.403 |
| sg13_lv_pmos | 10/10 | ff | 3.778 | 5.905 | 4.951 |
| sg13_lv_pmos | 20/1 | ff | 69.096 | 104.215 | 101.845 |
| sg13_lv_pmos | 2/4 | sf | 1.890 | 2.852 | 2.509 |
| sg13_lv_pmos | 4/0.5 | sf | 28.932 | 42.591 | 46.335 |
| sg13_lv_pmos | 10/2 | sf | 17.656 | 26.417 | 24.229 |
| sg13_lv_pmos | 10/10 | sf | 3.616 | 5.572 | 4.731 |
| sg13_lv_pmos | 20/1 | sf | 66.243 | 98.849 | 96.769 |
| sg13_lv_pmos | 2/4 | fs | 1.730 | 2.553 | 2.277 |
| sg13_lv_pmos | 4/0.5 | fs | 26.368 | 38.010 | 41.126 |
| sg13_lv_pmos | 10/2 | fs | 16.190 | 23.695 | 21.924 |
| sg13_lv_pmos | 10/10 | fs | 3.305 | 4.964 | 4.294 |
| sg13_lv_pmos | 20/1 | fs | 60.711 | 88.596 | 86.979 |

### Current TC at the GZTC point

| device | W/L (um) | corner | TC_IGZ (ppm/K) | TC_IGZ re-derived (ppm/K) | simulated (ppm/K) | ratio | ratio re-derived |
|---|---|---|---|---|---|---|---|
| sg13_lv_nmos | 2/4 | tt | 5228 | 5083 | 4973 | 1.051 | 1.022 |
| sg13_lv_nmos | 4/0.5 | tt | 4778 | 4697 | 4375 | 1.092 | 1.074 |
| sg13_lv_nmos | 10/2 | tt | 5371 | 5207 | 5026 | 1.069 | 1.036 |
| sg13_lv_nmos | 10/10 | tt | 5327 | 5167 | 5108 | 1.043 | 1.011 |
| sg13_lv_nmos | 20/1 | tt | 5306 | 5156 | 4914 | 1.080 | 1.049 |
| sg13_lv_nmos | 2/4 | ss | 5230 | 5087 | 4958 | 1.055 | 1.026 |
| sg13_lv_nmos | 4/0.5 | ss | 4789 | 4709 | 4391 | 1.091 | 1.073 |
| sg13_lv_nmos | 10/2 | ss | 5374 | 5213 | 5017 | 1.071 | 1.039 |
| sg13_lv_nmos | 10/10 | ss | 5331 | 5173 | 5095 | 1.046 | 1.015 |
| sg13_lv_nmos | 20/1 | ss | 5312 | 5165 | 4914 | 1.081 | 1.051 |
| sg13_lv_nmos | 2/4 | ff | 5221 | 5074 | 4993 | 1.046 | 1.016 |
| sg13_lv_nmos | 4/0.5 | ff | 4776 | 4693 | 4401 | 1.085 | 1.066 |
| sg13_lv_nmos | 10/2 | ff | 5367 | 5200 | 5047 | 1.063 | 1.030 |
| sg13_lv_nmos | 10/10 | ff | 5308 | 5147 | 5123 | 1.036 | 1.005 |
| sg13_lv_nmos | 20/1 | ff | 5303 | 5150 | 4937 | 1.074 | 1.043 |
| sg13_lv_nmos | 2/4 | sf | 5229 | 5085 | 4965 | 1.053 | 1.024 |
| sg13_lv_nmos | 4/0.5 | sf | 4784 | 4704 | 4382 | 1.092 | 1.073 |
| sg13_lv_nmos | 10/2 | sf | 5373 | 5210 | 5021 | 1.070 | 1.038 |
| sg13_lv_nmos | 10/10 | sf | 5330 | 5170 | 5102 | 1.045 | 1.013 |
| sg13_lv_nmos | 20/1 | sf | 5309 | 5160 | 4914 | 1.080 | 1.050 |
| sg13_lv_nmos | 2/4 | fs | 5226 | 5080 | 4983 | 1.049 | 1.019 |
| sg13_lv_nmos | 4/0.5 | fs | 4777 | 4695 | 4388 | 1.089 | 1.070 |
| sg13_lv_nmos | 10/2 | fs | 5369 | 5204 | 5036 | 1.066 | 1.033 |
| sg13_lv_nmos | 10/10 | fs | 5321 | 5160 | 5116 | 1.040 | 1.009 |
| sg13_lv_nmos | 20/1 | fs | 5305 | 5154 | 4926 | 1.077 | 1.046 |
| sg13_lv_pmos | 2/4 | tt | 3186 | 3185 | 3460 | 0.921 | 0.921 |
| sg13_lv_pmos | 4/0.5 | tt | 3316 | 3316 | 3133 | 1.058 | 1.058 |
| sg13_lv_pmos | 10/2 | tt | 3227 | 3227 | 3420 | 0.944 | 0.944 |
| sg13_lv_pmos | 10/10 | tt | 3100 | 3097 | 3431 | 0.903 | 0.903 |
| sg13_lv_pmos | 20/1 | tt | 3269 | 3269 | 3326 | 0.983 | 0.983 |
| sg13_lv_pmos | 2/4 | ss | 3297 | 3297 | 3555 | 0.927 | 0.927 |
| sg13_lv_pmos | 4/0.5 | ss | 3414 | 3413 | 3251 | 1.050 | 1.050 |
| sg13_lv_pmos | 10/2 | ss | 3337 | 3337 | 3522 | 0.948 | 0.948 |
| sg13_lv_pmos | 10/10 | ss | 3217 | 3217 | 3528 | 0.912 | 0.912 |
| sg13_lv_pmos | 20/1 | ss | 3378 | 3378 | 3439 | 0.982 | 0.982 |
| sg13_lv_pmos | 2/4 | ff | 3094 | 3091 | 3391 | 0.912 | 0.912 |
| sg13_lv_pmos | 4/0.5 | ff | 3231 | 3230 | 3033 | 1.065 | 1.065 |
| sg13_lv_pmos | 10/2 | ff | 3137 | 3135 | 3343 | 0.938 | 0.938 |
| sg13_lv_pmos | 10/10 | ff | 2998 | 2992 | 3361 | 0.892 | 0.890 |
| sg13_lv_pmos | 20/1 | ff | 3180 | 3179 | 3237 | 0.982 | 0.982 |
| sg13_lv_pmos | 2/4 | sf | 3141 | 3139 | 3426 | 0.917 | 0.916 |
| sg13_lv_pmos | 4/0.5 | sf | 3275 | 3275 | 3084 | 1.062 | 1.062 |
| sg13_lv_pmos | 10/2 | sf | 3183 | 3182 | 3382 | 0.941 | 0.941 |
| sg13_lv_pmos | 10/10 | sf | 3051 | 3047 | 3397 | 0.898 | 0.897 |
| sg13_lv_pmos | 20/1 | sf | 3225 | 3225 | 3283 | 0.983 | 0.982 |
| sg13_lv_pmos | 2/4 | fs | 3242 | 3242 | 3508 | 0.924 | 0.924 |
| sg13_lv_pmos | 4/0.5 | fs | 3366 | 3366 | 3193 | 1.054 | 1.054 |
| sg13_lv_pmos | 10/2 | fs | 3283 | 3283 | 3472 | 0.946 | 0.946 |
| sg13_lv_pmos | 10/10 | fs | 3160 | 3158 | 3480 | 0.908 | 0.907 |
| sg13_lv_pmos | 20/1 | fs | 3324 | 3324 | 3384 | 0.982 | 0.982 |

### Largest errors

| device | figure | error (mV) | where |
|---|---|---|---|
| sg13_lv_nmos | vgz_error | -22.1 | 4/0.5 um ss |
| sg13_lv_nmos | vgz_rederived_error | -9.6 | 4/0.5 um ss |
| sg13_lv_nmos | vgz_extended_error | +2.4 | 4/0.5 um ss |
| sg13_lv_nmos | vggz_error | +31.9 | 10/10 um ff |
| sg13_lv_nmos | vggz_rederived_error | -4.7 | 4/0.5 um tt |
| sg13_lv_pmos | vgz_error | -89.9 | 4/0.5 um ff |
| sg13_lv_pmos | vgz_rederived_error | +29.2 | 10/10 um ff |
| sg13_lv_pmos | vgz_extended_error | +16.2 | 4/0.5 um ff |
| sg13_lv_pmos | vggz_error | +17.8 | 10/10 um ss |
| sg13_lv_pmos | vggz_rederived_error | +25.3 | 10/10 um ff |


## Rule meter

The rule meter measures two of the kit's rules on a layout and prints the margin of each. It reads
the cell's shapes flat with `klayout.db`, runs with `$PYTHON_EXE` from the project's root, and is
run by `make rulemeter` on every layout that the Makefile builds. `make check` runs that step before
`signoff run` and stops when it fails.

    $PYTHON_EXE -m layout.rulemeter build/gds/ztc_iref.gds [--cell ztc_iref]

### Rules

LU.b asks that every part of N+ Activ inside PWell lies within 20 um of a pSD-PWell tie. The
wide-metal rules ask for a least space beside a line that is wider than a width over a parallel run
that is longer than a run:

| rule | layer | wider than (um) | run above (um) | least space (um) |
|---|---|---|---|---|
| M1.e | Metal1 | 0.3 | 1.0 | 0.22 |
| M1.f | Metal1 | 10.0 | 10.0 | 0.60 |
| M2.e to M5.e | Metal2 to Metal5 | 0.39 | 1.0 | 0.24 |
| M2.f to M5.f | Metal2 to Metal5 | 10.0 | 10.0 | 0.60 |
| TM2.bR | TopMetal2 outside IND | 5.0 | 50.0 | 5.00 |

The meter reads these values at run time from the default rule values of the kit's KLayout deck,
`$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json`, under the
kit deck's own keys (LU_b, and M1_e, M1_e_w and M1_e_cr for the space, width and run of M1.e). The
kit's deck also reads the values of its PyCell technology file and takes the default value where
both hold a key. The two files agree on every value above. So do the SG13G2 Layout Rules, Rev. 0.4,
sections 5.16 Metal1, 5.17 Metal(n=2-5), 5.25 TopMetal2 and 7.2.2 Additional Rules for Substrate
and NWell Ties, and `test_kit_values_are_the_documents` holds the kit's values to that document.

### Method

- The derived layers are those of the kit's deck. PWell is the cell's extent less NWell,
  PWell:block and the outline of DigiSub. N+ Activ is Activ outside pSD and nSD:block, and a tie is
  Activ inside pSD, both within PWell. Section 4.2 of the layout rules also adds PWell:drawing to
  PWell, which the kit's deck does not do, and neither does the meter.
- The LU.b distance is the least radius by which the ties must grow, with round corners, to cover
  every part of the N+ Activ. The grown ties are the union of a stadium around each tie edge, whose
  ends are 256-point polygons inscribed in the circle, so a point is counted at most 2 nm too far at
  20 um. The radius doubles from 1 um until it covers and is then bisected to 1 nm. The worst place
  is the middle of the last piece left uncovered.
- Whether any N+ Activ lies beyond 20 um is decided with the ties grown by exactly 20 um, as the own
  deck decides it. When the bisection disagrees with that decision the meter stops as undecided.
- A wide part is what remains of the metal after it is sized down and then up by half the rule's
  width, as in the kit's deck, so a line exactly as wide as the rule's width is not wide.
- The space is measured by projection from those edges of the wide part that lie on the metal's
  outline to the facing edges of the same layer. The run is the projected overlap of the two edges
  and must exceed the rule's run by at least one grid step (1.001 um for 1.0 um, as in the kit's
  deck). Facing edges up to 10 um away are measured, and the least space less the required space
  over every rule gives the margin.
- The edge check has no shielding, so a wide line beside another wide line is measured like one
  beside a narrow line.

### Output

The meter prints one `name = value` a line.

| name | value |
|---|---|
| lu_b_margin_um | 20 um less the greatest distance from N+ Activ in PWell to the nearest tie |
| wide_space_margin_um | least space less the required space over every wide-line case, then its layer and rule |
| lu_b_distance_um, wide_space_um | the greatest distance and the least space behind the two margins |
| lu_b_worst_at_um, wide_space_worst_at_um | x and y of each worst case in the cell |
| violations | every rule broken, or none |

A margin reads `none` with the reason when there is nothing to measure for its rule (no N+ Activ in
PWell, no wide line, or no metal within 10 um beside a wide line over its run), and that rule
passes. The exit status is 0 when both rules hold and 1 on a violation, of which N+ Activ in PWell
with no tie at all is one. It is 2 when the meter cannot measure: a missing file, a file that is not
a GDS or cannot be read, no such cell, several top cells and no `--cell`, missing or garbled rule
values, a crash, or an undecided result.

### Own KLayout deck

`layout/rules/rulemeter.drc` makes the same check in KLayout's DRC language from the same rule
values. It runs flat, grows the ties with the same stadiums, writes one marker category for each
rule (LU.b, M1.e to M5.e, M1.f to M5.f, TM2.bR) and prints the number of markers. KLayout takes a
relative report path from the layout's folder, so the paths are given in full:

    klayout -b -r layout/rules/rulemeter.drc -rd input=$PWD/build/gds/ztc_iref.gds \
      -rd top_cell=ztc_iref -rd report=$PWD/build/rulemeter_ztc_iref.lyrdb

The deck is not part of `signoff run`. signoff takes own decks (`[decks] own`) only in a
configuration of the block kind and refuses the key in our analog one (`SIGNOFF ERROR: unknown
setting decks`). A command bench that ran the deck, with a row on its marker count, was tried as
well, and `signoff sim` gave no value for it because the command does not read the extracted
netlist. The meter in `make check` therefore stands in for the deck, which is ready for a
configuration that takes own decks.

### Tests

`tests/test_rulemeter.py` has `tests/cases/rulemeter_cases.py` write 46 small layouts on the kit's
5 nm grid at test time, and runs the meter and the own deck on each. KLayout takes about 2 s to
start, so the deck runs on all the cases from two KLayout processes.

- Every rule has a case just inside and one just past its limit. For Metal2 the space, the run and
  the width are each also taken exactly at their limit, where the rule still holds.
- Two violations of different size, and two passing cases, stand in both orders for LU.b, for M2.e
  and across M1.e and M2.e, and the worst case must be the larger one.
- The deck's marker categories must equal the meter's violations in every case, and the meter's
  worst place must lie on a marker of its rule.
- A text file, a GDS cut short, a GDS without a cell, one with two top cells, an unknown cell, a
  missing file and missing or garbled rule values must fail. Cases without N+ Activ or without a
  wide line must report nothing to measure and pass.

Each kind of figure is compared with a hand calculation once. N+ Activ whose far corner lies 12 um
across and 15 um up from the corner of its only tie is sqrt(12^2 + 15^2) = 19.209 um away, and the
meter gives 19.210 um. Two 0.5 um Metal2 lines 0.23 um apart give a margin of 0.23 - 0.24 =
-0.010 um, and the meter gives exactly that.

### The kit's deck on the same cases

On 2026-12-25 the kit's own deck was run once on the 46 test layouts of commit 2828a63, directly
and not through signoff, with its main and extra rules and KLayout 0.30.8:

    python3 $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=CASE.gds --no_density

It gave no marker on any case that holds, and no marker of any other rule. Of the cases past a
limit it flagged nine and missed fifteen.

| case | past the limit | kit's deck | meter and own deck |
|---|---|---|---|
| lu_b_past_whole | N+ Activ 20.1 to 20.6 um from its tie | LU.b | LU.b |
| lu_b_order_a, lu_b_order_b | N+ Activ 20.5 to 21 and 22.5 to 23 um from the tie | LU.b on both | LU.b |
| lu_b_no_tie | N+ Activ and no tie | LU.b | LU.b |
| m1_e_wide_narrow_past | 0.5 um line beside a 0.16 um one at 0.21 um | M1.e | M1.e |
| m2_e_wide_narrow_past, m2_e_width_past | wide Metal2 line beside a narrow one at 0.23 um | M2.e | M2.e |
| m2_f_wide_narrow_past | 10.5 um Metal2 line beside a 0.2 um one at 0.59 um | M2.f | M2.f |
| tm2_br_wide_narrow_past | 5.5 um TopMetal2 line beside a 2 um one at 4.99 um | TM2.bR | TM2.bR |
| lu_b_past | N+ Activ 19.6 to 20.1 um from its tie | missed | LU.b |
| lu_b_oblique | N+ Activ 20.04 to 20.50 um from the tie's corner, about 22 degrees off the axis | missed | LU.b |
| m1_e_wide_wide_past, m1_f_past | two wide Metal1 lines | missed | M1.e, M1.f |
| m2_e_wide_wide_past, m2_e_run_past, m3_e_wide_wide_past, m4_e_wide_wide_past, m5_e_wide_wide_past | two 0.5 um lines at 0.23 um | missed | M2.e to M5.e |
| m2_f_past, tm2_br_past | two wide lines | missed | M2.f, TM2.bR |
| wide_order_a, wide_order_b, wide_rules_order_a, wide_rules_order_b | two pairs of wide lines | missed | M1.e, M2.e |

The runs took 5 min 29 s for all 46 layouts, two at a time.

### Findings

- No number in the issue's table disagrees with the kit. TM2.bR is a recommended rule, which the
  layout rules call non-mandatory (section 4.1), and it is not checked within IND regions (section
  5.25, note 1), which the table does not say.
- The kit's deck checks M1.e, M1.f, M2.e to M5.e, M2.f to M5.f and TM2.bR as a separation between
  the metal and its own wide part. KLayout's shielding, which is on by default, drops an edge of the
  metal that coincides with an edge of the wide part, so a wide line beside another wide line is
  never flagged. signoff's drc runs that deck, and only the meter checks that case.
- The kit's LU.b flags a piece of N+ Activ only when no part of it lies within reach of a tie, so a
  piece that starts within 20 um and reaches past it passes (lu_b_past). It grows the ties in 40
  octagonal steps of 0.5 um, which reach farther than 20 um off the axes (lu_b_oblique).
