# CRESA design notes

Each note records a design failure met while building the first cut, with
its cause and its fix. Figures are from hand runs of the schematic with
design/spice.py unless a note says otherwise.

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
with its RWL from a kit buffer.

## 5 Low-Q strike recovery at ss

Once Q carried its full load, a strike on a low Q recovered in 0.74 ns at
ss with 1 um restore devices. The stacks are now 2 um a device, which
gives 0.57 ns.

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
(tests/cases/decoder_leakage.sp at ff_1p32V_85C, worst of the 16 held
addresses, hand run at commit a16607a: 125.7 nA).

## 11 Address glitch on a deselected wordline

With 0.25 um-long predecoder pull-ups a 4-bit address step took 0.88 ns
to select the new row at ss, and at sf the deselected row's WWL bumped by
31 to 57 mV when WE arrived 0.5 ns after the address. The predecoder and
row-select pull-ups are now 0.18 um long, which deselects in 0.21 ns with
no bump above 1 % of VDD at any corner (tests/cases/decoder_walk.sp,
hand runs at all five corners at commit a16607a: deselected wordlines
at most 0.08 % of VDD; the 0.21 ns is from the hand run that set the
lengths).
