* CRESA read time bench: row 15 read as 0 and as 1
*---------------------------------------------------------------------------
* Two columns share the inputs. Column zero holds 0 in row 15 and column one
* holds 1; each reads row 14 first, which holds the opposite bit, so DOUT
* must move in both reads. The read of row 14 starts from the DC operating
* point, with the bit lines at their standby level and each output latch
* set against it, so it is the first read after a long standby.

.param row15=0
.param dtmr=0 dtox=0

*--- supplies --------------------------------------------------------------------
vdd    vdd    0  {vdd}
vbench vbench 0  {vdd}

*--- inputs through kit buffers: read row 14 at 0 ns, row 15 at 6 ns -----------
va0_raw  a0_raw  0 pwl(0 0 6n 0 6.1n {vdd})
va1_raw  a1_raw  0 {vdd}
va2_raw  a2_raw  0 {vdd}
va3_raw  a3_raw  0 {vdd}
vwe_raw  we_raw  0 0
vd_raw   d_raw   0 0
vsen_raw sen_raw 0 pwl(0 0 1n 0 1.1n {vdd} 5n {vdd} 5.1n 0 7n 0 7.1n {vdd} 11n {vdd} 11.1n 0)
vle_raw  le_raw  0 pwl(0 0 1n 0 1.1n {vdd} 4.7n {vdd} 4.8n 0 7n 0 7.1n {vdd} 10.7n {vdd} 10.8n 0)
xba0  a0  a0_raw  vbench 0 sg13g2_buf_1
xba1  a1  a1_raw  vbench 0 sg13g2_buf_1
xba2  a2  a2_raw  vbench 0 sg13g2_buf_1
xba3  a3  a3_raw  vbench 0 sg13g2_buf_1
xbwe  we  we_raw  vbench 0 sg13g2_buf_1
xbd   d   d_raw   vbench 0 sg13g2_buf_1
xbsen sen sen_raw vbench 0 sg13g2_buf_1
xble  le  le_raw  vbench 0 sg13g2_buf_1

*--- columns and their loads -----------------------------------------------------
xcol0  a0 a1 a2 a3 we d sen le dout0 vdd 0 cresa_column d14={1-row15} d15={row15} dtmr={dtmr} dtox={dtox}
xload0 dout0_b dout0 vdd 0 sg13g2_inv_1
xcol1  a0 a1 a2 a3 we d sen le dout1 vdd 0 cresa_column d14={row15} d15={1-row15} dtmr={dtmr} dtox={dtox}
xload1 dout1_b dout1 vdd 0 sg13g2_inv_1

*--- output latches set against the first read ----------------------------------
.ic v(xcol0.xcore.hold)={vdd*(1-row15)} v(xcol0.xcore.hold_b)={vdd*row15}
.ic v(xcol1.xcore.hold)={vdd*row15} v(xcol1.xcore.hold_b)={vdd*(1-row15)}

*--- expected DOUT of the read of row 15 -----------------------------------------
vexpect0 expect0 0 {vdd*row15}
vexpect1 expect1 0 {vdd*(1-row15)}

.include ../netlist/column.sp

.tran 5p 12n

.control
save v(dout0) v(dout1) v(expect0) v(expect1) v(sen) v(vdd)
run
meas tran level find v(vdd) at=1n
let half = level / 2
meas tran sen_first when v(sen)=$&half rise=1
meas tran sen_at when v(sen)=$&half rise=2

* first read, row 14: the expected DOUT is the other rail
let first = (time ge sen_first) and (time le 4.7n)
let bad0_first = abs(v(dout0) - (level - v(expect0))) gt (0.1 * level)
let bad1_first = abs(v(dout1) - (level - v(expect1))) gt (0.1 * level)
let first0_ns = 1e9 * (vecmax(time * first * bad0_first) - sen_first)
let first1_ns = 1e9 * (vecmax(time * first * bad1_first) - sen_first)
meas tran dout0_first find v(dout0) at=5.6n
meas tran dout1_first find v(dout1) at=5.6n

* second read, row 15
let window = (time ge sen_at) and (time le 10.7n)
let bad0 = abs(v(dout0) - v(expect0)) gt (0.1 * level)
let bad1 = abs(v(dout1) - v(expect1)) gt (0.1 * level)
let valid0_ns = 1e9 * (vecmax(time * window * bad0) - sen_at)
let valid1_ns = 1e9 * (vecmax(time * window * bad1) - sen_at)
meas tran dout0_end find v(dout0) at=11.6n
meas tran dout1_end find v(dout1) at=11.6n
meas tran want0 find v(expect0) at=11.6n
meas tran want1 find v(expect1) at=11.6n

let errors_first = (abs(dout0_first - (level - want0)) gt half) + (abs(dout1_first - (level - want1)) gt half)
let errors = errors_first + (abs(dout0_end - want0) gt half) + (abs(dout1_end - want1) gt half)
let t_first_ns = first0_ns + (first1_ns - first0_ns) * (first1_ns gt first0_ns)
let t_second_ns = valid0_ns + (valid1_ns - valid0_ns) * (valid1_ns gt valid0_ns)
let t_valid_ns = t_first_ns + (t_second_ns - t_first_ns) * (t_second_ns gt t_first_ns)
print first0_ns first1_ns valid0_ns valid1_ns
print errors t_first_ns t_second_ns t_valid_ns
wrdata read_waves.txt v(sen) v(dout0) v(dout1)
.endc
.end
