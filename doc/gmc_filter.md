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
  50 mV, and it raised f0 at 125 C by 5 % at low codes.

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
  and the copies add their own slope, so the first-order mix is 28 % high. A scan of the mix at the
  schematic level (outside the project) showed the same optimum in f0 itself: at 61 % f0 varied by
  47 to 142 ppm/C over -40 to 125 C at the six corners after the trim, at 72 % by 150 to 278 ppm/C.
- `tests/test_gmc_filter_sizes.py` holds the drawn pair to `ztc size` and the simulated tail slope
  to the tool's TC_IGZ, both within 5 %. The first-order mix against the drawn one is a listed miss
  in the same file.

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
