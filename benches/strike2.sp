* pcsa_core double-node strike bench, 100 fC on q and qb
*---------------------------------------------------------------------------
.param charge=100f
.param peak={charge/100p}

.include column_slice.sp

*--- supplies and stimulus ----------------------------------------------------
vdd     vdd     0  {vdd}
vbench  vbench  0  {vdd}
vsen    sen_in  0  pwl(0 0 0.95n 0 1.05n {vdd} 4.95n {vdd} 5.05n 0)
vle     le_in   0  pwl(0 0 0.95n 0 1.05n {vdd} 4.65n {vdd} 4.7n {vdd/2} 4.75n 0)
vrwl    rwl_in  0  pwl(0 0 0.95n 0 1.05n {vdd} 4.95n {vdd} 5.05n 0)

*--- two cases: data 0 and data 1 ---------------------------------------------
x0  sen_in le_in rwl_in dout0 vdd vbench  column_slice  data=0
x1  sen_in le_in rwl_in dout1 vdd vbench  column_slice  data=1

*--- strikes at 2.7 ns on q and qb, each away from its stored value -----------
iq0   0            x0.xcore.q   exp(0 {peak} 2.7n 50p 2.7n 150p)
iqb0  x0.xcore.qb  0            exp(0 {peak} 2.7n 50p 2.7n 150p)
iq1   x1.xcore.q   0            exp(0 {peak} 2.7n 50p 2.7n 150p)
iqb1  0            x1.xcore.qb  exp(0 {peak} 2.7n 50p 2.7n 150p)

.control
save v(vdd) v(dout0) v(dout1)
save v(x0.xcore.q) v(x0.xcore.qb) v(x0.xcore.s0) v(x0.xcore.s1)
save v(x1.xcore.q) v(x1.xcore.qb) v(x1.xcore.s0) v(x1.xcore.s1)
tran 5p 5.5n 0 10p

* DOUT is sampled after SEN falls too, so the closed latch must hold through
* precharge.

let supply   = vecmax(v(vdd))
let band     = 0.1 * supply
let window   = (time ge 2.7n) and (time le 4.7n)
let sampled  = (time ge 5.4n)
let since    = time - 2.7n

* Expected rails for data 0 (q, qb, s0, s1 at 0, 1, 0, 1) and data 1.
let errors = 0
let recovery = 0
let k = 0
while k lt 2
  let q_rail  = k * supply
  let qb_rail = (1 - k) * supply
  let miss = abs(v(x{$&k}.xcore.q) - q_rail) gt band
  let miss = miss or (abs(v(x{$&k}.xcore.qb) - qb_rail) gt band)
  let miss = miss or (abs(v(x{$&k}.xcore.s0) - q_rail) gt band)
  let miss = miss or (abs(v(x{$&k}.xcore.s1) - qb_rail) gt band)
  let late = vecmax(miss * window * since)
  let late = late - (late gt 2n) * (late - 2n)
  let recovery = recovery + (late gt recovery) * (late - recovery)

  let wrong = vecmax(abs(v(dout{$&k}) - q_rail) * sampled) gt (supply / 2)
  let errors = errors + wrong
  let k = k + 1
end

let recovery_ns = recovery * 1e9
print errors
print recovery_ns
.endc

.end
