* pcsa_core single-node strike bench, 150 fC
*---------------------------------------------------------------------------
.param charge=150f
.param peak={charge/100p}

.include column_slice.sp

*--- supplies and stimulus ----------------------------------------------------
vdd     vdd     0  {vdd}
vbench  vbench  0  {vdd}
vsen    sen_in  0  pwl(0 0 0.95n 0 1.05n {vdd} 4.95n {vdd} 5.05n 0)
vle     le_in   0  pwl(0 0 0.95n 0 1.05n {vdd} 4.65n {vdd} 4.7n {vdd/2} 4.75n 0)
vrwl    rwl_in  0  pwl(0 0 0.95n 0 1.05n {vdd} 4.95n {vdd} 5.05n 0)

*--- eight cases: data 0 then data 1, struck node q, qb, s0, s1 ---------------
x0  sen_in le_in rwl_in dout0 vdd vbench  column_slice  data=0
x1  sen_in le_in rwl_in dout1 vdd vbench  column_slice  data=0
x2  sen_in le_in rwl_in dout2 vdd vbench  column_slice  data=0
x3  sen_in le_in rwl_in dout3 vdd vbench  column_slice  data=0
x4  sen_in le_in rwl_in dout4 vdd vbench  column_slice  data=1
x5  sen_in le_in rwl_in dout5 vdd vbench  column_slice  data=1
x6  sen_in le_in rwl_in dout6 vdd vbench  column_slice  data=1
x7  sen_in le_in rwl_in dout7 vdd vbench  column_slice  data=1

*--- strikes at 2.7 ns, each driving its node away from its stored value ------
i0  0            x0.xcore.q   exp(0 {peak} 2.7n 50p 2.7n 150p)
i1  x1.xcore.qb  0            exp(0 {peak} 2.7n 50p 2.7n 150p)
i2  0            x2.xcore.s0  exp(0 {peak} 2.7n 50p 2.7n 150p)
i3  x3.xcore.s1  0            exp(0 {peak} 2.7n 50p 2.7n 150p)
i4  x4.xcore.q   0            exp(0 {peak} 2.7n 50p 2.7n 150p)
i5  0            x5.xcore.qb  exp(0 {peak} 2.7n 50p 2.7n 150p)
i6  x6.xcore.s0  0            exp(0 {peak} 2.7n 50p 2.7n 150p)
i7  0            x7.xcore.s1  exp(0 {peak} 2.7n 50p 2.7n 150p)

.control
save v(vdd) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
save v(x0.xcore.q) v(x0.xcore.qb) v(x0.xcore.s0) v(x0.xcore.s1)
save v(x1.xcore.q) v(x1.xcore.qb) v(x1.xcore.s0) v(x1.xcore.s1)
save v(x2.xcore.q) v(x2.xcore.qb) v(x2.xcore.s0) v(x2.xcore.s1)
save v(x3.xcore.q) v(x3.xcore.qb) v(x3.xcore.s0) v(x3.xcore.s1)
save v(x4.xcore.q) v(x4.xcore.qb) v(x4.xcore.s0) v(x4.xcore.s1)
save v(x5.xcore.q) v(x5.xcore.qb) v(x5.xcore.s0) v(x5.xcore.s1)
save v(x6.xcore.q) v(x6.xcore.qb) v(x6.xcore.s0) v(x6.xcore.s1)
save v(x7.xcore.q) v(x7.xcore.qb) v(x7.xcore.s0) v(x7.xcore.s1)
tran 5p 5.5n 0 10p

* DOUT is sampled after SEN falls too, so the closed latch must hold through
* precharge.

let supply   = vecmax(v(vdd))
let band     = 0.1 * supply
let before   = (time ge 2.6n) and (time lt 2.7n)
let window   = (time ge 2.7n) and (time le 4.7n)
let sampled  = (time ge 5.4n)
let since    = time - 2.7n

* Expected rails for data 0 (q, qb, s0, s1 at 0, 1, 0, 1) and data 1.
let errors = 0
let recovery = 0
let s_low = -10
let k = 0
while k lt 8
  let data = (k ge 4)
  let q_rail  = data * supply
  let qb_rail = (1 - data) * supply
  let q_node  = v(x{$&k}.xcore.q)
  let qb_node = v(x{$&k}.xcore.qb)
  let s0_node = v(x{$&k}.xcore.s0)
  let s1_node = v(x{$&k}.xcore.s1)
  let dout    = v(dout{$&k})

  let miss = abs(q_node - q_rail) gt band
  let miss = miss or (abs(qb_node - qb_rail) gt band)
  let miss = miss or (abs(s0_node - q_rail) gt band)
  let miss = miss or (abs(s1_node - qb_rail) gt band)
  let late = vecmax(miss * window * since)
  let late = late - (late gt 2n) * (late - 2n)
  let recovery = recovery + (late gt recovery) * (late - recovery)

  let wrong = vecmax(abs(dout - q_rail) * sampled) gt (supply / 2)
  let errors = errors + wrong

  let s_node = data * s1_node + (1 - data) * s0_node
  let level = vecmax(before * s_node - (1 - before) * 10)
  let s_low = s_low + (level gt s_low) * (level - s_low)
  let k = k + 1
end

let recovery_ns = recovery * 1e9
let s_low_v = s_low
print errors
print recovery_ns
print s_low_v
.endc

.end
