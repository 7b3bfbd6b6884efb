* CRESA read energy bench: row 15 after row 0, row 0 after row 15
*---------------------------------------------------------------------------
* Every address bit changes in both measured reads. Row 0 holds 1 and row 15
* holds 0, so DOUT toggles in each. A measured window runs from 0.1 ns
* before its address change to 0.1 ns before the next one, so it holds its
* own address change, evaluation and precharge. The bench's drivers sit on
* their own supply; the charge that they push into the column's pins is
* counted with the column's own.

*--- supplies --------------------------------------------------------------------
vdd    vdd    0  {vdd}
vbench vbench 0  {vdd}

*--- inputs: row 0 at 0 ns, row 15 at 6 ns, row 0 at 12 ns ------------------------
.param ta1={6n} ta2={12n}
va_raw   a_raw   0 pwl(0 0 {ta1} 0 {ta1+0.1n} {vdd} {ta2} {vdd} {ta2+0.1n} 0)
vwe_raw  we_raw  0 0
vd_raw   d_raw   0 0
vsen_raw sen_raw 0 pwl(0 0 1n 0 1.1n {vdd} 5n {vdd} 5.1n 0 7n 0 7.1n {vdd} 11n {vdd} 11.1n 0
+                      13n 0 13.1n {vdd} 17n {vdd} 17.1n 0)
vle_raw  le_raw  0 pwl(0 0 1n 0 1.1n {vdd} 4.7n {vdd} 4.8n 0 7n 0 7.1n {vdd} 10.7n {vdd} 10.8n 0
+                      13n 0 13.1n {vdd} 16.7n {vdd} 16.8n 0)
xba0  a0  a_raw   vbench 0 sg13g2_buf_1
xba1  a1  a_raw   vbench 0 sg13g2_buf_1
xba2  a2  a_raw   vbench 0 sg13g2_buf_1
xba3  a3  a_raw   vbench 0 sg13g2_buf_1
xbwe  we  we_raw  vbench 0 sg13g2_buf_1
xbd   d   d_raw   vbench 0 sg13g2_buf_1
xbsen sen sen_raw vbench 0 sg13g2_buf_1
xble  le  le_raw  vbench 0 sg13g2_buf_1

*--- pin current sensors ---------------------------------------------------------
vpa0  a0  pa0  0
vpa1  a1  pa1  0
vpa2  a2  pa2  0
vpa3  a3  pa3  0
vpwe  we  pwe  0
vpd   d   pd   0
vpsen sen psen 0
vple  le  ple  0

*--- column and its load ---------------------------------------------------------
xcol  pa0 pa1 pa2 pa3 pwe pd psen ple dout vdd 0 cresa_column d0=1 d15=0
xload dout_b dout vdd 0 sg13g2_inv_1

.include ../netlist/column.sp

.tran 5p 18.5n

.control
save v(dout) v(vdd) i(vdd) i(vpa0) i(vpa1) i(vpa2) i(vpa3) i(vpwe) i(vpd) i(vpsen) i(vple)
run
meas tran level find v(vdd) at=1n

* Only charge flowing into a pin comes from the driver's supply.
let into_pins = 0 * time
foreach pin vpa0 vpa1 vpa2 vpa3 vpwe vpd vpsen vple
  let into_pins = into_pins + i($pin) * (i($pin) gt 0)
end
meas tran core0 integ i(vdd)    from=5.9n  to=11.9n
meas tran core1 integ i(vdd)    from=11.9n to=17.9n
meas tran pins0 integ into_pins from=5.9n  to=11.9n
meas tran pins1 integ into_pins from=11.9n to=17.9n
meas tran dout0 find v(dout) at=11.6n
meas tran dout1 find v(dout) at=17.6n

let column_fj0 = -1e15 * level * core0
let column_fj1 = -1e15 * level * core1
let pin_fj0    = 1e15 * level * pins0
let pin_fj1    = 1e15 * level * pins1
let fj0        = column_fj0 + pin_fj0
let fj1        = column_fj1 + pin_fj1
let errors     = (dout0 gt level/2) + (dout1 lt level/2)
let fj_per_bit = fj0 + (fj1 - fj0) * (fj1 gt fj0)
print column_fj0 pin_fj0 fj0
print column_fj1 pin_fj1 fj1
print errors fj_per_bit
.endc
.end
