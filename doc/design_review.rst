=============================
pufrise design review
=============================

1 Scope
=======

The plan of the macro was reviewed before design by reviewers who had only the
specification, the locked limits and the plan. Each finding below is a case
that was shown to fail, with the fix that the design carries and the test or
run that covers it. No limit of the specification was eased. A second review of
the plan added case SR-1, the review of the first cut added the R2 cases, and
the review of the drawn cell and the built macro added the R3 cases.

2 Findings
==========

The table gives each finding, its severity, the fix and its cover. "Covered
now" names a bench or test that runs in ``make test``. "Later" names the part
that is not built yet, which stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - DR-1
     - All 64 cells evaluate at once and draw their charge in under 1 ns from
       a small island, so the island droops by about a third at ss_cold and
       the M2 stack loses its headroom.
     - high
     - Long-channel P1 and P2 limit the evaluation charge to 0.8 pC, the
       island holds about 8 pF with decoupling, SETTLE waits until the header
       gate is at ground, and a droop up to 10% of vdda at ss_cold is allowed.
       Releasing rows one clock apart is the fallback.
     - Covered now: the array bench prints the lowest island voltage during
       evaluation (vddi_min_v) and the M2 difference (dv_m2_mv) at every
       corner; the energy row at tt; the sleep row at ff_hot.
   * - DR-2
     - With selects moving on one edge and le closing on the next, the latch
       is still open when the next column connects, so about half the bits
       read as their neighbour's, and bits 62 and 63 fall into DOWN.
     - high
     - Row and column change together on a rising edge, le is the high phase
       of clk and closes on the falling edge, dout is sampled on the next
       rising edge, READ lasts 66 clocks and rst stays low until key 63 is
       out.
     - Covered now: read_errors of the macro bench. The directed sequencer
       test checks each key bit against its cell with a lagging read bit
       line, and the logic bench checks it against the real-number model's
       cell through the model's read path.
   * - DR-3
     - rst_n pulsed during READ at ss_cold sends the sequencer to SLEEP with
       the island still charged. A wake right after finds pg already high and
       evaluates with the header barely on, and no fault is raised.
     - high
     - rst_n forces the SLEEP levels but enters DOWN, holding busy for the
       8-clock discharge, and RAMP accepts pg only after seeing it low.
     - Covered now: the directed sequencer test (one-clock rst_n pulse in
       READ, then a wake) and the logic bench around the real-number model
       (the same pulse, then a wake that must ramp and read every bit).
   * - DR-4
     - The plan's CPU budget added up to more than its total, and a planted
       fault on an 8-seed bench alone took about 25 minutes.
     - high
     - A main-phase budget of 240 core-minutes and 10 minutes of wall time for
       each fault; flips at enrollment and the four supply and temperature
       extremes only; the model split into bits and timing benches; the wake
       row read from the macro bench.
     - Covered now: each bench's minutes and the wall time of one whole run
       are measured and kept in the README. The whole ``.ci/run`` on a clean
       clone of commit 3d69c43 (2026-12-24) took 65.1 minutes and 465.6
       core-minutes on 8 cores, over the core-minute budget, chiefly from
       the ten macro runs.
   * - DR-5
     - At ff, 125 C, with vdda at 1.32 V and vddd at 1.08 V, a logic-level
       enable leaves the starved inverter's pull-up leaking as much as the
       bias, so the header gate stalls and the cycle ends in FAULT.
     - medium
     - Every logic signal is rebuffered by an inverter pair on its receiving
       rail.
     - Recorded: the header bench with vddd 0.24 V above and below vdda at
       ff, 125 C and ss, -40 C (``make crossings``, pufrise verification
       records, Section 2.3). The macro at those crossings is
       ``make crossings-macro``, Section 2.8.
   * - DR-6
     - A Norton bias source drives the unloaded ibias pin far above vdda in
       sleep, and the bias returns through vdda at five times the sleep limit.
     - medium
     - The benches feed ibias from a kit PMOS mirror on a supply equal to
       vdda, and the sleep figure counts that branch.
     - Covered now: sleep_current at ff_hot, and the row ibias_sleep
       (ibias no more than 50 mV above vdda in sleep).
   * - DR-7
     - A perfect sampled bench prints the same figure for every seed, and
       signoff refuses the row.
     - medium
     - Every sampled bench also prints an analog figure that follows the draw
       (dv_m2_mv, the mean storage-node difference when delayed-reset falls,
       or the cycle energy).
     - Covered now: the array, chips and macro benches, the tile bench
       (dv_m2_mv and m2_shift_mv beside diff_pct) and the powerup bench
       (dv_m2_mv beside unresolved_cells).
   * - DR-8
     - The clamp empties the island, but the storage nodes discharge through
       the diode loads only to about a threshold, so a quick second wake can
       repeat the first key.
     - medium
     - Every power-up in the benches starts from a fresh operating point, and
       M2 is made long enough to settle to the same difference from either
       old state (SR-1).
     - Covered now: the row remanence of the cell bench (SR-1). Recorded:
       the remanence run on the whole array at ss_cold (``make remanence``,
       pufrise verification records, Section 3), which finds no repeated
       bit from an off time of 10 ms on.
   * - DR-9
     - With the clamp gated on en the island floats low in sleep, and the
       planned header fault could not move the sleep row.
     - medium
     - The header fault is the ibias mirror left conducting in sleep, a
       microampere against the 200 nA row.
     - Covered now: the planted fault header_bias_on (the pass switch tied
       on), which must fail sleep_current.
   * - DR-10
     - A 10 ns wake pulse between clock edges is never sampled, and a wake
       held across rst_n starts a cycle nobody asked for.
     - low
     - A minimum wake width of 2 clocks, and wake must be seen low after
       reset before an edge counts.
     - Covered now: the directed sequencer test and the logic bench around
       the real-number model (short pulses at four clock phases, wake held
       across reset).
   * - DR-11
     - Mismatch draws follow netlist order, so an extracted tile in the
       extractor's order would be compared with its schematic under other
       draws.
     - medium
     - The tile bench sorts the extracted devices into the schematic's
       expansion order before it simulates. Both tiles are simulated with
       junction areas given, because the kit's models draw from other random
       numbers when areas are left to them.
     - Covered now: the tile_extracted row, and tests/test_netlist.py, in
       which the schematic, shuffled with its fingers split and sorted back,
       gives 0% and equal M2 differences against itself.
   * - DR-12
     - Without mismatch models every cell is balanced and the response means
       nothing.
     - medium
     - Every row that the array decides has samples.
     - Covered now: the locked rows themselves.
   * - SR-1
     - At ss_cold a prompt second wake starts with the old high storage node
       about 0.3 V above the other, more than the mismatch, so the cell may
       latch its previous bit and a wrong bit repeats on every retry. The
       benches start every power-up fresh and would not see it.
     - high
     - The M2 loop gain is held far below one (diode loads of twelve fingers
       of the N1 width), so during the M2 time that the reset generator sets
       a cell settles to the same difference from either old state.
     - Covered now: the row remanence of the cell bench at every corner. The
       bench latches the cell each way, clamps the island for the 160 ns of
       DOWN and wakes it at once. At ss_cold a 279 mV residue leaves 0.23 mV
       in the second M2 difference (schematic, nominal models), against a
       mean M2 difference of about 12 mV from mismatch. Array power-ups that
       start from the residue of the opposite response are not built.
   * - R2-1
     - The first cell decided in M3. M2 multiplied the load offset by only 1.2
       to 1.6, N1 and N4 carried 68 to 75% of the decision, and the sign of
       the M2 difference agreed with the final bit in only 80 to 85% of
       cells, so flips missed 5% at every corner.
     - high
     - Partly fixed. N1 and the diode loads now share one length and a 1:4
       width ratio, so M2 multiplies the load offset by 1.5 to 1.9 and the
       decision rests on the N1 and load thresholds in a ratio that holds
       within 10% over supply and temperature (pufrise design failures,
       Section 3.5). N1 still enters twice, in M2 and again in M3, and the M2
       sign agrees with the final bit in about 87% of cells. A single
       dominant term needs loads narrower than N1, which latch in M1 on
       leakage (Section 3.6).
     - Covered now: flips at every corner; m2_agree_pct printed by the array
       bench; ``make sensitivity`` prints each pair's share and the
       predicted flips.
   * - R2-2
     - P1 and P2 at minimum width worked in triode with a 2.7% current-factor
       error from the width mismatch, whose share of the decision moved from
       2% to 15% between the extremes.
     - high
     - P1 and P2 at 0.3/2.4 um (1.3%), and P3 and P4 at 2.4/0.5 um so that P1
       keeps its drop at 1.08 V and -40 C. The width term is now 0.4 to 1.6%
       of the decision (sensitivity bench at tt). Wider or longer pull-ups
       sag the island at the start of M2 (Section 3.7). Remanence and
       evaluation charge got worse and stand in signoff/pending
       (Section 3.9).
     - Covered now: ``make sensitivity``; flips.
   * - R2-3
     - The whole CI run took 512 core-minutes on 8 cores, and one macro run
       38 CPU minutes at tt, against 180 core-minutes on a machine that may
       have 2 cores. Looser solver settings stopped with 'timestep too small'
       on ibias and clk.
     - high
     - The ibias pass switch turns on over about 2 ns, and the host clock
       reaches clk through a kit buffer pair. The stops turned out to be
       Newton failures at the rstd fall and at clock edges, named after the
       first device of the deck, and every looser setting tried stopped at
       some corner (pufrise design failures, Section 4.5). The node that a
       stop names is only the first free node of the deck. The failed step
       spans a gate ripple after a clock edge, and shunts, gmin, KLU and
       itl4 do not change it (Sections 4.11 to 4.14). trtol 2 at reltol 1e-3
       ran at all five corners but stopped at ss_cold once the sequencer was
       synthesised again (Sections 4.16 and 4.17), so the macro bench keeps
       gear at reltol 1e-4. It takes the wake at the first clock the
       sequencer allows, ends when busy falls after the
       cycle and saves only what it reads. The array and chips benches
       release rst 160 ns after the header enable, as the sequencer does,
       and run at trtol 20, and the array bench alters its supplies in
       place instead of parsing the kit's models again for every pass
       (Section 4.9).
     - Open: a macro run still takes about 14,000 time points and 71,000
       Newton iterations at reltol 1e-4, so the macro bench alone is over
       its budget. The array bench is bound by the evaluation of the kit's
       PSP models (KLU gave no gain, Section 4.9), and is over its budget
       as well, and the model benches with their planted fault take about
       75 core-minutes against 25 before the planted fault was aimed at
       one seed (R3-6). The whole ``.ci/run`` on a clean clone of commit
       3d69c43 took 465.6 core-minutes on 8 cores. ``.ci/run`` prints the
       wall and CPU time of ``make test``, and the README gives each
       bench's core-minutes.
   * - R2-4
     - The README had no pin table, no operating conditions and no sequence
       table with clock counts, and never defined M1 to M4.
     - medium
     - The README opens with those tables and one sentence on the phases.
     - Covered now: the README, Sections 1 to 3.
   * - R2-5
     - The bench bias source was written out in five decks and the host
       logic drivers in two, with small differences.
     - low
     - One include for each, bench/bias_source.spice and
       bench/host_logic.spice.
     - Covered now: tests/test_benches.py fails when a deck repeats their
       devices. The ``duplicates`` tool reads no SPICE and cannot check the
       decks.
   * - R2-6
     - One bench at one corner had no make target.
     - low
     - ``make help`` lists the targets, and ``make sim BENCH=name
       CORNER=name`` runs one bench through ``signoff sim``, with two
       samples where the bench has sampled rows.
     - Covered now: both targets.
   * - R3-1
     - The re-sized cell kept its previous state through M2. At ss_cold the
       drawn cell entered M2 with q - qb near 0.3 V and left it with 0.38 V,
       so a prompt second wake repeated the last key, and the datasheet
       asked for an off time of 10 ms that the wake row rules out.
     - high
     - The schematic's M2 curves cross once (m2_transfer bench), so the
       residue was kept by a slow M2, not by a second stable state. The
       reset pull-ups are 1.2 um long, the loads are four 0.6/1.2 um fingers
       and the reset chain's capacitors 1.8 um long, so M2 lasts 7.1 ns at
       ss_cold and clears the residue within it (pufrise design failures,
       Sections 3.11 to 3.13). The datasheet has no off time.
     - Covered now: the remanence row of the cell bench at every corner
       (drawn cell, at most 0.54 mV). Recorded: the whole-array remanence
       run at ss_cold, where a wake 200 ns after DOWN keeps 0.040 and
       0.031 mV of the forced state (``make remanence``, pufrise
       verification records, Section 3), and the M2 curves of ``signoff sim signoff/pufrise.toml
       m2_transfer``.
   * - R3-2
     - The drawn cell's flips were compared with its schematic under other
       draws (22 extracted devices against 16), and the cell flipped 5.7 to
       7.8% at every corner with the decision shared by the N1 and load
       thresholds.
     - high
     - Partly fixed. N1 and N4 carry 86 to 91% of the decision at tt
       (sensitivity bench), and the schematic cell flips 3.5% at tt but
       7.2% at ss_cold, where the long loads weigh more (pufrise design
       failures, Sections 3.14 and 3.15). Drawn and schematic arrays are
       compared in pairs only through the extracted netlist with and
       without its capacitors (``make paired``): the drawn array flips
       5.66 and 8.40% with its capacitors and 6.84 and 8.59% without them
       at tt and ss_cold, so the wiring does not cause the excess.
     - Covered now: flips at every corner, pending with its best figures
       after three recorded attempts. Recorded: the paired
       run and the 3 by 3 grid (pufrise verification records, Sections 4
       and 6).
   * - R3-3
     - The sensitivity bench judged a cell that the array never sees: an M2
       of 5.5 ns at tt against 3.8 ns in the array, an island droop of 2.4 to
       3.4% against 8.1%, and the four load fingers counted as one device.
     - medium
     - The bench feeds the cell from the array's header and reset
       generator and draws 63 times the cell's own island, rst and rstd
       currents for the rest of the array, and each load finger is a term
       of its own. At tt its M2 lasts 4.35 to 6.81 ns over the five
       conditions (5.39 ns at enrollment), and its worst droop is 8.33% at
       1.32 V and 125 C against 7.33% in the schematic array (mean of seeds
       1 to 8), whose bench does not print its M2 length. ``make
       sensitivity-caps`` adds the 80 capacitors of the extracted cell to
       the schematic's devices.
     - Recorded, with the present 44 um header: predicted flips of 4.75%
       at tt and 7.81% at ss_cold against 3.52 and 7.23% in the schematic
       array bench on seeds 1 to 8 (``make sensitivity``), and 4.70% at tt
       and 7.48% at ss_cold with the extracted capacitors against 5.66 and
       8.40% for the drawn array (``make sensitivity-caps``). The tt
       schematic pair differs by 1.23 points, more than the one point
       asked for; the mean of eight seeds of 64 bits has a standard error
       near 0.8 point. With the 40 um header the bench gave 4.69 and 7.99%
       against 3.71 and 7.81%.
   * - R3-4
     - The drawn cell measured 325 um2, two thirds of it Metal2 channels
       laid by a router, with matched pairs up to 14 um apart and unequal
       loads on q, qb, qn and qbn.
     - medium
     - A hand-placed cell of 10.38 by 8.48 um (88 um2), mirrored about the
       bit line with the deciding pairs next to the axis, the global lines
       on Metal3 over the devices, a dummy pair on qn, and alternate tile
       rows turned by 180 degrees. q and qb carry 4.67 and 4.68 fF of wiring.
     - Covered now: DRC, LVS and tile_resolved of signoff/puf_tile.toml,
       puf_cell.area_um2, tile_extracted, and the planted fault tile_metal.
   * - R3-5
     - The macro bench was bound by the simulator: 3698 transistors, 5.2
       Newton iterations a point and most points right after clock edges,
       and the whole CI run took 91.8 minutes of wall time.
     - medium
     - KLU and an ideal 200 ps clock on the clk pin, with the kit buffer
       pair held at rest so that no draw moves. At tt and ss_cold (seeds 1
       and 2, same machine, same time) the transient took 24 to 31% less
       CPU time with the same key bits, read errors and energy, and the
       first bit came 0.07 to 0.11% earlier. With the present cell the
       bench takes 0.5 ns steps at most, because with 1 ns steps ss_cold,
       seed 1, stopped in the island ramp (pufrise design failures, Section
       4.18).
     - Covered now: ``.ci/run`` prints its wall and CPU time, and the
       README's run-time table gives each bench's core-minutes. The whole
       run on a clean clone of commit 3d69c43 took 65.1 minutes of wall
       time and 465.6 core-minutes on 8 cores, against 70 minutes.
   * - R3-6
     - The planted fault cell_bitline reran the eight-seed model bench,
       about 30 core-minutes.
     - low
     - The fault runs ``make model-check``, the model against the
       transistors at tt on seed 1, which lists every bit that differs and
       fails below the model_bits bar: 64 of 64 bits on the clean design, 0
       of 64 with the fault, about 4 CPU minutes a run.
     - Covered now: the fault entry cell_bitline.
   * - R3-7
     - A host reading busy right after raising wake sees it low, may stop
       clk, and loses the wake.
     - medium
     - Pin tables and pufrise datasheet, Section 9.4: third clk edge; 10
       clocks after rst_n release.
     - None: documents only.
