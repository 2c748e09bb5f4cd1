"""Our cells beside sky130_fd_sc_hd cells in flipped rows (templates on the kit's hd site: t272).

What holds (README, docs/templates.md "t272 beside hd cells"): the kit's KLayout deck checks
hvtp and lvtn as layers (width and spacing 0.38, hvtp.1/.2, lvtn.1a/.2). Every hd cell draws
hvtp over its p half to both side edges and no lvtn; every t272 cell of ours draws lvtn over
its n half to both side edges and no hvtp there. Where four cells meet at a corner on a shared
rail, two cells on one diagonal with a Vt layer at that corner and two on the other without it
make the layer touch itself corner to corner: the deck flags it. Nothing else of a mix fails.

This module says where that happens and checks the decks agree:

- `Layout`/`place`: a placement (rows of cells, row 0 as drawn, odd rows mirrored about x,
  as placers lay them) from the library GDS built from source and the kit GDS (read where it
  lies, nothing copied);
- `checkerboards`: every cell corner on a shared rail where a Vt layer covers the quadrants
  of one diagonal and not the other, from each placed cell's own shapes at that corner;
- `run`: the shared case c-hdmix (tests/fixtures/c-hdmix), seeded random mixes of every cell
  of the library with hd cells, a placement that keeps the rule, each through the kit deck
  (feol, beol, offgrid) and Magic drc(full). Every deck marker must sit at a predicted corner
  and every predicted corner must have its markers; Magic must find nothing; the placement
  that keeps the rule must be clean. `build/<lib>/signoff/hdmix.json`; exit 1 otherwise.

    python -m ostrack.verify.hdmix -t t272
"""
from __future__ import annotations

import argparse
import csv
import json
import random
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import spec, templates
from ..tech import LAYERS
from ..views.lef import kit_gds
from . import contexts, contexts_dbl, kdrc, magic, signoff

ROOT = Path(__file__).resolve().parents[2]
CASE = ROOT / "tests" / "fixtures" / "c-hdmix"
HD = "sky130_fd_sc_hd__"
HD_TAP = HD + "tapvpwrvgnd_1"
# the hd cells of the shuffled mix (35), and hd fills to even out the double rows
HD_MIX = [HD + n for n in ("inv_1", "nand2_1", "a21oi_1", "dfxtp_1", "buf_2", "nor2_1")]
HD_FILL = [HD + "fill_1", HD + "fill_2"]
VT = ("hvtp", "lvtn")
VT_RULES = {"hvtp": ("hvtp.1", "hvtp.2"), "lvtn": ("lvtn.1a", "lvtn.2")}
# fixed seeds (spec.yaml seeds.hdmix, seeds.hdmix_kept), so a run is repeatable; counts from bounds.hdmix
SEEDS = tuple(spec.seed("hdmix") + k for k in range(int(spec.get("bounds.hdmix.random_mixes"))))
KEPT_SEEDS = tuple(spec.seed("hdmix_kept") + k for k in range(int(spec.get("bounds.hdmix.kept_mixes"))))
ROW_UM = 24.0              # a row's length before its closing tap (LU: 15 um to a tap)
EPS = 0.01                 # side of the square sampled inside each quadrant of a corner


@dataclass
class Placed:
    name: str
    box: db.DBox
    trans: db.DTrans


@dataclass
class Mix:
    """A placement in its own top cell."""
    top: str
    placed: list = field(default_factory=list)


class Layout:
    """Our library's cells and the kit's hd cells in one layout."""

    def __init__(self, t, gds: Path):
        self.t = t
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.cells = contexts.load_cells(gds, self.ly)
        self._kit = None
        self._reg = {}
        self.area = self.ly.layer(*LAYERS["areaid.standardc"])

    def cell(self, name: str) -> db.Cell:
        if name not in self.cells:
            if not name.startswith(HD):
                raise SystemExit(f"hdmix: {name}: not a cell of {self.t.library} nor of sky130_fd_sc_hd")
            if self._kit is None:
                self._kit = db.Layout()
                self._kit.read(str(kit_gds()))
            if not self._kit.has_cell(name):
                raise SystemExit(f"hdmix: {name}: no such cell in the kit GDS {kit_gds()}")
            c = self.ly.create_cell(name)
            c.copy_tree(self._kit.cell(name))
            self.cells[name] = c
        return self.cells[name]

    def size(self, name: str) -> tuple[float, float]:
        b = self.cell(name).dbbox_per_layer(self.area)
        if b.empty():     # the kit cells carry their box on areaid.standardc too; ours always
            raise SystemExit(f"hdmix: {name}: no areaid.standardc box")
        return round(b.width(), 4), round(b.height(), 4)

    def region(self, name: str, layer: str) -> db.Region:
        k = (name, layer)
        if k not in self._reg:
            c = self.cell(name)
            self._reg[k] = db.Region(c.begin_shapes_rec(self.ly.layer(*LAYERS[layer]))).merged()
        return self._reg[k]


def place(L: Layout, top: str, items) -> Mix:
    """items: (cell, x_um, row, flip_x); rows of height H from y = 0, row r at r * H, odd rows
    mirrored about x (sharing the rail of the row below), as c-hdmix and every placer lay them.
    A double-height cell stands on an even row."""
    H = L.t.height
    mix = Mix(top)
    tc = L.ly.create_cell(top)
    for name, x, row, flip_x in items:
        w, h = L.size(name)
        if abs(h - 2 * H) < 1e-6 and row % 2:
            raise SystemExit(f"hdmix: {name}: a double-height cell must stand on an even row, not row {row}")
        mirror = row % 2 == 1 and abs(h - H) < 1e-6
        y0 = row * H
        tr = contexts_dbl.trans_for(x, y0, w, h, mirror, flip_x)
        box = db.DBox(x, y0, x + w, y0 + h)
        other = next((p for p in mix.placed if p.box.enlarged(-EPS, -EPS).overlaps(box)), None)
        if other:
            raise SystemExit(f"hdmix: {name} at x {x} row {row} overlaps {other.name} (cells abut, never overlap)")
        tc.insert(db.DCellInstArray(L.cell(name).cell_index(), tr))
        mix.placed.append(Placed(name, box, tr))
    return mix


def read_case(path: Path) -> list:
    """placement.csv of c-hdmix: row, orientation (R0 / MX), x_um (left edge), cell."""
    items = []
    with open(path, newline="") as f:
        for i, r in enumerate(csv.DictReader(f), start=2):
            try:
                row, orient, x = int(r["row"]), r["orientation"].strip(), float(r["x_um"])
            except (KeyError, TypeError, ValueError, AttributeError):
                raise SystemExit(f"hdmix: {path}: line {i}: want row, orientation, x_um, cell") from None
            if orient not in ("R0", "MX") or (orient == "MX") != (row % 2 == 1):
                raise SystemExit(f"hdmix: {path}: row {row} {r['cell']}: orientation {orient} "
                                 "(rows alternate R0, MX from row 0)")
            items.append(((r.get("cell") or "").strip(), x, row, False))
    return items


# ------------------------------------------------------------------------ the rule
def _covers(L: Layout, p: Placed, x: float, y: float, layer: str) -> bool:
    """Whether the cell placed as p draws `layer` over the whole EPS square centred on (x, y)."""
    inv = p.trans.inverted()
    b = db.DBox(x - EPS / 2, y - EPS / 2, x + EPS / 2, y + EPS / 2).transformed(inv)
    sq = db.Region(b.to_itype(L.ly.dbu))
    return (sq - L.region(p.name, layer)).is_empty()


def _corners(mix: Mix):
    """Each cell corner of the placement: (x, y, the points EPS inside its quadrants Q1..Q4,
    the placed cell holding each or None)."""
    pts = {(round(x, 4), round(y, 4)) for p in mix.placed
           for x in (p.box.left, p.box.right) for y in (p.box.bottom, p.box.top)}
    for x, y in sorted(pts):
        quads = [(x + EPS, y + EPS), (x - EPS, y + EPS), (x - EPS, y - EPS), (x + EPS, y - EPS)]
        owner = [next((p for p in mix.placed if p.box.contains(db.DPoint(*q))), None) for q in quads]
        yield x, y, quads, owner


def checkerboards(L: Layout, mix: Mix) -> list:
    """[(x, y, layer)]: cell corners where `layer` covers one diagonal pair of quadrants and
    not the other, read from the cells that hold each quadrant (an empty quadrant draws
    nothing)."""
    out = []
    for x, y, quads, owner in _corners(mix):
        for layer in VT:
            cov = [o is not None and _covers(L, o, qx, qy, layer) for o, (qx, qy) in zip(owner, quads)]
            if cov in ([True, False, True, False], [False, True, False, True]):
                out.append((x, y, layer))
    return out


def mixed_corners(mix: Mix, lib: str) -> int:
    """Corners where four cells meet, ours and hd among them: where the rule is put to test."""
    n = 0
    for _, _, _, owner in _corners(mix):
        names = [o.name for o in owner if o is not None]
        if len(names) == 4 and any(o.startswith(HD) for o in names) and any(o.startswith(lib) for o in names):
            n += 1
    return n


def compare(pred: list, markers: list, mix: Mix) -> tuple[list, list]:
    """(deck markers that no predicted corner explains, predicted corners without a marker of
    their layer's rules). markers: kdrc boxes ([x1, y1, x2, y2], rule, cell). The deck runs
    deep: a marker it reports inside a cell is in that cell's coordinates, and is explained
    when one placed instance of the cell puts it on a predicted corner."""
    unexplained, seen = [], set()
    for box, rule, cell in markers:
        b = db.DBox(*box).enlarged(EPS, EPS)
        frames = [b] if cell == mix.top else [b.transformed(p.trans) for p in mix.placed if p.name == cell]
        hit = next(((x, y, layer) for (x, y, layer) in pred if rule in VT_RULES[layer]
                    and any(f.contains(db.DPoint(x, y)) for f in frames)), None)
        if hit is None:
            unexplained.append(f"{rule} at ({box[0]:.3f}, {box[1]:.3f}; {box[2]:.3f}, {box[3]:.3f}) in {cell}")
        else:
            seen.add(hit)
    missing = [f"{layer} corner at ({x:.2f}, {y:.2f})" for (x, y, layer) in pred if (x, y, layer) not in seen]
    return unexplained, missing


# ------------------------------------------------------------------------ placements
def _fills(L: Layout, ours: bool) -> list:
    """Fill cells of one side, widest first."""
    names = [L.t.cell_name("fill", k) for k in (4, 2, 1)] if ours else [HD + "fill_2", HD + "fill_1"]
    return [n for n in names if n in L.cells or n.startswith(HD)]


def _pad(L: Layout, width: float, ours: bool) -> list:
    out, gap = [], round(width, 4)
    for f in _fills(L, ours):
        fw = L.size(f)[0]
        while gap >= fw - 1e-6:
            out.append(f)
            gap = round(gap - fw, 4)
    if gap > 1e-6:
        raise SystemExit(f"hdmix: {width} um cannot be filled with {_fills(L, ours)}")
    return out


def _place_run(L: Layout, items: list, seq: list, x: float, row: int, width: float, ours: bool, rnd) -> None:
    """seq padded with fills of one side to `width`, shuffled, placed from x in `row`, each cell
    flipped left-right at random."""
    seq = seq + _pad(L, width - sum(L.size(n)[0] for n in seq), ours)
    rnd.shuffle(seq)
    for n in seq:
        items.append((n, x, row, rnd.random() < 0.5))
        x += L.size(n)[0]


def _library(L: Layout) -> tuple[list, list]:
    """(single-height, double-height) cells of our library, fills and tap included."""
    H = L.t.height
    ours = sorted(n for n in L.cells if n.startswith(L.t.library + "__"))
    return ([n for n in ours if abs(L.size(n)[1] - H) < 1e-6],
            [n for n in ours if abs(L.size(n)[1] - 2 * H) < 1e-6])


def random_mix(L: Layout, seed: int, top: str) -> Mix:
    """Double rows (row 2k as drawn, 2k+1 flipped) of slots: a shifter standing in both rows,
    or a few single-height cells in each row padded to one width, the slots' edges therefore
    shared by both rows while edges inside a slot fall anywhere. Every cell of the library and
    the six hd cells of the issue's mix are used; any cell may be flipped left-right; each row
    starts and ends with an hd tap."""
    rnd = random.Random(seed)
    singles, doubles = _library(L)
    queue = singles + HD_MIX
    rnd.shuffle(queue)
    dq = list(doubles)
    rnd.shuffle(dq)
    items, pair = [], 0
    while queue or dq:
        r0 = 2 * pair
        x = 0.0
        for r in (r0, r0 + 1):
            items.append((HD_TAP, x, r, False))
        x += L.size(HD_TAP)[0]
        widest = max([L.size(n)[0] for n in doubles] + [3 * max(L.size(n)[0] for n in queue + HD_MIX)])
        while (queue or dq) and x + widest <= ROW_UM:      # the row stays within ROW_UM
            if dq and (rnd.random() < 0.3 or not queue):
                n = dq.pop()
                items.append((n, x, r0, rnd.random() < 0.5))
                x += L.size(n)[0]
                continue
            rows = []
            for r in (r0, r0 + 1):
                k = rnd.randint(1, 3)
                seq = [queue.pop() for _ in range(min(k, len(queue)))] or [rnd.choice(HD_MIX)]
                rows.append((r, seq))
            w = max(sum(L.size(n)[0] for n in seq) for _, seq in rows)
            for r, seq in rows:
                _place_run(L, items, seq, x, r, w, rnd.random() < 0.5, rnd)
            x += w
        for r in (r0, r0 + 1):
            items.append((HD_TAP, x, r, False))
        pair += 1
    return place(L, top, items)


def keeping_mix(L: Layout, seed: int, top: str) -> Mix:
    """The README's rule kept: columns whose edges are the same x in every row, each column
    all ours or all hd (a tap of its side in each row, fills of its side), its cells in random
    order and left-right flips. Our cells therefore meet hd cells only side by side or over and
    under, never diagonally. Each shifter stands in rows 0-1 of an ours column of its own."""
    rnd = random.Random(seed)
    singles, doubles = _library(L)
    tap = L.t.cell_name("tap", 1)
    ours_q = [n for n in singles if n != tap]
    rnd.shuffle(ours_q)
    dq = list(doubles)
    nrows = 4
    cols, side = [], True           # (ours?, width, {row: [cells]}, double or None)
    while ours_q or dq:
        dbl = dq.pop() if side and dq else None
        rows = {}
        for r in range(nrows):
            if dbl and r < 2:
                continue
            if side:
                seq = [ours_q.pop() for _ in range(min(2, len(ours_q)))]
            else:
                seq = [rnd.choice(HD_MIX) for _ in range(rnd.randint(1, 2))]
            rows[r] = [tap if side else HD_TAP] + seq
        w = max([sum(L.size(n)[0] for n in q) for q in rows.values()] + ([L.size(dbl)[0]] if dbl else []))
        cols.append((side, w, rows, dbl))
        side = not side
    items, x = [], 0.0
    for ours, w, rows, dbl in cols:
        if dbl:
            items.append((dbl, x, 0, rnd.random() < 0.5))
        for r, seq in rows.items():
            _place_run(L, items, seq, x, r, w, ours, rnd)
        x += w
    return place(L, top, items)


def keeping_rows(L: Layout, seed: int, top: str) -> Mix:
    """The README's rule kept the other way: whole rows of one kind (ours with our taps and
    fills, hd with hd taps), in a random order of kinds; the shifters stand in rows 0-1, which
    are ours. Cells in random order and left-right flips; a tap of the row's kind every few
    cells (LU)."""
    rnd = random.Random(seed)
    singles, doubles = _library(L)
    tap = L.t.cell_name("tap", 1)
    ours_q = [n for n in singles if n != tap]
    rnd.shuffle(ours_q)
    rest = [True, False, False, True, False]      # rows 2..6: three hd, two ours, in random order
    rnd.shuffle(rest)
    kinds = [True, True] + rest
    n_ours = sum(kinds)
    per = -(-len(ours_q) // n_ours)
    items = []
    for r, ours in enumerate(kinds):
        x = 0.0
        if r < 2:                    # the shifters, standing in rows 0 and 1
            if r == 0:
                xx = L.size(tap)[0]
                for d in doubles:
                    items.append((d, xx, 0, rnd.random() < 0.5))
                    xx += L.size(d)[0]
            items.append((tap, 0.0, r, False))
            x = L.size(tap)[0] + sum(L.size(d)[0] for d in doubles)
            items.append((tap, x, r, False))
            x += L.size(tap)[0]
        seq = [ours_q.pop() for _ in range(min(per, len(ours_q)))] if ours else \
            [rnd.choice(HD_MIX) for _ in range(5)]
        rnd.shuffle(seq)
        t_ = tap if ours else HD_TAP
        items.append((t_, x, r, False))
        x += L.size(t_)[0]
        run = 0.0
        for n in seq:
            items.append((n, x, r, rnd.random() < 0.5))
            x += L.size(n)[0]
            run += L.size(n)[0]
            if run > 8.0:
                items.append((t_, x, r, False))
                x += L.size(t_)[0]
                run = 0.0
        items.append((t_, x, r, False))
    return place(L, top, items)


# ------------------------------------------------------------------------ the run
def run(t, build: Path, jobs: int = 2, log=print) -> dict:
    from concurrent.futures import ThreadPoolExecutor
    gds = signoff.libdir(t, build) / f"{t.library}.gds"
    if not gds.exists():
        raise SystemExit(f"hdmix: {gds} missing: run `make` first")
    L = Layout(t, gds)
    # (name, mix, what must come out, Magic too)
    runs = [("c-hdmix", place(L, "HDMIX_CASE", read_case(CASE / "placement.csv")), "predicted", True)]
    rnd = [(s, random_mix(L, s, f"HDMIX_RANDOM_{s}")) for s in SEEDS]
    preds = {m.top: checkerboards(L, m) for _, m in rnd}
    # Magic on the random mix with the most diagonal corners (the others: KLayout only)
    most = max(rnd, key=lambda sm: len(preds[sm[1].top]))[0]
    runs += [(f"random mix, seed {s}", m, "predicted", s == most) for s, m in rnd]
    runs += [(f"rule kept (columns), seed {s}", keeping_mix(L, s, f"HDMIX_KEPT_{s}"), "clean", True)
             for s in KEPT_SEEDS]
    runs += [(f"rule kept (rows), seed {s}", keeping_rows(L, s, f"HDMIX_ROWS_{s}"), "clean", True)
             for s in KEPT_SEEDS]
    wd = signoff.libdir(t, build) / "hdmix"
    wd.mkdir(parents=True, exist_ok=True)
    out = wd / "hdmix.gds"
    L.ly.write(str(out))
    res, problems = {}, []
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        futs = []
        for name, mix, expect, with_magic in runs:
            b = L.ly.cell(mix.top).dbbox()
            fk = ex.submit(kdrc.drc, out, mix.top, wd / "klayout")
            fm = ex.submit(magic.drc, out, mix.top, wd / "magic", (b.left, b.bottom, b.right, b.top)) \
                if with_magic else None
            futs.append((name, mix, expect, fk, fm))
        for name, mix, expect, fk, fm in futs:
            pred = preds[mix.top] if mix.top in preds else checkerboards(L, mix)
            k = fk.result()
            m = fm.result() if fm else None
            unexplained, missing = compare(pred, k["boxes"], mix)
            why = [f"KLayout marker at no predicted corner: {u}" for u in unexplained]
            why += [f"predicted {p} has no KLayout marker" for p in missing]
            if m and m["total"]:
                why.append(f"Magic {m['total']}: " + ", ".join(f"{r} {n}" for r, n in sorted(m["rules"].items())))
            probe = mixed_corners(mix, t.library)
            if expect == "clean" and pred:
                why.append(f"the rule-keeping placement has {len(pred)} diagonal corners")
            if not probe:
                why.append("no corner where four cells, ours and hd, meet: the placement tests nothing")
            per_cell = {}
            if expect == "clean":     # blame the markers on the cells they touch (signoff.csv hd_rows)
                per_cell = {p.name: 0 for p in mix.placed if p.name.startswith(t.library + "__")}
                boxes = [(db.DBox(*b[0]), b[2]) for b in k["boxes"]] + \
                    [(db.DBox(*b[0]), mix.top) for b in (m or {}).get("boxes", [])]
                for b, cell in boxes:
                    frames = [b] if cell == mix.top else [b.transformed(p.trans) for p in mix.placed if p.name == cell]
                    for p in mix.placed:
                        if p.name in per_cell and any(p.box.enlarged(EPS, EPS).overlaps(f) or p.box.touches(f)
                                                      for f in frames):
                            per_cell[p.name] += 1
            res[name] = dict(top=mix.top, expect=expect, cells=len(mix.placed), per_cell=per_cell, mixed_corners=probe,
                             predicted=[list(p) for p in pred],
                             klayout=dict(total=k["total"], rules=k["rules"]),
                             magic=dict(total=m["total"], rules=m["rules"]) if m else None,
                             problems=why, ok=not why)
            log(f"[hdmix] {t.name} {name}: {len(mix.placed)} cells, {probe} corners where ours and hd meet, "
                f"{len(pred)} diagonal "
                f"({', '.join(sorted({p[2] for p in pred})) or 'none'}); KLayout {k['total']}"
                + (f" {k['rules']}" if k["rules"] else "") + (f"; Magic {m['total']}" if m else "")
                + (": " + "; ".join(why[:3]) if why else ": as predicted"))
            problems += [f"{name}: {w}" for w in why]
    probed = {p[2] for name, r in res.items() if name.startswith("random") for p in r["predicted"]}
    for layer in VT:
        if layer not in probed:
            problems.append(f"the random mixes meet no {layer} diagonal corner: they probe nothing of the rule")
    return dict(mixes=res, problems=problems)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("-t", "--template", required=True)
    ap.add_argument("--build", default=str(ROOT / "build"))
    ap.add_argument("-j", "--jobs", type=int, default=2)
    a = ap.parse_args(argv)
    t = templates.load(a.template)
    if not contexts.hd_row_applies(t):
        signoff.save(t, Path(a.build), "col_hd_rows", {n: "n/a" for n in signoff.cell_keys(t, Path(a.build))})
        print(f"[hdmix] {t.name}: n/a (its rows are not the kit's hd rows: no hd cell shares them)")
        return 0
    r = run(t, Path(a.build), a.jobs)
    signoff.save(t, Path(a.build), "hdmix", r)
    # signoff.csv hd_rows: markers on each cell in the placements that keep the rule
    col = {}
    for n in signoff.cell_keys(t, Path(a.build)):
        kept = [m["per_cell"][n] for m in r["mixes"].values() if m["expect"] == "clean" and n in m["per_cell"]]
        col[n] = sum(kept) if kept else "not placed"
    signoff.save(t, Path(a.build), "col_hd_rows", col)
    for p in r["problems"]:
        print(f"[hdmix] FAIL {p}")
    return 1 if r["problems"] else 0


if __name__ == "__main__":
    sys.exit(main())
