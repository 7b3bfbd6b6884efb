* pcsa_core mismatch bench, 3.47 kOhm against 4.51 kOhm in both orders
*---------------------------------------------------------------------------
.param dtox_b=0

.include ../netlist/bitcell.sp
.include ../netlist/hbridge.sp
.include ../netlist/pcsa_core.sp

*--- supplies and stimulus ----------------------------------------------------
* Row 0 holds data 0 and is read first, row 1 holds data 1 and is read second.
vdd     vdd      0  {vdd}
vbench  vbench   0  {vdd}
vsen    sen_in   0  pwl(0 0 0.95n 0 1.05n {vdd} 4.95n {vdd} 5.05n 0
+                       6.95n 0 7.05n {vdd} 10.95n {vdd} 11.05n 0)
vle     le_in    0  pwl(0 0 0.95n 0 1.05n {vdd} 4.65n {vdd} 4.75n 0
+                       6.95n 0 7.05n {vdd} 10.65n {vdd} 10.75n 0)
vrwl0   rwl0_in  0  pwl(0 0 0.95n 0 1.05n {vdd} 4.95n {vdd} 5.05n 0)
vrwl1   rwl1_in  0  pwl(0 0 6.95n 0 7.05n {vdd} 10.95n {vdd} 11.05n 0)
xsen    sen      sen_in   vbench  0  sg13g2_buf_1
xle     le       le_in    vbench  0  sg13g2_buf_1
xrwl0   rwl0     rwl0_in  vbench  0  sg13g2_buf_1
xrwl1   rwl1     rwl1_in  vbench  0  sg13g2_buf_1

*--- core and column ----------------------------------------------------------
xcore    sen le bl blb sl dout strobe vdd 0  pcsa_core
* The decoder's four read group gates and their wire
xcstrobe strobe 0  cparasitic  c=9f
xbridge  0 0 0 wbl sl vdd 0  hbridge
xrow0    bl blb wbl sl rwl0 0 0  bitcell  data=0 tmr=0.3 dtox1={dtox_b}
xrow1    bl blb wbl sl rwl1 0 0  bitcell  data=1 tmr=0.3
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
save v(vdd) v(dout) v(xcore.q) v(xcore.qb)

* Declared before the first run, so that they stay in the const plot that
* every later run sees.
let errors   = 0
let split_mv = 0
let low      = -0.1
let high     = 0
let middle   = 0
let step     = 0
let last     = 0

*--- both orders -----------------------------------------------------------------
tran 5p 11.5n 0 10p
linearize v(vdd) v(dout) v(xcore.q) v(xcore.qb)

* Samples on the 5 ps grid: split 0.5 ns after each SEN rise, DOUT 0.5 ns
* and 0.4 ns after each SEN fall.
let supply   = vecmax(v(vdd))
let split0   = v(xcore.qb)[300] - v(xcore.q)[300]
let split1   = v(xcore.q)[1500] - v(xcore.qb)[1500]
let dout0    = v(dout)[1100]
let dout1    = v(dout)[2280]
let errors   = (dout0 gt supply / 2) + (dout1 lt supply / 2)
let split_mv = 1000 * (split0 + (split1 lt split0) * (split1 - split0))

*--- offset: bisection on the BLB junction of row 0, 8 steps -------------------------
* R of that junction follows models/mtj_sot.va: 4.51 kOhm (1 + d) exp(alpha tox d),
* so d from -0.1 to 0 spans 2.39 to 4.51 kOhm. The decision is read 1.45 ns
* after SEN, as in the offset bench.
while step lt 8
  let middle = (low + high) / 2
  alterparam dtox_b = $&middle
  reset
  tran 5p 2.5n 0 5p
  let last = length(time) - 1
  if v(xcore.q)[last] gt v(xcore.qb)[last]
    let low = middle
  else
    let high = middle
  end
  let step = step + 1
end

*--- figures -------------------------------------------------------------------
* Signed offset: the BLB load above 3.47 kOhm that balances the core. The
* 1.04 kOhm between the two loads less its size is the margin of the worse
* order, with the data-1 order taken as the mirror of the data-0 one.
let r_p        = 3470
let r_ap       = r_p * 1.3
let alpha      = 2 * sqrt(2 * 9.1093837e-31 * 1.602176634e-19 * 0.4) * 2 * pi / 6.62607015e-34
let slope      = alpha * 0.85e-9
let middle     = (low + high) / 2
let r_flip     = r_ap * (1 + middle) * exp(slope * middle)
let offset_ohm = r_flip - r_p
let margin_ohm = (r_ap - r_p) - abs(offset_ohm)
print errors
print split_mv offset_ohm margin_ohm
.endc

.end
