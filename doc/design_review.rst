======================================
CRESA design review of the column plan
======================================

1 Scope
=======

The plan of the read column was reviewed twice before design work. The
first review worked concrete cases through the PCSA, the write path, the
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
     - Not built yet (model bench; listed in signoff/pending).
   * - R6
     - A planted slip on the restore device moves model and transistors
       together, so the agreement row cannot catch it.
     - serious
     - The slip cuts the restoring PMOS to a sixth and is judged on the
       model's own recovery row.
     - Not built yet (model and its fault; listed in signoff/pending).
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
     - Not built yet (march self-test; listed in signoff/pending).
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
