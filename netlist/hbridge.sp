*---------------------------------------------------------------------------
* hbridge.sp  H-bridge SOT write driver
*---------------------------------------------------------------------------
.subckt hbridge WE D WBL SL VDD VSS

*--- input inverters ------------------------------------------------------------
XPWEB  web  WE   VDD  VDD  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XNWEB  web  WE   VSS  VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XPDB   db   D    VDD  VDD  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XNDB   db   D    VSS  VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1

*--- pull-up gates --------------------------------------------------------------
* The NAND pull-downs are starved, so the output PMOS turns on slowly and the
* SL and WBL rising edges stay below the strip disturb rate. Turn-off is fast.
XPGW1  gpw  WE   VDD   VDD  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XPGW2  gpw  D    VDD   VDD  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XNGW1  gpw  WE   mpw   VSS  sg13_lv_nmos  w=0.3u  l=0.30u  ng=1
XNGW2  mpw  D    VSS   VSS  sg13_lv_nmos  w=0.3u  l=0.30u  ng=1

XPGS1  gps  WE   VDD   VDD  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XPGS2  gps  db   VDD   VDD  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XNGS1  gps  WE   mps   VSS  sg13_lv_nmos  w=0.3u  l=0.30u  ng=1
XNGS2  mps  db   VSS   VSS  sg13_lv_nmos  w=0.3u  l=0.30u  ng=1

*--- pull-down gates ------------------------------------------------------------
XPNS1  mns  web  VDD   VDD  sg13_lv_pmos  w=1.0u  l=0.13u  ng=1
XPNS2  gns  db   mns   VDD  sg13_lv_pmos  w=1.0u  l=0.13u  ng=1
XNNS1  gns  web  VSS   VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XNNS2  gns  db   VSS   VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1

XPNW1  mnw  web  VDD   VDD  sg13_lv_pmos  w=1.0u  l=0.13u  ng=1
XPNW2  gnw  D    mnw   VDD  sg13_lv_pmos  w=1.0u  l=0.13u  ng=1
XNNW1  gnw  web  VSS   VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XNNW2  gnw  D    VSS   VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1

*--- output stage ---------------------------------------------------------------
XPW    WBL  gpw  VDD  VDD  sg13_lv_pmos  w=10u  l=0.18u  ng=4
XNW    WBL  gnw  VSS  VSS  sg13_lv_nmos  w=8u   l=0.13u  ng=4
XPS    SL   gps  VDD  VDD  sg13_lv_pmos  w=10u  l=0.18u  ng=4
* SL pull-down sets V(W) of the follower TW in data-1 writes.
XNS    SL   gns  VSS  VSS  sg13_lv_nmos  w=12u  l=0.13u  ng=4

*--- standby hold ---------------------------------------------------------------
XHW    WBL  web  VSS  VSS  sg13_lv_nmos  w=1.0u  l=0.13u  ng=1
XHS    SL   web  VSS  VSS  sg13_lv_nmos  w=1.0u  l=0.13u  ng=1

.ends hbridge
