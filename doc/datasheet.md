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
this datasheet comes from the fresh-clone CI run at commit 05eb77f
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

### 3.1 Timing parameters

The table gives the limits that a user of the column must keep. Each was
found by a sweep of one parameter on the extracted core at ss_1p08V_m40C,
with the others at the bench cycle, and the quoted minimum was then run at
ff_1p32V_85C (`signoff sim` of benches/timing.sp on the working tree of
commit b06eda0, committed with the bench at f0d3135; every run is listed
in doc/timing.md, section 3). Times are taken between the starts of the
100 ps edges at the bench buffers' inputs. The bench counts a read outside
10 % of its rail, a read time above 1.5 ns, a write that delivers less
than twice the 200 fC flip charge, a strip current above 100 uA in the
wrong direction or in another row, and SEN high with WE as errors, so a
cycle that breaks a limit fails the bench.

| Parameter | Interval | Shortest at ss (ns) | Quoted minimum (ns) | Bench cycle (ns) | Margin (ns) |
|---|---|---|---|---|---|
| t_as | address valid to SEN rise | 0 | 0.2 | 1.0 | 0.8 |
| t_sen | SEN rise to LE fall | 1.2 | 1.5 | 3.7 | 2.2 |
| t_pre | SEN fall to the next SEN rise | 1.3 | 1.5 | 2.0 | 0.5 |
| t_we | WE pulse, smallest strip current | 1.9 | 2.5 | 4.0 | 1.5 |
| t_ds | D valid to WE rise | -0.2 (at ff) | 0 | 0.5 | 0.5 |
| t_dh | WE fall to D change | 0 (at ff) | 0.1 | 0.5 | 0.4 |
| t_wr | WE fall to SEN rise | 0 | 0.2 | 1.5 | 1.3 |

D setup and hold are set at ff, where the faster H-bridge drives the
strips the wrong way sooner when D changes while WE is high, so D must be
valid when WE rises and held until WE has fallen. With every quoted
minimum at once (a read cycle of 3.3 ns and a write of 3.2 ns) the bench
gave no error at ss and ff, with a read time of 1.29 ns at ss.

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
(477 fJ). One attempt guided by the energy per block (section 5) cut P5
and P6 to 6 um, which gave 438 fJ and lost the 500 fC row at ss, and was
not kept (design note 16).

Figure 1 shows DOUT through a read of 0 after a 1 and a read of 1 after a
0 at every corner (`signoff sim` of benches/read.sp, commit 761d6cb,
extracted core, made by design/plots.py). The dotted line marks SEN rise
at the bench buffer.

![Reads at every corner](read_corners.png)

Figure 2 shows Q, QB, S0, S1 and DOUT through a read of 0 with a 150 fC
strike on QB and on S1 at 2.7 ns (`signoff sim` of benches/strike_one.sp at
tt on the extracted core, commit 761d6cb, made by design/plots.py).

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

## 7 Model

model/cresa.py predicts the recovery of a struck node, the critical charge
of a node and the read error probability from parameters that short block
runs extract at the same corner. The command bench `model` (model/bench.py)
simulates the core on its column loads through the corner's header and
netlist, so the core is its extracted netlist. It finds the restore
current I_D by switching Q onto the far rail, the current I_band at the
band edge, the node capacitances C_Q and C_BL from 3 fC kicks, the bit-line
level V_BL, and the first-stage time T_F from SEN rise to a 90 % split.

The recovery of Q after a strike of charge Q_S, with
I(t) = I0 (exp(-t/tau_a) - exp(-t/tau_b)) and I0 = Q_S / (tau_a - tau_b),
is the later of two estimates. The drive-limited estimate adds the time for
which the strike exceeds I_D (about tau_a ln(I0/I_D)), the step of Q back
against the strike's tail (to V_BL for a low node, into the band for a high
one, with a high node's current falling from I_D to I_band), and for a low
node the joint decay of Q and BL, tau ln(V_BL / 0.1 VDD) with
tau = (C_Q + C_BL) V_BL / I_D. The tail-limited estimate treats the node as
an RC with R = 0.1 VDD / I_band under the double exponential. Design note
17 gives the reason for the second estimate.

The bench then runs the transistors' own 150 fC strike on Q for both data
values and prints the worse of the two model recoveries and the larger
difference. The table gives the figures of the fresh-clone CI run at
commit 05eb77f (model, with its parameters from the extracted core, against
the extracted core).

| Corner | Model, data 0 (ns) | Transistors, data 0 (ns) | Model, data 1 (ns) | Transistors, data 1 (ns) | Worse model (ns) | Error (%) |
|---|---|---|---|---|---|---|
| tt_1p20V_25C | 0.408 | 0.388 | 0.347 | 0.308 | 0.408 | 12.7 |
| ss_1p08V_m40C | 0.564 | 0.568 | 0.447 | 0.388 | 0.564 | 15.2 |
| ff_1p32V_85C | 0.346 | 0.348 | 0.263 | 0.238 | 0.346 | 10.7 |
| sf_1p08V_85C | 0.530 | 0.533 | 0.381 | 0.338 | 0.530 | 12.7 |
| fs_1p08V_m40C | 0.477 | 0.448 | 0.419 | 0.363 | 0.477 | 15.6 |

The error is the larger of the two data values' differences, and Q stored
high (data 1) sets it at every corner. The limits are 20 % (model_agreement)
and 1.0 ns for the model's own recovery (model_recovery). A planted fault
that draws P2 at a sixth of its width in the schematic and the layout
moves the model's recovery to 1.172 ns at ss_1p08V_m40C, which fails
model_recovery, in the same run.

Figure 3 shows the model against the transistors for both data values
(make model, from the same bench at commit 0ec3db6).

![Model against transistors](model_recovery.png)

The PCSA offset comes from a trim search on the extracted core with its
column loads. For each of 40 fixed-seed mismatch samples, the BLB junction
of a 3.47/4.51 kOhm pair is bisected in 12 steps to the load at which the
decision flips (benches/offset.sp). The noise is an estimate from a .noise
analysis of the first stage with Q and QB held at 0.8 VDD, integrated from
10 kHz to 1.67 GHz (benches/noise.sp), because ngspice has no periodic
noise analysis. The MTJ model has no noise source and extraction holds no
resistor, so the junctions' shot noise (2qI) is added by calculation. The
table gives the figures in Ohm of load difference and the error
probability of one read (`signoff sim` of offset with 40 samples and of
noise at each corner, working tree of commit 539cd48, extracted core;
make model runs the offset search at tt alone and uses its sigma at the
other corners unless given --offset-corners).

| Corner | Offset mean | Offset sigma | Noise | Shot noise | P error, 3.47/4.51 kOhm | P error, R_P/R_AP with spread |
|---|---|---|---|---|---|---|
| tt_1p20V_25C | 85 | 132 | 5.3 | 13 | 1.4e-13 | 4.7e-5 |
| ss_1p08V_m40C | 77 | 201 | 8.3 | 17 | 4.7e-7 | 5.2e-5 |
| ff_1p32V_85C | 66 | 109 | 4.1 | 11 | 1.3e-19 | 4.5e-5 |
| sf_1p08V_85C | 85 | 178 | 9.2 | 15 | 2.2e-8 | 5.0e-5 |
| fs_1p08V_m40C | 83 | 163 | 5.9 | 15 | 1.4e-9 | 4.9e-5 |

The offset sigma stays below a quarter of the 1.04 kOhm gap at every
corner. Between R_P and R_AP the junctions' own spread (10 % sigma on TMR,
2 % on barrier thickness) sets the error, not the PCSA.

The critical charge Qc = C_N VDD + I_D T_F + Q_R was searched on the
transistors at tt by bisection up to 3 pC with benches/strike_one.sp
(make model). The table gives it in fC.

| Node | Data 0 | Data 1 |
|---|---|---|
| Q | > 3000 | > 3000 |
| QB | > 3000 | > 3000 |
| S0 | > 3000 | 1055 |
| S1 | 1055 | > 3000 |

Q and QB did not flip even at 30 pC, so the restore term cannot be
fitted on them, and their Qc is given only as a bound. It is fitted on S0
with data 1, the node that flips. The deck benches/snode.sp runs the core
on its column loads and extracts C_N from a 3 fC kick on S0, I_D from S0
held at 0 V with S1 held low (P5 fully on), and T_F from SEN rise to a
90 % split of S0 and S1. Q_R is fitted so that the model gives the
transistors' 1055 fC at tt, which makes it -2665 fC. The table compares
the model with a strike_one bisection of the transistors (3000 fC bound,
9 steps, about 6 fC) at every corner (`signoff sim` of snode and
strike_one, working tree of commit 0ec3db6, extracted core). Charges are
in fC.

| Corner | C_N (fF) | I_D (mA) | T_F (ns) | Qc, model | Qc, extracted core | Difference |
|---|---|---|---|---|---|---|
| tt_1p20V_25C | 61.8 | 4.93 | 0.740 | 1055 | 1055 | fitted |
| ss_1p08V_m40C | 58.6 | 2.98 | 1.195 | 966 | 891 | +8 % |
| ff_1p32V_85C | 66.7 | 7.77 | 0.548 | 1677 | 1301 | +29 % |
| sf_1p08V_85C | 61.0 | 4.11 | 0.927 | 1216 | 855 | +42 % |
| fs_1p08V_m40C | 59.7 | 3.37 | 0.927 | 521 | 908 | -43 % |

The I_D T_F term is more than three times Qc, so the fitted Q_R is large
and negative, and the prediction at the other corners is off by up to
43 % (design note 18). No limit of the specification rests on the critical
charge, which the strike rows judge on the transistors. S1 with data 0
gives the same block figures at tt within 1.1 % and the same 1055 fC, and
is not fitted separately.

## 8 Self-test

rtl/march_bist.sv runs March C- over the 16 rows, one operation a clock:
up(w0), up(r0,w1), up(r1,w0), down(r0,w1), down(r1,w0), up(r0), 160
operations in all. Every output is registered and an asynchronous
active-low reset clears it. Its ports are listed below.

| Port | Direction | Function |
|---|---|---|
| clk, rst_n | in | clock, asynchronous reset (low) |
| start | in | starts one run from idle |
| dout | in | column DOUT, sampled at the edge that ends a read cycle |
| addr[3:0] | out | row address A0 to A3 |
| we | out | write mark, ANDed with the WE strobe |
| d | out | write data (the expected value in read cycles) |
| read | out | read mark, ANDed with the SEN and LE strobes |
| done, fail, fail_addr[3:0] | out | end of run, any mismatch, first failing row |

The clock, the SEN edge, the latch-close edge and the WE strobe come from
the bench, and the engine never marks a cycle as both read and write, so
SEN never rises in a write cycle. The self-checking bench (tb/march_tb.sv
around tb/column_model.sv) runs the fault-free column and 1572 faulty
ones: stuck-at 0 and 1 and both transitions on every row, and coupling
faults of four kinds (inversion on a rising or a falling aggressor, and a
forced 0 or 1 on either) with every other row as aggressor, above and
below the victim. It counts a missed fault, a false alarm, a wrong
fail_addr, a run without done and any instant with SEN and WE high
together as failures. The table gives the logic figures (fresh-clone CI
run at commit 05eb77f).

| Figure | Value | Limit |
|---|---|---|
| Bench failures (faults missed, false alarms, SEN with WE) | 0 | 0 |
| Unknown outputs after reset | 0 | 0 |
| Worst setup slack, slow and fast, 5 % derate | 7.084 ns | at least 0 |
| Worst hold slack, slow and fast, 5 % derate | 0.182 ns | at least 0 |
| Route violations | 0 | 0 |

A planted fault in which the fifth element, down(r1,w0), runs upwards
lets 240 coupling faults escape and fails logic_bench in the same run.

The flow (flow/run.sh) takes the engine through the kit's stock ORFS flow
with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, a
10 ns clock and 5 % derates. The engine has 101 cells with 18 flip-flops
after synthesis.

`make selftest` runs the engine against the transistor column at tt
through d_cosim (Icarus): the clock and strobes come from bench sources,
the marks gate them through kit AND gates, and DOUT returns through an
ADC bridge. It passed with 80 reads and 80 writes, done and no fail, in
1012 s of CPU for 978 ns of column (make selftest in a fresh clone of
commit 05eb77f, core extracted). No faulty column was run through d_cosim.

## 9 Blocks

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

## 10 Layout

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

Figure 4 shows the layout (Metal1 blue, Metal2 violet, Metal3 orange).

![PCSA core layout](pcsa_core_layout.png)

## 11 Status

The whole column meets every transistor row of the specification with
the core drawn and extracted, the model agrees with the transistors at
every corner, and the self-test meets its five logic rows. The five
planted faults are caught. The 250 fJ read energy stretch row is missed.
The restore term Q_R of the critical charge is a lower bound and not a
fit, because Q and QB do not flip below 3 pC, and it stands in
signoff/pending.
