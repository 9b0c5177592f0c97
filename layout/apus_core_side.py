#!/usr/bin/env python3
"""apus_core_side: the layout of one side of the switched-capacitor core (eight sampling cells).

Drawn with klayout.db and the kit's PCells (SG13_dev cmim, nmos, ptap1, via_stack), one at a time.
Run with the kit's Python:  $PYTHON_EXE layout/apus_core_side.py
Writes build/layout/apus_core_side.gds and docs/core_side_layout.png (the PNG is made by this
script), and prints each cell's S-path and plate-path resistance and each phase line's length.

Plan (the architecture, Layout; Beyond the specification, Equal shares): unit Cu = cmim 3.2 x 3.2 um
on a 5 um slot. One cell is a block of 5 columns x 6 slots: C_B, C_S, C_B in the first three
columns (6 + 6 units of C_B; C_S's 5 units in the middle column, shifted by half a slot, so its
middle unit sits on the centre of C_B's twelve: C_B and C_S share one centroid by symmetry), then a
VSS shield, then C_D's two columns (4 + 3 units). C_D carries only charge of its reset level, never
a sample, so its place moves no weight; what it must not do is couple to C_B and C_S (the design
review, N3 and N4): unshielded beside them it coupled about 3 fF to each, which left a level of the
tracked signal on C_D while the cell tracked and, in mode EQ low with C_D floating, moved C_S's
weight by about 8 %. A unit's TopMetal1 is 3.31 um wide, so the shield line (TopMetal1, tied to the
sheet by TopVia1) takes 8.3 um of column pitch. The eight blocks sit in two rows of four on a 32.5 um
pitch with a VSS shield (TopMetal1 and TopMetal2) between neighbours; cell k+4 is cell k's block
rotated by 180 degrees about the array's centre (cells k and k+4 point-symmetric, so each pair
shares the array's centroid). Every cell is the same drawn block, so every cell's plate wiring is
the same (the 0.3 fF budget of the architecture, Budgets). A ring of dummy units, both plates on
VSS, surrounds the array; the bottom plates (Metal5) of all units form one VSS sheet.

Plate wiring: each column's top plates are joined by a TopMetal1 strap; C_B's two columns by a
TopMetal1 bar above C_S's column, C_D's two by a bar between them. Each plate leaves the array on
TopMetal2 (C_B from its outer column, C_S from its column, C_D from its bar) and goes down a via
stack to the switches. C_B's columns face the VSS shields, which counts in its effective value;
C_S's column faces only C_B's, which carries no charge into either weight (both track S together
and share onto nodes held apart by the same amount in every share), so a Metal4 plate under C_S's
drop gives C_S the fixed (non-MIM) capacitance that puts the ratio on 1 + sqrt 2 (sized from the
extraction at every corner; with the ratio there, the MIM's corner, +/-10 % on the units, moves it
by under 0.05 %). Switches sit at the array's edge, the plate side on the even diffusion strips: the
transfer row (TB, TS, TD on LT), the sampling row (SB, SS on LS, and C_D's reset RD, also on LS),
and the mode switch ED (gate EQ) between TD and the C_S history node. S is a balanced H tree
(Metal3, Metal2 risers) to every cell's sampling switches. DR (the C_D resets) and EQ run as tracks
next to the blocks.

Phase lines (the design review, N2): L0..L7 run around the left side, each with the same length of
bus, every track between two VSS shield tracks and every riser between two VSS risers, with a
shield at both ends of the bus. Unshielded, adjacent lines coupled by 22.5 fF and each fell while
its spatial neighbour rose, which moved every line's sampling edge by its own amount (up to 1.6 ps
at ss_hot, 400 MHz). Line k's gate risers climb to track 7 - k, so the inner tracks' lines carry
less wire; each line's left riser goes on past its tracks by a load trim (L_TRIM) sized from the
extraction, so that every line carries the same load (104 fF a side, within 0.3 fF).

History tracks (the design review, M4 and N1): I and Q never run side by side. Inner to outer on the
top half: a VSS shield, I+, I-, a VSS shield, the two Q tracks, then the phase bus's first shield;
the bottom half has the pairs the other way round (Q inner, I outer), so each node's risers from the
blocks are half short and half long, and the Q pair's order there is such that what couples across
the middle shield is I- and Q+ on one half and I+ and Q+ on the other. The I tracks join their two
halves on the right of the array, the Q tracks on the left, each riser between two VSS risers, so no
node faces EQ, DR, S or a phase line along its joins, and the four nodes carry the same
differential-mode wiring load within 1 fF (layout.node_balance, the hist_balance row).
"""
import atexit
import os
import shutil
import sys
import tempfile

# Sheet resistance (ohm/square) and resistance a cut (ohm), typical, from the kit's Magic
# extraction file (libs.tech/magic/ihp-sg13g2-extract.tech: resist in milliohm/square,
# contact in milliohm a cut). Vmim belongs to the capacitor and is not counted.
SHEET = {'Metal1': 0.110, 'Metal2': 0.088, 'Metal3': 0.088, 'Metal4': 0.088,
         'Metal5': 0.088, 'TopMetal1': 0.018, 'TopMetal2': 0.011}
CUT = {'Cont': 17.0, 'Via1': 9.0, 'Via2': 9.0, 'Via3': 9.0, 'Via4': 9.0,
       'TopVia1': 2.2, 'TopVia2': 1.1}


def path_resistance(path):
    """Resistance (ohm) of a wire path: items (layer, length_um, width_um) for a straight piece,
    (via_layer, cuts) for a via of parallel cuts. An unknown layer raises KeyError."""
    r = 0.0
    for item in path:
        if len(item) == 3:
            layer, length, width = item
            if width <= 0 or length < 0:
                raise ValueError(f'bad wire {item}')
            r += SHEET[layer] * length / width
        elif len(item) == 2:
            layer, cuts = item
            if cuts < 1:
                raise ValueError(f'bad via {item}')
            r += CUT[layer] / cuts
        else:
            raise ValueError(f'bad path item {item}')
    return r


# ---- geometry (um) ----
P = 5.0            # unit slot
CU = 3.2           # unit cmim side
# C_D's trim unit (a cmim side), sized from the extraction (core_ratio at every corner); the
# schematic carries the same (LVS). None leaves it out: with C_D shielded, its seven units with
# their wiring and the reset switch's channel charge put the share totals within 1 % of equal at
# every corner, and the kit's smallest MIM (about 2.2 fF) would move them by about 1 %. With equal
# shares the weights' ratio is 1 + sqrt 2 itself (no charge-sharing trim); C_S's Metal4 plate
# (S_LOAD) puts the extracted ratio there.
TRIM_D = None      # C_D trim, in C_D's free slot (near the kit's smallest MIM: MIM.a 1.14 um, MIM.f 1.30 um2)
TM1W = 1.64        # TopMetal1 strap (TM1.a)
TM2W = 2.0         # TopMetal2 exit (TM2.a)
NROW = 12                    # slot rows of the array (2 x 6)
BLK_W = 27.0                 # one cell's block (its units and switches)
BP = 32.5                    # block pitch: the block and its shield (a whole number of unit slots
                             # with the ring: 4 BP + 5 um)
# block columns: C_B, C_S, C_B, then C_D, C_D. A unit's TopMetal1 is 3.31 um wide, so the shield
# (1.64 um) between C_B's inner column and C_D's takes 8.23 um of column pitch (TM1.b 1.64 um)
XC = (1.9, 6.9, 11.9, 20.2, 25.2)
X_SH = 16.05                  # C_D's VSS shield (TopMetal1) between C_B's inner column and C_D
Y_SH0, Y_SH = 0.9, 32.0       # its ends: clear of the other half's units and of the ring's
# block-local places (slot centres)
B_UNITS = [(XC[0], 2.5 + P * r) for r in range(6)] + [(XC[2], 2.5 + P * r) for r in range(6)]
S_UNITS = [(XC[1], 5.0 + P * r) for r in range(5)]
D_UNITS = [(XC[3], 2.5 + P * r) for r in range(4)] + [(XC[4], 2.5 + P * r) for r in range(3)]
Y_CBAR = 31.25                # C_B's TopMetal1 join bar (above C_S's column; TM1.b both ways)
Y_DBAR = 22.5                 # C_D's TopMetal1 bar (joins its two columns)
XD_EXIT = 22.7                # C_D's TopMetal2 exit, from the bar between its columns
TRIM_D_XY = (XC[4], 17.5)
Y_DROP = 39.5                 # C_S and C_D via stacks (TopMetal2 down to Metal2)
S_LOAD = (3.0, 36.2)         # C_S's Metal4 load plate: width, lower end (sized from the extraction)
XS_DROP, XD_DROP = 12.5, 17.5
Y_BBAR = 43.6                 # C_B's TopMetal2 join bar and its via stack
XB_DROP = 5.0
Y_RING = 35.0                 # the dummy ring's row, block-local (above C_B's join bar)
Y_T, Y_S, Y_E = 46.0, 48.5, 51.8   # transfer, sampling and mode-switch rows (active bottom)
X_L, X_M, X_R, X_E = 0.6, 11.0, 16.0, 8.0   # TB/SB, TS/SS, TD/RD, ED origins
H_T, H_S, H_R = 0.67, 1.5, 1.3   # finger widths: transfer (and ED), sampling, C_D's reset
# Metal2 risers of a block (x): gates, history, S, DR, EQ, and the node X between TD and ED
XG_TB, XG_SB, X_HB, X_S = 1.77, 2.79, 3.8, 9.0
XG_SS, X_HS, XG_TS, XG_ED = 11.15, 11.7, 13.19, 14.27
XG_TD, X_DR, XG_RD, X_X = 16.15, 16.9, 18.19, 19.0
X_VSS = 24.3                  # the block's VSS stack (tap stripe to the Metal5 sheet)
Y_TAP = 54.0
Y_CH = 55.5                   # the block's risers end here; the side extends each to its track
# channel above the blocks (block-local y): EQ and DR, S tree levels, history tracks, phase tracks
Y_EQ, Y_DR = 56.5, 58.0
Y_S2, Y_S1, Y_S0 = 60.5, 63.0, 65.5
Y_H = [70.0 + 2.0 * i for i in range(5)]  # I+, I-, VSS shield, Q, Q (2 um pitch)
Y_HSH = (68.0, Y_H[2])                    # the history tracks' VSS shields: under I+, between I and Q
Y_PSH = [80.0 + 2.0 * i for i in range(9)]  # the phase bus's VSS shields (the first also above Q)
Y_L = [81.0 + 2.0 * i for i in range(8)]    # phase tracks, inner to outer, each between two shields
# Each phase line's load trim (um of riser past each of its two tracks), sized from the extraction.
# Line k's gate risers climb to track 7 - k, so the lines on the inner tracks carry less wire: at
# tt and ss_hot, 400 MHz, 9.9 fF less on L7 than on L0 made L7's sampling edge 0.9 ps earlier
# than L0's (the phase generator on the extracted side, about 0.09 ps a femtofarad).
L_TRIM = [0.0, 4.2, 6.2, 12.4, 15.8, 15.3, 19.3, 29.0]


def main():
    K = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2/libs.tech/klayout')
    os.environ.setdefault('KLAYOUT_PATH', K)
    sys.path += [K + '/python', K + '/python/pycell4klayout-api/source/python']
    import pya  # noqa: F401  (the kit's PCell library needs it)
    import klayout.db as db
    # The kit's PCell library writes preprocessed modules to tempfile's folder under fixed names
    # and removes them: two of these scripts at once (the planted layout faults, built side by
    # side) removed each other's files. Each run takes a folder of its own.
    tempfile.tempdir = tempfile.mkdtemp(prefix='apus_pcell_')
    atexit.register(shutil.rmtree, tempfile.tempdir, True)
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    ly = db.Layout()
    ly.technology_name = 'sg13g2'
    ly.dbu = 0.001
    L = {n: ly.layer(a, b) for n, (a, b) in {
        'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'Metal1': (8, 0), 'Metal2': (10, 0),
        'Metal3': (30, 0), 'Metal4': (50, 0), 'Metal5': (67, 0), 'TopMetal1': (126, 0),
        'TopMetal2': (134, 0), 'Via1': (19, 0), 'Via2': (29, 0), 'Via3': (49, 0), 'Via4': (66, 0),
        'TopVia1': (125, 0), 'TopVia2': (133, 0), 'Metal2.pin': (10, 2), 'Metal3.pin': (30, 2),
        'Metal5.pin': (67, 2)}.items()}

    def um(v):
        return int(round(v * 1000))

    def box(cell, layer, x0, y0, x1, y1):
        cell.shapes(L[layer]).insert(db.Box(um(min(x0, x1)), um(min(y0, y1)),
                                            um(max(x0, x1)), um(max(y0, y1))))

    def sq(cell, layer, x, y, a):
        box(cell, layer, x - a / 2, y - a / 2, x + a / 2, y + a / 2)

    def wire(cell, layer, x0, y0, x1, y1, w, path=None):
        """A Manhattan piece of width w from centre (x0, y0) to (x1, y1); logs it on path."""
        h = w / 2
        if x0 == x1:
            box(cell, layer, x0 - h, y0, x1 + h, y1)
        elif y0 == y1:
            box(cell, layer, x0, y0 - h, x1, y1 + h)
        else:
            raise ValueError('not Manhattan')
        if path is not None:
            path.append((layer, abs(x1 - x0) + abs(y1 - y0), w))

    def cuts(cell, layers, x, y, nx, ny):
        """nx x ny via cuts of 0.19 um from (x, y) right and up, with pads; pitch 0.41 um in a
        row, 0.48 um in an array (V1.b1, Vn.b1)."""
        via, lo, hi = layers
        p = 0.41 if min(nx, ny) == 1 else 0.48
        for i in range(nx):
            for k in range(ny):
                sq(cell, via, x + p * i, y + p * k, 0.19)
        for m in (lo, hi):
            box(cell, m, x - 0.15, y - 0.15, x + p * (nx - 1) + 0.15, y + p * (ny - 1) + 0.15)

    def via12(cell, x, y, nx=1):
        cuts(cell, ('Via1', 'Metal1', 'Metal2'), x, y, nx, 1)

    def via23(cell, x, y, nx=1, ny=1):
        cuts(cell, ('Via2', 'Metal2', 'Metal3'), x, y, nx, ny)

    def via23c(cell, x, y, nx, ny):
        """nx x ny Via2 cuts centred on (x, y)."""
        p = 0.41 if min(nx, ny) == 1 else 0.48
        via23(cell, x - p / 2 * (nx - 1), y - p / 2 * (ny - 1), nx, ny)

    pcells = {}

    def pcell(name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in pcells:
            pcells[key] = ly.create_cell(name, 'SG13_dev', params)
        return pcells[key]

    def place(cell, sub, x, y):
        cell.insert(db.CellInstArray(sub.cell_index(), db.Trans(um(x), um(y))))

    def cap(cell, cx, cy, side):
        """A cmim centred at (cx, cy)."""
        place(cell, pcell('cmim', w=f'{side}u', l=f'{side}u'), cx - side / 2, cy - side / 2)

    def single_stack(cell, x, y):
        """A via stack TopMetal2 -> Metal2 with single cuts, and the pads they need (Mn.d area)."""
        place(cell, pcell('via_stack', b_layer='Metal2', t_layer='TopMetal2', vn_columns=1,
                          vn_rows=1), x, y)
        for m in ('Metal2', 'Metal3', 'Metal4'):
            sq(cell, m, x, y, 0.4)

    # ---------------- one cell's block ----------------
    blk = ly.create_cell('apus_core_blk')
    for (x, y) in B_UNITS + S_UNITS + D_UNITS:
        cap(blk, x, y, CU)
    # column straps: top plates joined on TopMetal1 (each path from the farthest unit to the
    # switch's plate bar)
    plate_B, plate_C, plate_D = [], [], []
    # C_B: both columns up to its join bar above C_S's column; C_S between them
    wire(blk, 'TopMetal1', XC[0], 2.5, XC[0], Y_CBAR, TM1W, plate_B)
    wire(blk, 'TopMetal1', XC[2], 2.5, XC[2], Y_CBAR, TM1W)
    wire(blk, 'TopMetal1', XC[0] - TM1W / 2, Y_CBAR, XC[2] + TM1W / 2, Y_CBAR, TM1W)
    wire(blk, 'TopMetal1', XC[1], 5.0, XC[1], 25.0, TM1W, plate_C)
    # C_D: its two columns beyond the shield, joined by a bar; the bar's via to TopMetal2 between
    # the columns
    wire(blk, 'TopMetal1', XC[3], 2.5, XC[3], Y_DBAR, TM1W, plate_D)
    wire(blk, 'TopMetal1', XC[4], 2.5, XC[4], Y_DBAR, TM1W)
    wire(blk, 'TopMetal1', XC[3] - TM1W / 2, Y_DBAR, XC[4] + TM1W / 2, Y_DBAR, TM1W)
    if TRIM_D is not None:
        cap(blk, TRIM_D_XY[0], TRIM_D_XY[1], TRIM_D)
    # C_D's shield (the design review, N3 and N4): a VSS TopMetal1 line between C_B's inner column
    # and C_D, tied to the VSS sheet (Metal5) by TopVia1 in the gaps between the unit rows. Without
    # it C_D coupled about 3 fF to each of C_B and C_S: while the cell tracked, that coupling left
    # a level of the tracked signal on C_D (shared onto C_S's node), and in mode EQ low, with C_D
    # floating, it moved C_S's weight by about 8 %. C_S's column lies between C_B's, away from C_D.
    wire(blk, 'TopMetal1', X_SH, Y_SH0, X_SH, Y_SH, TM1W)
    for y in (5.0, 15.0, 25.0):
        sq(blk, 'TopVia1', X_SH, y, 0.42)
    # exits on TopMetal2 (C_B's and C_S's vias on their last units; C_D's on a pad of its bar)
    for x, y in ((XC[0], 27.5), (XC[1], 25.0), (XD_EXIT, Y_DBAR)):
        sq(blk, 'TopVia2', x, y, 0.9)
    box(blk, 'TopMetal1', XC[3] - TM1W / 2, Y_DBAR - 0.95, XC[4] + TM1W / 2, Y_DBAR + 0.95)
    for path in (plate_B, plate_C, plate_D):
        path.append(('TopVia2', 1))
    # C_B: up its outer column to the join bar and its stack
    wire(blk, 'TopMetal2', XC[0], 26.5, XC[0], Y_BBAR + 1.0, TM2W)
    plate_B.append(('TopMetal2', Y_BBAR - 27.5, TM2W))
    wire(blk, 'TopMetal2', XC[0] - 1.0, Y_BBAR, XB_DROP + 1.0, Y_BBAR, TM2W)
    plate_B.append(('TopMetal2', XB_DROP - XC[0], TM2W))
    # C_S: up its column, then across to its drop
    wire(blk, 'TopMetal2', XC[1], 24.0, XC[1], Y_DROP + 1.0, TM2W)
    wire(blk, 'TopMetal2', XC[1] - 1.0, Y_DROP, XS_DROP + 1.0, Y_DROP, TM2W)
    plate_C.append(('TopMetal2', Y_DROP - 25.0 + XS_DROP - XC[1], TM2W))
    # C_D: up from its bar, then across to its drop
    wire(blk, 'TopMetal2', XD_EXIT, Y_DBAR - 1.0, XD_EXIT, Y_DROP + 1.0, TM2W)
    wire(blk, 'TopMetal2', XD_DROP - 1.0, Y_DROP, XD_EXIT + 1.0, Y_DROP, TM2W)
    plate_D.append(('TopMetal2', Y_DROP - Y_DBAR + XD_EXIT - XD_DROP, TM2W))
    # via stacks TopMetal2 -> Metal2: C_B 2 x 2 cuts, C_S and C_D single cuts: with the single Via1
    # cuts below, the plate path's resistance falls with the plate's units, as its switches' do
    place(blk, pcell('via_stack', b_layer='Metal2', t_layer='TopMetal2', vn_columns=2,
                     vn_rows=2), XB_DROP, Y_BBAR)
    single_stack(blk, XS_DROP, Y_DROP)
    single_stack(blk, XD_DROP, Y_DROP)
    # C_S's wiring load: a Metal4 plate from its stack down under the VSS sheet's edge. C_B's
    # columns face VSS shields, which count in its effective capacitance; C_S's column faces only
    # C_B's, which counts in neither. Without the plate the extracted ratio is 0.9 % over 1 + sqrt 2
    if S_LOAD is not None:
        box(blk, 'Metal4', XS_DROP - S_LOAD[0] / 2, S_LOAD[1], XS_DROP + S_LOAD[0] / 2,
            Y_DROP + 0.2)
    plate_B += [('TopVia2', 1), ('TopVia1', 1), ('Via4', 4), ('Via3', 4), ('Via2', 4)]
    plate_C += [('TopVia2', 1), ('TopVia1', 1), ('Via4', 1), ('Via3', 1), ('Via2', 1)]
    plate_D += [('TopVia2', 1), ('TopVia1', 1), ('Via4', 1), ('Via3', 1), ('Via2', 1)]

    # switches: nmos PCells with their fingers joined here. Even strips (plate side) go down to a
    # Metal1 bar, odd strips up to a Metal1 bar, gates to a poly bar above the active.
    def nmos(x0, y0, w, ng, h, gate_k, ext_even=None, ext_odd=None):
        place(blk, pcell('nmos', w=f'{w}u', l='0.13u', ng=ng), x0, y0)
        xs = [x0 + 0.07 + 0.51 * k for k in range(ng + 1)]    # strip left edges
        for k, xl in enumerate(xs):
            if k % 2 == 0:
                box(blk, 'Metal1', xl, y0 - 0.5, xl + 0.16, y0)
            else:
                box(blk, 'Metal1', xl, y0 + h, xl + 0.16, y0 + h + 1.0)
        ev = ext_even or (xs[0], xs[-1 if ng % 2 == 0 else -2] + 0.16)
        box(blk, 'Metal1', ev[0], y0 - 0.5, ev[1], y0 - 0.2)
        od = ext_odd or (xs[1], xs[-1 if ng % 2 == 1 else -2] + 0.16)
        box(blk, 'Metal1', od[0], y0 + h + 0.7, od[1], y0 + h + 1.0)
        xg = xs[gate_k] + 0.08
        # the poly bar over the gates' tops, long enough to hold the contact at an end strip
        box(blk, 'GatPoly', min(x0 + 0.34, xg - 0.15), y0 + h + 0.18,
            max(x0 + 0.34 + 0.51 * (ng - 1) + 0.13, xg + 0.15), y0 + h + 0.48)
        sq(blk, 'Cont', xg, y0 + h + 0.33, 0.16)
        sq(blk, 'Metal1', xg, y0 + h + 0.33, 0.30)
        via12(blk, xg, y0 + h + 0.33)
        return xg

    def odd_end(x0, ng):
        return x0 + 0.07 + 0.51 * (ng if ng % 2 == 1 else ng - 1) + 0.16

    # transfer row: TB (8.04 um, 12 x 0.67), TS (3.35 um, 5 x 0.67), TD (4.69 um, 7 x 0.67)
    g = [nmos(X_L, Y_T, 8.04, 12, H_T, 2), nmos(X_M, Y_T, 3.35, 5, H_T, 4),
         nmos(X_R, Y_T, 4.69, 7, H_T, 0)]
    # sampling row: SB (18 um, 12 x 1.5) and SS (7.5 um, 5 x 1.5) with one S bar over both, and
    # C_D's reset RD (9.1 um, 7 x 1.3: its resistance sets the level that C_B's and C_S's
    # coupling to C_D leaves on C_D at the sampling edge), on the same phase
    g += [nmos(X_L, Y_S, 18, 12, H_S, 4),
          nmos(X_M, Y_S, 7.5, 5, H_S, 0, ext_odd=(X_L + 0.58, odd_end(X_M, 5))),
          nmos(X_R, Y_S, 9.1, 7, H_R, 4)]
    # mode row: ED (18.76 um, 28 x 0.67) from X (even strips) to HS (odd strips)
    g.append(nmos(X_E, Y_E, 18.76, 28, H_T, 12))
    want = [XG_TB, XG_TS, XG_TD, XG_SB, XG_SS, XG_RD, XG_ED]
    if any(abs(a - b) > 1e-9 for a, b in zip(g, want)):
        raise SystemExit(f'gate contacts moved: {g} against {want}')
    # plate risers (Metal2) from the stacks to both plate bars
    wire(blk, 'Metal2', XB_DROP, Y_BBAR, XB_DROP, Y_S - 0.35, 0.3, plate_B)
    wire(blk, 'Metal2', XS_DROP, Y_DROP, XS_DROP, Y_S - 0.35, 0.3, plate_C)
    wire(blk, 'Metal2', XD_DROP, Y_DROP, XD_DROP, Y_S - 0.35, 0.3, plate_D)
    for y in (Y_T - 0.35, Y_S - 0.35):
        via12(blk, XB_DROP, y, 2)
        via12(blk, XS_DROP, y)
        via12(blk, XD_DROP, y)
    plate_B.append(('Via1', 2))
    plate_C.append(('Via1', 1))
    plate_D.append(('Via1', 1))
    # history, S, DR risers from the odd bars; X from TD's odd bar to ED's even bar
    via12(blk, X_HB, Y_T + H_T + 0.85)
    via12(blk, X_HS, Y_T + H_T + 0.85)
    via12(blk, X_HS, Y_E + H_T + 0.85)
    via12(blk, X_DR, Y_S + H_R + 0.85)
    via12(blk, X_X, Y_T + H_T + 0.85)
    via12(blk, X_X, Y_E - 0.35)
    wire(blk, 'Metal2', X_X, Y_T + H_T + 0.85, X_X, Y_E - 0.35, 0.3)
    via12(blk, X_S - 0.41, Y_S + H_S + 0.85, 3)
    s_blk = []   # S path inside the block: riser from the S tree's leaf level down to the S bar
    wire(blk, 'Metal2', X_S, Y_S + H_S + 0.85, X_S, Y_S2, 1.0, s_blk)
    s_blk.append(('Via1', 3))
    for x, y in ((X_HB, Y_T + H_T + 0.85), (X_HS, Y_T + H_T + 0.85),
                 (XG_TB, Y_T + H_T + 0.33), (XG_TS, Y_T + H_T + 0.33), (XG_TD, Y_T + H_T + 0.33),
                 (XG_SB, Y_S + H_S + 0.33), (XG_SS, Y_S + H_S + 0.33), (XG_RD, Y_S + H_R + 0.33)):
        wire(blk, 'Metal2', x, y, x, Y_CH, 0.3)
    wire(blk, 'Metal2', X_DR, Y_S + H_R + 0.85, X_DR, Y_DR, 0.3)
    wire(blk, 'Metal2', XG_ED, Y_E + H_T + 0.33, XG_ED, Y_EQ, 0.3)
    # substrate tap stripe and its VSS stack down to a Metal5 strap into the sheet
    place(blk, pcell('ptap1', w='24.4u', l='0.78u'), 0.2, Y_TAP)
    place(blk, pcell('via_stack', b_layer='Metal1', t_layer='Metal5', vn_columns=2, vn_rows=2),
          X_VSS, Y_TAP + 0.39)
    box(blk, 'Metal5', X_VSS - 0.4, Y_RING, X_VSS + 0.4, Y_TAP + 0.8)

    # ---------------- the side: 8 blocks, dummy ring, sheet, channels ----------------
    top = ly.create_cell('apus_core_side')
    CX = (4 * BP - 5.0) / 2                     # array centre x (57.5); y = 30
    for j in range(4):
        top.insert(db.CellInstArray(blk.cell_index(), db.Trans(um(BP * j), um(30.0))))
    for j in range(4):                           # cells 4..7: rotated about the centre
        top.insert(db.CellInstArray(blk.cell_index(),
                                    db.Trans(db.Trans.R180, um(2 * CX - BP * j), um(30.0))))

    def to_top(j, x, y):
        """Block-local point of cell j in the side's coordinates."""
        if j < 4:
            return BP * j + x, 30.0 + y
        jj = j - 4
        return 2 * CX - BP * jj - x, 30.0 - y

    def side_y(j, y):
        return 30.0 + y if j < 4 else 30.0 - y

    # dummy ring around the array, top plates joined by a TopMetal1 ring tied to the sheet by
    # TopVia1 in the gaps; the shields run between the blocks
    xl_r, xr_r = -7.5, 2 * CX + 7.5
    lo, hi = 30.0 - Y_RING, 30.0 + Y_RING
    nx = int(round((xr_r - xl_r) / P))
    for i in range(nx + 1):
        cap(top, xl_r + P * i, lo, CU)
        cap(top, xl_r + P * i, hi, CU)
    for r in range(NROW):
        cap(top, xl_r, 2.5 + P * r, CU)
        cap(top, xr_r, 2.5 + P * r, CU)
    for y in (lo, hi):
        wire(top, 'TopMetal1', xl_r - TM1W / 2, y, xr_r + TM1W / 2, y, TM1W)
    for x in (xl_r, xr_r):
        wire(top, 'TopMetal1', x, lo, x, hi, TM1W)
    for j in range(5):
        xg = xl_r + P * (6 * j + 1.5)             # gaps between the ring's units
        sq(top, 'TopVia1', xg, lo, 0.42)
        sq(top, 'TopVia1', xg, hi, 0.42)
    for t in range(0, NROW + 1, 3):
        sq(top, 'TopVia1', xl_r, P * t, 0.42)
        sq(top, 'TopVia1', xr_r, P * t, 0.42)
    for j in range(5):
        xsh = BP * j - 2.5
        # clear of the ring's units (their TopMetal1 is 1.64 um away), tied to the sheet below
        wire(top, 'TopMetal1', xsh, 30.0 - Y_SH, xsh, 30.0 + Y_SH, 2.0)
        for y in (5.0, 15.0, 25.0):
            sq(top, 'TopVia1', xsh, 30.0 + y, 0.42)
            sq(top, 'TopVia1', xsh, 30.0 - y, 0.42)
        for y0, y1, yv in ((30.0 + 26.0, 30.0 + Y_BBAR + 1.0, 30.0 + 29.0),
                           (30.0 - Y_BBAR - 1.0, 30.0 - 26.0, 1.0)):
            wire(top, 'TopMetal2', xsh, y0, xsh, y1, TM2W)
            sq(top, 'TopVia2', xsh, yv, 0.9)
    box(top, 'Metal5', xl_r - 2.2, lo - 2.2, xr_r + 2.2, hi + 2.2)   # the VSS sheet

    # S tree: top half leaves at each top block's S riser; two levels; the top and bottom
    # roots joined around the left side, the port at the middle of that path
    SW = 2.0      # S tree tracks (Metal3); its risers (Metal2) are 1 um wide, Via2 2 x 4 cuts
    s_paths = {}
    leaves = [BP * jj + X_S for jj in range(4)]
    mids = [(leaves[0] + leaves[1]) / 2, (leaves[2] + leaves[3]) / 2]
    root = (mids[0] + mids[1]) / 2
    for half in (0, 1):
        cells = range(4) if half == 0 else range(4, 8)

        def P2(x, y, half=half):
            return (x, 30.0 + y) if half == 0 else (2 * CX - x, 30.0 - y)
        for i, j in enumerate(cells):
            xl = leaves[i]
            xm = mids[i // 2]
            path = []
            # root riser S0 -> S1 at root, S1 to mid, riser S1 -> S2, S2 to leaf
            pts = [(root, Y_S0, 'Metal2'), (root, Y_S1, 'Metal3'), (xm, Y_S1, 'Metal2'),
                   (xm, Y_S2, 'Metal3'), (xl, Y_S2, None)]
            for (xa, ya, lay), (xb, yb, _) in zip(pts, pts[1:]):
                a, b = P2(xa, ya), P2(xb, yb)
                wire(top, lay, a[0], a[1], b[0], b[1], SW if lay == 'Metal3' else 1.0, path)
                path.append(('Via2', 8))
            for (xa, ya) in ((root, Y_S0), (root, Y_S1), (xm, Y_S1), (xm, Y_S2), (xl, Y_S2)):
                via23c(top, *P2(xa, ya), 2, 4)
            s_paths[j] = path
    # left side, from the array outwards: DR and EQ risers, the Q risers, the S join, the phase
    # line risers
    XDR, XEQ = xl_r - 3.5, xl_r - 4.5
    XQ_IN, XQ_OUT = xl_r - 6.5, xl_r - 8.5
    XS_LEFT = xl_r - 11.5
    XL0 = xl_r - 15.5             # phase line k's riser at XL0 - 2k, between two VSS risers
    # join: top root at (root, 30 + Y_S0), bottom root at (2CX - root, 30 - Y_S0); Metal3 to the
    # left riser at x = XS_LEFT (Metal2), port at the path's middle
    rootB = 2 * CX - root
    yT, yB = 30.0 + Y_S0, 30.0 - Y_S0
    wire(top, 'Metal3', XS_LEFT, yT, root, yT, SW)
    wire(top, 'Metal3', XS_LEFT, yB, rootB, yB, SW)
    wire(top, 'Metal2', XS_LEFT, yB - SW / 2, XS_LEFT, yT + SW / 2, SW)
    via23c(top, XS_LEFT, yT, 4, 4)
    via23c(top, XS_LEFT, yB, 4, 4)
    lenT, lenB = root - XS_LEFT, rootB - XS_LEFT
    ymid = yB + ((lenT + lenB + (yT - yB)) / 2 - lenB)   # equal length up and down
    for j in range(8):
        d = ('Metal3', lenT, SW) if j < 4 else ('Metal3', lenB, SW)
        v = ('Metal2', (yT - ymid) if j < 4 else (ymid - yB), SW)
        s_paths[j] = [v, ('Via2', 16), d, ('Via2', 8)] + s_paths[j]
    port_S = (XS_LEFT, ymid)

    # the block risers that each cell takes on to its own track
    def riser(j, x, y):
        a, b = to_top(j, x, Y_CH), to_top(j, x, y)
        wire(top, 'Metal2', a[0], a[1], b[0], b[1], 0.3)
        via23(top, b[0], b[1])

    # EQ and DR: a track on each half across every block, joined on the left
    x_far = 2 * CX + 0.5
    for y_t, x_j, w, name, xb in ((Y_EQ, XEQ, 0.4, 'EQ', XG_ED), (Y_DR, XDR, 0.6, 'DR', X_DR)):
        for y in (30.0 + y_t, 30.0 - y_t):
            wire(top, 'Metal3', x_j - 0.3, y, x_far, y, w)
            via23(top, x_j, y)
        wire(top, 'Metal2', x_j, 30.0 - y_t, x_j, 30.0 + y_t, 0.4)
        for j in range(8):
            via23(top, *to_top(j, xb, y_t))

    # history tracks (the design review, M4): I+, I-, VSS shield, Q, Q inward to outward; the Q
    # pair's order swapped between the halves; I joined on the right, Q on the left
    HB = ['HIP', 'HQP', 'HQP', 'HIN', 'HIN', 'HQN', 'HQN', 'HIP']
    HS = ['HQP', 'HIP', 'HIN', 'HQP', 'HQN', 'HIN', 'HIP', 'HQN']
    order = {0: ['HIP', 'HIN', 'VSS', 'HQP', 'HQN'], 1: ['HQN', 'HQP', 'VSS', 'HIP', 'HIN']}

    def y_h(net, half):
        y = Y_H[order[half].index(net)]
        return 30.0 + y if half == 0 else 30.0 - y
    XI = {'HIP': xr_r + 6.5, 'HIN': xr_r + 8.5}
    XQ = {'HQP': XQ_IN, 'HQN': XQ_OUT}
    X_SHV = xr_r + 11.5           # the shields' tie: Metal3 -> Metal5 stacks on a Metal5 strap
    # the history nodes' wiring alike (the design review, N1): each history riser runs between two
    # VSS risers (Metal2), the I pair's on the right as the Q pair's on the left, and each history
    # track between a VSS shield track and its pair's other track, so that no node faces EQ, DR,
    # S or a phase line along its length, and the four carry the same differential-mode load
    XSH_I = (xr_r + 5.5, xr_r + 7.5, xr_r + 9.5)
    XSH_Q = (xl_r - 5.5, xl_r - 7.5, xl_r - 9.5)
    hports = {}
    for n in ('HIP', 'HIN'):
        ya, yb = y_h(n, 0), y_h(n, 1)
        for y in (ya, yb):
            wire(top, 'Metal3', 0.5, y, XI[n] + 0.3, y, 0.4)
            via23(top, XI[n], y)
        wire(top, 'Metal2', XI[n], yb, XI[n], ya, 0.4)
        hports[n] = (XI[n], 30.0)
    for n in ('HQP', 'HQN'):
        ya, yb = y_h(n, 0), y_h(n, 1)
        for y in (ya, yb):
            wire(top, 'Metal3', XQ[n] - 0.3, y, x_far, y, 0.4)
            via23(top, XQ[n], y)
        wire(top, 'Metal2', XQ[n], yb, XQ[n], ya, 0.4)
        hports[n] = (XQ[n], 30.0)
    # VSS: the history shields (under I+, between I and Q) and the phase bus's shields, Metal3
    # tracks tied at the right to a Metal5 strap into the sheet; the riser shields on both sides
    x_sh0 = XL0 + 1.0 - 2.0 * 8   # the outermost phase-riser shield
    for yl in Y_HSH + tuple(Y_PSH):
        for y in (30.0 + yl, 30.0 - yl):
            wire(top, 'Metal3', (XSH_Q[-1] if yl in Y_HSH else x_sh0) - 0.3, y, X_SHV, y, 0.4)
            place(top, pcell('via_stack', b_layer='Metal3', t_layer='Metal5', vn_columns=2,
                             vn_rows=2), X_SHV, y)
    box(top, 'Metal5', X_SHV - 0.5, 30.0 - Y_PSH[-1] - 0.5, X_SHV + 0.5, 30.0 + Y_PSH[-1] + 0.5)
    box(top, 'Metal5', xr_r, 28.0, X_SHV, 32.0)
    for xs, y_end in [(x, Y_HSH[1]) for x in XSH_I] + [(x, Y_PSH[0]) for x in XSH_Q]:
        wire(top, 'Metal2', xs, 30.0 - y_end, xs, 30.0 + y_end, 0.4)
        for yl in Y_HSH + ((Y_PSH[0],) if y_end == Y_PSH[0] else ()):
            via23(top, xs, 30.0 + yl)
            via23(top, xs, 30.0 - yl)
    y_psh = max(Y_PSH[-1], max(Y_L[7 - k] + L_TRIM[k] for k in range(8)) + 1.0)
    for j in range(9):            # phase-riser shields, between and beside the eight risers
        xs = XL0 + 1.0 - 2.0 * j
        wire(top, 'Metal2', xs, 30.0 - y_psh, xs, 30.0 + y_psh, 0.4)
        for yl in Y_PSH:
            via23(top, xs, 30.0 + yl)
            via23(top, xs, 30.0 - yl)
    for j in range(8):
        half = 0 if j < 4 else 1
        riser(j, X_HB, abs(y_h(HB[j], half) - 30.0))
        riser(j, X_HS, abs(y_h(HS[j], half) - 30.0))

    # phase lines: L_k drives cell k's sampling gates and cell (k+4) mod 8's transfer gates.
    # Line k: left riser at x = XL0 - 2k (Metal2), top and bottom tracks at distance 7 - k from
    # the array (Metal3): 2 x riser offset + both track offsets is the same for every line, and
    # each track runs across its whole block, so every line has the same length. Every track runs
    # between two VSS shield tracks and every riser between two VSS risers, with a shield at both
    # ends of the bus (the design review, N2: unshielded, adjacent lines coupled by 22.5 fF, and
    # each fell while its spatial neighbour rose, which moved each line's edge by its own amount).
    lines = {}
    for k in range(8):
        xl = XL0 - 2.0 * k
        t = 7 - k
        path = []
        cs, ct = k, (k + 4) % 8   # sampling cell, transfer cell
        for j, gates in ((cs, (XG_SB, XG_SS, XG_RD)), (ct, (XG_TB, XG_TS, XG_TD))):
            y = Y_L[t]
            if j < 4:
                xa, ya = to_top(j, 0.0, y)
                xb, _ = to_top(j, BLK_W - 1.0, y)
            else:
                xa, ya = to_top(j, BLK_W, y)     # far side of a rotated block: local x = BLK_W
                xb, _ = to_top(j, 1.0, y)
                xa, xb = min(xa, xb), max(xa, xb)
            wire(top, 'Metal3', xl, ya, max(xa, xb), ya, 0.4, path)
            for gx in gates:
                riser(j, gx, y)
        yt, yb = 30.0 + Y_L[t], 30.0 - Y_L[t]
        wire(top, 'Metal2', xl, yb, xl, yt, 0.4, path)
        via23(top, xl, yt)
        via23(top, xl, yb)
        # the load trim: the riser goes on past both tracks, between its shields
        if L_TRIM[k] > 0:
            wire(top, 'Metal2', xl, yt, xl, yt + L_TRIM[k], 0.4)
            wire(top, 'Metal2', xl, yb - L_TRIM[k], xl, yb, 0.4)
        lines[k] = (xl, path)

    # ports, labelled on metal in the top cell
    def label(layer, name, x, y):
        sq(top, layer + '.pin', x, y, 0.3)
        top.shapes(L[layer + '.pin']).insert(db.Text(name, db.Trans(um(x), um(y))))

    label('Metal5', 'VSS', xl_r - 1.5, 30.0)
    label('Metal2', 'S', *port_S)
    for k, (xl, _) in lines.items():
        label('Metal2', f'L{k}', xl, 30.0)
    for n, (x, y) in hports.items():
        label('Metal2', n, x, y)
    label('Metal2', 'DR', XDR, 30.0)
    label('Metal2', 'EQ', XEQ, 30.0)

    # ---------------- report ----------------
    r_bplate = path_resistance(plate_B)
    r_cplate = path_resistance(plate_C)
    r_dplate = path_resistance(plate_D)
    print('cell  S_path_ohm  plate_B_ohm  plate_C_ohm  plate_D_ohm   (typical sheet and via values)')
    rs = {}
    for j in range(8):
        rs[j] = path_resistance(s_paths[j] + s_blk)
        print(f'{j:4d}  {rs[j]:10.3f}  {r_bplate:11.3f}  {r_cplate:11.3f}  {r_dplate:11.3f}')
    print(f's_path_spread_ohm = {max(rs.values()) - min(rs.values()):.3f}')
    for k, (_, path) in lines.items():
        print(f'L{k}_length_um = {sum(p[1] for p in path if len(p) == 3):.2f}')

    root_dir = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    os.makedirs(os.path.join(root_dir, 'build/layout'), exist_ok=True)
    gds = os.path.join(root_dir, 'build/layout/apus_core_side.gds')
    ly.write(gds)
    print('wrote', gds)
    if os.environ.get('NO_PNG') != '1':
        write_png(gds, os.path.join(root_dir, 'docs/core_side_layout.png'), K)


def write_png(gds, png, K):
    """A small PNG of the layout, made by this script with the klayout module's LayoutView."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(K, 'tech/sg13g2.lyp'))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 800, 800)
    print('wrote', png)


if __name__ == '__main__':
    main()
