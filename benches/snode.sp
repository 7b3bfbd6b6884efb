* CRESA S-node block runs: C_N, I_D and T_F of the high S node
*---------------------------------------------------------------------------
* The high S node is S0 with data 1 and S1 with data 0, the one that a
* strike flips. Three runs of one read: both S nodes switched onto 0 V at
* 2.7 ns for I_D, then a 3 fC kick on the high node for C_N, timed from
* SEN to a 90 % S split for T_F.
.param data=1
.param force_on=1

.include column_slice.sp

*--- supplies and stimulus ----------------------------------------------------
vdd     vdd     0  {vdd}
vbench  vbench  0  {vdd}
vsen    sen_in  0  pwl(0 0 0.95n 0 1.05n {vdd} 4.95n {vdd} 5.05n 0)
vle     le_in   0  pwl(0 0 0.95n 0 1.05n {vdd} 4.65n {vdd} 4.75n 0)
vrwl    rwl_in  0  pwl(0 0 0.95n 0 1.05n {vdd} 4.95n {vdd} 5.05n 0)
vdata   data_level 0 {data}

x0  sen_in le_in rwl_in dout0 vdd vbench  column_slice  data={data}

*--- S nodes held at 0 V -------------------------------------------------------
* The low S node is held as well, because the partner's pull-up would
* otherwise lift it and turn P5 (P6) off while the current is measured.
.model snode_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
vclose   close   0  pwl(0 0 2.7n 0 2.71n {force_on})
vforce0  force0  0  0
vforce1  force1  0  0
sforce0  force0  x0.xcore.s0  close 0  snode_switch
sforce1  force1  x0.xcore.s1  close 0  snode_switch

*--- 3 fC kick towards VSS on the high node --------------------------------------
ikick0  x0.xcore.s0  0  pwl(0 0 2.9n 0 2.9005n {2m*data*(1-force_on)} 2.9015n {2m*data*(1-force_on)} 2.902n 0)
ikick1  x0.xcore.s1  0  pwl(0 0 2.9n 0 2.9005n {2m*(1-data)*(1-force_on)} 2.9015n {2m*(1-data)*(1-force_on)} 2.902n 0)

.control
save v(vdd) v(data_level) v(x0.sen) v(x0.xcore.s0) v(x0.xcore.s1) i(vforce0) i(vforce1)

*--- restore current at 0 V
tran 1p 3.0n 0 5p
meas tran id_s0_a avg i(vforce0) from=2.8n to=2.95n
meas tran id_s1_a avg i(vforce1) from=2.8n to=2.95n
let level = v(data_level)[0]
let i_d_ua = 1e6 * abs(level * id_s0_a + (1 - level) * id_s1_a)
print i_d_ua

*--- kick and first split
alterparam force_on=0
reset
tran 1p 3.1n 0 5p
let supply = vecmax(v(vdd))
let level  = v(data_level)[0]
let high   = level * v(x0.xcore.s0) + (1 - level) * v(x0.xcore.s1)
meas tran vs_before find high at=2.9n
meas tran vs_after  find high at=2.902n
let c_n_ff = 3 / (vs_before - vs_after)

let half  = 0.5 * supply
let split = 0.9 * supply
let gap   = abs(v(x0.xcore.s0) - v(x0.xcore.s1))
meas tran tf_start when v(x0.sen)=half rise=1
meas tran tf_end   when gap=split rise=1
let t_f_ns = 1e9 * (tf_end - tf_start)

print c_n_ff t_f_ns
.endc

.end
