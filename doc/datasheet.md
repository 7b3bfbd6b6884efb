# CRESA upset-tolerant SOT-MRAM read column

## 1 Description

CRESA is a 16-row read column for a nonvolatile SOT-MRAM store on IHP
SG13G2, built from sg13_lv devices on one supply of 1.08 to 1.32 V over
-40 to 85 C. Each row holds one bit as a complementary pair of SOT magnetic
tunnel junctions in a 3T2MTJ cell. A precharge sense amplifier (PCSA) reads
the selected pair. Feedback restoration through the nodes S0 and S1 keeps
the decision through a particle strike on one node or on Q and QB together,
and a set-reset latch holds the result on DOUT.

The PCSA core (the PCSA with its tail switch, the SEN and LE buffers and
the output latch) is drawn. Unless a table says otherwise, every figure in
this datasheet comes from the fresh-clone CI run at commit 0a81563
(`signoff run` of signoff/pcsa_core.toml and signoff/cresa.toml), with
the core simulated from its extracted netlist (capacitance only) and the
bit cells, decoder and H-bridge from their schematics with estimated wire
loads (the kit's cparasitic) and the MTJ bench model.

## 2 Pins

The column is the subcircuit cresa_column in netlist/column.sp. Its pins
are listed below.

| Pin | Direction | Function |
|---|---|---|
| A0 to A3 | in | row address |
| WE | in | write enable, high for a write pulse |
| D | in | write data, stable while WE is high |
| SEN | in | sense enable: low precharges, high evaluates the addressed row |
| LE | in | latch enable: DOUT follows the decision while high, holds when low |
| DOUT | out | read data, 1 for a stored 1 |
| VDD, VSS | supply | 1.08 to 1.32 V |

Instance parameters d0 to d15 preset the stored bits, tmr sets the
junctions' TMR (1.5 by default), and dtmr and dtox shift every junction's
TMR and barrier thickness by a fraction (zero by default) for benches.

## 3 Operation

A stored 1 is MTJ0 antiparallel and MTJ1 parallel. It is written by strip
current from WBL to SL and reads as Q = 1. Writes and reads follow the
cycle below, with every input driven through a kit buffer with 100 ps
edges.

| Step | Read (ns) | Write (ns) |
|---|---|---|
| Address and D valid | 0 | 0 |
| WE rise | | 0.5 |
| SEN and LE rise | 1.0 | |
| LE fall, latch closes | 4.7 | |
| SEN fall, precharge | 5.0 | |
| WE fall | | 4.5 |
| Cycle | 6.0 | 5.0 |

The decoder qualifies the read wordline with SEN and the write wordline
with WE. During precharge no pillar conducts, so SL stays at VSS through a
read. The H-bridge drives WBL and SL while WE is high and holds both at VSS
through small NMOS whenever WE is low, so SL never floats in standby.

In evaluation the first stage (N2, N3 and the cell) splits Q and QB. The
S stage then regenerates. P2 and P3, gated by S1 and S0, restore a high
node, and two series NMOS gated by the other first-stage node and by a NOR
of the S node with SEN restore a low node without waiting on the cell. The
S nodes are precharged with Q and QB, pulled fully low through an NMOS
beside P7 and P8, and held high by P5 and P6, which out-source a 500 fC
strike.

No stability or start-up figure applies to CRESA, because it holds no
feedback amplifier and no self-biased block. The PCSA is a clocked
regenerative latch that precharge resets in every cycle, and every other
node is driven from a rail or from a bench input, so there is no loop to
compensate and no bias point that could fail to start.

Note that the write has its least margin at slow process, 1.08 V and
85 C, a range crossing outside the five sign-off corners. There the
smallest selected strip current is 152.5 uA with the drawn core, so a
strip needs 200 fC / 52.5 uA = 3.8 ns of the 4 ns WE pulse
(doc/crossings.md, section 3). A user who writes at that crossing should
keep WE high for at least 4 ns.

## 4 Characteristics

The table gives the figures at each corner. Read time is from SEN rise at
the column pin to DOUT within 10 % of VDD of its expected rail. Recovery
is from the strike's start until Q, QB, S0 and S1 are all within 10 % of
VDD of their stored rails and stay there until LE falls.

| Corner | Read time (ns) | Strike recovery, 150 fC (ns) | Double strike recovery, 100 fC (ns) | Smallest selected strip current (uA) | Largest unselected strip current (uA) |
|---|---|---|---|---|---|
| tt_1p20V_25C | 0.79 | 0.47 | 0.34 | 470 | 16 |
| ss_1p08V_m40C | 1.27 | 0.64 | 0.56 | 252 | 10 |
| ff_1p32V_85C | 0.57 | 0.41 | 0.29 | 640 | 21 |
| sf_1p08V_85C | 0.98 | 0.64 | 0.47 | 279 | 12 |
| fs_1p08V_m40C | 1.01 | 0.55 | 0.42 | 361 | 11 |

The column writes, then reads, the address-parity pattern 0110 1001 1001
0110 over its inverse with no error at every corner. Every 150 fC strike on
Q, QB, S0 or S1, every 500 fC strike on one of them, and every 100 fC
strike on Q and QB leaves the captured bit correct at every corner. Forty
mismatch samples at tt decide correctly between 3.47 and 4.51 kOhm in both
orders, with a first-stage split of 138 to 263 mV. At ss_1p08V_m40C the
same 40 samples gave no error and a split of 42 to 161 mV on the schematic
(doc/crossings.md).

The table below gives the energy and leakage figures.

| Figure | Value | Corner |
|---|---|---|
| Read energy, worse of a 0 and a 1 | 477 fJ | tt_1p20V_25C |
| Standby leakage, whole column idle | 297 nA | ff_1p32V_85C |
| SL level in standby | 0.045 mV | ff_1p32V_85C |

The 500 fC stretch goal is met at every corner, since P5 and P6 out-source
the strike on a high S node. The 250 fJ read energy stretch goal is missed
(477 fJ), and the stronger P5 and P6 and the faster latch (design notes 13
and 14) moved it further away.

Figure 1 shows Q, QB, S0, S1 and DOUT through a read of 0 with a 150 fC
strike on QB and on S1 at 2.7 ns (`signoff sim` of benches/strike_one.sp at
tt on the extracted core, commit 0a81563, made by design/plots.py).

![Strike waveforms at tt](strike_tt.png)

## 5 Read energy per block

The decoder, the write driver and the core each draw from their own supply
source in benches/energy_blocks.sp, which repeats the energy bench's cycles
on benches/column_blocks.sp (the column's own instances, typed out by
design/gen_column.py with one supply pin per block). The table gives the
read of 0, the worse of the two reads at every corner, in fJ (`signoff sim`
of energy_blocks at each corner, commit 761d6cb, extracted core). The core
share holds the SEN and LE buffers, the PCSA with its tail switch, the
output latch and DOUT's load, because they share the core's one supply pin.
The bit cells have no supply pin. Their read current is charge that the
core has already drawn to precharge BL and BLB.

| Corner | Core | Decoder | Write driver | Total |
|---|---|---|---|---|
| tt_1p20V_25C | 398 | 79 | 0.006 | 477 |
| ss_1p08V_m40C | 314 | 59 | 0.004 | 373 |
| ff_1p32V_85C | 514 | 106 | 0.26 | 620 |
| sf_1p08V_85C | 326 | 63 | 0.07 | 388 |
| fs_1p08V_m40C | 316 | 60 | 0.008 | 377 |

The read of 1 costs 442 fJ at tt, because the decoder then switches fewer
address lines (43 fJ). The total at tt equals the energy bench's figure of
the sign-off run.

## 6 Strike recovery per node

The table gives the recovery time in ns of every single 150 fC strike, by
struck node and stored data value, at every corner (design/strike_table.py,
which runs benches/strike_one.sp through `signoff sim`, commit 761d6cb,
extracted core). Recovery counts until all four of Q, QB, S0 and S1 are
back within 10 % of VDD. A strike on a high S node (S0 with data 1, S1
with data 0) never takes any node out of that band, since P5 and P6
out-source it, and reads 0.00. No strike changed the captured bit.

| Corner | Q, 0 | Q, 1 | QB, 0 | QB, 1 | S0, 0 | S0, 1 | S1, 0 | S1, 1 |
|---|---|---|---|---|---|---|---|---|
| tt_1p20V_25C | 0.39 | 0.30 | 0.30 | 0.38 | 0.47 | 0.00 | 0.00 | 0.47 |
| ss_1p08V_m40C | 0.56 | 0.38 | 0.38 | 0.56 | 0.63 | 0.00 | 0.00 | 0.64 |
| ff_1p32V_85C | 0.35 | 0.23 | 0.23 | 0.34 | 0.41 | 0.00 | 0.00 | 0.41 |
| sf_1p08V_85C | 0.53 | 0.33 | 0.33 | 0.53 | 0.63 | 0.00 | 0.00 | 0.64 |
| fs_1p08V_m40C | 0.45 | 0.36 | 0.36 | 0.45 | 0.54 | 0.00 | 0.00 | 0.55 |

## 7 Blocks

Each block is one subcircuit in netlist/. design/size.py prints every
device's size with its reason from the tables of `make tables`, and a test
holds the netlists to it. The main sizes are listed below.

| Block | Device | W/L (um) | Reason |
|---|---|---|---|
| bitcell | T0, T1 | 1.0/0.13 | R_on under 1 kOhm at ss; 32 of them idle in standby |
| bitcell | TW | 10/0.13 | source follower for data 1, 250 uA a strip at ss with margin |
| hbridge | SL pull-down | 12/0.13 | keeps the follower's source low |
| pcsa_core | N2, N3 | 4/0.25 | 1 um2 each for matching |
| pcsa_core | P2, P3 | 4/0.13 | out-source the 100 fC double-strike peak at ss |
| pcsa_core | P5, P6 | 24/0.13, 8 fingers | out-source the 500 fC strike peak at ss |
| pcsa_core | latch stacks, keepers | 2.5/0.13, 1/0.13 | the keeper completes each flip through the latch's wiring |
| pcsa_core | low-node restore | 2/0.13, two in series | as strong as the cell's access device |
| decoder | RWL driver PMOS | 3.5/0.20 | SEN to RWL within the read budget at low leakage |

## 8 Layout

The drawn core is 25.24 x 36.29 um (916 um2), built by layout/pcsa_core.py
from the kit's PCells with Metal1 to Metal3 wiring. N2 and N3 alternate as
single fingers across the core's axis between two dummies, and P2/P3,
P5/P6, P1/P4 and the two restore stacks are mirrored about that axis, with
S0's devices on the Q side and S1's on the QB side. It passes the kit's
DRC with no error and matches its schematic in LVS. The table gives the
drain spacings against charge sharing, the wiring on the matched nodes and
the two kit rules measured by the project's own scripts.

| Figure | Value | Limit |
|---|---|---|
| S0 to QB drain spacing | 3.655 um | at least 1.62 um |
| S1 to Q drain spacing | 3.655 um | at least 1.62 um |
| S0 to Q drain spacing | 0.870 um | at least 0.6 um |
| S1 to QB drain spacing | 0.870 um | at least 0.6 um |
| Wiring on Q, QB | 11.05, 10.41 fF | |
| Wiring on S0, S1 | 14.37, 15.31 fF | |
| Total wiring | 83.9 fF | |
| Farthest N+ point from a substrate tie (LU.b) | 4.43 um | 20 um |
| Wide-metal spacing violations | 0 | 0 |

The core alone decides between R_P and R_AP junctions and at 30 % TMR, in
both orders, at every corner (core_decide): 1.19 ns from SEN to DOUT at
ss_1p08V_m40C with a split of 85 mV, 0.79 ns at tt.

Figure 2 shows the layout (Metal1 blue, Metal2 violet, Metal3 orange).

![PCSA core layout](pcsa_core_layout.png)

## 9 Status

The whole column meets every transistor row of the specification with
the core drawn and extracted. The Python model, the march self-test logic
and its flow, and two of the five planted faults are not built yet. They
are listed in signoff/pending.
