* CRESA read energy per block: one read of 0 and one of 1
*---------------------------------------------------------------------------
* The energy bench's cycles on the column with one supply per block. The
* bit cells have no supply pin: their read current is charge that the core
* and the decoder have already drawn.
* Row 13 is read first to settle the column. Each measured cycle runs from
* 0.5 ns before its SEN rise to 0.5 ns before the next, so it carries its
* own precharge.

*--- supplies --------------------------------------------------------------------
vdd    vdd    0  {vdd}
vdec   vdd_dec  0  {vdd}
vhb    vdd_hb   0  {vdd}
vbench vbench 0  {vdd}

*--- inputs: row 13 at 0 ns, row 15 (0) at 6 ns, row 14 (1) at 12 ns ------------
va0_raw  a0_raw  0 pwl(0 {vdd} 6n {vdd} 6.1n {vdd} 12n {vdd} 12.1n 0)
va1_raw  a1_raw  0 pwl(0 0 6n 0 6.1n {vdd})
va2_raw  a2_raw  0 {vdd}
va3_raw  a3_raw  0 {vdd}
vwe_raw  we_raw  0 0
vd_raw   d_raw   0 0
vsen_raw sen_raw 0 pwl(0 0 1n 0 1.1n {vdd} 5n {vdd} 5.1n 0 7n 0 7.1n {vdd} 11n {vdd} 11.1n 0
+                      13n 0 13.1n {vdd} 17n {vdd} 17.1n 0)
vle_raw  le_raw  0 pwl(0 0 1n 0 1.1n {vdd} 4.7n {vdd} 4.8n 0 7n 0 7.1n {vdd} 10.7n {vdd} 10.8n 0
+                      13n 0 13.1n {vdd} 16.7n {vdd} 16.8n 0)
xba0  a0  a0_raw  vbench 0 sg13g2_buf_1
xba1  a1  a1_raw  vbench 0 sg13g2_buf_1
xba2  a2  a2_raw  vbench 0 sg13g2_buf_1
xba3  a3  a3_raw  vbench 0 sg13g2_buf_1
xbwe  we  we_raw  vbench 0 sg13g2_buf_1
xbd   d   d_raw   vbench 0 sg13g2_buf_1
xbsen sen sen_raw vbench 0 sg13g2_buf_1
xble  le  le_raw  vbench 0 sg13g2_buf_1

*--- column and its load ---------------------------------------------------------
xcol  a0 a1 a2 a3 we d sen le dout vdd_dec vdd_hb vdd 0 cresa_column_blocks d13=1 d14=1 d15=0
xload dout_b dout vdd 0 sg13g2_inv_1
cdout dout 0 5f

.include column_blocks.sp

.tran 5p 19n

.control
save v(dout) v(vdd) i(vdd) i(vdec) i(vhb)
run
meas tran level find v(vdd) at=1n
meas tran core0 integ i(vdd)  from=6.5n  to=12.5n
meas tran core1 integ i(vdd)  from=12.5n to=18.5n
meas tran dec0  integ i(vdec) from=6.5n  to=12.5n
meas tran dec1  integ i(vdec) from=12.5n to=18.5n
meas tran hb0   integ i(vhb)  from=6.5n  to=12.5n
meas tran hb1   integ i(vhb)  from=12.5n to=18.5n
meas tran dout0 find v(dout) at=11.6n
meas tran dout1 find v(dout) at=17.6n
let core_fj0    = -1e15 * level * core0
let core_fj1    = -1e15 * level * core1
let decoder_fj0 = -1e15 * level * dec0
let decoder_fj1 = -1e15 * level * dec1
let hbridge_fj0 = -1e15 * level * hb0
let hbridge_fj1 = -1e15 * level * hb1
let fj0 = core_fj0 + decoder_fj0 + hbridge_fj0
let fj1 = core_fj1 + decoder_fj1 + hbridge_fj1
let errors = (dout0 gt level/2) + (dout1 lt level/2)
print core_fj0 decoder_fj0 hbridge_fj0 fj0
print core_fj1 decoder_fj1 hbridge_fj1 fj1
print errors
.endc

.end
