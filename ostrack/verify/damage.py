"""Damaged copies: each must be caught by the check we rely on for it.

    python -m ostrack.verify.damage -t t272     # writes build/<lib>/signoff/damage.json
    python -m ostrack.verify.damage -t t272 --case pin_label_removed   # only these classes

A damage that passes its check means that check cannot fail: a defect of the sign-off.
Every case runs an undamaged control through the same check first; a case that cannot run
(any exception) counts as not caught. The run exits 1 when any class is not caught (or, on a
full run, one of expected_classes is missing); a run of chosen --case classes writes nothing.
Every damage is placed by rule (the first, nearest or rightmost shape), none is drawn at
random, so no seed is needed.
"""
from __future__ import annotations

import argparse
import json
import shutil
import sys
import tempfile
from pathlib import Path

import klayout.db as db

from .. import cells as lib
from .. import templates
from ..tech import GRID_UM, LAYERS, rule
from . import contexts, lefcheck, lvs, lvsdamage, magic, signoff
from .lvsdamage import scale_property, swap_nets, swap_ports


def _copy_cell(t, build, key) -> tuple[db.Layout, db.Cell]:
    ly = db.Layout()
    ly.read(str(signoff.libdir(t, build) / f"{t.library}.gds"))
    return ly, ly.cell(t.cell_name(*key.rsplit("_", 1)))


def _layer(ly, name):
    return ly.layer(*LAYERS[name])


def spacing_cut(ly, c, layer_name: str, rule_name: str):
    """Grow the first non-rail shape on layer toward its neighbour: add a box closer than
    the rule (half the rule) to the VPWR rail of the same layer."""
    L = _layer(ly, layer_name)
    H = max(s.dbbox().top for s in c.shapes(L).each())
    railbot = min(s.dbbox().bottom for s in c.shapes(L).each() if s.dbbox().top >= H - 1e-6)
    d = rule(rule_name) / 2
    w = rule("li.1" if layer_name == "li1" else "m1.1") * 2
    x = c.dbbox().center().x
    c.shapes(L).insert(db.DBox(x - w / 2, railbot - d - w, x + w / 2, railbot - d))


# ---- just past / just inside (issue 37): each DRC pair puts one box at a rule's limit (the
# inside case, which must be clean) and one grid step past it (which both decks must flag with
# that rule). The limits are the kit rules of ostrack.tech; the step is the manufacturing grid.
# Width, spacing and area rules of li1 and met1, as (width, spacing, area) rule names:
RULES = {"li1": ("li.1", "li.3", "li.6"), "met1": ("m1.1", "m1.2", "m1.6")}


def _on_grid(x: float, up: bool = True) -> float:
    n = round(x / GRID_UM, 6)          # 0.07 / 0.005 is 14.000000000000002
    return round((-(-n // 1) if up else n // 1) * GRID_UM, 6)


def min_box(layer: str, w: float) -> tuple[float, float]:
    """(width, height) of a box w wide, twice the width rule tall, taller where the area rule
    asks (then two grid steps over it): the pair puts no other rule at its limit."""
    return w, max(2 * rule(RULES[layer][0]), _on_grid(rule(RULES[layer][2]) / w) + 2 * GRID_UM)


def free_x(ly, c, layer: str, w: float, y0: float, y1: float, skip: db.DBox | None = None) -> float:
    """Left x of a w-wide box from y0 to y1 in cell c, nearest the cell's middle, on the grid,
    at least the layer's spacing rule from every other shape of the layer (`skip`: an area
    left out, the rail band the pair measures against) and from the cell's side edges (a
    neighbour's shape may sit at its own edge): only the pair's own distance is at a limit."""
    d = ly.dbu
    s = rule(RULES[layer][1])
    others = db.Region(c.shapes(_layer(ly, layer))).merged()
    if skip is not None:
        others -= db.Region(skip.to_itype(d))
    b = cell_box(ly, c)
    lo, hi = b.left + s, b.right - s - w
    xs = [round(lo + i * GRID_UM, 6) for i in range(int(round((hi - lo) / GRID_UM)) + 1)]
    for x in sorted(xs, key=lambda x: abs(x + w / 2 - b.center().x)):
        box = db.Region(db.DBox(x, y0, x + w, y1).to_itype(d))
        if (box & others).is_empty() and box.separation_check(others, round(s / d)).is_empty():
            return x
    raise ValueError(f"{c.name}: no room for a {w:g} um wide {layer} box {s:g} um from every shape")


def vpwr_rail(ly, c, layer: str) -> db.DBox:
    """The layer's VPWR rail of cell c: the band of the widest shape at the top, across the cell."""
    L = _layer(ly, layer)
    H = max(s_.dbbox().top for s_ in c.shapes(L).each())
    top = max((s_.dbbox() for s_ in c.shapes(L).each() if s_.dbbox().top >= H - 1e-6),
              key=lambda bx: bx.width())
    b = cell_box(ly, c)
    return db.DBox(min(b.left, top.left), top.bottom, max(b.right, top.right), top.top)


def box_below_rail(ly, c, layer: str, steps: int):
    """A minimum box (width rule, area rule) the spacing rule minus `steps` grid steps below
    the VPWR rail (steps 0: at the limit, clean; 1: one step past). Shared case c-justpast-drc
    is this box for li1 in t272 inv_1, drawn by its author."""
    rail = vpwr_rail(ly, c, layer)
    w, h = min_box(layer, rule(RULES[layer][0]))
    top = rail.bottom - rule(RULES[layer][1]) + steps * GRID_UM
    x = free_x(ly, c, layer, w, top - h, top, skip=rail)
    c.shapes(_layer(ly, layer)).insert(db.DBox(x, top - h, x + w, top))


def narrow_box(ly, c, layer: str, steps: int):
    """A box the width rule minus `steps` grid steps wide, long enough for the area rule, in
    free space at the cell's middle height."""
    w, h = min_box(layer, rule(RULES[layer][0]) - steps * GRID_UM)
    y = _on_grid(cell_box(ly, c).center().y - h / 2, up=False)
    x = free_x(ly, c, layer, w, y, y + h)
    c.shapes(_layer(ly, layer)).insert(db.DBox(x, y, x + w, y + h))


def abut_boxes_at(ly, c, steps: int):
    """Two minimum met1 boxes at mid height, one at each side edge, whose insets add up to
    m1.2 minus `steps` grid steps: apart inside the cell, but that close to the same cell's
    opposite box where the cell abuts itself (the abutment array has every ordered pair)."""
    b = cell_box(ly, c)
    gap = rule("m1.2") - steps * GRID_UM
    left = _on_grid(gap / 2, up=False)
    w, h = min_box("met1", rule("m1.1"))
    y = _on_grid(b.center().y - h / 2, up=False)
    L = _layer(ly, "met1")
    c.shapes(L).insert(db.DBox(b.left + left, y, b.left + left + w, y + h))
    c.shapes(L).insert(db.DBox(b.right - (gap - left) - w, y, b.right - (gap - left), y + h))


def remove_label(ly, c, text: str):
    for ln in ("li1.label", "met1.label"):
        sh = c.shapes(_layer(ly, ln))
        for s in list(sh.each()):
            if s.is_text() and s.text_string == text:
                sh.erase(s)


def remove_lone_contact(ly, c, pin: str):
    """Remove the gate licon under the pin's label (the node's only contact)."""
    lab = [s for s in c.shapes(_layer(ly, "li1.label")).each() if s.is_text() and s.text_string == pin]
    if not lab:
        raise ValueError(f"{c.name}: no label {pin}")
    p = lab[0].dtext.trans.disp
    L = _layer(ly, "licon1")
    near = sorted(c.shapes(L).each(), key=lambda s: (s.dbox.center() - db.DPoint(p.x, p.y)).abs())
    c.shapes(L).erase(near[0])


def move_first_pin_rect(lef: str, dx_um: float) -> str:
    """Shift the first signal pin's first RECT sideways by dx (off its metal)."""
    out, done, in_sig = [], False, False
    for ln in lef.splitlines():
        w = ln.split()
        if w[:1] == ["USE"] and w[1:2] == ["SIGNAL"]:
            in_sig = True
        if in_sig and not done and w[:1] == ["RECT"]:
            x1, y1, x2, y2 = map(float, w[1:5])
            ln = ln[:ln.index("RECT")] + f"RECT {x1+dx_um:.3f} {y1:.3f} {x2+dx_um:.3f} {y2:.3f} ;"
            done = True
        out.append(ln)
    return "\n".join(out) + "\n"


def move_pin_li1(lef: str, macro: str, pin: str, dx_um: float) -> str:
    """Shift every li1 RECT of one macro's pin sideways by dx (e.g. half a track pitch)."""
    out, in_mac, in_pin, layer, n = [], False, False, None, 0
    for ln in lef.splitlines():
        w = ln.split()
        if w[:2] == ["MACRO", macro]:
            in_mac = True
        elif in_mac and w[:2] == ["END", macro]:
            in_mac = False
        elif in_mac and w[:2] == ["PIN", pin]:
            in_pin = True
        elif in_pin and w[:2] == ["END", pin]:
            in_pin = False
        elif in_pin and w[:1] == ["LAYER"]:
            layer = w[1]
        elif in_pin and layer == "li1" and w[:1] == ["RECT"]:
            x1, y1, x2, y2 = map(float, w[1:5])
            ln = ln[:ln.index("RECT")] + f"RECT {x1+dx_um:.3f} {y1:.3f} {x2+dx_um:.3f} {y2:.3f} ;"
            n += 1
        out.append(ln)
    if not n:
        raise ValueError(f"{macro}: pin {pin} has no li1 RECT to move")
    return "\n".join(out) + "\n"


def swap_labels(ly, c, a: str, b: str):
    """Exchange two pin labels in the layout (an asymmetric cell's inputs swapped)."""
    for s_ in c.shapes(_layer(ly, "li1.label")).each():
        if s_.is_text() and s_.text_string in (a, b):
            s_.text_string = b if s_.text_string == a else a


def cut_inner_node(ly, c):
    """Open the uncontacted series node of a stack: cut the diffusion between two gates."""
    diff, poly = db.Region(c.shapes(_layer(ly, "diff"))), db.Region(c.shapes(_layer(ly, "poly")))
    gates = sorted((p.bbox() for p in (diff & poly).each()), key=lambda b: (b.bottom, b.left))
    for g1, g2 in zip(gates, gates[1:]):
        gap = db.Box(g1.right, g1.bottom, g2.left, g1.top)
        if g1.bottom == g2.bottom and g2.left > g1.right and (db.Region(gap) & db.Region(
                c.shapes(_layer(ly, "licon1")))).is_empty():
            cut = db.Box(gap.left + 40, gap.bottom - 10, gap.right - 40, gap.top + 10)
            r = diff - db.Region(cut)
            c.shapes(_layer(ly, "diff")).clear()
            c.shapes(_layer(ly, "diff")).insert(r)
            return
    raise ValueError(f"{c.name}: no uncontacted node between two gates")


DRC_TOOLS = ("magic", "klayout")


def drc_verdict(check: str, per: dict) -> tuple[bool, bool]:
    """(damage caught, layout clean) from {context: {tool: markers}}. drc: both tools flag
    the between-taps context; drc_abut: both flag the abutment array while the between-taps
    context is clean; drc_hd: the hd-row context has markers (its column adds both tools)
    while the other two are clean. A tool or context that did not report counts as not
    catching, and as not clean (an empty result must not pass)."""
    target = {"drc": "TAPS", "drc_abut": "ARRAY", "drc_hd": "HD"}[check]
    got = per.get(target, {})
    complete = set(got) == set(DRC_TOOLS)
    if check == "drc_hd":
        fail = complete and sum(got.values()) > 0
    else:
        fail = complete and all(v > 0 for v in got.values())
    before = [ctx for ctx in ("TAPS", "ARRAY") if ctx != target and check != "drc"]
    fail = fail and all(set(per.get(ctx, {})) == set(DRC_TOOLS) and not any(per[ctx].values())
                        for ctx in before)
    # HD exists on t272 only: an absent HD context is no failure of the control
    clean = all(set(v) == set(DRC_TOOLS) and not any(v.values())
                for ctx, v in per.items() if v or ctx != "HD") and "TAPS" in per and "ARRAY" in per
    return fail, clean


def drc_counts(t, r: dict) -> dict:
    """{context: {tool: {rule: markers}}} of a signoff.run_drc result."""
    return {ctx: {tool: r[f"CTX_{ctx}_{t.name}:{tool}"]["rules"] for tool in DRC_TOOLS
                  if f"CTX_{ctx}_{t.name}:{tool}" in r} for ctx in ("TAPS", "ARRAY", "HD")}


def names_rule(found: dict, rule_name: str) -> bool:
    """A DRC result names the rule: KLayout by the kit deck's name (li.3, m1.2), Magic in its
    message ('... (li.3)'; met1 rules as met1.N)."""
    alias = {rule_name, rule_name.replace("m1.", "met1.")}
    return any(k in alias or any(f"({a})" in k for a in alias) for k, n in found.items() if n)


def drc_result(check: str, per: dict, rule_name: str | None = None) -> dict:
    """drc_verdict on the totals; with `rule_name` (a just-past pair) a failure counts only when
    both tools name that rule in the check's context."""
    totals = {ctx: {tool: sum(r.values()) for tool, r in v.items()} for ctx, v in per.items()}
    fail, clean = drc_verdict(check, totals)
    detail = {ctx: v for ctx, v in totals.items() if v}
    if rule_name:
        target = {"drc": "TAPS", "drc_abut": "ARRAY", "drc_hd": "HD"}[check]
        fail = fail and all(names_rule(per[target].get(tool, {}), rule_name) for tool in DRC_TOOLS)
        detail = " ".join(f"{ctx}:{tool}={sum(r.values())}" + (f"({','.join(sorted(r))})" if r else "")
                          for ctx, v in per.items() for tool, r in v.items())
    return dict(check={"drc": "magic+klayout drc", "drc_abut": "abut drc (both)",
                       "drc_hd": "hd_row drc"}[check], fail=fail, clean=clean, detail=detail)


def justpast_case(t, tmp: Path) -> dict:
    """Shared case c-justpast-drc as given: inv_1 between taps (and in the other contexts) from
    each of its two GDS files through the DRC gate; 0.170 must be clean, 0.165 flagged li.3 by
    both decks."""
    names = {t.cell_name("inv", "1"): "inv_1", t.cell_name("tap", "1"): "tap_1"}
    got = {}
    try:
        for v in ("165", "170"):
            g = JUSTPAST_CASE / f"inv1_li1_{v}.gds"
            if not g.exists():
                raise FileNotFoundError(f"{g}: the shared cases are not beside the checkout")
            got[v] = drc_result("drc", drc_counts(t, signoff.run_drc(t, tmp / f"case_{v}", gds=g, names=names,
                                                                    log=lambda *_: None)), "li.3")
    except Exception as e:              # noqa: BLE001 - a case that cannot run is not caught
        return dict(check="magic+klayout drc", cell="inv_1", caught=False, detail=f"could not run: {e!r}"[:300])
    return dict(check=got["165"]["check"], cell="inv_1", rule="li.3",
                caught=got["170"]["clean"] and got["165"]["fail"],
                detail=f"0.165 um: {got['165']['detail']}; 0.170 um: {got['170']['detail']}")


def noop(ly, c):
    pass


def cell_box(ly, c) -> db.DBox:
    return c.dbbox_per_layer(_layer(ly, "areaid.standardc"))


def abut_edge_boxes(ly, c):
    """Two met1 boxes, one at each side edge at mid height, each m1.2/4 inside the edge: far
    apart inside the cell and from a tap's rails-only met1, but 2 x m1.2/4 < m1.2 apart from
    the same cell's opposite box when the cell abuts itself (the abutment array has every
    ordered pair, a cell next to itself included)."""
    b = cell_box(ly, c)
    s, w = rule("m1.2") / 4, rule("m1.1")
    h = -(-rule("m1.6") / w // (2 * GRID_UM)) * 2 * GRID_UM   # min area; half on the grid
    y = b.center().y
    L = _layer(ly, "met1")
    c.shapes(L).insert(db.DBox(b.left + s, y - h / 2, b.left + s + w, y + h / 2))
    c.shapes(L).insert(db.DBox(b.right - s - w, y - h / 2, b.right - s, y + h / 2))


def li1_edge_tab(ly, c, gap: float | None = None):
    """The rightmost li1 island of the p half (not the rail) grown to `gap` (default ~li.3/6)
    from the cell's right edge (a tab li.1 tall at the island's middle). Our tap's li1 keeps
    0.145 um from its edges and our cells more, so next to our own cells the tab stays li.3
    clear; the sky130_fd_sc_hd tap and inv_1 carry li1 across their full width there, so in the
    hd-row context it is closer than li.3 to them."""
    c.shapes(_layer(ly, "li1")).insert(edge_tab(ly, c, gap))


def edge_tab(ly, c, gap: float | None = None) -> db.DBox:
    """The tab li1_edge_tab draws, not drawn."""
    L = _layer(ly, "li1")
    b = cell_box(ly, c)
    d = ly.dbu
    top = db.Box(round(b.left / d), round(b.center().y / d), round(b.right / d), round(b.top / d) - 1)
    isl = [p_.bbox() for p_ in db.Region(c.shapes(L)).merged().each() if top.contains(p_.bbox().p1)
           and top.contains(p_.bbox().p2)]
    if not isl:
        raise ValueError(f"{c.name}: no li1 island in the p half")
    part = max(isl, key=lambda q: q.right).to_dtype(d)
    h = rule("li.1")
    y = round(part.center().y / GRID_UM) * GRID_UM
    gap = _on_grid(rule("li.3") / 6) if gap is None else gap     # li.3/6 rounded up to the grid
    return db.DBox(part.left, y - h / 2, b.right - gap, y + h / 2)


def hd_tab_at(ly, c, steps: int):
    """li1_edge_tab at the gap that leaves exactly li.3 (less `steps` grid steps) to the li1 of
    the sky130_fd_sc_hd cells the hd-row context puts at the cell's right edge (inv_1 and the
    tap, contexts.hd_mixed_row), measured here on the kit's own layout."""
    from .lookalike import kit_gds
    kit = db.Layout()
    kit.read(str(kit_gds()))
    b, d = cell_box(ly, c), ly.dbu
    near = db.Region()
    for n in contexts.HD_CELLS:
        kc = kit.cell(n)
        li = db.Region(db.RecursiveShapeIterator(kit, kc, kit.layer(*LAYERS["li1"])))
        near += li.transformed(db.ICplxTrans(kit.dbu / d, 0, False, round(b.right / d), round(b.bottom / d)))
    tab = edge_tab(ly, c, 0.0)                              # where the tab lies (its y band)
    s = round(rule("li.3") / d)
    for i in range(round(rule("li.3") / GRID_UM) + 1):
        g = round(i * GRID_UM, 6)
        r = db.Region(db.DBox(tab.left, tab.bottom, b.right - g, tab.top).to_itype(d))
        if r.separation_check(near, s).is_empty():
            if i < steps:
                raise ValueError(f"{c.name}: the hd cells' li1 is li.3 away from the tab at any gap")
            li1_edge_tab(ly, c, round(g - steps * GRID_UM, 6))
            return
    raise ValueError(f"{c.name}: no gap up to li.3 keeps the tab li.3 from the hd cells' li1")


def rail_strap(ly, c):
    """A met1 strap from the VGND rail to the VPWR rail (a fill that shorts the supplies)."""
    b = cell_box(ly, c)
    w = rule("m1.1")
    c.shapes(_layer(ly, "met1")).insert(db.DBox(b.center().x - w / 2, b.bottom, b.center().x + w / 2, b.top))


def remove_ntap_licons(ly, c):
    """Remove the licons on the n-tap (tap inside nwell): VPB is no longer tied to VPWR."""
    tap = db.Region(c.shapes(_layer(ly, "tap"))) & db.Region(c.shapes(_layer(ly, "nwell")))
    L = _layer(ly, "licon1")
    gone = [s_ for s_ in c.shapes(L).each() if not (db.Region(s_.polygon) & tap).is_empty()]
    if not gone:
        raise ValueError(f"{c.name}: no licon on an n-tap")
    for s_ in gone:
        c.shapes(L).erase(s_)


# (tag, check, cell key, damage, args). Checks: drc = the between-taps context (magic_drc,
# klayout_drc), drc_abut = the abutment array only (abut_magic, abut_klayout), drc_hd = the
# t272 row mixed with sky130_fd_sc_hd cells only (hd_row), lvs (layout damaged), lvs_sch (the
# layout as built, its schematic edited: the damage is fn(text, *args), verify/lvsdamage.py)
CASES = [
    ("met1_spacing_cut", "drc", "inv_1", spacing_cut, ("met1", "m1.2")),
    ("li1_spacing_cut", "drc", "inv_1", spacing_cut, ("li1", "li.3")),
    ("met1_edge_boxes_abut", "drc_abut", "buf_2", abut_edge_boxes, ()),
    ("li1_edge_tab_hd_row", "drc_hd", "inv_1", li1_edge_tab, ()),
    ("fill_rail_strap", "lvs", "fill_1", rail_strap, ()),
    ("tap_ntap_licons_removed", "lvs", "tap_1", remove_ntap_licons, ()),
    ("pin_label_removed", "lvs", "inv_1", remove_label, ("A",)),
    ("lone_contact_removed", "lvs", "nand2_1", remove_lone_contact, ("B",)),
    ("aoi21_A1_B1_labels_swapped", "lvs", "a21oi_1", swap_labels, ("A1", "B1")),
    ("aoi21_A1_B1_schematic_swapped", "lvs_sch", "a21oi_1", swap_nets, ("A1", "B1")),
    ("nand2_inner_node_cut", "lvs", "nand2_1", cut_inner_node, ()),
    # two ports exchanged in the subckt line (issue 53): a logic cell's input and output, two
    # inputs, and a device-free cell's two rails (its own LVS path)
    ("inv_1_ports_A_Y_swapped", "lvs_sch", "inv_1", swap_ports, ("A", "Y")),
    ("nand2_ports_A_B_swapped", "lvs_sch", "nand2_1", swap_ports, ("A", "B")),
    ("tap_ports_VGND_VPWR_swapped", "lvs_sch", "tap_1", swap_ports, ("VGND", "VPWR")),
]
# what a schematic damage's LVS failure must name: the gate failing for another reason shows
# nothing about the one the damage tests
REASON = {"inv_1_ports_A_Y_swapped": "port order", "nand2_ports_A_B_swapped": "port order",
          "tap_ports_VGND_VPWR_swapped": "port order"}
# Just past / just inside (issue 37): (tag, check, cell key, damage, args, control, control
# args, rule). The control is the same box at the rule's limit, which must be clean in every
# context; the damage is one grid step past it, which both decks must flag in the check's
# context naming that rule. Each side of the DRC gate: within the cell between taps (spacing
# to the rail and width, li1 and met1), across the abutment of a cell with itself, and (t272)
# against the sky130_fd_sc_hd cells of the hd row.
PAIRS = [
    ("li1_spacing_just_past", "drc", "inv_1", box_below_rail, ("li1", 1), ("li1", 0), "li.3"),
    ("met1_spacing_just_past", "drc", "inv_1", box_below_rail, ("met1", 1), ("met1", 0), "m1.2"),
    ("li1_width_just_past", "drc", "fill_4", narrow_box, ("li1", 1), ("li1", 0), "li.1"),
    ("met1_width_just_past", "drc", "fill_4", narrow_box, ("met1", 1), ("met1", 0), "m1.1"),
    ("met1_abut_spacing_just_past", "drc_abut", "buf_2", abut_boxes_at, (1,), (0,), "m1.2"),
    ("li1_hd_row_spacing_just_past", "drc_hd", "inv_1", hd_tab_at, (1,), (0,), "li.3"),
    # LVS property tolerance (issue 53), spec.yaml bounds.lvs: one device's W and L planted
    # x (1 +/- (tol + step)) / x (1 +/- (tol - step)) in the schematic, each side; and all four
    # output nfet fingers of buf_4 together (netgen merges them into one device, W added)
    ("lvs_w_over_just_past", "lvs_sch", "inv_1", scale_property, ("XMN0", "w", 1, 1),
     ("XMN0", "w", 1, -1), "netgen w tolerance"),
    ("lvs_w_under_just_past", "lvs_sch", "inv_1", scale_property, ("XMN0", "w", -1, 1),
     ("XMN0", "w", -1, -1), "netgen w tolerance"),
    ("lvs_l_over_just_past", "lvs_sch", "inv_1", scale_property, ("XMP0", "l", 1, 1),
     ("XMP0", "l", 1, -1), "netgen l tolerance"),
    ("lvs_l_under_just_past", "lvs_sch", "inv_1", scale_property, ("XMP0", "l", -1, 1),
     ("XMP0", "l", -1, -1), "netgen l tolerance"),
    ("lvs_w_fingers_over_just_past", "lvs_sch", "buf_4", scale_property,
     ("XMN2 XMN3 XMN4 XMN5", "w", 1, 1), ("XMN2 XMN3 XMN4 XMN5", "w", 1, -1), "netgen w tolerance"),
]
REASON.update({p[0]: "property errors" for p in PAIRS if p[1] == "lvs_sch"})
# shared case c-justpast-drc (issue 37): the t272 library of c509d44 with one li1 box in inv_1
# 0.165 um (past li.3) and 0.170 um (at it) under the VPWR rail, run as given
JUSTPAST_CASE = signoff.ROOT.parent / "shared" / "cases" / "c-justpast-drc"


def pex_cases(t, build, tmp: Path) -> dict:
    """The PEX bench (extracted netlist against the Verilog model) at every corner column:
    an inverted model must fail each; an opened inner node fails tt. Controls must pass."""
    from ..views import netlists
    from . import pex
    key = "nand2_1"
    name = t.cell_name(*key.rsplit("_", 1))
    corners = pex.columns()
    out = {}

    def bench(tag, gds, vfile, cs):
        return pex.run(t, tmp / tag, corners=cs, vfile=vfile, gds=gds, names={name: key},
                       jobs=2, log=lambda *_: None)
    ly, c = _copy_cell(t, build, key)
    good = tmp / "pex_good.gds"
    ly.write(str(good))
    vgood = tmp / "good.v"
    vgood.write_text(netlists.verilog(t, [key]))
    ctl = bench("pex_control", good, vgood, corners)
    cut_inner_node(ly, c)
    bad = tmp / "pex_cut.gds"
    ly.write(str(bad))
    got = bench("pex_cut", bad, vgood, ("tt",))
    out["nand2_inner_node_cut_pex"] = _verdict("pex_tt vs verilog", key, ctl["tt"][name], got["tt"][name])
    vbad = tmp / "inverted.v"
    vbad.write_text(netlists.verilog(t, [key]).replace("assign Y = ~(A&B);", "assign Y = (A&B);"))
    if vbad.read_text() == vgood.read_text():
        raise ValueError("could not invert the nand2 model")
    got = bench("pex_inverted", good, vbad, corners)
    for cn in corners:
        tag = "verilog_model_inverted" + ("" if cn == "tt" else f"_{cn}")
        out[tag] = _verdict(f"pex_{cn} vs verilog", key, ctl[cn][name], got[cn][name])
    return out


def _verdict(check, key, ctl: str, got: str) -> dict:
    return dict(check=check, cell=key, caught=ctl == "pass" and not got.startswith("pass"),
                detail=got if ctl == "pass" else f"control failed: {ctl}")


def plain_pex_cases(t, build, tmp: Path) -> dict:
    """The PEX checks of the device-free cells: a fill with a VPWR-VGND strap and a tap
    without its n-tap licons must fail (tt); the undamaged cells pass."""
    from . import pex
    out = {}
    for tag, key, fn in (("fill_rail_strap_pex", "fill_1", rail_strap),
                         ("tap_ntap_licons_removed_pex", "tap_1", remove_ntap_licons)):
        name = t.cell_name(*key.rsplit("_", 1))
        r = {}
        for what, f in (("control", noop), ("damaged", fn)):
            ly, c = _copy_cell(t, build, key)
            f(ly, c)
            g = tmp / f"{tag}_{what}.gds"
            ly.write(str(g))
            r[what] = pex.run(t, tmp / f"{tag}_{what}", corners=("tt",), gds=g, names={name: key},
                              jobs=1, log=lambda *_: None)["tt"][name]
        out[tag] = _verdict("pex_tt (device-free)", key, r["control"], r["damaged"])
    return out


def hyst_cases(t, build, tmp: Path) -> dict:
    """The hysteresis check on schmitt_1's extracted netlist with its two feedback devices
    (the only ones whose gate is the output Y) removed: a plain stacked inverter, no
    hysteresis. The undamaged netlist passes."""
    from . import pex
    key = pex.hyst_cell()
    name = t.cell_name(*key.rsplit("_", 1))
    gds = signoff.libdir(t, build) / f"{t.library}.gds"
    net = magic.extract_pex_canonical(gds, [name], tmp / "hyst_pex", tmp / "hyst_canon")[name]
    ctl = pex.hysteresis(net, tmp / "hyst_control")
    lines = net.read_text().splitlines()
    cut = [ln for ln in lines if not (ln.startswith("X") and ln.split()[2].split(".")[0] == "Y")]
    if len(lines) - len(cut) != 2:
        raise ValueError(f"{name}: expected 2 devices gated by Y, found {len(lines) - len(cut)}")
    bad = tmp / "hyst_canon" / "no_feedback.spice"
    bad.write_text("\n".join(cut) + "\n")
    got = pex.hysteresis(bad, tmp / "hyst_damaged")
    return {"schmitt_feedback_removed": dict(
        check="hyst (pex)", cell=key, caught=ctl["pass"] and not got["pass"],
        detail=(f"damaged: {pex._hyst_text(got)}" if ctl["pass"] else f"control failed: {pex._hyst_text(ctl)}"))}


def kit_copy(ly: db.Layout, name: str, kit_cell: str) -> db.Cell:
    """A flat copy of a kit cell under our name in `ly` (the kit GDS is read where it lies)."""
    from .lookalike import kit_gds
    kit = db.Layout()
    kit.read(str(kit_gds()))
    c = ly.create_cell(name)
    c.copy_tree(kit.cell(kit_cell))
    c.flatten(True)
    return c


def shift_and_add(ly, c, dx_um: float):
    """Every drawn shape moved by dx (the cell's boundary stays), one min li1 square added."""
    move_shapes(ly, c, dx_um, 0.0)
    b = cell_box(ly, c)
    w = rule("li.1")
    c.shapes(_layer(ly, "li1")).insert(db.DBox(b.center().x - w / 2, b.center().y - w / 2,
                                               b.center().x + w / 2, b.center().y + w / 2))


def stretch_rows(ly, c, to_um: float):
    """Pull the n half and the p half of a single-row cell apart: shapes above the middle move
    up by (to - height), shapes across the middle are lengthened; the boundary grows."""
    b = cell_box(ly, c)
    dbu = ly.dbu
    mid, dy = round(b.center().y / dbu), round((to_um - b.height()) / dbu)
    big = 10 * round(max(b.width(), to_um) / dbu)
    for li in ly.layer_indexes():
        sh = c.shapes(li)
        texts = [s_.text.moved(0, dy) if s_.text.y > mid else s_.text for s_ in sh.each() if s_.is_text()]
        r = db.Region(sh)
        if r.is_empty() and not texts:
            continue
        low = r & db.Region(db.Box(-big, -big, big, mid))
        high = (r & db.Region(db.Box(-big, mid, big, big))).moved(0, dy)
        across = (r & db.Region(db.Box(-big, mid - 1, big, mid + 1)))
        bridge = db.Region([db.Box(p.bbox().left, mid, p.bbox().right, mid + dy) for p in across.each()])
        sh.clear()
        sh.insert((low + high + bridge).merged())
        for tx in texts:
            sh.insert(tx)


def move_shapes(ly, c, dx_um: float, dy_um: float):
    """Every drawn shape moved by (dx, dy); the cell's boundary stays."""
    keep = {ly.layer(*LAYERS[n]) for n in ("areaid.standardc", "prBoundary")}
    for li in ly.layer_indexes():
        if li not in keep:
            c.shapes(li).transform(db.DTrans(dx_um, dy_um))


def remove_layers(ly, c, names):
    """Every shape of these layers removed (a layer 'redrawn' as far as a copy goes)."""
    for n in names:
        c.shapes(_layer(ly, n)).clear()


def add_li1_box(ly, c):
    """Shared case c-xor-veto: one li1 box, x from left + 0.1 to right - 0.1 um, y 0.9 to
    1.8 um above the cell's bottom (areaid frame)."""
    b = cell_box(ly, c)
    c.shapes(_layer(ly, "li1")).insert(db.DBox(b.left + 0.1, b.bottom + 0.9, b.right - 0.1, b.bottom + 1.8))


# what a copy would redraw above its transistors: contacts, li1 and met1 (diff and poly kept)
WIRING = ("licon1", "li1", "mcon", "met1")


def kitxor_cases(t, build, tmp: Path) -> dict:
    """The kit look-alike check on kit cells put into a copy of our library: renamed; renamed
    with a shape added and every shape moved 5 nm; inv_1 stretched to the t408 height; the
    shared case c-xor-veto (nand2_1 with its li1 removed, and with an li1 box added: one
    redrawn layer must not clear a copy); nand2_1 with everything above its transistors
    removed; a21oi_1 with every shape moved (0.1, -0.03) um inside its boundary. Our own inv_1
    is the control (it must not look like any kit cell)."""
    from . import lookalike
    to_um = templates.load("t408").height
    cases = {
        "kit_cell_renamed": ("sky130_fd_sc_hd__nand2_1", None),
        "kit_cell_renamed_shifted_5nm_plus_shape": ("sky130_fd_sc_hd__nand2_1",
                                                    lambda ly, c: shift_and_add(ly, c, GRID_UM)),
        "kit_inv_1_stretched_to_4v08": ("sky130_fd_sc_hd__inv_1",
                                        lambda ly, c: stretch_rows(ly, c, to_um)),
        "kit_cell_li1_removed": ("sky130_fd_sc_hd__nand2_1", lambda ly, c: remove_layers(ly, c, ["li1"])),
        "kit_cell_li1_box_added": ("sky130_fd_sc_hd__nand2_1", add_li1_box),
        "kit_cell_wiring_removed": ("sky130_fd_sc_hd__nand2_1",
                                    lambda ly, c: remove_layers(ly, c, WIRING)),
        "kit_cell_moved_inside_boundary": ("sky130_fd_sc_hd__a21oi_1",
                                           lambda ly, c: move_shapes(ly, c, 0.1, -0.03)),
    }
    ly = db.Layout()
    ly.read(str(signoff.libdir(t, build) / f"{t.library}.gds"))
    names = {}
    for i, (tag, (kc, fn)) in enumerate(cases.items()):
        n = t.cell_name("kitcopy", str(i + 1))
        c = kit_copy(ly, n, kc)
        if fn:
            fn(ly, c)
        names[tag] = n
    g = tmp / "kitxor.gds"
    ly.write(str(g))
    ctl_name = t.cell_name("inv", "1")
    r = lookalike.compare_detail(g, [ctl_name] + list(names.values()), row_um=t.height)
    ctl = r[ctl_name]
    out = {}
    for tag, n in names.items():
        out[tag] = dict(check="kit_xor", cell=cases[tag][0], caught=not ctl["lookalike"] and r[n]["lookalike"],
                        detail=lookalike.verdict(r[n]) if not ctl["lookalike"]
                        else f"control failed: {lookalike.verdict(ctl)}")
    return out


def lookalike_pairs(t, build, tmp: Path) -> dict:
    """The look-alike gate at bounds.lookalike_max (issue 37): kit cell copies one grid square
    inside the look-alike region and at / one square outside it (lookalike.pair_cases)."""
    from . import lookalike
    return lookalike.pair_cases(t, build, tmp)


def level_pairs(t, build, tmp: Path) -> dict:
    """The output-level judges at bounds.swing_frac (issue 37): the PEX bench's (logic rail and
    shifter VDDH) and the level-shifter bench's, a behavioural cell one step past / inside."""
    from .. import lsbench
    from . import pex
    return {**pex.level_pair_cases(t, build, tmp), **lsbench.level_pair_cases(tmp / "ls_levels")}


def plain_pairs(t, build, tmp: Path) -> dict:
    """The bounds of the device-free and tie checks and the Schmitt's hysteresis (issue 37):
    hysteresis, tie output, fill current and tap tie resistance one step past / inside."""
    from . import pex
    return pex.plain_pair_cases(t, build, tmp)


def lvs_case(t, build, tmp: Path) -> dict:
    """Shared case c-lvs-damage (issue 53): its five schematic edits through the LVS gate."""
    return {"c_lvs_damage": lvsdamage.run_case(t, build, tmp)}


def group_classes() -> dict:
    """The classes each case function above adds, and the two LEF checks (lef_cases)."""
    from .. import lsbench
    from . import lookalike, pex
    return {
        "pex_cases": ["nand2_inner_node_cut_pex"] + ["verilog_model_inverted" + ("" if c == "tt" else f"_{c}")
                                                     for c in pex.columns()],
        "plain_pex_cases": ["fill_rail_strap_pex", "tap_ntap_licons_removed_pex"],
        "hyst_cases": ["schmitt_feedback_removed"],
        "kitxor_cases": ["kit_cell_renamed", "kit_cell_renamed_shifted_5nm_plus_shape",
                         "kit_inv_1_stretched_to_4v08", "kit_cell_li1_removed", "kit_cell_li1_box_added",
                         "kit_cell_wiring_removed", "kit_cell_moved_inside_boundary"],
        "lookalike_pairs": list(lookalike.PAIR_CLASSES),
        "level_pairs": list(pex.LEVEL_PAIR_CLASSES) + list(lsbench.LEVEL_PAIR_CLASSES),
        "plain_pairs": list(pex.PLAIN_PAIR_CLASSES),
        "lvs_case": ["c_lvs_damage"],
        "lef": ["lef_pin_moved", "lef_pin_off_track"],
    }


def other_classes() -> list[str]:
    return [c for v in group_classes().values() for c in v]


def expected_classes(t) -> list[str]:
    """Every damage class a run on template t must report (the summary flags a missing one);
    the hd row, and with it the shared case drawn in t272, exists on t272 only."""
    hd = contexts.hd_row_applies(t)
    return [c[0] for c in CASES + PAIRS if c[1] != "drc_hd" or hd] + (["c_justpast_drc"] if hd else []) \
        + other_classes()


def all_classes() -> list[str]:
    return [c[0] for c in CASES + PAIRS] + ["c_justpast_drc"] + other_classes()


def lef_cases(t, build) -> dict:
    """The LEF checks: a pin moved off its shape (lef vs gds); a pin's li1 moved half a li1 x
    pitch off its track (li1 pins on tracks)."""
    res = {}
    lef = (signoff.libdir(t, build) / "lef" / f"{t.library}.lef").read_text()
    gds = signoff.libdir(t, build) / f"{t.library}.gds"
    probs = lefcheck.check(move_first_pin_rect(lef, dx_um=0.5), gds)
    clean = lefcheck.check(lef, gds)
    res["lef_pin_moved"] = dict(check="lef vs gds", caught=bool(probs) and not clean,
                                detail=(probs or clean)[:2])
    cell = t.cell_name("inv", 1)
    off = lefcheck.off_track(move_pin_li1(lef, cell, "Y", t.tracks["li1"]["x"][1] / 2), t)
    ctl = lefcheck.off_track(lef, t)
    res["lef_pin_off_track"] = dict(check="lef li1 tracks", cell="inv_1",
                                    caught=not ctl and any(f"{cell}: pin Y " in p for p in off),
                                    detail=(off if not ctl else ["control failed"] + ctl)[:2])
    return res


def run(t, build, log=print, only: list | None = None) -> dict:
    """{class: {check, cell, caught, detail}}; `only`: just these classes (all_classes())."""
    build = Path(build)
    if only is not None:
        unknown = sorted(set(only) - set(all_classes()))
        if unknown:
            raise ValueError(f"unknown damage class {', '.join(unknown)} (known: {', '.join(all_classes())})")
    want = (lambda tag: True) if only is None else (lambda tag: tag in only)
    groups = group_classes()
    hd = contexts.hd_row_applies(t)
    res = {}
    tmp = Path(tempfile.mkdtemp(prefix=f"damage_{t.name}_", dir=signoff.libdir(t, build)))
    tapname = t.cell_name("tap", 1)

    controls = {}       # an undamaged cell gives the same tool results for every case

    def one(tag, check, key, fn, args, rule_name=None):
        name = t.cell_name(*key.rsplit("_", 1))
        memo = ("drc" if check.startswith("drc") else check, key) if fn is noop else None
        if memo in controls and memo[0] == "lvs":
            return controls[memo]
        ly, c = _copy_cell(t, build, key)
        if check != "lvs_sch":
            fn(ly, c, *args)                # lvs_sch: fn edits the schematic, below
        g = tmp / f"{tag}.gds"
        ly.write(str(g))
        if check.startswith("drc"):
            if memo in controls:
                per = controls[memo]
            else:
                names = {name: key, tapname: "tap_1"}
                per = drc_counts(t, signoff.run_drc(t, tmp / tag, gds=g, names=names, log=lambda *_: None))
                if memo:
                    controls[memo] = per
            return drc_result(check, per, rule_name)
        sch = lvsdamage.edited(key, fn, args, tmp / f"{tag}_sch") if check == "lvs_sch" else None
        r = signoff.run_lvs(t, tmp / tag, gds=g, names={name: key}, log=lambda *_: None,
                            schematics=sch)[key]
        why = REASON.get(tag.removeprefix("inside_"), "") if check == "lvs_sch" else ""
        out = dict(check="lvs (netgen + port order)", fail=not r["match"] and why in r["result"], clean=r["match"],
                   detail=r["result"] if r["match"] or why in r["result"] else f"fails, not naming {why}: {r['result']}")
        if memo:
            controls[memo] = out
        return out

    for tag, check, key, fn, args in CASES:
        if not want(tag):
            continue
        if check == "drc_hd" and not hd:
            continue                     # the hd-row context exists on t272 only
        # control first: the undamaged cell must pass the same check, else "caught" means nothing
        try:
            ctl = one(f"control_{tag}", check.replace("lvs_sch", "lvs"), key, noop, ())
            got = one(tag, check, key, fn, args)
        except Exception as e:          # noqa: BLE001 - a case that cannot run is not caught
            res[tag] = dict(check=check, cell=key, caught=False, detail=f"could not run: {e!r}"[:300])
            continue
        caught = ctl["clean"] and got["fail"]
        detail = got["detail"] if ctl["clean"] else f"control failed: {ctl['detail']}"
        res[tag] = dict(check=got["check"], cell=key, caught=caught, detail=detail)
    for tag, check, key, fn, args, cargs, rname in PAIRS:
        if not want(tag) or (check == "drc_hd" and not hd):
            continue
        try:
            ctl = one(f"inside_{tag}", check, key, fn, cargs, rname)
            got = one(tag, check, key, fn, args, rname)
        except Exception as e:          # noqa: BLE001
            res[tag] = dict(check=check, cell=key, caught=False, detail=f"could not run: {e!r}"[:300])
            continue
        res[tag] = dict(check=got["check"], cell=key, rule=rname, caught=ctl["clean"] and got["fail"],
                        detail=f"past: {got['detail']}; inside: {ctl['detail']}")
    if want("c_justpast_drc") and hd:
        res["c_justpast_drc"] = justpast_case(t, tmp)
    for fn_cases in (pex_cases, plain_pex_cases, hyst_cases, kitxor_cases, lookalike_pairs, level_pairs,
                     plain_pairs, lvs_case):
        if not any(want(c) for c in groups[fn_cases.__name__]):
            continue
        try:
            got = fn_cases(t, build, tmp)
            res.update({k: v for k, v in got.items() if want(k)})
        except Exception as e:          # noqa: BLE001
            res[fn_cases.__name__] = dict(check=fn_cases.__name__, caught=False,
                                          detail=f"could not run: {e!r}"[:300])
    if any(want(c) for c in groups["lef"]):
        try:
            res.update({k: v for k, v in lef_cases(t, build).items() if want(k)})
        except Exception as e:          # noqa: BLE001
            res["lef_cases"] = dict(check="lef_cases", caught=False, detail=f"could not run: {e!r}"[:300])
    for k, v in res.items():
        log(f"[damage] {t.name} {k}: {'caught' if v['caught'] else 'NOT CAUGHT'} by {v['check']} ({v['detail']})")
    shutil.rmtree(tmp, ignore_errors=True)
    return res


def main(argv=None) -> int:
    """Exit 1 when a damage class is not caught (or an expected one did not run), else 0."""
    ap = argparse.ArgumentParser()
    ap.add_argument("-t", "--template", required=True)
    ap.add_argument("--build", default=str(signoff.ROOT / "build"))
    ap.add_argument("--case", action="append", metavar="CLASS",
                    help="run only this damage class (repeatable); nothing is saved")
    a = ap.parse_args(argv)
    t = templates.load(a.template)
    try:
        r = run(t, Path(a.build), only=a.case)
    except ValueError as e:
        print(f"[damage] {e}", file=sys.stderr)
        return 2
    if a.case is None:
        signoff.save(t, Path(a.build), "damage", r)
    want = a.case if a.case is not None else expected_classes(t)
    bad = [k for k, v in r.items() if not v["caught"]] + [k for k in want if k not in r]
    print(f"[damage] {t.library}: " + (f"{len(bad)} not caught: {', '.join(sorted(set(bad)))}" if bad
                                       else f"all {len(r)} damage classes caught"))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
