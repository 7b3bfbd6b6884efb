* CRESA column write-read pattern bench
*---------------------------------------------------------------------------
* Rows 0 to 15 are written at 5 ns a cycle (0 to 80 ns), then read at 6 ns
* a cycle (80 to 176 ns). Every row starts as the inverse of its data. D is
* the address parity (pattern 0110 1001 1001 0110), or A0 with alt=1.

.param alt=0
.param dtmr=0 dtox=0

*--- supplies -----------------------------------------------------------------
vdd    vdd    0  {vdd}
vbench vbench 0  {vdd}

*--- address: one pulse train for the writes, one for the reads ---------------
va0w  a0_w    0     pulse(0 {vdd}  5n 0.1n 0.1n  4.9n 10n 8)
va0r  a0_raw  a0_w  pulse(0 {vdd} 86n 0.1n 0.1n  5.9n 12n 8)
va1w  a1_w    0     pulse(0 {vdd} 10n 0.1n 0.1n  9.9n 20n 4)
va1r  a1_raw  a1_w  pulse(0 {vdd} 92n 0.1n 0.1n 11.9n 24n 4)
va2w  a2_w    0     pulse(0 {vdd} 20n 0.1n 0.1n 19.9n 40n 2)
va2r  a2_raw  a2_w  pulse(0 {vdd} 104n 0.1n 0.1n 23.9n 48n 2)
va3w  a3_w    0     pulse(0 {vdd} 40n 0.1n 0.1n 39.9n 80n 1)
va3r  a3_raw  a3_w  pulse(0 {vdd} 128n 0.1n 0.1n 47.9n 96n 1)

*--- controls -----------------------------------------------------------------
vwe   we_raw  0  pulse(0 {vdd}  0.5n 0.1n 0.1n 3.9n 5n 16)
vsen  sen_raw 0  pulse(0 {vdd} 81n   0.1n 0.1n 3.9n 6n 16)
vle   le_raw  0  pulse(0 {vdd} 81n   0.1n 0.1n 3.6n 6n 16)
valt  alt_raw 0  {vdd*alt}

*--- write data from the address, through kit gates ---------------------------
xp01  p01    a0_raw  a1_raw  vbench 0 sg13g2_xor2_1
xp23  p23    a2_raw  a3_raw  vbench 0 sg13g2_xor2_1
xpar  parity p01     p23     vbench 0 sg13g2_xor2_1
xsel  d_raw  parity  a0_raw  alt_raw vbench 0 sg13g2_mux2_1

*--- bench buffers ------------------------------------------------------------
xba0  a0   a0_raw   vbench 0 sg13g2_buf_1
xba1  a1   a1_raw   vbench 0 sg13g2_buf_1
xba2  a2   a2_raw   vbench 0 sg13g2_buf_1
xba3  a3   a3_raw   vbench 0 sg13g2_buf_1
xbwe  we   we_raw   vbench 0 sg13g2_buf_1
xbd   d    d_raw    vbench 0 sg13g2_buf_1
xbsen sen  sen_raw  vbench 0 sg13g2_buf_1
xble  le   le_raw   vbench 0 sg13g2_buf_1

*--- column, every row preset to the inverse of its data ----------------------
xcol  a0 a1 a2 a3 we d sen le dout vdd 0 cresa_column
+ d0=1 d1=0 d2={alt} d3={1-alt} d4={alt} d5={1-alt} d6=1 d7=0
+ d8={alt} d9={1-alt} d10=1 d11=0 d12=1 d13=0 d14={alt} d15={1-alt}
+ dtmr={dtmr} dtox={dtox}
xload dout_b dout vdd 0 sg13g2_inv_1

.include ../netlist/column.sp

.tran 10p 177n

.control
save v(dout) v(d) v(vdd) v(xcol.sl) v(xcol.xcore.q) v(xcol.xcore.qb)
let row = 0
while row lt 16
  save v(xcol.xrow{$&row}.w) v(n.xcol.xrow{$&row}.nmtj0#x) v(n.xcol.xrow{$&row}.nmtj1#x)
  let row = row + 1
end
run

let half = v(vdd)[0] / 2
let errors = 0
let write_errors = 0
let strip1_ua_min = 1e6
let strip0_ua_min = 1e6
let unselected_ua_max = 0
let margin_mv = 1e6

let row = 0
while row lt 16
  let t_write = row * 5n
  let t_read  = 80n + row * 6n

* Read: D in the middle of the row's write is its data, DOUT is sampled
* after the latch has closed, the split 0.8 ns after SEN rise.
  let t_data  = t_write + 2.5n
  let t_dout  = t_read + 5.6n
  let t_split = t_read + 1.8n
  meas tran want    find v(d)             at=$&t_data
  meas tran got     find v(dout)          at=$&t_dout
  meas tran q_at    find v(xcol.xcore.q)  at=$&t_split
  meas tran qb_at   find v(xcol.xcore.qb) at=$&t_split
  let bit = want gt half
  let errors = errors + (abs(got - want) gt half)
  let signed = 1000 * (q_at - qb_at) * (2 * bit - 1)
  let margin_mv = margin_mv + (signed - margin_mv) * (signed lt margin_mv)

* Junction states after the last write: MTJ0 antiparallel, MTJ1 parallel for a 1.
  meas tran state0 find v(n.xcol.xrow{$&row}.nmtj0#x) at=80.5n
  meas tran state1 find v(n.xcol.xrow{$&row}.nmtj1#x) at=80.5n
  let write_errors = write_errors + (((state0 gt 0) ne bit) or ((state1 lt 0) ne bit))

* Strip current in the settled part of the row's own WE pulse, from 1.5 ns
* after WE rises (both write decodes and the C-element take about 1 ns at
* ss), and outside its write. The tail after WE falls belongs to the row's
* own write.
  let strip   = (v(xcol.xrow{$&row}.w) - v(xcol.sl)) / 600
  let on      = (time ge t_write + 2.0n) and (time le t_write + 4.3n)
  let off     = (time lt t_write + 0.5n) or (time gt t_write + 5.5n)
  let settled = 1e6 * vecmin(abs(strip) * on + (1 - on))
  let stray   = 1e6 * vecmax(abs(strip) * off)
  let is_one  = mean(strip * on) gt 0
  let unselected_ua_max = unselected_ua_max + (stray - unselected_ua_max) * (stray gt unselected_ua_max)
  let strip1_ua_min = strip1_ua_min + (settled - strip1_ua_min) * is_one * (settled lt strip1_ua_min)
  let strip0_ua_min = strip0_ua_min + (settled - strip0_ua_min) * (1 - is_one) * (settled lt strip0_ua_min)
  let row = row + 1
end

let strip_ua_min = strip1_ua_min + (strip0_ua_min - strip1_ua_min) * (strip0_ua_min lt strip1_ua_min)
print errors write_errors strip1_ua_min strip0_ua_min strip_ua_min unselected_ua_max margin_mv
.endc
.end
