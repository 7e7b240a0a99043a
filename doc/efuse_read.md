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

## Schematic

![efuse_read schematic](efuse_read_schematic.svg)

`make views` draws this picture from the xschem schematic.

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
  strobe CLK 7.9 to 22.0 ns after RDEN rises over the corners and mismatch samples after extraction
  (the strobe times of the read bench, section Benches). The read time, to Q, is 10 to 28 ns. The read currents and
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
six mismatch samples at the typical corner. They are now drawn at 4/0.5 um, and the mismatch row
of the specification measures the whole spread.

## Benches

The read bench runs three 50 ns reads in one transient (blown, intact, blown). Each read starts
from the bit that the one before left in the latch, and the read time is taken from the two later
ones. The first read starts from the operating point with the latch cleared, like a trial of the
Rtrip search, so it also serves as that search's 5 kohm end.

Rtrip is searched twice, from a cleared latch (Q = 0) and from a set one (Q = 1), because the bit
held before a read moves it. Every trial is a 65 ns transient from its own operating point, where
a bench switch holds Q at the starting bit and opens within 0.1 ns, and the trial is judged 9 ns
after RDEN falls. The fuse resistance is changed with `alter` between trials, so all of them see
the same die.

- From a cleared latch the search halves the range from 200 ohm to 5 kohm seven times on a log
  scale (Rtrip within 1.3 %) and repeats the last trial. A trial that reads intact above 200 ohm
  shows the low end, so 200 ohm itself is tried only when every trial read blown.
- From a set latch the search starts from the first search's last bracket. While an end of the
  bracket reads wrong, the bracket moves out past it by a step that squares at every move, and it
  is then halved back to the first bracket's ratio. The bracket stops at 200 ohm and 5 kohm, and
  each must read right from the set latch once it is reached.
- The bench prints both trip resistances (rtrip_q0_ohm, rtrip_q1_ohm) and the worse margin of the
  two. rtrip_ohm is the one that sets it.

Reading every trial in one transient would save their operating points, but it would not read
the same circuit state. Nothing drives the read mirror's sources SF and SR, the comparator tail X
and the strobe gate's node AX while RDEN is low, and after a read they take microseconds to return
to their operating-point voltages. In the cases we ran, a read that followed another within that
time tripped at a higher resistance, so a search in one transient would report a larger margin
than the first read after power-up gives.

The intact fuse is a kit rsil strip (0.5 x 13.52 um) whose resistance follows the corner and the
temperature. At the operating point of the first transient the strip is off the fuse node and a
bench source draws 50 uA through it, and the bench prints the drop divided by the current as
r_strip_ohm. The own-fuse margin margin_own_fuse is min(Rtrip / r_strip_ohm, 5 kohm / Rtrip) with
the worse Rtrip of the two searches, beside the specification's margin, which divides by 200 ohm.
By hand the strip is (7 ohm/sq x 13.52 um / 0.52 um + 2 x 4.5 ohm um / 0.5 um) = 200.0 ohm at the
typical corner and 27 C, with the width widened by 0.01 um in the kit's subcircuit and 0.01 um in
its model, and it follows 1 + 3100 ppm/K (T - 27 C) + 0.3 ppm/K^2 (T - 27 C)^2 from there.
`tests/test_efuse_read_benches.py` holds the printed value to this within 0.1 % at -40, 27 and
125 C.

The comparator needs fine time steps only while the strobe rises. The reads take steps of up to
0.25 ns and the trials up to 1 ns. In every trial two pulse trains of breakpoints hold the steps
below 0.05 ns from 1 ns before the strobe to 1 ns after it, and below 0.1 ns for 1.6 ns more. The
bench measures the strobe time on CLK in the first read and prints its delay after RDEN as
t_strobe_ns. Every trial starts like the first read, so its strobe rises at the same time.

- The step sizes were chosen from bisections against uniform steps of 0.02 ns, made with decks
  that are not kept in the project, so their figures are not quoted here.
- ngspice finds each trial's operating point by gmin stepping, or by source stepping where gmin
  stepping fails, starting from the end of the transient before. Source stepping as the first
  method left SF, SR and X elsewhere, which moved Rtrip by up to 2.5 % (slow_hot, -40 C: 690.1
  against 707.7 ohm with steps of 0.05 ns), so the benches keep ngspice's default options.

The power-up bench ramps the supply in 1 us and reads a blown and an intact fuse from 20 us. Its
steps stay below 0.1 ns from 5 to 30 ns after each rising read enable, which holds the strobe at
every corner.

## Specification after extraction

The tables below come from one run of `signoff run signoff/efuse_read.toml` (signoff 1.6c) on main
at commit 7e22a47, on 2026-12-25, on six cores, on the netlist that Magic extracted from the layout
with parasitic capacitance. Its verdict was SIGNOFF PASS, and its faults check caught the planted
fault swapped_inputs (the comparator's inputs swapped) on the row intact_reads. The tables were
written from that run's `spec/values.csv` and read bench logs by `doc/figures.py`.

Every row is met, the locked stretch rows as well as the own binding rows intact_reads,
blown_reads, trip_repeat and powerup_reads. The margin is the distance to the nearer limit.

| row | limit | worst | unit | margin | where | status |
|---|---|---|---|---|---|---|
| read_intact | min 1 | 1 | 1 | 0 | typical temp=-40 | met (stretch) |
| read_blown | min 1 | 1 | 1 | 0 | typical temp=-40 | met (stretch) |
| read_margin | min 2 | 3.043 | 1 | 1.043 | slow_low_res temp=-40 | met (stretch) |
| read_margin_mismatch | min 2 | 2.337 | 1 | 0.3367 | typical sample 29 | met (stretch) |
| read_time | max 100 | 28.49 | ns | 71.51 | slow_hot temp=125 | met (stretch) |
| intact_reads | min 1 | 1 | 1 | 0 | typical temp=-40 | met |
| blown_reads | min 1 | 1 | 1 | 0 | typical temp=-40 | met |
| trip_repeat | min 1 | 1 | 1 | 0 | typical | met |
| powerup_reads | min 1 | 1 | 1 | 0 | typical temp=-40 | met |

- After extraction Rtrip lies between 609 and 1072 ohm over the corners, below the reference
  resistor where the strobe comes early (cold and fast corners). The fuse node carries more routed
  capacitance than the resistor node and has not quite settled when the comparator decides, which
  the schematic did not show (875 to 1073 ohm). The least margin is still 3.04 (slow_low_res,
  -40 C).
- The mismatch row's 50 samples at the typical corner gave margins of 2.34 to 4.85.
- The read time is 10.3 to 28.5 ns, almost all of it the strobe delay, within the 50 ns read enable.

## Layout

The layout holds the reference as an instance of its own cell, which its own placer builds from the
`ztc_iref` subcircuit of the same netlist, and LVS compares it as part of the cell. The read
circuit is placed as one column of rows to its right. The read mirror fills three rows of seven
units around the diode XMD, so XMF and XMR share one centroid, and every row of a matched group
ends in a dummy. The comparator input devices are drawn as two parallel halves of 2.03 um and
placed as a cross-coupled quad, and LVS merges the halves back into the 4.06 um devices of the
schematic. XRREF is drawn like the reference's rppd segments, with the EXTBlock added by the placer
and a dummy on both sides. Every device carries its own guard ring. VDD, VSS and IREF join the
reference's tracks through Metal2 risers in the gap between the two parts, and the TRIM[4:0] labels
sit on the reference's trim tracks in the top cell. `make layout` prints 198.40 x 113.61 um
(22540 um2), of which the reference takes 142.87 x 83.94 um.

`make rulemeter` (`$PYTHON_EXE -m layout.rulemeter build/gds/efuse_read.gds`) on 2026-12-25 at
commit 06cf752 gave the same figures as at commit 7e22a47: an LU.b margin of 16.950 um (the farthest
N+ Activ 3.050 um from its tie, at (174.45, 31.39) um) and a wide-space margin of 0.060 um on Metal2
(M2.e), the reference's supply spines. The meter found no violation.

![efuse_read layout](efuse_read_layout.png)

`make views` draws this picture from the layout that `make layout` builds.

## Figures after extraction

The same run as the specification table above.

### Every row at every corner

| row | where | figure | unit | limit | margin | netlist |
|---|---|---|---|---|---|---|
| read_intact | typical temp=-40 | 1 | 1 | min 1 | 0 | layout |
| read_intact | typical temp=27 | 1 | 1 | min 1 | 0 | layout |
| read_intact | typical temp=125 | 1 | 1 | min 1 | 0 | layout |
| read_intact | slow_hot temp=-40 | 1 | 1 | min 1 | 0 | layout |
| read_intact | slow_hot temp=27 | 1 | 1 | min 1 | 0 | layout |
| read_intact | slow_hot temp=125 | 1 | 1 | min 1 | 0 | layout |
| read_intact | fast_cold temp=-40 | 1 | 1 | min 1 | 0 | layout |
| read_intact | fast_cold temp=27 | 1 | 1 | min 1 | 0 | layout |
| read_intact | fast_cold temp=125 | 1 | 1 | min 1 | 0 | layout |
| read_intact | fast_hot_low temp=-40 | 1 | 1 | min 1 | 0 | layout |
| read_intact | fast_hot_low temp=27 | 1 | 1 | min 1 | 0 | layout |
| read_intact | fast_hot_low temp=125 | 1 | 1 | min 1 | 0 | layout |
| read_intact | slow_low_res temp=-40 | 1 | 1 | min 1 | 0 | layout |
| read_intact | slow_low_res temp=27 | 1 | 1 | min 1 | 0 | layout |
| read_intact | slow_low_res temp=125 | 1 | 1 | min 1 | 0 | layout |
| read_intact | fast_high_res temp=-40 | 1 | 1 | min 1 | 0 | layout |
| read_intact | fast_high_res temp=27 | 1 | 1 | min 1 | 0 | layout |
| read_intact | fast_high_res temp=125 | 1 | 1 | min 1 | 0 | layout |
| read_blown | typical temp=-40 | 1 | 1 | min 1 | 0 | layout |
| read_blown | typical temp=27 | 1 | 1 | min 1 | 0 | layout |
| read_blown | typical temp=125 | 1 | 1 | min 1 | 0 | layout |
| read_blown | slow_hot temp=-40 | 1 | 1 | min 1 | 0 | layout |
| read_blown | slow_hot temp=27 | 1 | 1 | min 1 | 0 | layout |
| read_blown | slow_hot temp=125 | 1 | 1 | min 1 | 0 | layout |
| read_blown | fast_cold temp=-40 | 1 | 1 | min 1 | 0 | layout |
| read_blown | fast_cold temp=27 | 1 | 1 | min 1 | 0 | layout |
| read_blown | fast_cold temp=125 | 1 | 1 | min 1 | 0 | layout |
| read_blown | fast_hot_low temp=-40 | 1 | 1 | min 1 | 0 | layout |
| read_blown | fast_hot_low temp=27 | 1 | 1 | min 1 | 0 | layout |
| read_blown | fast_hot_low temp=125 | 1 | 1 | min 1 | 0 | layout |
| read_blown | slow_low_res temp=-40 | 1 | 1 | min 1 | 0 | layout |
| read_blown | slow_low_res temp=27 | 1 | 1 | min 1 | 0 | layout |
| read_blown | slow_low_res temp=125 | 1 | 1 | min 1 | 0 | layout |
| read_blown | fast_high_res temp=-40 | 1 | 1 | min 1 | 0 | layout |
| read_blown | fast_high_res temp=27 | 1 | 1 | min 1 | 0 | layout |
| read_blown | fast_high_res temp=125 | 1 | 1 | min 1 | 0 | layout |
| read_margin | typical temp=-40 | 3.365 | 1 | min 2 | 1.365 | layout |
| read_margin | typical temp=27 | 3.768 | 1 | min 2 | 1.768 | layout |
| read_margin | typical temp=125 | 4.493 | 1 | min 2 | 2.493 | layout |
| read_margin | slow_hot temp=-40 | 3.45 | 1 | min 2 | 1.45 | layout |
| read_margin | slow_hot temp=27 | 3.864 | 1 | min 2 | 1.864 | layout |
| read_margin | slow_hot temp=125 | 4.55 | 1 | min 2 | 2.55 | layout |
| read_margin | fast_cold temp=-40 | 3.281 | 1 | min 2 | 1.281 | layout |
| read_margin | fast_cold temp=27 | 3.721 | 1 | min 2 | 1.721 | layout |
| read_margin | fast_cold temp=125 | 4.437 | 1 | min 2 | 2.437 | layout |
| read_margin | fast_hot_low temp=-40 | 3.2 | 1 | min 2 | 1.2 | layout |
| read_margin | fast_hot_low temp=27 | 3.674 | 1 | min 2 | 1.674 | layout |
| read_margin | fast_hot_low temp=125 | 4.382 | 1 | min 2 | 2.382 | layout |
| read_margin | slow_low_res temp=-40 | 3.043 | 1 | min 2 | 1.043 | layout |
| read_margin | slow_low_res temp=27 | 3.323 | 1 | min 2 | 1.323 | layout |
| read_margin | slow_low_res temp=125 | 3.864 | 1 | min 2 | 1.864 | layout |
| read_margin | fast_high_res temp=-40 | 3.768 | 1 | min 2 | 1.768 | layout |
| read_margin | fast_high_res temp=27 | 4.327 | 1 | min 2 | 2.327 | layout |
| read_margin | fast_high_res temp=125 | 4.666 | 1 | min 2 | 2.666 | layout |
| read_time | typical temp=-40 | 14.26 | ns | max 100 | 85.74 | layout |
| read_time | typical temp=27 | 16.27 | ns | max 100 | 83.73 | layout |
| read_time | typical temp=125 | 19.77 | ns | max 100 | 80.23 | layout |
| read_time | slow_hot temp=-40 | 21.7 | ns | max 100 | 78.3 | layout |
| read_time | slow_hot temp=27 | 24.6 | ns | max 100 | 75.4 | layout |
| read_time | slow_hot temp=125 | 28.49 | ns | max 100 | 71.51 | layout |
| read_time | fast_cold temp=-40 | 10.25 | ns | max 100 | 89.75 | layout |
| read_time | fast_cold temp=27 | 11.99 | ns | max 100 | 88.01 | layout |
| read_time | fast_cold temp=125 | 15.19 | ns | max 100 | 84.81 | layout |
| read_time | fast_hot_low temp=-40 | 13.96 | ns | max 100 | 86.04 | layout |
| read_time | fast_hot_low temp=27 | 15.89 | ns | max 100 | 84.11 | layout |
| read_time | fast_hot_low temp=125 | 19.23 | ns | max 100 | 80.77 | layout |
| read_time | slow_low_res temp=-40 | 17.57 | ns | max 100 | 82.43 | layout |
| read_time | slow_low_res temp=27 | 19.93 | ns | max 100 | 80.07 | layout |
| read_time | slow_low_res temp=125 | 23.64 | ns | max 100 | 76.36 | layout |
| read_time | fast_high_res temp=-40 | 11.77 | ns | max 100 | 88.23 | layout |
| read_time | fast_high_res temp=27 | 13.63 | ns | max 100 | 86.37 | layout |
| read_time | fast_high_res temp=125 | 16.98 | ns | max 100 | 83.02 | layout |
| intact_reads | typical temp=-40 | 1 | 1 | min 1 | 0 | layout |
| intact_reads | typical temp=27 | 1 | 1 | min 1 | 0 | layout |
| intact_reads | typical temp=125 | 1 | 1 | min 1 | 0 | layout |
| intact_reads | slow_hot temp=-40 | 1 | 1 | min 1 | 0 | layout |
| intact_reads | slow_hot temp=27 | 1 | 1 | min 1 | 0 | layout |
| intact_reads | slow_hot temp=125 | 1 | 1 | min 1 | 0 | layout |
| intact_reads | fast_cold temp=-40 | 1 | 1 | min 1 | 0 | layout |
| intact_reads | fast_cold temp=27 | 1 | 1 | min 1 | 0 | layout |
| intact_reads | fast_cold temp=125 | 1 | 1 | min 1 | 0 | layout |
| intact_reads | fast_hot_low temp=-40 | 1 | 1 | min 1 | 0 | layout |
| intact_reads | fast_hot_low temp=27 | 1 | 1 | min 1 | 0 | layout |
| intact_reads | fast_hot_low temp=125 | 1 | 1 | min 1 | 0 | layout |
| intact_reads | slow_low_res temp=-40 | 1 | 1 | min 1 | 0 | layout |
| intact_reads | slow_low_res temp=27 | 1 | 1 | min 1 | 0 | layout |
| intact_reads | slow_low_res temp=125 | 1 | 1 | min 1 | 0 | layout |
| intact_reads | fast_high_res temp=-40 | 1 | 1 | min 1 | 0 | layout |
| intact_reads | fast_high_res temp=27 | 1 | 1 | min 1 | 0 | layout |
| intact_reads | fast_high_res temp=125 | 1 | 1 | min 1 | 0 | layout |
| blown_reads | typical temp=-40 | 1 | 1 | min 1 | 0 | layout |
| blown_reads | typical temp=27 | 1 | 1 | min 1 | 0 | layout |
| blown_reads | typical temp=125 | 1 | 1 | min 1 | 0 | layout |
| blown_reads | slow_hot temp=-40 | 1 | 1 | min 1 | 0 | layout |
| blown_reads | slow_hot temp=27 | 1 | 1 | min 1 | 0 | layout |
| blown_reads | slow_hot temp=125 | 1 | 1 | min 1 | 0 | layout |
| blown_reads | fast_cold temp=-40 | 1 | 1 | min 1 | 0 | layout |
| blown_reads | fast_cold temp=27 | 1 | 1 | min 1 | 0 | layout |
| blown_reads | fast_cold temp=125 | 1 | 1 | min 1 | 0 | layout |
| blown_reads | fast_hot_low temp=-40 | 1 | 1 | min 1 | 0 | layout |
| blown_reads | fast_hot_low temp=27 | 1 | 1 | min 1 | 0 | layout |
| blown_reads | fast_hot_low temp=125 | 1 | 1 | min 1 | 0 | layout |
| blown_reads | slow_low_res temp=-40 | 1 | 1 | min 1 | 0 | layout |
| blown_reads | slow_low_res temp=27 | 1 | 1 | min 1 | 0 | layout |
| blown_reads | slow_low_res temp=125 | 1 | 1 | min 1 | 0 | layout |
| blown_reads | fast_high_res temp=-40 | 1 | 1 | min 1 | 0 | layout |
| blown_reads | fast_high_res temp=27 | 1 | 1 | min 1 | 0 | layout |
| blown_reads | fast_high_res temp=125 | 1 | 1 | min 1 | 0 | layout |
| trip_repeat | typical | 1 | 1 | min 1 | 0 | layout |
| trip_repeat | slow_hot | 1 | 1 | min 1 | 0 | layout |
| trip_repeat | fast_cold | 1 | 1 | min 1 | 0 | layout |
| trip_repeat | fast_hot_low | 1 | 1 | min 1 | 0 | layout |
| trip_repeat | slow_low_res | 1 | 1 | min 1 | 0 | layout |
| trip_repeat | fast_high_res | 1 | 1 | min 1 | 0 | layout |
| powerup_reads | typical temp=-40 | 1 | 1 | min 1 | 0 | layout |
| powerup_reads | typical temp=27 | 1 | 1 | min 1 | 0 | layout |
| powerup_reads | typical temp=125 | 1 | 1 | min 1 | 0 | layout |
| powerup_reads | slow_hot temp=-40 | 1 | 1 | min 1 | 0 | layout |
| powerup_reads | slow_hot temp=27 | 1 | 1 | min 1 | 0 | layout |
| powerup_reads | slow_hot temp=125 | 1 | 1 | min 1 | 0 | layout |
| powerup_reads | fast_cold temp=-40 | 1 | 1 | min 1 | 0 | layout |
| powerup_reads | fast_cold temp=27 | 1 | 1 | min 1 | 0 | layout |
| powerup_reads | fast_cold temp=125 | 1 | 1 | min 1 | 0 | layout |
| powerup_reads | fast_hot_low temp=-40 | 1 | 1 | min 1 | 0 | layout |
| powerup_reads | fast_hot_low temp=27 | 1 | 1 | min 1 | 0 | layout |
| powerup_reads | fast_hot_low temp=125 | 1 | 1 | min 1 | 0 | layout |
| powerup_reads | slow_low_res temp=-40 | 1 | 1 | min 1 | 0 | layout |
| powerup_reads | slow_low_res temp=27 | 1 | 1 | min 1 | 0 | layout |
| powerup_reads | slow_low_res temp=125 | 1 | 1 | min 1 | 0 | layout |
| powerup_reads | fast_high_res temp=-40 | 1 | 1 | min 1 | 0 | layout |
| powerup_reads | fast_high_res temp=27 | 1 | 1 | min 1 | 0 | layout |
| powerup_reads | fast_high_res temp=125 | 1 | 1 | min 1 | 0 | layout |

### Mismatch samples

| row | where | samples | least | greatest |
|---|---|---|---|---|
| read_margin_mismatch | typical | 50 | 2.337 | 4.845 |

### Read bench (code 16)

| where | intact_ok | blown_ok | t_read_ns | rtrip_ohm | margin | rtrip_repeat_ok |
|---|---|---|---|---|---|---|
| fast_cold | 1 | 1 | 10.25 | 656.2 | 3.281 | 1 |
| fast_cold_temp_-40 | 1 | 1 | 10.25 | 656.2 | 3.281 | 1 |
| fast_cold_temp_125 | 1 | 1 | 15.19 | 887.4 | 4.437 | 1 |
| fast_cold_temp_27 | 1 | 1 | 11.99 | 744.2 | 3.721 | 1 |
| fast_high_res | 1 | 1 | 13.63 | 865.4 | 4.327 | 1 |
| fast_high_res_temp_-40 | 1 | 1 | 11.77 | 753.6 | 3.768 | 1 |
| fast_high_res_temp_125 | 1 | 1 | 16.98 | 1072 | 4.666 | 1 |
| fast_high_res_temp_27 | 1 | 1 | 13.63 | 865.4 | 4.327 | 1 |
| fast_hot_low | 1 | 1 | 19.23 | 876.3 | 4.382 | 1 |
| fast_hot_low_temp_-40 | 1 | 1 | 13.96 | 639.9 | 3.2 | 1 |
| fast_hot_low_temp_125 | 1 | 1 | 19.23 | 876.3 | 4.382 | 1 |
| fast_hot_low_temp_27 | 1 | 1 | 15.89 | 734.9 | 3.674 | 1 |
| slow_hot | 1 | 1 | 28.49 | 910 | 4.55 | 1 |
| slow_hot_temp_-40 | 1 | 1 | 21.7 | 690.1 | 3.45 | 1 |
| slow_hot_temp_125 | 1 | 1 | 28.49 | 910 | 4.55 | 1 |
| slow_hot_temp_27 | 1 | 1 | 24.6 | 772.8 | 3.864 | 1 |
| slow_low_res | 1 | 1 | 19.93 | 664.5 | 3.323 | 1 |
| slow_low_res_temp_-40 | 1 | 1 | 17.57 | 608.6 | 3.043 | 1 |
| slow_low_res_temp_125 | 1 | 1 | 23.64 | 772.8 | 3.864 | 1 |
| slow_low_res_temp_27 | 1 | 1 | 19.93 | 664.5 | 3.323 | 1 |
| typical | 1 | 1 | 16.27 | 753.6 | 3.768 | 1 |
| typical_temp_-40 | 1 | 1 | 14.26 | 673 | 3.365 | 1 |
| typical_temp_125 | 1 | 1 | 19.77 | 898.6 | 4.493 | 1 |
| typical_temp_27 | 1 | 1 | 16.27 | 753.6 | 3.768 | 1 |
