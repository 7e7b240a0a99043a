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

`ztc size --device sg13_lv_nmos --current 5e-6 --length 4 --finger-width 2.1 --level ztc --corner tt`
gave W = 2.1 um in one finger (2.06 um before rounding), a predicted VGZ of 0.4484 V and IDZ of
5.09 uA, and a simulated VGZ of 0.4457 V and IDZ of 4.99 uA. On 2026-12-25 at commit 7c077f7,
`ztc size --device sg13_lv_nmos --current 5e-6 --length 4 --finger-width 1 --level ztc --corner tt`
drew two 1 um fingers, and its prediction lay 3.7 mV and 2.8 % above the simulated device (VGZ
0.4603 against 0.4566 V, IDZ 5.10 against 4.96 uA). The same command with `--device sg13_lv_pmos`
drew three fingers and missed by 48 mV and 32 % (VGZ 0.7090 against 0.6609 V, IDZ 4.90 against
3.72 uA), a listed miss like its crossing (design review R8).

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

The tables below are copied from the report that `ztc report` wrote after `make kit` on 2026-12-24 at commit 4ee375f
(ngspice 45, the kit's models under /opt/pdk, 8 cores). The errors are the predicted gate voltage
minus the crossing of the -40 C and 125 C curves, and the spread is the range of the -40/125,
-40/27 and 27/125 C crossings.

- NMOS: both ZTC forms fall within the 10 mV tolerance at every corner and size (printed -2.8 to
  +3.3 mV, re-derived -1.4 to +5.3 mV). For GZTC the printed Eq. 2.94 lies 29 to 32 mV above the gm
  crossing, and the re-derived form within 4 mV. The kit check therefore favours the re-derived
  GZTC form; for ZTC the two forms do equally well.
- PMOS: the curves do not meet in one point (spread 103 to 115 mV), and both forms miss at every
  corner and size. These are listed misses in the tests, with their figures.
- The pool ran the default table in 2.2 s against 16.3 s as a serial loop on 8 cores, a ratio of
  7.4 (`make bench` on 2026-12-24).

### Extracted parameters

| device | W/L (um) | corner | n | VT0 (V) | IS (nA) | IS per square (nA) | alpha_VT0 (mV/K) | alpha_mu |
|---|---|---|---|---|---|---|---|---|
| sg13_lv_nmos | 2/4 | tt | 1.2166 | 0.2327 | 99.02 | 198.05 | -0.671 | -1.880 |
| sg13_lv_nmos | 10/2 | tt | 1.2135 | 0.2193 | 1017.09 | 203.42 | -0.688 | -1.958 |
| sg13_lv_nmos | 10/10 | tt | 1.2099 | 0.1909 | 205.37 | 205.37 | -0.674 | -1.937 |
| sg13_lv_nmos | 2/4 | ss | 1.2133 | 0.2691 | 94.10 | 188.19 | -0.677 | -1.877 |
| sg13_lv_nmos | 10/2 | ss | 1.2065 | 0.2562 | 961.66 | 192.33 | -0.693 | -1.956 |
| sg13_lv_nmos | 10/10 | ss | 1.2082 | 0.2185 | 195.74 | 195.74 | -0.680 | -1.932 |
| sg13_lv_nmos | 2/4 | ff | 1.2177 | 0.1980 | 104.25 | 208.51 | -0.663 | -1.883 |
| sg13_lv_nmos | 10/2 | ff | 1.2155 | 0.1845 | 1071.16 | 214.23 | -0.681 | -1.960 |
| sg13_lv_nmos | 10/10 | ff | 1.2108 | 0.1645 | 215.86 | 215.86 | -0.665 | -1.938 |
| sg13_lv_nmos | 2/4 | sf | 1.2149 | 0.2509 | 96.51 | 193.01 | -0.674 | -1.879 |
| sg13_lv_nmos | 10/2 | sf | 1.2100 | 0.2377 | 988.76 | 197.75 | -0.690 | -1.957 |
| sg13_lv_nmos | 10/10 | sf | 1.2087 | 0.2046 | 200.27 | 200.27 | -0.677 | -1.935 |
| sg13_lv_nmos | 2/4 | fs | 1.2169 | 0.2153 | 101.53 | 203.06 | -0.667 | -1.882 |
| sg13_lv_nmos | 10/2 | fs | 1.2145 | 0.2019 | 1043.27 | 208.65 | -0.685 | -1.960 |
| sg13_lv_nmos | 10/10 | fs | 1.2104 | 0.1777 | 210.53 | 210.53 | -0.670 | -1.941 |
| sg13_lv_pmos | 2/4 | tt | 1.2074 | 0.3667 | 27.09 | 54.17 | -0.410 | -0.780 |
| sg13_lv_pmos | 10/2 | tt | 1.2149 | 0.3726 | 261.91 | 52.38 | -0.428 | -0.859 |
| sg13_lv_pmos | 10/10 | tt | 1.2091 | 0.3668 | 49.63 | 49.63 | -0.371 | -0.626 |
| sg13_lv_pmos | 2/4 | ss | 1.2056 | 0.4131 | 26.10 | 52.19 | -0.412 | -0.824 |
| sg13_lv_pmos | 10/2 | ss | 1.2120 | 0.4179 | 252.11 | 50.42 | -0.429 | -0.898 |
| sg13_lv_pmos | 10/10 | ss | 1.2072 | 0.4122 | 47.81 | 47.81 | -0.374 | -0.670 |
| sg13_lv_pmos | 2/4 | ff | 1.2108 | 0.3183 | 28.35 | 56.71 | -0.407 | -0.748 |
| sg13_lv_pmos | 10/2 | ff | 1.2182 | 0.3259 | 273.70 | 54.74 | -0.426 | -0.827 |
| sg13_lv_pmos | 10/10 | ff | 1.2152 | 0.3205 | 52.42 | 52.42 | -0.372 | -0.615 |
| sg13_lv_pmos | 2/4 | sf | 1.2088 | 0.3425 | 27.68 | 55.36 | -0.409 | -0.763 |
| sg13_lv_pmos | 10/2 | sf | 1.2164 | 0.3492 | 267.56 | 53.51 | -0.427 | -0.844 |
| sg13_lv_pmos | 10/10 | sf | 1.2111 | 0.3435 | 50.83 | 50.83 | -0.371 | -0.615 |
| sg13_lv_pmos | 2/4 | fs | 1.2063 | 0.3899 | 26.57 | 53.14 | -0.411 | -0.802 |
| sg13_lv_pmos | 10/2 | fs | 1.2136 | 0.3952 | 257.09 | 51.42 | -0.428 | -0.879 |
| sg13_lv_pmos | 10/10 | fs | 1.2079 | 0.3895 | 48.67 | 48.67 | -0.372 | -0.646 |

### ZTC point

| device | W/L (um) | corner | i_fz | i_fz re-derived | VGZ (V) | VGZ re-derived (V) | crossing (V) | error (mV) | error re-derived (mV) | spread (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13_lv_nmos | 2/4 | tt | 47.58 | 49.10 | 0.4453 | 0.4492 | 0.4465 | -1.2 | +2.7 | 3.4 |
| sg13_lv_nmos | 10/2 | tt | 46.92 | 47.43 | 0.4297 | 0.4310 | 0.4320 | -2.3 | -1.0 | 4.6 |
| sg13_lv_nmos | 10/10 | tt | 46.28 | 47.05 | 0.3989 | 0.4009 | 0.3959 | +3.0 | +5.0 | 1.3 |
| sg13_lv_nmos | 2/4 | ss | 48.63 | 50.21 | 0.4839 | 0.4880 | 0.4857 | -1.8 | +2.3 | 3.7 |
| sg13_lv_nmos | 10/2 | ss | 48.07 | 48.62 | 0.4684 | 0.4698 | 0.4712 | -2.8 | -1.4 | 4.8 |
| sg13_lv_nmos | 10/10 | ss | 47.28 | 48.11 | 0.4288 | 0.4310 | 0.4262 | +2.6 | +4.7 | 1.7 |
| sg13_lv_nmos | 2/4 | ff | 46.51 | 47.97 | 0.4079 | 0.4118 | 0.4086 | -0.7 | +3.2 | 2.8 |
| sg13_lv_nmos | 10/2 | ff | 45.92 | 46.40 | 0.3926 | 0.3938 | 0.3942 | -1.6 | -0.3 | 4.1 |
| sg13_lv_nmos | 10/10 | ff | 45.20 | 45.94 | 0.3697 | 0.3717 | 0.3665 | +3.3 | +5.3 | 0.8 |
| sg13_lv_nmos | 2/4 | sf | 48.11 | 49.66 | 0.4646 | 0.4686 | 0.4661 | -1.5 | +2.5 | 3.6 |
| sg13_lv_nmos | 10/2 | sf | 47.50 | 48.02 | 0.4490 | 0.4503 | 0.4515 | -2.6 | -1.2 | 4.7 |
| sg13_lv_nmos | 10/10 | sf | 46.81 | 47.61 | 0.4138 | 0.4159 | 0.4110 | +2.8 | +4.9 | 1.5 |
| sg13_lv_nmos | 2/4 | fs | 47.06 | 48.56 | 0.4266 | 0.4305 | 0.4275 | -1.0 | +3.0 | 3.1 |
| sg13_lv_nmos | 10/2 | fs | 46.43 | 46.92 | 0.4111 | 0.4124 | 0.4131 | -1.9 | -0.6 | 4.4 |
| sg13_lv_nmos | 10/10 | fs | 45.72 | 46.43 | 0.3843 | 0.3862 | 0.3812 | +3.1 | +5.0 | 1.0 |
| sg13_lv_pmos | 2/4 | tt | 71.22 | 118.07 | 0.6326 | 0.7166 | 0.6666 | -34.1 | +50.0 | 107.6 |
| sg13_lv_pmos | 10/2 | tt | 66.82 | 105.19 | 0.6307 | 0.7037 | 0.6765 | -45.8 | +27.1 | 111.6 |
| sg13_lv_pmos | 10/10 | tt | 79.20 | 148.79 | 0.6492 | 0.7627 | 0.6707 | -21.5 | +92.0 | 107.5 |
| sg13_lv_pmos | 2/4 | ss | 67.00 | 108.28 | 0.6696 | 0.7468 | 0.6995 | -29.9 | +47.3 | 103.6 |
| sg13_lv_pmos | 10/2 | ss | 63.52 | 97.99 | 0.6681 | 0.7358 | 0.7074 | -39.3 | +28.3 | 107.3 |
| sg13_lv_pmos | 10/10 | ss | 73.75 | 134.36 | 0.6833 | 0.7869 | 0.7022 | -18.9 | +84.7 | 103.3 |
| sg13_lv_pmos | 2/4 | ff | 74.17 | 125.45 | 0.5910 | 0.6807 | 0.6288 | -37.8 | +51.9 | 110.7 |
| sg13_lv_pmos | 10/2 | ff | 69.38 | 111.27 | 0.5903 | 0.6680 | 0.6412 | -51.0 | +26.8 | 114.8 |
| sg13_lv_pmos | 10/10 | ff | 80.42 | 152.41 | 0.6067 | 0.7234 | 0.6348 | -28.1 | +88.6 | 110.5 |
| sg13_lv_pmos | 2/4 | sf | 72.75 | 121.82 | 0.6118 | 0.6987 | 0.6475 | -35.7 | +51.2 | 109.1 |
| sg13_lv_pmos | 10/2 | sf | 68.03 | 108.01 | 0.6103 | 0.6854 | 0.6587 | -48.4 | +26.7 | 113.2 |
| sg13_lv_pmos | 10/10 | sf | 80.56 | 152.70 | 0.6290 | 0.7454 | 0.6525 | -23.5 | +92.9 | 109.0 |
| sg13_lv_pmos | 2/4 | fs | 69.08 | 113.08 | 0.6510 | 0.7315 | 0.6828 | -31.8 | +48.8 | 105.5 |
| sg13_lv_pmos | 10/2 | fs | 65.11 | 101.46 | 0.6493 | 0.7196 | 0.6917 | -42.3 | +27.9 | 109.4 |
| sg13_lv_pmos | 10/10 | fs | 76.56 | 141.80 | 0.6663 | 0.7751 | 0.6861 | -19.8 | +89.0 | 105.4 |

### GZTC point

| device | W/L (um) | corner | i_fgz | i_fgz re-derived | VGGZ (V) | VGGZ re-derived (V) | crossing (V) | error (mV) | error re-derived (mV) | spread (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13_lv_nmos | 2/4 | tt | 19.79 | 14.21 | 0.3532 | 0.3260 | 0.3236 | +29.5 | +2.3 | 31.7 |
| sg13_lv_nmos | 10/2 | tt | 19.59 | 13.79 | 0.3386 | 0.3101 | 0.3092 | +29.4 | +0.9 | 32.6 |
| sg13_lv_nmos | 10/10 | tt | 19.36 | 13.68 | 0.3088 | 0.2808 | 0.2773 | +31.5 | +3.5 | 31.0 |
| sg13_lv_nmos | 2/4 | ss | 20.15 | 14.52 | 0.3909 | 0.3638 | 0.3620 | +28.9 | +1.9 | 31.9 |
| sg13_lv_nmos | 10/2 | ss | 19.98 | 14.12 | 0.3766 | 0.3482 | 0.3477 | +28.8 | +0.5 | 32.6 |
| sg13_lv_nmos | 10/10 | ss | 19.70 | 13.97 | 0.3377 | 0.3098 | 0.3067 | +31.0 | +3.1 | 31.3 |
| sg13_lv_nmos | 2/4 | ff | 19.42 | 13.91 | 0.3169 | 0.2897 | 0.2868 | +30.1 | +2.9 | 31.3 |
| sg13_lv_nmos | 10/2 | ff | 19.24 | 13.51 | 0.3025 | 0.2739 | 0.2724 | +30.1 | +1.5 | 32.3 |
| sg13_lv_nmos | 10/10 | ff | 18.98 | 13.38 | 0.2808 | 0.2527 | 0.2488 | +32.0 | +3.9 | 30.6 |
| sg13_lv_nmos | 2/4 | sf | 19.97 | 14.37 | 0.3720 | 0.3449 | 0.3428 | +29.2 | +2.1 | 31.8 |
| sg13_lv_nmos | 10/2 | sf | 19.78 | 13.96 | 0.3575 | 0.3291 | 0.3284 | +29.1 | +0.7 | 32.6 |
| sg13_lv_nmos | 10/10 | sf | 19.54 | 13.83 | 0.3232 | 0.2952 | 0.2919 | +31.3 | +3.3 | 31.1 |
| sg13_lv_nmos | 2/4 | fs | 19.61 | 14.07 | 0.3350 | 0.3078 | 0.3052 | +29.8 | +2.6 | 31.5 |
| sg13_lv_nmos | 10/2 | fs | 19.42 | 13.65 | 0.3206 | 0.2920 | 0.2908 | +29.8 | +1.2 | 32.4 |
| sg13_lv_nmos | 10/10 | fs | 19.16 | 13.51 | 0.2948 | 0.2667 | 0.2630 | +31.7 | +3.6 | 30.8 |
| sg13_lv_pmos | 2/4 | tt | 26.85 | 30.87 | 0.5144 | 0.5285 | 0.4944 | +20.0 | +34.1 | 34.3 |
| sg13_lv_pmos | 10/2 | tt | 25.55 | 27.82 | 0.5164 | 0.5248 | 0.5010 | +15.4 | +23.8 | 36.4 |
| sg13_lv_pmos | 10/10 | tt | 29.05 | 37.95 | 0.5226 | 0.5512 | 0.4970 | +25.6 | +54.3 | 34.4 |
| sg13_lv_pmos | 2/4 | ss | 25.56 | 28.51 | 0.5559 | 0.5666 | 0.5352 | +20.6 | +31.3 | 33.0 |
| sg13_lv_pmos | 10/2 | ss | 24.54 | 26.07 | 0.5575 | 0.5633 | 0.5403 | +17.2 | +23.0 | 35.0 |
| sg13_lv_pmos | 10/10 | ss | 27.45 | 34.55 | 0.5621 | 0.5860 | 0.5368 | +25.3 | +49.2 | 33.0 |
| sg13_lv_pmos | 2/4 | ff | 27.72 | 32.63 | 0.4697 | 0.4865 | 0.4500 | +19.6 | +36.4 | 35.1 |
| sg13_lv_pmos | 10/2 | ff | 26.33 | 29.29 | 0.4730 | 0.4837 | 0.4588 | +14.3 | +24.9 | 37.2 |
| sg13_lv_pmos | 10/10 | ff | 29.40 | 38.79 | 0.4783 | 0.5084 | 0.4542 | +24.1 | +54.2 | 35.2 |
| sg13_lv_pmos | 2/4 | sf | 27.30 | 31.77 | 0.4920 | 0.5074 | 0.4721 | +19.8 | +35.3 | 34.7 |
| sg13_lv_pmos | 10/2 | sf | 25.92 | 28.50 | 0.4946 | 0.5040 | 0.4798 | +14.8 | +24.2 | 36.8 |
| sg13_lv_pmos | 10/10 | sf | 29.44 | 38.86 | 0.5009 | 0.5309 | 0.4755 | +25.4 | +55.4 | 34.8 |
| sg13_lv_pmos | 2/4 | fs | 26.20 | 29.67 | 0.5351 | 0.5474 | 0.5147 | +20.4 | +32.7 | 33.6 |
| sg13_lv_pmos | 10/2 | fs | 25.03 | 26.92 | 0.5369 | 0.5440 | 0.5205 | +16.4 | +23.5 | 35.7 |
| sg13_lv_pmos | 10/10 | fs | 28.27 | 36.30 | 0.5424 | 0.5687 | 0.5168 | +25.6 | +52.0 | 33.7 |

### ZTC current

| device | W/L (um) | corner | IDZ (uA) | IDZ re-derived (uA) | ID at crossing (uA) |
|---|---|---|---|---|---|
| sg13_lv_nmos | 2/4 | tt | 4.711 | 4.862 | 4.763 |
| sg13_lv_nmos | 10/2 | tt | 47.725 | 48.236 | 48.190 |
| sg13_lv_nmos | 10/10 | tt | 9.505 | 9.662 | 9.291 |
| sg13_lv_nmos | 2/4 | ss | 4.576 | 4.725 | 4.658 |
| sg13_lv_nmos | 10/2 | ss | 46.229 | 46.754 | 46.987 |
| sg13_lv_nmos | 10/10 | ss | 9.254 | 9.418 | 9.105 |
| sg13_lv_nmos | 2/4 | ff | 4.849 | 5.001 | 4.864 |
| sg13_lv_nmos | 10/2 | ff | 49.191 | 49.698 | 49.244 |
| sg13_lv_nmos | 10/10 | ff | 9.757 | 9.916 | 9.485 |
| sg13_lv_nmos | 2/4 | sf | 4.642 | 4.792 | 4.710 |
| sg13_lv_nmos | 10/2 | sf | 46.966 | 47.482 | 47.582 |
| sg13_lv_nmos | 10/10 | sf | 9.375 | 9.536 | 9.197 |
| sg13_lv_nmos | 2/4 | fs | 4.779 | 4.930 | 4.812 |
| sg13_lv_nmos | 10/2 | fs | 48.442 | 48.950 | 48.708 |
| sg13_lv_nmos | 10/10 | fs | 9.625 | 9.774 | 9.386 |
| sg13_lv_pmos | 2/4 | tt | 1.929 | 3.198 | 2.401 |
| sg13_lv_pmos | 10/2 | tt | 17.500 | 27.550 | 23.146 |
| sg13_lv_pmos | 10/10 | tt | 3.931 | 7.384 | 4.527 |
| sg13_lv_pmos | 2/4 | ss | 1.748 | 2.826 | 2.164 |
| sg13_lv_pmos | 10/2 | ss | 16.013 | 24.705 | 20.813 |
| sg13_lv_pmos | 10/10 | ss | 3.526 | 6.424 | 4.081 |
| sg13_lv_pmos | 2/4 | ff | 2.103 | 3.557 | 2.626 |
| sg13_lv_pmos | 10/2 | ff | 18.989 | 30.453 | 25.404 |
| sg13_lv_pmos | 10/10 | ff | 4.216 | 7.990 | 4.951 |
| sg13_lv_pmos | 2/4 | sf | 2.014 | 3.372 | 2.509 |
| sg13_lv_pmos | 10/2 | sf | 18.201 | 28.898 | 24.230 |
| sg13_lv_pmos | 10/10 | sf | 4.095 | 7.762 | 4.731 |
| sg13_lv_pmos | 2/4 | fs | 1.835 | 3.004 | 2.277 |
| sg13_lv_pmos | 10/2 | fs | 16.739 | 26.085 | 21.925 |
| sg13_lv_pmos | 10/10 | fs | 3.726 | 6.901 | 4.294 |

### Largest errors

| device | figure | error (mV) | where |
|---|---|---|---|
| sg13_lv_nmos | vgz_error | +3.3 | 10/10 um ff |
| sg13_lv_nmos | vgz_rederived_error | +5.3 | 10/10 um ff |
| sg13_lv_nmos | vggz_error | +32.0 | 10/10 um ff |
| sg13_lv_nmos | vggz_rederived_error | +3.9 | 10/10 um ff |
| sg13_lv_pmos | vgz_error | -51.0 | 10/2 um ff |
| sg13_lv_pmos | vgz_rederived_error | +92.9 | 10/10 um sf |
| sg13_lv_pmos | vggz_error | +25.6 | 10/10 um tt |
| sg13_lv_pmos | vggz_rederived_error | +55.4 | 10/10 um sf |

