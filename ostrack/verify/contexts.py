"""Layouts that put cells where they will live: between two taps, in an abutment array,
and (t272) in a row mixed with sky130_fd_sc_hd cells.

Each context is a top cell in one GDS; every placed cell is remembered with its box so
that a DRC marker can be blamed on the cells it touches.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ..tech import LAYERS
from ..templates import Template
from ..views.lef import kit_gds, kit_tlef, site_sizes

GAP_UM = 4.0   # between contexts: beyond every FEOL/BEOL interaction distance
# the sky130_fd_sc_hd cells of the hd-row context (hd_mixed_row): a tap and an inverter
HD_CELLS = ("sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__inv_1")


@dataclass
class Context:
    top: str
    placed: list = field(default_factory=list)   # (cell key or kit name, DBox)

    def blame(self, box_um) -> set:
        """Cells whose boxes touch a marker box (grown by 5 nm)."""
        b = db.DBox(*box_um).enlarged(0.005, 0.005)
        return {k for k, pb in self.placed if pb.overlaps(b) or pb.touches(b)}


def width_of(ly: db.Layout, c: db.Cell) -> float:
    b = c.dbbox_per_layer(ly.layer(*LAYERS["areaid.standardc"]))
    return round(b.width(), 4)


def load_cells(gds: Path, ly: db.Layout) -> dict:
    src = db.Layout()
    src.read(str(gds))
    out = {}
    for c in src.each_cell():
        if c.is_top() or True:
            nc = ly.cell(c.name) if ly.has_cell(c.name) else ly.create_cell(c.name)
            if nc.is_empty():
                nc.copy_tree(c)
            out[c.name] = nc
    return out


def _row(ly, top, t, seq, x0, y0, flipped, ctx, keys):
    """Place a row of cells from x0; flipped rows mirror about the row's bottom rail."""
    x = x0
    for c in seq:
        w = width_of(ly, c)
        tr = db.DTrans(db.DTrans.M0, db.DVector(x, y0 + t.height)) if flipped \
            else db.DTrans(db.DVector(x, y0))
        top.insert(db.DCellInstArray(c.cell_index(), tr))
        ctx.placed.append((keys.get(c.name, c.name), db.DBox(x, y0, x + w, y0 + t.height)))
        x += w
    return x


def between_taps(ly: db.Layout, t: Template, cells: dict, tap: db.Cell, keys: dict) -> Context:
    """One row per cell: tap | cell | tap, rows GAP_UM apart."""
    ctx = Context(f"CTX_TAPS_{t.name}")
    top = ly.create_cell(ctx.top)
    for i, (k, c) in enumerate(cells.items()):
        _row(ly, top, t, [tap, c, tap], 0.0, i * (t.height + GAP_UM), False, ctx, keys)
    return ctx


def pair_sequence(items: list) -> list:
    """A walk in which every ordered pair (a, b), a == b included, is adjacent once:
    an Euler circuit of the complete directed graph with loops (Hierholzer)."""
    if len(items) == 1:
        return items * 2
    out_edges = {a: list(reversed(items)) for a in items}
    stack, walk = [items[0]], []
    while stack:
        v = stack[-1]
        if out_edges[v]:
            stack.append(out_edges[v].pop())
        else:
            walk.append(stack.pop())
    return walk[::-1]


def abutment_array(ly: db.Layout, t: Template, cells: dict, tap: db.Cell, keys: dict,
                   min_rows: int = 3) -> Context:
    """Rows of the pair walk, cut into pieces no wider than the tap distance allows, a tap at
    each end, every other row flipped, rows sharing rails. A cut repeats the cell at the
    cut, so every pair stays adjacent in some row."""
    ctx = Context(f"CTX_ARRAY_{t.name}")
    top = ly.create_cell(ctx.top)
    names = list(cells)
    walk = pair_sequence(names)
    limit = 2 * t.tap_max_distance - 2.0
    rows, cur, wcur = [], [], 0.0
    for k in walk:
        w = width_of(ly, cells[k])
        if cur and wcur + w > limit:
            rows.append(cur)
            cur, wcur = [cur[-1]], width_of(ly, cells[cur[-1]])
        cur.append(k); wcur += w
    rows.append(cur)
    while len(rows) < min_rows:
        rows.append(rows[len(rows) % max(1, len(rows))])
    for r, row in enumerate(rows):
        seq = [tap] + [cells[k] for k in row] + [tap]
        _row(ly, top, t, seq, 0.0, r * t.height, r % 2 == 1, ctx, keys)
    return ctx


def hd_row_applies(t: Template) -> bool:
    """Whether template t sits on a site of the kit's hd library (same name and size in the
    kit tech LEF): then its cells share rows with sky130_fd_sc_hd cells (t272)."""
    return site_sizes(kit_tlef().read_text()).get(t.site_name) == (t.site_width, t.height)


def hd_mixed_row(ly: db.Layout, t: Template, cells: dict, keys: dict) -> Context | None:
    """Templates on the kit's hd site only (t272): our cells between sky130_fd_sc_hd tap and
    inv_1 cells in one row (test context; the kit GDS is read where it lies, nothing is
    copied into the repo)."""
    if not hd_row_applies(t):
        return None
    src = db.Layout()
    src.read(str(kit_gds()))
    hd = {}
    for n in HD_CELLS:
        c = ly.create_cell(n)
        c.copy_tree(src.cell(n))
        hd[n] = c
    ctx = Context(f"CTX_HD_{t.name}")
    top = ly.create_cell(ctx.top)
    tap, inv = (hd[n] for n in HD_CELLS)
    for r, (k, c) in enumerate(cells.items()):
        # hd tap | ours | hd inv | ours | hd tap, one row per cell, rows apart
        _row(ly, top, t, [tap, c, inv, c, tap], 0.0, r * (t.height + GAP_UM), False, ctx, keys)
    return ctx
