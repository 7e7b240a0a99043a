Design review
=============

The table follows the findings of the design review of the architecture (R1 to R9), the cases of
the second review of the plan (S1 to S3), the probes of the signed-off reference's extracted
netlist (L1 to L6) and the use of the tool as a new user would (T1 to T11) and the kit check of the PMOS ZTC point and of
Eq. 2.89 (P1 to P3), the rule meter (D1), what the eFuse read path showed at the corners and in mismatch (E1 to E11), what the gm-C filter showed at the corners, in mismatch and at the supply ends (G2, F1 to F6), and what the ROM's pattern bench showed (G3, M1 to M4), and a reading review of the project's own
lists, tests and datasheets (K1 to K7). "Covered by" names the test or the run that checks the
finding. A row covered only by a stretch row says so, because a stretch row gates nothing. A finding whose test belongs to a later issue says so, and is not covered yet.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - TC_eff of 177 to 419 ppm/C where resistor and transistor corners cross (tt with high
       resistors, ff with typical or high, ss with low), even with an ideal OTA and mirror.
     - 5-bit resistor trim TRIM[4:0] in binary-weighted rppd segments shorted by NMOS switches;
       the tc bench trims at 27 C to the code nearest 5.00 uA before its sweep; slow_low_res,
       fast_high_res and fast_hot_low are locked corners.
     - ``signoff run signoff/ztc_iref.toml``, rows tc_eff at the six locked corners and
       tc_eff_untrimmed (stretch), after extraction. In the run named in the ztc_iref design notes, section Specification after extraction,
       trimmed 26 to 96 ppm/C; untrimmed up to 336 ppm/C, listed in ``signoff/pending``.
   * - R2
     - high
     - A gate sweep from 0 V puts the NMOS gm/ID maximum on the first point, and the extracted
       n, alpha_mu and alpha_VT0 come out wrong.
     - Sweep from -0.4 V; a maximum within 20 mV of either end is an error.
     - ``tests/test_points.py::test_nmos_at_ff_and_125_c`` (10/10 um at ff from the -0.4 V sweep:
       n(125 C), alpha_mu and alpha_VT0 near the review's figures), and in ``tests/test_extract.py``
       a sweep from 0 V and a maximum within 20 mV of the end, which must fail.
   * - R3
     - high
     - A PMOS-input OTA gives 4.6 %/V line sensitivity at the typical corner and up to 637 ppm/C.
     - NMOS input pair with a PMOS load drawn like the mirror device (same length, a tenth of the
       width for a tenth of the current), tail biased from a mirror branch.
     - ``signoff run``, rows line_sensitivity and tc_eff at every locked corner (0.26 to
       0.68 %/V in the run named in the ztc_iref design notes, section Specification after extraction).
   * - R4
     - high
     - The plan's headroom sum rejected every mirror at ss and 1.08 V and missed the OTA output
       swing at ff and 1.32 V.
     - The inequalities of the architecture's budgets, checked as saturation margins.
     - The dc bench prints sat_tail_mv, sat_pair_mv, sat_load_mv, sat_mirror_mv and sat_out_mv at
       every corner and temperature (``signoff run``); corners fast_cold and fast_hot_low. The
       least margin was 48.9 mV (the tail MT at fast_high_res and -40 C) in the run named in the
       ztc_iref design notes. The margins are printed figures and no row gates them;
       ``tests/test_saturation_margins.py`` holds them to the real devices (finding L3).
   * - R5
     - medium
     - The line budget had no numbers; an OTA of 29 to 38 dB gives 3.8 to 14.5 %/V.
     - Mirror at most 1.5 %/V, OTA at least 46 dB at every corner. The OTA reaches only 27 to 35 dB
       open loop (finding L2), so the budget now rests on measured shares: the output mirror at
       most 0.62 %/V and the resistor branch (OTA error and MZ) at most 0.085 %/V.
     - Row line_sensitivity at every corner and temperature (0.26 to 0.68 %/V); the line bench
       prints line_branch_pct_per_v and line_mirror_pct_per_v, whose measurement
       ``tests/test_bench_measurements.py::test_line_shares`` holds against a hand calculation.
       The OTA gain is printed by the loop bench (finding L2).
   * - R6
     - medium
     - The printed Eq. 2.68 slip carries into Eq. 2.74, 2.89 and 2.94.
     - Solve the printed and the re-derived forms side by side.
     - ``tests/test_solve.py``: the four recomputed levels of the thesis example, and the code's
       roots held to 1e-9 against printed and re-derived Eq. 2.74, 2.89 and 2.94 typed afresh in
       the test, with a check that a copy with one sign flipped fails.
       ``tests/test_points.py`` checks VGGZ of both forms against the simulated gm crossing at every
       corner and size; the printed form misses the NMOS by 29 to 32 mV (listed misses), the
       re-derived form holds within 4 mV.
   * - R7
     - medium
     - Current per square depends on the finger width, so a resistor sized from one width puts a
       device of another width off its ZTC point.
     - Characterise at the drawn finger width; ``ztc size`` simulates the device it prints.
     - ``tests/test_size.py``: an NMOS sized for 5 uA at ZTC with 1 um fingers (two fingers) is
       simulated and holds VGZ within 10 mV and IDZ within 5 %; the PMOS case is a listed miss.
       ``tests/test_ztc_iref_sizes.py`` holds MZ (one 2.1 um finger) to ``ztc size`` at that
       finger width.
   * - R8
     - medium
     - The PMOS I-V curves do not cross in one point.
     - Fixed tolerances of 10 mV on VGZ and 5 % on IDZ, with PMOS 10/10 um among the checked sizes.
       The PMOS misses at every size, the long device included (10/10 um at tt: VGZ -23.8 mV
       printed and +87.3 mV re-derived), so every PMOS case stays a listed miss with its figure and
       the crossing spread, and the tool warns when a PMOS pair or device is sized at its ZTC or
       GZTC level.
     - ``tests/test_points.py``: VGZ of both forms against the -40/125 C crossing, and IDZ of both
       forms against the simulated current there, for both devices at every corner and default
       size. Every PMOS case is a listed miss: VGZ by -50.7 to -21.1 mV printed and +26.4 to
       +89.6 mV re-derived (crossing spread 103 to 115 mV), IDZ at 0.75 to 0.86 and 1.17 to 1.62
       times the simulated current (report of ``make kit`` at commit 5eefc31). The NMOS holds in
       both forms. ``tests/test_cli.py`` checks the listed-miss warning of ``ztc pair`` and
       ``ztc size``.
   * - R9
     - low
     - ngspice exits 0 after errors in a control block.
     - Empty each run folder first; an "Error" line or a short sweep fails the run.
     - ``tests/test_characterise.py``: a bad ``wrdata`` vector and an unknown command must fail,
       as must a missing temperature, a short or cut file and a garbled number; a stale file in the
       run folder must not survive. For the benches, signoff voids a run with an ngspice error.
   * - S1
     - high
     - The start-up row passes when the reference never starts: the current settles on its own
       leakage, so the settling time alone comes out near zero.
     - The startup bench runs the live operating point first and prints t_start_us (and
       t_start_slow_us) as the whole 60 us window unless the final current lies within 1 % of the
       live current and above 2.5 uA.
     - The planted fault ``tests/faults/startup_dead.patch`` (start-up device's gate tied to VSS)
       must fail the startup row in ``signoff run``. It did in the faults check of ``signoff run
       signoff/ztc_iref.toml`` at commit 7b8a51a on 2026-12-25, the run named in the ztc_iref design
       notes, section Specification after extraction; own row startup_live.
   * - S2
     - high
     - A trim search by alterparam and reset draws a new mismatch sample at every trial, so the
       trimmed die is not the swept die.
     - The tc bench steps the code with one source in a single DC sweep (a decoder of bench
       B-sources drives TRIM[4:0]) and sets the chosen code with ``alter``, never ``reset``. It
       repeats the chosen code and prints the difference as trim_repeat_ppm.
     - Own rows trim_repeat (every corner) and trim_repeat_mismatch (30 mismatch samples), at most
       100 ppm, in ``signoff run``; the run named in the ztc_iref design notes gave at most 1.04 ppm. The eFuse Rtrip bisection changes the bench
       resistance with ``alter`` inside one run and repeats its last trial (own row trip_repeat of
       ``signoff/efuse_read.toml``).
   * - S3
     - medium
     - Read time measured from the falling edge of a long enable pulse leaves out the sensing phase.
     - Enable pulse at most 50 ns in every read bench; t_read_ns from the rising edge, starting
       from the opposite held bit.
     - ``benches/efuse_read/read.sp`` (three 50 ns reads: blown, intact, blown; t_read_ns at Q's
       crossing after each timed read) and ``powerup.sp``; stretch row read_time of
       ``signoff run signoff/efuse_read.toml``; ``tests/test_efuse_read_benches.py`` (stand-in with
       unequal rise and fall delays in both orders, a 49 and a 51 ns delay).
   * - L1
     - medium
     - Phase margin below 45 degrees at ss, 1.08 V, -40 C with high resistors (29.8 to 39.5
       degrees over codes 0 to 31 on the extracted netlist of commit 3940d51, 27.7 over 30
       mismatch samples).
     - The mirror grew to five 10/10 um units per device for the output compliance (L4), which
       puts about 1700 um2 of gate on PG and lowers the dominant pole. No capacitor was added.
       The start-up settles in up to 13.4 us instead of 1.4 us as a result.
     - ``benches/ztc_iref/loop.py`` with ``loop.sp`` (Middlebrook's double injection at PG, codes
       0, 16 and 31); own rows phase_margin (every corner, -40, 27 and 125 C) and
       phase_margin_mismatch (30 samples at each temperature), at least 45 degrees. Least 59.4
       degrees (slow_hot, -40 C) and 60.5 over the samples in the run named in the ztc_iref design
       notes. ``tests/test_loop.py`` holds the method against hand calculations of a two-pole
       stand-in, with and without a gate load, and fails a loop with no unity-gain crossing, a
       positive-feedback loop and a reference that has not started.
   * - L2
     - medium
     - ``ota_gain_db`` of the dc bench divided the change of PG by the change of VR - VGB with the
       loop closed and printed 53 to 59 dB; the OTA's open-loop gain was 31.5 to 32.1 dB.
     - The dc bench no longer prints it; the loop bench prints the open-loop OTA gain from the
       voltage-injection run (27 to 35 dB). The line budget is rewritten from measured shares
       (R5). No limit was changed.
     - ``tests/test_loop.py::test_ota_gain_against_the_ota_alone``: 32.48 dB from the opened loop
       against 32.50 dB from the OTA's own devices alone at the typical corner, within 1 dB.
   * - L3
     - medium
     - Only sat_mirror_mv - sat_out_mv was tested, so a replica biased from a wrong node would pass.
     - None needed in the bench: each replica was found biased from the right nodes.
     - ``tests/test_saturation_margins.py``: every printed margin against the real device's
       VDS - VDsat from an operating point of the schematic netlist, within 10 mV, at the typical
       corner and at slow_hot and 125 C; five wrong-node copies of the deck, three of which fail
       the comparison at both points and one (the tail gate from NT) at the typical corner. The tail
       gate from NT at slow_hot (8.1 mV off) and the load
       gate from PG (2.7 and 0.6 mV off) lie too close to the right node to be caught and are
       listed misses.
   * - L4
     - low
     - Output compliance 0.10 to 0.845 V at the typical corner and 0.245 to 0.77 V at slow_hot and
       -40 C, and the design notes said the reference sinks the current.
     - Mirror of five 10/10 um units per device (i_f 20) with loads and bias leg to match. The port
       table states the range, and the notes say that M3 sources the current.
     - ``benches/ztc_iref/compliance.sp``; own rows compliance_low (at most 0.3 V) and
       compliance_high (at least 0.8 V) at every corner and temperature. 0 to 0.833 V at worst
       (slow_hot, 125 C) in the run named in the ztc_iref design notes. Stand-in tests in
       ``tests/test_bench_measurements.py`` just inside and past each limit.
   * - L5
     - low
     - Thirteen nets of the extracted netlist connect only through coupling capacitance.
     - They are the bodies of the 11 rppd and 2 rhigh resistors, which Magic extracts as nodes of
       their own; no wire can tie them without shorting the resistor. Every dummy terminal and
       guard ring is tied. Not mended; written in the layout notes.
     - ``tests/test_layout_netlist.py``: the floating nets of the built layout are exactly one per
       resistor; the case that asks for none is a listed miss.
   * - L6
     - low
     - ``doc/figures.py`` skipped a dc folder without a log, and several figures of the design
       notes named no run.
     - Every such skip fails; each figure names its run or command, or is marked an estimate.
     - ``tests/test_figures.py`` (a folder without a log, no dc folder, only samples, a stray file,
       a garbled or repeated figure, all of which must fail).
   * - T1
     - medium
     - The help's own example (``--alpha-vt0 -0.5e-3``) failed; SPICE suffixes worked on
       ``size --current`` only; ``--level ZTC`` was refused by ``pair``; ``mirror``'s help asked
       for ``--length`` that it did not need; ``size`` printed ``w`` and ``vgs`` without saying what
       they were.
     - One option parser in ``ztc/cli.py`` reads negative values, SPICE suffixes on every numeric
       option (``ztc/units.py``) and levels in any case. ``mirror``'s help states its default.
       ``size`` prints ``w_total``, ``w_finger`` and ``vgs_drawn``.
     - ``tests/test_cli.py``: every help example runs, the negative, suffixed and bare forms agree,
       garbled numbers are usage errors, and ``mirror`` without a level runs at the longest L.
   * - T2
     - high
     - Thirty PMOS IDZ cases were left out under a comment calling them listed misses, and the
       re-derived NMOS IDZ was not checked.
     - Every PMOS IDZ case of both forms is a listed miss with its ratio, and the re-derived NMOS
       IDZ is checked beside the printed one.
     - ``tests/test_points.py::test_idz_against_crossing_current`` (NMOS ratios 0.98 to 1.05).
   * - T3
     - medium
     - ``ztc pair`` expected 1.992 mV for a 0.91/8.74 um NMOS pair where a Monte Carlo gives 2.12
       to 2.19 mV. The kit draws W and L with fixed sigmas, and the square-only fit folded them
       into A_beta (0.957 and 0.764 % um against 0.707 and 0.467 % um of the kit's factuo).
     - sigma^2 = A^2/(WL) + B^2/W^2 + C^2/L^2 fitted over ten sizes for dVT and dbeta;
       ``pair`` and ``mirror`` size with it; ``pair``, ``mirror`` and ``size`` warn at a
       listed-miss level. The tool notes explain the A_beta figures with their runs.
     - ``tests/test_pelgrom.py``: the narrow NMOS pair against 2000 Monte Carlo samples (+1.1 %),
       the PMOS pair (-0.2 %), the PMOS narrow mirror as a listed miss (-5.3 %, from gm/ID taken at
       10/10 um), the terms against the kit's draws, and the W and L draws that lift A_beta.
   * - T4
     - low
     - The solve test checked the root finder against a copy of the code's own expression.
     - The test types the printed and re-derived equations afresh from the thesis text.
     - ``tests/test_solve.py`` (see R6), including a deliberately slipped copy that must fail.
   * - T5
     - low
     - With the default abstol, n of the 2/4 um NMOS came out 0.19 % and IS 0.56 % low, and
       tighter tolerances stalled PMOS runs into the time-out.
     - abstol 1e-16 and reltol 1e-5, the gate driven through a conductance, plain Newton with
       itl1 = itl2 = 100; a stalled point fails by iteration count.
     - ``tests/test_characterise.py``: n and IS against a tight-tolerance run (within 0.5 % and
       1 %; they agree exactly), a deck that cannot converge must fail naming non-convergence.
   * - T6
     - low
     - ``ztc/cli.py`` and the command modules imported each other; ``ztc/pelgrom.py`` held six
       jobs; tests edited ``sys.path`` and imported helpers from other test files; several names
       said nothing.
     - ``ztc/output.py`` prints; ``cli.py`` registers every command; ``montecarlo.py`` (decks
       and runs), ``pelgrom.py`` (fit and view) and ``matching.py`` (sizing search); ``layout`` is
       a package; shared helpers and fixtures live in ``tests/conftest.py``, and the listed-miss
       judge in ``tests/misses.py``, which no test file is; ``whole``, ``positive``, ``separate``,
       ``fit``, ``c`` and ``Pairs`` are renamed. The ROM's netlist writer runs as
       ``python3 -m cells.rom_sense.netlist`` (finding K4).
     - The whole test suite; no module of ``ztc`` imports ``ztc.cli``, no file edits ``sys.path``
       (``grep -rn sys.path`` finds only this table), and no test file imports another.
   * - P1
     - medium
     - The drain junction leakage (0.64 nA for the 10/10 um PMOS at tt and 125 C, 30 % of the
       channel current at the gm/ID peak) lifted the extracted n from 1.2517 to 1.3495 at 125 C,
       and alpha_mu over 27 to 125 C came out -0.287 against -0.903 below 27 C.
     - The sweep deck measures the bulk current, and both devices are extracted from the drain
       current less the bulk current. A view or sweep without that column is an error.
     - ``tests/test_extract.py::test_planted_leakage_leaves_n`` (3 and 6 % of the peak planted, n
       within 0.5 %), ``tests/test_points.py::test_pmos_channel_current_at_125_c`` and the
       bulk-column tests in ``tests/test_characterise.py`` and ``tests/test_extract.py``.
   * - P2
     - high
     - The PMOS VGZ missed the -40/125 C crossing at every corner and size, and no linear or
       quadratic VT0(T) held every case.
     - An extended form beside the thesis forms: each crossing temperature's own n, VT0 and IS with
       the mobility reduction of Eq. 2.41 matched at i_f 50, solved for the crossing. It describes
       the two simulated curves rather than predicting from parameters at T0, and sizing does not
       use it yet.
     - ``tests/test_points.py::test_vgz_extended_against_id_crossing`` (no listed miss: -3.7 to
       +1.4 mV PMOS, -0.1 to +0.2 mV NMOS), ``::test_extended_form_no_worse_for_the_nmos``,
       ``tests/test_extended.py``, ``tests/test_forms.py``; the study in the tool notes.
   * - P3 (G1)
     - high
     - The printed Eq. 2.89 applied at the re-derived i_fgz asks for 8768 ppm/K where the
       re-derived form gives 5210 and the simulated d ln ID/dT at VGGZ is 5026 (10/2 um NMOS, tt).
     - ``ztc solve`` prints tc_i and if0 of both forms; ``ztc crossing`` and the report print
       tc_igz, tc_igz_rederived and tc_igz_simulated. The re-derived form is the one to bias with.
     - ``tests/test_points.py::test_tc_igz_against_simulated_slope`` (both forms within 10 % at
       every corner and size; the 10/10 um PMOS at ff and sf listed at 0.89),
       ``::test_tc_igz_simulated_against_a_temperature_sweep`` (a second simulation within 1 %),
       ``tests/test_solve.py::test_tc_i_of_solve_against_hand`` and
       ``::test_if0_of_solve_against_hand`` (within 0.1 %); on the circuit, the gm-C rows f0_nominal,
       f0_tc and the own binding row f0_tc_held after extraction (63 to 108 ppm/C at the six
       corners in the run named in the gmc_filter design notes) and
       ``tests/test_gmc_filter_sizes.py::test_bias_current_follows_tc_igz`` (the drawn bias
       current's slope within 5 % of the re-derived TC_IGZ).
   * - D1
     - medium
     - The kit's deck, which signoff's drc runs, misses M1.e, M1.f, M2.e to M5.e, M2.f to M5.f and
       TM2.bR where both lines are wide (KLayout's shielding in its two-layer separation), and its
       LU.b passes N+ Activ that reaches past 20 um or lies obliquely beyond it.
     - Own rule meter ``layout/rulemeter.py``, run by ``make check`` on every built layout before
       ``signoff run``, and own KLayout deck ``layout/rules/rulemeter.drc`` from the kit's rule
       values. signoff 1.6c takes ``[decks] own`` only for the block kind, so the deck is not in its
       drc check; ``signoff/pending`` lists that as a tool row.
     - ``tests/test_rulemeter.py`` (46 generated layouts, just inside and past each limit, both
       orders of two violations, bad inputs, the deck against the meter on every case); the tool
       notes, section Rule meter, record the kit's deck on the same cases.
   * - E1
     - high
     - The strobe's kickback into the comparator inputs differed between the fuse node and the
       reference-resistor node, and moved Rtrip from 970 to 567 ohm at the typical corner.
     - Equal MOS capacitors XCF and XCR on both inputs make the kickback common-mode.
     - Rows read_margin (stretch) and trip_repeat, and the Rtrip figures of every corner in the
       efuse_read design notes.
   * - E2
     - high
     - The comparator's outputs fall together before regenerating, and an SR latch of NAND gates
       fed straight from them decided at random for inputs 20 mV apart.
     - Two equal low-threshold inverters between the comparator and an SR latch of NOR gates;
       steps below 0.05 ns over the rising strobe in every Rtrip trial of the read bench and below
       0.1 ns around both strobes of the power-up bench, because coarser steps let the latch
       resolve the wrong way near the trip resistance. The three reads of the read bench, far
       from it, take steps of up to 0.25 ns.
     - Own rows intact_reads and blown_reads at every corner and temperature; the planted fault
       ``tests/faults/efuse_swapped_inputs.patch`` must fail intact_reads.
   * - E3
     - medium
     - Latch devices of 2/0.13 um spread Rtrip from 280 to 1290 ohm over six mismatch samples at
       the typical corner, below the 400 ohm of margin 2.
     - Latch devices of 4/0.5 um.
     - Own binding row read_margin_mismatch_held, which repeats the stretch row
       read_margin_mismatch (50 samples at the typical corner, margin at least 2).
   * - E4
     - medium
     - After extraction the strobe delay line, of 0.15/4 um inverters, needed more than the 50 ns
       of the read enable at slow_hot and 125 C, so no strobe came and a blown fuse read 0; the
       power-up read failed at slow_hot too.
     - Inverters of 0.3/1 and 0.6/1 um loaded by 4/4 um MOS capacitors: the strobe comes 8.7 to
       24.2 ns after RDEN and Q 12.1 to 33.7 ns after it over the corners (the run named in the
       efuse_read design notes).
     - Rows blown_reads, powerup_reads and read_time at every corner and temperature after
       extraction.
   * - E5
     - low
     - After extraction Rtrip fell to 609 to 1072 ohm where the strobe comes early (cold and fast
       corners), against 875 to 1073 ohm on the schematic. The first reading of this row, that the
       routed fuse node had not quite settled, was wrong (finding E6): the unequal routing of the
       comparator's inner nets gave it a threshold.
     - Mended with E6.
     - Own binding rows read_margin_held and read_margin_mismatch_held, which repeat the stretch
       rows read_margin and read_margin_mismatch; ``tests/test_efuse_read_layout.py`` (finding E6).
   * - G2
     - high
     - Untrimmed, f0 leaves 0.75 to 1.25 MHz at the fast and low-resistor corners.
     - The multiplier resistor is trimmed on TRIM[4:0] by binary segments of equal rhigh/rppd
       unit pairs, so the mix holds at every code; the benches trim at 27 C to the code nearest
       1.000 MHz by a bisection with alter.
     - Rows f0_corners, f0_tc, f0_tc_held and trim_repeat of ``signoff run
       signoff/gmc_filter.toml`` at the six corners after extraction; the run named in the
       gmc_filter design notes gave 0.976 to 1.010 MHz trimmed and 0.72 to 1.31 MHz at code 16.
   * - F1
     - high
     - The 0.65 to 1.44 span of the current asked for in finding G2 did not reach 1 MHz at
       fast_cold: code 0 left f0 at 1.12 MHz, because f0 follows about the 0.6th power of the
       current.
     - Segments of 5 % of the resistance at code 16, so codes 0 and 31 give 0.56 and 4 times the
       current of code 16.
     - Row f0_corners at the six corners; the trim codes 4 to 24 of that run.
   * - F2
     - high
     - Thin-oxide trim switches with their gates at VSS are not off, because their nodes lie within
       0.1 V of VSS: an 8/0.13 um device leaks 15 nA at 50 mV at ff and 125 C, and switches of
       8/0.5 um moved f0 at fast_cold, 125 C and code 0 from 1.053 to 1.078 MHz (schematic level).
     - Thick-oxide ``sg13_hv_nmos`` switches of 20/0.45 um.
     - Rows f0_tc and f0_tc_held at fast_cold and fast_hot_low (73 and 78 ppm/C in that run).
   * - F3
     - medium
     - A generator input device of W/L 10 ran at 44 mV of VGS at ff and 125 C, so its VDS fell
       below saturation in weak inversion and f0 rose by 5 % at 125 C at low codes.
     - Input device of 5/2 um (W/L 2.5) against eight equal units.
     - Rows f0_tc and f0_tc_held at the fast corners; f0 still turns up above 95 C there, which the
       f0 curves of the design notes show.
   * - F4
     - medium
     - A pair of L = 4 um gave a dc gain of -0.62 dB at 125 C, because its output conductance at
       a VDS of one VGS barely falls with L.
     - Pair devices of L = 8 um sized by ``ztc size --level gztc``.
     - Row dc_gain at every corner and temperature (-0.16 to -0.32 dB in that run) and
       ``tests/test_gmc_filter_sizes.py::test_pair_devices``.
   * - F5
     - medium
     - The first-order resistor mix from 1/T0 - TC_R = TC_IGZ asks for 78 % rhigh; with it the
       tail current's slope overshoots TC_IGZ, and f0 varies by 230 to 339 ppm/C at the six
       corners on the schematic (``benches/gmc_filter/studies/mix_scan.py`` through ``signoff sim
       benches/gmc_filter/studies/study.toml mix_scan --schematic``, run at commit 20c7364).
     - 61 % rhigh, the mix at which the simulated tail slope meets TC_IGZ (5016 against 5108 ppm/K).
     - ``tests/test_gmc_filter_sizes.py::test_bias_current_follows_tc_igz``, and
       ``::test_first_order_mix`` as a listed miss.
   * - F6
     - low
     - At slow_hot and 125 C the trimmed supply current is 36.6 uA against the specification's
       40 uA, the least margin of the filter's rows; the 30 mismatch samples at the typical corner
       spread f0 by 0.88 % after the trim.
     - Not mended; the generator and its copies take 3.5 uA at 27 C of the 20 uA.
     - Own binding rows supply_current_held and f0_mismatch_held, which repeat the stretch rows
       supply_current and f0_mismatch. The power-up bench ``benches/gmc_filter/startup.sp`` (1 us
       and 1 ms ramps; supply current within 1 % and VOUT within 1 mV of the operating point) and
       the own binding rows startup_live, startup_time (at most 20 us) and startup_slow_live at
       every corner at -40, 27 and 125 C; in the run at commit 20c7364 the filter settled 1.21 to
       2.69 us after the 1 us ramp.
   * - G3
     - low
     - Two statements on the ROM bitline were wrong: a minimum 0-cell is weakest at 125 C, not at
       -40 C (45.3 against 48.8 uA at ss and 1.08 V), and the bitline with a single 0 discharges
       fastest, not slowest.
     - The plan names 125 C for the weakest 0 and the bitline of fifteen 0s as the slowest
       discharge and the worst leakage; the pattern puts fifteen 0s and one 1 on bitline 0.
     - Row pattern at the six corners and -40, 27 and 125 C after extraction (0 wrong bits in the
       run named in the rom_sense design notes), rows sense_margin and access_time, and
       ``tests/test_rom_sense_sizes.py`` (one drawn cell at ss, 1.08 V and 125 C, fifteen at ff,
       1.32 V and 125 C, against the reference's span with a margin of 2).
   * - M1
     - medium
     - With the bitlines forced for the current measurements, trapezoidal integration rang and
       read about 400 nA of leakage where an operating point gives 63 pA.
     - The pattern bench integrates with gear and measures the currents in two DC sweeps of a
       word-select source rather than in the transient.
     - ``tests/test_rom_sense_bench.py``; the cell current and leakage of the bench agree with a
       second simulation of one kit device at slow_hot and fast_cold, 125 C (rom_sense design
       notes, section Pattern bench).
   * - M2
     - medium
     - Reference copies switched by SAE kicked the shared mirror gate PD at every read: 1 ns after
       SAE rose a bitline still carried 7.2 uA against 5.5 uA at rest.
     - The copies stay on and hold the bitlines high between reads; only the capture latch is
       clocked by SAE.
     - Rows pattern and sense_margin (reference least and greatest per run).
   * - M3
     - medium
     - After extraction the access time rose from 0.2 to 0.4 ns on the schematic to 1.0 to 2.6 ns,
       and neighbouring Metal5 fan-out lines 0.5 um apart coupled 11 to 12 fF into each bitline.
     - Fan-out lines 1.6 um apart (about 5 fF); the capture comes 3.7 ns after the word line.
     - Rows access_time and pattern at every corner and temperature; pattern_mismatch over 30
       samples (access time up to 1.8 ns at the typical corner).
   * - M4
     - low
     - The area of the cell is 19716 um2 against the specification's 20000 um2, with the
       reference taking 12000 um2 of it.
     - Not mended.
     - Own binding row area_held, which repeats the stretch row area (at most 20000 um2).
   * - K1
     - high
     - ``signoff/pending`` filed the unmet stretch rows iref_corners, supply_current and
       tc_eff_untrimmed as 'tool:' rows, although signoff documents that a stretch row gates
       nothing and that a row under which nothing fails must be removed.
     - Each unmet stretch row stands under the project's own key ``stretch:ztc_iref:ROW`` with its
       best figure; the three unbuilt blocks stand as ``NAME:*``; every block has its own
       ``NAME:drc:own`` row with the rule meter's margins from a named run. ``make pending``
       prints the whole list, own keys included, at the end of ``make check``. The locked pending
       list holds no ``stretch:gmc_filter`` row and signoff's lock check refuses any other, so a
       missed gm-C stretch row is printed by signoff's own note in every run and not in the list.
     - The lock check of every ``signoff run`` (pending rows on the locked list) and the pending list
       that ``make check`` prints in CI.
   * - K2
     - high
     - Tests that passed when they should fail: ``tests/misses.py`` let a NaN error pass; a strict
       xfail without ``raises=`` counted a crash as the expected miss; the Rfloat nets and
       ``test_levels_accepted`` asserted nothing; the test runners caught only ``Error``,
       ``ERROR`` and ``aborted``, not an unknown command; the gm-C device case came from a netlist
       that was not committed.
     - A missing, NaN or infinite figure fails whether listed or not; every static xfail names its
       exception; the Rfloat nets are counted by model; one ngspice runner (``ztc/ngspice.py``)
       serves the tool, the tests, the loop bench and the curves; the gm-C case is generated from a
       committed reference netlist.
     - ``tests/test_misses.py``, ``tests/test_ngspice.py`` (an unknown command must fail every
       runner), ``tests/test_layout_netlist.py::test_built_layout_floats_the_listed_bodies``,
       ``tests/test_size.py::test_levels_accepted`` and the regeneration test of
       ``tests/test_gmc_filter_sizes.py``.
   * - K3
     - medium
     - Figures in the efuse_read and gm-C notes came from decks outside the project, and the
       filter's start-up was run once outside it with no bench and no row.
     - The efuse_read notes drop those figures, and the read bench prints its strobe delay
       (t_strobe_ns); the gm-C studies are committed under ``benches/gmc_filter/studies``; the
       filter has a power-up bench with own rows (finding F6).
     - ``tests/test_efuse_read_benches.py::test_strobe_delay``; the gm-C rows named in F6.
   * - K4
     - medium
     - Row T6 claimed that no file edits ``sys.path`` and no test imports another test file, and
       that ``c`` was renamed, none of which held; E3, E5, F6 and M4 were covered only by stretch
       rows.
     - The code is mended as T6 now states; each met stretch row that those findings rest on has
       an own binding twin (``NAME_held``) with the same figure, limit, corners and samples.
     - Rows T6, E3, E5, F6 and M4 of this table; the twins in ``signoff/ztc_iref.toml``,
       ``signoff/efuse_read.toml``, ``signoff/gmc_filter.toml`` and ``signoff/rom_sense.toml``.
   * - K5
     - medium
     - Each datasheet carried a run from before later changes, and three pictures were committed
       that no document showed.
     - Every datasheet's tables come from one ``make check`` run at one commit, named once in
       each; the wording of the trim step, the mismatch phase margin, the compliance margin and
       the gm-C comparison with the thesis follows that run and the committed studies; ``make
       views`` draws the schematic and layout of every datasheet, and each note shows them.
     - ``make check`` through ``.ci/run`` on a clean clone at commit b765eff on six cores (green in
       1294 s), whose tables ``doc/figures.py RUN CELL --write=doc/CELL.md`` wrote into the four
       datasheets; the marker tests of ``tests/test_figures.py``; ``make views``.
   * - K6
     - low
     - The Makefile and three tests named the interpreter by one machine's path; the rule meter ran
       only with ``PYTHONPATH=.``; the README put the commands late; the Makefile named a removed
       dependency of the ROM placer.
     - ``PYTHON_EXE`` without a default, checked for the klayout module before the layout steps;
       ``python -m layout.rulemeter``; the README starts with the set-up commands.
     - The interpreter tests in ``tests/conftest.py`` and ``tests/test_rulemeter.py``; ``.ci/run``.
   * - K7
     - medium
     - The ztc_iref ``signoff run`` took 267 s of spec and 233 s of faults on two cores, where
       each block may take 6 minutes in all.
     - The two planted faults target own rows at the typical corner (tc_eff_typical,
       startup_typical) that repeat the locked figures and limits; the start-up bench takes steps
       of 50 and 200 ns, which moved t_start_us by -0.050 to +0.034 us against the old steps at
       the 18 corner and temperature points. ``make check`` prints each block's time.
     - ``taskset -c 2,3 signoff run signoff/ztc_iref.toml`` at 3dde8bb took 263 s with SIGNOFF
       PASS, both faults caught; in ``make check`` at 1ea5467 on two cores its TIME line gave 254 s
       (efuse_read 603 s, gmc_filter 278 s and rom_sense 708 s, whose budgets belong to later
       issues).
       PASS, both faults caught; the TIME lines of ``make check``.
   * - T7
     - high
     - The characterised table stopped at L = 2 um, and ``ztc size`` printed the predicted bias
       point of a shorter device without a warning. ``ztc size --device sg13_lv_nmos --current 50u
       --length 0.5 --finger-width 2 --level ztc --form printed --corner tt`` predicts VGZ 0.5356 V
       and IDZ 41.2 uA, where the drawn 2/0.5 um device crosses at 0.5584 V with 47.8 uA (-22.8 mV,
       -13.8 %).
     - The default table adds 4/0.5 and 20/1 um for both devices. ``ztc size`` prints the simulated
       crossing of the drawn device as its bias point, then the prediction and their difference,
       and warns on standard error (exit status 0) when they differ by more than 10 mV or L lies
       outside the characterised 0.5 to 10 um. The tool notes, section Kit results, say at which
       sizes each form holds.
     - ``tests/test_points.py`` at every corner of the five sizes, the short sizes listed case by
       case with their figures: the NMOS 4/0.5 um printed VGZ -19.9 to -22.1 mV and IDZ -11.8 to
       -13.2 %, its re-derived IDZ at ss -5.0 %, the PMOS short-size misses and the extended form
       of the 4/0.5 um PMOS (+11.3 to +16.2 mV). ``tests/test_size.py``: the command above prints
       its crossing first and warns, its crossing equals a second sweep of the drawn device, and
       the warning's limits (10 mV, 0.5 and 10 um) in both directions.
   * - T8
     - medium
     - ``ztc pair`` sized to the asked sigma with no room for the model's error. Over the nine
       check pairs of ``doc/margin.py`` (8000 samples each) the Monte Carlo sigma lies up to 2.1 %
       above the model for the offset (the NMOS pair at 2 mV and 5 uA, 1.4 % at ZTC and 1.5 % at
       GZTC) and up to 3.9 % for the current ratio (a narrow PMOS, whose gm/ID the tool takes from
       the 10/10 um parameters).
     - ``ztc pair`` and ``ztc mirror`` size for the asked sigma divided by one plus the worst
       excess (2.1 % and 3.9 %), and print the model's sigma, the margin and the raised sigma. The
       tool notes, section Margin of the mismatch model, give the run.
     - ``tests/test_pelgrom.py::test_sized_pair_meets_its_target``: the NMOS pairs of 2 mV at 5 uA
       at the ZTC and GZTC levels hold, and a narrow PMOS mirror of 2.4 % at 0.2 uA is a listed
       miss at +4.2 %, each sized with the margin and simulated from the fixed seeds 401 to 403,
       on which no sizing or margin was set; ``test_margin_*`` and ``tests/test_margin.py`` for the
       sizing arithmetic and the script.
   * - T9
     - medium
     - ``ztc solve --n 0`` and ``--if0 0`` or ``-15`` ended in tracebacks, and so did a PDK_ROOT
       without the kit's ``.spiceinit``. ``--n -1.3``, a positive ``--alpha-vt0`` and a finger
       width under the kit's 0.15 um gave results with exit status 0, and a length under 0.13 um
       was refused only as a missing gm/ID peak. ``--build`` worked only before the command.
     - n under 1, a non-negative alpha_VT0 and a level i_f0 that is not positive are refused in
       ``ztc/solve.py``; the kit's least length and finger width live in ``ztc/kit.py`` alone and
       are checked before anything runs; the kit's ``.spiceinit`` is checked before any run folder
       is made; ``--build`` and ``--kit`` are taken after the command as well.
     - ``tests/test_cli.py::test_bad_input_is_refused`` (each input, and each limit just past:
       message, exit status 2, no output and no build folder), ``test_kit_without_spiceinit_is_refused``
       (characterise, crossing, size and pelgrom on a PDK_ROOT made in the test),
       ``test_least_sizes_pass``, ``test_least_slope_factor_passes`` and
       ``test_build_after_the_command``.
   * - T10
     - low
     - The ``ztc pair`` and ``ztc mirror`` examples of their help and of the tool notes failed
       after ``make kit`` with "pelgrom.csv is missing", and nothing named the step that writes it.
     - ``make kit`` runs ``ztc pelgrom`` as well, and the tool notes say that every example runs
       after it.
     - ``tests/test_cli.py::test_notes_example_runs`` runs each quoted command of the tool notes
       on a copy of the small build (the whole-table steps shrunk), ``test_help_example_runs`` the
       help examples, and ``test_kit_step_writes_what_the_examples_read`` holds the kit recipe.
   * - T11
     - low
     - ``ztc report`` drew its plots one after another (11.5 s of the 27.4 s of ``make kit`` on two
       cores at acc6f76), and the tool notes gave the 7.4 ratio of the characterise table as if it
       were the tool's.
     - ``ztc report`` draws its plots in the process pool of the runs (``ztc/pool.py``, never more
       workers than cores). The tool notes, section Run time, say what the 7.4 ratio covers and
       give ``make kit`` on one and on two cores with its commit.
     - ``tests/test_pool.py`` (order of results, no more processes than cores with eight more
       jobs asked, bad job counts); the ``make kit`` runs of 0f4a756 in the tool notes (129 s on one
       core, 73 s on two).
   * - E6
     - high
     - After extraction the comparator had a threshold of up to 19 mV at the trip point (ss,
       -40 C), because its inner nets and its inputs were routed unequally (O1 55.0 fF against O2
       72.3 fF, FUSE 70.2 fF against RN 91.0 fF), and Rtrip fell 10 to 35 % below the schematic's.
     - Every pair of the comparator, its latch inputs and the two read branches is placed as mirror
       images and routed in matched, VSS-shielded blocks; each pair now carries the same wiring
       capacitance within 0.01 to 0.91 %.
     - ``tests/test_efuse_read_layout.py`` prints the pairs from the extracted netlist and holds
       each within 5 %; the read bench's rtrip_ohm after extraction equals the schematic's at the
       18 corner and temperature points (same bisection bracket), and the rows read_margin_held and
       read_margin_mismatch_held.
   * - E7
     - high
     - The locked margin divides by 200 ohm whatever the intact strip is worth; the strip is
       138.5 ohm at res bcs and -40 C and 294.6 ohm at res wcs and 125 C.
     - The read bench measures the strip's own resistance at its operating point (r_strip_ohm) and
       prints margin_own_fuse, min(Rtrip / R_strip, 5 kohm / Rtrip); the locked row stays as it is.
     - Own binding row margin_own_fuse (at least 2) at every corner and temperature;
       ``tests/test_efuse_read_benches.py::test_strip_resistance`` holds r_strip_ohm to a hand
       calculation from the kit's sheet resistance and TC, and the own-fuse limit and probe tests.
   * - E8
     - high
     - 50 mismatch samples at ss, res bcs, 1.08 V and -40 C brought the least margin to about 2
       (1.852 over seeds 1 to 50 on the old layout), while the locked mismatch row runs at the
       typical corner only.
     - The matched route of E6, which brings Rtrip back to the schematic's.
     - Own binding rows margin_cold_slow_mismatch and margin_own_fuse_cold_slow_mismatch, 50
       samples at slow_low_res, 1.08 V and -40 C.
   * - E9
     - high
     - A read within 10 us of a 1 us supply ramp at ss, res wcs, 1.08 V and -40 C read an intact
       fuse as blown, because without the reference current both comparator inputs sit at VDD.
     - A detector of the reference's current drives a new output READY; while it is low the strobe
       is held off and the latch is cleared, so Q stays 0. The detector draws 0.23 to 0.73 uA
       once READY is high.
     - Own binding rows early_reads (reads at 0.2, 1, 3, 5, 7 and 10 us after the ramp and 0.5 us
       after READY, at every corner and temperature) and early_reads_slow_cold; the planted fault
       ``tests/faults/efuse_ready_always.patch``; ``tests/test_efuse_read_detector.py`` and the
       early-read cases of ``tests/test_efuse_read_benches.py``.
   * - E10
     - low
     - Rtrip depends on the bit the latch held before the read (740 to 750 ohm from Q = 1 against
       750 to 760 ohm from Q = 0 at tt and 27 C), and the bench searched from Q = 0 only.
     - The read bench searches from a cleared and from a set latch and prints both trips
       (rtrip_q0_ohm, rtrip_q1_ohm) and the worse margin.
     - ``tests/test_efuse_read_benches.py``: unequal trips from the two latch states in both
       orders, and the set-latch search moving out in either direction.
   * - E11
     - high
     - On a 1 us ramp READY rose before the read current flowed, and blown reads strobed.
     - PMOS capacitor XYC (10/5 um) from DET to VDD.
     - Rows ready_held_off and ready_held_off_slow_hot; planted fault
       ``tests/faults/efuse_no_powerup_cap.patch``.
