*---------------------------------------------------------------------------
* pcsa_core.sp  hardened PCSA with tail switch and output latch
*---------------------------------------------------------------------------
.subckt pcsa_core SEN LE BL BLB SL DOUT SEN_BUF VDD VSS

*--- SEN buffer ---------------------------------------------------------------
* The rising edge starts the evaluation, so both stages are skewed for it.
* sen_buf also strobes the decoder's read group gates, so the selected RWL
* always rises after the tail switch is on.
XSENBN  sen_b    SEN      VSS      VSS  sg13_lv_nmos  w=1u     l=0.13u  ng=1
XSENBP  sen_b    SEN      VDD      VDD  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1
XSENN   sen_buf  sen_b    VSS      VSS  sg13_lv_nmos  w=0.8u   l=0.13u  ng=1
XSENP   sen_buf  sen_b    VDD      VDD  sg13_lv_pmos  w=3u     l=0.13u  ng=2

*--- precharge release ---------------------------------------------------------
* sen_late lets go of Q, QB and the S nodes about when the selected RWL rises,
* so that Q and QB, still held up, charge BL and BLB in the meantime. The
* starved pull-down of the first stage sets that delay. The fall is fast, so
* the precharge starts one stage after the bit-line switches turn off.
XSL1N   sen_lb   sen_buf  VSS      VSS  sg13_lv_nmos  w=0.15u  l=0.4u   ng=1
XSL1P   sen_lb   sen_buf  VDD      VDD  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1
XSL2N   sen_late sen_lb   VSS      VSS  sg13_lv_nmos  w=1u     l=0.13u  ng=1
XSL2P   sen_late sen_lb   VDD      VDD  sg13_lv_pmos  w=1u     l=0.13u  ng=1

*--- LE buffer ----------------------------------------------------------------
XLEBN   le_b     LE       VSS      VSS  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
XLEBP   le_b     LE       VDD      VDD  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1
XLEN    le_buf   le_b     VSS      VSS  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
XLEP    le_buf   le_b     VDD      VDD  sg13_lv_pmos  w=0.5u   l=0.15u  ng=1

*--- tail switch --------------------------------------------------------------
XN1     SL       sen_buf  VSS      VSS  sg13_lv_nmos  w=4u     l=0.13u  ng=2

*--- precharge ----------------------------------------------------------------
XP1     q        sen_late VDD      VDD  sg13_lv_pmos  w=1.2u   l=0.13u  ng=1
XP4     qb       sen_late VDD      VDD  sg13_lv_pmos  w=1.2u   l=0.13u  ng=1
* Each S node is precharged only once its Q side is back up (q_inv low),
* when its pull-down through P7 and N6 is off, so the precharge never
* fights it and can be fast enough for the shortest t_pre at ss.
XPS0    s0_pre   sen_late VDD      VDD  sg13_lv_pmos  w=1.3u   l=0.13u  ng=1
XPS0Q   s0       q_inv    s0_pre   VDD  sg13_lv_pmos  w=1.3u   l=0.13u  ng=1
XPS1    s1_pre   sen_late VDD      VDD  sg13_lv_pmos  w=1.3u   l=0.13u  ng=1
XPS1Q   s1       qb_inv   s1_pre   VDD  sg13_lv_pmos  w=1.3u   l=0.13u  ng=1

*--- first stage --------------------------------------------------------------
* N2 and N3 are 1 um2 each for matching, at a W/L that leaves P2 and P3
* more than twice theirs. P2 and P3 are set by current at -40 C with their
* gate at VSS, against N2 and N3 drawing through the antiparallel junction.
XN2     q        qb       bl_q     VSS  sg13_lv_nmos  w=3.8u   l=0.26u  ng=2
XN3     qb       q        blb_q    VSS  sg13_lv_nmos  w=3.8u   l=0.26u  ng=2
XP2     q        s1       VDD      VDD  sg13_lv_pmos  w=4u     l=0.13u  ng=2
XP3     qb       s0       VDD      VDD  sg13_lv_pmos  w=4u     l=0.13u  ng=2

*--- bit-line switches -----------------------------------------------------------
* Off while SEN is low, so N2 and N3 cannot charge BL and BLB through a long
* standby, and every read starts from the same bit-line charge. A wider
* switch costs more on sen_buf, which strobes the RWL, than it gains.
XNI0    bl_q     sen_buf  BL       VSS  sg13_lv_nmos  w=2u     l=0.13u  ng=1
XNI1    blb_q    sen_buf  BLB      VSS  sg13_lv_nmos  w=2u     l=0.13u  ng=1

*--- low-node restore ---------------------------------------------------------
XNQA    q        qb       q_pull   VSS  sg13_lv_nmos  w=2u     l=0.13u  ng=2
XNQB    q_pull   s0_inv   VSS      VSS  sg13_lv_nmos  w=2u     l=0.13u  ng=2
XNQBA   qb       q        qb_pull  VSS  sg13_lv_nmos  w=2u     l=0.13u  ng=2
XNQBB   qb_pull  s1_inv   VSS      VSS  sg13_lv_nmos  w=2u     l=0.13u  ng=2

*--- S stage ------------------------------------------------------------------
* P5 and P6 out-source the 150 fC peak (0.58 mA) with margin, so a struck
* high S node stays above VDD - |Vtp| and its partner's pull-up stays off.
* Each um here costs about 2.5 fJ a read on the S nodes.
XP5     s0       s1       VDD      VDD  sg13_lv_pmos  w=6u     l=0.13u  ng=3
XP6     s1       s0       VDD      VDD  sg13_lv_pmos  w=6u     l=0.13u  ng=3
XP7     s0       q        s0_tail  VDD  sg13_lv_pmos  w=2u     l=0.15u  ng=1
XP8     s1       qb       s1_tail  VDD  sg13_lv_pmos  w=2u     l=0.15u  ng=1
XN6     s0       q_inv    s0_tail  VSS  sg13_lv_nmos  w=1.5u   l=0.13u  ng=1
XN7     s1       qb_inv   s1_tail  VSS  sg13_lv_nmos  w=1.5u   l=0.13u  ng=1
XN4     s0_tail  s1       VSS      VSS  sg13_lv_nmos  w=2u     l=0.13u  ng=1
XN5     s1_tail  s0       VSS      VSS  sg13_lv_nmos  w=2u     l=0.13u  ng=1

*--- q and qb inverters -------------------------------------------------------
* Ratioed for a high threshold, so q_inv rises early on a falling q. Each
* drives one S pull-down, one S precharge stack and one latch stack.
XIQN    q_inv    q        VSS      VSS  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
XIQP    q_inv    q        VDD      VDD  sg13_lv_pmos  w=3u     l=0.13u  ng=1
XIQBN   qb_inv   qb       VSS      VSS  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
XIQBP   qb_inv   qb       VDD      VDD  sg13_lv_pmos  w=3u     l=0.13u  ng=1

*--- S-node inverters ---------------------------------------------------------
* A plain inverter of s0 keeps the q restore stack on after a read of data 0,
* which holds q low against P1 through precharge. Each is a NOR with sen_b.
XIS0N   s0_inv   s0       VSS      VSS  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
XIS0C   s0_inv   sen_b    VSS      VSS  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
XIS0Q   s0_feed  sen_b    VDD      VDD  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1
XIS0P   s0_inv   s0       s0_feed  VDD  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1
XIS1N   s1_inv   s1       VSS      VSS  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
XIS1C   s1_inv   sen_b    VSS      VSS  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
XIS1Q   s1_feed  sen_b    VDD      VDD  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1
XIS1P   s1_inv   s1       s1_feed  VDD  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1

*--- output latch -------------------------------------------------------------
* Set and reset stacks gated by LE. q_inv and qb_inv are both low while q and
* qb are precharged, so DOUT keeps the last read until the first stage splits.
XSETA   hold     le_buf   set_n    VSS  sg13_lv_nmos  w=2.5u   l=0.13u  ng=1
XSETB   set_n    qb_inv   VSS      VSS  sg13_lv_nmos  w=2.5u   l=0.13u  ng=1
XRSTA   hold_b   le_buf   reset_n  VSS  sg13_lv_nmos  w=2.5u   l=0.13u  ng=1
XRSTB   reset_n  q_inv    VSS      VSS  sg13_lv_nmos  w=2.5u   l=0.13u  ng=1

* Keeper pair. The PMOS completes each flip, so it sets the latch delay
* and is not made weak; the 2.5 um stacks still win at fs and -40 C.
XKP1    hold     hold_b   VDD      VDD  sg13_lv_pmos  w=1u     l=0.13u  ng=1
XKN1    hold     hold_b   VSS      VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
XKP2    hold_b   hold     VDD      VDD  sg13_lv_pmos  w=1u     l=0.13u  ng=1
XKN2    hold_b   hold     VSS      VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1

XOUTN   DOUT     hold     VSS      VSS  sg13_lv_nmos  w=1u     l=0.13u  ng=1
XOUTP   DOUT     hold     VDD      VDD  sg13_lv_pmos  w=1.5u   l=0.13u  ng=1

.ends pcsa_core
