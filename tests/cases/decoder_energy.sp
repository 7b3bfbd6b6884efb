* decoder read energy bench
*---------------------------------------------------------------------------

*--- wordline loads -----------------------------------------------------------
.subckt decoder_energy_load rwl wwl vss
XT0   vss  rwl  vss  vss  sg13_lv_nmos  w=1u   l=0.13u  ng=1
XT1   vss  rwl  vss  vss  sg13_lv_nmos  w=1u   l=0.13u  ng=1
XCR   rwl  vss  cparasitic  c=10f
XTW   vss  wwl  vss  vss  sg13_lv_nmos  w=20u  l=0.13u  ng=4
XCW   wwl  vss  cparasitic  c=10f
.ends decoder_energy_load

*--- supplies and stimulus ----------------------------------------------------
* Four 6 ns cycles: a first read of row 7 that charges the floating stack
* nodes, a second read of row 7 with the address held, a read of row 8 right
* after the address steps from 7 to 8 (every address bit toggles), and a
* write of row 8. SEN has a bench supply of its own, so the charge that the
* decoder draws from the SEN pin is kept apart.
vdd     vdd     0  {vdd}
vbench  vbench  0  {vdd}
vbsen   vbsen   0  {vdd}
va0     a0raw   0  pwl(0 {vdd} 12n {vdd} 12.1n 0)
va1     a1raw   0  pwl(0 {vdd} 12n {vdd} 12.1n 0)
va2     a2raw   0  pwl(0 {vdd} 12n {vdd} 12.1n 0)
va3     a3raw   0  pwl(0 0     12n 0     12.1n {vdd})
vsen    senraw  0  pulse(0 {vdd} 1n 100p 100p 3.9n 6n 3)
vwe     weraw   0  pwl(0 0 18.5n 0 18.6n {vdd} 22.5n {vdd} 22.6n 0)
xba0    a0   a0raw   vbench 0 sg13g2_buf_1
xba1    a1   a1raw   vbench 0 sg13g2_buf_1
xba2    a2   a2raw   vbench 0 sg13g2_buf_1
xba3    a3   a3raw   vbench 0 sg13g2_buf_1
xbwe    we   weraw   vbench 0 sg13g2_buf_1
xbwen   wen  weraw   vbench 0 sg13g2_inv_1
xbsen   sen  senraw  vbsen  0 sg13g2_buf_1

*--- device and loads ---------------------------------------------------------
xdut a0 a1 a2 a3 we wen sen
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7
+ rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7
+ wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ vdd 0 decoder

xl0   rwl0  wwl0  0 decoder_energy_load
xl1   rwl1  wwl1  0 decoder_energy_load
xl2   rwl2  wwl2  0 decoder_energy_load
xl3   rwl3  wwl3  0 decoder_energy_load
xl4   rwl4  wwl4  0 decoder_energy_load
xl5   rwl5  wwl5  0 decoder_energy_load
xl6   rwl6  wwl6  0 decoder_energy_load
xl7   rwl7  wwl7  0 decoder_energy_load
xl8   rwl8  wwl8  0 decoder_energy_load
xl9   rwl9  wwl9  0 decoder_energy_load
xl10  rwl10 wwl10 0 decoder_energy_load
xl11  rwl11 wwl11 0 decoder_energy_load
xl12  rwl12 wwl12 0 decoder_energy_load
xl13  rwl13 wwl13 0 decoder_energy_load
xl14  rwl14 wwl14 0 decoder_energy_load
xl15  rwl15 wwl15 0 decoder_energy_load

.option method=gear reltol=1e-4
.tran 5p 24n

.control
save v(vdd) v(sen) v(rwl7) v(rwl8) v(wwl8) i(vdd) i(vbsen)
run
let supply = vecmax(v(vdd))

*--- checks -------------------------------------------------------------------
* Each energy is only taken when its own wordline has reached 90 % of VDD,
* and RWL must stay low through the write.
meas tran rwl7_top    max v(rwl7) from=7n  to=11n
meas tran rwl8_top    max v(rwl8) from=13n to=17n
meas tran wwl8_top    max v(wwl8) from=19n to=23n
meas tran rwl8_write  max v(rwl8) from=18n to=24n
let errors = (rwl7_top lt 0.9*supply) + (rwl8_top lt 0.9*supply) + (wwl8_top lt 0.9*supply)
let errors = errors + (rwl8_write gt 0.1*supply)

*--- energies -----------------------------------------------------------------
meas tran q_hold   integ i(vdd)   from=6n    to=12n
meas tran q_step   integ i(vdd)   from=12n   to=18n
meas tran q_write  integ i(vdd)   from=18n   to=24n
meas tran q_sen    integ i(vbsen) from=12.9n to=14n
let read_fj      = -q_hold  * supply * 1e15
let read_step_fj = -q_step  * supply * 1e15
let write_fj     = -q_write * supply * 1e15
let sen_pin_ff   = -q_sen / supply * 1e15
print errors read_fj read_step_fj write_fj sen_pin_ff
.endc

.end
