# ztc: ZTC and GZTC bias points from the kit's models

The tool sweeps `sg13_lv_nmos` and `sg13_lv_pmos` over temperature with the kit's models, extracts
the unified current-control model's parameters from the sweeps, solves the ZTC and GZTC inversion
levels of the thesis "MOSFET Zero-Temperature-Coefficient (ZTC) Effect Modeling and Analysis for
Low Thermal Sensitivity Analog Applications" (sections 2.4 and 2.5), and checks the predicted gate
voltages against the crossings of the simulated curves.

| command | does | writes |
|---|---|---|
| `ztc characterise` | one ngspice run per device, size and corner, VG from -0.4 to 1.2 V in 2 mV steps at VDS = 0.6 V (magnitudes for the PMOS), -40 to 125 C in 15 C steps and 27 C | `build/kit/DEVICE_CORNER.csv` |
| `ztc extract` | n, VT0, IS, IS per square, alpha_VT0 and alpha_mu by the gm/ID method | `build/kit/parameters.csv`, `build/kit/parameters_by_temp.csv` |
| `ztc solve` | i_fz, i_fgz, i_f0 or TC_I from given parameters, printed and re-derived forms | standard output |
| `ztc crossing` | predicted VGZ, VGGZ and IDZ of one size and corner against the simulated crossings | standard output |
| `ztc report` | tables and curves of every device, size and corner | `build/report/ztc_sg13g2.md` |
| `ztc size` | W, L and fingers for a current at a level (ztc, gztc or if=X), then a simulation of the drawn device | standard output |
| `ztc pelgrom` | area, width and length terms of sigma(dVT) and sigma(dbeta/beta) of both devices from a fixed-seed Monte Carlo of pairs at ten sizes | `build/kit/pelgrom.csv` |
| `ztc pair`, `ztc mirror` | area, W and L of a differential pair for an offset sigma, or of a mirror for a ratio sigma | standard output |

`make kit` runs characterise, extract and report over both devices, the corners tt, ss, ff, sf and fs
and the sizes 2/4, 10/2 and 10/10 um. `make bench` times that table through the process pool and
as a serial loop.

Every numeric option takes a number in the unit its help names (A, V, V/K, 1/K, um) or a number with
a SPICE scale factor, which means what it means in SPICE: `--current 5u` is 5 uA and `--length 2u`
is 2 um, while `--length 2` is 2 um too. A unit name may follow a scale factor (5uA, 2um), and a
bare unit letter is refused because ngspice reads 1a as atto. Negative values may follow an option
directly (`--alpha-vt0 -0.5e-3`), and levels are taken in any case (ZTC, if=20). Each command that
takes numbers prints an example in its help, and `tests/test_cli.py` runs every one of them.

## Method

- Each run has its own folder under `build/kit/run/`, emptied first, one ngspice thread and at most
  one worker per core. A run fails when its log holds an error line (ngspice exits 0 after errors
  in a control block, so the log is scanned), or when a temperature has fewer points than the sweep.
- gm is read from the PSP instance, since `deriv` of a current converged only to reltol scatters by
  1 to 2 % in weak inversion.
- n = 1/(phi_t max(gm/ID)), with the maximum at least 20 mV inside the sweep. VT0 is where gm/ID
  falls to 2/(3 n phi_t) (i_f = 3), and IS = ID/3 there. alpha_VT0 is the slope of a straight line
  through VT0(T), and alpha_mu the slope of ln(IS/(n phi_t^2)) against ln T, with each temperature's
  own n. A fit whose RMS residual exceeds 3 mV (VT0) or 0.06 (the logarithm) is an error. Over the
  default table the residuals were 1.2 to 2.0 mV and 0.015 to 0.040, because VT0(T) and the
  mobility both curve slightly over -40 to 125 C.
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
  and W grows by whole fingers. The drawn device is then simulated over temperature, and its VGZ
  and IDZ (or VGGZ, or its current at the predicted VGS) are printed beside the prediction. The
  levels ztc and gztc take the re-derived forms unless `--form printed` is given.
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
- `ztc size`, `ztc pair` and `ztc mirror` print a warning on standard error when the level is a
  listed miss for the device, as in the table below. The tests of the crossings and of the sized
  device take their listed misses from the same list in the tool.

| device | level | form | reason |
|---|---|---|---|
| sg13_lv_pmos | ztc and gztc | printed and re-derived | the I-V curves do not cross in one point (design review R8) |
| sg13_lv_nmos | gztc | printed | the slip of Eq. 2.68 puts VGGZ about 30 mV above the gm crossing (design review R6) |

### Mismatch model

The kit's mismatch library draws four figures for every device. The threshold shift (delvto) and the
mobility factor (factuo) have sigmas of 3.9 mV um and 0.5 % um for the NMOS, and 2.2 mV um and
0.33 % um for the PMOS, over sqrt(WL). W and L themselves are drawn with fixed sigmas of 4 nm and
2 nm. A W draw moves the current factor by dW/W and an L draw by dL/L, so their shares fall as 1/W
and 1/L, not as 1/sqrt(WL). Below about 1 um of width the W draw outweighs factuo in a pair. W and L
draws move VT only through the model's narrow-width and short-channel terms.

`ztc characterise --jobs 3`, `ztc extract` and `ztc pelgrom --jobs 3` on 2026-12-25 at commit
ce50354 gave the fit below. The rows by hand are the kit's draws for a pair, with no width or
length term for VT. The terms of VT are in mV um and those of beta in % um.

| device | A_VT | B_VT | C_VT | A_beta | B_beta | C_beta | RMS residual of dVT and dbeta |
|---|---|---|---|---|---|---|---|
| sg13_lv_nmos | 5.45 | 0.50 | 0 | 0.635 | 0.605 | 0.251 | 3.9 and 3.0 % |
| sg13_lv_pmos | 3.09 | 0.27 | 0 | 0.420 | 0.519 | 0.272 | 3.9 and 1.9 % |
| sg13_lv_nmos by hand | 5.52 | 0 | 0 | 0.707 | 0.566 | 0.283 | |
| sg13_lv_pmos by hand | 3.11 | 0 | 0 | 0.467 | 0.566 | 0.283 | |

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
beta by 4 nm/s and 2 nm/s. These scale like the area term and fold into it. By hand,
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

### Sized devices

On 2026-12-25 at commit 5eefc31, after `make kit`,
`ztc size --device sg13_lv_nmos --current 5e-6 --length 4 --finger-width 2.1 --level ztc --corner tt`
gave w_total = 2.1 um in one finger, a predicted VGZ of 0.4478 V and IDZ of 5.07 uA, and a
simulated VGZ of 0.4457 V and IDZ of 4.99 uA. The same command with `--finger-width 1` drew two
1 um fingers, and its prediction lay 3.0 mV and 2.2 % above the simulated device (VGZ 0.4595
against 0.4565 V, IDZ 5.07 against 4.96 uA). With `--device sg13_lv_pmos` it drew three fingers,
printed the listed-miss warning and missed by 45 mV and 30 % (VGZ 0.7059 against 0.6609 V, IDZ 4.82
against 3.72 uA), as its crossing does (design review R8).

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

## Kit results

The tables below are copied from the report that `ztc report` wrote after `make kit` on 2026-12-25 at commit 5eefc31
(ngspice 45, the kit's models under /opt/pdk, 8 cores). The errors are the predicted gate voltage
minus the crossing of the -40 C and 125 C curves, and the spread is the range of the -40/125,
-40/27 and 27/125 C crossings.

- NMOS: both ZTC forms fall within the 10 mV tolerance at every corner and size (printed -2.8 to
  +3.3 mV, re-derived -1.4 to +5.4 mV). For GZTC the printed Eq. 2.94 lies 28.8 to 31.9 mV above the
  gm crossing, and the re-derived form within 3.9 mV. The kit check therefore favours the re-derived
  GZTC form; for ZTC the two forms do equally well.
- PMOS: the curves do not meet in one point (spread 103 to 115 mV), and both forms miss at every
  corner and size: VGZ by -50.7 to -21.1 mV printed and +26.4 to +89.6 mV re-derived, and IDZ at
  0.75 to 0.86 (printed) and 1.17 to 1.62 (re-derived) times the simulated current. These are listed misses in the tests, with their figures.
- The pool ran the default table in 2.2 s against 16.3 s as a serial loop on 8 cores, a ratio of
  7.4 (`make bench` on 2026-12-24).

### Extracted parameters

| device | W/L (um) | corner | n | VT0 (V) | IS (nA) | IS per square (nA) | alpha_VT0 (mV/K) | alpha_mu |
|---|---|---|---|---|---|---|---|---|
| sg13_lv_nmos | 2/4 | tt | 1.2189 | 0.2329 | 99.58 | 199.16 | -0.672 | -1.889 |
| sg13_lv_nmos | 10/2 | tt | 1.2135 | 0.2192 | 1015.19 | 203.04 | -0.688 | -1.958 |
| sg13_lv_nmos | 10/10 | tt | 1.2104 | 0.1908 | 205.29 | 205.29 | -0.673 | -1.938 |
| sg13_lv_nmos | 2/4 | ss | 1.2157 | 0.2694 | 94.63 | 189.25 | -0.678 | -1.886 |
| sg13_lv_nmos | 10/2 | ss | 1.2065 | 0.2561 | 959.79 | 191.96 | -0.693 | -1.955 |
| sg13_lv_nmos | 10/10 | ss | 1.2096 | 0.2186 | 196.30 | 196.30 | -0.680 | -1.937 |
| sg13_lv_nmos | 2/4 | ff | 1.2197 | 0.1981 | 104.73 | 209.46 | -0.664 | -1.890 |
| sg13_lv_nmos | 10/2 | ff | 1.2155 | 0.1844 | 1069.13 | 213.83 | -0.681 | -1.959 |
| sg13_lv_nmos | 10/10 | ff | 1.2108 | 0.1643 | 215.44 | 215.44 | -0.664 | -1.933 |
| sg13_lv_nmos | 2/4 | sf | 1.2173 | 0.2511 | 97.05 | 194.10 | -0.675 | -1.888 |
| sg13_lv_nmos | 10/2 | sf | 1.2100 | 0.2376 | 986.92 | 197.38 | -0.691 | -1.956 |
| sg13_lv_nmos | 10/10 | sf | 1.2100 | 0.2046 | 200.67 | 200.67 | -0.677 | -1.938 |
| sg13_lv_nmos | 2/4 | fs | 1.2192 | 0.2155 | 102.08 | 204.15 | -0.668 | -1.890 |
| sg13_lv_nmos | 10/2 | fs | 1.2145 | 0.2018 | 1041.36 | 208.27 | -0.685 | -1.959 |
| sg13_lv_nmos | 10/10 | fs | 1.2104 | 0.1775 | 210.12 | 210.12 | -0.669 | -1.937 |
| sg13_lv_pmos | 2/4 | tt | 1.2097 | 0.3669 | 27.24 | 54.48 | -0.411 | -0.791 |
| sg13_lv_pmos | 10/2 | tt | 1.2149 | 0.3725 | 261.42 | 52.28 | -0.428 | -0.858 |
| sg13_lv_pmos | 10/10 | tt | 1.2115 | 0.3670 | 49.91 | 49.91 | -0.373 | -0.637 |
| sg13_lv_pmos | 2/4 | ss | 1.2080 | 0.4133 | 26.24 | 52.49 | -0.413 | -0.836 |
| sg13_lv_pmos | 10/2 | ss | 1.2125 | 0.4178 | 252.03 | 50.41 | -0.430 | -0.906 |
| sg13_lv_pmos | 10/10 | ss | 1.2096 | 0.4125 | 48.09 | 48.09 | -0.375 | -0.681 |
| sg13_lv_pmos | 2/4 | ff | 1.2132 | 0.3186 | 28.52 | 57.03 | -0.409 | -0.759 |
| sg13_lv_pmos | 10/2 | ff | 1.2182 | 0.3258 | 273.21 | 54.64 | -0.425 | -0.823 |
| sg13_lv_pmos | 10/10 | ff | 1.2164 | 0.3206 | 52.53 | 52.53 | -0.371 | -0.613 |
| sg13_lv_pmos | 2/4 | sf | 1.2111 | 0.3427 | 27.84 | 55.68 | -0.410 | -0.774 |
| sg13_lv_pmos | 10/2 | sf | 1.2164 | 0.3491 | 267.07 | 53.41 | -0.426 | -0.841 |
| sg13_lv_pmos | 10/10 | sf | 1.2134 | 0.3437 | 51.10 | 51.10 | -0.372 | -0.624 |
| sg13_lv_pmos | 2/4 | fs | 1.2087 | 0.3901 | 26.72 | 53.44 | -0.412 | -0.813 |
| sg13_lv_pmos | 10/2 | fs | 1.2136 | 0.3951 | 256.61 | 51.32 | -0.429 | -0.882 |
| sg13_lv_pmos | 10/10 | fs | 1.2103 | 0.3897 | 48.94 | 48.94 | -0.374 | -0.659 |

### ZTC point

| device | W/L (um) | corner | i_fz | i_fz re-derived | VGZ (V) | VGZ re-derived (V) | crossing (V) | error (mV) | error re-derived (mV) | spread (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13_lv_nmos | 2/4 | tt | 47.20 | 48.60 | 0.4449 | 0.4486 | 0.4465 | -1.6 | +2.1 | 3.4 |
| sg13_lv_nmos | 10/2 | tt | 46.96 | 47.47 | 0.4297 | 0.4310 | 0.4320 | -2.3 | -1.0 | 4.6 |
| sg13_lv_nmos | 10/10 | tt | 46.17 | 46.91 | 0.3986 | 0.4006 | 0.3959 | +2.7 | +4.7 | 1.3 |
| sg13_lv_nmos | 2/4 | ss | 48.23 | 49.68 | 0.4835 | 0.4873 | 0.4857 | -2.1 | +1.6 | 3.7 |
| sg13_lv_nmos | 10/2 | ss | 48.10 | 48.66 | 0.4683 | 0.4698 | 0.4712 | -2.8 | -1.4 | 4.7 |
| sg13_lv_nmos | 10/10 | ss | 47.04 | 47.81 | 0.4285 | 0.4306 | 0.4262 | +2.3 | +4.3 | 1.7 |
| sg13_lv_nmos | 2/4 | ff | 46.21 | 47.58 | 0.4076 | 0.4113 | 0.4086 | -0.9 | +2.7 | 2.8 |
| sg13_lv_nmos | 10/2 | ff | 45.96 | 46.45 | 0.3925 | 0.3938 | 0.3942 | -1.6 | -0.3 | 4.1 |
| sg13_lv_nmos | 10/10 | ff | 45.24 | 46.05 | 0.3697 | 0.3719 | 0.3664 | +3.3 | +5.4 | 0.8 |
| sg13_lv_nmos | 2/4 | sf | 47.72 | 49.14 | 0.4642 | 0.4679 | 0.4660 | -1.9 | +1.8 | 3.6 |
| sg13_lv_nmos | 10/2 | sf | 47.54 | 48.07 | 0.4490 | 0.4504 | 0.4515 | -2.6 | -1.2 | 4.7 |
| sg13_lv_nmos | 10/10 | sf | 46.61 | 47.37 | 0.4135 | 0.4155 | 0.4110 | +2.5 | +4.5 | 1.5 |
| sg13_lv_nmos | 2/4 | fs | 46.71 | 48.09 | 0.4263 | 0.4299 | 0.4275 | -1.3 | +2.4 | 3.1 |
| sg13_lv_nmos | 10/2 | fs | 46.47 | 46.97 | 0.4111 | 0.4124 | 0.4131 | -1.9 | -0.6 | 4.4 |
| sg13_lv_nmos | 10/10 | fs | 45.72 | 46.48 | 0.3841 | 0.3862 | 0.3812 | +3.0 | +5.0 | 1.0 |
| sg13_lv_pmos | 2/4 | tt | 70.05 | 115.44 | 0.6309 | 0.7134 | 0.6666 | -35.8 | +46.8 | 107.6 |
| sg13_lv_pmos | 10/2 | tt | 66.83 | 105.27 | 0.6306 | 0.7037 | 0.6765 | -45.9 | +27.2 | 111.6 |
| sg13_lv_pmos | 10/10 | tt | 77.63 | 144.72 | 0.6469 | 0.7580 | 0.6707 | -23.8 | +87.3 | 107.5 |
| sg13_lv_pmos | 2/4 | ss | 65.88 | 105.78 | 0.6679 | 0.7435 | 0.6995 | -31.5 | +44.0 | 103.6 |
| sg13_lv_pmos | 10/2 | ss | 63.04 | 96.85 | 0.6671 | 0.7338 | 0.7074 | -40.3 | +26.4 | 107.4 |
| sg13_lv_pmos | 10/10 | ss | 72.34 | 130.75 | 0.6811 | 0.7825 | 0.7022 | -21.1 | +80.3 | 103.3 |
| sg13_lv_pmos | 2/4 | ff | 72.88 | 122.47 | 0.5891 | 0.6771 | 0.6288 | -39.7 | +48.3 | 110.7 |
| sg13_lv_pmos | 10/2 | ff | 69.56 | 111.80 | 0.5905 | 0.6688 | 0.6412 | -50.7 | +27.6 | 114.8 |
| sg13_lv_pmos | 10/10 | ff | 80.35 | 152.76 | 0.6069 | 0.7244 | 0.6348 | -27.9 | +89.6 | 110.6 |
| sg13_lv_pmos | 2/4 | sf | 71.51 | 119.01 | 0.6100 | 0.6952 | 0.6475 | -37.5 | +47.7 | 109.1 |
| sg13_lv_pmos | 10/2 | sf | 68.20 | 108.51 | 0.6105 | 0.6861 | 0.6586 | -48.1 | +27.5 | 113.2 |
| sg13_lv_pmos | 10/10 | sf | 79.16 | 149.09 | 0.6270 | 0.7414 | 0.6525 | -25.5 | +88.9 | 109.0 |
| sg13_lv_pmos | 2/4 | fs | 67.92 | 110.48 | 0.6493 | 0.7282 | 0.6827 | -33.5 | +45.5 | 105.5 |
| sg13_lv_pmos | 10/2 | fs | 64.88 | 100.93 | 0.6487 | 0.7186 | 0.6917 | -42.9 | +26.9 | 109.4 |
| sg13_lv_pmos | 10/10 | fs | 74.98 | 137.68 | 0.6639 | 0.7701 | 0.6861 | -22.2 | +84.0 | 105.4 |

### GZTC point

| device | W/L (um) | corner | i_fgz | i_fgz re-derived | VGGZ (V) | VGGZ re-derived (V) | crossing (V) | error (mV) | error re-derived (mV) | spread (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13_lv_nmos | 2/4 | tt | 19.66 | 14.08 | 0.3531 | 0.3257 | 0.3236 | +29.4 | +2.0 | 31.7 |
| sg13_lv_nmos | 10/2 | tt | 19.60 | 13.81 | 0.3386 | 0.3101 | 0.3092 | +29.4 | +0.9 | 32.6 |
| sg13_lv_nmos | 10/10 | tt | 19.32 | 13.64 | 0.3086 | 0.2805 | 0.2773 | +31.4 | +3.3 | 31.0 |
| sg13_lv_nmos | 2/4 | ss | 20.02 | 14.38 | 0.3908 | 0.3635 | 0.3620 | +28.8 | +1.5 | 31.9 |
| sg13_lv_nmos | 10/2 | ss | 19.99 | 14.13 | 0.3765 | 0.3482 | 0.3477 | +28.8 | +0.5 | 32.6 |
| sg13_lv_nmos | 10/10 | ss | 19.62 | 13.89 | 0.3376 | 0.3096 | 0.3067 | +30.9 | +2.9 | 31.3 |
| sg13_lv_nmos | 2/4 | ff | 19.32 | 13.80 | 0.3168 | 0.2894 | 0.2868 | +30.1 | +2.7 | 31.3 |
| sg13_lv_nmos | 10/2 | ff | 19.25 | 13.52 | 0.3024 | 0.2739 | 0.2724 | +30.1 | +1.5 | 32.3 |
| sg13_lv_nmos | 10/10 | ff | 19.00 | 13.40 | 0.2807 | 0.2527 | 0.2488 | +31.9 | +3.9 | 30.6 |
| sg13_lv_nmos | 2/4 | sf | 19.84 | 14.23 | 0.3719 | 0.3445 | 0.3428 | +29.1 | +1.8 | 31.8 |
| sg13_lv_nmos | 10/2 | sf | 19.80 | 13.97 | 0.3575 | 0.3291 | 0.3284 | +29.1 | +0.7 | 32.6 |
| sg13_lv_nmos | 10/10 | sf | 19.47 | 13.77 | 0.3231 | 0.2950 | 0.2919 | +31.1 | +3.1 | 31.1 |
| sg13_lv_nmos | 2/4 | fs | 19.49 | 13.94 | 0.3349 | 0.3075 | 0.3052 | +29.7 | +2.3 | 31.5 |
| sg13_lv_nmos | 10/2 | fs | 19.43 | 13.67 | 0.3205 | 0.2920 | 0.2908 | +29.7 | +1.2 | 32.4 |
| sg13_lv_nmos | 10/10 | fs | 19.16 | 13.52 | 0.2946 | 0.2666 | 0.2630 | +31.6 | +3.5 | 30.8 |
| sg13_lv_pmos | 2/4 | tt | 26.49 | 30.24 | 0.5136 | 0.5269 | 0.4944 | +19.2 | +32.5 | 34.3 |
| sg13_lv_pmos | 10/2 | tt | 25.56 | 27.84 | 0.5163 | 0.5248 | 0.5010 | +15.3 | +23.8 | 36.4 |
| sg13_lv_pmos | 10/10 | tt | 28.59 | 36.99 | 0.5215 | 0.5489 | 0.4970 | +24.6 | +52.0 | 34.4 |
| sg13_lv_pmos | 2/4 | ss | 25.22 | 27.91 | 0.5551 | 0.5650 | 0.5352 | +19.9 | +29.7 | 33.0 |
| sg13_lv_pmos | 10/2 | ss | 24.39 | 25.79 | 0.5569 | 0.5622 | 0.5403 | +16.6 | +22.0 | 35.0 |
| sg13_lv_pmos | 10/10 | ss | 27.02 | 33.69 | 0.5611 | 0.5838 | 0.5368 | +24.3 | +47.0 | 33.0 |
| sg13_lv_pmos | 2/4 | ff | 27.33 | 31.92 | 0.4688 | 0.4847 | 0.4500 | +18.7 | +34.6 | 35.1 |
| sg13_lv_pmos | 10/2 | ff | 26.38 | 29.41 | 0.4731 | 0.4840 | 0.4588 | +14.3 | +25.3 | 37.2 |
| sg13_lv_pmos | 10/10 | ff | 29.37 | 38.86 | 0.4784 | 0.5089 | 0.4542 | +24.3 | +54.7 | 35.2 |
| sg13_lv_pmos | 2/4 | sf | 26.93 | 31.09 | 0.4912 | 0.5057 | 0.4721 | +19.0 | +33.6 | 34.7 |
| sg13_lv_pmos | 10/2 | sf | 25.97 | 28.62 | 0.4947 | 0.5043 | 0.4798 | +14.9 | +24.5 | 36.8 |
| sg13_lv_pmos | 10/10 | sf | 29.03 | 38.01 | 0.5000 | 0.5290 | 0.4755 | +24.5 | +53.5 | 34.8 |
| sg13_lv_pmos | 2/4 | fs | 25.85 | 29.04 | 0.5343 | 0.5458 | 0.5147 | +19.6 | +31.1 | 33.6 |
| sg13_lv_pmos | 10/2 | fs | 24.96 | 26.79 | 0.5365 | 0.5434 | 0.5205 | +16.0 | +22.9 | 35.7 |
| sg13_lv_pmos | 10/10 | fs | 27.81 | 35.33 | 0.5412 | 0.5663 | 0.5168 | +24.5 | +49.6 | 33.7 |

### ZTC current

| device | W/L (um) | corner | IDZ (uA) | IDZ re-derived (uA) | ID at crossing (uA) |
|---|---|---|---|---|---|
| sg13_lv_nmos | 2/4 | tt | 4.700 | 4.839 | 4.762 |
| sg13_lv_nmos | 10/2 | tt | 47.673 | 48.195 | 48.186 |
| sg13_lv_nmos | 10/10 | tt | 9.477 | 9.631 | 9.291 |
| sg13_lv_nmos | 2/4 | ss | 4.564 | 4.701 | 4.658 |
| sg13_lv_nmos | 10/2 | ss | 46.170 | 46.701 | 46.984 |
| sg13_lv_nmos | 10/10 | ss | 9.233 | 9.385 | 9.104 |
| sg13_lv_nmos | 2/4 | ff | 4.839 | 4.983 | 4.863 |
| sg13_lv_nmos | 10/2 | ff | 49.137 | 49.657 | 49.240 |
| sg13_lv_nmos | 10/10 | ff | 9.747 | 9.920 | 9.484 |
| sg13_lv_nmos | 2/4 | sf | 4.631 | 4.769 | 4.709 |
| sg13_lv_nmos | 10/2 | sf | 46.917 | 47.445 | 47.578 |
| sg13_lv_nmos | 10/10 | sf | 9.353 | 9.505 | 9.196 |
| sg13_lv_nmos | 2/4 | fs | 4.768 | 4.909 | 4.812 |
| sg13_lv_nmos | 10/2 | fs | 48.392 | 48.911 | 48.704 |
| sg13_lv_nmos | 10/10 | fs | 9.607 | 9.766 | 9.386 |
| sg13_lv_pmos | 2/4 | tt | 1.908 | 3.144 | 2.401 |
| sg13_lv_pmos | 10/2 | tt | 17.470 | 27.520 | 23.146 |
| sg13_lv_pmos | 10/10 | tt | 3.875 | 7.223 | 4.527 |
| sg13_lv_pmos | 2/4 | ss | 1.729 | 2.776 | 2.164 |
| sg13_lv_pmos | 10/2 | ss | 15.887 | 24.408 | 20.813 |
| sg13_lv_pmos | 10/10 | ss | 3.478 | 6.288 | 4.081 |
| sg13_lv_pmos | 2/4 | ff | 2.078 | 3.492 | 2.626 |
| sg13_lv_pmos | 10/2 | ff | 19.005 | 30.544 | 25.403 |
| sg13_lv_pmos | 10/10 | ff | 4.221 | 8.024 | 4.951 |
| sg13_lv_pmos | 2/4 | sf | 1.991 | 3.313 | 2.509 |
| sg13_lv_pmos | 10/2 | sf | 18.214 | 28.979 | 24.229 |
| sg13_lv_pmos | 10/10 | sf | 4.045 | 7.619 | 4.731 |
| sg13_lv_pmos | 2/4 | fs | 1.815 | 2.952 | 2.277 |
| sg13_lv_pmos | 10/2 | fs | 16.650 | 25.899 | 21.924 |
| sg13_lv_pmos | 10/10 | fs | 3.670 | 6.738 | 4.294 |

### Largest errors

| device | figure | error (mV) | where |
|---|---|---|---|
| sg13_lv_nmos | vgz_error | +3.3 | 10/10 um ff |
| sg13_lv_nmos | vgz_rederived_error | +5.4 | 10/10 um ff |
| sg13_lv_nmos | vggz_error | +31.9 | 10/10 um ff |
| sg13_lv_nmos | vggz_rederived_error | +3.9 | 10/10 um ff |
| sg13_lv_pmos | vgz_error | -50.7 | 10/2 um ff |
| sg13_lv_pmos | vgz_rederived_error | +89.6 | 10/10 um ff |
| sg13_lv_pmos | vggz_error | +24.6 | 10/10 um tt |
| sg13_lv_pmos | vggz_rederived_error | +54.7 | 10/10 um ff |


## Rule meter

The rule meter measures two of the kit's rules on a layout and prints the margin of each. It reads
the cell's shapes flat with `klayout.db`, runs with `$PYTHON_EXE` from the project's root, and is
run by `make rulemeter` on every layout that the Makefile builds. `make check` runs that step before
`signoff run` and stops when it fails.

    PYTHONPATH=. $PYTHON_EXE layout/rulemeter.py build/gds/ztc_iref.gds [--cell ztc_iref]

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
