* pcsa_core offset bench, trim search on the BLB junction of a 3.47 kOhm / 4.51 kOhm pair
*---------------------------------------------------------------------------
.param dtox_b=0

.include ../netlist/bitcell.sp
.include ../netlist/hbridge.sp
.include ../netlist/pcsa_core.sp

*--- supplies and stimulus ----------------------------------------------------
vdd     vdd      0  {vdd}
vbench  vbench   0  {vdd}
vsen    sen_in   0  pwl(0 0 0.95n 0 1.05n {vdd})
vle     le_in    0  pwl(0 0 0.95n 0 1.05n {vdd})
vrwl0   rwl0_in  0  pwl(0 0 0.95n 0 1.05n {vdd})
xsen    sen      sen_in   vbench  0  sg13g2_buf_1
xle     le       le_in    vbench  0  sg13g2_buf_1
xrwl0   rwl0     rwl0_in  vbench  0  sg13g2_buf_1

*--- core and column ----------------------------------------------------------
* Row 0 holds data 0: 3.47 kOhm on BL, and on BLB the antiparallel junction,
* whose barrier deviation dtox_b is searched.
xcore    sen le bl blb sl dout strobe vdd 0  pcsa_core
* The decoder's four read group gates and their wire
xcstrobe strobe 0  cparasitic  c=9f
xbridge  0 0 0 wbl sl vdd 0  hbridge
xrow0    bl blb wbl sl rwl0 0 0  bitcell  data=0 tmr=0.3 dtox1={dtox_b}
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

.control
save v(xcore.q) v(xcore.qb) v(xrow0.pillar0) v(sl)

*--- junction card --------------------------------------------------------------
* R of the BLB junction follows models/mtj_sot.va: rp (1 + tmr)(1 + d) exp(alpha tox d).
let r_p    = 3470
let r_ap   = r_p * 1.3
let alpha  = 2 * sqrt(2 * 9.1093837e-31 * 1.602176634e-19 * 0.4) * 2 * pi / 6.62607015e-34
let slope  = alpha * 0.85e-9

* Declared before the first run, so that they stay in the const plot that
* every later run sees.
let low    = -0.12
let high   = 0.06
let middle = 0
let step   = 0
let last   = 0
let i_bl   = 0
let low_decision  = 0
let high_decision = 0
let bracketed     = 0

*--- bracket --------------------------------------------------------------------
* Decision 1 (Q above QB, 1.45 ns after SEN) at the low end, 0 at the high end:
* about 2.05 and 6.65 kOhm on BLB against 3.47 kOhm on BL.
alterparam dtox_b = $&low
reset
tran 5p 2.5n 0 5p
let last   = length(time) - 1
let low_decision = v(xcore.q)[last] gt v(xcore.qb)[last]
alterparam dtox_b = $&high
reset
tran 5p 2.5n 0 5p
let last   = length(time) - 1
let high_decision = v(xcore.q)[last] gt v(xcore.qb)[last]
let bracketed = low_decision * (1 - high_decision)

*--- bisection, 12 steps ----------------------------------------------------------
while step lt 12
  let middle = (low + high) / 2
  alterparam dtox_b = $&middle
  reset
  tran 5p 2.5n 0 5p
  let last = length(time) - 1
  let near  = (time ge 1.2n) and (time le 1.3n)
  let i_bl  = mean((v(xrow0.pillar0) - v(sl)) * near) / mean(near) / r_p
  if v(xcore.q)[last] gt v(xcore.qb)[last]
    let low = middle
  else
    let high = middle
  end
  let step = step + 1
end

*--- figures -------------------------------------------------------------------
* Signed: positive when the core needs the BLB load above the BL load by that
* much to balance, so it leans to data 1. As a current, the read current
* change that this load step makes, I dR / R, with I the BL side's read
* current 0.15 to 0.25 ns after SEN.
let r_flip     = r_ap * (1 + middle) * exp(slope * middle)
let offset_ohm = r_flip - r_p
let read_ua    = 1e6 * i_bl
let offset_ua  = read_ua * offset_ohm / r_flip
let offset_abs_ohm = abs(offset_ohm)
print bracketed
print offset_ohm offset_abs_ohm offset_ua read_ua
.endc

.end
