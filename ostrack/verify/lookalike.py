"""No cell of ours looks like a kit cell: each of our cells against every sky130_fd_sc_hd
cell of the same width, by the share of non-overlapping area on diff, poly, li1 and met1.

    python -m ostrack.verify.lookalike -t t272    # build/<lib>/signoff/col_kit_xor.json, kit_xor.json

Comparison frame: a cell is cut into rows (a double-height cell into two, the upper one
mirrored as placed); every row is brought to the kit's single-row frame (KIT_ROW high, the
kit's row height read from its tech LEF: 2.72 um), with its n half aligned at VGND and its p
half at VPWR: the lower KIT_ROW/2 of the row and the upper KIT_ROW/2 are kept, the middle of
a taller row dropped. So a kit cell stretched to 4.08 um (halves moved apart) lands back on
the kit cell, and on t272 the frame is the cell.
Each of our rows is compared with every row of every kit cell of the same width (a kit
double-height cell's rows too), and a double-height cell of ours as a whole with the kit's
double-height cells of its width; each with and without a mirror about the cell's centre, and
each with the cell corners aligned (the brief's XOR) and moved so that the boxes around the two
cells' transistors share a corner (_offsets: a copy moved inside its boundary is found).

Score per layer: area(A XOR B) / area(A OR B) over the frame (0 = the same shapes, 1 = no
overlap), on every layer a cell designer draws below met2 (XOR_LAYERS: diff, tap, poly, licon1,
li1, mcon, met1; the brief's XOR is of diffusion, poly and first metal), the rail bands left
out (RAIL_LAYERS). A layer that neither cell draws on has no score.

Verdict (likeness()): a pair is a look-alike when ANY of these scores below spec.yaml
bounds.lookalike_max:
  - the transistors: the larger of diff and poly, when either cell draws on both (a kit cell
    whose devices are kept is a copy whatever is redrawn above them: li1, contacts, met1);
  - all but one layer: the second-largest layer score, when three or more layers are drawn (a
    single redrawn layer, on any layer, does not clear a copy);
  - every layer: the largest layer score (a cell with one or two drawn layers, a tap).
So a copy clears the check only when its transistors differ (diff or poly past the bound) AND
a second layer differs too. The smallest of the three is the pair's likeness; the closest kit
cell (smallest likeness) is reported per cell and the run exits 1 when any cell is a
look-alike.
The brief's own XOR (brief_score, BRIEF_LAYERS: diffusion, i.e. diff and tap, poly, met1) is
measured beside the verdict for every cell, rails-only ones too: the closest kit cell on those
three layers alone, and when every one of them is within the bound ('alike on the brief's
layers', brief_alike()), the layers that tell the two apart. It decides no verdict: our tap_1
is alike the kit's tap cells there (its tap diffusion within 1.4 %) and told apart only on
licon1 and li1, and a kit tap with those two redrawn passes in the same way. The run prints
these cells; README ('What it cannot judge or find') names them, held to this list on both
templates by tests/test_lookalike.py.
Not judged: a cell that draws nothing besides the rails on these layers (the fills) is equal
to the kit's fill and tap_2 cells on diffusion, poly and met1 through the rails alone, which
t272 must share with the kit to abut it; such a cell holds no design to compare and is
reported as 'not judged: rails only' (column `n/a`, accepted only for the cells spec.yaml
not_applicable.kit_xor lists). Only kit cells of the same width are compared: a kit cell
padded to another width, or part of a wider cell, is not looked for.
Caught damaged copies (ostrack.verify.damage): a kit cell renamed into our library, the same
with a small shape added and every shape moved 5 nm, a kit inv_1 stretched to 4.08 um, a kit
cell with its li1 removed and one with an li1 box added (shared case c-xor-veto), and a kit
cell with everything above its transistors removed, and one moved (0.1, -0.03) um inside its
boundary.
Pairs at the bound (pair_cases, PAIR_CLASSES; issue 37): a kit copy one 5 x 5 nm square inside
the look-alike region must be flagged and one at/one square outside must not, for each binding
rule (transistors, all but one layer) with area added and removed, and found through the
mirror and the move (_offsets) search.
"""
from __future__ import annotations

import argparse
import math
import sys
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from .. import spec, templates
from ..tech import LAYERS, GRID_UM
from ..views import lef
from . import signoff

XOR_LAYERS = ("diff", "tap", "poly", "licon1", "li1", "mcon", "met1")
DEVICE_LAYERS = ("diff", "poly")      # together they draw every transistor of a cell
# The brief's XOR: "diffusion, poly and first metal". diff (65/20) and tap (65/44) are both
# drawn diffusion; a tap cell draws only the second.
BRIEF_LAYERS = {"diffusion": ("diff", "tap"), "poly": ("poly",), "met1": ("met1",)}
KIT_PREFIX = lef.KIT_LIB + "__"
NM = 0.001                 # regions are compared in 1 nm units
# The rails are the template's (the same in every cell of both libraries), not a cell's
# design: the bands they occupy (li1 and met1, and the mcons between them) are left out, so
# two cells are alike by what they draw, and a cell with nothing but rails (a fill) has
# nothing to compare.
RAIL_LAYERS = ("li1", "mcon", "met1")
# Look-alike threshold (lookalike_max(), spec.yaml bounds.lookalike_max). A copy moved by one
# manufacturing grid step (5 nm) costs 2 x 5 / (150 + 5) = 6.5 % on a minimum-length (0.15 um)
# poly gate and 5.7 % on a 0.17 um licon or li1 strip: the kit nand2_1 moved 5 nm scores poly
# 5.1 %, licon1 5.7 %, so 5 % would let it through. Our own cells' likeness to their closest
# kit cell is >= 30 % (t272 tiehi_1: its diff and poly against lpflow_clkinvkapwr_1; tap_1
# 43 % on all but one layer, set by licon1 while its tap diffusion is 1.4 %; logic cells
# >= 42.9 %; build/<lib>/signoff/kit_xor.json), so 15 % leaves a factor of 2 on both sides.


def lookalike_max() -> float:
    return float(spec.get("bounds.lookalike_max"))


def kit_gds() -> Path:
    return lef.kit_gds()


def _box(ly, c) -> db.DBox:
    b = c.dbbox_per_layer(ly.layer(*LAYERS["areaid.standardc"]))
    if b.empty():
        b = c.dbbox_per_layer(ly.layer(*LAYERS["prBoundary"]))
    return b


def _rail_half_nm() -> dict:
    t = templates.load("t272")               # the kit's rails (t272 abuts sky130_fd_sc_hd)
    li1 = round(t.rail_li1_width / NM) // 2
    return {"li1": li1, "mcon": li1, "met1": round(t.rail_met1_width / NM) // 2}


def rows(ly, c, row_um: float) -> tuple[int, list[dict]]:
    """(width in nm, [per row {layer: Region in the kit row frame, nm}]). A cell whose height
    is a whole number of `row_um` rows is cut into them (odd rows mirrored, as placed in a
    double-height cell); any other height is one row."""
    b = _box(ly, c)
    if b.empty():
        raise ValueError(f"{c.name}: no areaid.standardc or prBoundary to size it by")
    to_nm = db.ICplxTrans(ly.dbu / NM) * db.ICplxTrans(db.Trans(-round(b.left / ly.dbu),
                                                                -round(b.bottom / ly.dbu)))
    W, H = round(b.width() / NM), round(b.height() / NM)
    n = round(H * NM / row_um)
    if n < 1 or abs(n * row_um - H * NM) > GRID_UM:
        n = 1
    rh, half = H // n, round(lef.kit_row_um() / NM) // 2
    rail = _rail_half_nm()
    full = {L: db.Region(db.RecursiveShapeIterator(ly, c, ly.layer(*LAYERS[L]))).transformed(to_nm).merged()
            for L in XOR_LAYERS}
    out = []
    for i in range(n):
        y0 = i * rh
        # row-local coordinates, VGND at y = 0 (an odd row is mirrored about its middle)
        tr = db.Trans(db.Trans.M0, 0, y0 + rh) if i % 2 else db.Trans(0, -y0)
        row = {}
        for L, r in full.items():
            rl = r.transformed(tr)
            if L in RAIL_LAYERS:
                big = 4 * W + 4 * half
                rl -= db.Region(db.Box(-big, -rail[L], big, rail[L]))
                rl -= db.Region(db.Box(-big, rh - rail[L], big, rh + rail[L]))
            nb = rl & db.Region(db.Box(0, 0, W, half))
            pb = (rl & db.Region(db.Box(0, rh - half, W, rh))).moved(0, 2 * half - rh)
            row[L] = (nb + pb).merged()
        out.append(row)
    return W, out


def _mirror(row: dict, W: int) -> dict:
    return {L: r.transformed(db.Trans(db.Trans.M90, W, 0)) for L, r in row.items()}


def score(a: list, b: list) -> dict:
    """{layer: area(XOR) / area(OR)} summed over corresponding rows; None for a layer that
    neither has (no evidence either way)."""
    out = {}
    for L in XOR_LAYERS:
        x = u = 0
        for ra, rb in zip(a, b):
            x += (ra[L] ^ rb[L]).area()
            u += (ra[L] | rb[L]).area()
        out[L] = x / u if u else None
    return out


def brief_score(a: list, b: list, s: dict) -> dict:
    """{brief layer: area(XOR) / area(OR)} on the brief's own layers (BRIEF_LAYERS), None where
    neither cell draws (the XOR is empty). `s`: score(a, b), whose single layers are reused;
    a brief layer made of several (diffusion: diff and tap) is measured on their union."""
    out = {}
    for name, layers in BRIEF_LAYERS.items():
        if len(layers) == 1:
            out[name] = s[layers[0]]
            continue
        x = u = 0
        for ra, rb in zip(a, b):
            pa, pb = db.Region(), db.Region()
            for L in layers:
                pa += ra[L]
                pb += rb[L]
            x += (pa ^ pb).area()
            u += (pa | pb).area()
        out[name] = x / u if u else None
    return out


def brief_likeness(s: dict) -> float:
    """The largest brief-layer score, 0 for a layer neither draws: below lookalike_max() the two
    cells are alike on everything the brief's XOR looks at."""
    return max((v or 0.0) for v in s.values())


def likeness(s: dict) -> tuple[float, str] | None:
    """(likeness, which rule gives it) of one pair's layer scores, None when neither cell draws
    on any compared layer. Look-alike when likeness < lookalike_max() (rules: module doc)."""
    drawn = sorted((v for v in s.values() if v is not None), reverse=True)
    if not drawn:
        return None
    out = [(drawn[0], 0, "every layer")]
    if all(s.get(L) is not None for L in DEVICE_LAYERS):
        out.append((max(s[L] for L in DEVICE_LAYERS), 1, "transistors (" + " and ".join(DEVICE_LAYERS) + ")"))
    if len(drawn) >= 3:
        out.append((drawn[1], 2, "all but one layer"))
    v, _, rule_ = min(out)                # on a tie, the rule that asks the most
    return v, rule_


def _device_box(rows_: list) -> db.Box:
    b = db.Box()
    for r in rows_:
        for L in DEVICE_LAYERS:
            b += r[L].bbox()
    return b


def _offsets(a: list, b: list) -> list:
    """Where to put `a` over `b`: corners aligned (the brief's XOR), and moved so that the boxes
    around their transistors (diff and poly) share the lower-left or the upper-right corner, so
    a copy moved inside its boundary is compared where it lies."""
    out = [(0, 0)]
    ba, bb = _device_box(a), _device_box(b)
    if not ba.empty() and not bb.empty():
        for d in ((bb.left - ba.left, bb.bottom - ba.bottom), (bb.right - ba.right, bb.top - ba.top)):
            if d not in out:
                out.append(d)
    return out


def _empty(rows_: list) -> bool:
    return all(r[L].is_empty() for r in rows_ for L in XOR_LAYERS)


def compare_detail(ours: Path, names: list, kit: Path | None = None,
                   row_um: float | None = None) -> dict:
    """{our cell: {'lookalike': bool, 'judged': False when rails only, 'closest': kit cell,
    'likeness', 'rule', 'score': {layer: ratio},
    'how': what was compared, 'candidates': n}}. row_um: our row height (default the kit's)."""
    kit_row = lef.kit_row_um()
    row_um = row_um or kit_row
    bound = lookalike_max()
    kly = db.Layout()
    kly.read(str(kit or kit_gds()))
    kit_by_w: dict[int, list] = {}
    for c in kly.each_cell():
        if c.name.startswith(KIT_PREFIX) and not _box(kly, c).empty():
            kit_by_w.setdefault(round(_box(kly, c).width() / NM), []).append(c)
    kit_rows: dict[str, list] = {}

    def krows(k):
        if k.name not in kit_rows:
            kit_rows[k.name] = rows(kly, k, kit_row)[1]
        return kit_rows[k.name]

    oly = db.Layout()
    oly.read(str(ours))
    res = {}
    for n in names:
        c = oly.cell(n)
        if c is None:
            raise ValueError(f"{ours}: no cell {n}")
        W, mine = rows(oly, c, row_um)
        best = brief = None
        cands = kit_by_w.get(W, [])
        rails_only = _empty(mine)
        for k in cands:
            kr = krows(k)
            pairs = [(f"row {i} vs {k.name} row {j}", [r], [q])
                     for i, r in enumerate(mine) for j, q in enumerate(kr)]
            if len(mine) > 1 and len(kr) == len(mine):
                pairs.append((f"cell vs {k.name}", mine, kr))
            for how, a, b in pairs:
                for mir in (False, True):
                    am = [_mirror(r, W) for r in a] if mir else a
                    for dx, dy in _offsets(am, b):
                        aa = [{L: r.moved(dx, dy) for L, r in row.items()} for row in am] if dx or dy else am
                        moved = f" moved ({dx * NM:+.3f}, {dy * NM:+.3f}) um" if dx or dy else ""
                        where = how + (" mirrored" if mir else "") + moved
                        s = score(aa, b)
                        bs = brief_score(aa, b, s)
                        bl = brief_likeness(bs)
                        if brief is None or bl < brief[0]:
                            brief = (bl, k.name, bs, s, where)
                        lk = likeness(s)
                        if lk is None:         # nothing drawn on either side: not a likeness
                            continue
                        if best is None or lk[0] < best[0]:
                            best = (lk[0], k.name, s, where, lk[1])
        bd = None if brief is None else dict(
            alike=brief[0] < bound, closest=brief[1], likeness=round(brief[0], 4),
            score={L: None if v is None else round(v, 4) for L, v in brief[2].items()},
            apart=[L for L, v in brief[3].items() if v is not None and v >= bound], how=brief[4])
        if rails_only:
            # rails only: equal on every compared layer to each kit cell that is rails only too
            same = [k.name for k in cands if _empty(krows(k))]
            res[n] = dict(lookalike=False, judged=False, closest=None, score=None,
                          candidates=len(cands), brief=bd,
                          how="not judged: rails only (nothing drawn besides the template's rails on "
                              f"{', '.join(XOR_LAYERS)}; equal through the rails alone to "
                              f"{', '.join(same) or 'no kit cell'})")
            continue
        if best is None:
            res[n] = dict(lookalike=False, judged=True, closest=None, score=None, candidates=0,
                          brief=bd, how=f"no kit cell {W * NM:.2f} um wide")
        else:
            res[n] = dict(lookalike=best[0] < bound, judged=True, closest=best[1], bound=bound,
                          likeness=round(best[0], 4), rule=best[4],
                          score={L: None if v is None else round(v, 4) for L, v in best[2].items()},
                          how=best[3], brief=bd,
                          candidates=len(cands))
    return res


def _scores(s: dict) -> str:
    return " ".join(f"{L} {'-' if v is None else f'{v:.1%}'}" for L, v in s.items())


def brief_note(d: dict) -> str:
    """What the brief's XOR alone (diffusion, poly, met1) finds: the closest kit cell there, and
    when it is alike on those layers, the layers that tell the two apart."""
    b = d.get("brief")
    if b is None:
        return "the brief's diffusion, poly and met1: no kit cell of its width"
    if not b["alike"]:
        return f"the brief's diffusion, poly and met1: closest {b['closest']} {b['likeness']:.1%}"
    apart = f"told apart only on {', '.join(b['apart'])}" if b["apart"] else "told apart on no layer"
    return f"ALIKE {b['closest']} on the brief's diffusion, poly and met1 ({_scores(b['score'])}), {apart}"


def verdict(d: dict) -> str:
    if d["closest"] is None:
        return f"pass ({d['how']}; {brief_note(d)})"
    s = _scores(d["score"])
    if d["lookalike"]:
        return (f"fail: looks like {d['closest']} ({d['rule']} {d['likeness']:.1%} < {d['bound']:.0%}: "
                f"{s}; {d['how']})")
    return (f"pass (closest {d['closest']} of {d['candidates']}: {d['rule']} {d['likeness']:.1%}; {s}; "
            f"{brief_note(d)})")


def brief_alike(det: dict) -> list:
    """The cells of a compare_detail() result that the brief's XOR alone finds alike a kit cell
    (README, 'What it cannot judge or find', names each of them)."""
    return [n for n, d in det.items() if d.get("brief") and d["brief"]["alike"]]


def compare(ours: Path, names: list, kit: Path | None = None, row_um: float | None = None) -> dict:
    """{our cell: 'pass (...)' or 'fail: looks like <kit cell> (...)'}."""
    return {n: verdict(d) for n, d in compare_detail(ours, names, kit, row_um).items()}


# ----------------------------------------------------------------------------- pairs at the bound
# Issue 37: a kit nand2_1 copy with ONE layer's area changed so that the likeness lands one
# step inside the look-alike region (must be flagged) and at/one step outside it (must not).
# The bound is spec.yaml's (never lookalike_max(), which the pair checks), the planted score is
# computed from the areas alone (not from score()), the copies go through compare_detail().
# Step: every shape on the 5 nm grid has an area that is a multiple of one 5 x 5 nm square, so
# the score moves in steps of that square over the OR area (1.0e-5 to 2.6e-5 on nand2_1's diff
# and poly); the planted area is whole rows of squares plus a partial row.
# The rule that binds is set by what else is removed (score 1 on a removed layer):
#   transistors: licon1/li1/mcon/met1 removed (all-but-one >= 1), poly varied;
#   all but one layer: poly removed (transistors = 1), diff varied.
# "every layer" cannot bind against the kit: every judged kit cell draws >= 3 of the
# XOR_LAYERS (only the rails-only fills draw fewer), so the second-largest score is <= the
# largest and the all-but-one rule always applies with it.
PAIR_CELL = "sky130_fd_sc_hd__nand2_1"
# The search sides: the same transistors pair with the copy mirrored about the cell's centre,
# and moved inside its boundary, must be found (at the planted likeness) by the mirror and the
# _offsets placement of compare_detail.
# class: (layers removed, layer varied, added/removed, box in nm from the cell's lower left
# that the squares fill row by row (free of that layer when added, inside it when removed,
# both inside the transistors' box so the _offsets placement is unchanged), rule that binds,
# then None, 'mirrored' or (dx, dy) um every drawn shape is moved by)
PAIRS = {
    "kit_xor_transistors_added_pair": (("licon1", "li1", "mcon", "met1"), "poly", "added",
                                       (570, 200, 830, 2500), "transistors"),
    "kit_xor_transistors_removed_pair": (("licon1", "li1", "mcon", "met1"), "poly", "removed",
                                         (415, 1400, 565, 2550), "transistors"),
    "kit_xor_all_but_one_added_pair": (("poly",), "diff", "added", (155, 935, 1245, 1435), "all but one"),
    "kit_xor_all_but_one_removed_pair": (("poly",), "diff", "removed", (160, 1535, 1240, 2435), "all but one"),
    "kit_xor_mirrored_pair": (("licon1", "li1", "mcon", "met1"), "poly", "added", (570, 200, 830, 2500),
                              "transistors", "mirrored"),
    "kit_xor_moved_pair": (("licon1", "li1", "mcon", "met1"), "poly", "added", (570, 200, 830, 2500),
                           "transistors", (0.1, -0.03)),   # as damage.kitxor_cases' moved copy
}
PAIR_CLASSES = tuple(PAIRS)


def _squares(box: tuple, n: int, g: int) -> db.Region:
    """n grid squares (side g) filling box row by row from its bottom."""
    cols = (box[2] - box[0]) // g
    full, rem = divmod(n, cols)
    if full + (rem > 0) > (box[3] - box[1]) // g:
        raise ValueError(f"{n} squares of {g} do not fit in {box}")
    r = db.Region(db.Box(box[0], box[1], box[2], box[1] + full * g))
    if rem:
        r.insert(db.Box(box[0], box[1] + full * g, box[0] + rem * g, box[1] + (full + 1) * g))
    return r.merged()


def plant(K: int, sq: int, bound: Fraction, side: str) -> dict:
    """{'inside'/'outside': (squares, score as a Fraction)}: the most squares whose score
    (added: A/(K+A), removed: R/K, K the layer's area) stays below the bound, and one more."""
    lim = bound * K / (sq * (1 - bound)) if side == "added" else bound * K / sq
    n = math.ceil(lim) - 1
    sc = (lambda m: Fraction(m * sq, K + m * sq)) if side == "added" else (lambda m: Fraction(m * sq, K))
    return {"inside": (n, sc(n)), "outside": (n + 1, sc(n + 1))}


def pair_cases(t, build, tmp: Path) -> dict:
    """{class: dict(check='kit_xor', cell=PAIR_CELL, caught, detail)} for PAIR_CLASSES (build is
    not read: the copies need no cell of ours). caught = the copy one step inside the
    look-alike region is flagged, the one at/one step outside is not, both with the planted
    likeness measured (aligned frame, unrounded), the planted rule binding, and PAIR_CELL
    the closest kit cell found, aligned (not mirrored or moved)."""
    from .damage import cell_box, kit_copy, move_shapes, remove_layers
    bound = Fraction(repr(float(spec.get("bounds.lookalike_max"))))
    ly = db.Layout()
    g = round(GRID_UM / ly.dbu)
    planted, names = {}, {}
    for i, (cls, (cleared, L, side, box_nm, rule_, *tr)) in enumerate(PAIRS.items()):
        for j, where in enumerate(("inside", "outside")):
            n = t.cell_name("kitpair", str(2 * i + j + 1))
            c = kit_copy(ly, n, PAIR_CELL)
            remove_layers(ly, c, cleared)
            cb = cell_box(ly, c).to_itype(ly.dbu)
            li = ly.layer(*LAYERS[L])
            K = db.Region(c.shapes(li)).merged() & db.Region(cb)
            if where == "inside":
                p = plant(K.area(), g * g, bound, side)
            box = db.Box(*(round(v * NM / ly.dbu) for v in box_nm)).moved(cb.left, cb.bottom)
            R = _squares((box.left, box.bottom, box.right, box.top), p[where][0], g)
            ok = (R & K).is_empty() if side == "added" else (R - K).is_empty()
            if not ok:
                raise ValueError(f"{cls}: box {box_nm} nm is not {'free of' if side == 'added' else 'inside'} {L}")
            c.shapes(li).clear()
            c.shapes(li).insert((K + R if side == "added" else K - R).merged())
            if tr and tr[0] == "mirrored":
                keep = {ly.layer(*LAYERS[n]) for n in ("areaid.standardc", "prBoundary")}
                for lj in ly.layer_indexes():
                    if lj not in keep:
                        c.shapes(lj).transform(db.Trans(db.Trans.M90, cb.left + cb.right, 0))
            elif tr:
                move_shapes(ly, c, *tr[0])
            names[(cls, where)], planted[(cls, where)] = n, p[where]
    gds = Path(tmp) / "kitxor_pairs.gds"
    ly.write(str(gds))
    det = compare_detail(gds, list(names.values()), row_um=t.height)
    # the unrounded likeness of the aligned frame (compare_detail rounds to 4 digits)
    oly, kly = db.Layout(), db.Layout()
    oly.read(str(gds))
    kly.read(str(kit_gds()))
    kr = rows(kly, kly.cell(PAIR_CELL), lef.kit_row_um())[1]
    out = {}
    for cls, (cleared, L, side, _, rule_, *tr) in PAIRS.items():
        parts, caught, bad = [], True, []
        for where in ("inside", "outside"):
            how = f"row 0 vs {PAIR_CELL} row 0"
            n = names[(cls, where)]
            d, (m, sc) = det[n], planted[(cls, where)]
            W, mine = rows(oly, oly.cell(n), t.height)
            if tr and tr[0] == "mirrored":         # undone as the gate's search does
                mine, how = [_mirror(r, W) for r in mine], how + " mirrored"
            elif tr:
                dx, dy = (-round(v / NM) for v in tr[0])
                mine = [{k: r.moved(dx, dy) for k, r in row.items()} for row in mine]
                how = f"row 0 vs {PAIR_CELL} row 0 moved ({dx * NM:+.3f}, {dy * NM:+.3f}) um"
            raw, rule_got = likeness(score(mine, kr))
            want_flag = where == "inside"
            if d["lookalike"] != want_flag:
                caught = False
            if (abs(raw - float(sc)) > 1e-12 or not rule_got.startswith(rule_) or d.get("closest") != PAIR_CELL
                    or d.get("how") != how):
                bad.append(f"{where}: measured {raw:.6f} ({rule_got}; closest {d.get('closest')}, {d.get('how')})"
                           f" != planted {float(sc):.6f} ({rule_})")
            parts.append(f"{where}: {L} {side} {m} x {GRID_UM * 1000:g} nm squares -> planted {float(sc):.6f}, "
                         f"measured {raw:.6f} ({rule_got}) -> {'look-alike' if d['lookalike'] else 'not a look-alike'}")
        step = float(planted[(cls, 'outside')][1] - planted[(cls, 'inside')][1])
        out[cls] = dict(check="kit_xor", cell=PAIR_CELL, caught=caught and not bad,
                        detail=f"bound {float(bound)} (< flags), step {step:.2e}, found as {how}; " + "; ".join(parts)
                        + ("; NOT WHERE PLANTED: " + "; ".join(bad) if bad else ""))
    return out


def main(argv=None) -> int:
    """Exit 1 when any cell looks like a kit cell, 0 when none does."""
    ap = argparse.ArgumentParser()
    ap.add_argument("-t", "--template", required=True)
    ap.add_argument("--build", default=str(signoff.ROOT / "build"))
    a = ap.parse_args(argv)
    t = templates.load(a.template)
    names = signoff.cell_keys(t, Path(a.build))
    gds = signoff.libdir(t, Path(a.build)) / f"{t.library}.gds"
    det = compare_detail(gds, list(names), row_um=t.height)
    for k, d in det.items():
        print(f"[kit-xor] {k}: {verdict(d)}")
    signoff.save(t, Path(a.build), "kit_xor", det)
    # n/a for a rails-only cell: report() accepts it only where spec.yaml not_applicable lists it
    signoff.save(t, Path(a.build), "col_kit_xor",
                 {k: verdict(d) if d["lookalike"] else "pass" if d["judged"] else "n/a"
                  for k, d in det.items()})
    bad = [k for k, d in det.items() if d["lookalike"]]
    print(f"[kit-xor] {t.library}: " + (f"{len(bad)} look like a kit cell: {', '.join(bad)}" if bad
                                        else f"{len(det)} cells, none looks like a kit cell"))
    alike = [k for k in brief_alike(det) if not det[k]["lookalike"]]
    if alike:
        print(f"[kit-xor] {t.library}: alike a kit cell on the brief's diffusion, poly and met1 alone "
              f"(README, 'What it cannot judge or find'): "
              + ", ".join(f"{k} ({det[k]['brief']['closest']})" for k in alike))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
