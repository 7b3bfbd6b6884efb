*---------------------------------------------------------------------------
* hbridge.sp  H-bridge SOT write driver
*---------------------------------------------------------------------------
.subckt hbridge WE DU DD WBL SL VDD VSS

*--- input inverters ------------------------------------------------------------
XPWEB  web  WE   VDD  VDD  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XNWEB  web  WE   VSS  VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XPDBU  dbu  DU   VDD  VDD  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XNDBU  dbu  DU   VSS  VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XPDBD  dbd  DD   VDD  VDD  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XNDBD  dbd  DD   VSS  VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1

*--- pull-up gates --------------------------------------------------------------
* DU and DD come from two separate buffers of the D pin, and each output
* device turns on only when both agree, so a strike that flips one copy of D
* can only turn devices off and never reverses the bridge. The NAND
* pull-downs are starved, so the output PMOS turns on slowly and the SL and
* WBL rising edges stay below the strip disturb rate. Turn-off is fast.
XPGW1  gpw  WE   VDD   VDD  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1
XPGW2  gpw  DU   VDD   VDD  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1
XPGW3  gpw  DD   VDD   VDD  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1
XNGW1  gpw  WE   mpw1  VSS  sg13_lv_nmos  w=0.45u  l=0.30u  ng=1
XNGW2  mpw1 DU   mpw2  VSS  sg13_lv_nmos  w=0.45u  l=0.30u  ng=1
XNGW3  mpw2 DD   VSS   VSS  sg13_lv_nmos  w=0.45u  l=0.30u  ng=1

XPGS1  gps  WE   VDD   VDD  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1
XPGS2  gps  dbu  VDD   VDD  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1
XPGS3  gps  dbd  VDD   VDD  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1
XNGS1  gps  WE   mps1  VSS  sg13_lv_nmos  w=0.45u  l=0.30u  ng=1
XNGS2  mps1 dbu  mps2  VSS  sg13_lv_nmos  w=0.45u  l=0.30u  ng=1
XNGS3  mps2 dbd  VSS   VSS  sg13_lv_nmos  w=0.45u  l=0.30u  ng=1

*--- pull-down gates ------------------------------------------------------------
XPNS1  mns1 web  VDD   VDD  sg13_lv_pmos  w=1.5u   l=0.13u  ng=1
XPNS2  mns2 dbu  mns1  VDD  sg13_lv_pmos  w=1.5u   l=0.13u  ng=1
XPNS3  gns  dbd  mns2  VDD  sg13_lv_pmos  w=1.5u   l=0.13u  ng=1
XNNS1  gns  web  VSS   VSS  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
XNNS2  gns  dbu  VSS   VSS  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
XNNS3  gns  dbd  VSS   VSS  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1

XPNW1  mnw1 web  VDD   VDD  sg13_lv_pmos  w=1.5u   l=0.13u  ng=1
XPNW2  mnw2 DU   mnw1  VDD  sg13_lv_pmos  w=1.5u   l=0.13u  ng=1
XPNW3  gnw  DD   mnw2  VDD  sg13_lv_pmos  w=1.5u   l=0.13u  ng=1
XNNW1  gnw  web  VSS   VSS  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
XNNW2  gnw  DU   VSS   VSS  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
XNNW3  gnw  DD   VSS   VSS  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1

*--- output stage ---------------------------------------------------------------
XPW    WBL  gpw  VDD  VDD  sg13_lv_pmos  w=10u  l=0.18u  ng=4
XNW    WBL  gnw  VSS  VSS  sg13_lv_nmos  w=8u   l=0.13u  ng=4
XPS    SL   gps  VDD  VDD  sg13_lv_pmos  w=10u  l=0.18u  ng=4
* SL pull-down sets V(W) of the follower TW in data-1 writes.
XNS    SL   gns  VSS  VSS  sg13_lv_nmos  w=12u  l=0.13u  ng=4

*--- SL edge limit ---------------------------------------------------------------
* A strike that turns an SL driver off lets the write current slew SL, and
* every idle strip carries its W node's C dV/dt. About 210 fF of MIM on SL
* slows that edge; a MOS gate of that size leaked 100 nA in standby at ff.
XCSL   SL   VSS  cap_cmim  w=12u  l=12u

*--- standby hold ---------------------------------------------------------------
XHW    WBL  web  VSS  VSS  sg13_lv_nmos  w=1.0u  l=0.13u  ng=1
XHS    SL   web  VSS  VSS  sg13_lv_nmos  w=1.0u  l=0.13u  ng=1

.ends hbridge
