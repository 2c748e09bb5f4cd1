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
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import klayout.db as db

from .. import spec, templates
from ..tech import LAYERS, GRID_UM
from ..views import lef
from . import signoff

XOR_LAYERS = ("diff", "tap", "poly", "licon1", "li1", "mcon", "met1")
DEVICE_LAYERS = ("diff", "poly")      # together they draw every transistor of a cell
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
# 43 % on all but one layer; logic cells >= 43 %; build/<lib>/signoff/kit_xor.json), so 15 %
# leaves a factor of 2 on both sides.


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
        best = None
        cands = kit_by_w.get(W, [])
        if _empty(mine):
            # rails only: equal on every compared layer to each kit cell that is rails only too
            same = [k.name for k in cands if _empty(krows(k))]
            res[n] = dict(lookalike=False, judged=False, closest=None, score=None,
                          candidates=len(cands),
                          how="not judged: rails only (nothing drawn besides the template's rails on "
                              f"{', '.join(XOR_LAYERS)}; equal through the rails alone to "
                              f"{', '.join(same) or 'no kit cell'})")
            continue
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
                        s = score(aa, b)
                        lk = likeness(s)
                        if lk is None:         # nothing drawn on either side: not a likeness
                            continue
                        if best is None or lk[0] < best[0]:
                            moved = f" moved ({dx * NM:+.3f}, {dy * NM:+.3f}) um" if dx or dy else ""
                            best = (lk[0], k.name, s, how + (" mirrored" if mir else "") + moved, lk[1])
        if best is None:
            res[n] = dict(lookalike=False, judged=True, closest=None, score=None, candidates=0,
                          how=f"no kit cell {W * NM:.2f} um wide")
        else:
            res[n] = dict(lookalike=best[0] < bound, judged=True, closest=best[1], bound=bound,
                          likeness=round(best[0], 4), rule=best[4],
                          score={L: None if v is None else round(v, 4) for L, v in best[2].items()},
                          how=best[3],
                          candidates=len(cands))
    return res


def verdict(d: dict) -> str:
    if d["closest"] is None:
        return f"pass ({d['how']})"
    s = " ".join(f"{L} {'-' if v is None else f'{v:.1%}'}" for L, v in d["score"].items())
    if d["lookalike"]:
        return (f"fail: looks like {d['closest']} ({d['rule']} {d['likeness']:.1%} < {d['bound']:.0%}: "
                f"{s}; {d['how']})")
    return (f"pass (closest {d['closest']} of {d['candidates']}: {d['rule']} {d['likeness']:.1%}; {s})")


def compare(ours: Path, names: list, kit: Path | None = None, row_um: float | None = None) -> dict:
    """{our cell: 'pass (...)' or 'fail: looks like <kit cell> (...)'}."""
    return {n: verdict(d) for n, d in compare_detail(ours, names, kit, row_um).items()}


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
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
