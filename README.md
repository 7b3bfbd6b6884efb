# CRESA

CRESA is an upset-tolerant read column for a nonvolatile SOT-MRAM store on
IHP SG13G2 at 1.2 V (1.08 to 1.32 V, -40 to 85 C). Sixteen differential
3T2MTJ cells share one bit-line pair, read by a precharge sense amplifier
(PCSA) that is hardened by feedback restoration. Two extra nodes, S0 and
S1, leave a struck node in high impedance while the others hold the state
and pull it back. A static latch holds the result on DOUT.

```
 A[3:0] ------------> decoder --- RWL[15:0] WWL[15:0] -->+---------------------+
 WE D --> pinbuf --+    ^ sen_buf                        | 16 x bitcell 3T2MTJ |
                   +--> hbridge ------ WBL ------------->|                     |
                            +--------- SL (read return) ->+--BL----BLB-----SL---+
                                                              |      |      |
 SEN LE ------------------------------------------------> pcsa_core (PCSA, tail N1,
                                                          bit-line switches,
                                                          S precharge, latch) --> DOUT
```

SEN and LE each drive one gate. The core buffers SEN and hands sen_buf to
the decoder, which strobes its four read group lines with it, so the
selected RWL rises only after the tail switch is on. Switches cut BL and
BLB from the PCSA while SEN is low, so a standby of any length leaves the
bit lines as a read does, and the PCSA's precharge lets go about when RWL
rises, after Q and QB have charged the bit lines. The write path is
hardened against strikes: a write wordline needs two decodes that part at
the address and WE pins, its driver is a C-element of the two, and the
H-bridge turns a device on only when two copies of D agree.

Every block is transistors on the kit's sg13_lv devices, except the MTJ,
which is a Verilog-A bench model compiled with OpenVAF. The PCSA core is
drawn by layout/pcsa_core.py from the kit's PCells; signoff/pcsa_core.toml
judges its DRC, LVS and extraction, and every bench of signoff/cresa.toml
simulates its extracted netlist, with the other blocks (pin buffers, bit
cells, decoder, H-bridge) as schematics with estimated wire loads. The Python model
(model/cresa.py) predicts the strike recovery, the critical charge and the
read error from block runs at each corner, and a March C- self-test in
SystemVerilog (rtl/march_bist.sv) is routed through the kit's stock
OpenROAD flow (flow/). The design is described in doc/datasheet.md, its
timing parameters in doc/timing.md, its design failures in
doc/design_notes.md, the range crossings in doc/crossings.md and the
reviews in doc/design_review.rst.

## Results

The table gives each row of the specification, and the project's own rows,
with its worst figure over the corners that the row covers. Every figure
comes from `make signoff` (`signoff run` of signoff/pcsa_core.toml and
signoff/cresa.toml) on the working tree of commit 4f15ce9, except
restore_wl_ratio: its bench looked for N2 and N3 by the net that the
bit-line switches renamed and stopped there, so its figure comes from
`signoff sim` of drive at every corner on the working tree of commit
de5aa41, which mended the bench. Rows marked
"extracted core" simulate the drawn core's extraction (capacitance only)
inside the schematic column. signoff prints such rows as met "on the
schematic", because it names the cells of each bench that have no layout
(the pin buffers, bit cells, decoder and H-bridge, which the specification
does not ask to draw, and the bench's kit buffers). The read time is the
worse of the read bench's two reads, the first after a long standby (from
the DC operating point, with the output latch set against it) and one
after a read of the other value. Every strike row strikes after a read of
the other value. Parts not built yet, the write-path bench's CPU time, a
range crossing and the two missed stretch rows are listed in
signoff/pending.

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| rw_typical: write, then read, 16 bits | 0 errors | 0 | tt_1p20V_25C | extracted core |
| rw_every_corner | 0 errors | 0 | all five corners | extracted core |
| read_time: SEN rise to valid DOUT, worse of the first read after a long standby and a read after a read | 1.5 ns | 1.476 ns | ss_1p08V_m40C | extracted core |
| read_time_first: the first read after a long standby alone (project row) | 1.5 ns | 1.476 ns | ss_1p08V_m40C | extracted core |
| mismatch_decisions: 3.47 against 4.51 kOhm, both orders | 0 errors | 0 (split 53 to 83 mV, offset -195 to +214 Ohm) | 40 samples at tt | extracted core |
| strike_single: 150 fC on Q, QB, S0 or S1 | 0 errors | 0 | all five corners | extracted core |
| strike_single_recovery | 1.0 ns | 0.585 ns | ss_1p08V_m40C | extracted core |
| strike_double: 100 fC on Q and QB | 0 errors | 0 | all five corners | extracted core |
| strike_double_recovery | 1.5 ns | 0.575 ns | ss_1p08V_m40C | extracted core |
| read_energy: worst address transition, pins counted | 500 fJ | 498.5 fJ | tt_1p20V_25C | extracted core |
| standby_leakage | 400 nA | 337 nA | ff_1p32V_85C | extracted core |
| strike_500fc (stretch) | 0 errors | 2, missed | all five corners | extracted core |
| read_energy_stretch (stretch) | 250 fJ | 498.5 fJ, missed | tt_1p20V_25C | extracted core |
| strike_single_pin, strike_double_pin: strike 1.7 ns after SEN at the column pin (project rows) | 0 errors; 1.0 and 1.5 ns | 0; 0.568 and 0.568 ns | all five corners, recovery at ss_1p08V_m40C | extracted core |
| strike_single_short_precharge, strike_double_short_precharge: 1.8 ns precharge (project rows) | 0 errors; 1.0 and 1.5 ns | 0; 0.585 and 0.575 ns | all five corners, recovery at ss_1p08V_m40C | extracted core |
| strike_single_ss_85c, strike_double_ss_85c: both precharge times and placements (project rows) | 0 errors; 1.0 and 1.5 ns | 0; 0.585 and 0.585 ns | ss, 1.08 V, 85 C | extracted core |
| s_precharge: low S node at the next SEN rise, 1.8 ns precharge (project row) | at least 0.9 of VDD | 0.953 | ss_1p08V_m40C | extracted core |
| s_precharge_ss_85c (project row) | at least 0.9 of VDD | 0.933 | ss, 1.08 V, 85 C | extracted core |
| write_disturb: unselected strip in column_rw (project row) | 100 uA | 15 uA | ff_1p32V_85C | extracted core |
| sl_standby: SL level in standby (project row) | 10 mV | 0.011 mV | ff_1p32V_85C | extracted core |
| write_strike_idle: 150 fC on 82 write-path nodes, idle strips (project row) | 100 uA | 72.9 uA | ff_1p32V_85C | schematic |
| write_strike_charge: charge above threshold into idle strips (project row) | 0 fC | 0 | all five corners | schematic |
| write_strike_ratio: written row under the strikes (project row) | at least 2 | 2.26 | ss_1p08V_m40C | schematic |
| write_strike_reverse: written strip against its data (project row) | 100 uA | 90.0 uA | ff_1p32V_85C | schematic |
| write_hold_idle: strikes on the idle wordlines (project row) | 100 uA | 27.6 uA | sf_1p08V_85C | schematic |
| restore_wl_ratio: P2, P3 against N2, N3 (project row) | at least 2 | 2.105 | all five corners | netlist of the extracted core |
| core_decisions: core alone (pcsa_core.toml) | 0 errors | 0 | all five corners | extracted layout |
| s0_qb_spacing, s1_q_spacing (pcsa_core.toml) | at least 1.62 um | 4.127 um | drawn core | layout |
| s0_q_spacing, s1_qb_spacing (pcsa_core.toml) | at least 0.6 um | 1.600 um | drawn core | layout |
| latchup_ties (LU.b), wide_metal_space (pcsa_core.toml) | 0 | 0 (farthest N+ 4.43 um from a tie) | drawn core | layout |
| DRC and LVS of the drawn core | 0 errors, match | 0, match | pcsa_core | layout |
| model_agreement: model against transistors, Q recovery after 150 fC | 20 % | 14.4 % | fs_1p08V_m40C | model, parameters from the extracted core |
| model_agreement_75fc: the same after 75 fC (project row) | 20 % | 14.9 % | ss_1p08V_m40C | model, parameters from the extracted core |
| model_recovery: the model's Q recovery (project row) | 1.0 ns | 0.509 ns | ss_1p08V_m40C | model, parameters from the extracted core |
| snode_critical_charge: high S node, bisected (project row) | at least 150 fC | 219 fC | ss_1p08V_m40C | extracted core |
| pcsa_offset: no mismatch sample (project row) | 150 Ohm | 47 Ohm | fs_1p08V_m40C | extracted core |
| pcsa_noise: first stage (project row) | 20 Ohm | 11.4 Ohm | sf_1p08V_85C | extracted core |
| logic_bench: self-checking bench around the column model | 0 failures | 0 | Icarus | RTL |
| logic_reset: reset test in Icarus | 0 unknown outputs | 0 | Icarus | RTL |
| logic_setup_slack: routed at the 6 ns cycle, slow and fast, 5 % derate | at least 0 | 0.167 ns | ORFS slow and fast | routed layout |
| logic_hold_slack | at least 0 | 0.180 ns | ORFS slow and fast | routed layout |
| logic_routed: route violations | 0 | 0 | ORFS | routed layout |
| logic_output_arrival: the engine's latest output (project row) | 0.85 ns | 0.833 ns | ORFS slow corner | routed layout |

The read energy is taken on row 15 after row 0 and row 0 after row 15,
with every address bit changing, each window holding its own address
change, and the charge that the bench's drivers put into the pins counted
with the column's own (datasheet, sections 4 and 5). WE and D are held
during the read; a change of D in a read cycle adds to the read energy.
The write-path rows
strike every node of the pin buffers, the column predecoder, the group and
literal lines, both write gates and the driver of the written row and of
two idle rows, and the H-bridge, idle and in writes of row 0 (datasheet,
section 6.1); `make write_sweep` runs the same cases with each of the 16
rows written, and its result at ss is in the datasheet as well. The
fresh-clone CI run at commit 5d382ff (`bash .ci/run`), on the present core,
ended SIGNOFF PASS for both configurations, with 45 of 45 rows met, and
found every planted fault: a decoder with A1 tied low fails
rw_typical, N4 gated by S0 fails strike_single, P2 drawn at a sixth of its
width fails model_recovery, a descending March element run upwards and a
start branch that keeps done and fail fail logic_bench, the wordline
pull-downs drawn at 0.3 um fail write_hold_idle, and the S precharge
stacks drawn on each other's side fail s0_qb_spacing. The table's figures
come from the sign-off run at commit 4f15ce9, which met 44 of the 45 rows of
signoff/cresa.toml, with restore_wl_ratio stopped by its bench (above),
caught all six planted faults of signoff/cresa.toml, and ended SIGNOFF
PASS for signoff/pcsa_core.toml with its layout fault caught. The drawn
core is 29.28 x 34.29 um (1004 um2).

`make selftest` (the March engine on the transistor column through
d_cosim at tt) passed on the working tree of commit 0759207, before the
S precharge change and the bit-line switches, and was not run again;
`make model` ran on that of commit 4854273, before the bit-line switches.
Neither is part of CI (datasheet, sections 7 and 8).

## Set-up

Two commands cover the main job and the tests:

    make read            # write, then read, the alternating pattern (CORNER=tt, ss, ff, sf, fs)
    make test            # the project's tests, both sign-off runs and the pending list

## Commands

| Command | What it does |
|---|---|
| `make tables` | gm/ID, current and FO4 tables of sg13_lv from ngspice sweeps, into build/tables/ |
| `make sizes` | first-cut device sizes from the tables, each with its reason |
| `make read CORNER=ss` | writes the alternating pattern over its inverse, then reads it (`signoff sim`) |
| `make strike NODE=Qb Q=150f` | one strike on Q, Qb, S0 or S1 at tt after a read of the other value (DATA=0 or 1; `signoff sim`) |
| `make gds` | draws the PCSA core into build/layout/pcsa_core.gds |
| `make layout` | draws the core, prints its area, spacings and rule checks, and runs `signoff run signoff/pcsa_core.toml` |
| `make model` | model figures per corner: recovery against the transistors at 150 and 75 fC, PCSA offset (40-sample trim search at each corner), noise and read error, the S node's critical charge against its bisection; draws doc/model_*.png (about 45 minutes on 3 cores, runs in build/model/) |
| `make write_sweep CORNER=ss` | the write-path strike bench with each of the 16 rows written in turn; a table in build/write_sweep/ (about 12 CPU-minutes a row, four rows at a time) |
| `make selftest` | the March C- engine drives the transistor column at tt through ngspice's d_cosim and Icarus, and prints PASS or FAIL (about 15 CPU-minutes) |
| `make test` | pytest, then `signoff run` on signoff/pcsa_core.toml and signoff/cresa.toml, then the pending list |

## Tools

The project needs ngspice 45, OpenVAF, KLayout (its binary for the kit's
PCells and its Python module from PyPI), Magic and Netgen (for sign-off),
Icarus Verilog 13, Yosys and OpenROAD with OpenROAD-flow-scripts under
FLOW_HOME (for the self-test and its flow), Python 3 with NumPy, pytest,
matplotlib and gdstk, the IHP SG13G2 kit under PDK_ROOT, and `signoff`,
the project's sign-off command. Its last
line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.
