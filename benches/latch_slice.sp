* CRESA latch bench slice: pcsa_core with its selected and one idle cell
*---------------------------------------------------------------------------
* Shared by latch_strike and latch_window. Row 0's cell is read, row 1's
* stands beside it idle, and the read devices of the other fourteen rows
* are one device on each bitline with its gate at VSS. SEN, LE and RWL come
* straight from the bench's sources, and the loads on SEN_BUF, SL and DOUT
* are the column's.

.include ../netlist/bitcell.sp
.include ../netlist/pcsa_core.sp

.subckt latch_slice sen_in le_in rwl_in DOUT VDD data=0
xcore    sen_in le_in bl blb sl DOUT strobe VDD 0  pcsa_core
* The decoder's four read group gates and their wire
xcstrobe strobe 0  cparasitic  c=9f

*--- idle write driver ------------------------------------------------------------
* The H-bridge's output stage and standby hold, at their gate levels with WE
* low, as hbridge.sp sizes them
xbpw     wbl  VDD  VDD  VDD  sg13_lv_pmos  w=10u  l=0.18u  ng=4
xbnw     wbl  0    0    0    sg13_lv_nmos  w=8u   l=0.13u  ng=4
xbps     sl   VDD  VDD  VDD  sg13_lv_pmos  w=10u  l=0.18u  ng=4
xbns     sl   0    0    0    sg13_lv_nmos  w=12u  l=0.13u  ng=4
xbhw     wbl  VDD  0    0    sg13_lv_nmos  w=1u   l=0.13u  ng=1
xbhs     sl   VDD  0    0    sg13_lv_nmos  w=1u   l=0.13u  ng=1
xrow0    bl blb wbl sl rwl_in 0 0  bitcell  data={data} tmr=1.5
xrow1    bl blb wbl sl 0   0 0  bitcell  data={data} tmr=1.5

*--- rows 2 to 15 --------------------------------------------------------------
xidle0   bl   0  idle0   0  sg13_lv_nmos  w=14u  l=0.13u  ng=14
xidle1   blb  0  idle1   0  sg13_lv_nmos  w=14u  l=0.13u  ng=14
* Each idle read device's source sits on its junction, about 4 kOhm from SL.
ridle0   idle0  sl  290
ridle1   idle1  sl  290

*--- column wire and the DOUT load -----------------------------------------------
xcbl     bl    0  cparasitic  c=10f
xcblb    blb   0  cparasitic  c=10f
xcsl     sl    0  cparasitic  c=12f
xcwbl    wbl   0  cparasitic  c=12f
xload    load  DOUT  VDD  0  sg13g2_inv_1
xcout    DOUT  0  cparasitic  c=5f
.ends latch_slice
