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
