* CRESA single strike bench for one node, charge and data
*---------------------------------------------------------------------------
.param charge=150f data=0
.param hit_q=1 hit_qb=0 hit_s0=0 hit_s1=0
.param peak={charge/100p}
.param dtmr=0 dtox=0

.include column_slice.sp

*--- supplies and stimulus ----------------------------------------------------
vdd     vdd     0  {vdd}
vbench  vbench  0  {vdd}
vsen    sen_in  0  pwl(0 0 0.95n 0 1.05n {vdd} 4.95n {vdd} 5.05n 0)
vle     le_in   0  pwl(0 0 0.95n 0 1.05n {vdd} 4.65n {vdd} 4.75n 0)
vrwl    rwl_in  0  pwl(0 0 0.95n 0 1.05n {vdd} 4.95n {vdd} 5.05n 0)

x0  sen_in le_in rwl_in dout0 vdd vbench  column_slice  data={data} dtmr={dtmr} dtox={dtox}

*--- strike at 2.7 ns, away from the node's stored value ------------------------
* Stored values: q and s0 hold the data, qb and s1 its inverse.
iqd   x0.xcore.q   0            exp(0 {peak*hit_q*data} 2.7n 50p 2.7n 150p)
iqu   0            x0.xcore.q   exp(0 {peak*hit_q*(1-data)} 2.7n 50p 2.7n 150p)
iqbd  x0.xcore.qb  0            exp(0 {peak*hit_qb*(1-data)} 2.7n 50p 2.7n 150p)
iqbu  0            x0.xcore.qb  exp(0 {peak*hit_qb*data} 2.7n 50p 2.7n 150p)
is0d  x0.xcore.s0  0            exp(0 {peak*hit_s0*data} 2.7n 50p 2.7n 150p)
is0u  0            x0.xcore.s0  exp(0 {peak*hit_s0*(1-data)} 2.7n 50p 2.7n 150p)
is1d  x0.xcore.s1  0            exp(0 {peak*hit_s1*(1-data)} 2.7n 50p 2.7n 150p)
is1u  0            x0.xcore.s1  exp(0 {peak*hit_s1*data} 2.7n 50p 2.7n 150p)
vdata data_level 0 {data}

.control
save v(vdd) v(dout0) v(data_level) v(x0.xcore.q) v(x0.xcore.qb) v(x0.xcore.s0) v(x0.xcore.s1)
tran 5p 5.5n 0 10p

let supply  = vecmax(v(vdd))
let band    = 0.1 * supply
let window  = (time ge 2.7n) and (time le 4.7n)
let sampled = (time ge 5.4n)
let since   = time - 2.7n
let data    = v(data_level)[0]
let q_rail  = data * supply
let qb_rail = (1 - data) * supply

let miss = abs(v(x0.xcore.q) - q_rail) gt band
let miss = miss or (abs(v(x0.xcore.qb) - qb_rail) gt band)
let miss = miss or (abs(v(x0.xcore.s0) - q_rail) gt band)
let miss = miss or (abs(v(x0.xcore.s1) - qb_rail) gt band)
let late = vecmax(miss * window * since)
let recovery_ns = 1e9 * (late - (late gt 2n) * (late - 2n))
let errors = vecmax(abs(v(dout0) - q_rail) * sampled) gt (supply / 2)
let q_min_v  = vecmin(v(x0.xcore.q) * window + 10 * (1 - window))
let q_max_v  = vecmax(v(x0.xcore.q) * window - 10 * (1 - window))
let qb_min_v = vecmin(v(x0.xcore.qb) * window + 10 * (1 - window))
let qb_max_v = vecmax(v(x0.xcore.qb) * window - 10 * (1 - window))
print errors recovery_ns
print q_min_v q_max_v qb_min_v qb_max_v
wrdata strike_waves.txt v(x0.xcore.q) v(x0.xcore.qb) v(x0.xcore.s0) v(x0.xcore.s1) v(dout0)
.endc

.end
