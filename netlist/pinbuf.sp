*---------------------------------------------------------------------------
* pinbuf.sp  column input buffers for WE and D
*---------------------------------------------------------------------------
.subckt pinbuf WE D WE_I D_I VDD VSS

* Each pin sees one small gate. The PMOS are at L = 0.15 um for standby
* leakage.

*--- WE ------------------------------------------------------------------------
* WE_I drives the H-bridge and the decoder's four write group gates.
XWP1   web    WE     VDD  VDD  sg13_lv_pmos  w=0.50u  l=0.15u  ng=1
XWN1   web    WE     VSS  VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
XWP2   WE_I   web    VDD  VDD  sg13_lv_pmos  w=2.00u  l=0.15u  ng=1
XWN2   WE_I   web    VSS  VSS  sg13_lv_nmos  w=1.00u  l=0.13u  ng=1

*--- D -------------------------------------------------------------------------
* D_I drives the H-bridge gates only, so its stage is smaller.
XDP1   db     D      VDD  VDD  sg13_lv_pmos  w=0.50u  l=0.15u  ng=1
XDN1   db     D      VSS  VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
XDP2   D_I    db     VDD  VDD  sg13_lv_pmos  w=1.50u  l=0.15u  ng=1
XDN2   D_I    db     VSS  VSS  sg13_lv_nmos  w=0.80u  l=0.13u  ng=1

.ends pinbuf
