# rom_sense: 16 x 16 NOR ROM bitline sense path

The ROM holds 16 words of 16 bits in a NOR array of single-transistor cells. A word is read by
precharging the bitlines, raising one word line and letting each bitline's cell compete with a
reference current that a copy of the ZTC reference's output sets. A latch per bitline captures the
result on Q while SAE is high and holds it after SAE falls.

| port | direction | use |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| WL[15:0] | input | word lines, one-hot during a read |
| PRE | input | bitline precharge, active low |
| SAE | input | sense enable; Q follows the bitline while it is high and holds after it falls |
| Q[15:0] | output | the word read |
| TRIM[4:0] | input | the reference's trim code |

## Operation

- The bitcell is one `sg13_lv_nmos` of 0.15/0.13 um with its gate on WL[w] and its source on VSS.
  A 0 is a cell whose drain contacts bitline BLb; a 1 is the same cell without that contact.
  `cells/rom_sense/pattern.txt` holds the pattern, line w for word w and its leftmost character
  for Q[15]. The layout script draws the contacts from it, and `cells/rom_sense/netlist.py`
  writes the netlist for LVS from it, with the reference's subcircuit copied in.
- The pattern holds a 1 and fifteen 0s on bitline 0 (word 7 is its 1), checkerboard words 0 to 7
  and diagonal words 8 to 15 on the other bitlines, so every bitline holds 0s and 1s. Reading
  word 7 on bitline 0 is the worst leakage case, and reading a 0 there the slowest discharge,
  because its fifteen contacted drains load the bitline most.
- An instance of `ztc_iref` drives XRN0, whose copy XRN1 feeds the PMOS diode XRP0 (4.79/1 um).
  Each bitline has a copy XRC of that diode, which holds the bitline at VDD against leakage and
  loses to a 0-cell. The reads use the untrimmed reference at code 16, as a die does before its
  trim is applied.
- While PRE is low the bitlines charge to VDD. Then PRE rises, one word line and SAE rise
  together, and a 0-cell pulls its bitline low within a few hundred picoseconds. The clocked
  inverter passes the bitline to the latch node while SAE is high, and Q follows it. When SAE
  falls, the clocked feedback inverter holds Q.

## Currents

- The reference at code 16 spans 3.70 to 6.89 uA over the corners (row iref_corners of the
  ztc_iref design notes), and the two mirror stages raise it by up to 10 % at the bitline
  (5.55 against 5.09 uA at tt and 27 C, because XRN1 works at 0.69 V of VDS against XRN0's 0.40 V).
- A minimum cell pulls 39.1 uA at ss, 1.08 V and 125 C with its drain at VDD/2, the sense
  inverter's threshold, and 45.3 uA with its drain at VDD; it is weakest hot (design review G3).
  The least cell current is 5.2 times the greatest reference current of 7.6 uA.
- Fifteen off cells leak 33 nA at ff, 1.32 V and 125 C with the bitline at VDD, which the least
  reference of 3.3 uA exceeds 100 times.
- `tests/test_rom_sense_sizes.py` holds the drawn sense mirror to `ztc mirror --device
  sg13_lv_pmos --sigma-ratio 0.02 --current 5u --level if=20 --length 1` (W 4.79 um, L 1 um,
  an expected 1.6 % sigma of the current ratio) within 5 %, and simulates one drawn cell at the
  two worst conditions against the reference's span with a margin of 2.

## Pattern bench

`benches/rom_sense/pattern.sp` runs one transient that reads the 16 words in turn, 5 ns each:
precharge from 0.2 to 1.1 ns, word line and SAE from 1.2 ns, capture when SAE falls at 4.9 ns. It
then switches every bitline to a forcing source at VDD/2 and sweeps a word-select source, which
gives each bitline's reference current (no word raised) and each cell's current, and sweeps once
more with the bitlines at VDD for the leakage. `benches/rom_sense/pattern.py` compares the
captured words with the pattern file, which it reads with its own parser, and prints:

| figure | meaning |
|---|---|
| errors | bits read wrong over the 16 words; a missing word or an unreadable file is a failure, not a figure |
| t_access_ns | longest time from a word line's rise to the last crossing of a Q that reads right |
| sense_margin | least of the least 0-cell current over the greatest reference current and the least reference current over the greatest leakage of a bitline whose selected bit is 1 |

The cell current of that bench at slow_hot and 125 C (39.09 uA) and the leakage at fast_cold and
125 C (33.26 nA) agree with a second simulation of one kit device (39.09 uA, and 15 x 2.21 nA),
which `tests/test_rom_sense_sizes.py` also runs.

## Layout

![rom_sense layout](rom_sense_layout.png)

`make views` draws this picture from the layout that `make layout` builds.

## Specification after extraction

The tables below come from one `make check` run (`.ci/run` with CI=true and an empty HOME, signoff 1.6c) on a clean clone
of main at commit b765eff, on 2026-12-25, on six cores (`taskset -c 2-7`), on the netlist that
Magic extracted from the layout with parasitic capacitance. Its
`signoff run signoff/rom_sense.toml` gave SIGNOFF PASS in 283 s, and its faults check caught the
planted fault missing_contact (the drain contact of the cell of word 3 on bitline 0 removed from the
layout and the netlist, not from the pattern). The tables were written from that run by
`doc/figures.py build/signoff/rom_sense rom_sense --write=doc/rom_sense.md`, which also drew the
waveforms below.

Every row is met: the binding pattern row reads all 256 bits right at the six corners and at
-40, 27 and 125 C, and the 30 mismatch samples at the typical corner read them right too.

<!-- figures: summary -->
| row | limit | worst | unit | margin | where | status |
|---|---|---|---|---|---|---|
| pattern | max 0 | 0 | bits | 0 | typical temp=-40 | met |
| pattern_mismatch | max 0 | 0 | bits | 0 | typical sample 1 | met (stretch) |
| access_time | max 10 | 2.645 | ns | 7.355 | slow_hot temp=125 | met (stretch) |
| sense_margin | min 2 | 7.425 | 1 | 5.425 | slow_low_res temp=125 | met (stretch) |
| area | max 20000 | 1.972e+04 | um2 | 283.9 | the bounding box of rom_sense | met (stretch) |
| pattern_mismatch_held | max 0 | 0 | bits | 0 | typical sample 1 | met |
| access_time_held | max 10 | 2.645 | ns | 7.355 | slow_hot temp=125 | met |
| sense_margin_held | min 2 | 7.425 | 1 | 5.425 | slow_low_res temp=125 | met |
| area_held | max 20000 | 1.972e+04 | um2 | 283.9 | the bounding box of rom_sense | met |

<!-- figures: pattern -->
| where | errors | t_access_ns | sense_margin | i_cell_least_ua | i_ref_least_ua | i_ref_greatest_ua | i_leak_greatest_na | words_read |
|---|---|---|---|---|---|---|---|---|
| fast_cold_temp_-40 | 0 | 1.018 | 19.98 | 115.2 | 5.765 | 5.765 | 0.0533 | 16 |
| fast_cold_temp_125 | 0 | 1.143 | 16.41 | 93.95 | 5.719 | 5.725 | 33.26 | 16 |
| fast_cold_temp_27 | 0 | 1.085 | 18.44 | 105.9 | 5.743 | 5.743 | 0.7108 | 16 |
| fast_high_res_temp_-40 | 0 | 1.201 | 21.91 | 94.19 | 4.299 | 4.299 | 0.03883 | 16 |
| fast_high_res_temp_125 | 0 | 1.271 | 19.18 | 78.32 | 4.077 | 4.083 | 31.75 | 16 |
| fast_high_res_temp_27 | 0 | 1.256 | 20.67 | 87.47 | 4.231 | 4.231 | 0.6579 | 16 |
| fast_hot_low_temp_-40 | 0 | 1.459 | 13.63 | 73.33 | 5.381 | 5.381 | 0.03234 | 16 |
| fast_hot_low_temp_125 | 0 | 1.576 | 11.52 | 62.93 | 5.455 | 5.461 | 30.2 | 16 |
| fast_hot_low_temp_27 | 0 | 1.566 | 12.78 | 69.18 | 5.413 | 5.413 | 0.6174 | 16 |
| slow_hot_temp_-40 | 0 | 2.577 | 8.727 | 42.4 | 4.859 | 4.859 | 0.00578 | 16 |
| slow_hot_temp_125 | 0 | 2.645 | 7.799 | 39.09 | 5.012 | 5.012 | 0.3496 | 16 |
| slow_hot_temp_27 | 0 | 2.273 | 8.335 | 41.06 | 4.926 | 4.926 | 0.007841 | 16 |
| slow_low_res_temp_-40 | 0 | 1.8 | 8.998 | 58.97 | 6.553 | 6.553 | 0.007165 | 16 |
| slow_low_res_temp_125 | 0 | 2.164 | 7.425 | 51.59 | 6.948 | 6.949 | 0.3698 | 16 |
| slow_low_res_temp_27 | 0 | 1.823 | 8.333 | 55.76 | 6.692 | 6.692 | 0.009825 | 16 |
| typical_temp_-40 | 0 | 1.469 | 14.42 | 76.34 | 5.296 | 5.296 | 0.01256 | 16 |
| typical_temp_125 | 0 | 1.668 | 12.24 | 65.49 | 5.348 | 5.349 | 4.637 | 16 |
| typical_temp_27 | 0 | 1.476 | 13.5 | 71.8 | 5.318 | 5.318 | 0.06527 | 16 |

- The access time after extraction is 1.0 to 2.6 ns, against 0.2 to 0.4 ns on the schematic. The
  capture comes 3.7 ns after the word line, so the slowest read still has 1 ns in hand.
- The sense margin is least at slow_low_res and 125 C (7.4), where the reference is highest
  (6.95 uA) and the cells are slow.
- In one of the 30 mismatch samples (sample 9) the current sweep's first operating point needed
  ngspice's transient method after source stepping failed, which signoff notes; its figures lie
  among those of the other samples.

### Every row at every corner

<!-- figures: rows -->
| row | where | figure | unit | limit | margin | netlist |
|---|---|---|---|---|---|---|
| pattern | typical temp=-40 | 0 | bits | max 0 | 0 | layout |
| pattern | typical temp=27 | 0 | bits | max 0 | 0 | layout |
| pattern | typical temp=125 | 0 | bits | max 0 | 0 | layout |
| pattern | slow_hot temp=-40 | 0 | bits | max 0 | 0 | layout |
| pattern | slow_hot temp=27 | 0 | bits | max 0 | 0 | layout |
| pattern | slow_hot temp=125 | 0 | bits | max 0 | 0 | layout |
| pattern | fast_cold temp=-40 | 0 | bits | max 0 | 0 | layout |
| pattern | fast_cold temp=27 | 0 | bits | max 0 | 0 | layout |
| pattern | fast_cold temp=125 | 0 | bits | max 0 | 0 | layout |
| pattern | fast_hot_low temp=-40 | 0 | bits | max 0 | 0 | layout |
| pattern | fast_hot_low temp=27 | 0 | bits | max 0 | 0 | layout |
| pattern | fast_hot_low temp=125 | 0 | bits | max 0 | 0 | layout |
| pattern | slow_low_res temp=-40 | 0 | bits | max 0 | 0 | layout |
| pattern | slow_low_res temp=27 | 0 | bits | max 0 | 0 | layout |
| pattern | slow_low_res temp=125 | 0 | bits | max 0 | 0 | layout |
| pattern | fast_high_res temp=-40 | 0 | bits | max 0 | 0 | layout |
| pattern | fast_high_res temp=27 | 0 | bits | max 0 | 0 | layout |
| pattern | fast_high_res temp=125 | 0 | bits | max 0 | 0 | layout |
| access_time | typical temp=-40 | 1.469 | ns | max 10 | 8.531 | layout |
| access_time | typical temp=27 | 1.476 | ns | max 10 | 8.524 | layout |
| access_time | typical temp=125 | 1.668 | ns | max 10 | 8.332 | layout |
| access_time | slow_hot temp=-40 | 2.577 | ns | max 10 | 7.423 | layout |
| access_time | slow_hot temp=27 | 2.273 | ns | max 10 | 7.727 | layout |
| access_time | slow_hot temp=125 | 2.645 | ns | max 10 | 7.355 | layout |
| access_time | fast_cold temp=-40 | 1.018 | ns | max 10 | 8.982 | layout |
| access_time | fast_cold temp=27 | 1.085 | ns | max 10 | 8.915 | layout |
| access_time | fast_cold temp=125 | 1.143 | ns | max 10 | 8.857 | layout |
| access_time | fast_hot_low temp=-40 | 1.459 | ns | max 10 | 8.541 | layout |
| access_time | fast_hot_low temp=27 | 1.566 | ns | max 10 | 8.434 | layout |
| access_time | fast_hot_low temp=125 | 1.576 | ns | max 10 | 8.424 | layout |
| access_time | slow_low_res temp=-40 | 1.8 | ns | max 10 | 8.2 | layout |
| access_time | slow_low_res temp=27 | 1.823 | ns | max 10 | 8.177 | layout |
| access_time | slow_low_res temp=125 | 2.164 | ns | max 10 | 7.836 | layout |
| access_time | fast_high_res temp=-40 | 1.201 | ns | max 10 | 8.799 | layout |
| access_time | fast_high_res temp=27 | 1.256 | ns | max 10 | 8.744 | layout |
| access_time | fast_high_res temp=125 | 1.271 | ns | max 10 | 8.729 | layout |
| sense_margin | typical temp=-40 | 14.42 | 1 | min 2 | 12.42 | layout |
| sense_margin | typical temp=27 | 13.5 | 1 | min 2 | 11.5 | layout |
| sense_margin | typical temp=125 | 12.24 | 1 | min 2 | 10.24 | layout |
| sense_margin | slow_hot temp=-40 | 8.727 | 1 | min 2 | 6.727 | layout |
| sense_margin | slow_hot temp=27 | 8.335 | 1 | min 2 | 6.335 | layout |
| sense_margin | slow_hot temp=125 | 7.799 | 1 | min 2 | 5.799 | layout |
| sense_margin | fast_cold temp=-40 | 19.98 | 1 | min 2 | 17.98 | layout |
| sense_margin | fast_cold temp=27 | 18.44 | 1 | min 2 | 16.44 | layout |
| sense_margin | fast_cold temp=125 | 16.41 | 1 | min 2 | 14.41 | layout |
| sense_margin | fast_hot_low temp=-40 | 13.63 | 1 | min 2 | 11.63 | layout |
| sense_margin | fast_hot_low temp=27 | 12.78 | 1 | min 2 | 10.78 | layout |
| sense_margin | fast_hot_low temp=125 | 11.52 | 1 | min 2 | 9.524 | layout |
| sense_margin | slow_low_res temp=-40 | 8.998 | 1 | min 2 | 6.998 | layout |
| sense_margin | slow_low_res temp=27 | 8.333 | 1 | min 2 | 6.333 | layout |
| sense_margin | slow_low_res temp=125 | 7.425 | 1 | min 2 | 5.425 | layout |
| sense_margin | fast_high_res temp=-40 | 21.91 | 1 | min 2 | 19.91 | layout |
| sense_margin | fast_high_res temp=27 | 20.67 | 1 | min 2 | 18.67 | layout |
| sense_margin | fast_high_res temp=125 | 19.18 | 1 | min 2 | 17.18 | layout |
| area | the bounding box of rom_sense | 1.972e+04 | um2 | max 20000 | 283.9 | layout |
| access_time_held | typical temp=-40 | 1.469 | ns | max 10 | 8.531 | layout |
| access_time_held | typical temp=27 | 1.476 | ns | max 10 | 8.524 | layout |
| access_time_held | typical temp=125 | 1.668 | ns | max 10 | 8.332 | layout |
| access_time_held | slow_hot temp=-40 | 2.577 | ns | max 10 | 7.423 | layout |
| access_time_held | slow_hot temp=27 | 2.273 | ns | max 10 | 7.727 | layout |
| access_time_held | slow_hot temp=125 | 2.645 | ns | max 10 | 7.355 | layout |
| access_time_held | fast_cold temp=-40 | 1.018 | ns | max 10 | 8.982 | layout |
| access_time_held | fast_cold temp=27 | 1.085 | ns | max 10 | 8.915 | layout |
| access_time_held | fast_cold temp=125 | 1.143 | ns | max 10 | 8.857 | layout |
| access_time_held | fast_hot_low temp=-40 | 1.459 | ns | max 10 | 8.541 | layout |
| access_time_held | fast_hot_low temp=27 | 1.566 | ns | max 10 | 8.434 | layout |
| access_time_held | fast_hot_low temp=125 | 1.576 | ns | max 10 | 8.424 | layout |
| access_time_held | slow_low_res temp=-40 | 1.8 | ns | max 10 | 8.2 | layout |
| access_time_held | slow_low_res temp=27 | 1.823 | ns | max 10 | 8.177 | layout |
| access_time_held | slow_low_res temp=125 | 2.164 | ns | max 10 | 7.836 | layout |
| access_time_held | fast_high_res temp=-40 | 1.201 | ns | max 10 | 8.799 | layout |
| access_time_held | fast_high_res temp=27 | 1.256 | ns | max 10 | 8.744 | layout |
| access_time_held | fast_high_res temp=125 | 1.271 | ns | max 10 | 8.729 | layout |
| sense_margin_held | typical temp=-40 | 14.42 | 1 | min 2 | 12.42 | layout |
| sense_margin_held | typical temp=27 | 13.5 | 1 | min 2 | 11.5 | layout |
| sense_margin_held | typical temp=125 | 12.24 | 1 | min 2 | 10.24 | layout |
| sense_margin_held | slow_hot temp=-40 | 8.727 | 1 | min 2 | 6.727 | layout |
| sense_margin_held | slow_hot temp=27 | 8.335 | 1 | min 2 | 6.335 | layout |
| sense_margin_held | slow_hot temp=125 | 7.799 | 1 | min 2 | 5.799 | layout |
| sense_margin_held | fast_cold temp=-40 | 19.98 | 1 | min 2 | 17.98 | layout |
| sense_margin_held | fast_cold temp=27 | 18.44 | 1 | min 2 | 16.44 | layout |
| sense_margin_held | fast_cold temp=125 | 16.41 | 1 | min 2 | 14.41 | layout |
| sense_margin_held | fast_hot_low temp=-40 | 13.63 | 1 | min 2 | 11.63 | layout |
| sense_margin_held | fast_hot_low temp=27 | 12.78 | 1 | min 2 | 10.78 | layout |
| sense_margin_held | fast_hot_low temp=125 | 11.52 | 1 | min 2 | 9.524 | layout |
| sense_margin_held | slow_low_res temp=-40 | 8.998 | 1 | min 2 | 6.998 | layout |
| sense_margin_held | slow_low_res temp=27 | 8.333 | 1 | min 2 | 6.333 | layout |
| sense_margin_held | slow_low_res temp=125 | 7.425 | 1 | min 2 | 5.425 | layout |
| sense_margin_held | fast_high_res temp=-40 | 21.91 | 1 | min 2 | 19.91 | layout |
| sense_margin_held | fast_high_res temp=27 | 20.67 | 1 | min 2 | 18.67 | layout |
| sense_margin_held | fast_high_res temp=125 | 19.18 | 1 | min 2 | 17.18 | layout |
| area_held | the bounding box of rom_sense | 1.972e+04 | um2 | max 20000 | 283.9 | layout |

### Mismatch samples

<!-- figures: samples -->
| row | where | samples | least | greatest |
|---|---|---|---|---|
| pattern_mismatch | typical | 30 | 0 | 0 |
| pattern_mismatch_held | typical | 30 | 0 | 0 |

### One read

![word 7: bitline 0 reads its only 1 and bitline 1 a 0](rom_sense_read.png)

Word 7 at the typical corner and 27 C. Bitline 0 holds fifteen 0s and reads its only 1, so it
stays high on its reference current; bitline 1 reads a 0 and falls within 0.8 ns of the word line.
