* pcsa_core single-node strike bench, 150 fC, after a read of the other value
*---------------------------------------------------------------------------
.param charge=150f
.param peak={charge/100p}

.param t_pre=2n at_pin=0 pin_delay=0
.param t_sen2={5n+t_pre}
.param t_strike={t_sen2+at_pin*pin_delay+1.7n}

.include column_slice.sp
.include strike_cycle.sp

*--- eight cases: data 0 then data 1, struck node q, qb, s0, s1 ---------------
x0  a0_in sen_in le_in dout0 vdd vbench  column_slice  data=0
x1  a0_in sen_in le_in dout1 vdd vbench  column_slice  data=0
x2  a0_in sen_in le_in dout2 vdd vbench  column_slice  data=0
x3  a0_in sen_in le_in dout3 vdd vbench  column_slice  data=0
x4  a0_in sen_in le_in dout4 vdd vbench  column_slice  data=1
x5  a0_in sen_in le_in dout5 vdd vbench  column_slice  data=1
x6  a0_in sen_in le_in dout6 vdd vbench  column_slice  data=1
x7  a0_in sen_in le_in dout7 vdd vbench  column_slice  data=1

*--- strikes, each driving its node away from its stored value -------------------
i0  0            x0.xcore.q   exp(0 {peak} {t_strike} 50p {t_strike} 150p)
i1  x1.xcore.qb  0            exp(0 {peak} {t_strike} 50p {t_strike} 150p)
i2  0            x2.xcore.s0  exp(0 {peak} {t_strike} 50p {t_strike} 150p)
i3  x3.xcore.s1  0            exp(0 {peak} {t_strike} 50p {t_strike} 150p)
i4  x4.xcore.q   0            exp(0 {peak} {t_strike} 50p {t_strike} 150p)
i5  0            x5.xcore.qb  exp(0 {peak} {t_strike} 50p {t_strike} 150p)
i6  x6.xcore.s0  0            exp(0 {peak} {t_strike} 50p {t_strike} 150p)
i7  0            x7.xcore.s1  exp(0 {peak} {t_strike} 50p {t_strike} 150p)

.control
save v(vdd) v(x0.sen) v(sen2_mark) v(strike_mark) v(close_mark) v(stop_mark)
save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
save v(x0.xcore.q) v(x0.xcore.qb) v(x0.xcore.s0) v(x0.xcore.s1)
save v(x1.xcore.q) v(x1.xcore.qb) v(x1.xcore.s0) v(x1.xcore.s1)
save v(x2.xcore.q) v(x2.xcore.qb) v(x2.xcore.s0) v(x2.xcore.s1)
save v(x3.xcore.q) v(x3.xcore.qb) v(x3.xcore.s0) v(x3.xcore.s1)
save v(x4.xcore.q) v(x4.xcore.qb) v(x4.xcore.s0) v(x4.xcore.s1)
save v(x5.xcore.q) v(x5.xcore.qb) v(x5.xcore.s0) v(x5.xcore.s1)
save v(x6.xcore.q) v(x6.xcore.qb) v(x6.xcore.s0) v(x6.xcore.s1)
save v(x7.xcore.q) v(x7.xcore.qb) v(x7.xcore.s0) v(x7.xcore.s1)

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
let before   = (time ge (t_hit - 0.1n)) and (time lt t_hit)
let window   = (time ge t_hit) and (time le t_close)
let sampled  = (time ge (t_end - 0.1n))
let since    = time - t_hit

* S levels at the struck read's SEN rise, at the slice's pin
let rise_at  = v(sen2_mark)[0] * 1e-9 + pin_delay
let at_rise  = (time ge rise_at) and (time le (rise_at + 10p))

* Expected rails for data 0 (q, qb, s0, s1 at 0, 1, 0, 1) and data 1.
let errors = 0
let recovery = 0
let s_low = -10
let s_pre = 10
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

  let level = vecmin(at_rise * s0_node + (1 - at_rise) * 10)
  let s_pre = s_pre + (level lt s_pre) * (level - s_pre)
  let level = vecmin(at_rise * s1_node + (1 - at_rise) * 10)
  let s_pre = s_pre + (level lt s_pre) * (level - s_pre)
  let s_node = data * s1_node + (1 - data) * s0_node
  let level = vecmax(before * s_node - (1 - before) * 10)
  let s_low = s_low + (level gt s_low) * (level - s_low)
  let k = k + 1
end

let recovery_ns = recovery * 1e9
let s_low_v = s_low
let s_precharge = s_pre / supply
let pin_delay_ps = pin_delay * 1e12
print errors
print recovery_ns
print s_low_v
print s_precharge
print pin_delay_ps
.endc

.end
