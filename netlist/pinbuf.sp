*---------------------------------------------------------------------------
* pinbuf.sp  column input buffers for WE and D
*---------------------------------------------------------------------------
.subckt pinbuf WE D WE_I WEN DU_I DD_I VDD VSS

* Each pin sees one small gate. The PMOS are at L = 0.15 um for standby
* leakage.

*--- WE ------------------------------------------------------------------------
* WE_I drives the H-bridge and the decoder's four write group gates.
XWP1   web    WE     VDD  VDD  sg13_lv_pmos  w=0.50u  l=0.15u  ng=1
XWN1   web    WE     VSS  VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
XWP2   WE_I   web    VDD  VDD  sg13_lv_pmos  w=2.00u  l=0.15u  ng=1
XWN2   WE_I   web    VSS  VSS  sg13_lv_nmos  w=1.00u  l=0.13u  ng=1
* WEN enables the decoder's write literals. It comes from the pin through
* its own gate, so no single struck node raises both write decodes.
XWP3   WEN    WE     VDD  VDD  sg13_lv_pmos  w=2.00u  l=0.15u  ng=1
XWN3   WEN    WE     VSS  VSS  sg13_lv_nmos  w=1.00u  l=0.13u  ng=1

*--- D -------------------------------------------------------------------------
* Two buffers, for the H-bridge's pull-up and pull-down gates, so no single
* struck node reverses the bridge. Each drives four gates only.
XDP1   dbu    D      VDD  VDD  sg13_lv_pmos  w=0.50u  l=0.15u  ng=1
XDN1   dbu    D      VSS  VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
XDP2   DU_I   dbu    VDD  VDD  sg13_lv_pmos  w=1.50u  l=0.15u  ng=1
XDN2   DU_I   dbu    VSS  VSS  sg13_lv_nmos  w=0.80u  l=0.13u  ng=1
XDP3   dbd    D      VDD  VDD  sg13_lv_pmos  w=0.50u  l=0.15u  ng=1
XDN3   dbd    D      VSS  VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
XDP4   DD_I   dbd    VDD  VDD  sg13_lv_pmos  w=1.50u  l=0.15u  ng=1
XDN4   DD_I   dbd    VSS  VSS  sg13_lv_nmos  w=0.80u  l=0.13u  ng=1

.ends pinbuf
