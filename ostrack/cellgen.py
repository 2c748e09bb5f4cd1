"""Cell descriptions and the composer that turns them into layout on a row template.

A cell is two rows of columns (n row over the VGND rail, p row under the VPWR rail) that
share one set of x positions, like a sticks diagram:

    n = ["VGND", G("A", w_um=0.65), "Y"]
    p = ["VPWR", G("A", w_um=1.0),  "Y"]

A string is a contacted S/D column carrying that net, D(net, contact=False) an
uncontacted shared node, G(...) a gate, "|" a diffusion break and None an empty column.
Signal nets are joined on met1 by `Route`s between anchors ("n", k), ("p", k) (the S/D
strap of column k) and ("g", k) (the gate contact of column k). All x positions, widths,
contact counts and strap lengths follow from the rules in tech.py and the template.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import klayout.db as db

from . import pcells as pc
from .tech import DEVICES, RuleError, rule, snap, snap_up
from .templates import Template

POWER = ("VPWR", "VGND")
NDEV = "sky130_fd_pr__nfet_01v8"
PDEV = "sky130_fd_pr__pfet_01v8"


class CellError(RuleError):
    pass


@dataclass(frozen=True)
class G:
    net: str
    w_um: float | None = None
    l_um: float = 0.15
    device: str | None = None
    pad_dx_um: float | None = None   # gate contact off the gate centre (poly jog), um


@dataclass(frozen=True)
class D:
    net: str
    contact: bool = True
    extra_um: float = 0.0            # more room before this column (e.g. for a met1 wire)


BREAK = "|"


@dataclass
class Route:
    net: str
    anchors: list
    track_um: float | str | None = None  # trunk y: um, or "n"/"p"/"g" anchor level; None: straight
    layer: str = "met1"


@dataclass
class Cell:
    function: str
    drive: int | str
    n: list
    p: list
    inputs: list = field(default_factory=list)
    outputs: list = field(default_factory=list)
    routes: list = field(default_factory=list)
    pin_anchor: dict = field(default_factory=dict)  # pin -> anchor its label sits on
    pad_reach: dict = field(default_factory=dict)   # gate column -> columns its li1 pad spans
    min_sites: int = 1
    note: str = ""

    def name(self, t: Template) -> str:
        return t.cell_name(self.function, self.drive)


# ------------------------------------------------------------------ geometry constants
POLY_PAD_W = pc.LICON + 2 * rule("licon.8")           # 0.27: pad width in x
PAD_PITCH = snap(POLY_PAD_W + rule("poly.2"))           # 0.48: two pads side by side
PAD_TO_POLY = snap(POLY_PAD_W / 2 + rule("poly.2"))     # 0.345: pad centre to a gate poly edge
EDGE_TO_SD = snap(pc.diff_end_um() + rule("difftap.3") / 2)  # 0.26: diff half-space at abutment
MCON_PAD_HALF = (pc.MCON + 2 * rule("m1.4")) / 2        # 0.115: narrow half of an mcon landing
SD_PITCH = snap(pc.MCON + 2 * rule("m1.5") + rule("m1.2"))  # 0.43: two met1 landings side by side
# How far a gate's poly pad may sit off its gate: a choice, not a kit rule. Two contacted
# gates are SD_PITCH apart but their pads need PAD_PITCH, so a pad may move at least half
# of that difference off its gate, and no further than it still overlaps the gate
# (poly.1a). Changing it moves the pads of most cells.
PAD_SHIFT = 0.03
if not (PAD_PITCH - SD_PITCH) / 2 <= PAD_SHIFT < (POLY_PAD_W - rule("poly.1a")) / 2:
    raise CellError(f"PAD_SHIFT {PAD_SHIFT} um: below half of PAD_PITCH - SD_PITCH or past its gate")


def _norm(item):
    if item is None or item == BREAK or isinstance(item, (G, D)):
        return item
    if isinstance(item, str):
        return D(item)
    raise CellError(f"row item {item!r} is not a net name, D, G, '|' or None")


class Composer:
    """Lays out one Cell on one Template into a fresh db.Cell."""

    def __init__(self, spec: Cell, t: Template, layout: db.Layout):
        self.s, self.t, self.ly = spec, t, layout
        self.name = spec.name(t)
        self.rows = {"n": [_norm(i) for i in spec.n], "p": [_norm(i) for i in spec.p]}
        if len(self.rows["n"]) != len(self.rows["p"]):
            self.err("n and p rows have different column counts "
                     f"({len(self.rows['n'])} vs {len(self.rows['p'])})")
        self.ncol = len(self.rows["n"])
        self.cell = layout.create_cell(self.name)

    def err(self, msg: str):
        raise CellError(f"{self.name}: {msg}")

    # ---------------------------------------------------------------- placement in x
    def _dist(self, a, b, k) -> float:
        if isinstance(a, D) and isinstance(b, G):
            return pc.sd_to_gate_um(b.l_um, a.contact)
        if isinstance(a, G) and isinstance(b, D):
            return pc.sd_to_gate_um(a.l_um, b.contact)
        if isinstance(a, D) and b == BREAK or a == BREAK and isinstance(b, D):
            return snap(pc.diff_end_um() + rule("difftap.3") / 2)
        self.err(f"column {k}: {a!r} cannot follow {b!r} in one row (a gate needs S/D on both "
                 "sides; two S/D columns need a gate or a break between them)")

    def place_x(self):
        kinds = []
        for k in range(self.ncol):
            ks = {type(r[k]).__name__ if r[k] not in (None, BREAK) else r[k]
                  for r in self.rows.values()} - {None}
            if "G" in ks and ("D" in ks or BREAK in ks):
                self.err(f"column {k} mixes a gate with S/D or a break across the rows")
            kinds.append("G" if "G" in ks else ("D" if "D" in ks else ("|" if BREAK in ks else None)))
        x = [0.0] * self.ncol
        pad_x = {}
        last = {"n": None, "p": None}
        prev_pad = prev_sd = prev_gate = None
        for k in range(self.ncol):
            need = 0.0
            for rn, row in self.rows.items():
                it = row[k]
                if it is None:
                    continue
                if last[rn] is None:
                    if not isinstance(it, D) or not it.contact:
                        self.err(f"{rn} row must start with a contacted S/D column, not {it!r}")
                    need = max(need, EDGE_TO_SD)
                else:
                    j, prev = last[rn]
                    need = max(need, x[j] + self._dist(prev, it, k)
                               + (it.extra_um if isinstance(it, D) else 0.0))
                last[rn] = (k, it)
            dx = None
            if kinds[k] == "G":
                dxs = {r[k].pad_dx_um for r in self.rows.values()
                       if isinstance(r[k], G) and r[k].pad_dx_um is not None}
                if len(dxs) > 1:
                    self.err(f"column {k}: n and p gates ask for different pad offsets {sorted(dxs)}")
                dx = dxs.pop() if dxs else None
            lk = max((r[k].l_um for r in self.rows.values() if isinstance(r[k], G)), default=0.0)
            if kinds[k] == "G" and prev_pad is not None:
                need = max(need, prev_pad + PAD_PITCH - (PAD_SHIFT if dx is None else dx),
                           prev_pad + PAD_TO_POLY + lk / 2)   # this gate's poly vs the last pad
            # contacted S/D columns of either row keep two met1 landings apart (m1.2)
            if any(isinstance(r[k], D) and r[k].contact for r in self.rows.values()):
                if prev_sd is not None:
                    need = max(need, prev_sd + SD_PITCH)
            if k:
                need = max(need, x[k - 1])
            x[k] = snap_up(need)
            if any(isinstance(r[k], D) and r[k].contact for r in self.rows.values()):
                prev_sd = x[k]
            if kinds[k] == "G":
                if dx is not None:
                    px = x[k] + dx
                elif prev_pad is None:
                    px = x[k] - PAD_SHIFT
                else:
                    px = max(x[k] - PAD_SHIFT, prev_pad + PAD_PITCH)
                if prev_gate is not None and px < prev_gate[0] + prev_gate[1] / 2 + PAD_TO_POLY - 1e-9:
                    if dx is not None:
                        self.err(f"column {k}: pad offset {dx} puts the pad poly within poly.2 of "
                                 f"the gate at column {prev_gate[2]}")
                    px = prev_gate[0] + prev_gate[1] / 2 + PAD_TO_POLY
                pad_x[k] = snap_up(px)
                prev_pad = pad_x[k]
                prev_gate = (x[k], lk, k)
        for rn, row in self.rows.items():
            if last[rn] and not (isinstance(last[rn][1], D) and last[rn][1].contact):
                self.err(f"{rn} row must end with a contacted S/D column")
        used = max(x[k] for k in range(self.ncol) if kinds[k] is not None) + EDGE_TO_SD
        sites = max(self.t.sites_for(used), self.s.min_sites)
        self.width = round(sites * self.t.site_width, 4)
        shift = snap((self.width - used) / 2)
        self.x = [snap(v + shift) for v in x]
        self.pad_x = {k: snap(v + shift) for k, v in pad_x.items()}
        self.kinds = kinds

    # ---------------------------------------------------------------- y frame
    def frame(self):
        t = self.t
        self.gl = t.gate_licon.lo                       # gate licon bottom
        self.pad_li = (self.gl - rule("li.5"), self.gl + pc.LICON + rule("li.5"))
        # S/D straps stop li.3 short of the pad li1 (the pad is only 0.215 um away in x)
        self.n_strap_max = self.pad_li[0] - rule("li.3")
        self.p_strap_min = self.pad_li[1] + rule("li.3")
        tracks = t.track_y("met1")
        m = t.rail_met1_width / 2 + rule("m1.2") + MCON_PAD_HALF
        self.y_anchor_n = min(y for y in tracks if y >= m - 1e-9)
        self.y_anchor_p = max(y for y in tracks if y <= t.height - m + 1e-9)
        self.y_anchor_g = round(self.gl + pc.LICON / 2, 4)

    # ---------------------------------------------------------------- drawing
    def draw_rows(self):
        t, c = self.t, self.cell
        self.strap = {}   # (row, k) -> [x, lo, hi, net]
        self.devices = []
        for rn, row in self.rows.items():
            band = t.ndiff if rn == "n" else t.pdiff
            seg = []
            for k, it in enumerate(row + [BREAK]):
                if it == BREAK or (it is None and seg):
                    if it is None and seg and k < self.ncol and seg[-1][1].__class__ is G:
                        self.err(f"{rn} row: gap inside a diffusion at column {k}")
                    if seg:
                        self._segment(rn, band, seg)
                    seg = []
                elif it is not None:
                    seg.append((k, it))

    def _segment(self, rn, band, seg):
        gates = [it for _, it in seg if isinstance(it, G)]
        if not gates:
            self.err(f"{rn} row: diffusion at column {seg[0][0]} has no gate")
        dev = {g.device or (NDEV if rn == "n" else PDEV) for g in gates}
        if len(dev) > 1:
            self.err(f"{rn} row: one diffusion holds different devices {sorted(dev)}")
        dev = dev.pop()
        if DEVICES.get(dev, {}).get("kind") not in (rn, None):
            self.err(f"{rn} row holds {dev}")
        ws = {g.w_um for g in gates}
        if None in ws or len(ws) > 1:
            self.err(f"{rn} row: gates on one diffusion need one explicit W, got {sorted(map(str, ws))}")
        w = ws.pop()
        if w > band.height + 1e-9:
            self.err(f"{dev} W = {w} um does not fit the {rn}-diffusion band of template "
                     f"{self.t.name} ({band.height:.3f} um): use fingers")
        y0 = band.lo if rn == "n" else round(band.hi - w, 4)
        sd = [(k, it) for k, it in seg if isinstance(it, D)]
        gx = [self.x[k] for k, it in seg if isinstance(it, G)]
        geo = pc.draw_fet_segment(self.cell, dev, w, [g.l_um for g in gates], y0, [self.x[k] for k, _ in sd],
                                  gx, [False] * len(sd), vt_layer=False)
        # gate poly with per-gate L (draw_fet_segment drew L of the first gate)
        for k, it in seg:
            if isinstance(it, G):
                pc.check_fet(dev, w, it.l_um, 1)
                self.devices.append(dict(row=rn, col=k, net=it.net, device=dev, w=w, l=it.l_um))
        # S/D contacts: licon.5c kept in y; n contacts end li.5 under the strap limit
        # S/D straps keep li.3 from the li1 rails and from the gate-contact pads
        lo, hi = y0, y0 + w
        rail_li = self.t.rail_li1_width / 2 + rule("li.3") + rule("li.5") - rule("licon.5c")
        if rn == "n":
            hi = min(hi, self.n_strap_max - rule("li.5") + rule("licon.5c"))
            lo = max(lo, rail_li)
        else:
            lo = max(lo, self.p_strap_min + rule("li.5") - rule("licon.5c"))
            hi = min(hi, self.t.height - rail_li)
        for k, it in sd:
            if not it.contact:
                continue
            r = pc.contact_row(self.cell, self.x[k], lo, hi)
            self.strap[(rn, k)] = [self.x[k], r["li"][0], r["li"][1], it.net]
        self.geo = geo

    def draw_gates(self):
        t, c = self.t, self.cell
        self.pads, self.pad_li_x = {}, {}
        # li1 pad reach: pin access (pad_reach) and gate anchors that land on another column
        self.reach = {k: list(v) for k, v in self.s.pad_reach.items()}
        for r in self.s.routes:
            for a in r.anchors:
                if a[0] == "g" and len(a) == 3:
                    self.reach.setdefault(a[1], []).append(a[2])
        for k in range(self.ncol):
            gs = {rn: r[k] for rn, r in self.rows.items() if isinstance(r[k], G)}
            if not gs:
                continue
            nets = {g.net for g in gs.values()}
            if len(nets) > 1:
                self.err(f"column {k}: n and p gates carry different nets {sorted(nets)}; "
                         "give them their own columns")
            x = self.x[k]
            px = self.pad_x[k]
            reach = [self.x[j] for j in self.reach.get(k, ())]
            ext = (max([px - r for r in reach] + [0.0]), max([r - px for r in reach] + [0.0]))
            pad = pc.gate_pad(c, px, self.gl, li_ext=ext)
            self.pad_li_x[k] = (px - pc.LICON / 2 - ext[0], px + pc.LICON / 2 + ext[1])
            self.pads[k] = (self.pad_x[k], nets.pop())
            for rn, g in gs.items():
                if rn == "n":
                    y1 = t.ndiff.lo - rule("poly.8")
                    pc.box(c, "poly", x - g.l_um / 2, y1, x + g.l_um / 2, pad.top)
                else:
                    y2 = t.pdiff.hi + rule("poly.8")
                    pc.box(c, "poly", x - g.l_um / 2, pad.bottom, x + g.l_um / 2, y2)
            # join pad and gate when the pad sits off the gate
            pc.box(c, "poly", min(x, self.pad_x[k]) - rule("poly.1a") / 2, pad.bottom,
                   max(x, self.pad_x[k]) + rule("poly.1a") / 2, pad.top)

    def anchor(self, a) -> tuple:
        kind, k = a[0], a[1]
        if kind == "r":      # ("r", "VPWR"|"VGND", column): the rail above/below a column
            if k not in POWER:
                self.err(f"anchor {a}: rails are VPWR and VGND")
            return self.x[a[2]], (self.t.height if k == "VPWR" else 0.0), k
        if kind == "g":
            if k not in self.pads:
                self.err(f"anchor {a}: column {k} has no gate")
            x = self.pads[k][0] if len(a) == 2 else self.x[a[2]]
            return x, self.y_anchor_g, self.pads[k][1]
        if (kind, k) not in self.strap:
            self.err(f"anchor {a}: no contacted {kind} S/D at column {k}")
        x, lo, hi, net = self.strap[(kind, k)]
        return x, (self.y_anchor_n if kind == "n" else self.y_anchor_p), net

    def draw_routes(self):
        c = self.cell
        h = pc.MCON / 2
        for r in self.s.routes:
            pts = []
            for a in r.anchors:
                x, y, net = self.anchor(a)
                if net != r.net:
                    self.err(f"route {r.net}: anchor {a} carries net {net}")
                pts.append((x, y, a))
            for x, y, a in pts:
                if a[0] in "np":
                    self._stretch_strap(a, y - h, y + h)
                # landings are wide in x: the narrow side keeps m1.2 to the rails
                if a[0] != "r":
                    pc.mcon_pad(c, x, y, horizontal=True)
                if r.layer == "met2":
                    pc.via_pad(c, x, y)
                elif a[0] == "r":
                    pass   # met1 route ending on its own rail
            if r.layer not in ("met1", "met2"):
                self.err(f"route {r.net}: layer {r.layer} (use met1 or met2)")
            hw = rule("m1.1" if r.layer == "met1" else "m2.1") / 2
            lay = r.layer
            if r.track_um is None:
                xs, ys = {p[0] for p in pts}, {p[1] for p in pts}
                if len(xs) == 1:
                    x = xs.pop(); pc.box(c, lay, x - hw, min(ys), x + hw, max(ys))
                elif len(ys) == 1:
                    y = ys.pop(); pc.box(c, lay, min(p[0] for p in pts), y - hw, max(p[0] for p in pts), y + hw)
                else:
                    self.err(f"route {r.net}: anchors not in a line; give track_um")
            else:
                ty = self.track(r.track_um)
                for x, y, _ in pts:
                    pc.box(c, lay, x - hw, min(y, ty) - hw, x + hw, max(y, ty) + hw)
                xs = [p[0] for p in pts]
                pc.box(c, lay, min(xs) - hw, ty - hw, max(xs) + hw, ty + hw)

    def track(self, tr) -> float:
        """A trunk's y: a number (um), or an anchor level "n"/"p"/"g" with an optional met1
        pitch offset ("p-1" is one track below the p anchors), so cells retarget."""
        if isinstance(tr, (int, float)):
            return float(tr)
        base = {"n": self.y_anchor_n, "p": self.y_anchor_p, "g": self.y_anchor_g}
        if tr[:1] not in base:
            self.err(f"track {tr!r}: use um, or n/p/g with an optional +k/-k")
        k = int(tr[1:] or 0)
        return round(base[tr[:1]] + k * self.t.tracks["met1"]["y"][1], 4)

    def _stretch_strap(self, a, lo, hi):
        s = self.strap[a]
        s[1], s[2] = min(s[1], lo), max(s[2], hi)
        if a[0] == "n" and s[2] > self.n_strap_max + 1e-9:
            self.err(f"anchor {a}: strap would reach {s[2]:.3f} um, into the gate-contact band")
        if a[0] == "p" and s[1] < self.p_strap_min - 1e-9:
            self.err(f"anchor {a}: strap would reach {s[1]:.3f} um, into the gate-contact band")

    def draw_straps(self):
        h = pc.LICON / 2
        for (rn, k), (x, lo, hi, net) in self.strap.items():
            # a rail's own row reaches it by li1; VPWR on the n row (or VGND on the p row)
            # must be routed to its rail by a Route with an ("r", ...) anchor
            if net == "VGND" and rn == "n":
                lo = 0.0
            if net == "VPWR" and rn == "p":
                hi = self.t.height
            # a rail on the other row's side reaches it in li1 through an empty column
            other = self.rows["p" if rn == "n" else "n"][k]
            if net in POWER and (net == "VGND") == (rn == "p") and \
                    not any(r.net == net for r in self.s.routes):
                if other is not None:
                    self.err(f"{net} on the {rn} row at column {k} needs the other row's column "
                             f"empty to reach its rail in li1 (or a Route)")
                lo, hi = (0.0, hi) if net == "VGND" else (lo, self.t.height)
            self.strap[(rn, k)][1:3] = [lo, hi]
            pc.box(self.cell, "li1", x - h, lo, x + h, hi)

    def draw_frame(self):
        t, c, W, H = self.t, self.cell, self.width, self.t.height
        devs = {d["device"] for d in self.devices}
        # Vt implants as full-width bands, like hd's hvtp, so that abutting cells merge them;
        # one row may hold one flavour only (lvtn.3a: 0.36 from other fets to lvtn)
        for rn in "np":
            fl = {DEVICES[d["device"]]["vt"] for d in self.devices if d["row"] == rn}
            if len(fl) > 1:
                self.err(f"{rn} row mixes threshold flavours {sorted(map(str, fl))}")
        lvt_n = any(d["device"] == "sky130_fd_pr__nfet_01v8_lvt" for d in self.devices)
        lvt_p = any(d["device"] == "sky130_fd_pr__pfet_01v8_lvt" for d in self.devices)
        e = rule("lvtn.4b")
        # bands run to the row edge so flipped neighbours merge them (lvtn.2)
        if t.lvtn_n_band:
            bad = sorted({d["device"] for d in self.devices if d["row"] == "n"} - {"sky130_fd_pr__nfet_01v8_lvt"})
            if bad:
                self.err(f"template {t.name} puts lvtn over the n row; {bad} would sit in it (lvtn.3a)")
        elif lvt_n:
            pc.box(c, "lvtn", 0, 0, W, t.ndiff.hi + e)
        if lvt_p:
            pc.box(c, "lvtn", 0, t.pdiff.lo - e, W, t.height)
        frame(c, t, W, npc=bool(self.pads),
              hvtp=any(d.endswith("_hvt") for d in devs))

    def draw_labels(self):
        c = self.cell
        for pin in self.s.inputs + self.s.outputs:
            a = self.s.pin_anchor.get(pin)
            if a is None:
                cols = [k for k, (x, net) in self.pads.items() if net == pin]
                cols = [("g", k) for k in cols] or [(rn, k) for (rn, k), s in self.strap.items() if s[3] == pin]
                if not cols:
                    self.err(f"pin {pin} is on no gate and no S/D strap")
                a = cols[0]
            if a[0] == "g":
                x, y, _ = self.anchor(a)
                xl, xr = self.pad_li_x[a[1]]
                pc.box(c, "li1.pin", xl, self.pad_li[0], xr, self.pad_li[1])
            else:
                x, lo, hi, _ = self.strap[a]
                y = (lo + hi) / 2
                pc.box(c, "li1.pin", x - pc.LICON / 2, lo, x + pc.LICON / 2, hi)
            pc.label(c, "li1.label", pin, x, y)

    def build(self) -> db.Cell:
        self.place_x()
        self.frame()
        self.draw_rows()
        self.draw_gates()
        self.draw_routes()
        self.draw_straps()
        self.draw_frame()
        self.draw_labels()
        pin_access(self.cell, self.ly, self.t, self.s.inputs + self.s.outputs, self.width)
        return self.cell


def frame(c: db.Cell, t: Template, W: float, npc: bool = True, hvtp: bool = False,
          implants: bool = True, li1_rails: bool = True) -> None:
    """Rails, wells, implant bands, boundary and the power labels of one row cell."""
    H = t.height
    pc.rail(c, 0.0, 0.0, W, t.rail_met1_width, t.rail_li1_width, t.rail_mcon_pitch, li1_rails)
    pc.rail(c, H, 0.0, W, t.rail_met1_width, t.rail_li1_width, t.rail_mcon_pitch, li1_rails)
    pc.box(c, "nwell", -t.nwell_overhang, t.nwell.lo, W + t.nwell_overhang, t.nwell.hi)
    if implants:
        pc.box(c, "nsdm", 0, t.nsdm.lo, W, t.nsdm.hi)
        pc.box(c, "psdm", 0, t.psdm.lo, W, t.psdm.hi)
    if npc:
        pc.box(c, "npc", 0, t.npc.lo, W, t.npc.hi)
    if hvtp:
        pc.box(c, "hvtp", 0, t.hvtp_bottom, W, H)
    if t.lvtn_n_band:   # to the row edge so flipped neighbours merge it (lvtn.2)
        pc.box(c, "lvtn", 0, 0, W, t.ndiff.hi + rule("lvtn.4b"))
    pc.box(c, "areaid.standardc", 0, 0, W, H)
    pc.box(c, "prBoundary", 0, 0, W, H)
    pc.label(c, "met1.label", "VGND", W / 2, 0)
    pc.label(c, "met1.label", "VPWR", W / 2, H)
    pc.box(c, "met1.pin", 0, -t.rail_met1_width / 2, W, t.rail_met1_width / 2)
    pc.box(c, "met1.pin", 0, H - t.rail_met1_width / 2, W, H + t.rail_met1_width / 2)
    # body pins: Magic makes a port of a label only where a pin shape lies under it
    s = pc.LICON / 2
    xb, yb = snap(W / 2), round(H - t.rail_met1_width / 2, 3)
    pc.box(c, "nwell.pin", xb - s, yb - s, xb + s, yb + s)
    pc.label(c, "nwell.label", "VPB", xb, yb)
    pc.box(c, "pwell.pin", xb - s, -s, xb + s, s)
    pc.label(c, "pwell.label", "VNB", xb, 0)


def pin_access(c: db.Cell, ly: db.Layout, t: Template, pins: list, width: float) -> None:
    """li1 pins on tracks (docs/templates.md): give every signal pin whose li1 does not yet
    hold an mcon-sized square (ct.1) centred on a li1 track crossing the smallest li1 tab
    that does, stretching one of its shapes sideways (or up/down) to the square. A tab keeps
    li.3 from other nets' li1 and from the side edges' share (li.3/2: the neighbour keeps
    the other half) and adds no notch/space below li.3 to the pin itself. A square in the
    gate-contact band (between the template's retarget cuts) is reached by widening the
    whole band-high part of the pad, so the retargeted pad still spans the target's gate
    track. Raises CellError when no tab fits."""
    from .views.lef import pin_shapes
    dbu = ly.dbu
    I = lambda v: round(v / dbu)   # noqa: E741,E731
    li_l = pc.layer(ly, "li1")
    height = c.dbbox_per_layer(pc.layer(ly, "areaid.standardc")).height()
    rows = int(round(height / t.height))
    lo, hi = t.retarget_cuts
    bands = [(I(lo), I(hi))] + ([(I(2 * t.height - hi), I(2 * t.height - lo))] if rows == 2 else [])
    h = rule("ct.1") / 2
    sp = I(rule("li.3"))
    xmin, xmax = I(rule("li.3") / 2), I(width - rule("li.3") / 2)
    nets, _ = pin_shapes(ly, c)
    allli = db.Region(c.begin_shapes_rec(li_l)).merged()
    squares = [db.Box(I(x - h), I(y - h), I(x + h), I(y + h)) for x, y in t.track_crossings(width, height)]

    def faults(r: db.Region) -> int:
        return r.notch_check(sp).count() + r.isolated_check(sp).count()

    for pin in pins:
        mine = nets.get(pin, {}).get("li1")
        if mine is None:
            raise CellError(f"{c.name}: pin {pin} has no li1 to put on a track")
        if any((db.Region(sq) - mine).is_empty() for sq in squares):
            continue
        others = allli - mine
        base = faults(mine)
        best = None
        pieces = [p.bbox() for p in mine.decompose_trapezoids_to_region().each()]
        reach = I(2 * t.site_width)      # look for a tab near the pin only
        for sq in squares:
            band = next((b for b in bands if b[0] <= sq.bottom and sq.top <= b[1]), None)
            cands = []
            for pb in pieces:
                if not pb.enlarged(reach, reach).overlaps(sq):
                    continue
                y1, y2 = sq.bottom, sq.top
                if band:    # the pad's whole band-high part, so it still spans the target's track
                    bb = (mine & db.Region(db.Box(xmin, band[0], xmax, band[1]))).interacting(
                        db.Region(pb)).bbox()
                    if not bb.empty():
                        y1, y2 = min(y1, bb.bottom), max(y2, bb.top)
                if pb.bottom <= sq.bottom and pb.top >= sq.top:          # sideways
                    cands.append(db.Box(min(sq.left, pb.left), y1, max(sq.right, pb.right), y2))
                if not band and pb.left <= sq.left and pb.right >= sq.right:  # up/down
                    cands.append(db.Box(sq.left, min(sq.bottom, pb.bottom), sq.right, max(sq.top, pb.top)))
                hull = sq + pb                                            # corner: both ways
                cands.append(db.Box(hull.left, min(hull.bottom, y1), hull.right, max(hull.top, y2)))
            for tab in cands:
                if tab.left < xmin or tab.right > xmax:
                    continue
                tr = db.Region(tab)
                if not (tr.sized(sp - 1) & others).is_empty():
                    continue
                new = (mine + tr).merged()
                if faults(new) > base:
                    continue
                cost = (tr - mine).area()
                if best is None or cost < best[0]:
                    best = (cost, tab)
        if best is None:
            raise CellError(f"{c.name}: pin {pin}: no li1 tab reaches a li1 track crossing "
                            f"keeping li.3 ({rule('li.3')} um) from other nets")
        if best[0]:
            c.shapes(li_l).insert(best[1])
            allli = (allli + db.Region(best[1])).merged()


def compose(spec: Cell, t: Template, layout: db.Layout) -> db.Cell:
    return Composer(spec, t, layout).build()
