# CRESA design notes

Each note records a design failure met while building the column, with
its cause and its fix. Notes 1 to 11 come from the first cut, whose hand
runs went through design/spice.py. Until commit 177cac4 that runner wrote
the corner's supply before the deck, so a deck that set its own
`.param vdd=1.2` (the strike, strike_one and mismatch benches then did)
ran at 1.2 V at every corner (note 12). Figures at ss, sf or fs from such
decks are marked below as possibly taken at 1.2 V. Later figures come from
`signoff sim`, one bench at one corner, and name their commit.

## 1 MTJ preset ignored in a transient

The first model pinned the state node to its preset only in a static
analysis. A transient's operating point runs as analysis "tran", so the
state started at 0 and R came up at 6.07 kOhm, between R_P and R_AP. The
model now also pins the state while $abstime is 0. A `.tran ... uic` run
would still start at 0, so no bench uses uic.

## 2 H-bridge too slow to turn on

With the pull-up gate NAND stacks at L = 0.5 um, the strip current took
1.0 to 1.1 ns after WE rose to reach 250 uA at ss and sf. The stacks are
now at L = 0.30 um, which gives 0.8 ns. The fastest SL edge at ff stays at
4.9 V/ns and the largest unselected strip current at 19 uA in the write
bench of the cell.

## 3 S-node inverters held Q low through precharge

With a plain inverter of S0 driving the low-node restore stack, the stack
stayed on when SEN fell after a read of data 0 and fought P1. Q reached
only 0.33 V 0.4 ns into precharge at tt. The inverters of S0 and S1 are
now NOR gates with the inverted SEN, so the stacks are off whenever SEN is
low.

## 4 Read time at ss

The first core read in 1.12 ns at ss, because the inverter of Q tripped
late. The Q and QB inverters are now skewed for a high threshold (PMOS
three times the NMOS), the S pull-downs and the SEN buffer are larger,
and the DOUT inverter is 1/1.5 um. The core then read in 1.05 ns at ss
with its RWL from a kit buffer (a spice.py hand run of a core slice,
possibly taken at 1.2 V). The column reads in 1.36 ns at ss_1p08V_m40C in
`signoff sim read` at commit 177cac4.

## 5 Low-Q strike recovery at ss

Once Q carried its full load, a strike on a low Q recovered in 0.74 ns at
ss with 1 um restore devices (a spice.py hand run, possibly taken at
1.2 V). The stacks are now 2 um a device, which gives 0.57 ns at
ss_1p08V_m40C in signoff's run at commit 6f8eb72.

## 6 Core standby leakage

The core leaked 69 nA at ff, 1.32 V, 85 C. The PMOS that sit off in
standby now use L = 0.15 um, which gives 53 nA.

## 7 DOUT followed the precharged Q

The first latch was a transmission gate from the inverter of Q, open while
LE is high. Q is precharged high, so DOUT went to 1 at every LE rise,
before any decision. A read of 1 then showed a read time near zero. The
latch is now a set-reset latch whose set and reset stacks are gated by LE
and driven by the inverters of QB and Q. Both inverters are low while Q
and QB are precharged, so DOUT keeps the last read until the first stage
has split.

## 8 Write-disturb figure counted the selected row's own tail

The first column_rw took a row's own write window as its 5 ns cycle. At
ss the selected strip still carries about 190 to 280 uA at the end of that
cycle, while SL returns through the 1 um hold device after WE falls, so
unselected_ua_max read 278 uA at ss_1p08V_m40C (signoff run of the first
cut). That current is the tail of the row's own write, in the direction
of its data, and no other cell carried it. A row's own window now runs
from its WE rise to the next WE rise.

## 9 Decoder SEN-to-RWL delay

The first decoder took 287 ps from SEN to RWL at ss, because the SEN pin
carried about 55 fF from sixteen 1.5 um NMOS and the RWL driver pull-up
was 4/0.25 um. The SEN devices are now small, with a wide select device
below them, and the driver pull-up is 3.5/0.20 um, which gives 241 ps at
ss (tests/cases/decoder_walk.sp, hand run at commit a16607a: 240.8 ps). That is still above the plan's
150 ps allotment, which cannot be reached from a single kit buffer within
the leakage budget. The column's read time at ss is 1.36 ns against the
1.5 ns limit, so the remaining delay is taken from the read-time margin.

## 10 Decoder standby leakage

The two-high NAND stacks of the 32 wordline gates leak only about three
times less than one device at ff, 1.32 V, 85 C, so the first decoder
leaked 131 nA. Smaller SEN and WE devices and a 3/0.35 um WWL driver
pull-up bring it to 126 nA with the faster address path of note 11
(tests/cases/decoder_leakage.sp of commit a16607a, since removed, at
ff_1p32V_85C, worst of the 16 held addresses, hand run: 125.7 nA).

## 11 Address glitch on a deselected wordline

With 0.25 um-long predecoder pull-ups a 4-bit address step took 0.88 ns
to select the new row at ss, and at sf the deselected row's WWL bumped by
31 to 57 mV when WE arrived 0.5 ns after the address. The predecoder and
row-select pull-ups are now 0.18 um long, which deselects in 0.21 ns with
no bump above 1 % of VDD at any corner (tests/cases/decoder_walk.sp,
hand runs at all five corners at commit a16607a: deselected wordlines
at most 0.08 % of VDD; the 0.21 ns is from the hand run that set the
lengths).

## 12 Hand runs at the wrong supply

design/spice.py wrote `.param vdd` of the corner ahead of the deck, so a
deck's own `.param vdd=1.2` won, and `make strike CORNER=ss` ran at 1.2 V.
strike.sp run that way at ss printed a recovery of 0.42 ns, against 0.57 ns
in signoff's run at 1.08 V. `make read` and `make strike` now call
`signoff sim` (commit 177cac4), the benches no longer set their own
supply, and the project runner, kept for the tests and the device tables,
writes the corner's supply after the deck.

## 13 A strike on the high S node flipped the core at 500 fC

With data 0, S1 gates P2, P5 and N4. A 500 fC strike held S1 below
VDD - |Vtp|, which turned on S0's pull-up P5 and cut its pull-down N4,
while P2 lifted Q and opened S0's other path through P7. S0 rose, P3 and
P6 turned off, and the pair flipped. With P5 and P6 at 6 um, strike500
showed up to 2 errors, both on the high S node (signoff run at
commit 6f8eb72). P5 and P6 are now 24 um (8 fingers), sized to
out-source the 500 fC peak of 1.92 mA with 30 % margin, so a struck S node
never falls far enough to turn its partner's pull-up on. Gating N4 from QB
alone (and N5 from Q) was not taken, because P2 still lifts Q and the
review's schematic runs of it still flipped at tt and ss.

The figures below come from `signoff sim`, one bench at one corner, on the
schematic at commit 6b2dde2.

| Bench | Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| strike500 | errors | 0 | 0 | 0 | 0 | 0 |
| strike | errors | 0 | 0 | 0 | 0 | 0 |
| strike | recovery_ns | 0.47 | 0.63 | 0.42 | 0.63 | 0.55 |
| strike2 | recovery_ns | | 0.57 | | 0.46 | 0.43 |
| read | t_valid_ns | | 1.36 | | 1.12 | 1.11 |

The read time at ss is unchanged (1.36 ns). The cost is read energy, 396 fJ
at tt against 354 fJ before (limit 500 fJ), so the read_energy_stretch row
(250 fJ) moves further out of reach. Standby leakage at ff is 266 nA, as
before.

## 14 The drawn core's latch was slow to flip

The first drawn core (commit 16c2cb3, 119.5 fF of wiring) read the column
in about 1.83 ns at ss_1p08V_m40C against 1.36 ns on the schematic
(a development copy of the read bench that also timed the inner nodes,
run with `signoff sim` on that layout's extraction; not committed). The first
stage lost only 0.04 ns to the wiring (Q at VDD/2), but q_inv to hold lost
0.37 ns and hold to DOUT 0.09 ns. In the set-reset latch a stack pulls one
side down, and only the keeper PMOS pulls the other side up; at
0.3/0.25 um it was too weak to drive its node with wiring on it. The
keepers are now 1/0.13 um, the stacks 2.5 um (they still win at fs and
-40 C), the q inverters' PMOS 2.5 um, and the SEN buffer is skewed for the
slow edge of the SEN pin, which it shares with the decoder. The schematic
column reads in 1.15 ns at ss (signoff sim read at commit cb3d8dc), and
1.40 ns with the second layout pass's wiring added as grounded capacitors
(the same development bench, schematic). Read energy at tt rose from
396 fJ to 435 fJ, and
standby leakage at ff from 266 nA to 298 nA (signoff sim at cb3d8dc).
A buffer for SEN inside the decoder was tried and dropped: it sharpened
the SEN pin's edge, which moved the pin's 50 % point, the start of the
read time, earlier by as much as it gained.

## 15 Wiring of the drawn core

The first drawn core (commit 16c2cb3) dropped every terminal to a Metal2
track that ran the width of a 33 um row and joined the channels with
Metal3 risers up to 15 um long. It was DRC clean and LVS matched, but it
carried 119.5 fF of wiring (Q 14.9 fF, S0 18.9 fF), and the core alone
decided in 2.17 ns at ss against 1.21 ns on the schematic (`signoff sim`
of core_decide on its extraction). A second pass in six short rows, never
committed, cut the area from
1187.5 to 723.4 um2 but kept the stub, via and track for each terminal, so
the wiring only fell to 100.8 fF and the decision took 1.74 ns (same
bench, extracted). The
third pass (commit 168cc0e) joins NMOS and PMOS drains with Metal1 straight
through the gate channel, lets facing devices share one gate, abuts the
latch and NOR stacks so set_n, reset_n and the NOR feeds need no wiring,
and puts N4 to N7 beside the first stage. It is 916 um2 with 83.9 fF of
wiring (Q 11.1, QB 10.4, S0 14.4, S1 15.3 fF). Together with the faster
latch of note 14 the column reads in 1.27 ns at ss on the extracted core
(read_time in the fresh-clone CI run at commit 0a81563). During the
second pass, Q coupled
1.16 fF to sen_buf against 0.15 fF for QB, and the split at ss fell to
2 mV; the pairs are now kept at mirrored places in every track stack, and
the drawn bench prints the Q-QB and S0-S1 wiring differences.

## 16 Read energy stretch attempt

The energy per block (datasheet section 5, `signoff sim` of energy_blocks
at commit 761d6cb, extracted core) puts 398 of the 477 fJ of a read at tt
in the core and 79 fJ in the decoder. The largest single load in the core
is P5 and P6 (24 um in eight fingers), whose gates and drains sit on S0
and S1, one of which discharges and is precharged again in every read. The
one attempt at the 250 fJ stretch row cut both to 6 um in two fingers, the
size that still out-sources the 150 fC peak at ss, and rebuilt the drawn
core from the changed netlist (in a copy of commit 761d6cb, `signoff sim`
on the extracted core). The read took 438 fJ at tt (core 359 fJ), the read
time at ss stayed 1.27 ns, and the 150 fC strike rows held at ss and sf
(0.56 and 0.53 ns), but strike500 gave 2 errors at ss_1p08V_m40C. The
change was not kept, because it misses 250 fJ by 188 fJ and gives up the
500 fC stretch row that the design meets. The rest of the core's energy is
the BL and BLB refill, the first stage and the SEN buffer, which the read
time and the 150 fC rows size, so 250 fJ stays out of reach with this
architecture.

## 17 Recovery model of a high node

The first form of model/cresa.py followed the constant-current picture for
both stored values: the struck node is held at the far rail while the
strike exceeds the restore current I_D, then steps back at I_D. For Q
stored high it gave 0.09 ns against 0.31 ns from the transistors at tt
(the model bench, `signoff sim` on the extracted core during development),
an error far past 20 %. The cause is that P2 gives 840 uA at tt against a
strike peak of 577 uA, so Q never reaches the far rail. It dips to about
0.86 V and follows the strike's tail, and the time outside the band is set
by the tail against P2's current near the band edge, not by a full step.
The model now takes the later of two estimates. The drive-limited one
keeps the three parts (time above I_D, step, and for a low node the joint
decay with BL) but lets the step work against the strike's remaining tail,
with a high node's current falling from I_D to I_band as P2 leaves
saturation. The tail-limited one treats the node as an RC, with R the band
deviation over I_band, driven by the double exponential. The step's form
was changed once more after the restore_pmos fault run, where the first
drive-limited form gave 0.93 ns against 1.36 ns at ss. These are changes of
form, and nothing is fitted to the strike runs. The model agrees within
16 % at every corner (datasheet section 7).

## 18 Critical charge of an S node

The critical charge Qc = C_N VDD + I_D T_F + Q_R could not be fitted on Q
or QB, which did not flip under strikes up to 30 pC at tt (strike_one
through `signoff sim`, extracted core). It was fitted on S0 with data 1,
which flips at 1055 fC at tt, with T_F taken as the time from SEN rise to
a 90 % split of S0 and S1 (benches/snode.sp). The fit gives Q_R = -2665 fC
and predicts Qc within -43 % to +42 % of the transistors' bisection at the
other corners (datasheet section 7). The cause is the choice of T_F. P5
sources about 5 mA at tt, so I_D T_F is 3.6 pC, more than three times Qc,
and any change of T_F between corners passes straight into the
prediction. The split time after SEN is not the time for which a struck
S node must hold, which is set by the strike's own width and the
regeneration of the S stage. The form is kept as it stands, because no
limit rests on it. A better T_F would be the strike's duration above I_D,
as in the recovery model, and has not been tried.

## 19 The energy bench read the cheapest address change

The energy bench read row 15 after row 13 and row 14 after row 15, so one
or two address bits changed, and each measured window ended 0.5 ns before
the next SEN rise, which put each address change into the window of the
read before it. It drove SEN, the address and LE from kit buffers on the
bench's own supply, so the charge into the SEN pin (about 35 fF across the
sixteen row gates of the decoder), the address pins and LE was never
counted. The bench now reads row 15 after row 0 and row 0 after row 15,
every window runs from 0.1 ns before its own address change to 0.1 ns
before the next one, and a 0 V source in series with every pin counts the
charge that flows into the column from the bench's drivers. On the design
of commit a48e90b the new bench gave 593 fJ at tt (extracted core; 495 fJ
from VDD and 98 fJ into the pins), against the 477 fJ that the old bench
had signed off (`signoff sim` of the new bench on that design's working
tree, not committed).

The energy came back in four steps, each a development run of `signoff
sim` on an uncommitted working tree:

| Step | Read energy at tt | Read time at ss |
|---|---|---|
| Design of commit a48e90b on the honest bench | 593 fJ (extracted) | 1.27 ns (extracted) |
| Address buffered at the pin, SEN qualified at the four group lines, P5 and P6 at 8 um, smaller SEN buffer | 533 fJ (schematic) | |
| SEN pin into the core alone, the decoder strobed from the core's sen_buf | 503 fJ (extracted) | 1.52 ns (extracted) |
| Read group line as the supply of its four RWL drivers (note 20) | 524 fJ (extracted) | 1.40 ns (extracted) |
| Trimmed decoder, NOR pull-ups and S precharge; P5 and P6 at 6 um; q inverters and latch keepers trimmed | 465 fJ (extracted) | 1.48 ns (extracted) |
| P1 and P4 at 1.5 um (note 23); commit 4ec0d56, fresh-clone CI run at c9d0ff9 | 466 fJ (extracted) | 1.49 ns (extracted) |
| Latch keepers back at 1 um, read group stack at 0.8 um (note 22); fresh-clone CI run at commit b1ac190 | 473 fJ (extracted) | 1.44 ns (extracted) |

The extraction adds about 45 fJ to the schematic's figure (427 fJ with
the schematic core, `signoff sim energy --schematic` at commit b1ac190),
mostly the wiring on the S node, Q or QB, sen_b and sen_buf that switches
in every read (12.3, 11.1, 8.8 and 5.7 fF in a development extraction).

## 20 SEN at the group lines cost read time

With SEN qualifying the four group lines, the first decoder reached RWL
through a group NAND, an inverter, the row NAND and the RWL driver. At
ss_1p08V_m40C RWL rose 350 ps after sen_buf and the read took 1.52 ns on
the extracted core, above the 1.5 ns limit (a copy of the read bench that
prints the inner nodes, `signoff sim` during development, not committed).
The row select is now static from the address, and the read group line is
the source of its four RWL pull-ups, so SEN reaches RWL through the group
NAND, the group line driver and one pass device, which gave 1.40 ns. After
the trims of note 19 and the change of note 22 the column reads in 1.44 ns
(fresh-clone CI run at commit b1ac190), and in 1.28 ns with the schematic
core (`signoff sim read --schematic` at that commit). Larger group devices gave
1.43 ns for 16 fJ more a read, and a decoder strobe taken from the core's
sen_b through its own inverter gave no gain (sen_b then carried the
inverter and slowed by 20 ps), so neither was kept. The decoder now takes
its strobe from the core's sen_buf, which also makes the selected RWL rise
after the tail switch is on by construction.

## 21 Precharge through the cell and the S-node fight

RWL falls about two stages after sen_buf, so for 50 to 200 ps P1 precharges
Q and BL while the selected cell still conducts. A SEN buffer in the
column that let the core's SEN fall four stages late put RWL low before
precharge and saved 8 fJ of P1's charge, but its delay chain and gate cost
about 20 fJ, so it was dropped. In precharge the S pull-downs stay on until
Q and QB are back up and fight the S precharge devices (104 uA for about
0.4 ns with 0.5 um devices at tt). The devices are now 0.25/0.18 um, since
the S nodes have the whole precharge to rise.

## 22 A weaker latch keeper slowed the read of 0

The keeper PMOS completes each flip of the output latch (note 14). At
0.6 um it saved about 5 fJ a read but the read of 0, in which DOUT falls
only once the keeper has lifted hold, took 1.51 ns at ss_1p08V_m40C
(development run, extracted). At 0.8 um the column read in 1.49 ns at ss
(fresh-clone CI run at commit c9d0ff9), but with the junction spread of
range crossing 5 (TMR 10 % low, barrier 2 % thick) it took 1.53 ns. The
keepers are back at 1 um, and the read group NAND stack, which starts the
RWL edge, is 0.8 um: the crossing then reads in 1.49 ns (`signoff sim` at
commit b1ac190, extracted, listed in doc/crossings.md), the ss corner in
1.44 ns and the read costs 473 fJ at tt (fresh-clone CI run at that
commit).

## 23 Address setup and precharge time after the energy changes

The timing bench (doc/timing.md) found two parameters shorter than the
datasheet had quoted. With the predecode NORs at 0.5 um series PMOS, the
new row's column and group lines rise slowly, and with the address 0.4 ns
ahead of SEN the read at ss_1p08V_m40C took 1.56 ns; 0.5 ns works. A
NAND and inverter per select line met 0.2 ns but cost 12 to 22 fJ a read,
and wider NOR pull-ups cost 25 fJ, so neither was kept and t_as is now
quoted at 0.7 ns. With the S precharge devices at 0.25/0.18 um a 1.5 ns
precharge gave three read errors at ss. With them at 0.3/0.13 um (and the
wider predecode pull-downs tried at the same time) 1.5 ns worked, which
points at the S nodes' rise, but that cost 20 fJ a read. P1 and P4 at
1.5 um bring Q and QB up sooner, which ends the fight of note 21 sooner,
and with the 0.25/0.18 um S devices a 1.6 ns precharge then works, so
t_pre is quoted at 1.8 ns.
All figures are `signoff sim` runs of the timing bench on the extracted
core. Those of the design as built are listed in doc/timing.md, section 4,
and the alternatives were development runs on uncommitted working trees.

## 24 Two instances of one name in the decoder

The wire loads added to the group select lines G0 to G3 took the names
XWG0 to XWG3, which the four write group gates already had. ngspice
expands both, since the devices inside them have different names, so no
run changed, but a netlist with two instances of one name is wrong for LVS
and for other simulators. The loads are now XWGS0 to XWGS3. After the
rename the energy bench at tt gave the same 473.2 fJ (`signoff sim` of the
energy bench on the working tree, extracted core).

## 25 DICE output latch against the read time and energy of the drawn core

A DICE output latch was built and run, and is not in the column. Its four
nodes (latch_a to latch_d) each pull up the next and pull down the one
before, and DOUT comes from a C-element of latch_a and latch_c. It sits in
commit 7cd6c75 with its benches (latch_strike, latch_window and their
generator) and its layout rows, and commit ba996c1 takes it out again.
Three ways of writing it were tried. The present latch reads in 1.28 ns at
ss_1p08V_m40C on the schematic and 1.44 ns extracted, and costs 427 fJ at
tt_1p20V_25C on the schematic and 473 fJ extracted.

1. Second input of each pair from the S node through a fast inverter. The
   S-node copy rose 190 ps after qb_inv at ss, and the read took 1.47 ns
   at ss on the schematic.
2. All four nodes written both ways, eight stacks gated by LE, the second
   stack of each pair also gated by the other side's S node (s0 or s1 for
   the pull-downs, s0_inv or s1_inv for the pull-ups), with q and qb
   copies behind q_inv and qb_inv for the pull-ups. On the schematic it
   read in 1.35 ns at ss and cost 437 fJ at tt, and latch_strike and
   latch_window gave no error at any corner, with a DOUT excursion of at
   most 3.4 % of VDD in the window and 24 % after LE falls. A planted
   fault that writes the latch_a and latch_c pair from qb_inv alone gave
   two or three wrong bits at every corner. Drawn in a row pair below the
   SEN and LE buffers, it read in 1.78 ns at ss at best and cost 584 fJ
   at tt.
3. Only latch_a and latch_c written, both ways, with the DICE NMOS at
   0.15/0.3 um so that the pull-ups win, 26 devices in all. On the
   schematic it read in 1.37 ns at ss and cost 442 fJ at tt, and both
   latch benches gave no error at any corner (excursion at most 3.9 % and
   24 %). Drawn in one column for each node it read in 1.76 ns and cost
   568 fJ; with a free track between the tracks of its gate channel, in
   1.71 ns and 545 fJ.

The schematic figures are `signoff sim --schematic` runs of the read and
energy benches, and of latch_strike and latch_window at every corner, on
the working trees of these attempts. Attempt 2's latch benches ran with
q_inv at 3 um, and its planted fault on a first sizing whose pull-ups
were gated by q itself. The drawn figures are `signoff sim` runs on the
extracted cores. Attempt 3's column layout, and attempt 2's first layout
(which read in 2.18 ns), passed DRC, LVS and core_decisions in `signoff
run signoff/pcsa_core.toml`; the other two layouts were only extracted,
and the last of them is the one in commit 7cd6c75. Raising q_inv's threshold (PMOS 3 um, NMOS 0.3 um) saved
10 ps but lost the 30 % TMR read of core_decide at ss on the extracted
core, since q_inv then rises while the high side is still slow and N6
pulls its S node down.

Three causes add up. The DICE and the stacked guard gate make the latch
75 to 95 ps slower than the present set and reset latch on the
schematic. Drawn, each DICE node carries 5 to 8 fF of wire, against about
3 fF on each of the two nodes of the present latch, and all four switch in
a read that changes the data. The wire to the latch stacks puts about
7 fF on q_inv and qb_inv, against 3.7 fF today, which slows the S stage:
in attempt 2's second layout q_inv reached mid-supply 180 ps later than
on the schematic. And the core already loses 163 ps and 46 fJ to its own
wiring, with 10 to 12 fF on each of q, qb, s0 and s1. Adding today's
163 ps to attempt 3's schematic read gives about 1.54 ns at ss, so even
latch wiring no larger than today's would not meet the read time. The read time and read energy
rows were met before, so the latch stays out of the column until the
core's own wiring is cut, which is the redraw's work.

## 26 One struck node opened an idle row in a write

The write path had one decode: a row's WWL rose when its write gate, a
NAND of the WE-strobed group line and the column select, went low. In a
write of row 0, a 150 fC strike on row 1's column select, its write gate,
the gate's stack node or its WWL opened row 1's write select while the
H-bridge drove the strips, and row 1's strip carried 281 to 397 uA, 40 to
472 fC above the 100 uA threshold (a copy of the write-path strike bench
with those four nodes, `signoff sim --schematic` at tt on the design of
commit 7997e8d). The junction keeps that charge, so a second strike later
would complete the flip. Every node of the predecoder, the group lines and
the row gates is a single point of this kind.

The fix took three recorded attempts, each run with copies of
benches/write_strike.sp through `signoff sim --schematic`:

1. A second write decode. Each address bit gives a zero and a one line
   that are high only in a write, from WEN, an inverter of the WE pin apart
   from the one that feeds the group strobes, and each row has a NAND of
   its four lines. The WWL pull-up needs both decodes (two PMOS in series)
   and either pull-down holds it. At tt every decode node then left the
   idle strips at 44 uA or less. The H-bridge did not hold: a strike on a
   D buffer reversed the bridge for about 0.2 ns (447 uA against the data
   in the written row), and a strike on the gate of an SL driver turned it
   off at once, so the write current slewed SL and every idle strip
   carried its W node's C dV/dt (110 uA, 0.2 fC above threshold). The
   second decode was also late at ss: WWL rose 1.4 ns after WE, and the
   column_rw bench found the selected strips still at 1 uA 1 ns into the
   pulse. Wider literal pull-ups, a 1 um NAND stack and a 2/1 um WEN driver
   brought WWL within 0.1 ns of the first decode.
2. Two D buffers, one for the bridge's pull-up gates and one for its
   pull-down gates, and 4/2 um of PMOS gate on SL. A flip of the pull-down
   copy still turned the opposite pull-down on fast while the starved
   pull-up was slow, and reversed the strips by up to 214 uA at tt; the
   SL gate strikes came to 86 to 98 uA at ff.
3. Each bridge device turns on only when WE and both copies of D agree
   (NAND3 and NOR3 gates), so a flipped copy can only turn devices off; the
   SL capacitance doubled (8/2 um); and the WWL driver became a C-element
   of the two decodes with a keeper, so a glitch on one decode neither
   opens an idle row nor cuts the written row's pulse. With the three
   in-write strikes in one pulse, the written row's column select, which
   takes 1.7 ns to recover at ss, was struck again before it recovered and
   the write never started (ratio 0). The bench now gives each case two
   writes, the start and end strikes in the first and the middle strike in
   the second, and every row is met at every corner.

The fresh-clone CI run of that design (commit 0759207) then missed the
standby leakage: 436 nA against 400 nA at ff. A copy of the leakage bench
with one supply per block put 255 nA in the decoder. The C-element's
series pull-downs, 8 um each and on in every idle row, leak through their
gates (about 3 nA per um2 at ff, 1.32 V and 85 C); at 3 um each the
decoder draws 195 nA and the column 364 nA, and write_hold still gives at
most 28 uA. The 8/2 um PMOS gate on SL became a MIM capacitor of about
the same value, which saved 7 nA.

The sweep over every written row (make write_sweep at ss, commit 7ffbcc4)
found one more weak node. In a write of a row with A0 = 1, a strike on
the zero line of bit 0, held low only by the pin's 0.15 um NMOS, lifted it
for about 2 ns, and since the one line is a NOR of the zero line and WEN,
the written row's own literal fell with it. At the start of the pulse the
C-element then waited for it, and rows 1 and 3 delivered 1.97 times the
flip charge (limit 2). That NMOS is now 0.6 um (commit a38a3d5).

The final figures are in datasheet section 6.1. The bench is the cost: the
slice holds about 210 devices and 82 struck nodes, so one corner takes
about 12.7 CPU-minutes against the plan's 5, even with KLU and reltol 1e-3
(which moved the figures of 26 cases at ss by at most 2 uA and 0.02 of the
write ratio and saved 40 % of the time). That miss stands in
signoff/pending. The second decode costs 8 fJ of read energy (the literal
gates on the address pins).

## 27 Critical charge and recovery model repaired

The critical-charge fit of note 18 took T_F from SEN to the S split and
fitted Q_R at tt alone. T_F is now the S pair's flip time: from the struck
node's fall through VDD/2 to its partner's rise through VDD/2, under a
strike a quarter above the critical charge. The snode bench bisects that
charge itself, to 8 fC on DOUT, and Q_R is the least-squares constant over
all five corners. With P5 and P6 at 6 um the high S node flips at 219 to
375 fC, T_F is 31 to 63 ps and I_D T_F about 50 fC, so Q_R is a positive
179 fC, and the model lies within -25 to +18 % of the bisection (`signoff
sim` of snode at every corner on the extracted core, working tree of
commit 0759207).

The recovery model applied its drive-limited estimate to every strike.
At 75 fC the strike's peak (0.29 mA) stays below the restore current of a
high Q (0.84 mA at tt), Q never reaches the far rail, and that estimate
gave 0.22 ns against 0.18 ns from the transistors (24 %). At ff the
transistors kept Q inside the band altogether and the bench stopped with
an error. The model now uses the tail-limited estimate alone when the
strike's peak is below I_D, and a recovery of zero is a figure when the
strike moved Q but kept it in the band. At 150 fC the same rule takes the
high node's figure from 14 % to 1 % at tt.

## 28 The self-test's flow was timed at a clock the column never runs

The flow was constrained at 10 ns with no output delay, while the column
runs a 6 ns cycle and needs the address 0.7 ns before SEN. The engine's
outputs settle 0.83 ns after the clock at the slow Liberty corner, so
with SEN at 1.0 ns after the edge the address came late. The flow is now
constrained at 6 ns with the outputs required 1.0 ns after the edge, and
the column's strobes moved to WE at 1.5 ns and SEN and LE at 1.7 ns, which
keeps t_as, the WE lead of 0.5 ns, t_pre and t_wr. The routed engine meets
it with 0.17 ns of setup slack, and the d_cosim delay of make selftest is
0.85 ns, the bound of the project row on the flow's reported output
arrival (`signoff sim` of the flow bench, working tree of commit 0759207).

## 29 Core redraw against the read time and energy of the column

Four redraws of the core as a literal layout table were built, and none
is in the column. Each is the script layout/pcsa_core.py of one commit,
taken out again by the commit after it. Wiring is the extracted
capacitance on a net (`signoff extract` of pcsa_core), read time and
energy are `signoff sim` of the read bench at ss_1p08V_m40C and of the
energy bench at tt_1p20V_25C with the attempt's GDS. Today's drawn core
has Q 10.81 and QB 10.18 fF, S0 10.88 and S1 11.82 fF, sen_buf 5.64 fF
and the S tails 1.78 fF, reads in 1.44 ns and costs 482 fJ (limits 1.5 ns
and 500 fJ).

1. Commit 3c0497f: N2 and N3, P2 and P3, P1 and P4 as cross-quads in two
   n rows and two p rows, the S stage spread over all four, the SEN and
   LE buffers and the latch below. DRC and LVS pass, 532 um2. Q 14.22
   and QB 13.48 fF, S0 16.79 and S1 15.80 fF, sen_buf 12.1 fF, tails
   5.7 fF; 1.574 ns and 517.1 fJ.
2. N2 and N3 as four 0.95 um fingers each in one n row (a b b a | b a a b:
   a common centroid, and the mirror image of each island is an island of
   the other device), P2 and P3 interdigitated (b a | a b) with P4 and P1
   outside them and end dummies, in one p row facing it across one gate
   channel, the S stage in a row pair above, tracks at the 0.42 um pitch:
   Q 18.11 and QB 19.40 fF, with a sen_buf track running 17.8 um between
   their tracks (not simulated).
3. Commit bbe4a6d: the second with tracks 0.6 to 0.84 um apart and the S0
   precharge next to the quad. DRC, LVS and the pcsa_core configuration
   pass (574 um2). Q 14.06 and QB 16.03 fF, S0 12.88 and S1 11.18 fF,
   sen_buf 9.57 fF; 1.529 ns and 516.9 fJ.
4. Commit a9a15c1: the third with every half the mirror image of the
   other. Q, QB, BL, BLB, S0 and S1 each keep a piece on each side of the
   axis in every channel, on tracks shared with the mirror pair (Q's left
   piece and QB's right piece on one track), and change sides once, on
   short crossing tracks near the axis; P5 and N4 at the axis. DRC, LVS
   and the pcsa_core configuration pass (623 um2, S0 to QB 2.85 um, S0 to
   Q 2.84 um). Q 14.43 and QB 14.35 fF (0.084 fF apart), S0 10.28 and S1
   10.15 fF (0.130 fF apart), sen_buf 7.44 fF, sen_b 11.51 fF, tails
   5.08 fF; 1.538 ns and 501.4 fJ.

Causes. In the first three attempts each pair crossed the axis on two
whole tracks at different heights, so Q's and QB's neighbours differed
(1.97 fF in the third); the fourth ends that, and meets both wiring
limits of the plan. What none of them meets is the read time. The read
of 0 sets it, and it follows Q's capacitance by about 27 ps per fF (the
third and the fourth attempt and today's core lie on that line). The
fourth attempt carries 3.6 fF more on Q than today's core: 3.3 fF to QB
(today 0.9), where the tracks and stubs of the two meet at the crossings
and in the P row, 3.0 fF to VDD (today 1.5) from the single-finger P2
and P1 islands, whose drain stripes sit beside VDD stripes and whose
stubs run beside VDD stubs, and two risers of 12 um for each of Q and QB.

Fix not landed. The common centroid of N2 and N3 and the interdigitated
P2 and P3 cost more wiring and diffusion on Q than the 60 ps and 18 fJ
that today's column has left to its read-time and energy limits, so the
redraw needs room in the read path first: a read of 0 that is as fast as
a read of 1 (today's core reads a 1 in 1.337 ns and a 0 in 1.442 ns at
ss in the fresh-clone CI run at commit 67b9d87, because the latch's
keeper completes a reset while the set stack pulls hold down directly;
the read of 1 follows QB by about 29 ps per fF), or a
faster SEN-to-RWL path (241 ps at ss), or the write literals' 18 fJ of
every read (datasheet section 5).

Two ways of finding that room in the latch were run, on the fourth
attempt's layout and on the schematic core (`signoff sim` of read at ss
and energy at tt, working trees not committed). The read of 0 waits for
the reset stack to pull hold_b down against the keeper PMOS of hold_b,
and then for the keeper PMOS of hold to pull hold up; the read of 1 needs
only the set stack's fight. On the fourth attempt, a keeper PMOS of
hold_b at 0.6 um read in 1.503 ns (0) and 1.463 ns (1) for 504.8 fJ, at
0.45 um in 1.493 and 1.468 ns for 508.0 fJ (with P2, P3, P1 and P4 drawn
with their drains away from the other side's, which moved Q by 0.06 fF);
a DOUT PMOS of 0.8 um read in 1.528 and 1.518 ns for 500.0 fJ. On the
schematic core (1.279 and 1.194 ns, 440.3 fJ today), a keeper PMOS in
series with a PMOS gated by the stack's own input (q_inv for hold_b,
qb_inv for hold), so that a keeper never fights its stack, saved 12 fJ
at 1 um but made the read of 0 110 ps slower; with the hold pair at 2.5
um and the hold_b pair at 1 um it read in 1.254 and 1.204 ns for 437.9
fJ, and at 3.5 and 0.8 um in 1.224 and 1.229 ns for 444.0 fJ. The read
group gates and wordline drivers of the decoder at one and a half times
their width took 35 ps off both reads on the schematic core, for 21 fJ
more. None of these gives the 40 ps and 2 fJ that the fourth attempt
needs with a margin, so the latch that issue 12 draws, and the read path
ahead of it, have to make the room together.

## 30 The S precharge after a read of the other value

A read leaves one S node low, and the S precharge devices (0.25/0.18 um)
must bring it back before the next SEN rise. Their pull-down through P7,
N6 and N4 stays on until Q is back up, which takes about 1.2 ns at ss
because P1 charges BL through N2 as well, so the small devices had only the
last part of the precharge. After a read of the other value the S node
stood at 0.74 of VDD at the struck read's SEN rise at ss_1p08V_m40C and at
0.53 at ss, 1.08 V, 85 C with a 1.8 ns precharge. The S stage then started
unbalanced and regenerated late or stalled with Q, S0 and S1 in the middle
of the rails, and a strike 1.7 ns after SEN rise met a core that was not
yet hardened. The strike benches had started from the DC operating point,
with both S nodes fully precharged, so they never showed it.

The strike benches now read the other value first, on the decoder's own
read path (commit 04f1c72). A first version whose slice raised row 0's RWL
from a bench buffer together with SEN still showed no error at
ss_1p08V_m40C, because in the column RWL follows the core's sen_buf
through the decoder and the first stage starts later, so the slice now
drives rows 0 and 1 through the decoder's own gates. On the core of commit bb4e685 they gave 1 wrong
bit and no recovery at ss_1p08V_m40C, 6 wrong bits with a 1.8 ns precharge,
2 at ss and 85 C, and 2 in the double strike with a 1.8 ns precharge.

Attempts, each `signoff sim` of the strike bench at ss with a 1.8 ns
precharge and 85 C, of the read bench at ss_1p08V_m40C and of the energy
bench at tt, on uncommitted working trees:

1. One 0.5/0.13 um device per S node (schematic): the S node was back up,
   but the fight with the pull-down then cost 18 fJ a read (458.7 against
   440.3 fJ), which the extracted core's 18 fJ of room would not hold.
2. A stack of a SEN device and a device gated by q_inv (qb_inv for S1), so
   the precharge starts only once the pull-down is off: at 0.6 and 0.4 um
   the extracted S node reached only 0.53 of VDD and the pair stalled,
   because the extracted S nodes carry about 11 fF of wiring that the
   schematic lacks and q_inv falls only when Q is nearly at VDD.
3. The stack at 1.2 and 0.8 um: 0.898 of VDD, no error, read time 1.472 ns.
4. The stack at 1.0 um (SEN) and 1.6 um (q_inv): 0.959 of VDD, read time
   1.477 ns, 481.3 fJ. With the SEN device at the S node instead the read
   took 1.482 ns, so the q_inv device sits there. The two abutted devices
   of unequal width failed DRC where they share a stripe (the wider one's
   contact bar against the other's contacts).
5. Both at 1.3 um: 0.970 of VDD, read time 1.477 ns, 481.3 fJ, and DRC and
   LVS pass.

The fifth is in the column. It reads about 35 ps slower at ss than the
core of commit bb4e685 (1.442 ns), mostly from the q_inv gate and its stub
across the gate channel (Q gained 0.27 fF where the stub crosses its
track).

On the schematic core at ss_1p08V_m40C (`signoff sim` of the read bench,
uncommitted working trees) the reads of 0 and 1 took 1.279 and 1.194 ns
with the old devices, 1.304 and 1.224 ns with the fifth stack, and 1.284
and 1.204 ns with the same stack but its q_inv and qb_inv devices gated by
VSS, so their gates on q_inv and qb_inv cost about 20 ps. At the junction
spread of range crossing 5 (TMR 10 % low, barrier 2 % thick) the extracted
column therefore reads in 1.522 ns against 1.5 ns, where it took 1.487 ns
before (doc/crossings.md, section 6). The sign-off corners hold, and the
crossing stands in signoff/pending. A buffer between q_inv and the stack's
gate, or a latch whose keepers do not fight its stacks (design note 29),
would win the time back; neither was drawn.


## 31 The first read after a long standby

While SEN is low, P1 and P4 hold Q and QB at VDD, so N2 and N3 are on and
charge BL and BLB towards VDD less a threshold, with every row's read
device off. After a read's 2 ns of precharge BL stood at 0.63 V at
ss_1p08V_m40C, but through a long standby it crept on below threshold, to
0.92 V at the DC operating point, and the next read had to drain that
charge through the cell before Q and QB could split. The read bench timed
only its second read, which follows a read, so it never showed it. Its
first read now starts from the DC operating point with each output latch
set against it (commit 3e4e323, project row read_time_first): on the core
of commit 097b54a it took 1.597 ns on the read of 0 at ss, extracted, and
the read after a read 1.477 ns.

Any device that pulls BL down in standby meets N2's full current, and a
leak small enough for the standby leakage at ff is far too small to hold
BL at -40 C, so the fix cuts the path instead. NMOS switches gated by
sen_buf (XNI0, XNI1) now sit between N2, N3 and the bit lines, and every
read starts with BL and BLB low. Alone they made the read slower, because
Q and QB then dumped their charge into BL when the switches closed and
fell to 0.74 V before RWL rose (`signoff sim` of the read bench at ss on
the schematic core: 1.359 ns from the DC point and 1.434 ns after a read,
against 1.419 and 1.304 ns before). So P1, P4 and the S precharge now let
go at sen_late, about when the selected RWL rises, and in the window
between sen_buf and sen_late Q and QB, still held up, charge BL and BLB
to about 0.4 V at ss and 0.5 V at tt.

Attempts, each `signoff sim` of the read bench at ss_1p08V_m40C (first
read, read after a read) and of the energy bench at tt on the extracted
core of an uncommitted working tree, the layout drawn again each time:

1. Four inverters from sen_buf for sen_late at the right end of the logic
   rows, the switches (2 um, two fingers) at the outer ends of the first
   NMOS row with a new sen_buf track across the gate channel: 1.487 and
   1.487 ns, but 520.3 fJ against 500 fJ. The long sen_buf and sen_late
   wires and the chain cost about 25 fJ.
2. One inverter from sen_b with a weak PMOS for sen_late (0.15 um wide,
   0.13 to 0.3 um long): 1.515 to 1.530 ns and 486 to 512 fJ. Its slow
   edge left P1 half on after RWL rose, so the selected cell drew current
   through P1, and with the 2 um q inverter pull-ups of before the read
   took 30 ps more (1.560 ns).
3. Two stages at the left end, the first with a starved pull-down: 1.511
   and 1.511 ns and 504.4 fJ, and with P1 and P4 at 1 um 1.506 ns and
   500.1 fJ. The switches at the row ends put 4.7 fF on bl_q, which ran
   beside Q for 3 um more than BL had, and the sen_buf track coupled
   0.8 fF onto S1.
4. The third with the switches (2 um, one finger) where the dummies of N2
   and N3 were, so bl_q and blb_q stay short and sen_buf takes the free
   middle of an existing track: 1.476 and 1.466 ns, 493.5 fJ.

The fourth went into the column (commit 5084649). The q inverters' 3 um
pull-ups (from 2 um) let q_inv rise earlier, which gained 15 ps on the
schematic and 30 ps on the extracted core. Its sign-off run then failed
the project rows s_precharge and s_precharge_ss_85c: after a read of the
other value and a 1.8 ns precharge the low S node stood at 0.754 of VDD at
ss_1p08V_m40C and 0.660 at ss and 85 C, against 0.9, though no strike
changed the captured bit. The S precharge waits for q_inv to fall, and Q
now rose later (sen_late fell about 115 ps after sen_buf through the
starved stage), more slowly (P1 at 1 um) and had further to go (the q
inverter's higher threshold).

Further attempts, each `signoff sim` of the strike bench at ss_1p08V_m40C
with a 1.8 ns precharge at -40 and 85 C (the low S node at the next SEN
rise), of the read bench at ss and of the energy bench at tt, on the
extracted core of an uncommitted working tree:

5. P1 at 1.5, 2 and 2.5 um alone: 0.882, 0.918 and 0.934 at -40 C but
   0.814, 0.865 and 0.888 at 85 C, and 501.4 and 504.3 fJ at 2 and 2.5 um.
6. The starved stage driven from the SEN pin, so that sen_late falls two
   stages after SEN: 0.988 at 85 C, but the heavier pin edge made the first
   read 1.50 to 1.54 ns.
7. sen_late from a NOR of sen_lb and sen_b: 0.937 at 85 C and 1.491 ns,
   but 509 to 512 fJ, because P1 then came on while the bit-line switches
   were still on and the selected cell conducted.
8. A fast pull-up (0.6/0.13 um) in the starved stage and a 1 um pull-down
   in the driver, so only the rise of sen_late is delayed, with P1 at 1 um:
   0.903 and 0.873; with P1 at 1.2 um and the q inverters' pull-downs at
   0.5 um (from 0.4 um): 0.953 and 0.933, 1.476 ns, 498.5 fJ.

The eighth is in the column (commit 4f15ce9). The drawn core grew from 840
to 1004 um2.
