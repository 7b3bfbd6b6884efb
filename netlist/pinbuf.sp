*---------------------------------------------------------------------------
* pinbuf.sp  column input buffers for WE and D
*---------------------------------------------------------------------------
.subckt pinbuf WE D WE_I D_I VDD VSS

* Each pin sees one small gate.

*--- WE ------------------------------------------------------------------------
XWP1   web    WE     VDD  VDD  sg13_lv_pmos  w=0.50u  l=0.15u  ng=1
XWN1   web    WE     VSS  VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
XWP2   WE_I   web    VDD  VDD  sg13_lv_pmos  w=2.00u  l=0.15u  ng=1
XWN2   WE_I   web    VSS  VSS  sg13_lv_nmos  w=1.00u  l=0.13u  ng=1

*--- D -------------------------------------------------------------------------
XDP1   db     D      VDD  VDD  sg13_lv_pmos  w=0.50u  l=0.15u  ng=1
XDN1   db     D      VSS  VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
XDP2   D_I    db     VDD  VDD  sg13_lv_pmos  w=1.50u  l=0.15u  ng=1
XDN2   D_I    db     VSS  VSS  sg13_lv_nmos  w=0.80u  l=0.13u  ng=1

.ends pinbuf
