* pcsa_core decision bench, four reads on the core alone
*---------------------------------------------------------------------------

.include ../netlist/bitcell.sp
.include ../netlist/pcsa_core.sp

*--- supplies and stimulus ----------------------------------------------------
* One read every 6 ns: data 0 then 1 at 150 % TMR, then again at 30 %.
vdd     vdd      0  {vdd}
vbench  vbench   0  {vdd}
vsen    sen_in   0  pulse(0 {vdd} 0.95n 100p 100p 3.9n 6n)
vle     le_in    0  pulse(0 {vdd} 0.95n 100p 100p 3.6n 6n)
vrwl0   rwl0_in  0  pulse(0 {vdd} 0.95n  100p 100p 3.9n 24n)
vrwl1   rwl1_in  0  pulse(0 {vdd} 6.95n  100p 100p 3.9n 24n)
vrwl2   rwl2_in  0  pulse(0 {vdd} 12.95n 100p 100p 3.9n 24n)
vrwl3   rwl3_in  0  pulse(0 {vdd} 18.95n 100p 100p 3.9n 24n)
xsen    sen      sen_in   vbench  0  sg13g2_buf_1
xle     le       le_in    vbench  0  sg13g2_buf_1
xrwl0   rwl0     rwl0_in  vbench  0  sg13g2_buf_1
xrwl1   rwl1     rwl1_in  vbench  0  sg13g2_buf_1
xrwl2   rwl2     rwl2_in  vbench  0  sg13g2_buf_1
xrwl3   rwl3     rwl3_in  vbench  0  sg13g2_buf_1

*--- core and its four loads ----------------------------------------------------
* WBL is held at VSS, so the write select stays off and the strips carry no
* current.
xcore   sen le bl blb sl dout strobe vdd 0  pcsa_core
* The decoder's four read group gates and their wire
xcstrobe strobe 0  cparasitic  c=9f
xrow0   bl blb 0 sl rwl0 0 0  bitcell  data=0 tmr=1.5
xrow1   bl blb 0 sl rwl1 0 0  bitcell  data=1 tmr=1.5
xrow2   bl blb 0 sl rwl2 0 0  bitcell  data=0 tmr=0.3
xrow3   bl blb 0 sl rwl3 0 0  bitcell  data=1 tmr=0.3
xload   load     dout  vdd  0  sg13g2_inv_1

.control
save v(vdd) v(dout) v(xcore.q) v(xcore.qb)
tran 5p 24n 0 5p
linearize v(vdd) v(dout) v(xcore.q) v(xcore.qb)

let supply = vecmax(v(vdd))
let high   = 0.9 * supply
let low    = 0.1 * supply

* Samples on the 5 ps grid. The split is taken 0.5 ns after each SEN rise,
* signed so that a correct read is positive, and DOUT 0.9 ns after each SEN
* fall, with the latch closed.
let split = vector(4)
let split[0] = v(xcore.qb)[300] - v(xcore.q)[300]
let split[1] = v(xcore.q)[1500] - v(xcore.qb)[1500]
let split[2] = v(xcore.qb)[2700] - v(xcore.q)[2700]
let split[3] = v(xcore.q)[3900] - v(xcore.qb)[3900]
let split_mv = 1000 * vecmin(split)
let dout0 = v(dout)[1180]
let dout1 = v(dout)[2380]
let dout2 = v(dout)[3580]
let dout3 = v(dout)[4780]
let errors = (dout0 gt supply / 2) + (dout1 lt supply / 2) + (dout2 gt supply / 2) + (dout3 lt supply / 2)

* SEN rise to DOUT within 10 % of its rail: the first sample in the band,
* since every other sample is pushed 1 s late. A read that never gets there
* takes the 4 ns window.
let taken = vector(4)
let late = 1 - ((time ge 1n) and (time lt 5n) and (v(dout) le low))
let first = vecmin(time + late) - 1n
let taken[0] = first + (first gt 4n) * (4n - first)
let late = 1 - ((time ge 7n) and (time lt 11n) and (v(dout) ge high))
let first = vecmin(time + late) - 7n
let taken[1] = first + (first gt 4n) * (4n - first)
let late = 1 - ((time ge 13n) and (time lt 17n) and (v(dout) le low))
let first = vecmin(time + late) - 13n
let taken[2] = first + (first gt 4n) * (4n - first)
let late = 1 - ((time ge 19n) and (time lt 23n) and (v(dout) ge high))
let first = vecmin(time + late) - 19n
let taken[3] = first + (first gt 4n) * (4n - first)
let t_decide_ns = 1e9 * vecmax(taken)

print errors
print split_mv
print t_decide_ns
.endc

.end
