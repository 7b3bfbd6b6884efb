* pcsa_core first-stage noise bench, Q and QB held at the start of evaluation
*---------------------------------------------------------------------------
.param hold=0.8

.include ../netlist/bitcell.sp
.include ../netlist/hbridge.sp
.include ../netlist/pcsa_core.sp

*--- supplies, SEN, LE and RWL high ---------------------------------------------
vdd     vdd      0  {vdd}
vbench  vbench   0  {vdd}
vsen    sen_in   0  {vdd}
vle     le_in    0  {vdd}
vrwl0   rwl0_in  0  {vdd}
xsen    sen      sen_in   vbench  0  sg13g2_buf_1
xle     le       le_in    vbench  0  sg13g2_buf_1
xrwl0   rwl0     rwl0_in  vbench  0  sg13g2_buf_1

*--- core and column ----------------------------------------------------------
* Row 0 is balanced, 3.47 kOhm on both sides, where noise decides the read.
xcore    sen le bl blb sl dout strobe vdd 0  pcsa_core
* The decoder's four read group gates and their wire
xcstrobe strobe 0  cparasitic  c=9f
xbridge  0 0 0 wbl sl vdd 0  hbridge
xrow0    bl blb wbl sl rwl0 0 0  bitcell  data=0 tmr=0
xrow1    bl blb wbl sl 0    0 0  bitcell  data=1 tmr=0.3
xrow2    bl blb wbl sl 0    0 0  bitcell  data=0 tmr=0.3
xrow3    bl blb wbl sl 0    0 0  bitcell  data=1 tmr=0.3
xrow4    bl blb wbl sl 0    0 0  bitcell  data=0 tmr=0.3
xrow5    bl blb wbl sl 0    0 0  bitcell  data=1 tmr=0.3
xrow6    bl blb wbl sl 0    0 0  bitcell  data=0 tmr=0.3
xrow7    bl blb wbl sl 0    0 0  bitcell  data=1 tmr=0.3
xrow8    bl blb wbl sl 0    0 0  bitcell  data=0 tmr=0.3
xrow9    bl blb wbl sl 0    0 0  bitcell  data=1 tmr=0.3
xrow10   bl blb wbl sl 0    0 0  bitcell  data=0 tmr=0.3
xrow11   bl blb wbl sl 0    0 0  bitcell  data=1 tmr=0.3
xrow12   bl blb wbl sl 0    0 0  bitcell  data=0 tmr=0.3
xrow13   bl blb wbl sl 0    0 0  bitcell  data=1 tmr=0.3
xrow14   bl blb wbl sl 0    0 0  bitcell  data=0 tmr=0.3
xrow15   bl blb wbl sl 0    0 0  bitcell  data=1 tmr=0.3
xcbl     bl    0  cparasitic  c=10f
xcblb    blb   0  cparasitic  c=10f
xcsl     sl    0  cparasitic  c=12f
xcwbl    wbl   0  cparasitic  c=12f
xload    load  dout  vdd  0  sg13g2_inv_1
xcout    dout  0  cparasitic  c=5f

*--- Q and QB held, their current difference as the output -----------------------
* The first stage integrates the current difference on Q and QB, so that
* difference (1 V per A) is the output, and a current beside the BLB
* junction is the input.
vhold_q   xcore.q   0  {hold*vdd}
vhold_qb  xcore.qb  0  {hold*vdd}
hsense_q  half  0     vhold_q   1
hsense_qb diff  half  vhold_qb  -1
iinput    xrow0.pillar1  sl  dc 0 ac 1

.control
op
let v_junction = v(xrow0.pillar1) - v(sl)
let read_ua    = 1e6 * v_junction / 3470

* Brick-wall band: 1 / (2 x 0.3 ns) above, 100 us of drift below.
noise v(diff) iinput dec 20 10k 1.67g
setplot noise2

*--- figures -------------------------------------------------------------------
let noise_ua  = 1e6 * inoise_total
let noise_ohm = inoise_total * 3470 * 3470 / op1.v_junction
let read_ua   = op1.read_ua
print noise_ua noise_ohm read_ua
.endc

.end
