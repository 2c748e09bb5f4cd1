"""Our PCells, drawn with klayout.db: fingered FET, tap, contact row, rail.

Each PCell is a plain function that draws into a db.Cell (used by the generator and the
retargeter) plus a thin db.PCellDeclarationHelper wrapper so that the same code opens in
the KLayout GUI as library `ostrack`. Units: um; parameters carry `_um` in their names.
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from .tech import DEVICES, LAYERS, MIN_L_UM, RuleError, need, rule, snap

LICON = rule("licon.1")
MCON = rule("ct.1")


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
    n = int((room + rule("licon.2")) // pitch + 1e-9)
    if n < 1:
        return []
    used = n * LICON + (n - 1) * rule("licon.2")
    y0 = snap(y_lo_um + enclosure_um + (room - used) / 2)
    return [round(y0 + i * pitch, 4) for i in range(n)]


def contact_row(cell: db.Cell, x_um: float, y_lo_um: float, y_hi_um: float, *,
                base: str = "diff", enclosure_um: float | None = None,
                li_lo_um: float | None = None, li_hi_um: float | None = None) -> dict:
    """A vertical row of licon on `base` (diff/tap) at centre x, with its li1 strap.

    The strap encloses the end contacts by li.5 in y (0 in x, which li.5 allows on one
    pair of sides). li_lo/li_hi stretch the strap (to a rail, or up to an mcon)."""
    enc = rule("licon.5c") if enclosure_um is None else enclosure_um
    ys = licon_stack_y(y_lo_um, y_hi_um, enc)
    if not ys:
        raise RuleError(f"contact row at x={x_um:.3f}: {y_hi_um - y_lo_um:.3f} um of {base} "
                        f"holds no licon with {enc} um enclosure (licon.1/licon.5c)")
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
    need(w_um, "difftap.2", f"{device} W")
    need(l_um, "poly.1a", f"{device} L")
    lmin = MIN_L_UM.get(device)
    if lmin and l_um + 1e-9 < lmin:
        raise RuleError(f"{device} L = {l_um:g} um is below poly.1b ({lmin} um for this device)")
    if nf < 1:
        raise RuleError(f"{device}: fingers = {nf} must be at least 1")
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
    d = fet_diffusion(cell, device, w_um, ls, sd_x[0] - diff_end_um(), sd_x[-1] + diff_end_um(),
                      y0_um, gates_x, vt_layer=vt_layer)
    lo, hi = (y0_um, y0_um + w_um) if contact_band is None else contact_band
    rows = []
    for x, c in zip(sd_x, contacted):
        if c:
            rows.append(contact_row(cell, x, max(lo, y0_um), min(hi, y0_um + w_um)))
        else:
            rows.append(None)
    return FetGeom(d, list(gates_x), list(sd_x))


def fet(cell: db.Cell, device: str = "sky130_fd_pr__nfet_01v8", w_um: float = 0.42,
        l_um: float = 0.15, fingers: int = 1, x0_um: float = 0.0, y0_um: float = 0.0,
        gate_contact: str = "top") -> FetGeom:
    """A stand-alone fingered FET: S/D columns contacted, gates joined by a poly bar and
    one poly contact on the `gate_contact` side ("top", "bottom" or "none")."""
    step = sd_to_gate_um(l_um)
    sd_x = [snap(x0_um + 2 * step * i) for i in range(fingers + 1)]
    gx = [snap(x + step) for x in sd_x[:-1]]
    g = draw_fet_segment(cell, device, w_um, l_um, y0_um, sd_x, gx, [True] * (fingers + 1))
    if gate_contact in ("top", "bottom"):
        top = gate_contact == "top"
        ext = rule("licon.14")  # poly-contact licon to diff
        ly = (y0_um + w_um + ext) if top else (y0_um - ext - LICON)
        pad = gate_pad(cell, gx[0], ly)
        # a bar joins the fingers at the pad's height
        if len(gx) > 1:
            box(cell, "poly", gx[0], pad.bottom, gx[-1] + l_um / 2, pad.top)
        for x in gx:
            yb, yt = (y0_um + w_um, pad.bottom) if top else (pad.top, y0_um)
            box(cell, "poly", x - l_um / 2, yb, x + l_um / 2, yt)
    elif gate_contact != "none":
        raise RuleError(f"gate_contact {gate_contact!r}: use top, bottom or none")
    kind = DEVICES[device]["kind"]
    imp = "nsdm" if kind == "n" else "psdm"
    e = rule("nsdm.5a")
    box(cell, imp, g.diff.left - e, g.diff.bottom - e, g.diff.right + e, g.diff.top + e)
    if kind == "p":
        e = rule("difftap.8")
        box(cell, "nwell", g.diff.left - e, g.diff.bottom - e, g.diff.right + e, g.diff.top + e)
    if DEVICES[device]["vt"] == "hvtp":
        e = rule("lvtn.4b")
        box(cell, "hvtp", g.diff.left - e, g.diff.bottom - e, g.diff.right + e, g.diff.top + e)
    return g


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
def tap(cell: db.Cell, kind: str, x_um: float, y_lo_um: float, y_hi_um: float,
        li_to_um: float | None = None) -> db.DBox:
    """A tap column (kind 'n' in nwell or 'p' in substrate): tap diffusion one licon wide,
    enclosing its licons by licon.7 in y, implant by nsdm.5a, met to its rail by li1."""
    enc = rule("licon.7")
    t = box(cell, "tap", x_um - LICON / 2, y_lo_um, x_um + LICON / 2, y_hi_um)
    area = t.width() * t.height()
    need(area, "nsd.10b" if kind == "n" else "psd.10b", f"{kind}-tap area (um2)")
    contact_row(cell, x_um, y_lo_um, y_hi_um, base="tap", enclosure_um=enc,
                li_lo_um=li_to_um, li_hi_um=li_to_um)
    return t


def rail(cell: db.Cell, y_um: float, x1_um: float, x2_um: float, met1_width_um: float,
         li1_width_um: float, mcon_pitch_um: float, li1: bool = True) -> None:
    """A power rail: met1 and li1 centred on y, joined by mcons at the site pitch
    (li1=False: met1 only, for cells with nothing on li1 to feed)."""
    box(cell, "met1", x1_um, y_um - met1_width_um / 2, x2_um, y_um + met1_width_um / 2)
    if not li1:
        return
    box(cell, "li1", x1_um, y_um - li1_width_um / 2, x2_um, y_um + li1_width_um / 2)
    x = x1_um + mcon_pitch_um / 2
    while x + MCON / 2 <= x2_um + 1e-9:
        box(cell, "mcon", x - MCON / 2, y_um - MCON / 2, x + MCON / 2, y_um + MCON / 2)
        x += mcon_pitch_um


# ---------------------------------------------------------------------------- GUI library
def register_library(name: str = "ostrack") -> db.Library:
    """Register the PCells as a KLayout library (so they open in the GUI)."""

    class FetPCell(db.PCellDeclarationHelper):
        def __init__(self):
            super().__init__()
            self.param("device", self.TypeString, "Device", default="sky130_fd_pr__nfet_01v8",
                       choices=[(d, d) for d in DEVICES])
            self.param("w_um", self.TypeDouble, "W (um)", default=0.42)
            self.param("l_um", self.TypeDouble, "L (um)", default=0.15)
            self.param("fingers", self.TypeInt, "Fingers", default=1)
            self.param("gate_contact", self.TypeString, "Gate contact", default="top",
                       choices=[("top", "top"), ("bottom", "bottom"), ("none", "none")])

        def display_text_impl(self):
            return f"fet {self.device} W={self.w_um} L={self.l_um} nf={self.fingers}"

        def produce_impl(self):
            fet(self.cell, self.device, self.w_um, self.l_um, self.fingers,
                gate_contact=self.gate_contact)

    class TapPCell(db.PCellDeclarationHelper):
        def __init__(self):
            super().__init__()
            self.param("kind", self.TypeString, "Kind", default="p", choices=[("n", "n"), ("p", "p")])
            self.param("length_um", self.TypeDouble, "Length (um)", default=0.53)

        def produce_impl(self):
            tap(self.cell, self.kind, 0.0, 0.0, self.length_um)
            imp = "nsdm" if self.kind == "n" else "psdm"
            e = rule("nsdm.5a")
            box(self.cell, imp, -LICON / 2 - e, -e, LICON / 2 + e, self.length_um + e)

    class ContactRowPCell(db.PCellDeclarationHelper):
        def __init__(self):
            super().__init__()
            self.param("length_um", self.TypeDouble, "Length (um)", default=0.65)
            self.param("mcon", self.TypeBoolean, "mcon + met1 at the top", default=False)

        def produce_impl(self):
            box(self.cell, "diff", -LICON / 2 - rule("licon.5a"), 0, LICON / 2 + rule("licon.5a"),
                self.length_um)
            r = contact_row(self.cell, 0.0, 0.0, self.length_um)
            if self.mcon:
                mcon_pad(self.cell, 0.0, r["li"][1] - MCON / 2, horizontal=False)

    class RailPCell(db.PCellDeclarationHelper):
        def __init__(self):
            super().__init__()
            self.param("width_um", self.TypeDouble, "Cell width (um)", default=0.46)
            self.param("met1_width_um", self.TypeDouble, "met1 width (um)", default=0.48)

        def produce_impl(self):
            rail(self.cell, 0.0, 0.0, self.width_um, self.met1_width_um, rule("li.1"), 0.46)

    lib = db.Library()
    lib.description = "ostrack PCells (SKY130)"
    lib.layout().register_pcell("fet", FetPCell())
    lib.layout().register_pcell("tap", TapPCell())
    lib.layout().register_pcell("contact_row", ContactRowPCell())
    lib.layout().register_pcell("rail", RailPCell())
    lib.register(name)
    return lib
