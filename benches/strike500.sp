* pcsa_core single-node strike bench, 500 fC
*---------------------------------------------------------------------------
.param charge=500f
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
tran 5p 5.5n 0 10p

* DOUT is sampled after SEN falls too, so the closed latch must hold through
* precharge.

let supply   = vecmax(v(vdd))
let sampled  = (time ge 5.4n)

let errors = 0
let k = 0
while k lt 8
  let q_rail = (k ge 4) * supply
  let wrong  = vecmax(abs(v(dout{$&k}) - q_rail) * sampled) gt (supply / 2)
  let errors = errors + wrong
  let k = k + 1
end
print errors
.endc

.end
