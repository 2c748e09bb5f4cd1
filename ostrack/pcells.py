"""Our PCells, drawn with klayout.db: fingered FET, tap, contact row, rail.

Each PCell is a plain function that draws into a db.Cell (used by the generator and the
retargeter) plus a thin db.PCellDeclarationHelper wrapper so that the same code opens in
the KLayout GUI as library `ostrack`. Units: um; parameters carry `_um` in their names.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import klayout.db as db

from .tech import DEVICES, GRID_UM, LAYERS, MIN_L_UM, RULES, RuleError, need, rule, snap, snap_up

LICON = rule("licon.1")
MCON = rule("ct.1")
GATE_SIDES = ("top", "bottom", "none")
TAP_KINDS = ("n", "p")


# ---------------------------------------------------------------------------- checks
# Every drawing function checks all of its parameters before it draws anything, so a
# RuleError leaves the target cell as it was (empty for a PCell variant).
def num(v, what: str) -> float:
    """A finite number, or a RuleError naming the parameter."""
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise RuleError(f"{what} = {v!r} is not a number")
    return float(v)


def on_grid(v: float, what: str, grid: float = GRID_UM) -> None:
    if abs(v / grid - round(v / grid)) > 1e-6:
        raise RuleError(f"{what} = {v:g} um is off the kit's {GRID_UM} um manufacturing grid")


def need_area(area_um2: float, rule_name: str, what: str) -> None:
    """Like tech.need, for an area (um^2)."""
    if area_um2 + 1e-9 < rule(rule_name):
        raise RuleError(f"{what} = {area_um2:.4f} um^2 is below {rule_name} "
                        f"({RULES[rule_name][1]}: {rule(rule_name):g} um^2)")


def choice(v, allowed: tuple, what: str) -> None:
    if v not in allowed:
        raise RuleError(f"{what} = {v!r}: use one of {', '.join(map(str, allowed))}")


def layer(ly: db.Layout, name: str) -> int:
    ln, dt = LAYERS[name]
    return ly.layer(ln, dt)


def box(cell: db.Cell, name: str, x1: float, y1: float, x2: float, y2: float) -> db.DBox:
    b = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    if b.width() <= 0 or b.height() <= 0:
        return b
    cell.shapes(layer(cell.layout(), name)).insert(b)
    return b


def label(cell: db.Cell, name: str, text: str, x: float, y: float) -> None:
    cell.shapes(layer(cell.layout(), name)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


# ---------------------------------------------------------------------------- contacts
def licon_stack_y(y_lo_um: float, y_hi_um: float, enclosure_um: float) -> list[float]:
    """Bottoms of licon squares stacked at licon.1+licon.2 pitch inside [y_lo, y_hi],
    enclosed by `enclosure_um` at both ends; centred in the room left over."""
    pitch = LICON + rule("licon.2")
    room = (y_hi_um - y_lo_um) - 2 * enclosure_um
    n = int(math.floor((room + rule("licon.2")) / pitch + 1e-9))   # not //: 0.34 // 0.34 can be 0
    if n < 1:
        return []
    used = n * LICON + (n - 1) * rule("licon.2")
    y0 = snap(y_lo_um + enclosure_um + (room - used) / 2)
    return [round(y0 + i * pitch, 4) for i in range(n)]


def contact_row_ys(x_um: float, y_lo_um: float, y_hi_um: float, base: str = "diff",
                   enclosure_um: float | None = None) -> list[float]:
    """Check a contact row's parameters; the bottoms of its licons (draws nothing)."""
    choice(base, ("diff", "tap"), "contact row base")
    x_um, y_lo_um, y_hi_um = (num(v, f"contact row {k}") for k, v in
                              (("x", x_um), ("y_lo", y_lo_um), ("y_hi", y_hi_um)))
    on_grid(x_um, "contact row x")
    enc_rule = "licon.7" if base == "tap" else "licon.5c"
    enc = rule(enc_rule) if enclosure_um is None else num(enclosure_um, "contact row enclosure")
    need(enc, enc_rule, f"contact row {base} enclosure of licon")
    ys = licon_stack_y(y_lo_um, y_hi_um, enc)
    if not ys:
        raise RuleError(f"contact row at x={x_um:.3f}: {y_hi_um - y_lo_um:.3f} um of {base} "
                        f"holds no licon with {enc:g} um enclosure (licon.1 + 2 x {enc_rule} = "
                        f"{LICON + 2 * enc:.3f} um)")
    return ys


def contact_row(cell: db.Cell, x_um: float, y_lo_um: float, y_hi_um: float, *,
                base: str = "diff", enclosure_um: float | None = None,
                li_lo_um: float | None = None, li_hi_um: float | None = None) -> dict:
    """A vertical row of licon on `base` (diff/tap) at centre x, with its li1 strap.

    The strap encloses the end contacts by li.5 in y (0 in x, which li.5 allows on one
    pair of sides). li_lo/li_hi stretch the strap (to a rail, or up to an mcon)."""
    ys = contact_row_ys(x_um, y_lo_um, y_hi_um, base, enclosure_um)
    for v, k in ((li_lo_um, "li_lo"), (li_hi_um, "li_hi")):
        if v is not None:
            num(v, f"contact row {k}")
    h = LICON / 2
    for y in ys:
        box(cell, "licon1", x_um - h, y, x_um + h, y + LICON)
    lo = ys[0] - rule("li.5")
    hi = ys[-1] + LICON + rule("li.5")
    if li_lo_um is not None:
        lo = min(lo, li_lo_um)
    if li_hi_um is not None:
        hi = max(hi, li_hi_um)
    box(cell, "li1", x_um - h, lo, x_um + h, hi)
    return dict(x=x_um, licon_y=ys, li=(lo, hi))


def mcon_pad(cell: db.Cell, x_um: float, y_um: float, horizontal: bool = True) -> db.DBox:
    """mcon with its met1 landing: m1.4 all round, m1.5 on one pair of opposite sides."""
    h = MCON / 2
    box(cell, "mcon", x_um - h, y_um - h, x_um + h, y_um + h)
    a, b = h + rule("m1.5"), h + rule("m1.4")
    if not horizontal:
        a, b = b, a
    return box(cell, "met1", x_um - a, y_um - b, x_um + a, y_um + b)


def via_pad(cell: db.Cell, x_um: float, y_um: float) -> None:
    """via (met1-met2) with met1/met2 landings enclosing it on one pair of sides by via.5a/m2.5."""
    h = rule("via.1a") / 2
    box(cell, "via", x_um - h, y_um - h, x_um + h, y_um + h)
    a, b = h + rule("via.5a"), h + rule("via.4a")
    box(cell, "met1", x_um - a, y_um - b, x_um + a, y_um + b)
    a2, b2 = h + rule("m2.5"), h + rule("m2.4")
    box(cell, "met2", x_um - a2, y_um - b2, x_um + a2, y_um + b2)


# ---------------------------------------------------------------------------- FET
@dataclass
class FetGeom:
    diff: db.DBox
    gates_x: list
    sd_x: list


def check_fet(device: str, w_um: float, l_um: float, nf: int) -> None:
    if device not in DEVICES:
        raise RuleError(f"unknown device {device!r} (known: {', '.join(DEVICES)})")
    w_um, l_um = num(w_um, f"{device} W"), num(l_um, f"{device} L")
    need(w_um, "difftap.2", f"{device} W")
    need(l_um, "poly.1a", f"{device} L")
    lmin = MIN_L_UM.get(device)
    if lmin and l_um + 1e-9 < lmin:
        raise RuleError(f"{device} L = {l_um:g} um is below poly.1b ({lmin} um for this device)")
    if isinstance(nf, bool) or not isinstance(nf, int) or nf < 1:
        raise RuleError(f"{device}: fingers = {nf!r} must be a whole number, at least 1")
    for v, what in ((w_um, "W"), (l_um, "L")):
        if abs(v / 0.005 - round(v / 0.005)) > 1e-6:
            raise RuleError(f"{device} {what} = {v} um is off the 5 nm grid")


def sd_to_gate_um(l_um: float, contacted: bool = True) -> float:
    """Centre distance from a S/D column to the next gate centre."""
    if contacted:
        return snap(LICON / 2 + rule("licon.11") + l_um / 2)
    return snap(rule("poly.2") / 2 + l_um / 2)


def diff_end_um() -> float:
    """Distance from an end S/D contact centre to the diffusion edge (licon.5a in x; the
    y enclosure is kept at licon.5c so the rule's one-direction part is met in y)."""
    return snap(LICON / 2 + rule("licon.5a"))


def fet_diffusion(cell: db.Cell, device: str, w_um: float, l_um: list, x1_um: float,
                  x2_um: float, y0_um: float, gates_x: list, vt_layer: bool = True) -> db.DBox:
    """The device part of a fingered FET: one diffusion box from x1 to x2, W high, with a
    gate stripe (L wide, poly.8 endcaps) at each gates_x, and its Vt layer if asked."""
    for l in l_um:
        check_fet(device, w_um, l, len(gates_x))
    order = sorted(zip(gates_x, l_um))
    if order and (order[0][0] - order[0][1] / 2 - x1_um < rule("poly.7") - 1e-9
                  or x2_um - order[-1][0] - order[-1][1] / 2 < rule("poly.7") - 1e-9):
        raise RuleError(f"{device}: diffusion ends closer than poly.7 ({rule('poly.7')} um) to a gate")
    d = box(cell, "diff", x1_um, y0_um, x2_um, y0_um + w_um)
    for gx, l in zip(gates_x, l_um):
        box(cell, "poly", gx - l / 2, y0_um - rule("poly.8"), gx + l / 2,
            y0_um + w_um + rule("poly.8"))
    if vt_layer and DEVICES[device]["vt"] in ("lvtn", "hvtp"):
        e = rule("lvtn.4b")
        box(cell, DEVICES[device]["vt"], gates_x[0] - l_um[0] / 2 - e, y0_um - e,
            gates_x[-1] + l_um[-1] / 2 + e, y0_um + w_um + e)
    return d


def draw_fet_segment(cell: db.Cell, device: str, w_um: float, l_um, y0_um: float,
                     sd_x: list, gates_x: list, contacted: list, *,
                     contact_band: tuple | None = None, vt_layer: bool = True) -> FetGeom:
    """One diffusion strip with gates at gates_x and S/D columns at sd_x (len = gates+1).

    Poly here covers only the gate plus poly.8 endcaps; poly routing to the gate contact
    is drawn by the cell. contact_band limits where S/D licon may sit (y_lo, y_hi)."""
    ls = list(l_um) if isinstance(l_um, (list, tuple)) else [l_um] * len(gates_x)
    lo, hi = (y0_um, y0_um + w_um) if contact_band is None else contact_band
    lo, hi = max(lo, y0_um), min(hi, y0_um + w_um)
    for x, c in zip(sd_x, contacted):       # every contact row fits before anything is drawn
        if c:
            contact_row_ys(x, lo, hi)
    d = fet_diffusion(cell, device, w_um, ls, sd_x[0] - diff_end_um(), sd_x[-1] + diff_end_um(),
                      y0_um, gates_x, vt_layer=vt_layer)
    for x, c in zip(sd_x, contacted):
        if c:
            contact_row(cell, x, lo, hi)
    return FetGeom(d, list(gates_x), list(sd_x))


def check_fet_params(device: str, w_um: float, l_um: float, fingers: int, gate_contact: str,
                     share_left: bool = False, share_right: bool = False,
                     x0_um: float = 0.0, y0_um: float = 0.0) -> None:
    """Every parameter of fet(), checked before it draws."""
    check_fet(device, w_um, l_um, fingers)
    choice(gate_contact, GATE_SIDES, f"{device} gate_contact")
    for v, what in ((share_left, "share_left"), (share_right, "share_right")):
        if not isinstance(v, bool):
            raise RuleError(f"{device} {what} = {v!r}: use true or false")
    for v, what in ((x0_um, "x0"), (y0_um, "y0")):
        on_grid(num(v, f"{device} {what}"), f"{device} {what}")
    if share_left and share_right and fingers == 1 and gate_contact != "none":
        raise RuleError(f"{device}: one finger shared on both sides leaves its gate pad no room "
                        f"between the neighbours' S/D straps (li.3 {rule('li.3'):g} um): use "
                        "gate_contact none or 2 fingers")


def pad_shift_um(l_um: float, fingers: int, share_left: bool, share_right: bool) -> float:
    """x offset of fet()'s gate pad from its (first) gate: away from a shared S/D column
    next to it, whose strap a neighbour draws full height, so the pad li1 keeps li.3."""
    d = max(0.0, snap_up(rule("li.3") + LICON - sd_to_gate_um(l_um)))
    if share_left:
        return d
    if share_right and fingers == 1:
        return -d
    return 0.0


def fet(cell: db.Cell, device: str = "sky130_fd_pr__nfet_01v8", w_um: float = 0.42,
        l_um: float = 0.15, fingers: int = 1, x0_um: float = 0.0, y0_um: float = 0.0,
        gate_contact: str = "top", share_left: bool = False, share_right: bool = False) -> FetGeom:
    """A stand-alone fingered FET: S/D columns contacted, gates joined by a poly bar and
    one poly contact (on the first gate) on the `gate_contact` side ("top", "bottom" or
    "none"). x0 is the centre of the first S/D column, y0 the bottom of the diffusion.

    Shared diffusion: share_left / share_right leave out the licons and li1 of the first /
    last S/D column (diffusion, gates and implants are unchanged), so that FET B placed with
    its x0 on the last S/D column of FET A shares A's contacted column (or, A flagged
    share_right too, an uncontacted node). A gate pad next to a shared column moves away
    from it (pad_shift_um). Defaults draw exactly as without the flags. The PCell cannot see
    its neighbours: single-finger FETs in a row of three or more with pads on one side can
    put two pads closer than poly.2; alternate the sides or use 2 fingers."""
    check_fet_params(device, w_um, l_um, fingers, gate_contact, share_left, share_right, x0_um, y0_um)
    step = sd_to_gate_um(l_um)
    sd_x = [snap(x0_um + 2 * step * i) for i in range(fingers + 1)]
    gx = [snap(x + step) for x in sd_x[:-1]]
    contacted = [True] * (fingers + 1)
    contacted[0] = contacted[0] and not share_left
    contacted[-1] = contacted[-1] and not share_right
    # S/D straps stop li.3 short of the gate pad's li1 (closer than li.3 to them in x),
    # as cellgen does; the pad licon keeps licon.14 from the diffusion
    band, ly = None, None
    pad_ext = rule("li.5") + rule("li.3") + rule("li.5") - rule("licon.5c")
    gap = pad_to_diff_um(device)
    if gate_contact == "top":
        ly = y0_um + w_um + gap
        band = (y0_um, ly - pad_ext)
    elif gate_contact == "bottom":
        ly = y0_um - gap - LICON
        band = (ly + LICON + pad_ext, y0_um + w_um)
    g = draw_fet_segment(cell, device, w_um, l_um, y0_um, sd_x, gx, contacted, contact_band=band)
    if ly is not None:
        top = gate_contact == "top"
        dx = pad_shift_um(l_um, fingers, share_left, share_right)
        pad = gate_pad(cell, gx[0], ly, dx_um=dx)
        if dx:      # join the gate to a pad that sits off it (as cellgen does)
            box(cell, "poly", min(gx[0], gx[0] + dx) - l_um / 2, pad.bottom,
                max(gx[0], gx[0] + dx) + l_um / 2, pad.top)
        # a bar joins the fingers at the pad's height
        if len(gx) > 1:
            box(cell, "poly", gx[0], pad.bottom, gx[-1] + l_um / 2, pad.top)
        for x in gx:
            yb, yt = (y0_um + w_um, pad.bottom) if top else (pad.top, y0_um)
            box(cell, "poly", x - l_um / 2, yb, x + l_um / 2, yt)
    implant_well(cell, DEVICES[device]["kind"], g.diff)
    if DEVICES[device]["vt"] == "hvtp":
        e = rule("lvtn.4b")
        box(cell, "hvtp", g.diff.left - e, g.diff.bottom - e, g.diff.right + e, g.diff.top + e)
    return g


def pad_to_diff_um(device: str) -> float:
    """Gate licon to the FET's diffusion: licon.14; on a pfet also licon.9 from the psdm
    that encloses the diffusion by nsdm.5a (Magic: licon.9 + psdm.5a)."""
    if DEVICES[device]["kind"] == "p":
        return max(rule("licon.14"), rule("licon.9") + rule("nsdm.5a"))
    return rule("licon.14")


def implant_well(cell: db.Cell, kind: str, diff: db.DBox) -> None:
    """nsdm (kind n) or psdm and nwell (kind p) round a stand-alone diffusion box: implant
    by nsdm.5a, nwell by difftap.8 and at least nwell.1 each way."""
    e = rule("nsdm.5a")
    box(cell, "nsdm" if kind == "n" else "psdm", diff.left - e, diff.bottom - e,
        diff.right + e, diff.top + e)
    if kind == "p":
        nw = diff.enlarged(rule("difftap.8"), rule("difftap.8"))
        dx, dy = (max(0.0, snap_up((rule("nwell.1") - d) / 2)) for d in (nw.width(), nw.height()))
        nw = nw.enlarged(dx, dy)
        box(cell, "nwell", nw.left, nw.bottom, nw.right, nw.top)


def gate_pad(cell: db.Cell, x_um: float, licon_y_um: float, dx_um: float = 0.0,
             li_ext: tuple = (0.0, 0.0)) -> db.DBox:
    """Poly contact: licon, poly enclosing it by licon.8 in x and licon.8a in y, li1 pad
    enclosing it by li.5 in y. Returns the poly pad box. li_ext stretches the li1 pad
    left/right (pin access)."""
    x = x_um + dx_um
    h = LICON / 2
    box(cell, "licon1", x - h, licon_y_um, x + h, licon_y_um + LICON)
    p = box(cell, "poly", x - h - rule("licon.8"), licon_y_um - rule("licon.8a"),
            x + h + rule("licon.8"), licon_y_um + LICON + rule("licon.8a"))
    box(cell, "li1", x - h - li_ext[0], licon_y_um - rule("li.5"), x + h + li_ext[1],
        licon_y_um + LICON + rule("li.5"))
    return p


# ---------------------------------------------------------------------------- tap, rail
def check_tap(kind: str, x_um: float, y_lo_um: float, y_hi_um: float,
              li_to_um: float | None = None) -> list[float]:
    """Every parameter of tap(), checked before it draws; the licon bottoms."""
    choice(kind, TAP_KINDS, "tap kind")
    y_lo_um, y_hi_um = num(y_lo_um, f"{kind}-tap y_lo"), num(y_hi_um, f"{kind}-tap y_hi")
    if y_hi_um <= y_lo_um:
        raise RuleError(f"{kind}-tap: y_hi = {y_hi_um:g} um is not above y_lo = {y_lo_um:g} um")
    for v, what in ((y_lo_um, "y_lo"), (y_hi_um, "y_hi")):
        on_grid(v, f"{kind}-tap {what}")
    need_area(LICON * (y_hi_um - y_lo_um), "nsd.10b" if kind == "n" else "psd.10b",
              f"{kind}-tap area ({LICON:g} x {y_hi_um - y_lo_um:g} um)")
    if li_to_um is not None:
        num(li_to_um, f"{kind}-tap li_to")
    return contact_row_ys(x_um, y_lo_um, y_hi_um, "tap", rule("licon.7"))


def tap(cell: db.Cell, kind: str, x_um: float, y_lo_um: float, y_hi_um: float,
        li_to_um: float | None = None) -> db.DBox:
    """A tap column (kind 'n' in nwell or 'p' in substrate): tap diffusion one licon wide,
    enclosing its licons by licon.7 in y, implant by nsdm.5a, met to its rail by li1."""
    check_tap(kind, x_um, y_lo_um, y_hi_um, li_to_um)
    t = box(cell, "tap", x_um - LICON / 2, y_lo_um, x_um + LICON / 2, y_hi_um)
    contact_row(cell, x_um, y_lo_um, y_hi_um, base="tap", enclosure_um=rule("licon.7"),
                li_lo_um=li_to_um, li_hi_um=li_to_um)
    return t


def check_rail(y_um: float, x1_um: float, x2_um: float, met1_width_um: float,
               li1_width_um: float, mcon_pitch_um: float, li1: bool = True) -> None:
    """Every parameter of rail(), checked before it draws."""
    y_um, x1_um, x2_um, w1 = (num(v, f"rail {k}") for k, v in (
        ("y", y_um), ("x1", x1_um), ("x2", x2_um), ("met1 width", met1_width_um)))
    for v, what in ((y_um, "y"), (x1_um, "x1"), (x2_um, "x2")):
        on_grid(v, f"rail {what}")
    if x2_um <= x1_um:
        raise RuleError(f"rail: x2 = {x2_um:g} um is not right of x1 = {x1_um:g} um")
    need(w1, "m1.1", "rail met1 width")
    on_grid(w1 / 2, "rail met1 half width (the rail is centred on y)")
    need_area(w1 * (x2_um - x1_um), "m1.6", "rail met1 area")
    if not li1:
        return
    wl, p = num(li1_width_um, "rail li1 width"), num(mcon_pitch_um, "rail mcon pitch")
    # the met1 rail encloses its mcons by m1.4 all round
    if (w1 - MCON) / 2 + 1e-9 < rule("m1.4"):
        raise RuleError(f"rail met1 width = {w1:g} um is below ct.1 + 2 x m1.4 "
                        f"({MCON + 2 * rule('m1.4'):g} um: met1 enclosure of the rail mcons)")
    need(wl, "li.1", "rail li1 width")
    on_grid(wl / 2, "rail li1 half width (the rail is centred on y)")
    need_area(wl * (x2_um - x1_um), "li.6", "rail li1 area")
    if p + 1e-9 < MCON + rule("ct.2"):
        raise RuleError(f"rail mcon pitch = {p:g} um is below ct.1 + ct.2 "
                        f"({MCON + rule('ct.2'):g} um: mcon spacing {rule('ct.2'):g} um)")
    on_grid(p / 2, "rail mcon half pitch (the first mcon sits half a pitch in)")


def rail(cell: db.Cell, y_um: float, x1_um: float, x2_um: float, met1_width_um: float,
         li1_width_um: float, mcon_pitch_um: float, li1: bool = True) -> None:
    """A power rail: met1 and li1 centred on y, joined by mcons at the site pitch
    (li1=False: met1 only, for cells with nothing on li1 to feed)."""
    check_rail(y_um, x1_um, x2_um, met1_width_um, li1_width_um, mcon_pitch_um, li1)
    box(cell, "met1", x1_um, y_um - met1_width_um / 2, x2_um, y_um + met1_width_um / 2)
    if not li1:
        return
    box(cell, "li1", x1_um, y_um - li1_width_um / 2, x2_um, y_um + li1_width_um / 2)
    x = x1_um + mcon_pitch_um / 2
    while x + MCON / 2 + rule("m1.5") <= x2_um + 1e-9:     # m1.5 at the rail's end
        box(cell, "mcon", x - MCON / 2, y_um - MCON / 2, x + MCON / 2, y_um + MCON / 2)
        x += mcon_pitch_um


# ---------------------------------------------------------------------------- GUI library
def register_library(name: str = "ostrack", template: str = "t272") -> db.Library:
    """Register the PCells as a KLayout library (so they open in the GUI; the macro
    klayout/pymacros/ostrack_pcells.lym calls this). The rail PCell's defaults are the
    rails of `template`. Each produce_impl draws through the functions above, which check
    every parameter first: a below-rule value raises (KLayout shows the message) and the
    variant stays empty."""
    from .templates import load
    tpl = load(template)

    class FetPCell(db.PCellDeclarationHelper):
        def __init__(self):
            super().__init__()
            self.param("device", self.TypeString, "Device", default="sky130_fd_pr__nfet_01v8",
                       choices=[(d, d) for d in DEVICES])
            self.param("w_um", self.TypeDouble, "W (um)", default=0.42)
            self.param("l_um", self.TypeDouble, "L (um)", default=0.15)
            self.param("fingers", self.TypeInt, "Fingers", default=1)
            self.param("gate_contact", self.TypeString, "Gate contact", default="top",
                       choices=[(s, s) for s in GATE_SIDES])
            self.param("share_left", self.TypeBoolean, "Share diffusion left (no contacts "
                       "in the first S/D column)", default=False)
            self.param("share_right", self.TypeBoolean, "Share diffusion right (no contacts "
                       "in the last S/D column)", default=False)

        def display_text_impl(self):
            share = "".join(s for s, f in (("<", self.share_left), (">", self.share_right)) if f)
            return f"fet {self.device} W={self.w_um} L={self.l_um} nf={self.fingers}{share}"

        def produce_impl(self):
            fet(self.cell, self.device, self.w_um, self.l_um, self.fingers,
                gate_contact=self.gate_contact, share_left=self.share_left,
                share_right=self.share_right)

    class TapPCell(db.PCellDeclarationHelper):
        def __init__(self):
            super().__init__()
            self.param("kind", self.TypeString, "Kind", default="p",
                       choices=[(k, k) for k in TAP_KINDS])
            self.param("length_um", self.TypeDouble, "Length (um)", default=0.53)

        def display_text_impl(self):
            return f"tap {self.kind} {self.length_um} um"

        def produce_impl(self):
            tap(self.cell, self.kind, 0.0, 0.0, self.length_um)      # checks, then draws
            imp = "nsdm" if self.kind == "n" else "psdm"
            e = rule("nsdm.5a")
            box(self.cell, imp, -LICON / 2 - e, -e, LICON / 2 + e, self.length_um + e)

    class ContactRowPCell(db.PCellDeclarationHelper):
        def __init__(self):
            super().__init__()
            self.param("length_um", self.TypeDouble, "Length (um)", default=0.65)
            self.param("kind", self.TypeString, "Diffusion (implant; p also nwell)", default="n",
                       choices=[("n", "n"), ("p", "p")])
            self.param("mcon", self.TypeBoolean, "mcon + met1 at the top", default=False)

        def display_text_impl(self):
            return f"contact_row {self.kind} {self.length_um} um"

        def produce_impl(self):
            contact_row_ys(0.0, 0.0, self.length_um)      # checked before the diffusion is drawn
            choice(self.kind, ("n", "p"), "contact row kind")
            d = box(self.cell, "diff", -LICON / 2 - rule("licon.5a"), 0,
                    LICON / 2 + rule("licon.5a"), self.length_um)
            implant_well(self.cell, self.kind, d)
            r = contact_row(self.cell, 0.0, 0.0, self.length_um)
            if self.mcon:
                mcon_pad(self.cell, 0.0, r["li"][1] - MCON / 2, horizontal=False)

    class RailPCell(db.PCellDeclarationHelper):
        def __init__(self):
            super().__init__()
            self.param("width_um", self.TypeDouble, "Cell width (um)", default=tpl.site_width)
            self.param("met1_width_um", self.TypeDouble, "met1 width (um)", default=tpl.rail_met1_width)
            self.param("li1_width_um", self.TypeDouble, "li1 width (um)", default=tpl.rail_li1_width)
            self.param("mcon_pitch_um", self.TypeDouble, "mcon pitch (um)", default=tpl.rail_mcon_pitch)
            self.param("li1", self.TypeBoolean, "li1 rail and mcons", default=True)

        def display_text_impl(self):
            return f"rail {self.width_um} x {self.met1_width_um} um"

        def produce_impl(self):
            rail(self.cell, 0.0, 0.0, self.width_um, self.met1_width_um, self.li1_width_um,
                 self.mcon_pitch_um, self.li1)

    lib = db.Library()
    lib.description = f"ostrack PCells (SKY130; rail defaults from {tpl.name})"
    lib.layout().dbu = 0.001
    lib.layout().register_pcell("fet", FetPCell())
    lib.layout().register_pcell("tap", TapPCell())
    lib.layout().register_pcell("contact_row", ContactRowPCell())
    lib.layout().register_pcell("rail", RailPCell())
    lib.register(name)
    return lib
