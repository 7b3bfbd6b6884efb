* decoder standby leakage bench
*---------------------------------------------------------------------------

*--- supplies and stimulus ----------------------------------------------------
* WE and SEN are held low, and the address is held at each value in turn.
vdd     vdd     0  {vdd}
vbench  vbench  0  {vdd}
.param bit0=0 bit1=0 bit2=0 bit3=0
va0     a0raw   0  dc {vdd*bit0}
va1     a1raw   0  dc {vdd*bit1}
va2     a2raw   0  dc {vdd*bit2}
va3     a3raw   0  dc {vdd*bit3}
vsen    senraw  0  dc 0
vwe     weraw   0  dc 0
xba0    a0   a0raw   vbench 0 sg13g2_buf_1
xba1    a1   a1raw   vbench 0 sg13g2_buf_1
xba2    a2   a2raw   vbench 0 sg13g2_buf_1
xba3    a3   a3raw   vbench 0 sg13g2_buf_1
xbsen   sen  senraw  vbench 0 sg13g2_buf_1
xbwe    we   weraw   vbench 0 sg13g2_buf_1
xbwen   wen  weraw   vbench 0 sg13g2_inv_1

*--- device -------------------------------------------------------------------
xdut a0 a1 a2 a3 we wen sen
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7
+ rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7
+ wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ vdd 0 decoder

.option method=gear reltol=1e-4
.tran 100p 100n

.control
save i(vdd) v(vdd) v(a0) v(a1) v(a2) v(a3)
let errors = 0
let worst = 0
let address_worst = 0
* An operating point that fails falls back to a transient without warning,
* so the current is averaged over the end of a 100 ns transient instead.
foreach a 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let b0 = $a % 2
  let b1 = floor($a / 2) % 2
  let b2 = floor($a / 4) % 2
  let b3 = floor($a / 8) % 2
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  alterparam bit3 = $&b3
  reset
  run
  let iavg = -1
  meas tran iavg avg i(vdd) from=80n to=100n
  let na_address = -iavg * 1e9
  let last = length(time) - 1
  let supply = v(vdd)[last]
  let held = (v(a0)[last] gt supply/2) + 2*(v(a1)[last] gt supply/2) + 4*(v(a2)[last] gt supply/2) + 8*(v(a3)[last] gt supply/2)
  let errors = errors + (held ne $a)
  print na_address held
  if na_address > worst
    let worst = na_address
    let address_worst = $a
  end
  destroy all
end
let na = worst
print na address_worst errors
.endc

.end
