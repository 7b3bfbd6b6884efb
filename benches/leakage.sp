* CRESA standby leakage bench: whole column idle
*---------------------------------------------------------------------------
* Taken from a transient, because a failed operating point silently turns
* into a transient one and leaves latches undecided.

*--- supplies --------------------------------------------------------------------
vdd    vdd    0  {vdd}
vbench vbench 0  {vdd}

*--- inputs held: address 5, WE, D, SEN and LE low -------------------------------
va0_raw  a0_raw  0 {vdd}
va1_raw  a1_raw  0 0
va2_raw  a2_raw  0 {vdd}
va3_raw  a3_raw  0 0
vwe_raw  we_raw  0 0
vd_raw   d_raw   0 0
vsen_raw sen_raw 0 0
vle_raw  le_raw  0 0
xba0  a0  a0_raw  vbench 0 sg13g2_buf_1
xba1  a1  a1_raw  vbench 0 sg13g2_buf_1
xba2  a2  a2_raw  vbench 0 sg13g2_buf_1
xba3  a3  a3_raw  vbench 0 sg13g2_buf_1
xbwe  we  we_raw  vbench 0 sg13g2_buf_1
xbd   d   d_raw   vbench 0 sg13g2_buf_1
xbsen sen sen_raw vbench 0 sg13g2_buf_1
xble  le  le_raw  vbench 0 sg13g2_buf_1

*--- column: the address-parity pattern stored -----------------------------------
xcol  a0 a1 a2 a3 we d sen le dout vdd 0 cresa_column
+ d1=1 d2=1 d4=1 d7=1 d8=1 d11=1 d13=1 d14=1
xload dout_b dout vdd 0 sg13g2_inv_1

.include ../netlist/column.sp

.tran 100p 100n

.control
save i(vdd) v(xcol.sl) v(xcol.wbl)
run
meas tran current avg i(vdd) from=80n to=100n
meas tran sl_level max v(xcol.sl) from=80n to=100n
meas tran wbl_level max v(xcol.wbl) from=80n to=100n
let na = -1e9 * current
let sl_mv = 1000 * sl_level
let wbl_mv = 1000 * wbl_level
print na sl_mv wbl_mv
.endc
.end
