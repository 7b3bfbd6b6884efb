* CRESA march self-test on the transistor column through d_cosim
*---------------------------------------------------------------------------
* Every cycle starts on a rising edge of the bench clock. The engine's read
* and we marks gate the bench's SEN, LE and WE strobes in kit AND gates.

.param t_cycle=6n
.param t_start=12n
.param operations=160

.csparam cycle_s={t_cycle}
.csparam start_s={t_start}
.csparam operations_s={operations}

*--- supplies -----------------------------------------------------------------
vdd    vdd    0  {vdd}
vbench vbench 0  {vdd}

*--- clock, reset and start ------------------------------------------------------
* Reset and start change in the middle of a cycle, away from the sampling edge.
vclk   clk_raw   0 pulse(0 {vdd} {t_cycle} 0.1n 0.1n {t_cycle/2-0.1n} {t_cycle})
vrst   rst_raw   0 pwl(0 0 {1.5*t_cycle} 0 {1.5*t_cycle+0.1n} {vdd})
vstart start_raw 0 pwl(0 0 {1.5*t_cycle} 0 {1.5*t_cycle+0.1n} {vdd}
+                      {2.5*t_cycle} {vdd} {2.5*t_cycle+0.1n} 0)
xbclk   clk   clk_raw   vbench 0 sg13g2_buf_1
xbrst   rst_n rst_raw   vbench 0 sg13g2_buf_1
xbstart start start_raw vbench 0 sg13g2_buf_1

*--- strobes: WE 1.5 to 5.5 ns, SEN 1.7 to 5.7 ns, LE 1.7 to 5.4 ns --------------
* The flow constrains the engine's outputs to settle 1 ns after the edge.
vwes  we_strobe_raw  0 pulse(0 {vdd} {t_cycle+1.5n} 0.1n 0.1n 3.9n {t_cycle})
vsens sen_strobe_raw 0 pulse(0 {vdd} {t_cycle+1.7n} 0.1n 0.1n 3.9n {t_cycle})
vles  le_strobe_raw  0 pulse(0 {vdd} {t_cycle+1.7n} 0.1n 0.1n 3.6n {t_cycle})
xbwes  we_strobe  we_strobe_raw  vbench 0 sg13g2_buf_1
xbsens sen_strobe sen_strobe_raw vbench 0 sg13g2_buf_1
xbles  le_strobe  le_strobe_raw  vbench 0 sg13g2_buf_1

*--- engine ---------------------------------------------------------------------
.model to_logic  adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
* The engine's outputs follow the clock by the latest output arrival that
* the flow's row allows (output_arrival_ns).
.model engine    d_cosim(simulation="ivlng" sim_args=["$ROOT/build/selftest/selftest_top.vvp"] delay=0.85n)

aadc  [clk rst_n start dout] [clk_d rst_d start_d dout_d] to_logic
abist [clk_d rst_d start_d dout_d]
+     [a3_d a2_d a1_d a0_d we_d d_d read_d done_d fail_d fa3_d fa2_d fa1_d fa0_d] engine
adac  [a3_d a2_d a1_d a0_d we_d d_d read_d done_d fail_d fa3_d fa2_d fa1_d fa0_d]
+     [a3_raw a2_raw a1_raw a0_raw we_mark d_raw read_mark done fail fa3 fa2 fa1 fa0] to_analog

*--- column inputs -----------------------------------------------------------------
xba0  a0   a0_raw  vbench 0 sg13g2_buf_1
xba1  a1   a1_raw  vbench 0 sg13g2_buf_1
xba2  a2   a2_raw  vbench 0 sg13g2_buf_1
xba3  a3   a3_raw  vbench 0 sg13g2_buf_1
xbd   d    d_raw   vbench 0 sg13g2_buf_1
xgwe  we   we_mark   we_strobe  vbench 0 sg13g2_and2_1
xgsen sen  read_mark sen_strobe vbench 0 sg13g2_and2_1
xgle  le   read_mark le_strobe  vbench 0 sg13g2_and2_1

*--- column, every row preset to 1 so that the first element writes -----------
xcol  a0 a1 a2 a3 we d sen le dout vdd 0 cresa_column
+ d0=1 d1=1 d2=1 d3=1 d4=1 d5=1 d6=1 d7=1 d8=1 d9=1 d10=1 d11=1 d12=1 d13=1 d14=1 d15=1
xload dout_b dout vdd 0 sg13g2_inv_1

.include ../netlist/column.sp

.tran 10p {t_start + (operations + 1) * t_cycle}

.control
* XSPICE devices drop trtol to 1. Restore the default 7 that the analog
* benches run with, which cuts the run time by about a third.
set xtrtol=7
save v(vdd) v(sen) v(we) v(dout) v(done) v(fail) v(fa3) v(fa2) v(fa1) v(fa0)
run

let level = v(vdd)[0]
let half  = level / 2

*--- cycles: one read or one write each, never SEN with WE --------------------------
* SEN is sampled in the middle of its strobe and WE in the middle of its own.
let reads  = 0
let writes = 0
let idle   = 0
let cycle  = 0
while cycle lt operations_s
  let edge_at = start_s + cycle * cycle_s
  let window = (time ge edge_at + 2.5n) and (time le edge_at + 2.6n)
  let sen_at = mean(v(sen) * window) / (mean(window) + 1e-30)
  let we_at  = mean(v(we) * window) / (mean(window) + 1e-30)
  let reads  = reads + (sen_at gt half)
  let writes = writes + (we_at gt half)
  let idle   = idle + ((sen_at gt half) eq (we_at gt half)) + (mean(window) eq 0)
  let cycle  = cycle + 1
end
let overlap = vecmax((v(sen) gt half) and (v(we) gt half))

*--- result after the last operation ----------------------------------------------
let tail = time ge start_s + (operations_s + 0.5) * cycle_s
let done_v = mean(v(done) * tail) / (mean(tail) + 1e-30)
let fail_v = mean(v(fail) * tail) / (mean(tail) + 1e-30)
let done = (done_v gt half) * (mean(tail) gt 0)
let fail = (fail_v gt half) + (mean(tail) eq 0)
let weight = mean(tail) + 1e-30
let fail_addr = 8 * (mean(v(fa3) * tail) / weight gt half) + 4 * (mean(v(fa2) * tail) / weight gt half)
let fail_addr = fail_addr + 2 * (mean(v(fa1) * tail) / weight gt half) + (mean(v(fa0) * tail) / weight gt half)

let selftest_pass = done * (1 - fail) * (reads eq 80) * (writes eq 80) * (idle eq 0) * (1 - overlap)
print reads writes idle overlap fail_addr
print done fail selftest_pass
.endc
.end
