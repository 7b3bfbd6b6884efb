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
NTAP_L = -7.63                  # n-tap row, 0.6 high
L1 = -5.03                      # p row top
G1, G2, G3, G4, G5 = -2.85, -3.27, -3.69, -4.11, -4.53
L2 = -2.35                      # n row bottom
R1, BAR_L = -1.50, -0.55        # track over the n row; S/D-side poly bars
PTAP0 = 0.0                     # p-tap row, 0.6 high
# first n pair: row A (gates up), channel, row B (gates down)
YA, LA = 2.85, 3.35
A1, A2, A3, A4, A5, A6 = 1.08, 1.41, 1.50, 1.92, 2.34, 2.76
T1, T2, T3, T4 = 3.85, 4.27, 4.69, 5.11
LB, YB = 5.61, 6.11
B1, B2, B3, B4 = 6.40, 6.82, 7.32, 7.74
PTAP1, NTAP1 = 8.36, 9.46
# p pair: row C (gates up), channel, row D (gates down)
C1, C2, C3 = 11.54, 11.96, 12.38
YC, LC = 12.56, 13.06
U1, U2, U3, U4 = 13.56, 13.98, 14.40, 14.82
LD, YD = 15.32, 15.82
D1, D2, D3 = 16.25, 16.67, 17.09
NTAP2 = 18.32

#--- devices ------------------------------------------------------------------
# (side, kind, w, l, fingers, x of the Activ's left edge, gate-side edge, gates up)
# side "m": drawn on the Q side and reflected; "c": drawn once as written.
# Widths are totals. Stripe k of a device lies at x + 0.15 + k (l + 0.38).
DEVICES = [
    #--- row A: N3 (low quad), end dummy, S0 pull-down stack, Q inverter
    ("m", "nmos", 1.9, 0.26, 1, -1.14, YA, True),   # N3 b: BLB -0.99, QB -0.35, gate Q
    ("m", "nmos", 1.9, 0.26, 1, -2.29, YA, True),   # dummy
    ("m", "nmos", 1.5, 0.13, 2, -3.82, YA, True),   # N6: tail, S0 -3.16, tail; gate q_inv
    ("m", "nmos", 2.0, 0.13, 2, -5.35, YA, True),   # N4: VSS, tail -4.69, VSS; gate S1
    ("m", "nmos", 0.4, 0.13, 1, -6.37, YA, True),   # Q inverter n: q_inv -6.22, VSS -5.71
    #--- row B: N2 (high quad), end dummy, Q restore stack, S0 NOR
    ("m", "nmos", 1.9, 0.26, 1, -1.14, YB, False),  # N2 a: BL -0.99, Q -0.35, gate QB
    ("m", "nmos", 1.9, 0.26, 1, -2.29, YB, False),  # dummy
    # Q restore: VSS, pull, Q, pull, VSS; inner gates QB (NQA), outer s0_inv (NQB)
    ("m", "nmos", 4.0, 0.13, 4, -4.84, YB, False),
    # S0 NOR: VSS -8.295, s0_inv -7.785, VSS -7.275; gates S0 and sen_b
    ("m", "nmos", 0.6, 0.13, 2, -8.445, YB, False),
    #--- row C: P3 and P4 (low quads), end dummy, Q inverter p, S0 precharge, S0 NOR p
    ("m", "pmos", 2.0, 0.13, 1, -1.01, YC, True),   # P3 b: VDD -0.86, QB -0.35, gate S0
    ("m", "pmos", 0.75, 0.13, 1, -2.03, YC, True),  # P4 b: VDD -1.88, QB -1.37, gate sen_buf
    ("m", "pmos", 0.75, 0.13, 1, -3.05, YC, True),  # dummy
    ("m", "pmos", 2.0, 0.13, 2, -4.58, YC, True),   # Q inverter p: VDD, q_inv -3.92, VDD
    ("m", "pmos", 0.25, 0.18, 1, -5.71, YC, True),  # S0 precharge: S0 -5.56, VDD -4.94
    # S0 NOR p: s0_inv, feed, VDD, feed, s0_inv; outer gates S0, inner sen_b
    ("m", "pmos", 1.2, 0.13, 4, -8.70, YC, True),
    #--- row D: P2 and P1 (high quads), end dummy, P7, P5
    ("m", "pmos", 2.0, 0.13, 1, -1.01, YD, False),  # P2 a: VDD -0.86, Q -0.35, gate S1
    ("m", "pmos", 0.75, 0.13, 1, -2.03, YD, False), # P1 a: VDD -1.88, Q -1.37, gate sen_buf
    ("m", "pmos", 0.75, 0.13, 1, -3.05, YD, False), # dummy
    ("m", "pmos", 2.0, 0.15, 2, -4.62, YD, False),  # P7: tail -4.47, S0 -3.94, tail -3.41; gate Q
    ("m", "pmos", 6.0, 0.13, 4, -7.24, YD, False),  # P5: VDD, S0 -6.58, VDD, S0 -5.56, VDD; gate S1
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
    #--- row A, pads on line LA
    ("m", "q",      [(-0.80, -0.54)], YA, -0.95, LA),
    ("m", "VSS",    [(-1.95, -1.69)], YA, -1.82, LA),
    ("m", "q_inv",  [(-3.48, -3.35), (-2.97, -2.84)], YA, -3.16, LA),
    ("m", "s1",     [(-5.01, -4.88), (-4.50, -4.37)], YA, -4.69, LA),
    ("m", "q",      [(-6.03, -5.90)], YA, -6.22, LA),
    #--- row B, pads on line LB; the restore stack's outer pair above the row
    ("m", "qb",     [(-0.80, -0.54)], YB, -0.45, LB),
    ("m", "VSS",    [(-1.95, -1.69)], YB, -1.82, LB),
    ("m", "qb",     [(-3.99, -3.86), (-3.48, -3.35)], YB, -3.67, LB),
    ("m", "s0_inv", [(-4.50, -4.37), (-2.97, -2.84)], YB + 1.0, -3.67, B4),
    ("m", "s0",     [(-8.105, -7.975)], YB, -8.14, LB),
    ("m", "sen_b",  [(-7.595, -7.465)], YB, -7.53, LB),
    #--- row C, pads on line LC
    ("m", "s0",     [(-0.67, -0.54)], YC, -0.95, LC),
    ("m", "sen_buf", [(-1.69, -1.56)], YC, -1.625, LC),
    ("m", "VDD",    [(-2.71, -2.58)], YC, -2.645, LC),
    ("m", "q",      [(-4.24, -4.11), (-3.73, -3.60)], YC, -4.18, LC),
    ("m", "sen_buf", [(-5.34, -5.16)], YC, -4.95, LC),
    ("m", "s0",     [(-8.36, -8.23)], YC, -8.295, LC),
    ("m", "s0",     [(-6.83, -6.70)], YC, -6.765, LC),
    ("m", "sen_b",  [(-7.85, -7.72), (-7.34, -7.21)], YC, -7.53, LC),
    #--- row D, pads on line LD
    ("m", "s1",     [(-0.67, -0.54)], YD, -0.45, LD),
    ("m", "sen_buf", [(-1.69, -1.56)], YD, -1.625, LD),
    ("m", "VDD",    [(-2.71, -2.58)], YD, -2.645, LD),
    ("m", "q",      [(-4.28, -4.13), (-3.75, -3.60)], YD, -4.18, LD),
    ("m", "s1",     [(-6.90, -6.77), (-6.39, -6.26), (-5.88, -5.75), (-5.37, -5.24)], YD, -6.07, LD),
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
# Wires are centre lines (side, net, layer, x0, y0, x1, y1), drawn at the
# layer's width and run past each end by half a width (Metal1) or 0.145 um
# (Metal2, Metal3: a via's enclosure along the line). Vias are (side, net,
# kind, x, y): "1" Via1, "2" Via2, "12" both stacked, each with its pads.
# Metal1 runs vertically (diffusion stripes and their extensions), Metal2
# horizontally on the tracks, Metal3 vertically on the spines.
VSS_A = PTAP0 + 0.3
VSS_B = PTAP1 + 0.3
VDD_C = NTAP1 + 0.3
VDD_D = NTAP2 + 0.3
VDD_L = NTAP_L + 0.3

WIRES = [
    #--- supplies: stripes to their tap rows
    ("m", "VSS", M1, -2.14, VSS_A, -2.14, LA), ("m", "VSS", M1, -2.14, LA, -1.82, LA, 0.31),
    ("m", "VSS", M1, -1.50, VSS_A, -1.50, YA),
    ("m", "VSS", M1, -5.20, VSS_A, -5.20, YA), ("m", "VSS", M1, -4.18, VSS_A, -4.18, YA),
    ("m", "VSS", M1, -5.71, VSS_A, -5.71, YA),
    ("m", "VSS", M1, -2.14, LB, -2.14, VSS_B), ("m", "VSS", M1, -2.14, LB, -1.82, LB, 0.31),
    ("m", "VSS", M1, -1.50, YB, -1.50, VSS_B),
    ("m", "VSS", M1, -4.69, YB, -4.69, VSS_B), ("m", "VSS", M1, -2.65, YB, -2.65, VSS_B),
    ("m", "VSS", M1, -8.295, YB, -8.295, VSS_B), ("m", "VSS", M1, -7.275, YB, -7.275, VSS_B),
    ("m", "VDD", M1, -0.86, VDD_C, -0.86, YC), ("m", "VDD", M1, -1.88, VDD_C, -1.88, YC),
    ("m", "VDD", M1, -2.90, VDD_C, -2.90, YC), ("m", "VDD", M1, -2.39, VDD_C, -2.39, LC),
    ("m", "VDD", M1, -2.645, LC, -2.39, LC, 0.31),
    ("m", "VDD", M1, -4.43, VDD_C, -4.43, YC), ("m", "VDD", M1, -3.41, VDD_C, -3.41, YC),
    ("m", "VDD", M1, -4.94, VDD_C, -4.94, YC), ("m", "VDD", M1, -7.53, VDD_C, -7.53, YC),
    ("m", "VDD", M1, -0.86, YD, -0.86, VDD_D), ("m", "VDD", M1, -1.88, YD, -1.88, VDD_D),
    ("m", "VDD", M1, -2.90, YD, -2.90, VDD_D), ("m", "VDD", M1, -2.39, LD, -2.39, VDD_D),
    ("m", "VDD", M1, -2.645, LD, -2.39, LD, 0.31),
    ("m", "VDD", M1, -7.09, YD, -7.09, VDD_D), ("m", "VDD", M1, -6.07, YD, -6.07, VDD_D),
    ("m", "VDD", M1, -5.05, YD, -5.05, VDD_D),
    *[("c", "VSS", M1, x, L2, x, VSS_A) for x in
      (-8.85, -7.55, -5.85, -4.83, -4.25, -2.21, -1.58, -0.45, 0.62, 1.95, 3.99, 5.15, 6.35)],
    *[("c", "VDD", M1, x, VDD_L, x, L1) for x in (-8.85, -7.55, -6.53, -1.52, -0.45, 0.68, 5.13, 6.35)],
    # straps joining the tap rows at both ends
    ("m", "VSS", M3, -9.40, VSS_A, -9.40, VSS_B),
    ("m", "VDD", M3, -8.95, VDD_L, -8.95, VDD_D),

    #--- Q: a spine at -4.18, QB's at +4.18
    ("m", "q", M3, -4.18, A5, -4.18, D1),
    ("c", "q", M2, -4.18, A5, 0.35, A5),            # row A crossing, from N2 b
    ("c", "qb", M2, -0.35, A6, 4.18, A6),           # row A crossing, from N3 b
    ("m", "q", M2, -4.18, B1, -0.35, B1),           # row B: N2 a, restore stack
    ("m", "q_pull", M2, -4.18, B2, -3.16, B2),
    ("c", "q", M2, -4.18, C2, 1.37, C2),            # row C crossing, from P2 b, P1 b
    ("c", "qb", M2, -1.37, C3, 4.18, C3),           # row C crossing, from P3 b, P4 b
    ("m", "q", M2, -4.18, D1, -0.35, D1),           # row D: P2 a, P1 a
    # channel between rows A and B: Q on T1, QB on T4
    ("c", "q", M2, -6.22, T1, 3.67, T1),
    ("c", "q", M2, -0.95, LA, -0.95, T1), ("c", "q", M2, -6.22, LA, -6.22, T1),
    ("c", "q", M3, 0.45, LB, 0.45, T1), ("c", "q", M3, 3.67, LB, 3.67, T1),
    ("c", "qb", M2, -3.67, T4, 6.22, T4),
    ("c", "qb", M2, -0.45, LB, -0.45, T4), ("c", "qb", M2, -3.67, LB, -3.67, T4),
    ("c", "qb", M3, 0.95, LA, 0.95, T4), ("c", "qb", M3, 6.22, LA, 6.22, T4),

    #--- S0: a spine at -5.56, S1's at +5.56
    ("m", "s0", M3, -5.56, A1, -5.56, D2),
    ("m", "s0", M1, -3.16, A1, -3.16, YA - 0.75),   # N6's drain down to its track
    ("m", "s0", M2, -5.56, A1, -3.16, A1),
    ("m", "s0", M1, -5.56, C2, -5.56, YC),          # S0 precharge drain
    ("m", "s0", M2, -6.58, D2, -3.94, D2),          # P5 and P7 drains
    # channel between rows A and B: S1 crosses on T2, S0 on T3
    ("c", "s0", M2, -8.14, T3, 4.69, T3),
    ("c", "s0", M2, -8.14, LB, -8.14, T3),
    ("c", "s0", M3, 4.69, LA, 4.69, T3),
    ("c", "s1", M2, -4.69, T2, 8.14, T2),
    ("c", "s1", M2, 8.14, LB, 8.14, T2),
    ("c", "s1", M3, -4.69, LA, -4.69, T2),
    # channel between rows C and D: S0 on U1, S1 on U4
    ("c", "s0", M2, -8.295, U1, 6.07, U1),
    ("c", "s0", M2, -8.295, LC, -8.295, U1), ("c", "s0", M2, -6.765, LC, -6.765, U1),
    ("c", "s0", M2, -0.95, LC, -0.95, U1),
    ("c", "s0", M3, 0.45, LD, 0.45, U1), ("c", "s0", M3, 6.07, LD, 6.07, U1),
    ("c", "s1", M2, -6.07, U4, 8.295, U4),
    ("c", "s1", M2, -0.45, LD, -0.45, U4), ("c", "s1", M2, -6.07, LD, -6.07, U4),
    ("c", "s1", M3, 0.95, LC, 0.95, U4), ("c", "s1", M3, 6.765, LC, 6.765, U4),
    ("c", "s1", M3, 8.295, LC, 8.295, U4),

    #--- S-stage tail, q_inv, s0_inv, the NOR's feed
    ("m", "s0_tail", M3, -2.65, A3, -2.65, D3),
    ("m", "s0_tail", M1, -3.67, A3, -3.67, YA - 0.75), ("m", "s0_tail", M1, -2.65, A3, -2.65, YA - 0.75),
    ("m", "s0_tail", M1, -4.69, A3, -4.69, YA - 1.0),
    ("m", "s0_tail", M2, -4.69, A3, -2.65, A3),
    ("m", "s0_tail", M1, -4.47, YD + 1.0, -4.47, D3), ("m", "s0_tail", M1, -3.41, YD + 1.0, -3.41, D3),
    ("m", "s0_tail", M2, -4.47, D3, -2.65, D3),
    ("m", "q_inv", M3, -3.16, BAR_L, -3.16, C1),
    ("m", "q_inv", M1, -6.22, A4, -6.22, YA), ("m", "q_inv", M2, -6.22, A4, -3.16, A4),
    ("m", "q_inv", M1, -3.92, C1, -3.92, YC), ("m", "q_inv", M2, -3.92, C1, -3.16, C1),
    ("m", "s0_inv", M3, -6.51, B4, -6.51, C1),
    ("m", "s0_inv", M1, -7.785, YB, -7.785, B4),
    ("m", "s0_inv", M2, -7.785, B4, -3.67, B4),
    ("m", "s0_inv", M1, -8.55, C1, -8.55, YC), ("m", "s0_inv", M1, -6.51, C1, -6.51, YC),
    ("m", "s0_inv", M2, -8.55, C1, -6.51, C1),
    ("m", "s0_feed", M1, -8.04, C2, -8.04, YC), ("m", "s0_feed", M1, -7.02, C2, -7.02, YC),
    ("m", "s0_feed", M2, -8.04, C2, -7.02, C2),

    #--- bit lines: BLB's spine at -1.70, BL's at +1.70, crossing in row B
    ("m", "BLB", M2, -1.70, A2, -0.99, A2),
    ("c", "BLB", M3, -1.70, A2, -1.70, B4), ("c", "BL", M3, 1.70, A2, 1.70, B3),
    ("c", "BL", M2, -0.99, B3, 1.70, B3), ("c", "BLB", M2, -1.70, B4, 0.99, B4),

    #--- sen_buf: a spine on the axis from the logic block to the p pair's channel
    ("c", "sen_buf", M3, 0.0, G2, 0.0, U3),
    ("m", "sen_buf", M1, -1.625, LC, -1.625, LD, 0.29),
    ("c", "sen_buf", M2, -4.95, U2, 4.95, U2), ("c", "sen_buf", M2, -1.625, U3, 1.625, U3),
    ("m", "sen_buf", M3, -4.95, LC, -4.95, U2),
    #--- sen_b: a spine each side from the logic block to the NOR gates
    ("m", "sen_b", M3, -7.53, G1, -7.53, LC),

    #--- logic block: outputs run through the channel, tracks G1 to G5
    ("c", "sen_b", M1, -8.34, L1, -8.34, L2), ("c", "sen_b", M2, -8.34, G1, 7.53, G1),
    ("c", "sen_buf", M1, -7.04, L1, -7.04, L2), ("c", "sen_buf", M2, -7.04, G2, 0.0, G2),
    ("c", "le_b", M1, 6.86, L1, 6.86, L2), ("c", "le_b", M2, 5.15, G2, 6.86, G2),
    ("c", "le_buf", M1, 5.66, L1, 5.66, L2), ("c", "le_buf", M2, -3.74, G3, 5.66, G3),
    ("c", "hold", M1, 1.19, L1, 1.19, L2), ("c", "hold", M1, 2.97, G4, 2.97, L2),
    ("c", "hold", M2, -1.55, G4, 2.97, G4),
    ("c", "hold_b", M1, -1.01, L1, -1.01, L2), ("c", "hold_b", M1, -3.23, G5, -3.23, L2),
    ("c", "hold_b", M2, -3.23, G5, 0.65, G5),
    ("c", "DOUT", M1, 0.06, L1, 0.06, L2),
    ("c", "reset_n", M2, -3.74, R1, -2.72, R1), ("c", "set_n", M2, 2.46, R1, 3.48, R1),
]

VIAS = [
    # supplies
    ("m", "VSS", "12", -9.40, VSS_A), ("m", "VSS", "12", -9.40, VSS_B),
    ("m", "VDD", "12", -8.95, VDD_L), ("m", "VDD", "12", -8.95, VDD_C), ("m", "VDD", "12", -8.95, VDD_D),
    # Q and QB
    ("c", "q", "1", 0.35, A5), ("c", "q", "2", -4.18, A5),
    ("c", "qb", "1", -0.35, A6), ("c", "qb", "2", 4.18, A6),
    ("m", "q", "1", -3.67, B1), ("m", "q", "1", -0.35, B1), ("m", "q", "2", -4.18, B1),
    ("m", "q_pull", "1", -4.18, B2), ("m", "q_pull", "1", -3.16, B2),
    ("c", "q", "1", 0.35, C2), ("c", "q", "1", 1.37, C2), ("c", "q", "2", -4.18, C2),
    ("c", "qb", "1", -0.35, C3), ("c", "qb", "1", -1.37, C3), ("c", "qb", "2", 4.18, C3),
    ("m", "q", "1", -0.35, D1), ("m", "q", "1", -1.37, D1), ("m", "q", "2", -4.18, D1),
    ("m", "q", "12", -4.18, LC), ("m", "q", "12", -4.18, LD),
    ("c", "q", "1", -0.95, LA), ("c", "q", "1", -6.22, LA), ("c", "q", "2", -4.18, T1),
    ("c", "q", "12", 0.45, LB), ("c", "q", "2", 0.45, T1),
    ("c", "q", "12", 3.67, LB), ("c", "q", "2", 3.67, T1),
    ("c", "qb", "1", -0.45, LB), ("c", "qb", "1", -3.67, LB), ("c", "qb", "2", 4.18, T4),
    ("c", "qb", "12", 0.95, LA), ("c", "qb", "2", 0.95, T4),
    ("c", "qb", "12", 6.22, LA), ("c", "qb", "2", 6.22, T4),
    # S0 and S1
    ("m", "s0", "1", -3.16, A1), ("m", "s0", "2", -5.56, A1),
    ("m", "s0", "12", -5.56, C2),
    ("m", "s0", "1", -6.58, D2), ("m", "s0", "12", -5.56, D2), ("m", "s0", "1", -3.94, D2),
    ("c", "s0", "1", -8.14, LB), ("c", "s0", "2", -5.56, T3),
    ("c", "s0", "12", 4.69, LA), ("c", "s0", "2", 4.69, T3),
    ("c", "s1", "1", 8.14, LB), ("c", "s1", "2", 5.56, T2),
    ("c", "s1", "12", -4.69, LA), ("c", "s1", "2", -4.69, T2),
    ("c", "s0", "1", -8.295, LC), ("c", "s0", "1", -6.765, LC), ("c", "s0", "1", -0.95, LC),
    ("c", "s0", "2", -5.56, U1),
    ("c", "s0", "12", 0.45, LD), ("c", "s0", "2", 0.45, U1),
    ("c", "s0", "12", 6.07, LD), ("c", "s0", "2", 6.07, U1),
    ("c", "s1", "1", -0.45, LD), ("c", "s1", "1", -6.07, LD), ("c", "s1", "2", 5.56, U4),
    ("c", "s1", "12", 0.95, LC), ("c", "s1", "2", 0.95, U4),
    ("c", "s1", "12", 6.765, LC), ("c", "s1", "2", 6.765, U4),
    ("c", "s1", "12", 8.295, LC), ("c", "s1", "2", 8.295, U4),
    # tail, q_inv, s0_inv, feed
    ("m", "s0_tail", "1", -4.69, A3), ("m", "s0_tail", "1", -3.67, A3), ("m", "s0_tail", "12", -2.65, A3),
    ("m", "s0_tail", "1", -4.47, D3), ("m", "s0_tail", "1", -3.41, D3), ("m", "s0_tail", "2", -2.65, D3),
    ("c", "q_inv", "12", -3.16, BAR_L),
    ("c", "qb_inv", "12", 3.16, BAR_L),
    ("m", "q_inv", "1", -6.22, A4), ("m", "q_inv", "2", -3.16, A4),
    ("m", "q_inv", "12", -3.16, LA),
    ("m", "q_inv", "1", -3.92, C1), ("m", "q_inv", "2", -3.16, C1),
    ("m", "s0_inv", "1", -3.67, B4), ("m", "s0_inv", "1", -7.785, B4),
    ("m", "s0_inv", "2", -6.51, B4),
    ("m", "s0_inv", "1", -8.55, C1), ("m", "s0_inv", "12", -6.51, C1),
    ("m", "s0_feed", "1", -8.04, C2), ("m", "s0_feed", "1", -7.02, C2),
    # bit lines
    ("m", "BLB", "1", -0.99, A2), ("c", "BLB", "2", -1.70, A2), ("c", "BL", "2", 1.70, A2),
    ("c", "BL", "1", -0.99, B3), ("c", "BL", "2", 1.70, B3),
    ("c", "BLB", "2", -1.70, B4), ("c", "BLB", "1", 0.99, B4),
    # sen_buf and sen_b
    ("c", "sen_buf", "2", 0.0, U2), ("c", "sen_buf", "2", 0.0, U3),
    ("m", "sen_buf", "1", -1.625, U2), ("m", "sen_buf", "1", -1.625, U3),
    ("m", "sen_buf", "12", -4.95, LC), ("m", "sen_buf", "2", -4.95, U2),
    ("m", "sen_b", "12", -7.53, LB), ("m", "sen_b", "12", -7.53, LC),
    # logic block
    ("c", "sen_b", "1", -8.34, G1), ("c", "sen_b", "1", -7.53, G1), ("c", "sen_b", "2", -7.53, G1), ("c", "sen_b", "2", 7.53, G1),
    ("c", "sen_buf", "1", -7.04, G2), ("c", "sen_buf", "2", 0.0, G2), ("c", "sen_buf", "1", -5.34, G2),
    ("c", "le_b", "1", 5.15, G2), ("c", "le_b", "1", 6.86, G2),
    ("c", "le_buf", "1", -3.74, G3), ("c", "le_buf", "1", 3.48, G3), ("c", "le_buf", "1", 5.66, G3),
    ("c", "hold", "1", -1.55, G4), ("c", "hold", "1", -0.45, G4), ("c", "hold", "1", 1.19, G4),
    ("c", "hold", "1", 2.97, G4),
    ("c", "hold_b", "1", -3.23, G5), ("c", "hold_b", "1", -1.01, G5), ("c", "hold_b", "1", 0.65, G5),
    ("c", "reset_n", "1", -3.74, R1), ("c", "reset_n", "1", -2.72, R1),
    ("c", "set_n", "1", 2.46, R1), ("c", "set_n", "1", 3.48, R1),
]

#--- taps, wells, labels ----------------------------------------------------------
TAPS = [("ptap1", PTAP0), ("ptap1", PTAP1), ("ntap1", NTAP_L), ("ntap1", NTAP1), ("ntap1", NTAP2)]
NWELLS = [(NTAP_L - 0.24, L1 + 0.31), (NTAP1 - 0.24, NTAP2 + 0.84)]
# p rows: x span, y span of their pSD
PSDS = [(-8.88, 8.88, YC - 2.3, YC + 0.3), (-8.88, 8.88, YD - 0.3, YD + 2.3),
        (-9.18, 7.19, L1 - 1.8, L1 + 0.3)]
LABELS = [("SEN", -8.85, G3), ("LE", 6.35, G3), ("DOUT", 0.06, -4.0), ("SL", -5.34, -1.0),
          ("SEN_BUF", -7.04, -4.0), ("BL", 0.99, 2.0), ("BLB", -0.99, 2.0),
          ("q", -0.35, 7.0), ("qb", 0.35, 7.0), ("s0", -3.94, 16.3), ("s1", 3.94, 16.3),
          ("VDD", 0.0, VDD_C), ("VSS", 0.0, VSS_A)]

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
