#!/usr/bin/env python3
#---------------------------------------------------------------------------
# pcsa_core.py  PCSA core layout: the kit's PCells, placed and wired by table
#---------------------------------------------------------------------------
# Writes build/layout/pcsa_core.gds (or the path given); --png redraws
# doc/pcsa_core_layout.png. Every position below is in um from the core's
# axis (x = 0) and the top edge of its lowest p-tap (y = 0.6).
#
# The core above the logic block is drawn once for its Q side (x < 0) and
# reflected about the axis with Q and QB, S0 and S1, BL and BLB swapped, so
# the two halves of every matched pair are mirror images. N2 and N3, P2 and
# P3, P1 and P4 are cross-quads: each is two fingers on a diagonal of a
# 2 x 2 block, with a dummy at each end of each row, so each pair has a
# common centroid and its two fingers carry current in opposite directions.
# The other matched devices have an even number of fingers (source, drain,
# source), so each faces the way its mirror faces. A net that must cross the
# axis (Q, QB, S0, S1, BL, BLB) crosses once in each row or channel on a
# track of its own; Q's and QB's crossings lie over the same diffusion
# stripes, so each sees the same wiring below it.

import json
import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"

#--- layers (GDS layer, datatype) ---------------------------------------------
ACTIV, POLY, CONT, M1, M1_TEXT = (1, 0), (5, 0), (6, 0), (8, 0), (8, 25)
VIA1, M2, VIA2, M3 = (19, 0), (10, 0), (29, 0), (30, 0)
NWELL, PSD = (31, 0), (14, 0)
WIDTH = {M1: 0.16, M2: 0.20, M3: 0.20}
HALF = 9.60                     # half width of the tap rows

#--- rows (y of the gate-side Activ edge), gate lines and tracks --------------
# logic block: p row (gates up), gate channel, n row (gates down)
NTAP_L = -8.43                  # n-tap row, 0.6 high
L1 = -5.75                      # p row top
G1, G2, G3, G4, G5 = -2.85, -3.45, -4.05, -4.65, -5.25
L2 = -2.35                      # n row bottom
R1, BAR_L = -1.50, -0.55        # track over the n row; S/D-side poly bars
PTAP0 = 0.0                     # p-tap row, 0.6 high
# first stage: row A (n, gates up) faces row B (p, gates down) across one
# gate channel; each has its source/drain channel on its far side. Q and
# QB, BL and BLB, S0 and S1 each change sides once, on the crossing tracks
# X near the axis; everywhere else one half is the mirror of the other.
BAR_A = 0.95                    # restore stack's outer gates, below row A
X1, X2, X3, X4 = 1.45, 1.95, 2.79, 3.29     # crossings of BLB, Q, QB, BL
SABLB, SABL, SAQ = 3.89, 4.39, 4.89
YA, LA = 6.24, 6.79
GQ, GQB, GSB = 7.29, 8.29, 10.51
XS1, XS0, GS = 9.49, 9.91, 8.89
LB, YB = 11.01, 11.56
SB1, SB2 = 14.06, 14.90
NTAP1 = 15.25
# S stage: row C (p, gates up) faces row D (n, gates down)
RC1, RC2 = 16.70, 17.12
YC, LC = 17.90, 18.45
GS2, XG1, XG0 = 18.95, 19.55, 19.97
LD, YD = 20.47, 21.02
RD1, RD2 = 21.19, 21.61
PTAP2 = 22.37

#--- devices ------------------------------------------------------------------
# (side, kind, w, l, fingers, x of the Activ's left edge, gate-side edge, gates up)
# side "m": drawn on the Q side and reflected; "c": drawn once as written.
# Widths are totals. Stripe k of a device lies at x + 0.15 + k (l + 0.38).
DEVICES = [
    #--- row A. N2 (a) and N3 (b), four 0.95 um fingers each, run a b b a | b a a b
    # across the axis: a common centroid, and each island faces its mirror image.
    ("m", "nmos", 0.95, 0.26, 1, -1.045, YA, True),  # a: Q -0.895, BL -0.255; gate QB
    ("m", "nmos", 1.9, 0.26, 2, -2.835, YA, True),   # b b: BLB -2.685, QB -2.045, BLB -1.405; gate Q
    ("m", "nmos", 0.95, 0.26, 1, -3.985, YA, True),  # a: BL -3.835, Q -3.195; gate QB
    ("m", "nmos", 0.95, 0.26, 1, -5.135, YA, True),  # end dummy
    ("m", "nmos", 0.4, 0.13, 1, -6.155, YA, True),   # Q inverter n: q_inv -6.005, VSS -5.495
    # Q restore: VSS, pull, Q -7.535, pull, VSS; inner gates QB (NQA), outer s0_inv (NQB)
    ("m", "nmos", 4.0, 0.13, 4, -8.705, YA, True),
    #--- row B. P2 (a) and P3 (b) run b a | a b, P4 and P1 outside them, 2 um and 0.75 um fingers
    ("m", "pmos", 2.0, 0.13, 1, -0.915, YB, False),  # P3: VDD -0.765, QB -0.255; gate S0
    ("m", "pmos", 2.0, 0.13, 1, -1.935, YB, False),  # P2: VDD -1.785, Q -1.275; gate S1
    ("m", "pmos", 0.75, 0.13, 1, -2.955, YB, False), # P4: VDD -2.805, QB -2.295; gate sen_buf
    ("m", "pmos", 0.75, 0.13, 1, -3.975, YB, False), # P1: VDD -3.825, Q -3.315; gate sen_buf
    ("m", "pmos", 0.75, 0.13, 1, -4.995, YB, False), # end dummy
    ("m", "pmos", 2.0, 0.13, 2, -6.525, YB, False),  # Q inverter p: VDD, q_inv -5.865, VDD
    ("m", "pmos", 0.25, 0.18, 1, -7.655, YB, False), # S0 precharge: S0 -7.505, VDD -6.885
    ("m", "pmos", 2.0, 0.15, 2, -9.225, YB, False),  # P7: tail -9.075, S0 -8.545, tail -8.015; gate Q
    #--- row C: S0 NOR p outside, P5 at the axis
    # S0 NOR p: s0_inv -8.045, feed, VDD -7.025, feed, s0_inv -6.005; outer gates S0, inner sen_b
    ("m", "pmos", 1.2, 0.13, 4, -8.195, YC, True),
    ("m", "pmos", 6.0, 0.13, 4, -2.55, YC, True),    # P5: VDD, S0 -1.89, VDD, S0 -0.87, VDD; gate S1
    #--- row D: S0 NOR n and N6 outside, N4 at the axis
    ("m", "nmos", 0.6, 0.13, 2, -8.04, YD, False),   # S0 NOR n: VSS -7.89, s0_inv -7.38, VSS -6.87
    ("m", "nmos", 1.5, 0.13, 2, -6.51, YD, False),   # N6: tail -6.36, S0 -5.85, tail -5.34; gate q_inv
    ("m", "nmos", 2.0, 0.13, 2, -1.53, YD, False),   # N4: VSS -1.38, tail -0.87, VSS -0.36; gate S1
    #--- logic block, n row (gates down), left to right
    ("c", "nmos", 1.0, 0.13, 1, -9.00, L2, False),  # SEN inverter n: VSS, sen_b
    ("c", "nmos", 0.8, 0.13, 1, -7.70, L2, False),  # SEN buffer n: VSS, sen_buf
    ("c", "nmos", 4.0, 0.13, 2, -6.00, L2, False),  # N1 tail: VSS, SL -5.34, VSS
    # reset stack: VSS, reset_n, hold_b, reset_n, VSS; outer gates q_inv, inner le_buf
    ("c", "nmos", 5.0, 0.13, 4, -4.40, L2, False),
    ("c", "nmos", 0.15, 0.13, 1, -1.73, L2, False), # keeper n of hold_b: VSS -1.58, hold_b
    ("c", "nmos", 1.0, 0.13, 1, -0.60, L2, False),  # DOUT n: VSS, DOUT
    ("c", "nmos", 0.15, 0.13, 1, 0.47, L2, False),  # keeper n of hold: VSS 0.62, hold
    # set stack: VSS, set_n, hold, set_n, VSS; outer gates qb_inv, inner le_buf
    ("c", "nmos", 5.0, 0.13, 4, 1.80, L2, False),
    ("c", "nmos", 0.3, 0.13, 1, 5.00, L2, False),   # LE buffer n: VSS, le_buf
    ("c", "nmos", 0.3, 0.13, 1, 6.20, L2, False),   # LE inverter n: VSS, le_b
    #--- logic block, p row (gates up)
    ("c", "pmos", 0.5, 0.13, 1, -9.00, L1, True),   # SEN inverter p
    ("c", "pmos", 3.0, 0.13, 2, -7.70, L1, True),   # SEN buffer p: VDD, sen_buf, VDD
    ("c", "pmos", 1.0, 0.13, 1, -1.67, L1, True),   # keeper p of hold_b: VDD -1.52, hold_b -1.01
    ("c", "pmos", 1.5, 0.13, 1, -0.60, L1, True),   # DOUT p
    ("c", "pmos", 1.0, 0.13, 1, 0.53, L1, True),    # keeper p of hold: VDD 0.68, hold 1.19
    ("c", "pmos", 0.5, 0.15, 1, 4.98, L1, True),    # LE buffer p: VDD, le_buf 5.66
    ("c", "pmos", 0.5, 0.13, 1, 6.20, L1, True),    # LE inverter p
]

#--- gates ------------------------------------------------------------------------
# (side, net, fingers (x0, x1), Activ edge the fingers leave from, pad x, pad y).
# Each finger runs in poly from the edge to the pad line, a bar joins the
# fingers there, and a contact sits at the pad; pad x None draws the bar only.
GATES = [
    #--- row A, pads on line LA; the restore stack's outer pair below the row
    ("m", "qb",     [(-0.705, -0.445)], YA, -0.705, LA),
    ("m", "q",      [(-2.495, -2.235), (-1.855, -1.595)], YA, -2.045, LA),
    ("m", "qb",     [(-3.645, -3.385)], YA, -3.835, LA),
    ("m", "VSS",    [(-4.795, -4.535)], YA, -4.665, LA),
    ("m", "q",      [(-5.815, -5.685)], YA, -5.80, LA),
    ("m", "qb",     [(-7.855, -7.725), (-7.345, -7.215)], YA, -7.535, LA),
    ("m", "s0_inv", [(-8.365, -8.235), (-6.835, -6.705)], YA - 1.0, -8.045, BAR_A),
    #--- row B, pads on line LB
    ("m", "s0",     [(-0.575, -0.445)], YB, -0.255, LB),
    ("m", "s1",     [(-1.595, -1.465)], YB, -1.53, LB),
    ("m", "sen_buf", [(-2.615, -2.485)], YB, -2.55, LB),
    ("m", "sen_buf", [(-3.635, -3.505)], YB, -3.315, LB),
    ("m", "VDD",    [(-4.655, -4.525)], YB, -4.59, LB),
    ("m", "q",      [(-6.185, -6.055), (-5.675, -5.545)], YB, -5.80, LB),
    ("m", "sen_buf", [(-7.285, -7.105)], YB, -7.0, LB),
    ("m", "q",      [(-8.885, -8.735), (-8.355, -8.205)], YB, -8.545, LB),
    #--- row C, pads on line LC
    ("m", "s0",     [(-7.855, -7.725)], YC, -7.79, LC),
    ("m", "sen_b",  [(-7.345, -7.215), (-6.835, -6.705)], YC, -7.025, LC),
    ("m", "s0",     [(-6.325, -6.195)], YC, -6.26, LC),
    ("m", "s1",     [(-2.21, -2.08), (-1.70, -1.57), (-1.19, -1.06), (-0.68, -0.55)], YC, -0.40, LC),
    #--- row D, pads on line LD
    ("m", "s0",     [(-7.70, -7.57)], YD, -7.79, LD),
    ("m", "sen_b",  [(-7.19, -7.06)], YD, -7.025, LD),
    ("m", "q_inv",  [(-6.17, -6.04), (-5.66, -5.53)], YD, -5.935, LD),
    ("m", "s1",     [(-1.19, -1.06), (-0.68, -0.55)], YD, -0.40, LD),
    #--- logic block: each inverter's n and p share one poly across the channel
    ("c", "SEN",    [(-8.66, -8.53)], L2, -8.85, G3),
    ("c", "SEN",    [(-8.66, -8.53)], L1, None, G3),
    ("c", "sen_b",  [(-7.36, -7.23)], L2, -7.53, G1),
    ("c", "sen_b",  [(-7.36, -7.23)], L1, None, G1),
    ("c", "sen_b",  [(-7.36, -7.23), (-6.85, -6.72)], L1, None, -4.75),
    ("c", "sen_buf", [(-5.66, -5.53), (-5.15, -5.02)], L2, -5.34, G2),
    ("c", "le_buf", [(-3.55, -3.42), (-3.04, -2.91)], L2, -3.74, G3),
    ("c", "q_inv",  [(-4.06, -3.93), (-2.53, -2.40)], L2 + 1.25, -3.16, BAR_L),
    ("c", "hold",   [(-1.36, -1.23)], L2, -1.55, G4),
    ("c", "hold",   [(-1.33, -1.20)], L1, None, G4),
    ("c", "hold",   [(-0.26, -0.13)], L2, -0.45, G4),
    ("c", "hold",   [(-0.26, -0.13)], L1, None, G4),
    ("c", "hold_b", [(0.84, 0.97)], L2, 0.65, G5),
    ("c", "hold_b", [(0.87, 1.00)], L1, None, G5),
    ("c", "le_buf", [(2.65, 2.78), (3.16, 3.29)], L2, 3.48, G3),
    ("c", "qb_inv", [(2.14, 2.27), (3.67, 3.80)], L2 + 1.25, 3.16, BAR_L),
    ("c", "le_b",   [(5.34, 5.47)], L2, 5.15, G2),
    ("c", "le_b",   [(5.32, 5.47)], L1, None, G2),
    ("c", "LE",     [(6.54, 6.67)], L2, 6.35, G3),
    ("c", "LE",     [(6.54, 6.67)], L1, None, G3),
]

#--- wires and vias ---------------------------------------------------------------
# Wires are centre lines (side, net, layer, x0, y0, x1, y1[, width]), run
# past each end by 0.145 um where a via lands and by half a width elsewhere.
# Vias are (side, net, kind, x, y): "1" Via1, "2" Via2, "12" both stacked,
# each with its pads. Metal1 runs vertically (diffusion stripes and their
# extensions, gate stubs), Metal2 horizontally on the tracks, Metal3
# vertically on the risers.
VSS_A = PTAP0 + 0.3
VSS_D = PTAP2 + 0.3
VDD_B = NTAP1 + 0.3
VDD_L = NTAP_L + 0.3
TOP_A, TOP_B = YA - 0.95, YB + 2.0     # far edges of the first-stage quads

WIRES = [
    #--- supplies: stripes to their tap rows, straps joining the rows at both ends
    ("m", "VSS", M1, -4.985, VSS_A, -4.985, LA), ("m", "VSS", M1, -4.985, LA, -4.665, LA, 0.31),
    ("m", "VSS", M1, -4.345, VSS_A, -4.345, YA),
    ("m", "VSS", M1, -5.495, VSS_A, -5.495, YA),
    ("m", "VSS", M1, -8.555, VSS_A, -8.555, YA), ("m", "VSS", M1, -6.515, VSS_A, -6.515, YA),
    ("m", "VDD", M1, -0.765, YB, -0.765, VDD_B), ("m", "VDD", M1, -1.785, YB, -1.785, VDD_B),
    ("m", "VDD", M1, -2.805, YB, -2.805, VDD_B), ("m", "VDD", M1, -3.825, YB, -3.825, VDD_B),
    ("m", "VDD", M1, -4.845, LB, -4.845, VDD_B), ("m", "VDD", M1, -4.845, LB, -4.59, LB, 0.31),
    ("m", "VDD", M1, -4.335, YB, -4.335, VDD_B),
    ("m", "VDD", M1, -6.375, YB, -6.375, VDD_B), ("m", "VDD", M1, -5.355, YB, -5.355, VDD_B),
    ("m", "VDD", M1, -6.885, YB, -6.885, VDD_B),
    ("m", "VDD", M1, -7.025, VDD_B, -7.025, YC),
    ("m", "VDD", M1, -2.40, VDD_B, -2.40, YC), ("m", "VDD", M1, -1.38, VDD_B, -1.38, YC),
    ("m", "VDD", M1, -0.36, VDD_B, -0.36, YC),
    ("m", "VSS", M1, -7.89, YD, -7.89, VSS_D), ("m", "VSS", M1, -6.87, YD, -6.87, VSS_D),
    ("m", "VSS", M1, -1.38, YD, -1.38, VSS_D), ("m", "VSS", M1, -0.36, YD, -0.36, VSS_D),
    *[("c", "VSS", M1, x, L2, x, VSS_A) for x in
      (-8.85, -7.55, -5.85, -4.83, -4.25, -2.21, -1.58, -0.45, 0.62, 1.95, 3.99, 5.15, 6.35)],
    *[("c", "VDD", M1, x, VDD_L, x, L1) for x in (-8.85, -7.55, -6.53, -1.52, -0.45, 0.68, 5.13, 6.35)],
    ("m", "VSS", M3, -9.40, VSS_A, -9.40, VSS_D),
    ("m", "VDD", M3, -8.95, VDD_L, -8.95, VDD_B),

    #--- first stage, channel below row A: each half's Q, BL and BLB pieces,
    # then the crossings of BLB, Q, QB and BL
    ("m", "q", M2, -7.535, SAQ, -0.895, SAQ),
    ("m", "BL", M2, -3.835, SABL, -0.255, SABL), ("m", "BLB", M2, -2.685, SABLB, -1.405, SABLB),
    ("m", "q", M1, -7.535, SAQ, -7.535, YA - 1.0),
    ("m", "q", M1, -3.195, SAQ, -3.195, TOP_A), ("m", "q", M1, -0.895, SAQ, -0.895, TOP_A),
    ("m", "BL", M1, -3.835, SABL, -3.835, TOP_A), ("m", "BLB", M1, -2.685, SABLB, -2.685, TOP_A),
    ("c", "BL", M1, -0.255, X4, -0.255, TOP_A), ("c", "BL", M1, 1.405, X4, 1.405, TOP_A),
    ("c", "BLB", M1, 0.255, X1, 0.255, TOP_A), ("c", "BLB", M1, -1.405, X1, -1.405, TOP_A),
    ("c", "BLB", M2, -1.405, X1, 0.255, X1), ("c", "q", M2, -0.895, X2, 2.045, X2),
    ("c", "qb", M2, -2.045, X3, 0.895, X3), ("c", "BL", M2, -0.255, X4, 1.405, X4),
    ("m", "q_pull", M2, -8.045, YA - 0.5, -7.025, YA - 0.5),
    # risers: Q left of the axis at -0.895 and right of it at +2.045, QB mirrored
    ("c", "q", M3, -0.895, X2, -0.895, SB1), ("c", "q", M3, 2.045, X2, 2.045, SB2),
    ("c", "qb", M3, 0.895, X3, 0.895, SB1), ("c", "qb", M3, -2.045, X3, -2.045, SB2),

    #--- gate channel: Q's left and QB's right piece on GQ, the others on GQB
    ("m", "q", M2, -8.545, GQ, -0.895, GQ), ("m", "qb", M2, -7.535, GQB, -0.705, GQB),
    ("m", "sen_buf", M2, -7.0, GSB, 0.0, GSB), ("m", "s0", M2, -2.90, GS, -0.255, GS),
    ("c", "s1", M2, -1.53, XS1, 0.255, XS1), ("c", "s0", M2, -0.255, XS0, 1.53, XS0),
    ("m", "q", M1, -2.045, LA, -2.045, GQ), ("m", "q", M1, -5.80, LA, -5.80, LB),
    ("m", "qb", M1, -0.705, LA, -0.705, GQB), ("m", "qb", M1, -3.835, LA, -3.835, GQB),
    ("m", "qb", M1, -7.535, LA, -7.535, GQB), ("m", "q", M1, -8.545, LB, -8.545, GQ),
    ("m", "sen_buf", M1, -2.55, LB, -2.55, GSB), ("m", "sen_buf", M1, -3.315, LB, -3.315, GSB),
    ("m", "sen_buf", M1, -7.0, LB, -7.0, GSB),
    ("c", "s0", M1, -0.255, LB, -0.255, GS), ("c", "s1", M1, 0.255, LB, 0.255, GS),
    ("c", "s1", M1, -1.53, LB, -1.53, XS1), ("c", "s0", M1, 1.53, LB, 1.53, XS0),

    #--- channel above row B
    ("m", "q", M2, -3.315, SB1, -0.895, SB1), ("m", "s0_tail", M2, -9.075, SB1, -6.515, SB1),
    ("m", "qb", M2, -2.295, SB2, -0.255, SB2), ("m", "s0", M2, -8.545, SB2, -2.90, SB2),
    ("m", "q", M1, -1.275, TOP_B, -1.275, SB1), ("m", "q", M1, -3.315, YB + 0.75, -3.315, SB1),
    ("m", "qb", M1, -0.255, TOP_B, -0.255, SB2), ("m", "qb", M1, -2.295, YB + 0.75, -2.295, SB2),
    ("m", "s0", M1, -8.545, YB + 1.0, -8.545, SB2), ("m", "s0", M1, -7.505, YB + 0.3, -7.505, SB2),
    ("m", "s0_tail", M1, -9.075, YB + 1.0, -9.075, SB1), ("m", "s0_tail", M1, -8.015, YB + 1.0, -8.015, SB1),
    ("m", "q_inv", M1, -5.865, YB + 1.0, -5.865, YB + 1.2),

    #--- S stage
    ("m", "s0", M3, -2.90, GS, -2.90, RD1),
    ("m", "s0_tail", M3, -6.515, SB1, -6.515, RD2),
    ("m", "s0_inv", M3, -8.045, BAR_A, -8.045, RD1),
    ("m", "sen_b", M3, -7.025, G1, -7.025, LD),
    ("m", "q_inv", M3, -5.935, BAR_L, -5.935, LD),
    ("m", "s0_inv", M1, -8.045, RC1, -8.045, YC - 0.3), ("m", "s0_inv", M1, -6.005, RC1, -6.005, YC - 0.3),
    ("m", "s0_inv", M2, -8.045, RC1, -6.005, RC1),
    ("m", "s0_feed", M1, -7.535, RC2, -7.535, YC - 0.3), ("m", "s0_feed", M1, -6.515, RC2, -6.515, YC - 0.3),
    ("m", "s0_feed", M2, -7.535, RC2, -6.515, RC2),
    ("m", "s0", M2, -2.90, RC2, -0.87, RC2),
    ("m", "s0", M2, -7.79, GS2, -2.90, GS2),
    ("m", "s0", M1, -7.79, LC, -7.79, LD), ("m", "s0", M1, -6.26, LC, -6.26, GS2),
    ("c", "s1", M1, -0.40, LC, -0.40, LD), ("c", "s0", M1, 0.40, LC, 0.40, LD),
    ("c", "s1", M2, -0.40, XG1, 2.90, XG1), ("c", "s0", M2, -2.90, XG0, 0.40, XG0),
    ("m", "s0_inv", M2, -8.045, RD1, -7.38, RD1), ("m", "s0_inv", M1, -7.38, YD, -7.38, RD1 + 0.25),
    ("m", "s0", M2, -5.85, RD1, -2.90, RD1),
    ("m", "s0_tail", M2, -6.515, RD2, -0.87, RD2),

    #--- sen_buf: a spine on the axis from the logic block to the gate channel
    ("c", "sen_buf", M3, 0.0, G2, 0.0, GSB),

    #--- logic block: outputs run through the channel, tracks G1 to G5
    ("c", "sen_b", M1, -8.34, L1, -8.34, L2), ("c", "sen_b", M2, -8.34, G1, 7.025, G1),
    ("c", "sen_buf", M1, -7.04, L1, -7.04, L2), ("c", "sen_buf", M2, -7.04, G2, 0.0, G2),
    ("c", "le_b", M1, 6.86, L1, 6.86, L2), ("c", "le_b", M2, 5.15, G2, 6.86, G2),
    ("c", "le_buf", M1, 5.66, L1, 5.66, L2), ("c", "le_buf", M2, -3.74, G3, 5.66, G3),
    ("c", "hold", M1, 1.19, L1, 1.19, L2), ("c", "hold", M1, 2.97, G4, 2.97, L2),
    ("c", "hold", M2, -1.55, G4, 2.97, G4),
    ("c", "hold_b", M1, -1.01, L1, -1.01, L2), ("c", "hold_b", M1, -3.23, G5, -3.23, L2),
    ("c", "hold_b", M2, -3.23, G5, 0.65, G5),
    ("c", "DOUT", M1, 0.06, L1, 0.06, L2),
    ("c", "reset_n", M2, -3.74, R1, -2.72, R1), ("c", "set_n", M2, 2.46, R1, 3.48, R1),
    ("m", "q_inv", M2, -5.935, BAR_L, -3.16, BAR_L),
]

VIAS = [
    # supplies
    ("m", "VSS", "12", -9.40, VSS_A), ("m", "VSS", "12", -9.40, VSS_D),
    ("m", "VDD", "12", -8.95, VDD_L), ("m", "VDD", "12", -8.95, VDD_B),
    # first stage, channel below row A
    ("m", "q", "1", -7.535, SAQ), ("m", "q", "1", -3.195, SAQ), ("m", "q", "12", -0.895, SAQ),
    ("m", "BL", "1", -3.835, SABL), ("m", "BLB", "1", -2.685, SABLB),
    ("c", "BL", "1", -0.255, SABL), ("c", "BLB", "1", 0.255, SABL),
    ("c", "BLB", "1", -1.405, SABLB), ("c", "BL", "1", 1.405, SABLB),
    ("c", "BLB", "1", -1.405, X1), ("c", "BLB", "1", 0.255, X1),
    ("c", "q", "2", -0.895, X2), ("c", "q", "2", 2.045, X2),
    ("c", "qb", "2", -2.045, X3), ("c", "qb", "2", 0.895, X3),
    ("c", "BL", "1", -0.255, X4), ("c", "BL", "1", 1.405, X4),
    ("m", "qb", "12", -2.045, YA - 0.5),
    ("m", "q_pull", "1", -8.045, YA - 0.5), ("m", "q_pull", "1", -7.025, YA - 0.5),
    ("m", "q_inv", "12", -5.935, YA - 0.2),
    # gate channel
    ("m", "q", "1", -2.045, GQ), ("m", "q", "1", -5.80, GQ), ("m", "q", "1", -8.545, GQ), ("m", "q", "2", -0.895, GQ),
    ("m", "qb", "1", -0.705, GQB), ("m", "qb", "1", -3.835, GQB), ("m", "qb", "1", -7.535, GQB),
    ("m", "qb", "2", -2.045, GQB),
    ("m", "sen_buf", "1", -2.55, GSB), ("m", "sen_buf", "1", -3.315, GSB), ("m", "sen_buf", "1", -7.0, GSB),
    ("c", "sen_buf", "2", 0.0, GSB),
    ("m", "s0", "1", -0.255, GS), ("m", "s0", "2", -2.90, GS),
    ("c", "s1", "1", -1.53, XS1), ("c", "s1", "1", 0.255, XS1),
    ("c", "s0", "1", -0.255, XS0), ("c", "s0", "1", 1.53, XS0),
    # channel above row B
    ("m", "q", "1", -1.275, SB1), ("m", "q", "1", -3.315, SB1), ("m", "q", "2", -0.895, SB1),
    ("m", "qb", "1", -0.255, SB2), ("m", "qb", "1", -2.295, SB2), ("m", "qb", "2", -2.045, SB2),
    ("m", "s0", "1", -8.545, SB2), ("m", "s0", "1", -7.505, SB2), ("m", "s0", "2", -2.90, SB2),
    ("m", "s0_tail", "1", -9.075, SB1), ("m", "s0_tail", "1", -8.015, SB1), ("m", "s0_tail", "2", -6.515, SB1),
    ("m", "q_inv", "12", -5.935, YB + 1.2),
    # S stage
    ("m", "s0_inv", "12", -8.045, BAR_A), ("m", "s0_inv", "12", -8.045, RC1), ("m", "s0_inv", "1", -6.005, RC1),
    ("m", "s0_feed", "1", -7.535, RC2), ("m", "s0_feed", "1", -6.515, RC2),
    ("m", "s0", "1", -1.89, RC2), ("m", "s0", "1", -0.87, RC2), ("m", "s0", "2", -2.90, RC2),
    ("m", "sen_b", "12", -7.025, LC), ("m", "sen_b", "12", -7.025, LD),
    ("m", "q_inv", "12", -5.935, LD),
    ("m", "s0", "1", -7.79, GS2), ("m", "s0", "1", -6.26, GS2), ("m", "s0", "2", -2.90, GS2),
    ("c", "s1", "1", -0.40, XG1), ("c", "s1", "2", 2.90, XG1),
    ("c", "s0", "1", 0.40, XG0), ("c", "s0", "2", -2.90, XG0),
    ("m", "s0_inv", "1", -7.38, RD1), ("m", "s0_inv", "2", -8.045, RD1),
    ("m", "s0", "1", -5.85, RD1), ("m", "s0", "2", -2.90, RD1),
    ("m", "s0_tail", "1", -6.36, RD2), ("m", "s0_tail", "1", -5.34, RD2), ("m", "s0_tail", "1", -0.87, RD2),
    ("m", "s0_tail", "2", -6.515, RD2),
    # logic block
    ("c", "sen_b", "1", -8.34, G1), ("c", "sen_b", "1", -7.53, G1), ("m", "sen_b", "2", -7.025, G1),
    ("c", "sen_buf", "1", -7.04, G2), ("c", "sen_buf", "2", 0.0, G2), ("c", "sen_buf", "1", -5.34, G2),
    ("c", "le_b", "1", 5.15, G2), ("c", "le_b", "1", 6.86, G2),
    ("c", "le_buf", "1", -3.74, G3), ("c", "le_buf", "1", 3.48, G3), ("c", "le_buf", "1", 5.66, G3),
    ("c", "hold", "1", -1.55, G4), ("c", "hold", "1", -0.45, G4), ("c", "hold", "1", 1.19, G4),
    ("c", "hold", "1", 2.97, G4),
    ("c", "hold_b", "1", -3.23, G5), ("c", "hold_b", "1", -1.01, G5), ("c", "hold_b", "1", 0.65, G5),
    ("c", "reset_n", "1", -3.74, R1), ("c", "reset_n", "1", -2.72, R1),
    ("c", "set_n", "1", 2.46, R1), ("c", "set_n", "1", 3.48, R1),
    ("c", "q_inv", "1", -3.16, BAR_L), ("c", "qb_inv", "1", 3.16, BAR_L),
    ("m", "q_inv", "2", -5.935, BAR_L),
]

#--- taps, wells, labels ----------------------------------------------------------
TAPS = [("ptap1", PTAP0), ("ptap1", PTAP2), ("ntap1", NTAP_L), ("ntap1", NTAP1)]
NWELLS = [(NTAP_L - 0.24, L1 + 0.31), (YB - 0.31, YC + 0.31)]
# p rows: x span, y span of their pSD
PSDS = [(-9.41, 9.41, YB - 0.3, YB + 2.3), (-8.38, 8.38, YC - 1.8, YC + 0.3),
        (-9.18, 7.19, L1 - 1.8, L1 + 0.3)]
LABELS = [("SEN", -8.85, G3), ("LE", 6.35, G3), ("DOUT", 0.06, -4.0), ("SL", -5.34, -1.0),
          ("SEN_BUF", -7.04, -4.0), ("BL", -3.835, YA - 0.5), ("BLB", 3.835, YA - 0.5),
          ("q", -0.895, YA - 0.3), ("qb", 0.895, YA - 0.3), ("s0", -5.85, YD + 0.3), ("s1", 5.85, YD + 0.3),
          ("VDD", 0.0, VDD_B), ("VSS", 0.0, VSS_A)]

#--- Q side reflected -------------------------------------------------------------
SWAP = {"q": "qb", "s0": "s1", "BL": "BLB", "q_inv": "qb_inv", "s0_inv": "s1_inv",
        "q_pull": "qb_pull", "s0_tail": "s1_tail", "s0_feed": "s1_feed"}
SWAP.update({value: key for key, value in SWAP.items()})


def both_sides(table, reflect):
    out = []
    for entry in table:
        side, rest = entry[0], entry[1:]
        out.append(rest)
        if side == "m":
            out.append(reflect(rest))
    return out


def reflect_device(entry):
    kind, w, l, ng, x, edge, up = entry
    width = 0.68 + ng * l + (ng - 1) * 0.38 + (0.06 if w / ng < 0.3 else 0.0)
    return (kind, w, l, ng, round(-x - width, 3), edge, up)


def reflect_gate(entry):
    net, fingers, edge, pad_x, pad_y = entry
    return (SWAP.get(net, net), [(-b, -a) for a, b in fingers], edge,
            None if pad_x is None else -pad_x, pad_y)


def reflect_wire(entry):
    net, layer, x0, y0, x1, y1, *width = entry
    return (SWAP.get(net, net), layer, -x0, y0, -x1, y1, *width)


def reflect_via(entry):
    net, kind, x, y = entry
    return (SWAP.get(net, net), kind, -x, y)


#--- PCells through KLayout -------------------------------------------------------

def variant(kind, w, l, ng):
    name = f"{kind}_w{w:g}_l{l:g}_ng{ng}".replace(".", "p")
    return name, kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)}


def draw_pcells(spec_path):
    """Runs inside KLayout: one static cell per variant, named as asked."""
    import pya
    spec = json.loads(Path(spec_path).read_text())
    layout = pya.Layout()
    for name, pcell, params in spec["cells"]:
        variant_cell = layout.create_cell(pcell, "SG13_dev", params)
        static = layout.cell(layout.convert_cell_to_static(variant_cell.cell_index()))
        layout.delete_cell(variant_cell.cell_index())
        static.name = name
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(spec["gds"], options)


def pcells(cells, gds):
    spec = gds.with_suffix(".json")
    spec.write_text(json.dumps({"cells": cells, "gds": str(gds)}))
    # The kit's PCell library writes and deletes fixed file names in the
    # temporary folder, so two builds at once (sign-off builds each layout
    # fault) would race without a folder of their own.
    with tempfile.TemporaryDirectory() as private:
        environment = dict(os.environ, KLAYOUT_PATH=str(KIT), TMPDIR=private)
        subprocess.run(["klayout", "-zz", "-r", __file__, "-rd", f"spec={spec}"],
                       check=True, env=environment, timeout=600)


#--- picture ----------------------------------------------------------------------
PICTURE = [(NWELL, "#d8d8a0"), (ACTIV, "#3c9a3c"), (POLY, "#c83232"), (M1, "#3c64c8"),
           (M2, "#9a5ac8"), (M3, "#e08c28")]


def render(cell, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection
    (x0, y0), (x1, y1) = cell.bounding_box()
    figure, axes = plt.subplots(figsize=(1.5 + 7.0 * (x1 - x0) / (y1 - y0), 7.5))
    for layer, colour in PICTURE:
        shapes = [polygon.points for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1])]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.55))
    for label in cell.get_labels(depth=0):
        axes.annotate(label.text, label.origin, fontsize=6, ha="center", va="center")
    axes.autoscale()
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("pcsa_core: NWell, Activ, GatPoly, Metal1, Metal2, Metal3", fontsize=9)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)


#--- drawing ----------------------------------------------------------------------

def main():
    import gdstk
    paths = [arg for arg in sys.argv[1:] if not arg.startswith("--")]
    out = Path(paths[0]) if paths else ROOT / "build" / "layout" / "pcsa_core.gds"
    out.parent.mkdir(parents=True, exist_ok=True)

    devices = both_sides(DEVICES, reflect_device)
    cells = {variant(*entry[:4])[0]: variant(*entry[:4]) for entry in devices}
    for kind in ("ptap1", "ntap1"):
        cells[kind] = (kind, kind, {"w": f"{2 * HALF:.2f}u", "l": "0.6u"})
    device_gds = out.parent / "pcsa_core_devices.gds"
    pcells(list(cells.values()), device_gds)
    parts = {cell.name: cell for cell in gdstk.read_gds(str(device_gds)).cells}

    library = gdstk.Library("pcsa_core", unit=1e-6, precision=1e-9)
    top = library.new_cell("pcsa_core")

    def box(layer, x0, y0, x1, y1):
        (x0, x1), (y0, y1) = sorted((x0, x1)), sorted((y0, y1))
        x0, y0, x1, y1 = (round(value / 0.005) * 0.005 for value in (x0, y0, x1, y1))
        top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(layer, x, y, width, height=None):
        height = width if height is None else height
        box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    # devices: the PCell's Activ starts at its origin
    for kind, w, l, ng, x, edge, up in devices:
        # Under 0.3 um a finger's contacts sit on wider Activ, 0.3 um high.
        height = max(w / ng, 0.3)
        y = edge - height if up else edge
        top.add(gdstk.Reference(parts[variant(kind, w, l, ng)[0]], (x, y)))
    for kind, y in TAPS:
        top.add(gdstk.Reference(parts[kind], (-HALF, y)))

    # gates: fingers to the pad line, a bar, a contact
    for net, fingers, edge, pad_x, pad_y in both_sides(GATES, reflect_gate):
        for a, b in fingers:
            box(POLY, a, edge, b, pad_y + (0.15 if pad_y > edge else -0.15))
        low = min(a for a, _ in fingers)
        high = max(b for _, b in fingers)
        if pad_x is not None:
            low, high = min(low, pad_x - 0.15), max(high, pad_x + 0.15)
            square(CONT, pad_x, pad_y, 0.16)
            square(M1, pad_x, pad_y, 0.31)
        box(POLY, low, pad_y - 0.15, high, pad_y + 0.15)

    vias = both_sides(VIAS, reflect_via)
    landings = {(round(x, 3), round(y, 3)) for _, _, x, y in vias}
    for net, layer, x0, y0, x1, y1, *width in both_sides(WIRES, reflect_wire):
        half = (width[0] if width else WIDTH[layer]) / 2

        def run(x, y):
            return 0.145 if layer != M1 and (round(x, 3), round(y, 3)) in landings else half
        if x0 == x1:
            (y0, y1) = sorted((y0, y1))
            box(layer, x0 - half, y0 - run(x0, y0), x0 + half, y1 + run(x0, y1))
        elif y0 == y1:
            (x0, x1) = sorted((x0, x1))
            box(layer, x0 - run(x0, y0), y0 - half, x1 + run(x1, y0), y0 + half)
        else:
            sys.exit(f"{net}: wire ({x0}, {y0}) to ({x1}, {y1}) is neither horizontal nor vertical")

    for net, kind, x, y in vias:
        if "1" in kind:
            square(VIA1, x, y, 0.19)
            square(M1, x, y, 0.29)
            square(M2, x, y, 0.20)
        if "2" in kind:
            square(VIA2, x, y, 0.19)
            square(M2, x, y, 0.20)
            square(M3, x, y, 0.20)
        if kind == "12":
            square(M2, x, y, 0.48, 0.30)

    for y0, y1 in NWELLS:
        box(NWELL, -HALF - 0.24, y0, HALF + 0.24, y1)
    for x0, x1, y0, y1 in PSDS:
        box(PSD, x0, y0, x1, y1)
    for text, x, y in LABELS:
        top.add(gdstk.Label(text, (x, y), layer=M1_TEXT[0], texttype=M1_TEXT[1]))

    library.add(*top.dependencies(True))
    library.write_gds(str(out))
    (x0, y0), (x1, y1) = top.bounding_box()
    if "--png" in sys.argv:
        render(top, ROOT / "doc" / "pcsa_core_layout.png")
    print(f"width_um = {x1 - x0:.2f}")
    print(f"height_um = {y1 - y0:.2f}")
    print(f"area_um2 = {(x1 - x0) * (y1 - y0):.1f}")


if "spec" in globals():
    draw_pcells(globals()["spec"])
elif __name__ == "__main__":
    main()
