# efuse_read: eFuse read path beside the ZTC reference

The read path reads one fuse when RDEN is pulsed and holds the bit on Q. It sits in one cell with
an instance of `ztc_iref`, whose 5 uA output biases it, and it reads the fuse before the trim code
is applied, so it works on the untrimmed current at code 16 (3.7 to 6.9 uA over the corners).
READY rises once the reference's current flows. Until then a read is held off and Q stays 0.

| port | direction | use |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | ground | substrate and ground |
| FUSE | analog | the fuse, connected from FUSE to VDD outside the cell |
| RDEN | input | read enable, active high, 50 ns wide; shorter pulses fail to set Q at slow_hot |
| Q | output | 1 for a blown fuse (fuse voltage below the reference's), held after RDEN falls; 0 while READY is low |
| READY | output | high once the reference's current flows; it does not change while RDEN is high |
| TRIM[4:0] | input | the reference's trim code |

A read is made only when READY is high at the rising edge of RDEN. After the supply has ramped up,
READY rose 4.5 to 9.8 us after the ramp over the corners and temperatures (section Power-up and
READY), so a controller waits for READY, or 14 us after the ramp, by when the early read row
requires READY to be high.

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
  strobe CLK 8.7 to 24.2 ns after RDEN rises over the corners and mismatch samples after extraction
  (t_strobe_ns in the read bench table). The read time, to Q, is 12.1 to 33.7 ns. The read currents and
  node voltages settle in that time.
- The StrongARM comparator has an NMOS input pair, because its inputs lie within 0.35 V of VDD. Its
  outputs drive two equal inverters with a low threshold, so the common-mode fall of both outputs
  before regeneration does not reach the latch, and the inverters set an SR latch of NOR gates.
  When RDEN falls the strobe falls, the comparator precharges and the latch holds Q.
- A current detector tells when the reference runs. XYN, drawn like the diode XMD, sinks a copy
  of the reference's current from node DET against the long PMOS XYP (0.3/25 um, gate at VSS)
  and, while RDY is low, XYH (0.3/7 um). Once the current exceeds both, DET falls, RDY rises and
  XYH turns off, which gives the detector hysteresis.
- XYC, a PMOS capacitor of 10/5 um with its gate on DET and its source, drain and well on VDD,
  carries DET up with the supply at power-up. XYP alone is too weak to do so while VDD is near
  its threshold, and DET lagging VDD would read as a current. Once DET is above the switching
  point of XY1, RDY is low and XYH holds DET at VDD. Without the reference's current both
  comparator inputs sit at VDD and the comparator decides as its offset does. With the unequal
  wiring of the earlier layout that was blown, the direction that would load a wrong trim bit.
- RDY passes a latch that is transparent while RDEN is low and holds while it is high (the
  transmission gate XY3P, XY3N and the clocked keeper XY5, XY6), so READY cannot change within a
  read. The latched LT is the third input of the strobe gate (XA4P, XA4N), and its complement CLR
  clears the output latch through XQ3N while READY is low. XB3N, always off, loads QN as XQ3N
  loads Q.
- Once READY is high, the detector draws the current of XYP and the gate current of XYC through
  XYN outside RDEN pulses: 0.23 uA and 1.2 nA at slow_hot and 125 C, 0.43 uA and 3.8 nA at typical and
  27 C, and 0.72 uA and 10.0 nA at fast_cold and -40 C on the schematic
  (`tests/test_efuse_read_detector.py`, run with `-s` at commit 248caf4). During the
  start-up it draws up to the reference's current that XYN copies. The read path outside the
  detector still draws no current outside RDEN pulses apart from the reference's.
- The fuse lies outside the cell. The benches model an intact fuse as a kit `rsil` strip of 200 ohm
  at 27 C, with its TC, and a blown fuse as a bench resistance of 5 kohm.

## Read voltages and offset

At the least read current (10 x 3.7 uA) the fuse node lies 21.1 mV above the reference node at the
margin point of 400 ohm and 56.6 mV below it at 2.5 kohm (against 970 ohm). The input pair's offset
must keep 5 sigma below the smaller, so sigma(VOS) may be at most 4.2 mV, of which the input pair
takes 3 mV: `ztc pair --device sg13_lv_nmos --sigma-vos 3m --current 20u --level if=20` printed W
4.06 um and L 0.84 um and an expected 2.98 mV, as drawn. Since the tool sizes with the model's
margin (design review T8) it prints W 4.14 um and L 0.85 um (commit 99a8635), and
`tests/test_efuse_read_netlist.py` holds the drawn pair to it within 5 %. The 20 uA at i_f 20 is a nominal point of the pair during integration,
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
A hand calculation gives the strip as (7 ohm/sq x 13.52 um / 0.52 um + 2 x 4.5 ohm um / 0.5 um) = 200.0 ohm at the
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

The early read bench ramps the supply in 1 us and reads at 0.2, 1, 3, 5, 7 and 10 us after the
ramp, and once more 0.5 us after READY rose. A first transient, with one read at 19.8 us, gives
the time READY rises, the strobe delay and the settled drop over the reference resistor. A
second transient makes the reads.

- A read time from 0.5 us before READY on holds a blown read and an intact one 0.1 us later, so
  the intact read must clear the bit that the blown one set. An earlier time holds an intact read
  alone, since with READY low the strobe is held and the latch cleared whatever the fuse, and an
  intact fuse is what a read without current gets wrong.
- A read with READY high must give the fuse's bit, and the drop over the reference resistor at
  its strobe must be at least 10 % of the settled one. A read with READY low must leave Q at 0
  and the strobe low. READY must be high from 14 us after the ramp on. The bench prints early_ok,
  the time READY rises after the ramp (t_ready_us), the number of reads with READY high and the
  least fraction of the settled current in them (current_ratio).
- The reads lie far from the trip resistance, so the steps stay below 0.25 ns only from 1 ns
  before to 2 ns after the strobe of each read that READY may let through, and reach 200 ns
  elsewhere. `benches/efuse_read/steps.py` runs the bench once as it is and once with steps of at
  most 20 ns, 0.05 ns around the strobes and read enable edges of 0.1 ns. At commit cd4771b
  (`taskset -c 2,3 python3 benches/efuse_read/steps.py`, two cores, 157 s) both gave early_ok = 1
  and the same reads with READY high at all 18 corners and temperatures, and READY rose within
  144 ns of each other. READY's time moves by up to 153 ns between the two transients of one run
  as well (t_ready_moved_ns in the sign-off run below), which is why the read after READY comes
  0.5 us after it.

The ready bench (`benches/efuse_read/ready.sp`) ramps the supply in 1 us with no initial
condition, drives RDEN from a kit `sg13g2_buf_2` and loads READY and Q with kit `sg13g2_inv_1`
cells, with a blown fuse of 5 kohm. A probe NMOS drawn like XMD takes XMD's gate, so it carries a
tenth of the read current of each branch.

- READY is judged at every time step, in steps of at most 5 ns, from VDD reaching 1.08 V until the
  probe's current last rises through 10 % of its value at 20 us (t_current_us). ready_above is the
  greatest v(READY) - v(VDD) / 2 in that window, and must be negative.
- A blown read enabled when VDD reaches its final value (1.00 us), and in a second transient one
  enabled at 1.02 us, must leave the strobe CLK below half the supply and Q at 0. The bench prints
  held_off_ok, the greatest CLK in each read (strobe_first, strobe_later) and ready_above for the
  second transient's window as well.
- At fast_high_res, -40 and 27 C, the probe's current rose through 10 % for a moment at the read
  enable's edge, 0.2 ns after 1.00 us, which is why the last rising crossing is taken.

`benches/efuse_read/ready_check.py` compares the bench with two other simulations. At commit
f22e631 (`taskset -c 2-7 python3 benches/efuse_read/ready_check.py`, six cores, 239 s) both
agreed at all 18 corners and temperatures.

- With steps of at most 0.5 ns on the extracted netlist, held_off_ok was the same, ready_above
  moved by at most 2.4 mV and t_current_us by at most 6.5 ns.
- With RDEN tied to VDD on the schematic netlist and a 0 V source in series with XMR's drain, the
  reference branch's own current reached 10 % of its settled value 1.5 to 8.1 % before the probe's
  did, so the probe's window is the longer one. XMD's own current is no stand-in here: as a diode
  it reached 10 % later than the extracted probe, which came 5.6 to 21.7 % before it (the script
  at commit be0f196, which compared with XMD).

## Power-up and READY

At power-up XYC holds DET at VDD, so READY stays low until the reference's current flows. In the
sign-off run named in section Specification after extraction, the ready bench gave
held_off_ok = 1 at every corner and temperature. READY stayed 0.527 to 0.542 V below half the
supply from VDD at 1.08 V until the read current reached 10 % of its settled value, 2.24 to
6.59 us after time 0, and the blown reads enabled at 1.00 and 1.02 us left Q at 0 with the strobe
below 2 mV (table READY on the supply ramp).

The early bench in the same run gave early_ok = 1 at every corner and temperature. READY rose 4.51
to 9.76 us after the 1 us ramp, latest at slow_hot and 27 C, and every read before it left Q at 0
with the strobe held. The reads with READY high found at least 23 % of the settled read current
(current_ratio, at slow_low_res and 125 C) and read both fuses right (table Early reads).

- READY rises well before the reference's current has settled, because XYP's current spreads by
  three times over the corners (0.23 to 0.72 uA, section Operation) while the reference's own
  spreads over 3.7 to 6.9 uA. A read with
  READY high is therefore right on the nominal die, but its offset margin scales with the current
  it finds, so a read that must hold the mismatch margin of the specification comes after the
  current has settled (the power-up bench reads at 20 us).
- The planted fault ready_always wires XYN's gate to VDD, so READY rises during the ramp. In the
  same run it failed early_reads_slow_cold, the row that repeats early_reads at slow_hot and
  -40 C alone: the reads gave the right bits, but those up to 6.1 us after time 0 found less than
  10 % of the settled read current. On the matched layout the comparator has almost no offset on
  the nominal die, so a read decides as the residue of the read current does, and only the
  current check tells the fault apart.
- The planted fault no_powerup_cap wires XYC's gate to VDD. In the same run it failed
  ready_held_off_slow_hot, the row that repeats ready_held_off at slow_hot and 125 C alone. READY
  stood 0.555 V above half the supply, and the strobe rose to 1.12 V in the read enabled at
  1.00 us and to 1.13 V in the one at 1.02 us.

## Specification after extraction

The tables below come from one `signoff run signoff/efuse_read.toml` (signoff 1.6c) in the work
tree of main at commit 248caf4, with the sources as committed, on 2026-12-25, on four cores
(`taskset -c 0-3`), on the netlist that Magic extracted from the layout with parasitic
capacitance. It gave SIGNOFF PASS in 818 s, and its faults check caught the planted faults
swapped_inputs (the comparator's inputs swapped) on the row intact_reads_typical, ready_always
(READY raised during the ramp) on the row early_reads_slow_cold and no_powerup_cap (XYC's gate on
VDD) on the row ready_held_off_slow_hot. The tables
were written from that run's `spec/values.csv` and read bench logs by `doc/figures.py
build/signoff/efuse_read efuse_read --write=doc/efuse_read.md`.

Every row is met, the locked stretch rows as well as the own binding rows intact_reads,
blown_reads, trip_repeat, powerup_reads, margin_own_fuse, the two mismatch rows at slow_low_res,
1.08 V and -40 C, early_reads, ready_held_off and the `_held` rows that repeat the met stretch
rows. The
margin is the distance to the nearer limit.

<!-- figures: summary -->
| row | limit | worst | unit | margin | where | status |
|---|---|---|---|---|---|---|
| read_intact | min 1 | 1 | 1 | 0 | typical temp=-40 | met (stretch) |
| read_blown | min 1 | 1 | 1 | 0 | typical temp=-40 | met (stretch) |
| read_margin | min 2 | 4.354 | 1 | 2.354 | fast_cold temp=-40 | met (stretch) |
| read_margin_mismatch | min 2 | 3.302 | 1 | 1.302 | typical sample 21 | met (stretch) |
| read_time | max 100 | 33.66 | ns | 66.34 | slow_hot temp=125 | met (stretch) |
| intact_reads | min 1 | 1 | 1 | 0 | typical temp=-40 | met |
| blown_reads | min 1 | 1 | 1 | 0 | typical temp=-40 | met |
| intact_reads_typical | min 1 | 1 | 1 | 0 | typical temp=27 | met |
| trip_repeat | min 1 | 1 | 1 | 0 | typical temp=-40 | met |
| margin_own_fuse | min 2 | 3.614 | 1 | 1.614 | fast_high_res temp=125 | met |
| margin_cold_slow_mismatch | min 2 | 2.986 | 1 | 0.9859 | slow_low_res temp=-40 vdd=1.08 sample 21 | met |
| margin_own_fuse_cold_slow_mismatch | min 2 | 4.141 | 1 | 2.141 | slow_low_res temp=-40 vdd=1.08 sample 38 | met |
| powerup_reads | min 1 | 1 | 1 | 0 | typical temp=-40 | met |
| early_reads | min 1 | 1 | 1 | 0 | typical temp=-40 | met |
| early_reads_slow_cold | min 1 | 1 | 1 | 0 | slow_hot temp=-40 | met |
| ready_held_off | min 1 | 1 | 1 | 0 | typical temp=-40 | met |
| ready_held_off_slow_hot | min 1 | 1 | 1 | 0 | slow_hot temp=125 | met |
| read_margin_held | min 2 | 4.354 | 1 | 2.354 | fast_cold temp=-40 | met |
| read_margin_mismatch_held | min 2 | 3.302 | 1 | 1.302 | typical sample 21 | met |
| read_time_held | max 100 | 33.66 | ns | 66.34 | slow_hot temp=125 | met |

- After extraction Rtrip lies between 871 and 1065 ohm over the corners and temperatures, in the
  same bisection bracket as the schematic's at every point, since the comparator's sides are
  matched (finding E6). The least margin is 4.35 (fast_cold, fast_hot_low and slow_low_res at
  -40 and 27 C), and the least margin against the strip's own resistance is 3.61.
- The mismatch row's 50 samples at the typical corner gave margins of 3.30 to 4.94, and the 50
  samples at slow_low_res, 1.08 V and -40 C gave 2.99 to 4.94 (4.14 to 5.98 against the strip's
  own resistance).
- The read time is 12.1 to 33.7 ns, most of it the strobe delay, within the 50 ns read enable.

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
sit on the reference's trim tracks in the top cell. The current detector and its latch take the
top three rows, with XYC drawn as two fingers at the end of the detector's PMOS row. `make layout`
prints 209.53 x 160.75 um (33682 um2), of which the reference takes 142.87 x 83.94 um.

### Matched sides

Both sides of the read branches, the comparator and the latch are drawn and routed as mirror
images. On the earlier layout the comparator outputs carried 55.0 and 72.3 fF of wiring, and Rtrip
after extraction lay up to 35 % below the schematic's (tables below). Routing the sides alike was
not enough by itself: probes of the extracted netlist, made with decks that are not kept in the
project, showed that a fraction of a femtofarad more on one comparator output, to VSS or from the
strobe, moved Rtrip by a few percent, so the devices were mirrored as well. Their figures are not
quoted here.

- Each pair of devices (XCF and XCR, XSF and XSR, the input quad, XC3N and XC4N, XC5P and XC6P,
  the precharge devices, the output inverters and the latch devices) is placed as a mirror
  group: a centroid whose right half is flipped left to right, so that each device has the same
  neighbours as its partner. A flipped device's guard ring corner faces the next device's, so
  the placer leaves 0.25 um more there.
- The pairs SF and SR, FUSE and RN, P1 and P2, O1 and O2 form one block of tracks and spines, and
  O1B and O2B, Q and QN, QA and BA a second. In each channel a block lies above the other tracks,
  nested (SF FUSE P1 O1 O2 P2 RN SR), and VSS tracks and spines line both its sides. Both nets of
  a pair take a track in every channel that either uses, over the span of both, and spines of the
  same length. A strap runs on to its partner's track where that lies farther, so both nets of a
  pair cross the same tracks. The latch lies in a block of its own, since its coupling into the
  comparator outputs depends on the bit it holds.

The wiring capacitance of each pair is summed over the Cw lines that `signoff extract` writes, by
`wiring_capacitance` in layout/extracted.py. After: commit 891808e, printed by
`pytest -s tests/test_efuse_read_layout.py`, which holds every pair within 5 %. Before: the same
function on the extraction of the layout of commit 6a2077f.

| pair | before (fF) | apart | after (fF) | apart |
|---|---|---|---|---|
| SF, SR | 61.24, 44.17 | 38.7 % | 75.12, 75.30 | 0.24 % |
| FUSE, RN | 70.19, 91.02 | 29.7 % | 115.74, 116.80 | 0.91 % |
| P1, P2 | 43.64, 43.79 | 0.3 % | 55.97, 55.90 | 0.12 % |
| O1, O2 | 55.02, 72.27 | 31.3 % | 97.11, 97.10 | 0.01 % |
| O1B, O2B | 53.55, 57.21 | 6.8 % | 92.24, 92.10 | 0.16 % |
| Q, QN | 61.77, 55.95 | 10.4 % | 94.27, 94.49 | 0.24 % |
| QA, BA | 6.16, 7.93 | 28.7 % | 8.49, 8.49 | 0.00 % |

Rtrip in ohm from the read bench (`signoff sim signoff/efuse_read.toml read --samples 0`, with and
without `--schematic`, on cores 2 and 3). Before: commit 6a2077f. After: the extracted values of
the sign-off run below at commit cd4771b, and the schematic's from a run at the same commit.
The bisection leaves Rtrip within 1.3 %, so equal values share the last bracket.

| corner | temp | before: schematic | extracted | apart | after: schematic | extracted | apart |
|---|---|---|---|---|---|---|---|
| typical | -40 | 963 | 660 | -31.4 % | 963 | 963 | 0.0 % |
| typical | 27 | 963 | 749 | -22.2 % | 963 | 963 | 0.0 % |
| typical | 125 | 988 | 893 | -9.6 % | 988 | 988 | 0.0 % |
| slow_hot | -40 | 1065 | 694 | -34.8 % | 1065 | 1065 | 0.0 % |
| slow_hot | 27 | 1065 | 768 | -27.9 % | 1065 | 1065 | 0.0 % |
| slow_hot | 125 | 1065 | 916 | -14.0 % | 1065 | 1065 | 0.0 % |
| fast_cold | -40 | 871 | 644 | -26.0 % | 871 | 871 | 0.0 % |
| fast_cold | 27 | 871 | 730 | -16.1 % | 871 | 871 | 0.0 % |
| fast_cold | 125 | 893 | 893 | 0.0 % | 893 | 893 | 0.0 % |
| fast_hot_low | -40 | 871 | 644 | -26.0 % | 871 | 871 | 0.0 % |
| fast_hot_low | 27 | 871 | 730 | -16.1 % | 871 | 871 | 0.0 % |
| fast_hot_low | 125 | 893 | 871 | -2.5 % | 893 | 893 | 0.0 % |
| slow_low_res | -40 | 871 | 612 | -29.7 % | 871 | 871 | 0.0 % |
| slow_low_res | 27 | 871 | 660 | -24.2 % | 871 | 871 | 0.0 % |
| slow_low_res | 125 | 893 | 768 | -14.0 % | 893 | 893 | 0.0 % |
| fast_high_res | -40 | 1065 | 749 | -29.7 % | 1065 | 1065 | 0.0 % |
| fast_high_res | 27 | 1065 | 871 | -18.2 % | 1065 | 1065 | 0.0 % |
| fast_high_res | 125 | 1065 | 1065 | 0.0 % | 1065 | 1065 | 0.0 % |

`make rulemeter` (`$PYTHON_EXE -m layout.rulemeter build/gds/efuse_read.gds`) at commit cd4771b
gave an LU.b margin of 16.950 um (the farthest N+ Activ 3.050 um from its tie, at (184.83, 36.79) um)
and a wide-space margin of 0.060 um on Metal2 (M2.e), at (6.20, 20.87) um in the reference. The
meter found no violation.

![efuse_read layout](efuse_read_layout.png)

`make views` draws this picture from the layout that `make layout` builds.

## Figures after extraction

The same run as the specification table above.

### Every row at every corner

<!-- figures: rows -->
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
| read_margin | typical temp=-40 | 4.815 | 1 | min 2 | 2.815 | layout |
| read_margin | typical temp=27 | 4.815 | 1 | min 2 | 2.815 | layout |
| read_margin | typical temp=125 | 4.938 | 1 | min 2 | 2.938 | layout |
| read_margin | slow_hot temp=-40 | 4.695 | 1 | min 2 | 2.695 | layout |
| read_margin | slow_hot temp=27 | 4.695 | 1 | min 2 | 2.695 | layout |
| read_margin | slow_hot temp=125 | 4.695 | 1 | min 2 | 2.695 | layout |
| read_margin | fast_cold temp=-40 | 4.354 | 1 | min 2 | 2.354 | layout |
| read_margin | fast_cold temp=27 | 4.354 | 1 | min 2 | 2.354 | layout |
| read_margin | fast_cold temp=125 | 4.465 | 1 | min 2 | 2.465 | layout |
| read_margin | fast_hot_low temp=-40 | 4.354 | 1 | min 2 | 2.354 | layout |
| read_margin | fast_hot_low temp=27 | 4.354 | 1 | min 2 | 2.354 | layout |
| read_margin | fast_hot_low temp=125 | 4.465 | 1 | min 2 | 2.465 | layout |
| read_margin | slow_low_res temp=-40 | 4.354 | 1 | min 2 | 2.354 | layout |
| read_margin | slow_low_res temp=27 | 4.354 | 1 | min 2 | 2.354 | layout |
| read_margin | slow_low_res temp=125 | 4.465 | 1 | min 2 | 2.465 | layout |
| read_margin | fast_high_res temp=-40 | 4.695 | 1 | min 2 | 2.695 | layout |
| read_margin | fast_high_res temp=27 | 4.695 | 1 | min 2 | 2.695 | layout |
| read_margin | fast_high_res temp=125 | 4.695 | 1 | min 2 | 2.695 | layout |
| read_time | typical temp=-40 | 17.09 | ns | max 100 | 82.91 | layout |
| read_time | typical temp=27 | 19.31 | ns | max 100 | 80.69 | layout |
| read_time | typical temp=125 | 23.1 | ns | max 100 | 76.9 | layout |
| read_time | slow_hot temp=-40 | 26.37 | ns | max 100 | 73.63 | layout |
| read_time | slow_hot temp=27 | 29.51 | ns | max 100 | 70.49 | layout |
| read_time | slow_hot temp=125 | 33.66 | ns | max 100 | 66.34 | layout |
| read_time | fast_cold temp=-40 | 12.15 | ns | max 100 | 87.85 | layout |
| read_time | fast_cold temp=27 | 14.04 | ns | max 100 | 85.96 | layout |
| read_time | fast_cold temp=125 | 17.67 | ns | max 100 | 82.33 | layout |
| read_time | fast_hot_low temp=-40 | 16.74 | ns | max 100 | 83.26 | layout |
| read_time | fast_hot_low temp=27 | 18.82 | ns | max 100 | 81.18 | layout |
| read_time | fast_hot_low temp=125 | 22.47 | ns | max 100 | 77.53 | layout |
| read_time | slow_low_res temp=-40 | 21 | ns | max 100 | 79 | layout |
| read_time | slow_low_res temp=27 | 23.66 | ns | max 100 | 76.34 | layout |
| read_time | slow_low_res temp=125 | 27.73 | ns | max 100 | 72.27 | layout |
| read_time | fast_high_res temp=-40 | 14.05 | ns | max 100 | 85.95 | layout |
| read_time | fast_high_res temp=27 | 16.09 | ns | max 100 | 83.91 | layout |
| read_time | fast_high_res temp=125 | 19.77 | ns | max 100 | 80.23 | layout |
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
| intact_reads_typical | typical temp=27 | 1 | 1 | min 1 | 0 | layout |
| trip_repeat | typical temp=-40 | 1 | 1 | min 1 | 0 | layout |
| trip_repeat | typical temp=27 | 1 | 1 | min 1 | 0 | layout |
| trip_repeat | typical temp=125 | 1 | 1 | min 1 | 0 | layout |
| trip_repeat | slow_hot temp=-40 | 1 | 1 | min 1 | 0 | layout |
| trip_repeat | slow_hot temp=27 | 1 | 1 | min 1 | 0 | layout |
| trip_repeat | slow_hot temp=125 | 1 | 1 | min 1 | 0 | layout |
| trip_repeat | fast_cold temp=-40 | 1 | 1 | min 1 | 0 | layout |
| trip_repeat | fast_cold temp=27 | 1 | 1 | min 1 | 0 | layout |
| trip_repeat | fast_cold temp=125 | 1 | 1 | min 1 | 0 | layout |
| trip_repeat | fast_hot_low temp=-40 | 1 | 1 | min 1 | 0 | layout |
| trip_repeat | fast_hot_low temp=27 | 1 | 1 | min 1 | 0 | layout |
| trip_repeat | fast_hot_low temp=125 | 1 | 1 | min 1 | 0 | layout |
| trip_repeat | slow_low_res temp=-40 | 1 | 1 | min 1 | 0 | layout |
| trip_repeat | slow_low_res temp=27 | 1 | 1 | min 1 | 0 | layout |
| trip_repeat | slow_low_res temp=125 | 1 | 1 | min 1 | 0 | layout |
| trip_repeat | fast_high_res temp=-40 | 1 | 1 | min 1 | 0 | layout |
| trip_repeat | fast_high_res temp=27 | 1 | 1 | min 1 | 0 | layout |
| trip_repeat | fast_high_res temp=125 | 1 | 1 | min 1 | 0 | layout |
| margin_own_fuse | typical temp=-40 | 5.192 | 1 | min 2 | 3.192 | layout |
| margin_own_fuse | typical temp=27 | 4.815 | 1 | min 2 | 2.815 | layout |
| margin_own_fuse | typical temp=125 | 3.779 | 1 | min 2 | 1.779 | layout |
| margin_own_fuse | slow_hot temp=-40 | 4.695 | 1 | min 2 | 2.695 | layout |
| margin_own_fuse | slow_hot temp=27 | 4.695 | 1 | min 2 | 2.695 | layout |
| margin_own_fuse | slow_hot temp=125 | 3.614 | 1 | min 2 | 1.614 | layout |
| margin_own_fuse | fast_cold temp=-40 | 5.742 | 1 | min 2 | 3.742 | layout |
| margin_own_fuse | fast_cold temp=27 | 4.99 | 1 | min 2 | 2.99 | layout |
| margin_own_fuse | fast_cold temp=125 | 3.916 | 1 | min 2 | 1.916 | layout |
| margin_own_fuse | fast_hot_low temp=-40 | 5.742 | 1 | min 2 | 3.742 | layout |
| margin_own_fuse | fast_hot_low temp=27 | 4.99 | 1 | min 2 | 2.99 | layout |
| margin_own_fuse | fast_hot_low temp=125 | 3.916 | 1 | min 2 | 1.916 | layout |
| margin_own_fuse | slow_low_res temp=-40 | 5.742 | 1 | min 2 | 3.742 | layout |
| margin_own_fuse | slow_low_res temp=27 | 4.99 | 1 | min 2 | 2.99 | layout |
| margin_own_fuse | slow_low_res temp=125 | 3.916 | 1 | min 2 | 1.916 | layout |
| margin_own_fuse | fast_high_res temp=-40 | 4.695 | 1 | min 2 | 2.695 | layout |
| margin_own_fuse | fast_high_res temp=27 | 4.695 | 1 | min 2 | 2.695 | layout |
| margin_own_fuse | fast_high_res temp=125 | 3.614 | 1 | min 2 | 1.614 | layout |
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
| early_reads | typical temp=-40 | 1 | 1 | min 1 | 0 | layout |
| early_reads | typical temp=27 | 1 | 1 | min 1 | 0 | layout |
| early_reads | typical temp=125 | 1 | 1 | min 1 | 0 | layout |
| early_reads | slow_hot temp=-40 | 1 | 1 | min 1 | 0 | layout |
| early_reads | slow_hot temp=27 | 1 | 1 | min 1 | 0 | layout |
| early_reads | slow_hot temp=125 | 1 | 1 | min 1 | 0 | layout |
| early_reads | fast_cold temp=-40 | 1 | 1 | min 1 | 0 | layout |
| early_reads | fast_cold temp=27 | 1 | 1 | min 1 | 0 | layout |
| early_reads | fast_cold temp=125 | 1 | 1 | min 1 | 0 | layout |
| early_reads | fast_hot_low temp=-40 | 1 | 1 | min 1 | 0 | layout |
| early_reads | fast_hot_low temp=27 | 1 | 1 | min 1 | 0 | layout |
| early_reads | fast_hot_low temp=125 | 1 | 1 | min 1 | 0 | layout |
| early_reads | slow_low_res temp=-40 | 1 | 1 | min 1 | 0 | layout |
| early_reads | slow_low_res temp=27 | 1 | 1 | min 1 | 0 | layout |
| early_reads | slow_low_res temp=125 | 1 | 1 | min 1 | 0 | layout |
| early_reads | fast_high_res temp=-40 | 1 | 1 | min 1 | 0 | layout |
| early_reads | fast_high_res temp=27 | 1 | 1 | min 1 | 0 | layout |
| early_reads | fast_high_res temp=125 | 1 | 1 | min 1 | 0 | layout |
| early_reads_slow_cold | slow_hot temp=-40 | 1 | 1 | min 1 | 0 | layout |
| ready_held_off | typical temp=-40 | 1 | 1 | min 1 | 0 | layout |
| ready_held_off | typical temp=27 | 1 | 1 | min 1 | 0 | layout |
| ready_held_off | typical temp=125 | 1 | 1 | min 1 | 0 | layout |
| ready_held_off | slow_hot temp=-40 | 1 | 1 | min 1 | 0 | layout |
| ready_held_off | slow_hot temp=27 | 1 | 1 | min 1 | 0 | layout |
| ready_held_off | slow_hot temp=125 | 1 | 1 | min 1 | 0 | layout |
| ready_held_off | fast_cold temp=-40 | 1 | 1 | min 1 | 0 | layout |
| ready_held_off | fast_cold temp=27 | 1 | 1 | min 1 | 0 | layout |
| ready_held_off | fast_cold temp=125 | 1 | 1 | min 1 | 0 | layout |
| ready_held_off | fast_hot_low temp=-40 | 1 | 1 | min 1 | 0 | layout |
| ready_held_off | fast_hot_low temp=27 | 1 | 1 | min 1 | 0 | layout |
| ready_held_off | fast_hot_low temp=125 | 1 | 1 | min 1 | 0 | layout |
| ready_held_off | slow_low_res temp=-40 | 1 | 1 | min 1 | 0 | layout |
| ready_held_off | slow_low_res temp=27 | 1 | 1 | min 1 | 0 | layout |
| ready_held_off | slow_low_res temp=125 | 1 | 1 | min 1 | 0 | layout |
| ready_held_off | fast_high_res temp=-40 | 1 | 1 | min 1 | 0 | layout |
| ready_held_off | fast_high_res temp=27 | 1 | 1 | min 1 | 0 | layout |
| ready_held_off | fast_high_res temp=125 | 1 | 1 | min 1 | 0 | layout |
| ready_held_off_slow_hot | slow_hot temp=125 | 1 | 1 | min 1 | 0 | layout |
| read_margin_held | typical temp=-40 | 4.815 | 1 | min 2 | 2.815 | layout |
| read_margin_held | typical temp=27 | 4.815 | 1 | min 2 | 2.815 | layout |
| read_margin_held | typical temp=125 | 4.938 | 1 | min 2 | 2.938 | layout |
| read_margin_held | slow_hot temp=-40 | 4.695 | 1 | min 2 | 2.695 | layout |
| read_margin_held | slow_hot temp=27 | 4.695 | 1 | min 2 | 2.695 | layout |
| read_margin_held | slow_hot temp=125 | 4.695 | 1 | min 2 | 2.695 | layout |
| read_margin_held | fast_cold temp=-40 | 4.354 | 1 | min 2 | 2.354 | layout |
| read_margin_held | fast_cold temp=27 | 4.354 | 1 | min 2 | 2.354 | layout |
| read_margin_held | fast_cold temp=125 | 4.465 | 1 | min 2 | 2.465 | layout |
| read_margin_held | fast_hot_low temp=-40 | 4.354 | 1 | min 2 | 2.354 | layout |
| read_margin_held | fast_hot_low temp=27 | 4.354 | 1 | min 2 | 2.354 | layout |
| read_margin_held | fast_hot_low temp=125 | 4.465 | 1 | min 2 | 2.465 | layout |
| read_margin_held | slow_low_res temp=-40 | 4.354 | 1 | min 2 | 2.354 | layout |
| read_margin_held | slow_low_res temp=27 | 4.354 | 1 | min 2 | 2.354 | layout |
| read_margin_held | slow_low_res temp=125 | 4.465 | 1 | min 2 | 2.465 | layout |
| read_margin_held | fast_high_res temp=-40 | 4.695 | 1 | min 2 | 2.695 | layout |
| read_margin_held | fast_high_res temp=27 | 4.695 | 1 | min 2 | 2.695 | layout |
| read_margin_held | fast_high_res temp=125 | 4.695 | 1 | min 2 | 2.695 | layout |
| read_time_held | typical temp=-40 | 17.09 | ns | max 100 | 82.91 | layout |
| read_time_held | typical temp=27 | 19.31 | ns | max 100 | 80.69 | layout |
| read_time_held | typical temp=125 | 23.1 | ns | max 100 | 76.9 | layout |
| read_time_held | slow_hot temp=-40 | 26.37 | ns | max 100 | 73.63 | layout |
| read_time_held | slow_hot temp=27 | 29.51 | ns | max 100 | 70.49 | layout |
| read_time_held | slow_hot temp=125 | 33.66 | ns | max 100 | 66.34 | layout |
| read_time_held | fast_cold temp=-40 | 12.15 | ns | max 100 | 87.85 | layout |
| read_time_held | fast_cold temp=27 | 14.04 | ns | max 100 | 85.96 | layout |
| read_time_held | fast_cold temp=125 | 17.67 | ns | max 100 | 82.33 | layout |
| read_time_held | fast_hot_low temp=-40 | 16.74 | ns | max 100 | 83.26 | layout |
| read_time_held | fast_hot_low temp=27 | 18.82 | ns | max 100 | 81.18 | layout |
| read_time_held | fast_hot_low temp=125 | 22.47 | ns | max 100 | 77.53 | layout |
| read_time_held | slow_low_res temp=-40 | 21 | ns | max 100 | 79 | layout |
| read_time_held | slow_low_res temp=27 | 23.66 | ns | max 100 | 76.34 | layout |
| read_time_held | slow_low_res temp=125 | 27.73 | ns | max 100 | 72.27 | layout |
| read_time_held | fast_high_res temp=-40 | 14.05 | ns | max 100 | 85.95 | layout |
| read_time_held | fast_high_res temp=27 | 16.09 | ns | max 100 | 83.91 | layout |
| read_time_held | fast_high_res temp=125 | 19.77 | ns | max 100 | 80.23 | layout |

### Mismatch samples

<!-- figures: samples -->
| row | where | samples | least | greatest |
|---|---|---|---|---|
| read_margin_mismatch | typical | 50 | 3.302 | 4.938 |
| margin_cold_slow_mismatch | slow_low_res temp=-40 vdd=1.08 | 50 | 2.986 | 4.938 |
| margin_own_fuse_cold_slow_mismatch | slow_low_res temp=-40 vdd=1.08 | 50 | 4.141 | 5.983 |
| read_margin_mismatch_held | typical | 50 | 3.302 | 4.938 |

### Read bench (code 16)

<!-- figures: read -->
| where | intact_ok | blown_ok | t_read_ns | t_strobe_ns | rtrip_q0_ohm | rtrip_q1_ohm | rtrip_ohm | margin | r_strip_ohm | margin_own_fuse | rtrip_repeat_ok |
|---|---|---|---|---|---|---|---|---|---|---|---|
| fast_cold_temp_-40 | 1 | 1 | 12.15 | 8.714 | 870.8 | 870.8 | 870.8 | 4.354 | 138.5 | 5.742 | 1 |
| fast_cold_temp_125 | 1 | 1 | 17.67 | 12.98 | 893 | 893 | 893 | 4.465 | 228 | 3.916 | 1 |
| fast_cold_temp_27 | 1 | 1 | 14.04 | 10.21 | 870.8 | 870.8 | 870.8 | 4.354 | 174.5 | 4.99 | 1 |
| fast_high_res_temp_-40 | 1 | 1 | 14.05 | 9.918 | 1065 | 1065 | 1065 | 4.695 | 179 | 4.695 | 1 |
| fast_high_res_temp_125 | 1 | 1 | 19.77 | 14.43 | 1065 | 1065 | 1065 | 4.695 | 294.6 | 3.614 | 1 |
| fast_high_res_temp_27 | 1 | 1 | 16.09 | 11.52 | 1065 | 1065 | 1065 | 4.695 | 225.5 | 4.695 | 1 |
| fast_hot_low_temp_-40 | 1 | 1 | 16.74 | 11.69 | 870.8 | 870.8 | 870.8 | 4.354 | 138.5 | 5.742 | 1 |
| fast_hot_low_temp_125 | 1 | 1 | 22.47 | 16.39 | 893 | 893 | 893 | 4.465 | 228 | 3.916 | 1 |
| fast_hot_low_temp_27 | 1 | 1 | 18.82 | 13.42 | 870.8 | 870.8 | 870.8 | 4.354 | 174.5 | 4.99 | 1 |
| slow_hot_temp_-40 | 1 | 1 | 26.37 | 17.8 | 1065 | 1065 | 1065 | 4.695 | 179 | 4.695 | 1 |
| slow_hot_temp_125 | 1 | 1 | 33.66 | 24.21 | 1065 | 1065 | 1065 | 4.695 | 294.6 | 3.614 | 1 |
| slow_hot_temp_27 | 1 | 1 | 29.51 | 20.51 | 1065 | 1065 | 1065 | 4.695 | 225.5 | 4.695 | 1 |
| slow_low_res_temp_-40 | 1 | 1 | 21 | 14.7 | 870.8 | 870.8 | 870.8 | 4.354 | 138.5 | 5.742 | 1 |
| slow_low_res_temp_125 | 1 | 1 | 27.73 | 20.17 | 893 | 893 | 893 | 4.465 | 228 | 3.916 | 1 |
| slow_low_res_temp_27 | 1 | 1 | 23.66 | 16.82 | 870.8 | 870.8 | 870.8 | 4.354 | 174.5 | 4.99 | 1 |
| typical_temp_-40 | 1 | 1 | 17.09 | 11.98 | 963 | 963 | 963 | 4.815 | 158.7 | 5.192 | 1 |
| typical_temp_125 | 1 | 1 | 23.1 | 16.83 | 987.5 | 987.5 | 987.5 | 4.938 | 261.3 | 3.779 | 1 |
| typical_temp_27 | 1 | 1 | 19.31 | 13.75 | 963 | 963 | 963 | 4.815 | 200 | 4.815 | 1 |

### Early reads (early bench, code 16)

<!-- figures: early -->
| where | early_ok | t_ready_us | current_ratio |
|---|---|---|---|
| fast_cold_temp_-40 | 1 | 4.512 | 0.6868 |
| fast_cold_temp_125 | 1 | 4.731 | 0.3687 |
| fast_cold_temp_27 | 1 | 4.99 | 0.4696 |
| fast_high_res_temp_-40 | 1 | 5.263 | 0.634 |
| fast_high_res_temp_125 | 1 | 5.253 | 0.4401 |
| fast_high_res_temp_27 | 1 | 5.947 | 0.5835 |
| fast_hot_low_temp_-40 | 1 | 6.765 | 0.4004 |
| fast_hot_low_temp_125 | 1 | 5.742 | 0.277 |
| fast_hot_low_temp_27 | 1 | 7.106 | 0.3528 |
| slow_hot_temp_-40 | 1 | 9.034 | 0.4546 |
| slow_hot_temp_125 | 1 | 8.952 | 0.2657 |
| slow_hot_temp_27 | 1 | 9.755 | 0.3034 |
| slow_low_res_temp_-40 | 1 | 6.61 | 0.3986 |
| slow_low_res_temp_125 | 1 | 7.351 | 0.2323 |
| slow_low_res_temp_27 | 1 | 7.577 | 0.3289 |
| typical_temp_-40 | 1 | 6.026 | 0.5498 |
| typical_temp_125 | 1 | 6.256 | 0.3696 |
| typical_temp_27 | 1 | 6.68 | 0.4183 |

### READY on the supply ramp (ready bench, code 16)

<!-- figures: ready -->
| where | held_off_ok | t_current_us | ready_above | ready_above_later | strobe_first | strobe_later |
|---|---|---|---|---|---|---|
| fast_cold_temp_-40 | 1 | 2.401 | -0.5413 | -0.5413 | 0.0013 | 0.001298 |
| fast_cold_temp_125 | 1 | 2.242 | -0.5412 | -0.5412 | 0.001587 | 0.001584 |
| fast_cold_temp_27 | 1 | 2.55 | -0.5413 | -0.5413 | 0.001393 | 0.001391 |
| fast_high_res_temp_-40 | 1 | 2.79 | -0.5401 | -0.5401 | 0.001404 | 0.001403 |
| fast_high_res_temp_125 | 1 | 2.308 | -0.54 | -0.54 | 0.001452 | 0.001448 |
| fast_high_res_temp_27 | 1 | 2.872 | -0.5401 | -0.5401 | 0.00144 | 0.00144 |
| fast_hot_low_temp_-40 | 1 | 3.898 | -0.5295 | -0.5295 | 0.001093 | 0.001091 |
| fast_hot_low_temp_125 | 1 | 3.364 | -0.5273 | -0.5273 | 0.0012 | 0.001195 |
| fast_hot_low_temp_27 | 1 | 4.134 | -0.529 | -0.529 | 0.001118 | 0.001115 |
| slow_hot_temp_-40 | 1 | 5.827 | -0.5317 | -0.5317 | 0.0009776 | 0.0009748 |
| slow_hot_temp_125 | 1 | 6.023 | -0.53 | -0.5301 | 0.001085 | 0.001081 |
| slow_hot_temp_27 | 1 | 6.593 | -0.5316 | -0.5316 | 0.001005 | 0.001005 |
| slow_low_res_temp_-40 | 1 | 4.217 | -0.5424 | -0.5424 | 0.001149 | 0.001149 |
| slow_low_res_temp_125 | 1 | 5.266 | -0.5401 | -0.5401 | 0.001276 | 0.001276 |
| slow_low_res_temp_27 | 1 | 4.998 | -0.5401 | -0.5401 | 0.00122 | 0.00122 |
| typical_temp_-40 | 1 | 3.399 | -0.54 | -0.54 | 0.001148 | 0.001145 |
| typical_temp_125 | 1 | 3.414 | -0.54 | -0.54 | 0.001212 | 0.001208 |
| typical_temp_27 | 1 | 3.718 | -0.5401 | -0.5401 | 0.001156 | 0.001153 |
