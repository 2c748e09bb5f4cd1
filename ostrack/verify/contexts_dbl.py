"""Contexts for double-height cells (the level shifters: VGND, VPWR, VGND rails, the top
row flipped): between taps in both rows, an abutment array with shifters abutted, mirrored and
stacked both ways up among the library's logic cells, and (t272) sky130_fd_sc_hd cells beside,
under and over. Single-height contexts are in contexts.py; both feed signoff.run_drc.
"""
from __future__ import annotations


import klayout.db as db

from ..views.lef import kit_gds
from . import contexts as C

LOGIC = ["inv_1", "nand2_1", "nor2_1", "a21oi_1", "schmitt_1", "buf_1", "tiehi_1", "tielo_1", "inv_2"]


def trans_for(x, y, w, h, mirror_y=False, mirror_x=False) -> db.DTrans:
    """The placement that puts a w x h cell's box at (x, y) .. (x + w, y + h), flipped upside
    down (about its own middle) and/or left-right."""
    if mirror_y and mirror_x:
        return db.DTrans(db.DTrans.R180, db.DVector(x + w, y + h))
    if mirror_y:
        return db.DTrans(db.DTrans.M0, db.DVector(x, y + h))
    if mirror_x:
        return db.DTrans(db.DTrans.M90, db.DVector(x + w, y))
    return db.DTrans(db.DVector(x, y))


class Placer:
    """Places cells of one layout into a context top cell and remembers their boxes."""

    def __init__(self, ly, t, ctx: C.Context):
        self.ly, self.t, self.ctx = ly, t, ctx
        self.top = ly.create_cell(ctx.top)

    def w(self, c) -> float:
        return C.width_of(self.ly, c)

    def place(self, c, key, x, y, h, mirror_y=False, mirror_x=False):
        """Put cell c with its box at (x, y) .. (x + w, y + h); mirror_y flips it upside down
        (about its own middle), mirror_x flips it left-right."""
        w = self.w(c)
        tr = trans_for(x, y, w, h, mirror_y, mirror_x)
        self.top.insert(db.DCellInstArray(c.cell_index(), tr))
        self.ctx.placed.append((key, db.DBox(x, y, x + w, y + h)))
        return w


def _cells(ly, gds, names) -> dict:
    loaded = C.load_cells(gds, ly)
    return {k: loaded[n] for k, n in names.items()}


def ctx_taps(ly, t, cells, keys) -> C.Context:
    """tap | shifter | tap, the taps in both rows (the top one flipped), one shifter a row."""
    ctx = C.Context(f"CTX_TAPS2_{t.name}")
    p = Placer(ly, t, ctx)
    h = t.height
    tap = cells["tap_1"]
    for i, k in enumerate(keys):
        y = i * (2 * h + C.GAP_UM)
        x = 0.0
        for c, key in ((tap, "tap_1"), (cells[k], k), (tap, "tap_1")):
            if key == "tap_1":
                p.place(c, key, x, y, h)
                w = p.place(c, key, x, y + h, h, mirror_y=True)
            else:
                w = p.place(c, key, x, y, 2 * h)
            x += w
    return ctx


def _pair(p, cells, bottom: list, top: list, x, y, h):
    """Single-height cells in a double row: bottom row as drawn, top row flipped; the shorter
    side is filled so both end at the same x. Returns the width used."""
    wb = sum(p.w(cells[k]) for k in bottom)
    wt = sum(p.w(cells[k]) for k in top)
    W = max(wb, wt)
    for seq, flip, yy, used in ((bottom, False, y, wb), (top, True, y + h, wt)):
        seq = list(seq)
        gap = round(W - used, 3)
        for f, fw in (("fill_4", 1.84), ("fill_2", 0.92), ("fill_1", 0.46)):
            while gap >= fw - 1e-6:
                seq.append(f)
                gap = round(gap - fw, 3)
        xx = x
        for k in seq:
            xx += p.place(cells[k], k, xx, yy, h, mirror_y=flip)
    return W


def ctx_array(ly, t, cells, keys, mirror_rows=(1, 3)) -> C.Context:
    """Double rows of segments `tap | a | b | tap`, where (a, b) runs over every ordered pair of
    {lssa_1, lsdcvs_1, both mirrored left-right, a pair of logic cells}: so each edge of each
    shifter meets each edge of the others and of logic cells. Double rows are stacked (the
    VGND rail shared; the rails of a double row are VGND, VPWR, VGND either way up, so its
    single-height cells are always bottom as drawn, top flipped), the shifters of the double
    rows in mirror_rows upside down (VDDL strap at the bottom), and a
    row of logic cells runs under the first and over the last double row."""
    ctx = C.Context(f"CTX_ARRAY2_{t.name}")
    p = Placer(ly, t, ctx)
    h = t.height
    variants = [(k, m) for k in keys for m in (False, True)] + [("L", False)]
    segs = [(a, b) for a in variants for b in variants if not (a[0] == "L" and b[0] == "L")]
    per_row = 4
    rows = [segs[i:i + per_row] for i in range(0, len(segs), per_row)]
    logic_b = [["inv_1", "nand2_1", "nor2_1"], ["a21oi_1", "buf_1"], ["schmitt_1", "tiehi_1"]]
    logic_t = [["schmitt_1", "tielo_1"], ["inv_2", "nand2_1", "inv_1"], ["a21oi_1", "nor2_1"]]
    tap = cells["tap_1"]
    xmax = 0.0
    for r, row in enumerate(rows):
        y = r * 2 * h
        flip = r in mirror_rows
        x = 0.0

        def taps(x):
            p.place(tap, "tap_1", x, y, h)
            return p.place(tap, "tap_1", x, y + h, h, mirror_y=True)
        x += taps(x)
        for n, (a, b) in enumerate(row):
            for (k, mx) in (a, b):
                if k == "L":
                    i = (r + n) % len(logic_b)
                    bot, topc = (logic_t[i], logic_b[i]) if flip else (logic_b[i], logic_t[i])
                    x += _pair(p, cells, bot, topc, x, y, h)
                else:
                    x += p.place(cells[k], k + ("_mx" if mx else ""), x, y, 2 * h,
                                 mirror_y=flip, mirror_x=mx)
            x += taps(x)
        xmax = max(xmax, x)
    # single logic rows under the first double row (flipped) and over the last one
    for y, flip in ((-h, True), (len(rows) * 2 * h, False)):
        x = 0.0
        while x < xmax - 20:
            x += p.place(tap, "tap_1", x, y, h, mirror_y=flip)
            for k in LOGIC:
                x += p.place(cells[k], k, x, y, h, mirror_y=flip)
        p.place(tap, "tap_1", x, y, h, mirror_y=flip)
    return ctx


def ctx_hd(ly, t, cells, keys) -> C.Context:
    """sky130_fd_sc_hd tap and inv_1 beside each shifter in both rows, and hd rows under and
    over it (the kit GDS read where it lies)."""
    src = db.Layout()
    src.read(str(kit_gds()))
    hd = {}
    for n in ("sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"):
        c = ly.create_cell(n)
        c.copy_tree(src.cell(n))
        hd[n] = c
    ctx = C.Context(f"CTX_HD2_{t.name}")
    p = Placer(ly, t, ctx)
    h = t.height
    tap, inv, nand = hd.values()
    for i, k in enumerate(keys):
        y = i * (4 * h + C.GAP_UM)
        x = 0.0
        for c, key, dbl in ((tap, "hd_tap", False), (inv, "hd_inv_1", False), (cells[k], k, True),
                            (inv, "hd_inv_1", False), (cells[k], k + "_mx", True), (nand, "hd_nand2_1", False),
                            (tap, "hd_tap", False)):
            if dbl:
                w = p.place(c, key, x, y, 2 * h, mirror_x=key.endswith("_mx"))
            else:
                p.place(c, key, x, y, h)
                w = p.place(c, key, x, y + h, h, mirror_y=True)
            x += w
        for yy, flip in ((y - h, True), (y + 2 * h, False)):
            xx = 0.0
            while xx < x - 1e-6:
                for c, key in ((tap, "hd_tap"), (inv, "hd_inv_1"), (nand, "hd_nand2_1")):
                    if xx < x - 1e-6:
                        xx += p.place(c, key, xx, yy, h, mirror_y=flip)
    return ctx
