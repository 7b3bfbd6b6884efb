======================================
CRESA design review of the column plan
======================================

1 Scope
=======

The plan of the read column was reviewed twice before design work, the
first cut once after it landed, and the built specification and the plan
of its later work once each. The first review worked concrete cases through the PCSA, the write path, the
budgets and the test plan. The second review added four cases on standby,
restore, write disturb and the S-node pull-ups. No limit of the
specification was eased. Each finding below names the test or run that
covers it, or says plainly that its part is not built yet.

2 Findings of the first review
==============================

The table lists each failing case with its severity, the fix that the
design carries and the covering test or run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - S0 is pulled down only through the PMOS P7, so it rests near
       abs(Vtp) (0.58 V at ss, 1.08 V, -40 C) and the restore devices lose
       their drive at the cold corners.
     - serious
     - An NMOS gated by an inverter of Q beside P7 (and of QB beside P8),
       so the low S node reaches VSS.
     - strike prints s_low_v, the low S node's level just before the
       strike, at every corner: at most 0.03 mV (ff_1p32V_85C; schematic,
       fresh-clone CI run of signoff run at commit bc2849e).
   * - R2
     - Data 0, a strike on the high S1 turns N4 off and P5 on, so S0 loses
       its keeper and gains a pull-up while P2 lifts Q.
     - serious
     - P5 and P6 sized to out-source the strike. No S-node capacitors.
     - strike, cases S1 with data 0 and S0 with data 1, every corner;
       energy at tt on the same sizing; [[fault]] keeper_gate (N4 gated
       by S0) fails strike_single.
   * - R3
     - P2 and P3 sized by W/L give a few uA at their real gate drive at
       -40 C, against about 60 uA that N3 draws in a double strike.
     - serious
     - P2, P3, P5 and P6 sized by their current with a VDD/2 drop at the
       weaker of the two -40 C corners: P2 and P3 carry the double-strike
       peak plus the N3 cell-path current, P5 and P6 out-source the
       single-strike peak (design/size.py prints each reason).
     - strike2 at ss_1p08V_m40C and fs_1p08V_m40C; make sizes.
   * - R4
     - After a strike on a low Q, Q and BL decay together through R_P, T0,
       N2 and N1, which puts recovery near 1 ns at ss and sf.
     - serious
     - A direct restore path from Q and QB to VSS (second review, case 2),
       so recovery no longer waits on the cell.
     - strike, cases Q with data 0 and QB with data 1, at ss and sf.
   * - R5
     - A constant-current model of recovery gives about half of the
       transistors' figure.
     - serious
     - The model adds the step to the bit-line level and the joint decay.
     - model_agreement at every corner (model bench, command
       model/bench.py); tests/test_model.py compares the model with an
       ngspice run of a clamped node.
   * - R6
     - A planted slip on the restore device moves model and transistors
       together, so the agreement row cannot catch it.
     - serious
     - The slip cuts the restoring PMOS to a sixth and is judged on the
       model's own recovery row.
     - [[fault]] restore_pmos fails the project row model_recovery.
   * - R7
     - The write select is a source follower for data 1, and an SL edge
       drives C_W dV/dt through every unselected strip.
     - serious
     - RWL qualified by SEN so SL stays at VSS in reads, slew-limited
       H-bridge edges, TW sized for the follower polarity.
     - column_rw prints strip1_ua_min, strip0_ua_min and
       unselected_ua_max at every corner; project row write_disturb.
   * - R8
     - An alternating pattern hides a decoder with A1 stuck low.
     - serious
     - column_rw writes the address-parity pattern 0110 1001 1001 0110
       over its inverse.
     - column_rw; [[fault]] decoder_a1_low (A1 tied low) fails
       rw_typical.
   * - R9
     - The energy budget counted the MTJ current twice and left out the
       SL refill.
     - minor
     - Budget counts refills only, and SL does not swing in reads.
     - energy at tt.
   * - R10
     - A read time measured against the run's own final value passes a
       wrong read.
     - minor
     - read measures against the expected rail from the presets, and a
       read that never reaches its band prints the window length. Each
       measured read follows a read of the opposite bit, and the latch
       holds the last read until the first stage splits, so DOUT must
       move.
     - read; tests/test_benches.py runs it with swapped presets and
       expects errors = 2.
   * - R11
     - The planted March fault escapes a bench without coupling faults on
       both sides of the victim.
     - minor
     - The logic bench injects all four coupling kinds, aggressor above
       and below.
     - logic_bench (tb/march_tb.sv); [[fault]] march_up fails it.
   * - R12
     - Recovery measured against a node's own pre-strike level hides an S
       node resting mid-rail.
     - minor
     - Recovery is measured against the stored rail.
     - strike and strike2.

3 Cases of the second review
============================

The table lists the four cases with the same columns.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With WE and SEN low nothing holds SL, which drifts up through PMOS
       leakage at ff and 85 C. The next SEN rise pulls it down fast enough
       to push over-threshold charge through every unselected strip.
     - serious
     - The H-bridge holds SL and WBL at VSS with small NMOS whenever WE is
       low.
     - Project row sl_standby: leakage prints sl_mv at ff_1p32V_85C,
       at most 10 mV (0.045 mV held; 181 mV after 100 ns with the hold
       devices removed in a hand run); column_rw unselected_ua_max.
   * - S2
     - A struck low node restored only through the MTJ path cannot meet
       1 ns with realistic node and bit-line capacitance.
     - serious
     - Two series NMOS from Q to VSS gated by QB and the inverse of S0, and
       their mirror on QB.
     - strike at every corner.
   * - S3
     - The write-disturb figure is printed but held to no limit, so a
       fast SL edge that disturbs unselected rows passes both rw rows.
     - serious
     - Project row write_disturb: column_rw.unselected_ua_max at most
       100 uA at every corner.
     - write_disturb in signoff/cresa.toml.
   * - S4
     - A data-gated PMOS in series with P5 or P6 locks the core at
       Q = QB = 1 after an S-node strike.
     - serious
     - No series option. P5 and P6 alone out-source the strike.
     - strike, S-node cases, every corner.

4 Findings of the first-cut review
==================================

The landed first cut was read through and rerun from a clean clone, and
the findings below were entered with their fixes. The table uses the same
columns. The figures name the run that made them; the README's results
table gives the sign-off figures of every row.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - make read and make strike ran their decks through the project's own
       runner, which wrote the corner's supply before the deck, so a deck's
       own ``.param vdd=1.2`` won and ``make strike CORNER=ss`` ran at 1.2 V
       (0.42 ns of recovery against 0.57 ns at 1.08 V).
     - serious
     - Both targets call ``signoff sim`` with ``--corner`` and ``--at``;
       no bench sets its own supply; the runner kept for the tests and
       the device tables writes the corner's supply after the deck.
       Design note 12 marks the earlier hand-run figures.
     - The Makefile targets read and strike (``make read CORNER=tt`` ran
       column_rw through signoff sim with alt=1: 0 errors, commit
       b83db1d; ``make strike NODE=Qb CORNER=ss``: recovery 0.38 ns at
       1.08 V, commit 177cac4).
   * - V2
     - column_rw.sp was 474 generated lines with each row's measurement
       written out sixteen times.
     - minor
     - Hand-written bench with ``.control`` loops, PULSE address trains
       through the kit buffers, and D from the address parity through kit
       gates. The generator is gone.
     - Equal figures at tt before and after (commit b83db1d message):
       errors 0, write_errors 0, strip_ua_min 470.28 uA,
       unselected_ua_max 15.651 uA, margin_mv 471.7.
   * - V3
     - A struck high S node turns on its partner's pull-up and cuts its
       pull-down while P2 lifts Q, so 500 fC flipped the core.
     - serious (stretch)
     - P5 and P6 at 24 um (eight fingers) out-source the 500 fC peak. No
       topology change, so no new failure hunt. Cost: read energy, which
       keeps read_energy_stretch out of reach (design note 13).
     - strike500 and strike at every corner in signoff run of
       signoff/cresa.toml on the extracted core.
   * - V4
     - The read time had 9 % left for wiring on Q, QB, S0, S1 and the
       latch nodes.
     - serious
     - The latch keepers, stacks and q inverters were resized and the SEN
       buffer skewed (design note 14), and the layout was drawn three
       times until its wiring fitted (design note 15).
     - read at every corner on the extracted core in signoff run of
       signoff/cresa.toml; the drawn bench prints the wiring on Q, QB, S0
       and S1 and their differences.
   * - V5
     - The reference paper spaces the S0 drains from QB's and Q's for one
       stored value only; for the other value S1 plays S0's part.
     - serious
     - All four pairs are drawn apart: S0-QB and S1-Q at least 1.62 um,
       S0-Q and S1-QB at least 0.6 um.
     - Rows s0_qb_spacing, s1_q_spacing, s0_q_spacing and s1_qb_spacing
       in signoff/pcsa_core.toml (layout/spacing.py); [[fault]]
       spacing_s0_qb fails s0_qb_spacing.
   * - V6
     - Stability and start-up were silently absent.
     - minor
     - The datasheet says why neither applies (section 3).
     - doc/datasheet.md, section 3.
   * - V7
     - If the self-test lets SEN rise while WE is high, N1 fights the
       H-bridge on SL.
     - for the logic
     - The engine marks read cycles and never marks a cycle both read and
       write. The bench gates SEN and LE with the read mark and WE with
       the write mark.
     - logic_bench: tb/march_tb.sv counts every instant at which SEN and
       WE are high together as a failure (0 in `signoff run`, bench logic).

5 Findings of the review of the built specification
===================================================

The built design was read block by block, its extraction net by net, and
rerun with benches kept outside the project. The table uses the same
columns. Findings whose part is not built yet say so and stand in
signoff/pending. No S-stage topology was changed in answer to them (the
S stage kept its devices and nets and only P5 and P6 were resized), so no
new failure hunt of the S stage was needed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The output latch flips with 22 fC on a hold node at ss, and a
       150 fC strike on qb_inv just before LE falls captures the wrong bit.
     - serious
     - A DICE latch with a guard gate on DOUT.
     - Not built yet; listed in signoff/pending (latch_hardening). Three
       DICE latches met latch_strike and latch_window on the schematic
       but not the read time and read energy drawn (design note 25).
   * - W2
     - The energy row was met only on a one-bit address change, with the
       pin charge from the bench's drivers left out and each address
       change in the window of the read before it.
     - serious
     - benches/energy.sp reads row 15 after row 0 and row 0 after row 15,
       each window holds its own address change, and a 0 V source in
       series with every pin counts the charge into the column. SEN and LE
       each enter one gate of the core. The address, WE and D pins drive
       two gates each since the hardened write path (design note 26),
       whose two decodes and two copies of D must part at the pin; the
       bench counts that charge as well.
     - read_energy on the new bench; energy_blocks prints the split by
       block and pin group on the same pattern (design note 19).
   * - W3
     - P5 and P6 at 24 um spent the energy margin on the 500 fC stretch.
     - serious
     - P5 and P6 at 6 um, sized for the 150 fC rows, with no topology
       change; SEN strobes the four decoder group lines instead of the
       sixteen rows; buffers, predecode and drivers trimmed (notes 19
       to 22). strike_500fc, a stretch row, is missed and printed.
     - read_energy, strike, strike2 and strike500 at every corner;
       strike_one on the high S node (S1, data 0) holds 200 fC and flips
       by 250 fC at ss, sf and fs.
   * - W4
     - P2 and P3 had 1.92 times the W/L of N2 and N3.
     - serious
     - N2 and N3 at 3.8/0.26 um (about 1 um2), so the W/L ratio is 2.1.
       The drive-current ratio stays below 1 at every corner, because the
       PMOS carries less current per W/L than the NMOS; it is printed.
     - Project row restore_wl_ratio on the drive bench
       (benches/drive_ratio.py), which also prints id_ratio at every
       corner; tests/test_drive_ratio.py.
   * - W5
     - The critical-charge fit uses the sensing time as T_F.
     - serious
     - T_F as the S-stage flip time, from the struck node's threshold to
       its partner's, under a strike a quarter above Qc; the snode bench
       bisects Qc itself at every corner, and Q_R is the least-squares
       constant over the five (design note 27).
     - Project row snode_critical_charge runs the snode bench at every
       corner in CI; make model prints the model's Qc against the
       bisection at all five (datasheet section 7); tests/test_model.py
       checks the fit on known figures.
   * - W6
     - The read error probability uses the tt offset at every corner, and
       the offset, noise and S-node benches have no row.
     - serious
     - make model takes each corner's offset mean and sigma from a
       40-sample trim search at that corner and its noise from that corner,
       and no corner falls back to tt's figures.
     - Project rows pcsa_offset, pcsa_noise and snode_critical_charge run
       the three benches at every corner in CI; make model (datasheet
       section 7).
   * - W7
     - The flow is constrained at a 10 ns clock with no output delay, so
       its slack rows are vacuous.
     - serious
     - flow/constraint.sdc at the 6 ns cycle, outputs required 1.0 ns after
       the edge (t_as before SEN at 1.7 ns, 0.5 ns before WE at 1.5 ns),
       DOUT arriving 3.2 ns after it; the strobes moved to match in the
       logic bench and make selftest, whose d_cosim delay is 0.85 ns
       (design note 28).
     - logic_setup_slack and logic_hold_slack under those constraints, the
       project row logic_output_arrival (at most 0.85 ns), and make
       selftest with the 0.85 ns delay (datasheet section 8).
   * - W8
     - The datasheet's write-margin note at ss and 85 C gave a strip 3.8 ns
       of a 4 ns pulse.
     - minor
     - The note now gives the charge that the timing bench delivers above
       threshold at that crossing.
     - The timing bench at ss_1p08V_m40C with temp = 85 and t_we = 4 and
       2.5 ns (datasheet section 3).
   * - W9
     - The mismatch margin is a split at a fixed time.
     - minor
     - The mismatch bench also bisects the BLB load at which each sample's
       decision flips and prints offset_ohm and margin_ohm.
     - mismatch_decisions, 40 samples.
   * - W10
     - SEN and the predecode lines carry no wire load, and DOUT is loaded
       by an ideal capacitor.
     - minor
     - The kit's cparasitic on the core's sen_buf run to the decoder
       (4 fF), the column selects (8 fF), the group selects and group lines
       (3 fF) and DOUT (5 fF); the ideal capacitors are gone from the
       benches.
     - Every bench of the whole column.
   * - W11
     - Document slips: the keeper size, the status section, the SEN pin
       edge, and R5, R6 and R11 listed as not built.
     - minor
     - Mended in the datasheet and in this table.
     - The datasheet and section 2 above.
   * - W12
     - The model's high-node recovery form was tuned on the compared
       figure, and the ff bench of the high-node case errors.
     - minor
     - A second charge (75 fC) in the agreement, and the tail estimate
       alone where the strike's peak stays below the restore current,
       which also ends the ff error (design note 27).
     - Project row model_agreement_75fc at every corner, beside
       model_agreement; tests/test_model.py.
   * - W13
     - The logic bench always resets first; flow/run.sh uses a fixed
       folder and two cores; document counts are off.
     - minor
     - A failing run followed by a clean one started without reset;
       flow/run.sh works in $SIGNOFF_DIR with NUM_CORES = 1; the datasheet
       gives 181 cells, six coupling kinds and says which runs are
       fault-free.
     - logic_bench, with the planted start_no_clear fault (a start branch
       that keeps done and fail) failing it; the flow bench in CI.
   * - W14
     - The drawn wiring, not the devices, sets most of the offset.
     - serious
     - A redrawn core with rows on the Q-QB and S0-S1 wiring differences.
     - Not built yet; four redraws, none in the column (design note 29);
       listed in signoff/pending (layout_redraw).
   * - W15
     - The matching of the plan is not drawn.
     - serious
     - Common-centroid and interdigitated pairs with dummies.
     - Not built yet; four redraws, none in the column (design note 29);
       listed in signoff/pending (layout_redraw).
   * - W16
     - The layout script is a netlist-driven generator with a router.
     - serious
     - A short literal layout script.
     - Not built yet; four redraws, none in the column (design note 29);
       listed in signoff/pending (layout_redraw).
   * - W17
     - Layout details: unmatched risers and loads, empty tracks.
     - minor
     - Mended in the redrawn core.
     - Not built yet; four redraws, none in the column (design note 29);
       listed in signoff/pending (layout_redraw).

6 Findings of the review of the plan's later work
=================================================

The plan of the hardened read path, the honest read energy, the hardened
write path and the eight-column word was reviewed with short schematic
slices. The table uses the same columns.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - A DICE fed from a Q-side and an S-side input misses the read time.
     - serious
     - Two inputs of each pair that arrive together.
     - Not built yet; listed in signoff/pending (latch_hardening). The
       column now reads in 1.44 ns at ss (1.49 ns with junction spread
       at crossing 5), so the latch must win back time (design note 20).
       Inputs from the S node arrived 190 ps late; S-qualified stacks on
       q_inv and qb_inv arrive together, but the best of them reads in
       1.37 ns at ss on the schematic and 1.71 ns drawn (design note 25).
   * - X2
     - The honest energy was about 619 fJ, and a two-source DICE adds more.
     - serious
     - The pin, SEN and sizing changes of W2 and W3.
     - read_energy on the honest bench and energy_blocks (design
       note 19); the DICE's share is not built yet.
   * - X3
     - A write-path limit of 100 fC per strike lets two strikes flip a bit.
     - serious
     - No over-threshold charge into an idle strip under one strike: a
       second write decode, a C-element wordline driver, two D copies
       that must agree to turn on a bridge device, and SL capacitance
       (design note 26).
     - Project rows write_strike_idle, write_strike_charge,
       write_strike_ratio and write_strike_reverse at every corner on
       benches/write_strike.sp; write_hold_idle with the planted
       weak_wwl_hold fault failing it; make write_sweep over every
       written row (datasheet section 6.1).
   * - X4
     - A full write-path sweep would triple the CI time.
     - serious
     - All cases of a corner in one deck on a reduced slice, and the
       every-row sweep as a make target.
     - The bench takes about 12 CPU-minutes a corner against 5, a miss
       listed in signoff/pending (write_strike_cpu); the CI wall time is in
       the README.
   * - X5
     - With a balanced SEN tree RWL arrives first at the nearest column.
     - minor
     - Check RWL after sen_buf there. In the column the decoder's strobe
       is the core's sen_buf, so RWL follows it by construction.
     - Not built yet for the word; listed in signoff/pending (word).
   * - X6
     - The DICE pairs to space are the same-value pairs.
     - minor
     - Spacing rows on those pairs.
     - Not built yet; listed in signoff/pending (latch_hardening).
   * - X7
     - A latch-node strike moves the floating DOUT by about 0.3 V.
     - minor
     - A limit of 40 % of VDD on the excursion.
     - Not built yet; listed in signoff/pending (latch_hardening). On the
       schematic the DICE attempts of design note 25 moved DOUT by at
       most 24 % of VDD.
   * - X8
     - A strike on the bridge's pull-up gate mid-pulse drops the write
       ratio to 2.3 at ss.
     - minor
     - The ss corner at 85 C as a crossing.
     - benches/write_strike.sp at ss_1p08V_m40C with temp = 85
       (doc/crossings.md, section 5): a struck WBL pull-up gate leaves
       1.90 times the flip charge, missed and listed in signoff/pending
       (write_strike_ss85c); the five sign-off corners hold at least 2.26.

7 Faults found after landing
============================

The table lists faults found in the landed column, with the fix and the
covering test or run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Low S node not precharged by the next SEN rise after a read of the
       other value at ss; strikes flip the bit.
     - serious
     - S precharge through a q_inv-gated stack (design note 30).
     - strike, strike2 and their project rows; s_precharge.
   * - L2
     - First read after a long standby at ss: N2 and N3 had charged BL to
       0.92 V, 1.60 ns.
     - serious
     - Bit-line switches, late precharge release (design note 31).
     - read bench's first read; read_time_first.
   * - L3
     - Datasheet left open DOUT's load and D during reads, and named
       data-0 as the weakest write.
     - minor
     - Conditions stated in datasheet sections 4 and 5; timing section 1
       names the data-1 write as weakest.
     - read and energy benches as run; column_rw strip currents.
