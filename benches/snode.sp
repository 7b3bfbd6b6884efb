* CRESA S-node block runs and critical charge of the high S node
*---------------------------------------------------------------------------
* The high S node is S0 with data 1 and S1 with data 0, the one that a
* strike flips. Each run reads the other value, then the struck value:
* both S nodes switched onto 0 V at 8.7 ns (1.7 ns after the second SEN
* rise) for I_D, a 3 fC kick on the high node for C_N, a bisection of the
* strike charge (in fC) that flips DOUT, and a strike above it for T_F.
.param data=1
.param force_on=1
.param charge=0 kick=0

* The bench cycle, with the strike at the midpoint of the SEN source edge;
* the control section's times follow these two.
.param t_sen2=7n t_strike=8.7n

.include column_slice.sp
.include strike_cycle.sp

vdata   data_level 0 {data}

x0  a0_in sen_in le_in dout0 vdd vbench  column_slice  data={data}

*--- S nodes held at 0 V -------------------------------------------------------
* The low S node is held as well, because the partner's pull-up would
* otherwise lift it and turn P5 (P6) off while the current is measured.
.model snode_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
vclose   close   0  pwl(0 0 {t_strike} 0 {t_strike+10p} {force_on})
vforce0  force0  0  0
vforce1  force1  0  0
sforce0  force0  x0.xcore.s0  close 0  snode_switch
sforce1  force1  x0.xcore.s1  close 0  snode_switch

*--- strike on the high node -----------------------------------------------
is0     x0.xcore.s0  0  exp(0 {charge*1e-15/100p*data} {t_strike} 50p {t_strike} 150p)
is1     x0.xcore.s1  0  exp(0 {charge*1e-15/100p*(1-data)} {t_strike} 50p {t_strike} 150p)

*--- 3 fC kick towards VSS on the high node --------------------------------------
ikick0  x0.xcore.s0  0  pwl(0 0 8.9n 0 8.9005n {2m*data*kick} 8.9015n {2m*data*kick} 8.902n 0)
ikick1  x0.xcore.s1  0  pwl(0 0 8.9n 0 8.9005n {2m*(1-data)*kick} 8.9015n {2m*(1-data)*kick} 8.902n 0)

.control
save v(vdd) v(data_level) v(x0.sen) v(x0.xcore.s0) v(x0.xcore.s1) v(dout0) i(vforce0) i(vforce1)

* Declared before the first run, so that they stay in the const plot
let q_low  = 0
let q_high = 1000
let q_mid  = 0
let step   = 0
let flipped = 0
let qc_fc  = 0
let q_flip = 0

*--- restore current at 0 V
tran 1p 9.0n 0 5p
meas tran id_s0_a avg i(vforce0) from=8.8n to=8.95n
meas tran id_s1_a avg i(vforce1) from=8.8n to=8.95n
let level = v(data_level)[0]
let i_d_ua = 1e6 * abs(level * id_s0_a + (1 - level) * id_s1_a)
print i_d_ua

*--- kick
alterparam force_on=0
alterparam kick=1
reset
tran 1p 9.0n 0 5p
let level  = v(data_level)[0]
let high   = level * v(x0.xcore.s0) + (1 - level) * v(x0.xcore.s1)
meas tran vs_before find high at=8.9n
meas tran vs_after  find high at=8.902n
let c_n_ff = 3 / (vs_before - vs_after)

print c_n_ff

*--- critical charge, 7 bisection steps to 8 fC
* Flipped: DOUT away from the stored data after the latch has closed.
alterparam kick=0
while step lt 7
  let q_mid = (q_low + q_high) / 2
  alterparam charge = $&q_mid
  reset
  tran 5p 11.5n 0 10p
  let last = length(time) - 1
  let flipped = abs(v(dout0)[last] - v(data_level)[0] * v(vdd)[0]) gt (v(vdd)[0] / 2)
  if flipped
    let q_high = q_mid
  else
    let q_low = q_mid
  end
  let step = step + 1
end
let qc_fc = q_high
print qc_fc

*--- S-stage flip time
* From the struck node's fall through VDD/2 to its partner's rise through
* VDD/2, under a strike a quarter above the critical charge.
let q_flip = 1.25 * qc_fc
alterparam charge = $&q_flip
reset
tran 1p 9.5n 0 5p
let supply = vecmax(v(vdd))
let half   = 0.5 * supply
let level  = v(data_level)[0]
let struck  = level * v(x0.xcore.s0) + (1 - level) * v(x0.xcore.s1)
let partner = level * v(x0.xcore.s1) + (1 - level) * v(x0.xcore.s0)
meas tran tf_struck  when struck=half fall=1 td=8.7n
meas tran tf_partner when partner=half rise=1 td=8.7n
let t_f_ns = 1e9 * (tf_partner - tf_struck)
print t_f_ns

.endc

.end
