* pcsa_core single-node strike bench, 500 fC, after a read of the other value
*---------------------------------------------------------------------------
.param charge=500f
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
save v(vdd) v(x0.sen) v(stop_mark)
save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)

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
let t_end    = v(stop_mark)[0] * 1e-9
let sampled  = (time ge (t_end - 0.1n))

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
