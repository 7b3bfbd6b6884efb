* pcsa_core double-node strike bench, 100 fC on q and qb, after a read of the other value
*---------------------------------------------------------------------------
.param charge=100f
.param peak={charge/100p}

.param t_pre=2n at_pin=0 pin_delay=0
.param t_sen2={5n+t_pre}
.param t_strike={t_sen2+at_pin*pin_delay+1.7n}

.include column_slice.sp
.include strike_cycle.sp

*--- two cases: data 0 and data 1 ---------------------------------------------
x0  a0_in sen_in le_in dout0 vdd vbench  column_slice  data=0
x1  a0_in sen_in le_in dout1 vdd vbench  column_slice  data=1

*--- strikes on q and qb, each away from its stored value -------------------------
iq0   0            x0.xcore.q   exp(0 {peak} {t_strike} 50p {t_strike} 150p)
iqb0  x0.xcore.qb  0            exp(0 {peak} {t_strike} 50p {t_strike} 150p)
iq1   x1.xcore.q   0            exp(0 {peak} {t_strike} 50p {t_strike} 150p)
iqb1  0            x1.xcore.qb  exp(0 {peak} {t_strike} 50p {t_strike} 150p)

.control
save v(vdd) v(x0.sen) v(strike_mark) v(close_mark) v(stop_mark) v(dout0) v(dout1)
save v(x0.xcore.q) v(x0.xcore.qb) v(x0.xcore.s0) v(x0.xcore.s1)
save v(x1.xcore.q) v(x1.xcore.qb) v(x1.xcore.s0) v(x1.xcore.s1)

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

* DOUT is sampled after SEN falls too, so the closed latch must hold through
* precharge.
let supply   = v(vdd)[0]
let band     = 0.1 * supply
let t_hit    = v(strike_mark)[0] * 1e-9
let t_close  = v(close_mark)[0] * 1e-9
let t_end    = v(stop_mark)[0] * 1e-9
let window   = (time ge t_hit) and (time le t_close)
let sampled  = (time ge (t_end - 0.1n))
let since    = time - t_hit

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
let pin_delay_ps = pin_delay * 1e12
print errors
print recovery_ns
print pin_delay_ps
.endc

.end
