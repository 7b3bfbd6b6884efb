# CRESA

CRESA is an upset-tolerant read column for a nonvolatile SOT-MRAM store on
IHP SG13G2 at 1.2 V (1.08 to 1.32 V, -40 to 85 C). Sixteen differential
3T2MTJ cells share one bit-line pair, read by a precharge sense amplifier
(PCSA) that is hardened by feedback restoration. Two extra nodes, S0 and
S1, leave a struck node in high impedance while the others hold the state
and pull it back. A static latch holds the result on DOUT.

```
 A[3:0] WE SEN --> decoder --- RWL[15:0] WWL[15:0] -->+---------------------+
                                                      | 16 x bitcell 3T2MTJ |
 WE D ----------> hbridge ------ WBL --------------->|                     |
                        +------- SL (read return) -->+--BL----BLB-----SL---+
                                                         |      |      |
 SEN LE -------------------------------------------> pcsa_core (PCSA, tail N1,
                                                     S precharge, latch) --> DOUT
```

Every block is transistors on the kit's sg13_lv devices, except the MTJ,
which is a Verilog-A bench model compiled with OpenVAF. The design is
described in doc/datasheet.md, its design failures in doc/design_notes.md
and the review of its plan in doc/design_review.rst.

## Results

The table gives each row of the specification with its worst figure over
the corners that the row covers. Every figure comes from the schematic
(transistors with estimated wire loads, the MTJ as its bench model), from
`signoff run signoff/cresa.toml` at commit 6f8eb72 (the fresh-clone CI run
of 2026-12-24). Nothing is drawn or
extracted yet, so the rows that name the extracted core are met on the
schematic only. Rows still open are listed in signoff/pending.

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| rw_typical: write, then read, 16 bits | 0 errors | 0 | tt_1p20V_25C | schematic |
| rw_every_corner | 0 errors | 0 | all five corners | schematic |
| read_time: SEN rise to valid DOUT | 1.5 ns | 1.36 ns | ss_1p08V_m40C | schematic |
| mismatch_decisions: 3.47 against 4.51 kOhm, both orders | 0 errors | 0 | 40 samples at tt | schematic |
| strike_single: 150 fC on Q, QB, S0 or S1 | 0 errors | 0 | all five corners | schematic |
| strike_single_recovery | 1.0 ns | 0.57 ns | ss_1p08V_m40C | schematic |
| strike_double: 100 fC on Q and QB | 0 errors | 0 | all five corners | schematic |
| strike_double_recovery | 1.5 ns | 0.56 ns | ss_1p08V_m40C | schematic |
| read_energy | 500 fJ | 354 fJ | tt_1p20V_25C | schematic |
| standby_leakage | 400 nA | 266 nA | ff_1p32V_85C | schematic |
| strike_500fc (stretch) | 0 errors | 2, missed | all five corners | schematic |
| read_energy_stretch (stretch) | 250 fJ | 354 fJ, missed | tt_1p20V_25C | schematic |
| write_disturb (project row) | 100 uA | 21 uA | ff_1p32V_85C | schematic |
| sl_standby: SL level in standby (project row) | 10 mV | 0.045 mV | ff_1p32V_85C | schematic |
| model_agreement | 20 % | not built | | |
| logic_bench, logic_reset, logic_setup_slack, logic_hold_slack, logic_routed | | not built | | |

The same run found both planted faults (a swapped keeper gate fails
strike_single, a decoder with A1 tied low fails rw_typical) and ended
SIGNOFF OPEN. The written junction states (column_rw write_errors = 0 at
tt) come from `signoff sim signoff/cresa.toml column_rw --corner
tt_1p20V_25C` at commit 7701b54.

## Set-up

Two commands cover the main job and the tests:

    make read            # write, then read, the alternating pattern (CORNER=tt, ss, ff, sf, fs)
    make test            # the project's tests, signoff run and the pending list

## Commands

| Command | What it does |
|---|---|
| `make tables` | gm/ID, current and FO4 tables of sg13_lv from ngspice sweeps, into build/tables/ |
| `make sizes` | first-cut device sizes from the tables, each with its reason |
| `make read CORNER=ss` | writes the alternating pattern over its inverse, then reads it |
| `make strike NODE=Qb Q=150f` | one strike on Q, Qb, S0 or S1 at tt (DATA=0 or 1) |
| `make layout` | not built yet |
| `make model` | not built yet |
| `make selftest` | not built yet |
| `make test` | pytest, then `signoff run signoff/cresa.toml`, then the pending list |

## Tools

The project needs ngspice 45, OpenVAF, Python 3 with NumPy and pytest, the
IHP SG13G2 kit under PDK_ROOT, and `signoff`, the project's sign-off
command. Its last line decides: only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is on the pending list, which is
the state while parts of the specification are still being built.
