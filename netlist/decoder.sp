*---------------------------------------------------------------------------
* decoder.sp  4-to-16 decoder with read and write wordline drivers
*---------------------------------------------------------------------------

*--- 2-to-4 predecoder, active-low outputs ------------------------------------
.subckt decoder_predecode high low sel0b sel1b sel2b sel3b vdd vss

* complements
XPI1  highb  high   vdd  vdd  sg13_lv_pmos  w=0.50u  l=0.18u  ng=1
XNI1  highb  high   vss  vss  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
XPI2  lowb   low    vdd  vdd  sg13_lv_pmos  w=0.50u  l=0.18u  ng=1
XNI2  lowb   low    vss  vss  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1

* selects
* The L = 0.18 um pull-ups let a deselected row drop out within the 0.5 ns
* from address to WE at ss, and there are only a few of them to leak.
XP01  sel0b  highb  vdd  vdd  sg13_lv_pmos  w=0.80u  l=0.18u  ng=1
XP02  sel0b  lowb   vdd  vdd  sg13_lv_pmos  w=0.80u  l=0.18u  ng=1
XN01  sel0b  highb  n0   vss  sg13_lv_nmos  w=0.60u  l=0.13u  ng=1
XN02  n0     lowb   vss  vss  sg13_lv_nmos  w=0.60u  l=0.13u  ng=1

XP11  sel1b  highb  vdd  vdd  sg13_lv_pmos  w=0.80u  l=0.18u  ng=1
XP12  sel1b  low    vdd  vdd  sg13_lv_pmos  w=0.80u  l=0.18u  ng=1
XN11  sel1b  highb  n1   vss  sg13_lv_nmos  w=0.60u  l=0.13u  ng=1
XN12  n1     low    vss  vss  sg13_lv_nmos  w=0.60u  l=0.13u  ng=1

XP21  sel2b  high   vdd  vdd  sg13_lv_pmos  w=0.80u  l=0.18u  ng=1
XP22  sel2b  lowb   vdd  vdd  sg13_lv_pmos  w=0.80u  l=0.18u  ng=1
XN21  sel2b  high   n2   vss  sg13_lv_nmos  w=0.60u  l=0.13u  ng=1
XN22  n2     lowb   vss  vss  sg13_lv_nmos  w=0.60u  l=0.13u  ng=1

XP31  sel3b  high   vdd  vdd  sg13_lv_pmos  w=0.80u  l=0.18u  ng=1
XP32  sel3b  low    vdd  vdd  sg13_lv_pmos  w=0.80u  l=0.18u  ng=1
XN31  sel3b  high   n3   vss  sg13_lv_nmos  w=0.60u  l=0.13u  ng=1
XN32  n3     low    vss  vss  sg13_lv_nmos  w=0.60u  l=0.13u  ng=1

.ends decoder_predecode

*--- one row: select, read and write wordlines --------------------------------
.subckt decoder_row colb groupb sen we rwl wwl vdd vss

* row select
XPS1  ns     colb    vdd  vdd  sg13_lv_pmos  w=0.80u  l=0.18u  ng=1
XPS2  sel    groupb  ns   vdd  sg13_lv_pmos  w=0.80u  l=0.18u  ng=1
XNS1  sel    colb    vss  vss  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
XNS2  sel    groupb  vss  vss  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1

* read gate
* SEN sits next to the output because it arrives last, and its devices are
* kept small because SEN reaches all 16 rows.
XPR1  rwlb   sen     vdd  vdd  sg13_lv_pmos  w=0.40u  l=0.13u  ng=1
XPR2  rwlb   sel     vdd  vdd  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1
XNR1  rwlb   sen     nr   vss  sg13_lv_nmos  w=1.00u  l=0.13u  ng=1
XNR2  nr     sel     vss  vss  sg13_lv_nmos  w=2.00u  l=0.13u  ng=1

* read driver
* L = 0.2 um gives the same off current as 5 um at 0.25 um with less gate
* load, so the SEN-to-RWL path is faster for the same standby leakage.
XPR3  rwl    rwlb    vdd  vdd  sg13_lv_pmos  w=3.50u  l=0.20u  ng=2
XNR3  rwl    rwlb    vss  vss  sg13_lv_nmos  w=0.50u  l=0.13u  ng=1

* write gate
XPW1  wwlb   we      vdd  vdd  sg13_lv_pmos  w=0.40u  l=0.13u  ng=1
XPW2  wwlb   sel     vdd  vdd  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1
XNW1  wwlb   we      nw   vss  sg13_lv_nmos  w=1.00u  l=0.13u  ng=1
XNW2  nw     sel     vss  vss  sg13_lv_nmos  w=1.00u  l=0.13u  ng=1

* write driver
* L = 0.35 um keeps the pull-up's off current low, and the write edge has
* time to spare.
XPW3  wwl    wwlb    vdd  vdd  sg13_lv_pmos  w=3.00u  l=0.35u  ng=2
XNW3  wwl    wwlb    vss  vss  sg13_lv_nmos  w=1.00u  l=0.13u  ng=1

.ends decoder_row

*--- decoder ------------------------------------------------------------------
.subckt decoder A0 A1 A2 A3 WE SEN
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7
+ RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7
+ WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ VDD VSS

* predecoders
XCOL   A1 A0 C0B C1B C2B C3B  VDD VSS  decoder_predecode
XGRP   A3 A2 G0B G1B G2B G3B  VDD VSS  decoder_predecode

* rows
XR0    C0B G0B SEN WE RWL0  WWL0   VDD VSS  decoder_row
XR1    C1B G0B SEN WE RWL1  WWL1   VDD VSS  decoder_row
XR2    C2B G0B SEN WE RWL2  WWL2   VDD VSS  decoder_row
XR3    C3B G0B SEN WE RWL3  WWL3   VDD VSS  decoder_row
XR4    C0B G1B SEN WE RWL4  WWL4   VDD VSS  decoder_row
XR5    C1B G1B SEN WE RWL5  WWL5   VDD VSS  decoder_row
XR6    C2B G1B SEN WE RWL6  WWL6   VDD VSS  decoder_row
XR7    C3B G1B SEN WE RWL7  WWL7   VDD VSS  decoder_row
XR8    C0B G2B SEN WE RWL8  WWL8   VDD VSS  decoder_row
XR9    C1B G2B SEN WE RWL9  WWL9   VDD VSS  decoder_row
XR10   C2B G2B SEN WE RWL10 WWL10  VDD VSS  decoder_row
XR11   C3B G2B SEN WE RWL11 WWL11  VDD VSS  decoder_row
XR12   C0B G3B SEN WE RWL12 WWL12  VDD VSS  decoder_row
XR13   C1B G3B SEN WE RWL13 WWL13  VDD VSS  decoder_row
XR14   C2B G3B SEN WE RWL14 WWL14  VDD VSS  decoder_row
XR15   C3B G3B SEN WE RWL15 WWL15  VDD VSS  decoder_row

.ends decoder
