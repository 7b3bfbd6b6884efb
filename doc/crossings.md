# CRESA range crossings

## 1 Runs

Each block's shortest testbench was run once outside CI at the crossings that the specification's ranges of process, supply, temperature and junction spread allow, with `signoff sim` on the schematic at commit 26e03da, and the results are listed below.

| Crossing | Bench | Command | Commit | errors | t_valid_ns | recovery_ns | write_errors | strip_ua_min | unselected_ua_max | margin_mv | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 ss, 1.08 V, -40 C | read | `signoff sim signoff/cresa.toml read --corner ss_1p08V_m40C` | 26e03da | 0 | 1.360 | | | | | | met |
| 1 ss, 1.08 V, -40 C | strike | `signoff sim signoff/cresa.toml strike --corner ss_1p08V_m40C` | 26e03da | 0 | | 0.627 | | | | | met |
| 1 ss, 1.08 V, -40 C | strike2 | `signoff sim signoff/cresa.toml strike2 --corner ss_1p08V_m40C` | 26e03da | 0 | | 0.567 | | | | | met |
| 1 ss, 1.08 V, -40 C | column_rw | `signoff sim signoff/cresa.toml column_rw --corner ss_1p08V_m40C` | 26e03da | 0 | | | 0 | 255.4 | 10.28 | 101.0 | met |
| 1 ss, 1.08 V, -40 C | column_rw | `signoff sim signoff/cresa.toml column_rw --corner ss_1p08V_m40C` | 26e03da, bench of b83db1d | 0 | | | 0 | 251.7 | 10.28 | 101.0 | met |
| 1 ss, 1.08 V, -40 C | strike_one | `signoff sim signoff/cresa.toml strike_one --corner ss_1p08V_m40C --at hit_q=1 --at data=0` | 26e03da | 0 | | 0.569 | | | | | met |
| 1 ss, 1.08 V, -40 C | mismatch | `signoff sim signoff/cresa.toml mismatch --corner ss_1p08V_m40C --samples 40` | 26e03da | 0 | | | | | | 42.1 | met |
| 2 ff, 1.08 V, 85 C | read | `signoff sim signoff/cresa.toml read --corner ff_1p32V_85C --at vdd=1.08` | 26e03da | 0 | 0.917 | | | | | | met |
| 2 ff, 1.08 V, 85 C | strike | `signoff sim signoff/cresa.toml strike --corner ff_1p32V_85C --at vdd=1.08` | 26e03da | 0 | | 0.554 | | | | | met |
| 2 ff, 1.08 V, 85 C | strike2 | `signoff sim signoff/cresa.toml strike2 --corner ff_1p32V_85C --at vdd=1.08` | 26e03da | 0 | | 0.394 | | | | | met |
| 2 ff, 1.08 V, 85 C | column_rw | `signoff sim signoff/cresa.toml column_rw --corner ff_1p32V_85C --at vdd=1.08` | 26e03da | 0 | | | 0 | 387.7 | 13.20 | 411.1 | met |
| 3 ss, 1.08 V, 85 C | read | `signoff sim signoff/cresa.toml read --corner ss_1p08V_m40C --at temp=85` | 26e03da | 0 | 1.350 | | | | | | met |
| 3 ss, 1.08 V, 85 C | strike | `signoff sim signoff/cresa.toml strike --corner ss_1p08V_m40C --at temp=85` | 26e03da | 0 | | 0.665 | | | | | met |
| 3 ss, 1.08 V, 85 C | strike2 | `signoff sim signoff/cresa.toml strike2 --corner ss_1p08V_m40C --at temp=85` | 26e03da | 0 | | 0.575 | | | | | met |
| 3 ss, 1.08 V, 85 C | column_rw | `signoff sim signoff/cresa.toml column_rw --corner ss_1p08V_m40C --at temp=85` | 26e03da | 0 | | | 0 | 156.6 | 9.01 | 138.4 | met |
| 4 ff, 1.32 V, -40 C | read | `signoff sim signoff/cresa.toml read --corner ff_1p32V_85C --at temp=-40` | 26e03da | 0 | 0.631 | | | | | | met |
| 4 ff, 1.32 V, -40 C | strike | `signoff sim signoff/cresa.toml strike --corner ff_1p32V_85C --at temp=-40` | 26e03da | 0 | | 0.358 | | | | | met |
| 4 ff, 1.32 V, -40 C | strike2 | `signoff sim signoff/cresa.toml strike2 --corner ff_1p32V_85C --at temp=-40` | 26e03da | 0 | | 0.247 | | | | | met |
| 4 ff, 1.32 V, -40 C | column_rw | `signoff sim signoff/cresa.toml column_rw --corner ff_1p32V_85C --at temp=-40` | 26e03da | 0 | | | 0 | 651.4 | 25.93 | 1291.6 | met |
| 5 ss, 1.08 V, -40 C, TMR -10 %, barrier +2 % | read | `signoff sim signoff/cresa.toml read --corner ss_1p08V_m40C --at dtmr=-0.1 --at dtox=0.02` | 26e03da | 0 | 1.395 | | | | | | met |
| 5 ss, 1.08 V, -40 C, TMR -10 %, barrier +2 % | column_rw | `signoff sim signoff/cresa.toml column_rw --corner ss_1p08V_m40C --at dtmr=-0.1 --at dtox=0.02` | 26e03da, bench of b83db1d | 0 | | | 0 | 251.7 | 10.28 | 76.2 | met |
| 5 ss, 1.08 V, -40 C, TMR -10 %, barrier +2 % | strike_one | `signoff sim signoff/cresa.toml strike_one --corner ss_1p08V_m40C --at dtmr=-0.1 --at dtox=0.02 --at hit_q=1 --at data=0` | 26e03da | 0 | | 0.569 | | | | | met |
| 5 ss, 1.08 V, -40 C, TMR -10 %, barrier +2 % | strike_one | `signoff sim signoff/cresa.toml strike_one --corner ss_1p08V_m40C --at dtmr=-0.1 --at dtox=0.02 --at hit_qb=1 --at hit_q=0 --at data=1` | 26e03da | 0 | | 0.569 | | | | | met |
| 6 ff, 1.32 V, 85 C, TMR +10 %, barrier -2 % | read | `signoff sim signoff/cresa.toml read --corner ff_1p32V_85C --at dtmr=0.1 --at dtox=-0.02` | 26e03da | 0 | 0.655 | | | | | | met |
| 6 ff, 1.32 V, 85 C, TMR +10 %, barrier -2 % | column_rw | `signoff sim signoff/cresa.toml column_rw --corner ff_1p32V_85C --at dtmr=0.1 --at dtox=-0.02` | 26e03da, bench of b83db1d | 0 | | | 0 | 640.3 | 21.49 | 1290.0 | met |
| 6 ff, 1.32 V, 85 C, TMR +10 %, barrier -2 % | strike_one | `signoff sim signoff/cresa.toml strike_one --corner ff_1p32V_85C --at dtmr=0.1 --at dtox=-0.02 --at hit_q=1 --at data=0` | 26e03da | 0 | | 0.339 | | | | | met |
| 6 ff, 1.32 V, 85 C, TMR +10 %, barrier -2 % | strike_one | `signoff sim signoff/cresa.toml strike_one --corner ff_1p32V_85C --at dtmr=0.1 --at dtox=-0.02 --at hit_qb=1 --at hit_q=0 --at data=1` | 26e03da | 0 | | 0.337 | | | | | met |
| ff, 1.32 V, 85 C, nominal junctions | column_rw | `signoff sim signoff/cresa.toml column_rw --corner ff_1p32V_85C` | 26e03da, bench of b83db1d | 0 | | | 0 | 640.3 | 21.48 | 1267.5 | met |
| ff, 1.32 V, 85 C, nominal junctions | strike_one | `signoff sim signoff/cresa.toml strike_one --corner ff_1p32V_85C --at hit_q=1 --at data=0` | 26e03da | 0 | | 0.339 | | | | | met |

Every figure comes from the schematic, with estimated wire loads and the MTJ bench model, since no block is drawn yet. A result is met when the run shows no read, write or strike error, a read time within 1.5 ns, a recovery within 1.0 ns after a single 150 fC strike (strike, strike_one) and within 1.5 ns after a 100 fC double strike (strike2), and an unselected strip current below 100 uA. No crossing made a block stop working or miss a row.

The column_rw runs marked with commit b83db1d use the rewritten testbench of that commit, because the earlier one does not pass dtmr and dtox to the column. It was also run at the two locked corners with nominal junctions, so that crossings 5 and 6 have a reference from the same testbench. The lines at ff_1p32V_85C with nominal junctions are such references and not crossings. The mismatch testbench prints its first-stage split as split_mv, and the margin column gives the least of its 40 samples (sigma 25.9 mV).

## 2 Findings

The smallest selected strip current, 156.6 uA at slow process, 1.08 V and 85 C, is the closest that any crossing comes to the 100 uA write threshold, and every junction was still fully switched at the end of the writes. At that current a strip needs 200 fC / (156.6 - 100) uA = 3.5 ns of its 4 ns WE pulse, so the write margin there is about 1.1 times the switching time, against the factor of 2 that the write budget plans at the locked slow corner. No row of the specification judges it, and it is listed in the datasheet's operating notes. At the fast crossings the first stage has already regenerated 0.8 ns after SEN rise, so margin_mv there reads the full swing and not the split.

Not run at the crossings: strike and strike2 at crossings 5 and 6, whose testbenches do not pass dtmr and dtox to the strike slice, and the strike500, energy and leakage testbenches.

## 3 Reruns on the drawn core

The runs above were made on the schematic before the latch and SEN buffer
were resized (commit cb3d8dc) and the core was drawn. The crossings that
came closest to a limit were run again with `signoff sim` at commit
fff3ca1, where every bench simulates the extracted core. The table lists
them, and every result is met.

| Crossing | Bench | Command | errors | t_valid_ns | recovery_ns | write_errors | strip_ua_min | unselected_ua_max | margin_mv |
|---|---|---|---|---|---|---|---|---|---|
| 5 ss, TMR -10 %, barrier +2 % | read | `signoff sim signoff/cresa.toml read --corner ss_1p08V_m40C --at dtmr=-0.1 --at dtox=0.02` | 0 | 1.316 | | | | | |
| 3 ss, 1.08 V, 85 C | read | `signoff sim signoff/cresa.toml read --corner ss_1p08V_m40C --at temp=85` | 0 | 1.205 | | | | | |
| 3 ss, 1.08 V, 85 C | strike | `signoff sim signoff/cresa.toml strike --corner ss_1p08V_m40C --at temp=85` | 0 | | 0.675 | | | | |
| 3 ss, 1.08 V, 85 C | column_rw | `signoff sim signoff/cresa.toml column_rw --corner ss_1p08V_m40C --at temp=85` | 0 | | | 0 | 152.5 | 9.00 | 119.2 |
| 2 ff, 1.08 V, 85 C | read | `signoff sim signoff/cresa.toml read --corner ff_1p32V_85C --at vdd=1.08` | 0 | 0.782 | | | | | |

The other runs of section 1 were not repeated on the drawn core.

## 4 Reruns after the read-energy changes

The decoder, the pin buffers and the core changed to meet the read energy
on the worst address transition (design notes 19 to 23), so the crossings
of the read, the strikes and the write were run again with `signoff sim`
on the working tree of commit b1ac190, extracted core. The table lists
them, and every result is met. At crossing 5 the design of commit c9d0ff9
read in 1.53 ns and missed the 1.5 ns limit; design note 22 gives the
change that mends it.

| Crossing | Bench | Command | errors | t_valid_ns | recovery_ns | write_errors | strip_ua_min | unselected_ua_max |
|---|---|---|---|---|---|---|---|---|
| 2 ff, 1.08 V, 85 C | read | `signoff sim signoff/cresa.toml read --corner ff_1p32V_85C --at vdd=1.08` | 0 | 0.904 | | | | |
| 2 ff, 1.08 V, 85 C | strike | `signoff sim signoff/cresa.toml strike --corner ff_1p32V_85C --at vdd=1.08` | 0 | | 0.471 | | | |
| 2 ff, 1.08 V, 85 C | column_rw | `signoff sim signoff/cresa.toml column_rw --corner ff_1p32V_85C --at vdd=1.08` | 0 | | | 0 | 393.6 | 14.2 |
| 3 ss, 1.08 V, 85 C | read | `signoff sim signoff/cresa.toml read --corner ss_1p08V_m40C --at temp=85` | 0 | 1.413 | | | | |
| 3 ss, 1.08 V, 85 C | strike | `signoff sim signoff/cresa.toml strike --corner ss_1p08V_m40C --at temp=85` | 0 | | 0.575 | | | |
| 3 ss, 1.08 V, 85 C | column_rw | `signoff sim signoff/cresa.toml column_rw --corner ss_1p08V_m40C --at temp=85` | 0 | | | 0 | 157.1 | 20.8 |
| 4 ff, 1.32 V, -40 C | read | `signoff sim signoff/cresa.toml read --corner ff_1p32V_85C --at temp=-40` | 0 | 0.642 | | | | |
| 5 ss, TMR -10 %, barrier +2 % | read | `signoff sim signoff/cresa.toml read --corner ss_1p08V_m40C --at dtmr=-0.1 --at dtox=0.02` | 0 | 1.487 | | | | |

The strike2, mismatch and strike_one runs of section 1 and the crossing-4
strike and write runs were not repeated. Crossing 5 leaves 13 ps to the
read-time limit.

## 5 Runs after the hardened write path

The write path gained a second decode, a C-element wordline driver, two
copies of D and SL capacitance (design note 26), and the column_rw bench
now takes the settled strip current from 1.5 ns after WE rises. The write
crossings were run again with `signoff sim` on the working tree of commit
a38a3d5, extracted core, and the write-path strike bench was run at the
ss corner at 85 C. The table lists them.

| Crossing | Bench | Command | errors | write_errors | strip_ua_min | unselected_ua_max | Write-path figures | Result |
|---|---|---|---|---|---|---|---|---|
| 2 ff, 1.08 V, 85 C | column_rw | `signoff sim signoff/cresa.toml column_rw --corner ff_1p32V_85C --at vdd=1.08` | 0 | 0 | 427.7 | 9.5 | | met |
| 3 ss, 1.08 V, 85 C | column_rw | `signoff sim signoff/cresa.toml column_rw --corner ss_1p08V_m40C --at temp=85` | 0 | 0 | 283.6 | 13.1 | | met |
| 5 ss, TMR -10 %, barrier +2 % | column_rw | `signoff sim signoff/cresa.toml column_rw --corner ss_1p08V_m40C --at dtmr=-0.1 --at dtox=0.02` | 0 | 0 | 323.4 | 11.3 | | met |
| 3 ss, 1.08 V, 85 C | write_strike | `signoff sim signoff/cresa.toml write_strike --corner ss_1p08V_m40C --at temp=85` | | | | | idle strip 56.3 uA, 0 fC over threshold, write ratio 1.90, 43.9 uA against the data | missed: write ratio below 2 |

At ss and 85 C a strike on the gate of the bridge's WBL pull-up in a
data-1 write, or of its SL pull-up in a data-0 write, turns that PMOS off,
and its starved NAND pull-down takes long to turn it back on, so the
written row gets 1.90 and 1.97 times the flip charge. No idle strip comes
near the threshold. The design review had foreseen the case at 2.3, and
the crossing stands in signoff/pending.

## 6 Runs after the S precharge change

The S precharge became a stack of a SEN device and a device gated by the
Q side's inverter (design note 30), and every strike bench now strikes
after a read of the other value. The read and strike crossings were run
again with `signoff sim` on the working tree of commit d4372f2, extracted
core. The table lists them. Crossing 3 is a set of project rows now
(strike_single_ss_85c and strike_double_ss_85c, at both precharge times
and both strike placements).

| Crossing | Bench | Command | errors | t_valid_ns | recovery_ns | Result |
|---|---|---|---|---|---|---|
| 2 ff, 1.08 V, 85 C | read | `signoff sim signoff/cresa.toml read --corner ff_1p32V_85C --at vdd=1.08` | 0 | 0.929 | | met |
| 2 ff, 1.08 V, 85 C | strike | `signoff sim signoff/cresa.toml strike --corner ff_1p32V_85C --at vdd=1.08` | 0 | | 0.474 | met |
| 2 ff, 1.08 V, 85 C | strike2 | `signoff sim signoff/cresa.toml strike2 --corner ff_1p32V_85C --at vdd=1.08` | 0 | | 0.404 | met |
| 3 ss, 1.08 V, 85 C | read | `signoff sim signoff/cresa.toml read --corner ss_1p08V_m40C --at temp=85` | 0 | 1.433 | | met |
| 3 ss, 1.08 V, 85 C | strike | `signoff sim signoff/cresa.toml strike --corner ss_1p08V_m40C --at temp=85 --at t_pre=2n,1.8n --at at_pin=0,1` | 0 | | 0.585 | met |
| 3 ss, 1.08 V, 85 C | strike2 | the same for strike2 | 0 | | 0.585 | met |
| 4 ff, 1.32 V, -40 C | read | `signoff sim signoff/cresa.toml read --corner ff_1p32V_85C --at temp=-40` | 0 | 0.662 | | met |
| 4 ff, 1.32 V, -40 C | strike | `signoff sim signoff/cresa.toml strike --corner ff_1p32V_85C --at temp=-40` | 0 | | 0.332 | met |
| 4 ff, 1.32 V, -40 C | strike2 | `signoff sim signoff/cresa.toml strike2 --corner ff_1p32V_85C --at temp=-40` | 0 | | 0.242 | met |
| 5 ss, TMR -10 %, barrier +2 % | read | `signoff sim signoff/cresa.toml read --corner ss_1p08V_m40C --at dtmr=-0.1 --at dtox=0.02` | 0 | 1.522 | | missed: read time above 1.5 ns |

Crossing 5 read in 1.487 ns before the change (section 4). The q_inv
and qb_inv gates of the new stacks slow both reads by about 20 ps
(`signoff sim` of the read bench at ss_1p08V_m40C on the schematic core,
with and without those gates, on uncommitted working trees, design note
30), so the read of 0 at crossing 5 now misses
the limit by 22 ps. The sign-off corners hold (1.477 ns at ss), and the
miss stands in signoff/pending. Not run again: column_rw, mismatch and
strike_one at the crossings.

## 7 After the bit-line switches

The read bench now times the first read after a long standby as well, and
the core gained bit-line switches and a precharge release (design note 31).
The two read crossings at slow process were run again with `signoff sim`
on the working tree of commit 4f15ce9, extracted core. The table gives the
worse of the two reads (t_valid_ns) and the first read alone (t_first_ns).

| Crossing | Bench | Command | errors | t_valid_ns | t_first_ns | Result |
|---|---|---|---|---|---|---|
| 3 ss, 1.08 V, 85 C | read | `signoff sim signoff/cresa.toml read --corner ss_1p08V_m40C --at temp=85` | 0 | 1.412 | 1.412 | met |
| 5 ss, TMR -10 %, barrier +2 % | read | `signoff sim signoff/cresa.toml read --corner ss_1p08V_m40C --at dtmr=-0.1 --at dtox=0.02` | 0 | 1.521 | 1.521 | missed: read time above 1.5 ns |

At crossing 5 the read after a read takes 1.516 ns, against 1.522 ns before
the change, and the first read after a long standby 1.521 ns. The miss
stands in signoff/pending. The strike, write and mismatch crossings were
not run again.

