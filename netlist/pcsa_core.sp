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

*--- LE buffer ----------------------------------------------------------------
XLEBN   le_b     LE       VSS      VSS  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
XLEBP   le_b     LE       VDD      VDD  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1
XLEN    le_buf   le_b     VSS      VSS  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
XLEP    le_buf   le_b     VDD      VDD  sg13_lv_pmos  w=0.5u   l=0.15u  ng=1

*--- tail switch --------------------------------------------------------------
XN1     SL       sen_buf  VSS      VSS  sg13_lv_nmos  w=4u     l=0.13u  ng=2

*--- precharge ----------------------------------------------------------------
XP1     q        sen_buf  VDD      VDD  sg13_lv_pmos  w=1.5u   l=0.13u  ng=1
XP4     qb       sen_buf  VDD      VDD  sg13_lv_pmos  w=1.5u   l=0.13u  ng=1
* The S nodes have all of precharge to rise, and until Q and QB are back
* up their pull-downs fight these devices, so they are small.
XPS0    s0       sen_buf  VDD      VDD  sg13_lv_pmos  w=0.25u  l=0.18u  ng=1
XPS1    s1       sen_buf  VDD      VDD  sg13_lv_pmos  w=0.25u  l=0.18u  ng=1

*--- first stage --------------------------------------------------------------
* N2 and N3 are 1 um2 each for matching, at a W/L that leaves P2 and P3
* more than twice theirs. P2 and P3 are set by current at -40 C with their
* gate at VSS, against N2 and N3 drawing through the antiparallel junction.
XN2     q        qb       BL       VSS  sg13_lv_nmos  w=3.8u   l=0.26u  ng=2
XN3     qb       q        BLB      VSS  sg13_lv_nmos  w=3.8u   l=0.26u  ng=2
XP2     q        s1       VDD      VDD  sg13_lv_pmos  w=4u     l=0.13u  ng=2
XP3     qb       s0       VDD      VDD  sg13_lv_pmos  w=4u     l=0.13u  ng=2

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
* drives one S pull-down and one latch stack.
XIQN    q_inv    q        VSS      VSS  sg13_lv_nmos  w=0.4u   l=0.13u  ng=1
XIQP    q_inv    q        VDD      VDD  sg13_lv_pmos  w=2u     l=0.13u  ng=1
XIQBN   qb_inv   qb       VSS      VSS  sg13_lv_nmos  w=0.4u   l=0.13u  ng=1
XIQBP   qb_inv   qb       VDD      VDD  sg13_lv_pmos  w=2u     l=0.13u  ng=1

*--- q and qb buffers ---------------------------------------------------------
* Full-swing copies of q and qb for the latch pull-ups, skewed for the fall.
XQBN    q_buf    q_inv    VSS      VSS  sg13_lv_nmos  w=1u     l=0.13u  ng=1
XQBP    q_buf    q_inv    VDD      VDD  sg13_lv_pmos  w=0.4u   l=0.13u  ng=1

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

*--- S-node copies for the latch ------------------------------------------------
* s0 and s1 again, from the NOR outputs, so that the latch stacks load
* neither S node. High through precharge.
XS0BN   s0_buf   s0_inv   VSS      VSS  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
XS0BP   s0_buf   s0_inv   VDD      VDD  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1

*--- DICE output latch --------------------------------------------------------
* Four nodes, each pulled up by the node before it and down by the node
* after it. latch_a and latch_c hold one value, latch_b and latch_d the
* other, and only both of a pair moving together flips the cell. The
* pull-ups are strong and the pull-downs weak, so a struck low node cannot
* pull its neighbour down, and a struck high node that lifts its neighbour
* is pulled back up once the strike ends.
XDPA    latch_a  latch_d  VDD      VDD  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XDNA    latch_a  latch_b  VSS      VSS  sg13_lv_nmos  w=0.15u  l=0.3u   ng=1
XDPB    latch_b  latch_a  VDD      VDD  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XDNB    latch_b  latch_c  VSS      VSS  sg13_lv_nmos  w=0.15u  l=0.3u   ng=1
XDPC    latch_c  latch_b  VDD      VDD  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XDNC    latch_c  latch_d  VSS      VSS  sg13_lv_nmos  w=0.15u  l=0.3u   ng=1
XDPD    latch_d  latch_c  VDD      VDD  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XDND    latch_d  latch_a  VSS      VSS  sg13_lv_nmos  w=0.15u  l=0.3u   ng=1

*--- latch write stacks -------------------------------------------------------
* Gated by LE, and all off while q and qb are precharged, so DOUT keeps the
* last read. A read of 1 pulls latch_a and latch_c down and latch_b and
* latch_d up, a read of 0 the reverse, so the cell is written whole and
* never fights its own devices. The pull-ups start on q or qb itself and
* the pull-downs on q_inv or qb_inv. The second stack of each pair also
* needs an S-stage node that a strike on q, qb, q_inv or qb_inv leaves
* alone, so no single strike drives both stacks of one pair.
XADL    latch_a  le_buf   down_a   VSS  sg13_lv_nmos  w=1u     l=0.13u  ng=1
XADI    down_a   qb_inv   VSS      VSS  sg13_lv_nmos  w=1u     l=0.13u  ng=1
XCDL    latch_c  le_buf   down_c   VSS  sg13_lv_nmos  w=1.5u   l=0.13u  ng=1
XCDI    down_c   qb_inv   down_cs  VSS  sg13_lv_nmos  w=1.5u   l=0.13u  ng=1
XCDS    down_cs  s0_buf   VSS      VSS  sg13_lv_nmos  w=1.5u   l=0.13u  ng=1

XAUL    latch_a  le_b     up_a     VDD  sg13_lv_pmos  w=1.5u   l=0.13u  ng=1
XAUI    up_a     q_buf    VDD      VDD  sg13_lv_pmos  w=1.5u   l=0.13u  ng=1
XCUL    latch_c  le_b     up_c     VDD  sg13_lv_pmos  w=2.2u   l=0.13u  ng=1
XCUI    up_c     q_buf    up_cs    VDD  sg13_lv_pmos  w=2.2u   l=0.13u  ng=1
XCUS    up_cs    s1_inv   VDD      VDD  sg13_lv_pmos  w=2.2u   l=0.13u  ng=1

*--- guard gate ---------------------------------------------------------------
* C-element of latch_a and latch_c. A single struck node leaves DOUT
* floating on its load instead of driving it to the wrong rail.
XGPA    guard_p  latch_a  VDD      VDD  sg13_lv_pmos  w=2u     l=0.13u  ng=1
XGPC    DOUT     latch_c  guard_p  VDD  sg13_lv_pmos  w=2u     l=0.13u  ng=1
XGNC    DOUT     latch_c  guard_n  VSS  sg13_lv_nmos  w=1.5u   l=0.13u  ng=1
XGNA    guard_n  latch_a  VSS      VSS  sg13_lv_nmos  w=1.5u   l=0.13u  ng=1

.ends pcsa_core
