"""Threshold layers (lvtn, hvtp) of a single-height cell on a row template.

Any mix of the kit's 1.8 V flavours (tech.DEVICES) must abut any other cell, in any order,
flipped or not, without a Vt rule between them. Two decks check them: KLayout (lvtn.1a,
lvtn.2, hvtp.1, hvtp.2: 0.38 width and spacing, so two Vt shapes that only touch at a
corner fail) and Magic (gate to gate: lvt to non-lvt 0.36, lvt to hvt 0.74, hvt to other
pfets 0.36, 0.415 along S/D). The layer rules themselves (periphery rules) are the ones
drawn to here: enclosure lvtn.4b, spacing to another flavour's gate lvtn.3a_layer /
hvtp.4_layer, lvtn to hvtp lvtn.9. The scheme (docs/templates.md, "Threshold flavours"):

n half, templates with `lvtn_n_band` (every cell carries lvtn over [0, W] x [0, ndiff.hi
+ lvtn.4b], so bands of abutting and flipped cells merge): a non-lvt nfet sits in a NOTCH
cut from the band's top down to a lvtn.1a strip that stays along the VGND edge. The strip
runs the full width of every cell, so around any cell corner on a VGND rail all four
quadrants carry lvtn: no two cells ever meet corner to corner. The notch clears the gates
by lvtn.3a_layer, reaches a side edge when closer to it than lvtn.1a (a neighbour's band
then ends at the notch, lvtn.3a_layer from the gate since gates sit poly.7 + difftap.3/2
inside), and notches closer than lvtn.2 merge. So a non-lvt nfet's diffusion must start
`svt_floor` = lvtn.1a + lvtn.3a_layer above VGND; the retargeter lifts the cell's n band
by what that takes.

p half (no band): hvt and lvt pfets get ISLANDS, their strip's gates enclosed by lvtn.4b
(= hvtp.3), islands of one layer closer than its spacing rule merged, every island at least
EDGE_KEEP (half of lvtn.2 = hvtp.2 = lvtn.9) inside each side edge and the VPWR edge, so
islands of any two cells are at least 0.38 apart whatever their layers, and lvtn.9 (hvtp)
or lvtn.2 (lvtn) above the n band. A flavoured pfet's diffusion must lie in `p_window`.
"""
from __future__ import annotations

import klayout.db as db

from .tech import DEVICES, RuleError, rule

EDGE_KEEP = rule("lvtn.2") / 2      # = hvtp.2 / 2 = lvtn.9 / 2


class VtError(RuleError):
    pass


def band_top(t) -> float | None:
    """Top of the template's n-half lvtn band, or None when it has none."""
    return round(t.ndiff.hi + rule("lvtn.4b"), 4) if t.lvtn_n_band else None


def svt_floor(t) -> float:
    """Lowest diffusion bottom of a non-lvt nfet on template t (0 without a band)."""
    return round(rule("lvtn.1a") + rule("lvtn.3a_layer"), 4) if t.lvtn_n_band else 0.0


def p_window(t) -> tuple[float, float]:
    """(lowest bottom, highest top) of a flavoured (hvt or lvt) pfet's diffusion."""
    e = rule("lvtn.4b")
    top = band_top(t)
    lo = t.pdiff.lo if top is None else max(t.pdiff.lo, round(top + rule("lvtn.9") + e, 4))
    return lo, round(t.height - EDGE_KEEP - e, 4)


def vt_of(device: str) -> str | None:
    return DEVICES[device]["vt"]


def _gate_boxes(strips, dbu):
    """[(row, device, db.Box of one gate)] of the strips (row, device, DBox, [(x, L)])."""
    out = []
    for row, dev, box, gates in strips:
        for x, l in gates:
            out.append((row, dev, db.DBox(x - l / 2, box.bottom, x + l / 2, box.top).to_itype(dbu)))
    return out


def _merge_close(boxes: list, space: int) -> list:
    """Boxes (db.Box) closer than `space` (euclidean) replaced by their bounding box, until
    none are (two Vt shapes of one layer either merge or keep the spacing rule)."""
    boxes = list(boxes)
    changed = True
    while changed:
        changed = False
        for i in range(len(boxes)):
            for j in range(i + 1, len(boxes)):
                a, b = boxes[i], boxes[j]
                dx = max(0, b.left - a.right, a.left - b.right)
                dy = max(0, b.bottom - a.top, a.bottom - b.top)
                if dx * dx + dy * dy < space * space:
                    boxes[i] = a + b
                    del boxes[j]
                    changed = True
                    break
            if changed:
                break
    return boxes


def layers(t, width: float, strips: list, dbu: float, name: str) -> dict:
    """{"lvtn": Region, "hvtp": Region} of a single-height cell of `width` on template t
    whose transistor strips are [(row "n"/"p", device, DBox diffusion, [(gate x, L)])], in
    the target's coordinates. Raises VtError (one line, naming the cell and the rule) when a
    strip cannot get its flavour this way."""
    I = lambda v: round(v / dbu)   # noqa: E731,E741
    W, H = I(width), I(t.height)
    e, keep = I(rule("lvtn.4b")), I(EDGE_KEEP)
    gates = _gate_boxes(strips, dbu)
    out = {"lvtn": db.Region(), "hvtp": db.Region()}
    top = band_top(t)
    # ---- n half
    if top is not None:
        strip_h, m = I(rule("lvtn.1a")), I(rule("lvtn.3a_layer"))
        spans = []
        for row, dev, box, gs in strips:
            if row != "n" or vt_of(dev) == "lvtn":
                continue
            if box.bottom < svt_floor(t) - 1e-9:
                raise VtError(f"cell {name}: {dev} diffusion at y={box.bottom:.3f} um is below "
                              f"{svt_floor(t)} um, the lvtn.1a strip plus lvtn.3a under the n band "
                              f"of {t.name}")
            spans.append([I(gs[0][0] - gs[0][1] / 2) - m, I(gs[-1][0] + gs[-1][1] / 2) + m])
        spans.sort()
        merged = []
        for a, b in spans:      # a band piece narrower than lvtn.1a between notches goes
            if merged and a - merged[-1][1] < I(rule("lvtn.1a")):
                merged[-1][1] = max(merged[-1][1], b)
            else:
                merged.append([a, b])
        band = db.Region(db.Box(0, 0, W, I(top)))
        for a, b in merged:
            a = 0 if a < I(rule("lvtn.1a")) else a
            b = W if W - b < I(rule("lvtn.1a")) else b
            band -= db.Region(db.Box(a, strip_h, b, I(top)))
        out["lvtn"] += band
    else:
        for row, dev, box, gs in strips:
            if row == "n" and vt_of(dev) == "lvtn":
                out["lvtn"] += db.Region(db.Box(I(gs[0][0] - gs[0][1] / 2) - e, I(box.bottom) - e,
                                                I(gs[-1][0] + gs[-1][1] / 2) + e, I(box.top) + e))
    # ---- p half: islands
    plo, phi = p_window(t)
    isl = {"lvtn": [], "hvtp": []}
    for row, dev, box, gs in strips:
        vt = vt_of(dev)
        if row != "p" or vt is None:
            continue
        if box.bottom < plo - 1e-9 or box.top > phi + 1e-9:
            raise VtError(f"cell {name}: {dev} diffusion y {box.bottom:.3f}..{box.top:.3f} um is "
                          f"outside {plo}..{phi} um, where its {vt} island keeps lvtn.9 from the "
                          f"n band and half of {vt}.2 from the VPWR edge on {t.name}")
        isl[vt].append(db.Box(I(gs[0][0] - gs[0][1] / 2) - e, I(box.bottom) - e,
                              I(gs[-1][0] + gs[-1][1] / 2) + e, I(box.top) + e))
    for vt, boxes in isl.items():
        for b in _merge_close(boxes, I(rule(f"{vt}.2"))):
            if b.left < keep or b.right > W - keep or b.top > H - keep:
                raise VtError(f"cell {name}: {vt} island {b.to_dtype(dbu)} comes closer than "
                              f"{EDGE_KEEP} um (half of {vt}.2) to the cell edge")
            out[vt] += db.Region(b)
    for vt in out:
        out[vt] = out[vt].merged()
    _check(out, gates, dbu, name)
    return out


def _check(out: dict, gates: list, dbu: float, name: str) -> None:
    """The layer rules, inside the cell: enclosure of own gates, spacing to other gates,
    lvtn to hvtp, width and spacing of each layer."""
    I = lambda v: round(v / dbu)   # noqa: E731,E741
    lv, hv = out["lvtn"], out["hvtp"]
    for row, dev, g in gates:
        gr = db.Region(g)
        vt = vt_of(dev)
        for layer, reg, sp in (("lvtn", lv, "lvtn.3a_layer"), ("hvtp", hv, "hvtp.4_layer")):
            if vt == layer:
                if not (gr.sized(I(rule("lvtn.4b"))) - reg).is_empty():
                    raise VtError(f"cell {name}: {dev} gate at {g.to_dtype(dbu)} is not enclosed "
                                  f"by {layer} by lvtn.4b ({rule('lvtn.4b')} um)")
            elif not (gr.sized(I(rule(sp)) - 1) & reg).is_empty():
                raise VtError(f"cell {name}: {dev} gate at {g.to_dtype(dbu)} is closer than {sp} "
                              f"({rule(sp)} um) to {layer}")
    if not (lv & hv).is_empty() or lv.separation_check(hv, I(rule("lvtn.9"))).count():
        raise VtError(f"cell {name}: lvtn and hvtp closer than lvtn.9 ({rule('lvtn.9')} um)")
    for layer, reg in out.items():
        if reg.width_check(I(rule(f"{layer}.1" if layer == "hvtp" else "lvtn.1a"))).count() or \
                reg.space_check(I(rule(f"{layer}.2"))).count():
            raise VtError(f"cell {name}: {layer} narrower or closer than {rule('lvtn.2')} um "
                          f"({layer}.1/{layer}.2) after its notches and islands")
