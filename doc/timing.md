# CRESA timing parameters

## 1 Timing testbench

The timing testbench (bench timing, deck benches/timing.sp) drives the whole column, with the drawn core's extracted netlist, through kit buffers with 100 ps edges, as the column_rw bench does. Row 6 is read, row 9 is written from 1 to 0, and rows 9, 6 and 9 are then read, so DOUT moves on every read. Rows 6 and 9 differ in every address bit. The bench's write is a data-0 write. Data-1 writes draw the column's smallest strip current, in the column_rw bench at ss_1p08V_m40C of the sign-off run at commit 4f15ce9 (strip1_ua_min 323.4 uA against strip0_ua_min 394.6 uA), so every write ratio below is that of a write with more margin than the column's weakest.

Each timing is a deck parameter whose default is the bench cycle of the architecture. The parameters are listed below, with times taken between the starts of the 100 ps edges at the bench buffers' inputs.

| Parameter | Interval | Bench cycle (ns) |
|---|---|---|
| t_as | address change to SEN rise | 1.0 |
| t_sen | SEN rise to LE fall | 3.7 |
| t_pre | SEN fall to the next SEN rise (precharge) | 2.0 |
| t_we | WE rise to WE fall | 4.0 |
| t_ds | D change to WE rise | 0.5 |
| t_dh | WE fall to D change | 0.5 |
| t_wr | WE fall to the next SEN rise | 1.5 |

Three steps stay fixed: SEN falls 0.3 ns after LE, WE rises 0.5 ns after the address of the write, and the write starts 1 ns after the first read's SEN fall. An address never changes before the SEN fall of the read ahead of it, so a t_pre below t_as also shortens the address setup to t_pre.

The bench prints errors = 0 only when every read and the write are within their limits. It counts one error for each of the following:

- DOUT outside 10 % of VDD of its rail at SEN fall or just before the next SEN rise,
- a read time above 1.5 ns, from SEN at the column pin to DOUT within 10 % of VDD of its rail,
- a junction of row 9 left unswitched at the end of the run,
- less than twice the 200 fC flip charge delivered above the 100 uA threshold (write_ratio below 2),
- a strip current of row 9 above 100 uA in the direction of data 1 (reverse_ua_max), which writes the other value,
- a strip current of any other row above 100 uA (unselected_ua_max),
- SEN and WE above VDD/2 at the same time at the column pins.

It also prints margin_mv, the signed first-stage split 0.8 ns after SEN rise (or at LE fall if that is sooner), the smallest over the four reads.

## 2 Results

Each parameter was swept alone at ss_1p08V_m40C, with the others at the bench cycle. The shortest value with errors = 0 was then run at ff_1p32V_85C, together with a quoted minimum that adds a guard to the shortest value. The table gives the results, and the margin is the bench cycle less the quoted minimum.

| Parameter | Swept at ss (ns) | Shortest at ss (ns) | First failure at ss | Shortest at ff | Quoted minimum (ns) | Quoted at ff | Margin (ns) |
|---|---|---|---|---|---|---|---|
| t_as | 1, 0.5, 0.3, 0.2, 0.1, 0, -0.1, -0.2, -0.3 | 0 (read time 1.50 ns) | -0.1: previous row read | met | 0.2 | met | 0.8 |
| t_sen | 3.7, 3, 2.5, 2, 1.8, 1.6, 1.5, 1.4, 1.3, 1.2, 1.15, 1.1, 1.05, 1 | 1.2 | 1.15: latch closes before DOUT is valid | met | 1.5 | met | 2.2 |
| t_pre | 2, 1.5, 1.4, 1.3, 1.2, 1.1, 1, 0.8, 0.6, 0.5, 0.4, 0.3, 0.2 | 1.3 | 1.2: read time 1.51 ns | met | 1.5 | met | 0.5 |
| t_we | 4, 3, 2.5, 2.2, 2, 1.9, 1.8, 1.6, 1.5, 1.2, 1 | 1.9 (write_ratio 2.03) | 1.8: write_ratio 1.87 | met | 2.5 | met | 1.5 |
| t_ds | 0.5, 0.3, 0.2, 0.1, 0, -0.1, -0.2, -0.3, -0.5, -0.6, -0.7, -1, -1.5, -2 | -0.5 | -0.6: reverse current 120 uA | failed (475 uA) | 0 | met | 0.5 |
| t_dh | 0.5, 0.3, 0.2, 0.1, 0, -0.1, -0.2, -0.3, -0.5 | -0.1 | -0.2: reverse current 151 uA | failed (265 uA) | 0.1 | met | 0.4 |
| t_wr | 1.5, 0.5, 0.2, 0.1, 0.05, 0, -0.1, -0.2 | 0 | -0.1: SEN and WE high together | met | 0.2 | met | 1.3 |

The read parameters are set by the read time. At t_as = 0 the read time is 1.50 ns at ss, exactly at its limit, and at t_as = -0.1 ns the first stage splits towards the previous row's value (margin_mv -242). LE may close 1.2 ns after SEN at ss, just after DOUT settles, and the quoted 1.5 ns equals the read-time limit. The shortest precharge depends on the address setup as well. With t_as = 0.5 ns a 1.2 ns precharge works (read time 1.48 ns) and 1.0 ns fails, and with t_as = 1.0 ns, where the address changes only 0.2 ns after SEN fall, 1.2 ns fails by 10 ps of read time.

The WE pulse is set by the write charge. The H-bridge turns its pull-up on slowly to hold the SL edge rate, so the strip current builds up over the first 1.5 ns of the pulse. In a copy of the timing bench that prints it (build/helper_selftest/timing_strip_ss), row 9 carries 268 uA 1.0 ns after WE rises, 392 uA at 1.5 ns and 411 uA from 2.5 ns on at ss. The junctions still switch with a 1.5 ns pulse, but only a 1.9 ns pulse delivers twice the flip charge. With 1.2 ns the junctions stay unswitched and every later read of row 9 fails.

The data setup and hold are set at ff, not at ss. If D changes while the H-bridge is on, the bridge drives the strips in the wrong direction, and the faster bridge at ff reaches the 100 uA threshold sooner. The short ff sweeps gave t_ds = -0.2 ns met and -0.3 ns failed (167 uA), and t_dh = 0 met and -0.1 ns failed. D must therefore be valid when WE rises and held until WE has fallen, and the quoted 0 and 0.1 ns keep 0.2 and 0.1 ns of guard at ff. The write-to-read turnaround is set by SEN and WE alone. At t_wr = 0 the H-bridge has already released SL when RWL rises, and the largest unselected strip current stays at 21 uA at ss and 45 uA at ff.

With every quoted minimum at once, a read cycle of 3.3 ns (SEN rise to SEN rise) and a write of 3.2 ns (address to the next SEN rise), the bench gave errors = 0 at both corners, with a read time of 1.29 ns and a write_ratio of 2.83 at ss.

## 3 Runs

Every run used `signoff sim` on the dev configuration build/dev/selftest.toml, which includes signoff/cresa.toml and adds the timing bench and the two printing copies named in sections 1 and 2, on the working tree of commit 0e6bb2a with the drawn core's extracted netlist. The runs and their output folders are listed below.

| Runs | Command | Output folder |
|---|---|---|
| t_as at ss | `signoff sim -j 2 build/dev/selftest.toml timing --corner ss_1p08V_m40C --at t_as=1n,0.5n,0.3n,0.2n,0.1n,0,-0.1n,-0.2n,-0.3n` | build/helper_selftest/t_as_ss |
| t_sen at ss | `signoff sim -j 2 build/dev/selftest.toml timing --corner ss_1p08V_m40C --at t_sen=3.7n,3n,2.5n,2n,1.8n,1.6n,1.5n,1.4n,1.3n,1.2n,1.15n,1.1n,1.05n,1n` | build/helper_selftest/t_sen_ss |
| t_pre at ss | `signoff sim -j 2 build/dev/selftest.toml timing --corner ss_1p08V_m40C --at t_pre=2n,1.5n,1.4n,1.3n,1.2n,1.1n,1n,0.8n,0.6n,0.5n,0.4n,0.3n,0.2n` | build/helper_selftest/t_pre_ss |
| t_pre at ss, t_as = 0.5 ns | `signoff sim -j 2 build/dev/selftest.toml timing --corner ss_1p08V_m40C --at t_as=0.5n --at t_pre=1.2n,1n,0.8n,0.6n` | build/helper_selftest/t_pre_ss_as05 |
| t_we at ss | `signoff sim -j 2 build/dev/selftest.toml timing --corner ss_1p08V_m40C --at t_we=4n,3n,2.5n,2.2n,2n,1.9n,1.8n,1.6n,1.5n,1.2n,1n` | build/helper_selftest/t_we_ss |
| t_ds at ss | `signoff sim -j 2 build/dev/selftest.toml timing --corner ss_1p08V_m40C --at t_ds=0.5n,0.3n,0.2n,0.1n,0,-0.1n,-0.2n,-0.3n,-0.5n,-0.6n,-0.7n,-1n,-1.5n,-2n` | build/helper_selftest/t_ds_ss |
| t_dh at ss | `signoff sim -j 2 build/dev/selftest.toml timing --corner ss_1p08V_m40C --at t_dh=0.5n,0.3n,0.2n,0.1n,0,-0.1n,-0.2n,-0.3n,-0.5n` | build/helper_selftest/t_dh_ss |
| t_wr at ss | `signoff sim -j 2 build/dev/selftest.toml timing --corner ss_1p08V_m40C --at t_wr=1.5n,0.5n,0.2n,0.1n,0.05n,0,-0.1n,-0.2n` | build/helper_selftest/t_wr_ss |
| bench cycle at ss | `signoff sim -j 2 build/dev/selftest.toml timing --corner ss_1p08V_m40C` | build/helper_selftest/default_ss |
| bench cycle at ff | `signoff sim -j 2 build/dev/selftest.toml timing --corner ff_1p32V_85C` | build/helper_selftest/default_ff |
| t_as at ff | `signoff sim -j 2 build/dev/selftest.toml timing --corner ff_1p32V_85C --at t_as=0,0.2n` | build/helper_selftest/t_as_ff |
| t_sen at ff | `signoff sim -j 2 build/dev/selftest.toml timing --corner ff_1p32V_85C --at t_sen=1.2n,1.5n` | build/helper_selftest/t_sen_ff |
| t_pre at ff | `signoff sim -j 2 build/dev/selftest.toml timing --corner ff_1p32V_85C --at t_pre=1.3n,1.5n` | build/helper_selftest/t_pre_ff |
| t_we at ff | `signoff sim -j 2 build/dev/selftest.toml timing --corner ff_1p32V_85C --at t_we=1.9n,2.5n` | build/helper_selftest/t_we_ff |
| t_ds at ff | `signoff sim -j 2 build/dev/selftest.toml timing --corner ff_1p32V_85C --at t_ds=-0.5n,0` | build/helper_selftest/t_ds_ff |
| t_ds at ff, short | `signoff sim -j 2 build/dev/selftest.toml timing --corner ff_1p32V_85C --at t_ds=-0.1n,-0.2n,-0.3n` | build/helper_selftest/t_ds_ff_fine |
| t_dh at ff | `signoff sim -j 2 build/dev/selftest.toml timing --corner ff_1p32V_85C --at t_dh=-0.1n,0.1n` | build/helper_selftest/t_dh_ff |
| t_dh at ff, short | `signoff sim -j 2 build/dev/selftest.toml timing --corner ff_1p32V_85C --at t_dh=0,0.05n` | build/helper_selftest/t_dh_ff_fine |
| t_wr at ff | `signoff sim -j 2 build/dev/selftest.toml timing --corner ff_1p32V_85C --at t_wr=0,0.2n` | build/helper_selftest/t_wr_ff |
| quoted minima at ss | `signoff sim -j 2 build/dev/selftest.toml timing --corner ss_1p08V_m40C --at t_as=0.2n --at t_sen=1.5n --at t_pre=1.5n --at t_we=2.5n --at t_ds=0 --at t_dh=0.1n --at t_wr=0.2n` | build/helper_selftest/quoted_ss |
| quoted minima at ff | the same at `--corner ff_1p32V_85C` | build/helper_selftest/quoted_ff |

The bench cycle itself gave errors = 0 at both corners, with a read time of 1.20 ns, write_ratio 5.30 and margin_mv 97.8 at ss, and 0.56 ns, 12.3 and 1169 mV at ff. Not run: the other three corners, the range crossings, the junction spreads, and the three fixed steps of section 1.

## 4 Sweeps after the read-energy changes

The decoder, the pin buffers and the core were changed to meet the read
energy on the worst address transition (design notes 19 to 23), so the
read parameters were swept again at ss_1p08V_m40C on the extracted core of
commit b1ac190. The table gives the results.

| Parameter | Values run at ss (ns) | Shortest at ss (ns) | First failure at ss | Quoted minimum (ns) | Margin to the bench cycle (ns) |
|---|---|---|---|---|---|
| t_as | 0.5, 0.4 | 0.5 (read time 1.46 ns) | 0.4: read time 1.56 ns | 0.7 | 0.3 |
| t_sen | 1.4, 1.3 | 1.3 or less (read time 1.43 ns), not run below | none run | 1.6 | 2.1 |
| t_pre | 1.6, 1.5 | 1.6 (read time 1.43 ns) | 1.5: one read error, read time 2.2 ns | 1.8 | 0.2 |

t_we, t_ds, t_dh and t_wr were not swept again. Their quoted minima were
run together with the new read minima, every quoted minimum at once, at
ss and ff: no error at either corner, with a read time of 1.42 ns and a
write_ratio of 2.95 at ss, and 0.67 ns and 7.10 at ff. At ss with the
temperature at 85 C (a range crossing) a 4 ns WE pulse delivers 896 fC
above the 100 uA threshold to row 9 and a 2.5 ns pulse 488 fC, 4.5 and 2.4
times the 200 fC flip charge. t_sen keeps its 1.6 ns quote, above the
1.5 ns read-time limit, although 1.3 ns worked. Not run: the other three
corners and the fixed steps of section 1.

The runs, each `signoff sim` of the timing bench of signoff/cresa.toml on
the working tree of commit b1ac190, are listed below.

| Runs | Arguments | Output folder |
|---|---|---|
| t_as at ss | `--corner ss_1p08V_m40C --at t_as=0.5n,0.4n` | build/timing2/t_as |
| t_sen at ss | `--corner ss_1p08V_m40C --at t_sen=1.4n,1.3n` | build/timing2/t_sen |
| t_pre at ss | `--corner ss_1p08V_m40C --at t_pre=1.6n,1.5n` | build/timing2/t_pre |
| quoted minima at ss | `--corner ss_1p08V_m40C --at t_as=0.7n --at t_sen=1.6n --at t_pre=1.8n --at t_we=2.5n --at t_ds=0 --at t_dh=0.1n --at t_wr=0.2n` | build/timing2/quoted_ss |
| quoted minima at ff | the same at `--corner ff_1p32V_85C` | build/timing2/quoted_ff |
| write at ss and 85 C | `--corner ss_1p08V_m40C --at temp=85 --at t_we=4n,2.5n` | build/timing2/we_ss85 |

Sections 2 and 3 describe the design of commit 0e6bb2a and stand for the
write parameters only.

## 5 Quoted minima after the hardened write path

The write path gained a second decode, a C-element wordline driver and a
bridge that needs two copies of D to agree (design note 26), which moves
the write's start by up to 0.1 ns at ss. Every quoted minimum was run
again at once, and the write at ss and 85 C, with `signoff sim` of the
timing bench on the working tree of commit 7ffbcc4, extracted core. No
parameter was swept again, and every quote stands.

| Run | Arguments | errors | Read time (ns) | write_ratio | Output folder |
|---|---|---|---|---|---|
| quoted minima at ss | `--corner ss_1p08V_m40C --at t_as=0.7n --at t_sen=1.6n --at t_pre=1.8n --at t_we=2.5n --at t_ds=0 --at t_dh=0.1n --at t_wr=0.2n` | 0 | 1.44 | 2.73 | build/runs14/quoted_ss |
| quoted minima at ff | the same at `--corner ff_1p32V_85C` | 0 | 0.68 | 6.77 | build/runs14/quoted_ff |
| 4 ns write at ss and 85 C | `--corner ss_1p08V_m40C --at temp=85 --at t_we=4n` | 0 | 1.40 | 4.36 | build/runs14/we_ss85 |
| 2.5 ns write at ss and 85 C | `--corner ss_1p08V_m40C --at temp=85 --at t_we=2.5n` | 0 | 1.40 | 2.33 | build/runs14/we_ss85 |

With the 2.5 ns pulse the strip current 1 ns after WE rises is still
below 2 uA at ss (strip_ua), because the second decode's literals and the
C-element take about 1 ns from the WE pin to WWL there; the write still
delivers 2.7 times the flip charge at -40 C and 2.3 times at 85 C.

## 6 Quoted minima after the S precharge change

The S precharge became a stack of a SEN device and a device gated by the
Q side's inverter (design note 30), which changes when the S nodes are back
up in a short precharge. Every quoted minimum was run again at once with
`signoff sim` of the timing bench on the working tree of commit d4372f2,
extracted core, at ss, at ss with the temperature at 85 C, and at ff. No
parameter was swept again, and every quote stands.

| Run | Arguments | errors | Read time (ns) | write_ratio | Output folder |
|---|---|---|---|---|---|
| quoted minima at ss | `--corner ss_1p08V_m40C --at t_as=0.7n --at t_sen=1.6n --at t_pre=1.8n --at t_we=2.5n --at t_ds=0 --at t_dh=0.1n --at t_wr=0.2n` | 0 | 1.48 | 2.73 | build/runs/timing_quoted_ss |
| quoted minima at ss and 85 C | the same with `--at temp=85` | 0 | 1.46 | 2.06 | build/runs/timing_quoted_ss85 |
| quoted minima at ff | the same at `--corner ff_1p32V_85C` | 0 | 0.70 | 6.77 | build/runs/timing_quoted_ff |

The write ratio is that of the bench's data-0 write of row 9. A data-1
write draws the column's smallest strip current and has less margin, and
was not run at these minima. The strike rows at the quoted t_pre are
signoff rows of their own (datasheet, section 4).

## 7 Quoted minima after the bit-line switches

The core gained bit-line switches and a precharge release, which changes
when Q, QB and the S nodes are back up in a short precharge (design note
31). Every quoted minimum was run again at once with `signoff sim` of the
timing bench on the working tree of commit 4f15ce9, extracted core, with
the arguments of section 6. No parameter was swept again, and every quote
stands.

| Run | Arguments | errors | Read time (ns) | write_ratio | Output folder |
|---|---|---|---|---|---|
| quoted minima at ss | as in section 6 | 0 | 1.46 | 2.72 | build/runs/timing_quoted_ss |
| quoted minima at ss and 85 C | the same with `--at temp=85` | 0 | 1.41 | 2.05 | build/runs/timing_quoted_ss85 |
| quoted minima at ff | the same at `--corner ff_1p32V_85C` | 0 | 0.65 | 6.77 | build/runs/timing_quoted_ff |

