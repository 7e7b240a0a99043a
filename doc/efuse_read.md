# efuse_read: eFuse read path beside the ZTC reference

The read path reads one fuse when RDEN is pulsed and holds the bit on Q. It sits in one cell with
an instance of `ztc_iref`, whose 5 uA output biases it, and it reads the fuse before the trim code
is applied, so it works on the untrimmed current at code 16 (3.7 to 6.9 uA over the corners).

| port | direction | use |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | ground | substrate and ground |
| FUSE | analog | the fuse, connected from FUSE to VDD outside the cell |
| RDEN | input | read enable, active high, at most 50 ns wide |
| Q | output | 1 for a blown fuse (fuse voltage below the reference's), held after RDEN falls; undefined until the first read after power-up |
| TRIM[4:0] | input | the reference's trim code |

## Operation

- The reference's output current flows into the diode XMD. The mirror outputs XMF and XMR, ten
  times XMD, are switched at their sources by RDEN and sink the same current from the fuse and
  from the reference resistor XRREF (rppd, about 970 ohm) to VDD. The comparison of the two
  voltages therefore sets the trip resistance Rtrip at the reference resistor whatever the
  current, and the read path draws no current outside RDEN apart from the reference's own.
- Equal MOS capacitors XCF and XCR sit on both comparator inputs. Without them the strobe's
  kickback into the fuse node, whose bench resistance has no capacitance, differed from that into
  the resistor node and moved Rtrip from 970 to 567 ohm.
- A delay line of two long-channel inverters loaded by MOS capacitors and an AND gate raise the
  strobe CLK about 16 ns after RDEN rises (11 to 26 ns over the corners). The read currents and
  node voltages settle in that time.
- The StrongARM comparator has an NMOS input pair, because its inputs lie within 0.35 V of VDD. Its
  outputs drive two equal inverters with a low threshold, so the common-mode fall of both outputs
  before regeneration does not reach the latch, and the inverters set an SR latch of NOR gates.
  When RDEN falls the strobe falls, the comparator precharges and the latch holds Q.
- The fuse lies outside the cell. The benches model an intact fuse as a kit `rsil` strip of 200 ohm
  at 27 C, with its TC, and a blown fuse as a bench resistance of 5 kohm.

## Read voltages and offset

At the least read current (10 x 3.7 uA) the fuse node lies 21.1 mV above the reference node at the
margin point of 400 ohm and 56.6 mV below it at 2.5 kohm (against 970 ohm). The input pair's offset
must keep 5 sigma below the smaller, so sigma(VOS) may be at most 4.2 mV, of which the input pair
takes 3 mV: `ztc pair --device sg13_lv_nmos --sigma-vos 3m --current 20u --level if=20` prints W
4.06 um and L 0.84 um and an expected 2.98 mV, and `tests/test_efuse_read_netlist.py` holds the
drawn pair to it within 5 %. The 20 uA at i_f 20 is a nominal point of the pair during integration,
since the comparator's current is set by its clocked tail.

The latch devices were first drawn at 2/0.13 um. Their threshold mismatch (about 11 mV for a pair
of that area) passed through the short integration phase and spread Rtrip from 280 to 1290 ohm over
six mismatch samples at the typical corner. At 4/0.5 um eight samples gave 843 to 1132 ohm (a
schematic-level deck outside the project, 2026-12-25). The mismatch row of the specification
measures the whole spread.
