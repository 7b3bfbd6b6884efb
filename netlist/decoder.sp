*---------------------------------------------------------------------------
* decoder.sp  4-to-16 decoder with read and write wordline drivers
*---------------------------------------------------------------------------

*--- address pin buffer: one gate at the pin ------------------------------------
.subckt decoder_pin pin true comp vdd vss
XPP   comp  pin   vdd  vdd  sg13_lv_pmos  w=0.40u  l=0.15u  ng=1
XNP   comp  pin   vss  vss  sg13_lv_nmos  w=0.20u  l=0.13u  ng=1
XPT   true  comp  vdd  vdd  sg13_lv_pmos  w=0.40u  l=0.15u  ng=1
XNT   true  comp  vss  vss  sg13_lv_nmos  w=0.20u  l=0.13u  ng=1
.ends decoder_pin

*--- 2-to-4 predecoder, active-high NOR outputs ---------------------------------
* A NOR of complements selects: sel0 = NOR(high, low) and so on. The
* parallel NMOS deselect the old line fast, which keeps the old row's
* wordline from opening under a WE that follows the address by 0.5 ns.
.subckt decoder_nor out a b vdd vss
XPA   mid   a     vdd  vdd  sg13_lv_pmos  w=0.50u  l=0.13u  ng=1
XPB   out   b     mid  vdd  sg13_lv_pmos  w=0.50u  l=0.13u  ng=1
XNA   out   a     vss  vss  sg13_lv_nmos  w=0.20u  l=0.13u  ng=1
XNB   out   b     vss  vss  sg13_lv_nmos  w=0.20u  l=0.13u  ng=1
.ends decoder_nor

.subckt decoder_predecode high low sel0 sel1 sel2 sel3 vdd vss
XHIGH  high  hight  highb  vdd vss  decoder_pin
XLOW   low   lowt   lowb   vdd vss  decoder_pin
XS0    sel0  hight  lowt   vdd vss  decoder_nor
XS1    sel1  hight  lowb   vdd vss  decoder_nor
XS2    sel2  highb  lowt   vdd vss  decoder_nor
XS3    sel3  highb  lowb   vdd vss  decoder_nor
.ends decoder_predecode

*--- write literals: the second write decode -----------------------------------
* Each address bit gives a zero and a one line that are high only in a
* write, from WEN, an inverter of the WE pin apart from the one that feeds
* the group strobes. A row's write driver needs both decodes, so no single
* struck node opens an idle row. Outside a write both lines stay low, and
* the pin's one extra gate is all that a read switches. The PMOS on WEN is
* off in standby, so it is long. A zero line that a strike lifts pulls its
* bit's one line down, which cuts a write of a row with that bit set, so
* the pin's NMOS holds the zero line low firmly.
.subckt decoder_literal pin wen zero one vdd vss
XPZ1  mz    pin   vdd    vdd  sg13_lv_pmos  w=1.50u  l=0.13u  ng=1
XPZ2  zero  wen   mz     vdd  sg13_lv_pmos  w=1.50u  l=0.18u  ng=1
XNZ1  zero  pin   vss    vss  sg13_lv_nmos  w=0.60u  l=0.13u  ng=1
XNZ2  zero  wen   vss    vss  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
XPO1  mo    zero  vdd    vdd  sg13_lv_pmos  w=1.50u  l=0.13u  ng=1
XPO2  one   wen   mo     vdd  sg13_lv_pmos  w=1.50u  l=0.18u  ng=1
XNO1  one   zero  vss    vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
XNO2  one   wen   vss    vss  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
.ends decoder_literal

*--- group strobes --------------------------------------------------------------
* SEN and WE qualify the four group lines, not the sixteen rows, so a strobe
* charges four small gates and one group line. The strobe sits next to the
* NAND output because it arrives last.
.subckt decoder_group group strobe line lineb vdd vss
XPG   lineb  group   vdd    vdd  sg13_lv_pmos  w=0.30u  l=0.15u  ng=1
XPS   lineb  strobe  vdd    vdd  sg13_lv_pmos  w=0.30u  l=0.15u  ng=1
XNS   lineb  strobe  mid    vss  sg13_lv_nmos  w=0.60u  l=0.13u  ng=1
XNG   mid    group   vss    vss  sg13_lv_nmos  w=0.60u  l=0.13u  ng=1
XPL   line   lineb   vdd    vdd  sg13_lv_pmos  w=1.20u  l=0.13u  ng=1
XNL   line   lineb   vss    vss  sg13_lv_nmos  w=0.60u  l=0.13u  ng=1
.ends decoder_group

* The read group line is the supply of its four RWL drivers, so its
* pull-up carries the selected wordline.
.subckt decoder_read_group group strobe line lineb vdd vss
XPRG  lineb  group   vdd    vdd  sg13_lv_pmos  w=0.30u  l=0.15u  ng=1
XPRS  lineb  strobe  vdd    vdd  sg13_lv_pmos  w=0.40u  l=0.13u  ng=1
XNRS  lineb  strobe  mid    vss  sg13_lv_nmos  w=0.80u  l=0.13u  ng=1
XNRG  mid    group   vss    vss  sg13_lv_nmos  w=0.80u  l=0.13u  ng=1
XPRL  line   lineb   vdd    vdd  sg13_lv_pmos  w=3.00u  l=0.13u  ng=2
XNRL  line   lineb   vss    vss  sg13_lv_nmos  w=0.50u  l=0.13u  ng=1
.ends decoder_read_group

*--- one row: read and write wordlines ------------------------------------------
.subckt decoder_row col group rline rlineb wgroup lit3 lit2 lit1 lit0 rwl wwl vdd vss

* row select
* Static from the address, so the SEN path to RWL is the group strobe and
* one pass device.
XPR1  rselb  group   vdd  vdd  sg13_lv_pmos  w=0.20u  l=0.15u  ng=1
XPR2  rselb  col     vdd  vdd  sg13_lv_pmos  w=0.20u  l=0.15u  ng=1
XNR1  rselb  group   nr   vss  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
XNR2  nr     col     vss  vss  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1

* read driver
* The pull-up's source is the read group line, which is low outside a
* read, so the driver leaks nothing in standby. The second NMOS holds RWL
* at VSS while the line is low, where the pull-up alone would stop at
* |Vtp|.
XPR3  rwl    rselb   rline  vdd  sg13_lv_pmos  w=1.60u  l=0.13u  ng=1
XNR3  rwl    rselb   vss    vss  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
XNR4  rwl    rlineb  vss    vss  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1

* write gate
XPW1  wwlb   wgroup  vdd  vdd  sg13_lv_pmos  w=0.50u  l=0.13u  ng=1
XPW2  wwlb   col     vdd  vdd  sg13_lv_pmos  w=0.20u  l=0.13u  ng=1
XNW1  wwlb   wgroup  nw   vss  sg13_lv_nmos  w=0.40u  l=0.13u  ng=1
XNW2  nw     col     vss  vss  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1

* second write gate, on the row's four literals
XPV3  wwlv   lit3    vdd  vdd  sg13_lv_pmos  w=0.20u  l=0.13u  ng=1
XPV2  wwlv   lit2    vdd  vdd  sg13_lv_pmos  w=0.20u  l=0.13u  ng=1
XPV1  wwlv   lit1    vdd  vdd  sg13_lv_pmos  w=0.20u  l=0.13u  ng=1
XPV0  wwlv   lit0    vdd  vdd  sg13_lv_pmos  w=0.20u  l=0.13u  ng=1
XNV3  wwlv   lit3    nv2  vss  sg13_lv_nmos  w=1.00u  l=0.13u  ng=1
XNV2  nv2    lit2    nv1  vss  sg13_lv_nmos  w=1.00u  l=0.13u  ng=1
XNV1  nv1    lit1    nv0  vss  sg13_lv_nmos  w=1.00u  l=0.13u  ng=1
XNV0  nv0    lit0    vss  vss  sg13_lv_nmos  w=1.00u  l=0.13u  ng=1

* write driver
* A C-element of the two write gates: WWL rises when both select the row,
* falls when both deselect it, and a keeper holds it while they disagree.
* One struck decode node then neither opens an idle row nor cuts the
* written row's pulse. The series pull-downs hold an idle WWL against a
* strike on WWL itself, and the stacked pull-up leaks little at L = 0.18 um.
XPW3  wwl    wwlb    mwp  vdd  sg13_lv_pmos  w=4.00u  l=0.18u  ng=2
XPW4  mwp    wwlv    vdd  vdd  sg13_lv_pmos  w=4.00u  l=0.18u  ng=2
XNW3  wwl    wwlb    mwn  vss  sg13_lv_nmos  w=3.00u  l=0.13u  ng=2
XNW4  mwn    wwlv    vss  vss  sg13_lv_nmos  w=3.00u  l=0.13u  ng=2
XKIP  wwlk   wwl     vdd  vdd  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1
XKIN  wwlk   wwl     vss  vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
XKP   wwl    wwlk    vdd  vdd  sg13_lv_pmos  w=0.30u  l=0.50u  ng=1
XKN   wwl    wwlk    vss  vss  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1

.ends decoder_row

*--- decoder ------------------------------------------------------------------
.subckt decoder A0 A1 A2 A3 WE WEN SEN
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7
+ RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7
+ WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ VDD VSS

* predecoders
XCOL   A1 A0 C0 C1 C2 C3  VDD VSS  decoder_predecode
XGRP   A3 A2 G0 G1 G2 G3  VDD VSS  decoder_predecode

* write literals
XL0    A0 WEN Z0 O0  VDD VSS  decoder_literal
XL1    A1 WEN Z1 O1  VDD VSS  decoder_literal
XL2    A2 WEN Z2 O2  VDD VSS  decoder_literal
XL3    A3 WEN Z3 O3  VDD VSS  decoder_literal

* group lines
XRG0   G0 SEN RG0 RGB0  VDD VSS  decoder_read_group
XRG1   G1 SEN RG1 RGB1  VDD VSS  decoder_read_group
XRG2   G2 SEN RG2 RGB2  VDD VSS  decoder_read_group
XRG3   G3 SEN RG3 RGB3  VDD VSS  decoder_read_group
XWG0   G0 WE  WG0 WGB0  VDD VSS  decoder_group
XWG1   G1 WE  WG1 WGB1  VDD VSS  decoder_group
XWG2   G2 WE  WG2 WGB2  VDD VSS  decoder_group
XWG3   G3 WE  WG3 WGB3  VDD VSS  decoder_group

* rows
XR0    C0 G0 RG0 RGB0 WG0 Z3 Z2 Z1 Z0 RWL0  WWL0   VDD VSS  decoder_row
XR1    C1 G0 RG0 RGB0 WG0 Z3 Z2 Z1 O0 RWL1  WWL1   VDD VSS  decoder_row
XR2    C2 G0 RG0 RGB0 WG0 Z3 Z2 O1 Z0 RWL2  WWL2   VDD VSS  decoder_row
XR3    C3 G0 RG0 RGB0 WG0 Z3 Z2 O1 O0 RWL3  WWL3   VDD VSS  decoder_row
XR4    C0 G1 RG1 RGB1 WG1 Z3 O2 Z1 Z0 RWL4  WWL4   VDD VSS  decoder_row
XR5    C1 G1 RG1 RGB1 WG1 Z3 O2 Z1 O0 RWL5  WWL5   VDD VSS  decoder_row
XR6    C2 G1 RG1 RGB1 WG1 Z3 O2 O1 Z0 RWL6  WWL6   VDD VSS  decoder_row
XR7    C3 G1 RG1 RGB1 WG1 Z3 O2 O1 O0 RWL7  WWL7   VDD VSS  decoder_row
XR8    C0 G2 RG2 RGB2 WG2 O3 Z2 Z1 Z0 RWL8  WWL8   VDD VSS  decoder_row
XR9    C1 G2 RG2 RGB2 WG2 O3 Z2 Z1 O0 RWL9  WWL9   VDD VSS  decoder_row
XR10   C2 G2 RG2 RGB2 WG2 O3 Z2 O1 Z0 RWL10 WWL10  VDD VSS  decoder_row
XR11   C3 G2 RG2 RGB2 WG2 O3 Z2 O1 O0 RWL11 WWL11  VDD VSS  decoder_row
XR12   C0 G3 RG3 RGB3 WG3 O3 O2 Z1 Z0 RWL12 WWL12  VDD VSS  decoder_row
XR13   C1 G3 RG3 RGB3 WG3 O3 O2 Z1 O0 RWL13 WWL13  VDD VSS  decoder_row
XR14   C2 G3 RG3 RGB3 WG3 O3 O2 O1 Z0 RWL14 WWL14  VDD VSS  decoder_row
XR15   C3 G3 RG3 RGB3 WG3 O3 O2 O1 O0 RWL15 WWL15  VDD VSS  decoder_row

* estimated wire loads
* Column selects run the decoder's height (16 rows of about 2.5 um on
* Metal2); group selects and strobed group lines run four rows.
XWC0   C0   VSS  cparasitic  c=8f
XWC1   C1   VSS  cparasitic  c=8f
XWC2   C2   VSS  cparasitic  c=8f
XWC3   C3   VSS  cparasitic  c=8f
XWRG0  RG0  VSS  cparasitic  c=3f
XWRG1  RG1  VSS  cparasitic  c=3f
XWRG2  RG2  VSS  cparasitic  c=3f
XWRG3  RG3  VSS  cparasitic  c=3f
XWWG0  WG0  VSS  cparasitic  c=3f
XWWG1  WG1  VSS  cparasitic  c=3f
XWWG2  WG2  VSS  cparasitic  c=3f
XWWG3  WG3  VSS  cparasitic  c=3f
XWGS0  G0   VSS  cparasitic  c=3f
XWGS1  G1   VSS  cparasitic  c=3f
XWGS2  G2   VSS  cparasitic  c=3f
XWGS3  G3   VSS  cparasitic  c=3f
* Write literals run the decoder's height, as the column selects do.
XWZ0   Z0   VSS  cparasitic  c=8f
XWZ1   Z1   VSS  cparasitic  c=8f
XWZ2   Z2   VSS  cparasitic  c=8f
XWZ3   Z3   VSS  cparasitic  c=8f
XWO0   O0   VSS  cparasitic  c=8f
XWO1   O1   VSS  cparasitic  c=8f
XWO2   O2   VSS  cparasitic  c=8f
XWO3   O3   VSS  cparasitic  c=8f

.ends decoder
