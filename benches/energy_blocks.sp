* CRESA read energy per block: row 15 after row 0, row 0 after row 15
*---------------------------------------------------------------------------
* The energy bench's pattern and windows on the column with one supply per
* block, and the charge that the bench's drivers push into each pin group.
* The bit cells have no supply pin: their read current is charge that the
* core and the decoder have already drawn.

*--- supplies --------------------------------------------------------------------
vpin   vdd_pin  0  {vdd}
vdec   vdd_dec  0  {vdd}
vhb    vdd_hb   0  {vdd}
vcore  vdd_core 0  {vdd}
vbench vbench   0  {vdd}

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
xcol  pa0 pa1 pa2 pa3 pwe pd psen ple dout vdd_pin vdd_dec vdd_hb vdd_core 0 cresa_column_blocks
+     d0=1 d15=0
xload dout_b dout vdd_core 0 sg13g2_inv_1

.include column_blocks.sp

.tran 5p 18.5n

.control
save v(dout) v(vdd_core) i(vpin) i(vdec) i(vhb) i(vcore)
save i(vpa0) i(vpa1) i(vpa2) i(vpa3) i(vpwe) i(vpd) i(vpsen) i(vple)
run
meas tran level find v(vdd_core) at=1n

* Only charge flowing into a pin comes from the driver's supply.
let into_address = 0 * time
foreach pin vpa0 vpa1 vpa2 vpa3
  let into_address = into_address + i($pin) * (i($pin) gt 0)
end
let into_sen    = i(vpsen) * (i(vpsen) gt 0)
let into_le     = i(vple) * (i(vple) gt 0)
let into_write  = i(vpwe) * (i(vpwe) gt 0) + i(vpd) * (i(vpd) gt 0)

* Window 0 holds the read of row 15 (data 0), window 1 the read of row 0 (data 1).

meas tran q_pin0  integ i(vpin)       from=5.9n  to=11.9n
meas tran q_dec0  integ i(vdec)       from=5.9n  to=11.9n
meas tran q_hb0   integ i(vhb)        from=5.9n  to=11.9n
meas tran q_core0 integ i(vcore)      from=5.9n  to=11.9n
meas tran q_addr0 integ into_address  from=5.9n  to=11.9n
meas tran q_sen0  integ into_sen      from=5.9n  to=11.9n
meas tran q_le0   integ into_le       from=5.9n  to=11.9n
meas tran q_wr0   integ into_write    from=5.9n  to=11.9n
let pinbuf_fj0      = -1e15 * level * q_pin0
let decoder_fj0     = -1e15 * level * q_dec0
let hbridge_fj0     = -1e15 * level * q_hb0
let core_fj0        = -1e15 * level * q_core0
let address_pin_fj0 = 1e15 * level * q_addr0
let sen_pin_fj0     = 1e15 * level * q_sen0
let le_pin_fj0      = 1e15 * level * q_le0
let write_pin_fj0   = 1e15 * level * q_wr0
let fj0 = pinbuf_fj0 + decoder_fj0 + hbridge_fj0 + core_fj0
+     + address_pin_fj0 + sen_pin_fj0 + le_pin_fj0 + write_pin_fj0
print pinbuf_fj0 decoder_fj0 hbridge_fj0 core_fj0
print address_pin_fj0 sen_pin_fj0 le_pin_fj0 write_pin_fj0 fj0

meas tran q_pin1  integ i(vpin)       from=11.9n to=17.9n
meas tran q_dec1  integ i(vdec)       from=11.9n to=17.9n
meas tran q_hb1   integ i(vhb)        from=11.9n to=17.9n
meas tran q_core1 integ i(vcore)      from=11.9n to=17.9n
meas tran q_addr1 integ into_address  from=11.9n to=17.9n
meas tran q_sen1  integ into_sen      from=11.9n to=17.9n
meas tran q_le1   integ into_le       from=11.9n to=17.9n
meas tran q_wr1   integ into_write    from=11.9n to=17.9n
let pinbuf_fj1      = -1e15 * level * q_pin1
let decoder_fj1     = -1e15 * level * q_dec1
let hbridge_fj1     = -1e15 * level * q_hb1
let core_fj1        = -1e15 * level * q_core1
let address_pin_fj1 = 1e15 * level * q_addr1
let sen_pin_fj1     = 1e15 * level * q_sen1
let le_pin_fj1      = 1e15 * level * q_le1
let write_pin_fj1   = 1e15 * level * q_wr1
let fj1 = pinbuf_fj1 + decoder_fj1 + hbridge_fj1 + core_fj1
+     + address_pin_fj1 + sen_pin_fj1 + le_pin_fj1 + write_pin_fj1
print pinbuf_fj1 decoder_fj1 hbridge_fj1 core_fj1
print address_pin_fj1 sen_pin_fj1 le_pin_fj1 write_pin_fj1 fj1
.endc

.end
