* CRESA strike bench slice: pcsa_core on its 16-row column, rows 1 and 0 read
*---------------------------------------------------------------------------
* Shared by the strike benches. Rows 0 and 1 get the decoder's own read
* path (the A0 pin gate and predecode, the strobed read group line of
* group 0 and both row drivers), so RWL follows the core's sen_buf as in
* the column; the other fourteen rows are held deselected and the write
* path is idle. Row 1 holds the inverse of every other row, so a read of
* row 1 leaves the core in the other state before a read of row 0.

.include ../netlist/bitcell.sp
.include ../netlist/hbridge.sp
.include ../netlist/decoder.sp
.include ../netlist/pcsa_core.sp

.subckt column_slice a0_in sen_in le_in DOUT VDD VBENCH data=0 dtmr=0 dtox=0
xsen     sen   sen_in  VBENCH  0  sg13g2_buf_1
xle      le    le_in   VBENCH  0  sg13g2_buf_1
xa0      a0    a0_in   VBENCH  0  sg13g2_buf_1
xcore    sen le bl blb sl DOUT strobe VDD 0  pcsa_core

*--- read path of rows 0 and 1 ---------------------------------------------------
* A1 low, group 0 selected; WE and the write literals low.
xpre     0 a0 c0 c1 c2 c3  VDD 0  decoder_predecode
xgroup   VDD strobe rg0 rgb0  VDD 0  decoder_read_group
xdrv0    c0 VDD rg0 rgb0 0 0 0 0 0 rwl0 wwl0  VDD 0  decoder_row
xdrv1    c1 VDD rg0 rgb0 0 0 0 0 0 rwl1 wwl1  VDD 0  decoder_row
* The other three read group gates and the strobe wire
xcstrobe strobe 0  cparasitic  c=7f
* Rows 2 and 3 on the group line, and its wire
xcrg0    rg0   0  cparasitic  c=6f
xcc0     c0    0  cparasitic  c=8f
xcc1     c1    0  cparasitic  c=8f
xcrwl0   rwl0  0  cparasitic  c=5f
xcrwl1   rwl1  0  cparasitic  c=5f

*--- column ------------------------------------------------------------------------
xbridge  0 0 0 wbl sl VDD 0  hbridge
xrow0    bl blb wbl sl rwl0 wwl0 0  bitcell  data={data} tmr=1.5 dtmr0={dtmr} dtmr1={dtmr} dtox0={dtox} dtox1={dtox}
xrow1    bl blb wbl sl rwl1 wwl1 0  bitcell  data={1-data} tmr=1.5 dtmr0={dtmr} dtmr1={dtmr} dtox0={dtox} dtox1={dtox}
xrow2     bl blb wbl sl 0    0    0  bitcell  data={data} tmr=1.5 dtmr0={dtmr} dtmr1={dtmr} dtox0={dtox} dtox1={dtox}
xrow3     bl blb wbl sl 0    0    0  bitcell  data={data} tmr=1.5 dtmr0={dtmr} dtmr1={dtmr} dtox0={dtox} dtox1={dtox}
xrow4     bl blb wbl sl 0    0    0  bitcell  data={data} tmr=1.5 dtmr0={dtmr} dtmr1={dtmr} dtox0={dtox} dtox1={dtox}
xrow5     bl blb wbl sl 0    0    0  bitcell  data={data} tmr=1.5 dtmr0={dtmr} dtmr1={dtmr} dtox0={dtox} dtox1={dtox}
xrow6     bl blb wbl sl 0    0    0  bitcell  data={data} tmr=1.5 dtmr0={dtmr} dtmr1={dtmr} dtox0={dtox} dtox1={dtox}
xrow7     bl blb wbl sl 0    0    0  bitcell  data={data} tmr=1.5 dtmr0={dtmr} dtmr1={dtmr} dtox0={dtox} dtox1={dtox}
xrow8     bl blb wbl sl 0    0    0  bitcell  data={data} tmr=1.5 dtmr0={dtmr} dtmr1={dtmr} dtox0={dtox} dtox1={dtox}
xrow9     bl blb wbl sl 0    0    0  bitcell  data={data} tmr=1.5 dtmr0={dtmr} dtmr1={dtmr} dtox0={dtox} dtox1={dtox}
xrow10    bl blb wbl sl 0    0    0  bitcell  data={data} tmr=1.5 dtmr0={dtmr} dtmr1={dtmr} dtox0={dtox} dtox1={dtox}
xrow11    bl blb wbl sl 0    0    0  bitcell  data={data} tmr=1.5 dtmr0={dtmr} dtmr1={dtmr} dtox0={dtox} dtox1={dtox}
xrow12    bl blb wbl sl 0    0    0  bitcell  data={data} tmr=1.5 dtmr0={dtmr} dtmr1={dtmr} dtox0={dtox} dtox1={dtox}
xrow13    bl blb wbl sl 0    0    0  bitcell  data={data} tmr=1.5 dtmr0={dtmr} dtmr1={dtmr} dtox0={dtox} dtox1={dtox}
xrow14    bl blb wbl sl 0    0    0  bitcell  data={data} tmr=1.5 dtmr0={dtmr} dtmr1={dtmr} dtox0={dtox} dtox1={dtox}
xrow15    bl blb wbl sl 0    0    0  bitcell  data={data} tmr=1.5 dtmr0={dtmr} dtmr1={dtmr} dtox0={dtox} dtox1={dtox}
xcbl     bl    0  cparasitic  c=10f
xcblb    blb   0  cparasitic  c=10f
xcsl     sl    0  cparasitic  c=12f
xcwbl    wbl   0  cparasitic  c=12f
xload    load  DOUT  VDD  0  sg13g2_inv_1
xcout    DOUT  0  cparasitic  c=5f
.ends column_slice
