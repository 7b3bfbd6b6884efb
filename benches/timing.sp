* CRESA column timing bench: one write and four reads
*---------------------------------------------------------------------------
* Row 6 is read (1), row 9 is written from 1 to 0, then rows 9, 6 and 9 are
* read, so DOUT moves on every read. Every time below is the start of a
* 100 ps edge at the bench buffers' inputs.

*--- timing parameters (defaults are the bench cycle) -------------------------
.param t_as=1n
.param t_sen=3.7n
.param t_pre=2n
.param t_we=4n
.param t_ds=0.5n
.param t_dh=0.5n
.param t_wr=1.5n

*--- fixed steps ---------------------------------------------------------------
.param t_edge=0.1n
.param t_close=0.3n
.param t_wait=1n

*--- edge times ----------------------------------------------------------------
* An address can change no earlier than the SEN fall of the read before it,
* so with t_pre below t_as the address setup shrinks to t_pre.
.param t_lead={min(t_as, t_pre)}
.param sen1={t_wait}
.param le1={sen1 + t_sen}
.param off1={le1 + t_close}
.param write_at={off1 + t_wait}
.param we_on={write_at + 0.5n}
.param we_off={we_on + t_we}
.param d_fall={we_on - t_ds}
.param d_rise={we_off + t_dh}
.param sen2={we_off + t_wr}
.param le2={sen2 + t_sen}
.param off2={le2 + t_close}
.param sen3={off2 + t_pre}
.param addr3={sen3 - t_lead}
.param le3={sen3 + t_sen}
.param off3={le3 + t_close}
.param sen4={off3 + t_pre}
.param addr4={sen4 - t_lead}
.param le4={sen4 + t_sen}
.param off4={le4 + t_close}
.param t_end={off4 + t_wait}

* signoff takes a --at parameter only where the deck writes it as {name}, so
* every timing is also copied to a vector here.
.csparam t_as_s={t_as}
.csparam t_sen_s={t_sen}
.csparam t_pre_s={t_pre}
.csparam t_we_s={t_we}
.csparam t_ds_s={t_ds}
.csparam t_dh_s={t_dh}
.csparam t_wr_s={t_wr}
.csparam we_on_s={we_on}
.csparam we_off_s={we_off}
.csparam end_s={t_end}
.csparam sen1_s={sen1}
.csparam sen2_s={sen2}
.csparam sen3_s={sen3}
.csparam sen4_s={sen4}
.csparam le1_s={le1}
.csparam le2_s={le2}
.csparam le3_s={le3}
.csparam le4_s={le4}
.csparam off1_s={off1}
.csparam off2_s={off2}
.csparam off3_s={off3}
.csparam off4_s={off4}

*--- supplies -----------------------------------------------------------------
vdd    vdd    0  {vdd}
vbench vbench 0  {vdd}

*--- stimulus ------------------------------------------------------------------
* Rows 6 and 9 differ in every address bit. The write of row 9 is a data-0
* write; a data-1 write draws less strip current and has less margin.
vaddr  addr_raw  0 pwl(0 0 {write_at} 0 {write_at+t_edge} {vdd}
+                      {addr3} {vdd} {addr3+t_edge} 0 {addr4} 0 {addr4+t_edge} {vdd})
vaddrb addrb_raw 0 pwl(0 {vdd} {write_at} {vdd} {write_at+t_edge} 0
+                      {addr3} 0 {addr3+t_edge} {vdd} {addr4} {vdd} {addr4+t_edge} 0)
vwe   we_raw   0 pwl(0 0 {we_on} 0 {we_on+t_edge} {vdd} {we_off} {vdd} {we_off+t_edge} 0)
vd    d_raw    0 pwl(0 {vdd} {d_fall} {vdd} {d_fall+t_edge} 0 {d_rise} 0 {d_rise+t_edge} {vdd})
vsen  sen_raw  0 pwl(0 0
+                    {sen1} 0 {sen1+t_edge} {vdd} {off1} {vdd} {off1+t_edge} 0
+                    {sen2} 0 {sen2+t_edge} {vdd} {off2} {vdd} {off2+t_edge} 0
+                    {sen3} 0 {sen3+t_edge} {vdd} {off3} {vdd} {off3+t_edge} 0
+                    {sen4} 0 {sen4+t_edge} {vdd} {off4} {vdd} {off4+t_edge} 0)
vle   le_raw   0 pwl(0 0
+                    {sen1} 0 {sen1+t_edge} {vdd} {le1} {vdd} {le1+t_edge} 0
+                    {sen2} 0 {sen2+t_edge} {vdd} {le2} {vdd} {le2+t_edge} 0
+                    {sen3} 0 {sen3+t_edge} {vdd} {le3} {vdd} {le3+t_edge} 0
+                    {sen4} 0 {sen4+t_edge} {vdd} {le4} {vdd} {le4+t_edge} 0)

*--- bench buffers ------------------------------------------------------------
xba0  a0   addr_raw  vbench 0 sg13g2_buf_1
xba1  a1   addrb_raw vbench 0 sg13g2_buf_1
xba2  a2   addrb_raw vbench 0 sg13g2_buf_1
xba3  a3   addr_raw  vbench 0 sg13g2_buf_1
xbwe  we   we_raw    vbench 0 sg13g2_buf_1
xbd   d    d_raw     vbench 0 sg13g2_buf_1
xbsen sen  sen_raw   vbench 0 sg13g2_buf_1
xble  le   le_raw    vbench 0 sg13g2_buf_1

*--- column -------------------------------------------------------------------
xcol  a0 a1 a2 a3 we d sen le dout vdd 0 cresa_column d6=1 d9=1
xload dout_b dout vdd 0 sg13g2_inv_1

.include ../netlist/column.sp

.tran 10p {t_end}

.control
save v(dout) v(vdd) v(sen) v(we) v(xcol.sl) v(xcol.xcore.q) v(xcol.xcore.qb)
save v(n.xcol.xrow9.nmtj0#x) v(n.xcol.xrow9.nmtj1#x)
let row = 0
while row lt 16
  save v(xcol.xrow{$&row}.w)
  let row = row + 1
end
run

let level = v(vdd)[0]
let half  = level / 2

*--- reads: DOUT at SEN fall and just before the next SEN rise ------------------
* Samples are 40 ps window means, so a sample never keeps an old value the
* way a failed meas does. A read fails outside 10 % of VDD of its rail.
compose want       values 1 0 1 0
compose sen_times  values $&sen1_s $&sen2_s $&sen3_s $&sen4_s
compose le_times   values $&le1_s $&le2_s $&le3_s $&le4_s
compose off_times  values $&off1_s $&off2_s $&off3_s $&off4_s
compose next_times values $&sen2_s $&sen3_s $&sen4_s $&end_s

let read_errors = 0
let margin_mv   = 1e6
let t_valid_ns  = 0
let k = 0
while k lt 4
  let bit  = want[k]
  let rail = level * bit

  let at = off_times[k]
  let in_window = (time ge at) and (time le at + 40p)
  let read_errors = read_errors + (mean(in_window) eq 0)
  let dout_off = mean(v(dout) * in_window) / (mean(in_window) + 1e-30)
  let read_errors = read_errors + (abs(dout_off - rail) gt 0.1 * level)

  let at = next_times[k] - 50p
  let in_window = (time ge at) and (time le at + 40p)
  let read_errors = read_errors + (mean(in_window) eq 0)
  let dout_next = mean(v(dout) * in_window) / (mean(in_window) + 1e-30)
  let read_errors = read_errors + (abs(dout_next - rail) gt 0.1 * level)

* Read time from SEN at the column pin, against the 1.5 ns limit.
  let rising  = (time ge sen_times[k]) and (v(sen) gt half)
  let sen_pin = vecmin(time * rising + (1 - rising))
  let read_errors = read_errors + (sen_pin gt end_s)
  let window = (time ge sen_pin) and (time le off_times[k])
  let bad    = abs(v(dout) - rail) gt 0.1 * level
  let valid_ns = 1e9 * (vecmax(time * window * bad) - sen_pin)
  let valid_ns = valid_ns * (valid_ns gt 0)
  let read_errors = read_errors + (valid_ns gt 1.5)
  let t_valid_ns = t_valid_ns + (valid_ns - t_valid_ns) * (valid_ns gt t_valid_ns)

* Split of the first stage 0.8 ns after SEN, or at LE fall if that is sooner.
  let at = sen_times[k] + 0.8n
  let at = at + (le_times[k] - at) * (le_times[k] lt at)
  let in_window = (time ge at) and (time le at + 40p)
  let q_at  = mean(v(xcol.xcore.q) * in_window) / (mean(in_window) + 1e-30)
  let qb_at = mean(v(xcol.xcore.qb) * in_window) / (mean(in_window) + 1e-30)
  let signed = 1000 * (q_at - qb_at) * (2 * bit - 1)
  let margin_mv = margin_mv + (signed - margin_mv) * (signed lt margin_mv)
  let k = k + 1
end

*--- write of row 9 from 1 to 0 ------------------------------------------------
* Data 0 drives the strips from SL to W. The write must leave MTJ0 parallel
* and MTJ1 antiparallel, and deliver twice the 200 fC flip charge above the
* 100 uA threshold. Current the other way above threshold writes the other
* value, so it counts as an error wherever it flows.
let tail = time ge end_s - 50p
let state0 = mean(v(n.xcol.xrow9.nmtj0#x) * tail) / (mean(tail) + 1e-30)
let state1 = mean(v(n.xcol.xrow9.nmtj1#x) * tail) / (mean(tail) + 1e-30)
let write_errors = (state0 ge 0) + (state1 le 0) + (mean(tail) eq 0)

let strip   = (v(xcol.sl) - v(xcol.xrow9.w)) / 600
let over    = (strip - 100u) * (strip gt 100u)
let q_write_fc = 1e15 * vecmax(integ(over))
let write_ratio = q_write_fc / 200
let reverse_ua_max = 1e6 * vecmax(-strip)

* Strip current from 1 ns after WE rises, as the column_rw bench takes it.
let lead = 1n
let lead = lead + (t_we_s / 2 - lead) * (t_we_s / 2 lt lead)
let on = (time ge we_on_s + lead) and (time le we_off_s)
let strip_ua = 1e6 * vecmin(strip * on + (1 - on))

*--- unselected strips ----------------------------------------------------------
let unselected_ua_max = 0
let row = 0
while row lt 16
  if row eq 9
    let row = row + 1
  end
  let stray = 1e6 * vecmax(abs(v(xcol.xrow{$&row}.w) - v(xcol.sl)) / 600)
  let unselected_ua_max = unselected_ua_max + (stray - unselected_ua_max) * (stray gt unselected_ua_max)
  let row = row + 1
end

* SEN high during a write lets N1 pull SL against the write driver.
let overlap = vecmax((v(sen) gt half) and (v(we) gt half))
let limit_errors = (write_ratio lt 2) + (reverse_ua_max ge 100) + (unselected_ua_max ge 100) + overlap
let errors = read_errors + write_errors + limit_errors
print read_errors write_errors limit_errors overlap
print strip_ua q_write_fc write_ratio reverse_ua_max unselected_ua_max
print errors t_valid_ns margin_mv
.endc
.end
