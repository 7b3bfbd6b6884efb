*---------------------------------------------------------------------------
* bitcell.sp  3T2MTJ SOT-MRAM bit cell
*---------------------------------------------------------------------------
.subckt bitcell BL BLB WBL SL RWL WWL VSS data=0 tmr=1.5 dtmr0=0 dtmr1=0 dtox0=0 dtox1=0

*--- read pair ------------------------------------------------------------------
XT0    BL   RWL  pillar0  VSS  sg13_lv_nmos  w=1.0u   l=0.13u  ng=1
XT1    BLB  RWL  pillar1  VSS  sg13_lv_nmos  w=1.0u   l=0.13u  ng=1

*--- write select ---------------------------------------------------------------
* Sized for the source-follower direction (WBL to SL) at ss and sf, 1.08 V.
XTW    WBL  WWL  W        VSS  sg13_lv_nmos  w=10.0u  l=0.13u  ng=4

*--- junction pair --------------------------------------------------------------
NMTJ0  pillar0  W  SL  mtj_sot  pol=1   state={data}    tmr={tmr}  dtmr={dtmr0}  dtox={dtox0}
NMTJ1  pillar1  W  SL  mtj_sot  pol=-1  state={1-data}  tmr={tmr}  dtmr={dtmr1}  dtox={dtox1}

*--- local wire -----------------------------------------------------------------
XCW    W    VSS  cparasitic  c=2f

.ends bitcell
