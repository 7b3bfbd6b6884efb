* CRESA strike bench cycle: a read of row 1, then the struck read of row 0
*---------------------------------------------------------------------------
* Row 1 holds the other value, so the struck read starts from the state
* that a real read leaves behind. The first read is the bench cycle's (SEN
* and LE rise at 1.0 ns, LE falls at 4.7 ns, SEN at 5.0 ns); the second
* starts t_pre later, with A0 changing 1 ns
* before it. The strike lands 1.7 ns after the second SEN rise,
* taken at the midpoint of the source edge (at_pin=0) or at the 50 % point
* of SEN at the slice's pin (at_pin=1, pin_delay measured by the bench's
* first pass). LE falls 2 ns after the strike, SEN 0.3 ns after LE.

* The deck sets t_sen2 and t_strike from t_pre, at_pin and pin_delay.
.param t_close  = {t_strike + 2n}
.param t_open   = {t_close + 0.3n}
.param t_stop   = {t_open + 0.5n}

*--- supplies ---------------------------------------------------------------------
vdd     vdd     0  {vdd}
vbench  vbench  0  {vdd}

*--- SEN, LE and A0 ----------------------------------------------------------------
vsen    sen_in   0  pwl(0 0 0.95n 0 1.05n {vdd} 4.95n {vdd} 5.05n 0
+                       {t_sen2 - 50p} 0 {t_sen2 + 50p} {vdd} {t_open - 50p} {vdd} {t_open + 50p} 0)
vle     le_in    0  pwl(0 0 0.95n 0 1.05n {vdd} 4.65n {vdd} 4.75n 0
+                       {t_sen2 - 50p} 0 {t_sen2 + 50p} {vdd} {t_close - 50p} {vdd} {t_close + 50p} 0)
va0     a0_in    0  pwl(0 {vdd} {t_sen2 - 1.05n} {vdd} {t_sen2 - 0.95n} 0)

*--- times for the measures, in ns --------------------------------------------------
vmsen2   sen2_mark   0 {t_sen2 * 1e9}
vmstrike strike_mark 0 {t_strike * 1e9}
vmclose  close_mark  0 {t_close * 1e9}
vmstop   stop_mark   0 {t_stop * 1e9}
