#!/usr/bin/env python3
"""apus_core_side: the layout of one side of the switched-capacitor core (eight sampling cells).

Drawn with klayout.db and the kit's PCells (SG13_dev cmim, nmos, ptap1, via_stack), one at a time.
Run with the kit's Python:  $PYTHON_EXE layout/apus_core_side.py
Writes build/layout/apus_core_side.gds and docs/core_side_layout.png (the PNG is made by this
script), and prints each cell's S-path and plate-path resistance and each phase line's length.

Plan (the architecture, Layout): unit Cu = cmim 3.2 x 3.2 um on a 5 um slot. One cell is a block of
3 x 6 slots: C_B in the outer two columns (6 + 6 units), C_S in the middle column (5 units, shifted by
half a slot), so C_B and C_S of a cell share one centroid exactly (5 is odd: the half-slot shift
puts the middle C_S unit on the centroid and the other four in two symmetric pairs). The eight blocks sit
in two rows of four on a 20 um pitch with a VSS shield (TopMetal1 and TopMetal2) between
neighbours; cell k+4 is cell k's block rotated by 180 degrees about the array's centre (cells k
and k+4 point-symmetric, so each pair shares the array's centroid; the eight cells do not share
one). A fully interleaved array would give
each cell its own plate wiring, several fF apart from cell to cell (the 0.3 fF budget of the
architecture, Budgets); here every cell is the same drawn block, so every cell's plate wiring is
the same. The trim unit of C_B sits beside the cell's switches, outside the array (0.3 Cu: its
place does not move the cell's centroid measurably). A ring of dummy units, both plates on VSS,
surrounds the array; the bottom plates (Metal5) of all units form one VSS sheet.

Plate wiring: each column's top plates are joined by a TopMetal1 strap; each column leaves the array
on TopMetal2 (two exits for C_B, one for C_S) down a via stack to the switches. Switches (the
sampling pair on the phase LS, the transfer pair on LT) sit at the array's edge, the plate side
on the even diffusion strips. S is a balanced H tree (Metal3, Metal2 risers) to every cell's
sampling switches; the phase lines L0..L7 run around the left side, each with the same length.
"""
import os
import sys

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
TRIM = 1.31        # C_B trim cmim side, re-sized from the extraction (core_ratio at tt)
TM1W = 1.64        # TopMetal1 strap (TM1.a)
TM2W = 2.0         # TopMetal2 exit (TM2.a)
NCOL, NROW = 12, 12          # active slots of the array (4 x 3 columns, 2 x 6 rows)
BLK_W = 15.0                 # one cell's block (its units and switches)
BP = 20.0                    # block pitch: the block and its shield
# block-local places (slot centres): C_B columns at x 2.5 and 12.5 (rows at 2.5 + 5 r),
# C_S column at x 7.5 (rows at 5 + 5 r: half a slot up, same centroid (7.5, 15))
B_UNITS = [(2.5, 2.5 + P * r) for r in range(6)] + [(12.5, 2.5 + P * r) for r in range(6)]
S_UNITS = [(7.5, 5.0 + P * r) for r in range(5)]
TRIM_XY = (13.5, 40.5)
XB_DROP, XC_DROP = (5.0, 40.5), (7.5, 36.5)   # plate via stacks (TopMetal2 down to Metal2)
Y_T, Y_S = 42.7, 45.2         # transfer and sampling rows (active bottom)
X_L, X_R = 0.6, 9.0           # left devices (12 fingers), right devices (5 fingers)
H_T, H_S = 0.67, 1.5          # finger widths: transfer, sampling
# Metal2 risers of a block (x): gates, history and S
XG_TB, XG_SB, X_HB, X_S, X_HS, XG_SS, XG_TS = 1.77, 2.79, 3.8, 8.3, 9.55, 10.17, 11.19
X_VSS = 14.3                  # the block's VSS stack (tap stripe to the Metal5 sheet)
Y_TAP = 48.3
# channel above the blocks (block-local y): S tree levels, history tracks, phase tracks
Y_S2, Y_S1, Y_S0 = 51.0, 53.5, 56.0
Y_H = [58.0 + 2.0 * i for i in range(4)]  # HIP HIN HQP HQN, 1.6 um apart (I/Q coupling)
Y_L = [66.0 + i for i in range(8)]        # phase tracks, inner to outer
Y_TOP = Y_L[-1] + 0.5


def main():
    K = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2/libs.tech/klayout')
    os.environ.setdefault('KLAYOUT_PATH', K)
    sys.path += [K + '/python', K + '/python/pycell4klayout-api/source/python']
    import pya  # noqa: F401  (the kit's PCell library needs it)
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    ly = db.Layout()
    ly.technology_name = 'sg13g2'
    ly.dbu = 0.001
    L = {n: ly.layer(a, b) for n, (a, b) in {
        'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'Metal1': (8, 0), 'Metal2': (10, 0),
        'Metal3': (30, 0), 'Metal4': (50, 0), 'Metal5': (67, 0), 'TopMetal1': (126, 0),
        'TopMetal2': (134, 0), 'Via1': (19, 0), 'Via2': (29, 0), 'TopVia1': (125, 0),
        'TopVia2': (133, 0), 'Metal2.pin': (10, 2), 'Metal3.pin': (30, 2),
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

    # ---------------- one cell's block ----------------
    blk = ly.create_cell('apus_core_blk')
    for (x, y) in B_UNITS + S_UNITS:
        cap(blk, x, y, CU)
    # column straps: top plates joined on TopMetal1
    plate_B, plate_C = [], []   # from the farthest unit to the switch's plate bar
    wire(blk, 'TopMetal1', 2.5, 2.5, 2.5, 27.5, TM1W, plate_B)
    wire(blk, 'TopMetal1', 12.5, 2.5, 12.5, 27.5, TM1W)
    wire(blk, 'TopMetal1', 7.5, 5.0, 7.5, 25.0, TM1W, plate_C)
    # exits on TopMetal2 over the dummy row
    for x, y in ((2.5, 27.5), (12.5, 27.5), (7.5, 25.0)):
        sq(blk, 'TopVia2', x, y, 0.9)
    plate_B.append(('TopVia2', 1))
    plate_C.append(('TopVia2', 1))
    wire(blk, 'TopMetal2', 2.5, 26.5, 2.5, 41.5, TM2W)
    plate_B.append(('TopMetal2', 41.5 - 1 - 27.5, TM2W))
    wire(blk, 'TopMetal2', 12.5, 26.5, 12.5, 41.5, TM2W)
    wire(blk, 'TopMetal2', 7.5, 24.0, 7.5, XC_DROP[1] + 1.0, TM2W)
    plate_C.append(('TopMetal2', XC_DROP[1] - 25.0, TM2W))
    # C_B join bar, and the trim unit's landing
    wire(blk, 'TopMetal2', 1.5, 40.5, 12.85, 40.5, TM2W)
    plate_B.append(('TopMetal2', XB_DROP[0] - 2.5, TM2W))
    cap(blk, TRIM_XY[0], TRIM_XY[1], TRIM)
    sq(blk, 'TopVia2', 11.85, 40.5, 0.9)
    box(blk, 'TopMetal1', 10.9, 39.55, TRIM_XY[0] + TM1W / 2, 41.45)
    # via stacks TopMetal2 -> Metal2 for C_B (2 x 2 cuts) and C_S (single cuts): with the single
    # Via1 cuts below, C_S's plate path has about 12/5 of C_B's resistance, as its switches have,
    # so both plates see the same R x C (the schematic's sizing)
    place(blk, pcell('via_stack', b_layer='Metal2', t_layer='TopMetal2', vn_columns=2,
                     vn_rows=2), *XB_DROP)
    place(blk, pcell('via_stack', b_layer='Metal2', t_layer='TopMetal2', vn_columns=1,
                     vn_rows=1), *XC_DROP)
    for m in ('Metal2', 'Metal3', 'Metal4'):
        sq(blk, m, XC_DROP[0], XC_DROP[1], 0.4)      # pads of the single cuts (Mn.d area)
    plate_B += [('TopVia2', 1), ('TopVia1', 1), ('Via4', 4), ('Via3', 4), ('Via2', 4)]
    plate_C += [('TopVia2', 1), ('TopVia1', 1), ('Via4', 1), ('Via3', 1), ('Via2', 1)]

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
        box(blk, 'GatPoly', x0 + 0.34, y0 + h + 0.18, x0 + 0.34 + 0.51 * (ng - 1) + 0.13,
            y0 + h + 0.48)
        xg = xs[gate_k] + 0.08
        sq(blk, 'Cont', xg, y0 + h + 0.33, 0.16)
        sq(blk, 'Metal1', xg, y0 + h + 0.33, 0.30)
        via12(blk, xg, y0 + h + 0.33)
        return xg

    # transfer row: TB (8.04 um, 12 x 0.67) and TS (3.35 um, 5 x 0.67)
    nmos(X_L, Y_T, 8.04, 12, H_T, 2)
    nmos(X_R, Y_T, 3.35, 5, H_T, 4, ext_even=(7.3, X_R + 0.07 + 0.51 * 4 + 0.16),
         ext_odd=(9.4, X_R + 0.07 + 0.51 * 5 + 0.16))
    # sampling row: SB (18 um, 12 x 1.5) and SS (7.5 um, 5 x 1.5); one S bar over both
    nmos(X_L, Y_S, 18, 12, H_S, 4)
    nmos(X_R, Y_S, 7.5, 5, H_S, 2, ext_even=(7.3, X_R + 0.07 + 0.51 * 4 + 0.16),
         ext_odd=(X_L + 0.58, X_R + 0.07 + 0.51 * 5 + 0.16))
    # plate risers (Metal2) from the stacks to both plate bars
    wire(blk, 'Metal2', XB_DROP[0], XB_DROP[1], XB_DROP[0], Y_S - 0.35, 0.3, plate_B)
    wire(blk, 'Metal2', XC_DROP[0], XC_DROP[1], XC_DROP[0], Y_S - 0.35, 0.3, plate_C)
    for y in (Y_T - 0.35, Y_S - 0.35):
        via12(blk, XB_DROP[0], y, 2)
        via12(blk, XC_DROP[0], y)
    plate_B.append(('Via1', 2))
    plate_C.append(('Via1', 1))
    # history and S risers from the odd bars
    via12(blk, X_HB, Y_T + H_T + 0.85)
    via12(blk, X_HS, Y_T + H_T + 0.85)
    via12(blk, X_S - 0.41, Y_S + H_S + 0.85, 3)
    s_blk = []   # S path inside the block: riser from the S tree's leaf level down to the S bar
    wire(blk, 'Metal2', X_S, Y_S + H_S + 0.85, X_S, Y_S2, 1.0, s_blk)
    s_blk.append(('Via1', 3))
    for x, y in ((X_HB, Y_T + H_T + 0.85), (X_HS, Y_T + H_T + 0.85),
                 (XG_TB, Y_T + H_T + 0.33), (XG_TS, Y_T + H_T + 0.33),
                 (XG_SB, Y_S + H_S + 0.33), (XG_SS, Y_S + H_S + 0.33)):
        wire(blk, 'Metal2', x, y, x, Y_TOP, 0.3)
    # substrate tap stripe and its VSS stack up to a Metal5 strap into the sheet
    place(blk, pcell('ptap1', w='14.4u', l='0.78u'), 0.2, Y_TAP)
    place(blk, pcell('via_stack', b_layer='Metal1', t_layer='Metal5', vn_columns=2, vn_rows=2),
          X_VSS, Y_TAP + 0.39)
    box(blk, 'Metal5', X_VSS - 0.4, 34.0, X_VSS + 0.4, Y_TAP + 0.8)
    box(blk, 'Metal5', TRIM_XY[0] - TRIM / 2 - 0.6, TRIM_XY[1] - TRIM / 2 - 0.6,
        X_VSS + 0.4, TRIM_XY[1] + TRIM / 2 + 0.6)

    # ---------------- the side: 8 blocks, dummy ring, sheet, channels ----------------
    top = ly.create_cell('apus_core_side')
    # blocks on a 20 um pitch: between neighbours a VSS shield (TopMetal1 and TopMetal2) keeps
    # one cell's plates from moving another's held sample
    CX = (4 * BP - 5.0) / 2                     # array centre x (37.5); y = 30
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

    # dummy ring around the array, top plates joined by a TopMetal1 ring tied to the sheet by
    # TopVia1 in the gaps; the shields run between the ring's rows
    xl_r, xr_r = -7.5, 2 * CX + 7.5
    lo, hi = -2.5, NROW * P + 2.5
    xs = [xl_r] + [BP * j + d for j in range(4) for d in (-2.5, 2.5, 7.5, 12.5)] + \
         [2 * CX + 2.5, xr_r]
    for x in xs:
        cap(top, x, lo, CU)
        cap(top, x, hi, CU)
    for r in range(NROW):
        cap(top, xl_r, 2.5 + P * r, CU)
        cap(top, xr_r, 2.5 + P * r, CU)
    for y in (lo, hi):
        wire(top, 'TopMetal1', xl_r - TM1W / 2, y, xr_r + TM1W / 2, y, TM1W)
    for x in (xl_r, xr_r):
        wire(top, 'TopMetal1', x, lo, x, hi, TM1W)
    for j in range(5):
        sq(top, 'TopVia1', BP * j, lo, 0.42)
        sq(top, 'TopVia1', BP * j, hi, 0.42)
    for t in range(0, NROW + 1, 3):
        sq(top, 'TopVia1', xl_r, P * t, 0.42)
        sq(top, 'TopVia1', xr_r, P * t, 0.42)
    for j in range(5):
        xsh = BP * j - 2.5
        wire(top, 'TopMetal1', xsh, lo, xsh, hi, 2.0)
        for y0, y1, yv in ((30.0 + 26.0, 30.0 + 42.0, 30.0 + 29.0), (30.0 - 42.0, 30.0 - 26.0, 1.0)):
            wire(top, 'TopMetal2', xsh, y0, xsh, y1, TM2W)
            sq(top, 'TopVia2', xsh, yv, 0.9)
    box(top, 'Metal5', xl_r - 2.2, lo - 2.2, xr_r + 2.2, hi + 2.2)   # the VSS sheet

    # S tree: top half leaves at each top block's S riser; two levels; the top and bottom
    # roots joined around the left side, the port at the middle of that path
    SW = 2.0      # S tree tracks (Metal3); its risers (Metal2) are 1 um wide, Via2 2 x 4 cuts
    s_paths = {}
    for half in (0, 1):
        cells = range(4) if half == 0 else range(4, 8)
        # all points in top-block-local y (for half 1 the point reflection maps them)
        def P2(x, y):
            return (x, 30.0 + y) if half == 0 else (2 * CX - x, 30.0 - y)
        leaves = [BP * jj + X_S for jj in range(4)]
        mids = [(leaves[0] + leaves[1]) / 2, (leaves[2] + leaves[3]) / 2]
        root = (mids[0] + mids[1]) / 2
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
    # join: top root at (rootT, 30 + Y_S0), bottom root at (60 - rootB, 30 - Y_S0); Metal3 to the
    # left riser at x = XS_LEFT (Metal2), port at the path's middle
    XS_LEFT = -12.5
    leavesT = [BP * jj + X_S for jj in range(4)]
    rootT = ((leavesT[0] + leavesT[1]) / 2 + (leavesT[2] + leavesT[3]) / 2) / 2
    rootB = 2 * CX - rootT
    yT, yB = 30.0 + Y_S0, 30.0 - Y_S0
    wire(top, 'Metal3', XS_LEFT, yT, rootT, yT, SW)
    wire(top, 'Metal3', XS_LEFT, yB, rootB, yB, SW)
    wire(top, 'Metal2', XS_LEFT, yB - SW / 2, XS_LEFT, yT + SW / 2, SW)
    via23c(top, XS_LEFT, yT, 4, 4)
    via23c(top, XS_LEFT, yB, 4, 4)
    lenT, lenB = rootT - XS_LEFT, rootB - XS_LEFT
    ymid = yB + ((lenT + lenB + (yT - yB)) / 2 - lenB)   # equal length up and down
    for j in range(8):
        d = ('Metal3', lenT, SW) if j < 4 else ('Metal3', lenB, SW)
        v = ('Metal2', (yT - ymid) if j < 4 else (ymid - yB), SW)
        s_paths[j] = [v, ('Via2', 16), d, ('Via2', 8)] + s_paths[j]
    port_S = (XS_LEFT, ymid)

    # history tracks: top and bottom, joined on the right side
    hnames = ['HIP', 'HIN', 'HQP', 'HQN']
    # cell k: C_B to HB, C_S to HS (the architecture, Clock and weight plan; side P)
    HB = ['HIP', 'HQP', 'HQP', 'HIN', 'HIN', 'HQN', 'HQN', 'HIP']
    HS = ['HQP', 'HIP', 'HIN', 'HQP', 'HQN', 'HIN', 'HIP', 'HQN']
    XR0 = 2 * CX + 12.0
    hports = {}
    for i, n in enumerate(hnames):
        xr = XR0 + 1.0 * i
        yt, yb = 30.0 + Y_H[i], 30.0 - Y_H[i]
        wire(top, 'Metal3', -0.5, yt, xr, yt, 0.4)
        wire(top, 'Metal3', -0.5, yb, xr, yb, 0.4)
        wire(top, 'Metal2', xr, yb, xr, yt, 0.4)
        via23(top, xr, yt)
        via23(top, xr, yb)
        hports[n] = (xr, 30.0)
    for j in range(8):
        for xloc, net in ((X_HB, HB[j]), (X_HS, HS[j])):
            via23(top, *to_top(j, xloc, Y_H[hnames.index(net)]))

    # phase lines: L_k drives cell k's sampling gates and cell (k+4) mod 8's transfer gates.
    # Line k: left riser at x = -9 - k (Metal2), top and bottom tracks at distance 7 - k from
    # the array (Metal3): 2 x riser offset + both track offsets is the same for every line, and
    # each track runs across its whole block, so every line has the same length.
    lines = {}
    for k in range(8):
        xl = -15.0 - 1.0 * k
        t = 7 - k
        path = []
        cs, ct = k, (k + 4) % 8   # sampling cell, transfer cell
        for j, gates in ((cs, (XG_SB, XG_SS)), (ct, (XG_TB, XG_TS))):
            y = Y_L[t]
            if j < 4:
                xa, ya = to_top(j, 0.0, y)
                xb, _ = to_top(j, BLK_W - 1.0, y)
            else:
                xa, ya = to_top(j, BLK_W, y)     # far side of a rotated block: local x = 15
                xb, _ = to_top(j, 1.0, y)
                xa, xb = min(xa, xb), max(xa, xb)
            wire(top, 'Metal3', xl, ya, max(xa, xb), ya, 0.4, path)
            for g in gates:
                via23(top, *to_top(j, g, y))
        yt, yb = 30.0 + Y_L[t], 30.0 - Y_L[t]
        wire(top, 'Metal2', xl, yb, xl, yt, 0.4, path)
        via23(top, xl, yt)
        via23(top, xl, yb)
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

    # ---------------- report ----------------
    r_bplate = path_resistance(plate_B)
    r_cplate = path_resistance(plate_C)
    print('cell  S_path_ohm  plate_B_ohm  plate_C_ohm   (typical sheet and via values)')
    rs = {}
    for j in range(8):
        rs[j] = path_resistance(s_paths[j] + s_blk)
        print(f'{j:4d}  {rs[j]:10.3f}  {r_bplate:11.3f}  {r_cplate:11.3f}')
    print(f's_path_spread_ohm = {max(rs.values()) - min(rs.values()):.3f}')
    for k, (_, path) in lines.items():
        print(f'L{k}_length_um = {sum(p[1] for p in path if len(p) == 3):.2f}')

    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    os.makedirs(os.path.join(root, 'build/layout'), exist_ok=True)
    gds = os.path.join(root, 'build/layout/apus_core_side.gds')
    ly.write(gds)
    print('wrote', gds)
    if os.environ.get('NO_PNG') != '1':
        write_png(gds, os.path.join(root, 'docs/core_side_layout.png'), K)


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
