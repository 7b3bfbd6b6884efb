* CRESA strike bench slice: pcsa_core on its 16-row column, row 0 read
*---------------------------------------------------------------------------
* Shared by the strike benches. The decoder is left out: row 0's RWL comes
* from a kit buffer on the bench supply, the other rows are held deselected,
* and every cell stores the same data value.

.include ../netlist/bitcell.sp
.include ../netlist/hbridge.sp
.include ../netlist/pcsa_core.sp

.subckt column_slice sen_in le_in rwl_in DOUT VDD VBENCH data=0 dtmr=0 dtox=0
xsen     sen   sen_in  VBENCH  0  sg13g2_buf_1
xle      le    le_in   VBENCH  0  sg13g2_buf_1
xrwl     rwl   rwl_in  VBENCH  0  sg13g2_buf_1
xcore    sen le bl blb sl DOUT strobe VDD 0  pcsa_core
* The decoder's four read group gates and their wire
xcstrobe strobe 0  cparasitic  c=9f
xbridge  0 0 0 wbl sl VDD 0  hbridge
xrow0    bl blb wbl sl rwl 0 0  bitcell  data={data} tmr=1.5 dtmr0={dtmr} dtmr1={dtmr} dtox0={dtox} dtox1={dtox}
xrow1    bl blb wbl sl 0   0 0  bitcell  data={data} tmr=1.5 dtmr0={dtmr} dtmr1={dtmr} dtox0={dtox} dtox1={dtox}
xrow2    bl blb wbl sl 0   0 0  bitcell  data={data} tmr=1.5 dtmr0={dtmr} dtmr1={dtmr} dtox0={dtox} dtox1={dtox}
xrow3    bl blb wbl sl 0   0 0  bitcell  data={data} tmr=1.5 dtmr0={dtmr} dtmr1={dtmr} dtox0={dtox} dtox1={dtox}
xrow4    bl blb wbl sl 0   0 0  bitcell  data={data} tmr=1.5 dtmr0={dtmr} dtmr1={dtmr} dtox0={dtox} dtox1={dtox}
xrow5    bl blb wbl sl 0   0 0  bitcell  data={data} tmr=1.5 dtmr0={dtmr} dtmr1={dtmr} dtox0={dtox} dtox1={dtox}
xrow6    bl blb wbl sl 0   0 0  bitcell  data={data} tmr=1.5 dtmr0={dtmr} dtmr1={dtmr} dtox0={dtox} dtox1={dtox}
xrow7    bl blb wbl sl 0   0 0  bitcell  data={data} tmr=1.5 dtmr0={dtmr} dtmr1={dtmr} dtox0={dtox} dtox1={dtox}
xrow8    bl blb wbl sl 0   0 0  bitcell  data={data} tmr=1.5 dtmr0={dtmr} dtmr1={dtmr} dtox0={dtox} dtox1={dtox}
xrow9    bl blb wbl sl 0   0 0  bitcell  data={data} tmr=1.5 dtmr0={dtmr} dtmr1={dtmr} dtox0={dtox} dtox1={dtox}
xrow10   bl blb wbl sl 0   0 0  bitcell  data={data} tmr=1.5 dtmr0={dtmr} dtmr1={dtmr} dtox0={dtox} dtox1={dtox}
xrow11   bl blb wbl sl 0   0 0  bitcell  data={data} tmr=1.5 dtmr0={dtmr} dtmr1={dtmr} dtox0={dtox} dtox1={dtox}
xrow12   bl blb wbl sl 0   0 0  bitcell  data={data} tmr=1.5 dtmr0={dtmr} dtmr1={dtmr} dtox0={dtox} dtox1={dtox}
xrow13   bl blb wbl sl 0   0 0  bitcell  data={data} tmr=1.5 dtmr0={dtmr} dtmr1={dtmr} dtox0={dtox} dtox1={dtox}
xrow14   bl blb wbl sl 0   0 0  bitcell  data={data} tmr=1.5 dtmr0={dtmr} dtmr1={dtmr} dtox0={dtox} dtox1={dtox}
xrow15   bl blb wbl sl 0   0 0  bitcell  data={data} tmr=1.5 dtmr0={dtmr} dtmr1={dtmr} dtox0={dtox} dtox1={dtox}
xcbl     bl    0  cparasitic  c=10f
xcblb    blb   0  cparasitic  c=10f
xcsl     sl    0  cparasitic  c=12f
xcwbl    wbl   0  cparasitic  c=12f
xload    load  DOUT  VDD  0  sg13g2_inv_1
xcout    DOUT  0  cparasitic  c=5f
.ends column_slice
