* decoder address walk bench
*---------------------------------------------------------------------------

*--- wordline loads -----------------------------------------------------------
* Read pair of one bit cell, and the write select at its largest candidate size.
.subckt decoder_walk_load rwl wwl vss
XT0   vss  rwl  vss  vss  sg13_lv_nmos  w=1u   l=0.13u  ng=1
XT1   vss  rwl  vss  vss  sg13_lv_nmos  w=1u   l=0.13u  ng=1
XCR   rwl  vss  cparasitic  c=10f
XTW   vss  wwl  vss  vss  sg13_lv_nmos  w=20u  l=0.13u  ng=4
XCW   wwl  vss  cparasitic  c=10f
.ends decoder_walk_load

*--- supplies and stimulus ----------------------------------------------------
* The address counts through all 16 values twice, one value per 6 ns cycle
* and with the column's cycle timing: first writes (WE from 0.5 ns to 4.5 ns
* after the address edge), then reads (SEN from 1 ns to 5 ns).
vdd     vdd     0  {vdd}
vbench  vbench  0  {vdd}
va0     a0raw   0  pulse(0 {vdd} 6n   100p 100p 5.9n  12n)
va1     a1raw   0  pulse(0 {vdd} 12n  100p 100p 11.9n 24n)
va2     a2raw   0  pulse(0 {vdd} 24n  100p 100p 23.9n 48n)
va3     a3raw   0  pulse(0 {vdd} 48n  100p 100p 47.9n 96n)
vwe     weraw   0  pulse(0 {vdd} 0.5n 100p 100p 3.9n  6n  16)
vsen    senraw  0  pulse(0 {vdd} 97n  100p 100p 3.9n  6n  16)
xba0    a0   a0raw   vbench 0 sg13g2_buf_1
xba1    a1   a1raw   vbench 0 sg13g2_buf_1
xba2    a2   a2raw   vbench 0 sg13g2_buf_1
xba3    a3   a3raw   vbench 0 sg13g2_buf_1
xbwe    we   weraw   vbench 0 sg13g2_buf_1
xbwen   wen  weraw   vbench 0 sg13g2_inv_1
xbsen   sen  senraw  vbench 0 sg13g2_buf_1

*--- device and loads ---------------------------------------------------------
xdut a0 a1 a2 a3 we wen sen
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7
+ rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7
+ wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ vdd 0 decoder

xl0   rwl0  wwl0  0 decoder_walk_load
xl1   rwl1  wwl1  0 decoder_walk_load
xl2   rwl2  wwl2  0 decoder_walk_load
xl3   rwl3  wwl3  0 decoder_walk_load
xl4   rwl4  wwl4  0 decoder_walk_load
xl5   rwl5  wwl5  0 decoder_walk_load
xl6   rwl6  wwl6  0 decoder_walk_load
xl7   rwl7  wwl7  0 decoder_walk_load
xl8   rwl8  wwl8  0 decoder_walk_load
xl9   rwl9  wwl9  0 decoder_walk_load
xl10  rwl10 wwl10 0 decoder_walk_load
xl11  rwl11 wwl11 0 decoder_walk_load
xl12  rwl12 wwl12 0 decoder_walk_load
xl13  rwl13 wwl13 0 decoder_walk_load
xl14  rwl14 wwl14 0 decoder_walk_load
xl15  rwl15 wwl15 0 decoder_walk_load

.option method=gear reltol=1e-4
.tran 10p 192n

.control
save v(vdd) v(sen) v(we)
+ v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7)
+ v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15)
+ v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7)
+ v(wwl8) v(wwl9) v(wwl10) v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15)
run

let supply   = vecmax(v(vdd))
let errors   = 0
let sel_min  = supply
let idle_max = 0

*--- levels ------------------------------------------------------------------
* The addressed line must be above 90 % of VDD at the end of its pulse, and
* below 10 % before the pulse and by the next address edge. Every other
* line must stay below 10 % through the whole cycle, edges included.
foreach a 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let t0     = $a * 6n
  let t1     = t0 + 96n
  let write  = (time ge t0) & (time lt t0 + 6n)
  let read   = (time ge t1) & (time lt t1 + 6n)
  let w_high = (time ge t0 + 4.0n) & (time le t0 + 4.45n)
  let r_high = (time ge t1 + 4.5n) & (time le t1 + 4.95n)
  let w_low  = write & ((time lt t0 + 0.45n) | (time ge t0 + 5.99n))
  let r_low  = read & ((time lt t1 + 0.95n) | (time ge t1 + 5.99n))
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let low_w = vecmax(v(wwl$k) * read)
    let low_r = vecmax(v(rwl$k) * write)
    if $k = $a
      let high_w = vecmin(v(wwl$k) * w_high + (1 - w_high) * 10)
      let high_r = vecmin(v(rwl$k) * r_high + (1 - r_high) * 10)
      let low_w  = max(low_w, vecmax(v(wwl$k) * w_low))
      let low_r  = max(low_r, vecmax(v(rwl$k) * r_low))
      let sel_min = min(sel_min, min(high_r, high_w))
    else
      let high_w = supply
      let high_r = supply
      let low_w  = max(low_w, vecmax(v(wwl$k) * write))
      let low_r  = max(low_r, vecmax(v(rwl$k) * read))
    end
    let idle_max = max(idle_max, max(low_r, low_w))
    let errors = errors + (high_r lt 0.9 * supply) + (high_w lt 0.9 * supply)
    let errors = errors + (low_r gt 0.1 * supply) + (low_w gt 0.1 * supply)
  end
end

*--- edges --------------------------------------------------------------------
* A measure that fails leaves its 1 s preset, which shows in the worst case.
let t_rise  = 0
let t_wrise = 0
let t_fall  = 0
let t_wfall = 0
foreach a 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let t0 = $a * 6n
  let t1 = t0 + 96n
  let d_rwl  = 1
  let d_wwl  = 1
  let f_rwl  = 1
  let f_wwl  = 1
  meas tran d_rwl trig v(sen) val=$&supply/2 rise=1 td=$&t1 targ v(rwl$a) val=0.9*$&supply rise=1 td=$&t1
  meas tran d_wwl trig v(we)  val=$&supply/2 rise=1 td=$&t0 targ v(wwl$a) val=0.9*$&supply rise=1 td=$&t0
  meas tran f_rwl trig v(sen) val=$&supply/2 fall=1 td=$&t1 targ v(rwl$a) val=0.1*$&supply fall=1 td=$&t1
  meas tran f_wwl trig v(we)  val=$&supply/2 fall=1 td=$&t0 targ v(wwl$a) val=0.1*$&supply fall=1 td=$&t0
  let t_rise  = max(t_rise, d_rwl)
  let t_wrise = max(t_wrise, d_wwl)
  let t_fall  = max(t_fall, f_rwl)
  let t_wfall = max(t_wfall, f_wwl)
end

*--- figures ------------------------------------------------------------------
let sen_rwl_ps         = t_rise * 1e12
let we_wwl_ps          = t_wrise * 1e12
let sen_rwl_fall_ps    = t_fall * 1e12
let we_wwl_fall_ps     = t_wfall * 1e12
let selected_min_pct   = sel_min / supply * 100
let unselected_max_pct = idle_max / supply * 100
print errors selected_min_pct unselected_max_pct
print sen_rwl_ps we_wwl_ps sen_rwl_fall_ps we_wwl_fall_ps
.endc

.end
