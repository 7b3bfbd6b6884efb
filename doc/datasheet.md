# CRESA upset-tolerant SOT-MRAM read column

## 1 Description

CRESA is a 16-row read column for a nonvolatile SOT-MRAM store on IHP
SG13G2, built from sg13_lv devices on one supply of 1.08 to 1.32 V over
-40 to 85 C. Each row holds one bit as a complementary pair of SOT magnetic
tunnel junctions in a 3T2MTJ cell. A precharge sense amplifier (PCSA) reads
the selected pair. Feedback restoration through the nodes S0 and S1 keeps
the decision through a particle strike on one node or on Q and QB together,
and a set-reset latch holds the result on DOUT.

The PCSA core (the PCSA with its tail switch, the bit-line switches, the
SEN and LE buffers and the output latch) is drawn. Unless a table says
otherwise, every figure in this datasheet comes from `make signoff`
(`signoff run` of signoff/pcsa_core.toml and signoff/cresa.toml) on the
working tree of commit 4f15ce9, with the core simulated from its extracted
netlist (capacitance only) and the bit cells, decoder and H-bridge from
their schematics with estimated wire loads (the kit's cparasitic) and the
MTJ bench model. The per-node strike table of section 6, the tables and
figures of `make model` in section 7 and the self-test run of section 8
come from earlier cores, before the bit-line switches and the precharge
release (design note 31), as those sections say, and were not run again.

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

SEN drives the core's 1/0.5 um SEN buffer and LE the core's 0.5/0.3 um LE
buffer. The write path's two decodes and two copies of D part at the pins,
so each address pin drives a 0.4/0.2 um inverter and one input of a write
literal NOR (1.5/0.15 um) in the decoder, WE a 0.5/0.3 um inverter and the
2/1 um WEN inverter of the pin buffers (netlist/pinbuf.sp), and D two
0.5/0.3 um inverters there. All buffering sits on the column's own VDD.

Instance parameters d0 to d15 preset the stored bits, tmr sets the
junctions' TMR (1.5 by default), and dtmr and dtox shift every junction's
TMR and barrier thickness by a fraction (zero by default) for benches.

## 3 Operation

A stored 1 is MTJ0 antiparallel and MTJ1 parallel. It is written by strip
current from WBL to SL and reads as Q = 1. Writes and reads follow the
cycle below, with every input driven through a kit buffer (sg13g2_buf_1)
from a 100 ps source edge. With one gate on the SEN pin, its 10 to
90 % rise is 70 ps at tt and 150 ps at ss in the read bench, where two
columns share one buffer.

| Step | Read (ns) | Write (ns) |
|---|---|---|
| Address and D valid | 0 | 0 |
| WE rise | | 0.5 |
| SEN and LE rise | 1.0 | |
| LE fall, latch closes | 4.7 | |
| SEN fall, precharge | 5.0 | |
| WE fall | | 4.5 |
| Cycle | 6.0 | 5.0 |

The decoder qualifies its four read group lines with the core's buffered
SEN (sen_buf) and its four write group lines with WE, so a read strobe
charges four small gates and one group line, not sixteen rows. A write
wordline needs a second decode as well, from write literals that are low
outside a write, so a read switches none of it (section 6.1). A read
group line is the supply of its four RWL pull-ups, and the row select is
static from the address, so the selected RWL rises only after the tail
switch N1 is on. RWL falls about two stages after sen_buf, so in the
first 0.1 to 0.2 ns of precharge the selected cell still conducts (design
note 21), and SL is then held only by the H-bridge's hold devices; it rose
by 16 mV at tt in a development run. The H-bridge drives WBL and SL while
WE is high and holds both at VSS through small NMOS whenever WE is low, so
SL never floats in standby.

In evaluation the first stage (N2, N3 and the cell) splits Q and QB. The
S stage then regenerates. P2 and P3, gated by S1 and S0, restore a high
node, and two series NMOS gated by the other first-stage node and by a NOR
of the S node with SEN restore a low node without waiting on the cell. The
S nodes are pulled fully low through an NMOS beside P7 and P8, and held
high by P5 and P6, which out-source a 150 fC strike. Each S node is
precharged through two PMOS in series, one gated by sen_late and one by
the inverter of its own Q side (q_inv for S0, qb_inv for S1). The second
one turns on only once Q is back up, when the S node's pull-down through P7
and N6 is off, so the precharge never fights it, and the stack brings the S
node that the last read pulled low within 10 % of VDD in a 1.8 ns
precharge (section 3.1). The snode bench's
bisection on the high S node (S0 with data 1), after a read of the other
value, gives 219 to 375 fC at the five corners (section 7).

The bit lines are cut from the first stage while SEN is low. NMOS switches
gated by sen_buf (XNI0 and XNI1) sit between N2, N3 and BL, BLB, so the
precharged Q and QB cannot charge the bit lines through a standby of any
length, and every read starts from the same bit-line charge. P1, P4 and
the S precharge stacks take sen_late, which a starved stage delays until
about the rise of the selected RWL at ss. In that window Q and QB, still
held up, charge BL and BLB through N2, N3 and the switches, to about 0.4 V
at ss and 0.5 V at tt, and evaluation starts from there (design note 31).

No stability or start-up figure applies to CRESA, because it holds no
feedback amplifier and no self-biased block. The PCSA is a clocked
regenerative latch that precharge resets in every cycle, and every other
node is driven from a rail or from a bench input, so there is no loop to
compensate and no bias point that could fail to start.

Note that the write has its least margin at slow process, 1.08 V and
85 C, a range crossing outside the five sign-off corners. There the timing
bench's write of row 9 delivers 873 fC above the 100 uA threshold with a
4 ns WE pulse and 465 fC with 2.5 ns, 4.4 and 2.3 times the 200 fC flip
charge (doc/timing.md, section 5), so the quoted t_we holds there.

### 3.1 Timing parameters

The table gives the limits that a user of the column must keep. The read
parameters were swept on the extracted core at ss_1p08V_m40C, with the
others at the bench cycle (doc/timing.md, section 4, design of commit
b1ac190). The write parameters come from the
sweeps of doc/timing.md, section 2, on the design of commit 0e6bb2a, and
were not swept again. Every quoted minimum was then run at once at ss and
at ff_1p32V_85C on the design of commit 7ffbcc4, with no error
(doc/timing.md, section 5), and again at ss, at ss, 1.08 V, 85 C and at
ff on the design of commit d4372f2, with its new S precharge
(doc/timing.md, section 6), and on that of commit 4f15ce9, with the
bit-line switches (section 7 there). Times are taken between
the starts of the 100 ps edges at the bench buffers' inputs. The bench
counts a read outside 10 % of its rail, a read time above 1.5 ns, a write
that delivers less than twice the 200 fC flip charge, a strip current
above 100 uA in the wrong direction or in another row, and SEN high with
WE as errors.

| Parameter | Interval | Shortest at ss (ns) | Quoted minimum (ns) | Bench cycle (ns) | Margin (ns) |
|---|---|---|---|---|---|
| t_as | address valid to SEN rise | 0.5 | 0.7 | 1.0 | 0.3 |
| t_sen | SEN rise to LE fall | 1.3 or less | 1.6 | 3.7 | 2.1 |
| t_pre | SEN fall to the next SEN rise | 1.6 | 1.8 | 2.0 | 0.2 |
| t_we | WE pulse, smallest strip current | 1.9 | 2.5 | 4.0 | 1.5 |
| t_ds | D valid to WE rise | -0.2 (at ff) | 0 | 0.5 | 0.5 |
| t_dh | WE fall to D change | 0 (at ff) | 0.1 | 0.5 | 0.4 |
| t_wr | WE fall to SEN rise | 0 | 0.2 | 1.5 | 1.3 |

D setup and hold are set at ff, where the faster H-bridge drives the
strips the wrong way sooner when D changes while WE is high, so D must be
valid when WE rises and held until WE has fallen. With every quoted
minimum at once (a read cycle of 3.7 ns and a write of 3.2 ns) the bench
gave no error at ss, at ss and 85 C and at ff, with a read time of
1.46 ns at ss and 1.41 ns at ss and 85 C. For
the bench's data-0 write the write ratio is 2.72 at ss and 2.05 at ss and
85 C; a data-1 write draws less strip current (section 4) and has less
margin, and was not run at these minima. The address setup and the
precharge are longer than before the energy changes (0.2 and 1.5 ns), for
the reasons of design note 23.

The quoted t_pre also holds the strike rows. After a read of the other
value and a 1.8 ns precharge, the S node that the last read pulled low is
back at 0.953 of VDD at the struck read's SEN rise at ss_1p08V_m40C and at
0.933 at ss, 1.08 V, 85 C (the project rows s_precharge and
s_precharge_ss_85c, at least 0.9), and every 150 fC and 100 fC strike row
holds there (section 4).

## 4 Characteristics

The table gives the figures at each corner. Read time is from SEN rise at
the column pin to DOUT within 10 % of VDD of its expected rail, and it is
the worse of the read bench's two reads. DOUT drives one sg13g2_inv_1
input besides its 5 fF wire estimate, as in the read bench; a larger load
slows the read. The first is the first read after
a long standby, from the DC operating point with BL and BLB at their
standby level and each output latch set against the read, and the second
follows a read of the other value after 2 ns of precharge. Every
strike follows a read of the other value at the bench cycle, so the struck
read starts from the state that a read leaves. The strike lands 1.7 ns
after SEN rise, taken as the strike benches take it, at the midpoint of
the SEN source edge at the bench buffer's input (about 0.05 to 0.1 ns
before SEN's 50 % point at the column pin), and LE falls 2 ns after it.
Recovery is from the strike's start until Q, QB, S0 and S1 are all within
10 % of VDD of their stored rails and stay there until LE falls. The
smallest selected strip current is taken from 1.5 ns after WE rises to the
end of the pulse in the column_rw bench's sixteen writes.

| Corner | Read time (ns) | Strike recovery, 150 fC (ns) | Double strike recovery, 100 fC (ns) | Smallest selected strip current (uA) | Largest unselected strip current (uA) | P2/N2 drive current |
|---|---|---|---|---|---|---|
| tt_1p20V_25C | 0.907 | 0.418 | 0.348 | 487 | 11 | 0.54 |
| ss_1p08V_m40C | 1.476 | 0.585 | 0.575 | 323 | 11 | 0.46 |
| ff_1p32V_85C | 0.651 | 0.370 | 0.290 | 649 | 15 | 0.73 |
| sf_1p08V_85C | 1.119 | 0.532 | 0.472 | 361 | 8 | 0.73 |
| fs_1p08V_m40C | 1.167 | 0.472 | 0.432 | 388 | 8 | 0.39 |


Every figure comes from the column_rw, read, strike and strike2 benches in
the sign-off run at commit 4f15ce9 (section 1), and the drive currents from
`signoff sim` of drive on the working tree of commit de5aa41, whose bench
finds N2 and N3 behind the bit-line switches.

The strike rows hold beyond the bench cycle as well. With the strike
1.7 ns after SEN's 50 % point at the column pin, with the quoted minimum
precharge of 1.8 ns, and at slow process, 1.08 V and 85 C (both precharge
times and both placements), no 150 fC or 100 fC strike changed the
captured bit, and the worst recovery was 0.585 ns for a single strike and
0.585 ns for a double strike (the project rows strike_single_pin,
strike_single_short_precharge, strike_single_ss_85c and their strike2
twins, in the sign-off run at commit 4f15ce9).

The column writes, then reads, the address-parity pattern 0110 1001 1001
0110 over its inverse with no error at every corner. Every 150 fC strike on
Q, QB, S0 or S1 and every 100 fC strike on Q and QB leaves the captured bit
correct at every corner. P2 and P3 have 2.1 times the W/L of N2 and N3 (the
project row restore_wl_ratio). Their drive current at full gate drive with
half the supply across them is 0.39 to 0.73 of N2's (the drive bench), since
a PMOS carries less current per W/L. Forty mismatch samples at tt decide
correctly between 3.47 and 4.51 kOhm in both orders, with a first-stage
split of 53 to 83 mV 0.5 ns after SEN rise. Their offsets, bisected on the
BLB load, lie between -195 and +214 Ohm (mean 17, sigma 105 Ohm), which
leaves at least 827 Ohm of the 1040 Ohm between the two loads (the
mismatch bench with its 40 samples in the sign-off run at commit
4f15ce9). The column_rw
bench takes its split 0.8 ns after SEN rise, 70 mV at ss, where RWL rises
about 0.4 ns after SEN.

The table below gives the energy and leakage figures. The read energy is
taken on the worst address transition (row 15 after row 0 and row 0 after
row 15, one read of each data value, DOUT toggling), with each window
holding its own address change, and it counts the charge that the bench's
drivers put into the column's pins. WE and D are held during the read; a
change of D in a read cycle adds to the read energy.

| Figure | Value | Corner |
|---|---|---|
| Read energy, worse of the two reads, pins included | 498.5 fJ | tt_1p20V_25C |
| Read energy with the core's schematic | 442.7 fJ | tt_1p20V_25C |
| Standby leakage, whole column idle | 337 nA | ff_1p32V_85C |
| SL level in standby | 0.011 mV | ff_1p32V_85C |

The extracted figures come from the energy and leakage benches in the
sign-off run at commit 4f15ce9, the schematic one from `signoff sim` of
the energy bench with --schematic on that tree. The hardened write path
added 8 fJ (the write literal gates on the address pins) and 74 nA (mostly
the on gates of the wordline drivers' series pull-downs). The bit-line
switches and the precharge release added 17 fJ, and the switches took
33 nA off the standby leakage, because N2 and N3 no longer feed the bit
lines' leakage. The 250 fJ read energy stretch goal is missed (498.5 fJ).
The 500 fC stretch
goal is missed as well: with P5 and P6 at 6 um a 500 fC strike on the high
S node flips the pair (2 errors at every corner, strike500 after a read of
the other value in the same run), since the energy row is binding and the
stretch row gates nothing (design note 19).

Figure 1 shows DOUT through a read of 0 after a 1 and a read of 1 after a
0 at every corner, the bench's second read (`signoff sim` of
benches/read.sp on the working tree of commit 4f15ce9, extracted core, made
by design/plots.py). The dotted line marks SEN rise at the bench buffer.

![Reads at every corner](read_corners.png)

Figure 2 shows Q, QB, S0, S1 and DOUT through a read of 1 and a read of 0
with a 150 fC strike on QB and on S1 at 8.7 ns, 1.7 ns after the second
SEN rise (`signoff sim` of benches/strike_one.sp at tt on the extracted
core, working tree of commit 4f15ce9, made by design/plots.py).

![Strike waveforms at tt](strike_tt.png)

## 5 Read energy per block

The pin buffers, the decoder, the write driver and the core each draw from
their own supply source in benches/energy_blocks.sp, which repeats the
energy bench's pattern and windows on benches/column_blocks.sp (the
column's own instances, typed out by design/gen_column.py with one supply
pin per block), and sums the charge into each pin group from the bench's
drivers, with WE and D held as there (a change of D in a read cycle adds
to the read energy). The core's share holds the SEN and LE buffers, the PCSA with its
tail switch, the output latch and DOUT's load. The bit cells have no supply
pin. Their read current is charge that the core has already drawn to
precharge BL and BLB. The table gives the read of row 0 after row 15
(data 1), the larger of the two at every corner, in fJ (`signoff sim` of
energy_blocks at each corner, working tree of commit 4f15ce9, extracted
core).

| Corner | Core | Decoder | Address pins | SEN pin | LE pin | Pin buffers, write driver, WE and D | Total |
|---|---|---|---|---|---|---|---|
| tt_1p20V_25C | 358.4 | 129.0 | 1.3 | 5.5 | 3.6 | 0.7 | 498.5 |
| ss_1p08V_m40C | 282.2 | 102.8 | 1.7 | 4.7 | 3.1 | 0.9 | 395.4 |
| ff_1p32V_85C | 468.6 | 163.7 | 0.9 | 6.4 | 4.2 | 0.7 | 644.6 |
| sf_1p08V_85C | 294.4 | 105.4 | 1.1 | 4.5 | 3.0 | 0.4 | 408.8 |
| fs_1p08V_m40C | 284.4 | 102.7 | 1.5 | 4.7 | 3.1 | 0.9 | 397.3 |

The read of row 15 after row 0 (data 0) takes 498.4 fJ at tt: the four
address pins then rise and draw 26.2 fJ from the bench, against 7.7 fJ
before the second write decode put a literal gate on each, while the
decoder draws 105.3 fJ. The total at tt equals the energy bench's figure
on the same tree.

## 6 Strike recovery per node

The table gives the recovery time in ns of every single 150 fC strike, by
struck node and stored data value, at every corner, each after a read of
the other value (design/strike_table.py, which runs benches/strike_one.sp
through `signoff sim`, working tree of commit d4372f2, extracted core,
before the bit-line switches; not run again on the core of commit
4f15ce9, whose strike rows are in section 4).
Recovery counts until all four of Q, QB, S0 and S1 are back within 10 % of
VDD. With P5 and P6 at 6 um a strike on a high S node (S0 with data 1, S1
with data 0) takes it out of the band for 0.14 to 0.29 ns. No strike
changed the captured bit.

| Corner | Q, 0 | Q, 1 | QB, 0 | QB, 1 | S0, 0 | S0, 1 | S1, 0 | S1, 1 |
|---|---|---|---|---|---|---|---|---|
| tt_1p20V_25C | 0.38 | 0.30 | 0.30 | 0.38 | 0.41 | 0.22 | 0.22 | 0.41 |
| ss_1p08V_m40C | 0.57 | 0.39 | 0.39 | 0.56 | 0.54 | 0.29 | 0.29 | 0.54 |
| ff_1p32V_85C | 0.35 | 0.23 | 0.23 | 0.34 | 0.37 | 0.14 | 0.15 | 0.37 |
| sf_1p08V_85C | 0.53 | 0.33 | 0.33 | 0.52 | 0.52 | 0.25 | 0.25 | 0.53 |
| fs_1p08V_m40C | 0.44 | 0.36 | 0.36 | 0.44 | 0.46 | 0.27 | 0.27 | 0.47 |

### 6.1 Write path

A strike on the write path can flip a stored bit in two ways. It can open
an idle row's write select, or turn a bridge device on, while the H-bridge
drives the strips, so that an idle strip carries current above the
100 uA threshold. The junction keeps that charge, so a second strike later
adds to it. Or it can cut or reverse the written row's pulse. The write
path is hardened against both.

- Two write decodes. Besides the group-strobed NAND of the first decode,
  each row has a NAND of four write literals, a zero and a one line for
  each address bit that are high only in a write, from WEN, an inverter of
  the WE pin apart from the one that feeds the group strobes.
- A C-element wordline driver. WWL rises when both decodes select the
  row, falls when both deselect it, and a keeper holds it while they
  disagree, so a struck decode node neither opens an idle row nor cuts the
  written row's pulse. Its series pull-downs (3 um each) hold an idle WWL
  against a strike on WWL itself.
- Two copies of D, from two buffers of the D pin. Each bridge device turns
  on only when WE and both copies agree, so a flipped copy can only turn
  devices off and the bridge never reverses.
- A 12 x 12 um MIM capacitor on SL (about 210 fF), which holds the SL
  slew within the idle strips' C dV/dt when a strike turns an SL driver
  off.

The bench benches/write_strike.sp (typed out by design/gen_write_strike.py)
strikes each of 82 nodes with 150 fC: every node of the WE and D pin
buffers, the column predecoder, the selected and an idle group select and
write group line, the write literals of the two bits that tell the idle
rows from the written one, both write gates and the driver of the written
row 0 and of the idle rows 1 and 4, and every node of the H-bridge. The
group predecoder's other nodes are twins of the column predecoder's. Each
node is struck once with the write path idle, 0.1 ns after WE rises and
0.1 ns before it falls in a first 4 ns write of row 0, and in the middle
of a second, for data 0 and 1, each strike away from the node's level in
an unstruck copy of the slice. All cases of a corner run in one deck on a
slice of the column (both decode paths of the three rows, the H-bridge,
three cells, the other thirteen rows lumped on WBL and SL). The table gives
the worst case of each figure at each corner (`signoff sim` of
write_strike on the working tree of commit a38a3d5, schematic; the core is
not in the write path). The last column is the written row's ratio with no
strike, the worse of the two data values.

| Corner | Largest idle strip current (uA) | Charge above threshold (fC) | Smallest write ratio | Largest current against the data (uA) | Write ratio, no strike |
|---|---|---|---|---|---|
| tt_1p20V_25C | 67.8 (SL pull-down gate, data 0) | 0 | 4.84 (WBL pull-up gate, data 1) | 68.1 | 6.95 |
| ss_1p08V_m40C | 70.4 (SL pull-down gate, data 0) | 0 | 2.26 (WBL pull-up gate, data 1) | 43.1 | 3.71 |
| ff_1p32V_85C | 72.9 (SL pull-up gate, data 0) | 0 | 7.47 (WBL pull-up gate, data 1) | 90.0 | 10.20 |
| sf_1p08V_85C | 67.6 (SL pull-down gate, data 0) | 0 | 2.72 (WBL pull-up gate, data 1) | 46.4 | 4.59 |
| fs_1p08V_m40C | 62.8 (SL pull-down gate, data 0) | 0 | 3.31 (WBL pull-up gate, data 1) | 54.8 | 4.94 |

The rows write_strike_idle (at most 100 uA), write_strike_charge (0 fC),
write_strike_ratio (at least 2) and write_strike_reverse (at most 100 uA)
hold at every corner. The margins are thin in two places: a struck WBL
pull-up gate cuts the data-1 write at ss to 2.26 times the flip charge, and
at ff a data-1 write already puts about 65 uA against the data through the
written strip at its edges, to which a strike on the bridge's WE inverter
adds up to 90 uA. The idle strip figures include up to 28 uA that an
unstruck data-0 write puts through the idle strips at the SL edges. The
bench takes about 12.7 CPU-minutes a corner, against the plan's 5
(signoff/pending).

`make write_sweep CORNER=ss JOBS=8` runs the same bench with each of the
16 rows written in turn (row R, with rows R xor 1 and R xor 4 idle) and
writes a table to build/write_sweep/. Its first run at ss, on the working
tree of commit 7ffbcc4, found rows 1 and 3 at a write ratio of 1.97 (a
struck zero literal, design note 26). The table below comes from the run
on the working tree of commit a38a3d5, in which eight sweep runs shared
the machine and seven stopped at signoff's 30-minute limit for one run
(the sweep now gives each run 60 minutes). Those rows, and rows 1 and 3,
were then run alone with the sweep's own configuration (`signoff sim`):
rows 1 and 3 on the working tree of commit a38a3d5, rows 2, 4, 5, 6, 7
and 9 on that of commit 67b9d87, and row 10 on that of commit 2adc93e,
whose netlists and benches are those of a38a3d5. Every row is met.

| Written row | Largest idle strip current (uA) | Charge above threshold (fC) | Smallest write ratio | Largest current against the data (uA) | Run |
|---|---|---|---|---|---|
| 0 | 70.4 | 0 | 2.26 | 43.1 | sweep |
| 1 | 70.2 | 0 | 2.27 | 44.0 | alone |
| 2 | 70.3 | 0 | 2.27 | 44.0 | alone |
| 3 | 70.1 | 0 | 2.28 | 43.4 | alone |
| 4 | 70.3 | 0 | 2.27 | 43.9 | alone |
| 5 | 70.0 | 0 | 2.29 | 43.5 | alone |
| 6 | 70.1 | 0 | 2.28 | 41.9 | alone |
| 7 | 69.9 | 0 | 2.30 | 42.5 | alone |
| 8 | 70.2 | 0 | 2.27 | 44.1 | sweep |
| 9 | 70.0 | 0 | 2.29 | 42.8 | alone |
| 10 | 70.1 | 0 | 2.28 | 42.7 | alone |
| 11 | 69.9 | 0 | 2.30 | 42.6 | sweep |
| 12 | 70.0 | 0 | 2.29 | 42.1 | sweep |
| 13 | 69.8 | 0 | 2.31 | 42.6 | sweep |
| 14 | 69.9 | 0 | 2.30 | 43.3 | sweep |
| 15 | 69.6 | 0 | 2.32 | 42.8 | sweep |

A planted fault that draws the series wordline pull-downs at 0.3 um
(tests/faults/weak_wwl_hold.patch) lets a strike on an idle WWL open its
row: 653 uA at tt and 641 uA at ss on write_hold, the bench's cases on
the idle wordlines alone, so the fault fails write_hold_idle (a copy of
the working tree of commit 0759207 with the patch, whose pull-downs were
8 um before it). Without the fault write_hold gives 14 to 28 uA at the five
corners (commit a38a3d5).

## 7 Model

model/cresa.py predicts the recovery of a struck node, the critical charge
of the high S node and the read error probability from parameters that
short block runs extract at the same corner. The command bench `model`
(model/bench.py) simulates the core on its column loads through the
corner's header and netlist, so the core is its extracted netlist. It finds
the restore current I_D by switching Q onto the far rail, the current
I_band at the band edge, the node capacitances C_Q and C_BL from 3 fC
kicks, and the bit-line level V_BL.

The recovery of Q after a strike of charge Q_S, with
I(t) = I0 (exp(-t/tau_a) - exp(-t/tau_b)) and I0 = Q_S / (tau_a - tau_b),
follows one of two pictures. A strike whose peak (0.385 I0) exceeds I_D
drives Q to the far rail, and the recovery is the later of two estimates.
The drive-limited estimate adds the time for which the strike exceeds I_D
(about tau_a ln(I0/I_D)), the step of Q back against the strike's tail (to
V_BL for a low node, into the band for a high one, with a high node's
current falling from I_D to I_band), and for a low node the joint decay of
Q and BL, tau ln(V_BL / 0.1 VDD) with tau = (C_Q + C_BL) V_BL / I_D. The
tail-limited estimate treats the node as an RC with R = 0.1 VDD / I_band
under the double exponential. A weaker strike never gets past the
restoring device, and only the tail-limited estimate applies (design notes
17 and 27).

The bench runs the transistors' own strike on Q at 150 fC and at 75 fC for
both data values, and prints the worse model recovery and the larger
difference at each charge. As in the strike benches, its block runs and
its strike sit in a read that follows a read of the other value. The table
gives the figures of `make model` on the working tree of commit 4854273
(model, with its parameters from the extracted core, against the extracted
core), in ns, on the core before the bit-line switches. The model rows of
the sign-off run at commit 4f15ce9 are in the README.

| Corner | Model, data 0 | Transistors, data 0 | Model, data 1 | Transistors, data 1 | Error at 150 fC (%) | Model, 75 fC | Transistors, 75 fC | Error at 75 fC (%) |
|---|---|---|---|---|---|---|---|---|
| tt_1p20V_25C | 0.399 | 0.388 | 0.300 | 0.302 | 2.9 | 0.248 | 0.247 | 1.3 |
| ss_1p08V_m40C | 0.555 | 0.578 | 0.446 | 0.388 | 15.0 | 0.325 | 0.338 | 3.9 |
| ff_1p32V_85C | 0.345 | 0.347 | 0.235 | 0.237 | 1.0 | 0.218 | 0.212 | 2.5 |
| sf_1p08V_85C | 0.517 | 0.532 | 0.328 | 0.338 | 2.9 | 0.334 | 0.343 | 2.5 |
| fs_1p08V_m40C | 0.466 | 0.448 | 0.417 | 0.362 | 15.2 | 0.288 | 0.292 | 1.6 |

At ff a 75 fC strike keeps a high Q inside the band, and the model gives 0
as well. The limits are 20 % at both charges (model_agreement and the
project row model_agreement_75fc) and 1.0 ns for the model's own recovery
(model_recovery). A planted fault that draws P2 at a sixth of its width in
the schematic and the layout failed model_recovery in the fresh-clone CI
run at commit 0759207.

Figure 3 shows the model against the transistors at 150 fC for both data
values (make model on the working tree of commit 4854273).

![Model against transistors](model_recovery.png)

The critical charge of the high S node (S0 with data 1), the node that a
strike flips, is Qc = C_N VDD + I_D T_F + Q_R. The snode bench
(benches/snode.sp) runs the core on its column loads, in a read that
follows a read of the other value, and takes C_N from a
3 fC kick, I_D with both S nodes held at 0 V, and T_F as the S pair's flip
time: from the struck node's fall through VDD/2 to its partner's rise
through VDD/2, under a strike a quarter above Qc. It bisects Qc itself to
8 fC on DOUT. Q_R is the least-squares constant over the five corners,
176 fC. Q and QB do not flip below 3 pC, so no Qc is fitted on them. The
table gives the figures of the same make model run in fC.

| Corner | C_N (fF) | I_D (uA) | T_F (ps) | Qc, model | Qc, extracted core | Difference |
|---|---|---|---|---|---|---|
| tt_1p20V_25C | 30.4 | 1259 | 48.4 | 274 | 281 | -3 % |
| ss_1p08V_m40C | 29.4 | 762 | 64.6 | 257 | 219 | +18 % |
| ff_1p32V_85C | 31.7 | 1985 | 32.0 | 281 | 375 | -25 % |
| sf_1p08V_85C | 30.1 | 1051 | 51.2 | 262 | 234 | +12 % |
| fs_1p08V_m40C | 29.8 | 859 | 61.6 | 261 | 227 | +15 % |

The fitted Q_R is larger than C_N VDD and I_D T_F together, because the
S pair's restore outlasts its flip time, so the form carries the trend
between corners only roughly. No limit of the specification rests on the
model's Qc. The project row snode_critical_charge holds the bisected Qc at
150 fC or more at every corner.

The PCSA offset comes from a trim search on the extracted core with its
column loads: the BLB junction of a 3.47/4.51 kOhm pair is bisected in 12
steps to the load at which the decision flips (benches/offset.sp). CI runs
it at every corner with no mismatch sample (the project row pcsa_offset,
at most 150 Ohm: 3 to 47 Ohm, the layout's own offset, in the sign-off
run at commit 4f15ce9), and make model
runs it with 40 fixed-seed samples at each corner. The noise is an
estimate from a .noise analysis of the first stage with Q and QB held at
0.8 VDD, integrated from 10 kHz to 1.67 GHz (benches/noise.sp, the
project row pcsa_noise, at most 20 Ohm: 5.1 to 11.4 Ohm in the same
run), because ngspice
has no periodic noise analysis. The MTJ model has no noise source and
extraction holds no resistor, so the junctions' shot noise (2qI) is added
by calculation. The read error of each corner uses that corner's own
offset mean and sigma and its own noise. The table gives the figures in
Ohm of load difference and the error probability of one read (make model
on the working tree of commit 4854273, extracted core before the bit-line
switches).

| Corner | Offset mean | Offset sigma | Noise | Shot noise | Sigma in all | P error, 3.47/4.51 kOhm | P error, R_P/R_AP with spread |
|---|---|---|---|---|---|---|---|
| tt_1p20V_25C | 90 | 128 | 5.4 | 13 | 129 | 4.7e-14 | 4.7e-5 |
| ss_1p08V_m40C | 89 | 204 | 8.3 | 17 | 205 | 8.3e-7 | 5.2e-5 |
| ff_1p32V_85C | 76 | 95 | 4.2 | 12 | 96 | 1.5e-24 | 4.5e-5 |
| sf_1p08V_85C | 98 | 174 | 9.4 | 15 | 175 | 1.7e-8 | 5.0e-5 |
| fs_1p08V_m40C | 91 | 163 | 6.0 | 15 | 164 | 1.7e-9 | 4.9e-5 |

The offset sigma stays below a quarter of the 1.04 kOhm gap at every
corner. Between R_P and R_AP the junctions' own spread (10 % sigma on TMR,
2 % on barrier thickness) sets the error, not the PCSA. The mean offset is
the drawn wiring's, which the redrawn core is to bound (design review
finding W14). Figure 4 shows the error probability against the offset
sigma, with each corner's own mean and sigma as dots (make model on the
working tree of commit 4854273).

![Read error against offset](model_error.png)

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
SEN never rises in a write cycle. The engine's outputs must settle 1.0 ns
after the clock edge. The strobes follow the column's timing parameters
from there: WE from 1.5 to 5.5 ns (0.5 ns after the address), SEN from
1.7 to 5.7 ns (t_as = 0.7 ns) and LE from 1.7 to 5.4 ns, in a 6 ns cycle.
DOUT is valid 3.2 ns after the edge and is sampled at the next one.

The self-checking bench (tb/march_tb.sv around tb/column_model.sv) makes
1574 runs: four fault-free columns (all 0, all 1, the address-parity
pattern and its inverse), stuck-at 0 and 1 and both transitions on every
row from two presets (128), coupling faults of six kinds (inversion on a
rising or a falling aggressor, and a forced 0 or 1 on either) with every
other row as aggressor, above and below the victim (1440), and a failing
run followed by a fault-free one started without reset, which must clear
done and fail. It counts a missed fault, a false alarm, a wrong fail_addr,
a run without done, done or fail left set after start, and any instant
with SEN and WE high together as failures. The table gives the logic
figures (fresh-clone CI run at commit 0759207).

| Figure | Value | Limit |
|---|---|---|
| Bench failures (faults missed, false alarms, SEN with WE) | 0 | 0 |
| Unknown outputs after reset | 0 | 0 |
| Worst setup slack, 6 ns clock, slow and fast, 5 % derate | 0.167 ns | at least 0 |
| Worst hold slack, slow and fast, 5 % derate | 0.180 ns | at least 0 |
| Latest output arrival after the clock | 0.833 ns | at most 0.85 ns |
| Route violations | 0 | 0 |

A planted fault in which the fifth element, down(r1,w0), runs upwards
lets 240 coupling faults escape and fails logic_bench in the same run, and
so does a start branch that keeps done and fail (two failures, both in the
run without reset).

The flow (flow/run.sh) takes the engine through the kit's stock ORFS flow
on one core, in signoff's run folder, with the slow (1.08 V, 125 C) and
fast (1.32 V, -40 C) Liberty corners, a 6 ns clock, the output and input
delays above and 5 % derates. The engine has 181 cells with 18 flip-flops
after synthesis. After the final report the flow prints the latest output
arrival after the clock, which the project row logic_output_arrival holds
to 0.85 ns.

`make selftest` runs the engine against the transistor column at tt
through d_cosim (Icarus): the clock and strobes come from bench sources,
the marks gate them through kit AND gates, and DOUT returns through an
ADC bridge. The engine's outputs follow the clock by 0.85 ns, the bound
of logic_output_arrival. It passed with 80 reads and 80 writes, done and
no fail, in 1146 s of CPU for 978 ns of column (make selftest on the
working tree of commit 0759207, core extracted). No faulty column was run
through d_cosim.

## 9 Blocks

Each block is one subcircuit in netlist/. design/size.py prints every
device's size with its reason from the tables of `make tables`, and a test
holds the netlists to it. The main sizes are listed below.

| Block | Device | W/L (um) | Reason |
|---|---|---|---|
| bitcell | T0, T1 | 1.0/0.13 | R_on under 1 kOhm at ss; 32 of them idle in standby |
| bitcell | TW | 10/0.13 | source follower for data 1, 250 uA a strip at ss with margin |
| hbridge | SL pull-down | 12/0.13 | keeps the follower's source low |
| pinbuf | WE, D pin gates | 0.5/0.15, 0.3/0.13 | the pin sees one small gate |
| pcsa_core | N2, N3 | 3.8/0.26 | about 1 um2 each for matching, W/L half of P2's or less |
| pcsa_core | P2, P3 | 4/0.13 | out-source the 100 fC double-strike peak at ss |
| pcsa_core | P5, P6 | 6/0.13, 3 fingers | out-source the 150 fC strike peak at ss |
| pcsa_core | P1, P4; S precharge | 1.2/0.13; 1.3/0.13, two in series | hold Q and QB up while they charge BL and BLB, and Q up in time for the S precharge; wider draws cell current once RWL is up; the S stack turns on once its pull-down is off |
| pcsa_core | bit-line switches | 2/0.13 | off in standby; wider loads sen_buf, which strobes the RWL |
| pcsa_core | precharge release | 0.15/0.4 pull-down and 0.6/0.13 pull-up, then 1/0.13 both ways | sen_late rises about with RWL at ss and falls one stage after the bit-line switches turn off |
| pcsa_core | latch stacks, keepers | 2.5/0.13, 1/0.13 | the keeper completes each flip through the latch's wiring |
| pcsa_core | low-node restore | 2/0.13, two in series | as strong as the cell's access device |
| decoder | read group line pull-up | 3/0.13, 2 fingers | the supply of four RWL pull-ups; SEN pin to RWL about 0.4 ns at ss |
| decoder | RWL pull-up | 1.6/0.13 | passes the group line to the selected RWL; no leakage in standby |
| decoder | WWL C-element | 4/0.18 series up, 3/0.13 series down | up: into the 10 um write select; down: holds an idle WWL against 150 fC, and leaks at its on gates |
| decoder | write literal NOR | 1.5/0.13 and 1.5/0.18 series PMOS | eight row gates and 8 fF within 0.5 ns of WE at ss |
| hbridge | pull-up and pull-down gates | NAND3 and NOR3 of WE and both copies of D | a flipped copy of D can only turn a device off |
| hbridge | SL capacitance | 12 x 12 um MIM | slows SL when a struck driver turns off |

## 10 Layout

The drawn core is 29.28 x 34.29 um (1004 um2), built by layout/pcsa_core.py
from the kit's PCells with Metal1 to Metal3 wiring. N2 and N3 alternate as
single fingers across the core's axis between the two bit-line switches,
and P2/P3,
P5/P6, P1/P4 and the two restore stacks are mirrored about that axis, with
S0's devices on the Q side and S1's on the QB side. It passes the kit's
DRC with no error and matches its schematic in LVS. The table gives the
drain spacings against charge sharing, the wiring on the matched nodes and
the two kit rules measured by the project's own scripts.

| Figure | Value | Limit |
|---|---|---|
| S0 to QB drain spacing | 4.127 um | at least 1.62 um |
| S1 to Q drain spacing | 4.127 um | at least 1.62 um |
| S0 to Q drain spacing | 1.600 um | at least 0.6 um |
| S1 to QB drain spacing | 1.600 um | at least 0.6 um |
| Wiring on Q, QB | 11.89, 11.24 fF | |
| Wiring on S0, S1 | 11.07, 13.45 fF | |
| Farthest N+ point from a substrate tie (LU.b) | 4.43 um | 20 um |
| Wide-metal spacing violations | 0 | 0 |

The core alone decides between R_P and R_AP junctions and at 30 % TMR, in
both orders, at every corner (core_decide): 1.55 ns from SEN to DOUT at
ss_1p08V_m40C with a split of 15 mV, 0.91 ns at tt. Its junctions conduct
from SEN rise, while P1 and P4 still hold Q and QB until sen_late, which is
timed for the column's RWL, so the core alone decides later than in the
column. The layout script
follows the netlist, so the energy changes of design notes 19 to 23 were
drawn by the same script, which left the placement and the routing
channels as they were. The S precharge stacks of design note 30 are two
abutted devices of equal width on each side, sharing their middle stripe,
with the q_inv (qb_inv) gate contact on the far side. The bit-line
switches of design note 31 stand where the dummies of N2 and N3 were, so
bl_q and blb_q stay short, and the precharge release sits at the left end
of the logic rows beside the SEN buffer. The figures of this section are
`signoff run signoff/pcsa_core.toml` in the sign-off run at commit
4f15ce9.

Figure 5 shows the layout (Metal1 blue, Metal2 violet, Metal3 orange;
layout/pcsa_core.py --png at commit 4f15ce9).

![PCSA core layout](pcsa_core_layout.png)

## 11 Status

The whole column meets every transistor row of the specification with the
core drawn and extracted, with the read energy taken on the worst address
transition and the pins counted (498.5 fJ against 500 fJ at tt) and the
read time taken on the first read after a long standby as well (1.476 ns
at ss). Every strike row holds after a read of the other value, also with
the strike 1.7 ns after SEN at the column pin, after the quoted minimum
precharge and at ss, 1.08 V, 85 C. The write path holds every 150 fC
strike on its 82 nodes at every corner, with no charge above threshold
into an idle strip and a write ratio of at least 2.26. The model agrees
with the transistors at 150 and 75 fC at every corner, and the self-test
meets its logic rows at the column's 6 ns cycle. The sign-off run at
commit 4f15ce9 caught all seven planted faults (README). The read time at
ss leaves 24 ps to the limit and the read energy at tt 1.5 fJ.

Both stretch rows are missed: 498.5 fJ against 250 fJ, and the 500 fC
strike, which P5 and P6 no longer out-source. At the junction spread of
range crossing 5 the read takes 1.521 ns (doc/crossings.md, section 7).
signoff/pending lists these, the parts not built yet (the hardened output
latch, the multi-column word and the redrawn core), the write-path
bench's CPU time, which misses the plan's allowance, and the write strike
at ss, 1.08 V, 85 C (1.90 times the flip charge), with their best
figures. A DICE output latch met 150 fC strikes on every latch node and
input on the schematic, but drawn on the core of commit 7cd6c75 it read
in 1.71 ns at ss and cost 545 fJ at tt at best (`signoff sim` of the read
and energy benches on that extracted core), so the column keeps its set
and reset latch (design note 25).
