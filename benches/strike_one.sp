* CRESA single strike bench for one node, charge and data, after a read of the other value
*---------------------------------------------------------------------------
.param charge=150f data=0
.param hit_q=1 hit_qb=0 hit_s0=0 hit_s1=0
.param peak={charge/100p}
.param dtmr=0 dtox=0

.param t_pre=2n at_pin=0 pin_delay=0
.param t_sen2={5n+t_pre}
.param t_strike={t_sen2+at_pin*pin_delay+1.7n}

.include column_slice.sp
.include strike_cycle.sp

x0  a0_in sen_in le_in dout0 vdd vbench  column_slice  data={data} dtmr={dtmr} dtox={dtox}

*--- strike, away from the node's stored value -------------------------------------
* Stored values: q and s0 hold the data, qb and s1 its inverse.
iqd   x0.xcore.q   0            exp(0 {peak*hit_q*data} {t_strike} 50p {t_strike} 150p)
iqu   0            x0.xcore.q   exp(0 {peak*hit_q*(1-data)} {t_strike} 50p {t_strike} 150p)
iqbd  x0.xcore.qb  0            exp(0 {peak*hit_qb*(1-data)} {t_strike} 50p {t_strike} 150p)
iqbu  0            x0.xcore.qb  exp(0 {peak*hit_qb*data} {t_strike} 50p {t_strike} 150p)
is0d  x0.xcore.s0  0            exp(0 {peak*hit_s0*data} {t_strike} 50p {t_strike} 150p)
is0u  0            x0.xcore.s0  exp(0 {peak*hit_s0*(1-data)} {t_strike} 50p {t_strike} 150p)
is1d  x0.xcore.s1  0            exp(0 {peak*hit_s1*(1-data)} {t_strike} 50p {t_strike} 150p)
is1u  0            x0.xcore.s1  exp(0 {peak*hit_s1*data} {t_strike} 50p {t_strike} 150p)
vdata data_level 0 {data}

.control
save v(vdd) v(x0.sen) v(strike_mark) v(close_mark) v(stop_mark) v(dout0) v(data_level)
save v(x0.xcore.q) v(x0.xcore.qb) v(x0.xcore.s0) v(x0.xcore.s1)

* Declared before the first run, so that they stay in the const plot
let pin_delay = 0
let stop = 0

*--- first pass: SEN pin delay behind the source edge's midpoint
tran 5p 1.6n
let half = 0.5 * v(vdd)[0]
meas tran pin_at when v(x0.sen)=$&half rise=1
let pin_delay = pin_at - 1n
let stop = v(stop_mark)[0] * 1e-9 + pin_delay
alterparam pin_delay = $&pin_delay
reset

*--- both reads
tran 5p $&stop 0 10p

let supply  = v(vdd)[0]
let band    = 0.1 * supply
let t_hit   = v(strike_mark)[0] * 1e-9
let t_close = v(close_mark)[0] * 1e-9
let t_end   = v(stop_mark)[0] * 1e-9
let window  = (time ge t_hit) and (time le t_close)
let sampled = (time ge (t_end - 0.1n))
let since   = time - t_hit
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
let strike_ns = t_hit * 1e9
print errors recovery_ns
print q_min_v q_max_v qb_min_v qb_max_v
print strike_ns
wrdata strike_waves.txt v(x0.xcore.q) v(x0.xcore.qb) v(x0.xcore.s0) v(x0.xcore.s1) v(dout0)
.endc

.end
