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
described in doc/datasheet.md.

## Results

The table gives each row of the specification with its best figure so far.
Figures come from the schematic (transistors with estimated wire loads);
nothing is drawn or extracted yet. Rows still open are listed in
signoff/pending.

| Row | Limit | Figure | Source | Run |
|---|---|---|---|---|
| rw_typical (column_rw.errors, tt) | 0 | pending | schematic | |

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
