"""Level shifters lssa_1 and lsdcvs_1 (VDDL 0.4 V -> VPWR 1.8 V) on t272.

Both are DOUBLE-HEIGHT cells (2 x 2.72 = 5.44 um), drawn here rather than with
cellgen.Composer (one gate net per column, one Vt per row, no wells of their own):

    y = 5.44  VGND  ---------------------------------------------  VDDL met2 strap just below
              T-n   n devices (top half mirrored: its n row under the top VGND rail)
              T-p   VPWR-nwell pFETs | VDDL island (MPI)  | VPWR-nwell pFETs
    y = 2.72  VPWR  ---------------------------------------------  (both halves share it)
              B-p   hvt pFETs        | island n-tap       | rvt pFETs
              B-n   n devices (MN3, svt, raised, next to the dead zone)
    y = 0     VGND  ---------------------------------------------

* Both outer edges are VGND, so neighbours' nwells are far from the VDDL island.
* The island (nwell at VDDL: MPI and its n-tap) sits in a "dead zone" in x where the VPWR
  nwell is cut back by nwell.2a (1.27 um) on both sides. The two VPWR-nwell pieces carry one
  n-tap each, joined by a met1 bridge: VPB stays its own pin (as in the kit's isowell
  shifters) and the row's nwell stays connected through the cell.
* VDDL arrives only on a met2 strap over the full width at a fixed y near the top edge,
  clear of the top VGND met1 rail; a met2 column drops from it to MPI and to the island tap.
* Signals cross the middle VPWR rail on met2; no via sits on a VPWR/VGND rail.
* Gates of multi-finger devices are joined by a poly bar in the channel: n bars just above
  the n diffusion, p bars just below the p diffusion, so n and p gate contacts may share x.
* Vt: the full-width lvtn band of both n rows (template) stays whole along the VGND edges;
  the svt MN3 is raised so that a lvtn.1a strip of the band runs under it and gets a hole
  round it with lvtn.3a spacing (the nwell above it starts difftap.9 higher). hvtp covers
  the hvt pFETs (left of the island) of both halves and meets across VPWR; rvt pFETs sit
  right of the island.

Sizes come from SIZES (the one place to change them; the schematics in schematics/ are the
reference: tests/test_shifters_layout.py checks SIZES against them and runs LVS). PLAN says
which devices share a diffusion and the finger-count parity the shared S/D columns need;
wide devices are split into equal fingers (netgen merges parallel devices of equal L and
sums W). Floorplan, sizes and rules: docs/shifter-layout.md.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import klayout.db as db

from .. import pcells as pc
from ..cellgen import pin_access
from ..tech import DEVICES, RuleError, rule, snap, snap_up
from ..templates import Template

NLVT = "sky130_fd_pr__nfet_01v8_lvt"
NSVT = "sky130_fd_pr__nfet_01v8"
PSVT = "sky130_fd_pr__pfet_01v8"
PHVT = "sky130_fd_pr__pfet_01v8_hvt"

# device -> (model, total W um, L um), as in schematics/<cell>.cdl (fingers there are
# separate lines of equal W; here the total is what the layout must carry)
SIZES = {
    "lssa_1": {
        "MPI": (PSVT, 1.0, 0.15), "MNI": (NLVT, 3.0, 0.6), "MN1": (NLVT, 3.0, 0.6),
        "MN2": (NLVT, 1.0, 0.6), "MP1": (PHVT, 0.42, 0.15), "MP2": (PHVT, 0.42, 0.15),
        "MP3": (PSVT, 0.42, 0.65), "MP4": (PSVT, 0.42, 0.65), "MP5": (PSVT, 0.42, 0.3),
        "MP6": (PHVT, 1.26, 0.15), "MP7": (PSVT, 0.42, 0.3), "MP8": (PHVT, 1.26, 0.15),
        "MP9": (PHVT, 0.84, 0.15), "MN3": (NSVT, 0.42, 0.15),
    },
    "lsdcvs_1": {
        "MPI": (PSVT, 1.0, 0.15), "MNI": (NLVT, 4.0, 0.15), "MN1": (NLVT, 4.0, 0.15),
        "MN2": (NLVT, 4.0, 0.15), "MP1": (PHVT, 0.42, 4.0), "MP2": (PHVT, 0.42, 4.0),
        "MP3": (PHVT, 0.84, 0.15), "MN3": (NSVT, 0.42, 0.15),
    },
}
# finger width limits: n fingers fill at most the t272 n band; p fingers leave room for the
# p gate-contact row under them (the channel holds an n and a p contact row)
N_FINGER_MAX = 0.65
P_FINGER_MAX = 0.5

LICON = rule("licon.1")
SD_END = pc.diff_end_um()                    # 0.125: S/D contact centre to diffusion end
DIFF_SP = rule("difftap.3")                  # 0.27
NW_ENC = rule("difftap.8")                   # 0.18 nwell over p-diff (and n-tap, difftap.10)
NW_SP = rule("nwell.2a")                     # 1.27
PAD_HALF = LICON / 2 + rule("licon.8a")      # 0.165: poly / li pad half-width round a licon
MCON_HALF = rule("ct.1") / 2                 # a strap reaching an mcon's bottom edge
# VDDL strap width: our choice (>= m2.1), checked in Builder against the rail clearance; the
# P&R via2 onto it (M2M3_PR_R) brings its own met2 pad
STRAP_W = 0.24
# the builders' y levels (met1 jogs, tap li1) are drawn for this template only; the other
# templates' shifters are made from it by the retargeter
DRAWN_FOR = "t272"


INFO: dict = {}    # cell name -> floorplan numbers of the last build (docs, tests)


def strap_y(t: Template, name: str = "shifter") -> float:
    """VDDL strap centre: the highest met2 track whose strap keeps m2.2 from the top VGND
    rail's width, where the P&R grid's via stack puts its met2 pad (t272: 4.93)."""
    H = 2 * t.height
    top = H - t.rail_met1_width / 2 - rule("m2.2") - STRAP_W / 2
    off, pitch = t.tracks["met2"]["y"]
    y = round(off + math.floor((top - off) / pitch + 1e-9) * pitch, 4)
    if STRAP_W < rule("m2.1") or y - STRAP_W / 2 < t.height:
        raise ShifterError(f"{name}: VDDL strap {STRAP_W} um wide finds no met2 track in the "
                           f"top row of {t.name} keeping m2.2 from the VGND rail")
    return y


class ShifterError(RuleError):
    pass


def sd_gate(l: float) -> float:
    return pc.sd_to_gate_um(l)


def alt(dev: str, nf: int, a: str, b: str, g: str, l: float) -> list:
    """nf fingers of one device alternating S/D nets a, b: [a g b g a ...]."""
    out = [("d", a)]
    for i in range(nf):
        out += [("g", g, l, dev), ("d", b if i % 2 == 0 else a)]
    return out


def chain(*segs) -> list:
    """Join finger sequences that end and start on the same S/D net (shared column)."""
    out = list(segs[0])
    for s in segs[1:]:
        if out[-1] != s[0]:
            raise ShifterError(f"cannot share a S/D column between {out[-1]} and {s[0]}")
        out += s[1:]
    return out


@dataclass
class Strip:
    name: str
    half: str
    row: str            # "n" or "p"
    dev: str
    w: float
    y0: float
    items: list
    x: list = field(default_factory=list)

    def place(self, x_first: float) -> "Strip":
        self.x = [x_first]
        for a, b in zip(self.items, self.items[1:]):
            l = a[2] if a[0] == "g" else b[2]
            self.x.append(snap(self.x[-1] + sd_gate(l)))
        return self

    @staticmethod
    def length(items) -> float:
        """S/D-to-S/D span of a sequence."""
        return round(sum(2 * sd_gate(it[2]) for it in items if it[0] == "g"), 4)

    @property
    def lo(self) -> float:
        return round(self.x[0] - SD_END, 4)

    @property
    def hi(self) -> float:
        return round(self.x[-1] + SD_END, 4)

    def sds(self, net: str) -> list:
        return [x for x, it in zip(self.x, self.items) if it[0] == "d" and it[1] == net]

    def gates(self, net: str | None = None) -> list:
        return [(i, x) for i, (x, it) in enumerate(zip(self.x, self.items))
                if it[0] == "g" and (net is None or it[1] == net)]

    def gate_l(self, i: int) -> float:
        return self.items[i][2]


class Builder:
    """Draws a double-height cell from two half-rows in half-local coordinates: the bottom
    half "B" as drawn (VGND at 0, VPWR at 2.72), the top half "T" mirrored about y = 5.44 - y."""

    def __init__(self, t: Template, ly: db.Layout, name: str):
        if t.name != DRAWN_FOR:
            raise ShifterError(f"{name}: the shifters are drawn for {DRAWN_FOR} only (template "
                               f"{t.name}); other templates are made by the retargeter")
        self.t, self.ly, self.name = t, ly, name
        self.c = ly.create_cell(name)
        self.h = t.height
        self.H = round(2 * t.height, 4)
        self.reg = {}          # layer -> db.Region (implants and wells, drawn at the end)
        self.strips = []
        self.levels = {}
        self.tap_boxes = []          # (half, x1, y1, x2, y2): nsdm instead of psdm
        # met1 landing tracks of the S/D straps (cellgen: first/last track clear of the rails)
        tr = t.track_y("met1")
        m = t.rail_met1_width / 2 + rule("m1.2") + (rule("ct.1") + 2 * rule("m1.4")) / 2
        self.y_land_n = min(y for y in tr if y >= m - 1e-9)
        self.y_land_p = max(y for y in tr if y <= t.height - m + 1e-9)
        # li1 kept this far from a rail centre: half the li1 rail and li.3
        self.rail_li_clear = t.rail_li1_width / 2 + rule("li.3")
        self.strap_y = strap_y(t, name)

    # ------------------------------------------------------------------ geometry helpers
    def gy(self, half: str, y: float) -> float:
        return round(y if half == "B" else self.H - y, 4)

    def box(self, layer: str, half: str, x1, y1, x2, y2):
        pc.box(self.c, layer, x1, self.gy(half, y1), x2, self.gy(half, y2))

    def add(self, layer: str, half: str | None, x1, y1, x2, y2):
        if half is not None:
            y1, y2 = self.gy(half, y1), self.gy(half, y2)
        b = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)).to_itype(self.ly.dbu)
        self.reg.setdefault(layer, db.Region()).insert(b)

    def sub(self, layer: str, half: str | None, x1, y1, x2, y2):
        r = db.Region()
        if half is not None:
            y1, y2 = self.gy(half, y1), self.gy(half, y2)
        r.insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)).to_itype(self.ly.dbu))
        self.reg[layer] = self.reg.get(layer, db.Region()) - r

    def li(self, half, x1, y1, x2, y2):
        self.box("li1", half, x1, y1, x2, y2)

    def li_v(self, half, x, y1, y2):
        self.box("li1", half, x - LICON / 2, y1, x + LICON / 2, y2)

    def m1(self, half, x1, y1, x2, y2):
        """A met1 wire between two points on a horizontal or vertical line (0.14 wide)."""
        h = rule("m1.1") / 2
        self.box("met1", half, min(x1, x2) - h, min(y1, y2) - h, max(x1, x2) + h, max(y1, y2) + h)

    def m2(self, x1, y1, x2, y2):
        """A met2 wire in GLOBAL coordinates."""
        h = rule("m2.1") / 2
        pc.box(self.c, "met2", min(x1, x2) - h, min(y1, y2) - h, max(x1, x2) + h, max(y1, y2) + h)

    def mcon(self, half, x, y):
        pc.mcon_pad(self.c, x, self.gy(half, y), horizontal=True)

    def via(self, half, x, y):
        pc.via_pad(self.c, x, self.gy(half, y))

    # ------------------------------------------------------------------ rows
    def set_levels(self, half: str, wn: float, wp: float):
        """Channel of one half: n gate contacts just above the widest n finger, p gate
        contacts just below the widest p finger (licon.14 / licon.9+psdm.5a)."""
        t = self.t
        n_top = round(t.ndiff.lo + wn, 4)
        p_bot = round(t.pdiff.hi - wp, 4)
        nl = round(n_top + rule("licon.14"), 4)
        ph = round(p_bot - rule("licon.9") - rule("psdm.5a"), 4)   # as Magic checks it
        pl = round(ph - LICON, 4)
        if pl - rule("licon.8") - (nl + LICON + rule("licon.8")) < rule("poly.2") - 1e-9:
            raise ShifterError(f"{self.name}: half {half}: n fingers {wn} um and p fingers {wp} um "
                               "leave no room for two gate-contact rows (poly.2)")
        self.levels[half] = dict(n_top=n_top, p_bot=p_bot, nl=nl, nh=round(nl + LICON, 4),
                                 pl=pl, ph=ph, nm=round(nl + LICON / 2, 4),
                                 pm=round(pl + LICON / 2, 4))
        return self.levels[half]

    def strip(self, name, half, row, dev, w, items, x_first, y0=None) -> Strip:
        t = self.t
        if y0 is None:
            y0 = t.ndiff.lo if row == "n" else round(t.pdiff.hi - w, 4)
        s = Strip(name, half, row, dev, w, y0, items).place(x_first)
        for it in items:
            if it[0] == "g":
                pc.check_fet(dev, w, it[2], 1)
        self.strips.append(s)
        return s

    def draw_strip(self, s: Strip, li_ext: dict | None = None, free: bool = False):
        """Diffusion, gate stripes (endcaps; bars extend them), S/D contacts and li1 straps.
        li_ext: {S/D index: (lo, hi)} stretches a strap (half-local y)."""
        t, lv = self.t, self.levels[s.half]
        li_ext = li_ext or {}
        self.box("diff", s.half, s.lo, s.y0, s.hi, s.y0 + s.w)
        e = rule("poly.8")
        for i, x in enumerate(s.x):
            it = s.items[i]
            if it[0] == "g":
                self.box("poly", s.half, x - it[2] / 2, s.y0 - e, x + it[2] / 2, s.y0 + s.w + e)
        enc = rule("licon.5c")
        rail_li = self.rail_li_clear + rule("li.5")  # licon kept this far from a rail centre
        for i, x in enumerate(s.x):
            it = s.items[i]
            if it[0] != "d":
                continue
            net = it[1]
            if s.row == "n":
                lo = s.y0 + enc if net == "VGND" else max(s.y0 + enc, rail_li)
                hi = s.y0 + s.w - enc if free else \
                    min(s.y0 + s.w - enc, lv["nl"] - rule("li.3") - rule("li.5"))
            else:
                lo = max(s.y0 + enc, lv["ph"] + rule("li.3") + rule("li.5"))
                hi = min(s.y0 + s.w - enc, t.height - rail_li) if net != "VPWR" else s.y0 + s.w - enc
            ys = pc.licon_stack_y(lo, hi, 0.0)
            if not ys:
                raise ShifterError(f"{self.name}: {s.name} S/D {i} ({net}) has no room for a contact")
            for y in ys:
                self.box("licon1", s.half, x - LICON / 2, y, x + LICON / 2, y + LICON)
            a, b = ys[0] - rule("li.5"), ys[-1] + LICON + rule("li.5")
            if net == "VGND" and s.row == "n":
                a = 0.0
            if net == "VPWR" and s.row == "p":
                b = t.height
            if i in li_ext:
                a, b = min(a, li_ext[i][0]), max(b, li_ext[i][1])
            self.li_v(s.half, x, a, b)
        # implant-side checks of the strip are done by DRC; record the Vt of its gates
        return s

    def bar(self, half: str, row: str, gates: list, pads: list, li: str = "x",
            reach: dict | None = None):
        """Join gates (list of (strip, item index)) with a poly bar at the n or p gate-contact
        row, with a contact at each pad x. li: 'x' (pad li1 wide in x) or 'y' (tall).
        reach: {pad x: (x_lo, x_hi)} stretches a pad's li1 in x."""
        lv = self.levels[half]
        lo, hi = (lv["nl"], lv["nh"]) if row == "n" else (lv["pl"], lv["ph"])
        encx, ency = rule("licon.8a"), rule("licon.8")
        xs = [s.x[i] - s.gate_l(i) / 2 for s, i in gates] + [p - LICON / 2 - encx for p in pads]
        xe = [s.x[i] + s.gate_l(i) / 2 for s, i in gates] + [p + LICON / 2 + encx for p in pads]
        y1, y2 = lo - ency, hi + ency
        self.box("poly", half, min(xs), y1, max(xe), y2)
        for s, i in gates:
            l = s.gate_l(i)
            a = min(y1, s.y0 - rule("poly.8"))
            b = max(y2, s.y0 + s.w + rule("poly.8"))
            self.box("poly", half, s.x[i] - l / 2, a, s.x[i] + l / 2, b)
        for p in pads:
            self.box("licon1", half, p - LICON / 2, lo, p + LICON / 2, hi)
            e = rule("licon.6")
            self.add("npc_raw", half, p - LICON / 2 - e, lo - e, p + LICON / 2 + e, hi + e)
            if li == "x":
                a, b = p - LICON / 2 - rule("li.5"), p + LICON / 2 + rule("li.5")
                if reach and p in reach:
                    a, b = min(a, reach[p][0]), max(b, reach[p][1])
                self.li(half, a, lo, b, hi)
            else:
                self.li(half, p - LICON / 2, lo - rule("li.5"), p + LICON / 2, hi + rule("li.5"))
        return (lo + hi) / 2

    def tap_top(self) -> float:
        """Top of an n-tap in a p row: its nsdm ends where the tap cell's does (psdm.hi -
        nsdm.2 - nsdm.5a... i.e. nsdm.1/2 under the rail), so the psdm strip across VPWR
        stays nsdm.2 wide and taps of both halves or of a neighbouring tap cell keep nsdm.1."""
        t = self.t
        return round(t.height - rule("nsdm.1") / 2 - rule("nsdm.5a"), 4)

    def tap(self, half: str, kind: str, x: float, y1: float, y2: float, li_lo=None, li_hi=None):
        """An n-tap (in an nwell) at x from y1 to y2 (half-local), its own nsdm reaching
        down to the n-row nsdm band (psdm cut out), li1 strap."""
        t = self.t
        self.box("tap", half, x - LICON / 2, y1, x + LICON / 2, y2)
        ys = pc.licon_stack_y(y1, y2, rule("licon.7"))
        for y in ys:
            self.box("licon1", half, x - LICON / 2, y, x + LICON / 2, y + LICON)
        a, b = ys[0] - rule("li.5"), ys[-1] + LICON + rule("li.5")
        if li_lo is not None:
            a = min(a, li_lo)
        if li_hi is not None:
            b = max(b, li_hi)
        self.li_v(half, x, a, b)
        e = rule("nsdm.5a")
        hx = max(LICON / 2 + e, rule("nsdm.2") / 2)
        self.tap_boxes.append((half, x - hx, t.nsdm.hi, x + hx, y2 + e))

    # ------------------------------------------------------------------ frame
    def frame(self, W: float):
        t, c, H, h = self.t, self.c, self.H, self.h
        for y in (0.0, h, H):
            pc.rail(c, y, 0.0, W, t.rail_met1_width, t.rail_li1_width, t.rail_mcon_pitch, True)
        pc.box(c, "areaid.standardc", 0, 0, W, H)
        pc.box(c, "prBoundary", 0, 0, W, H)
        rw = t.rail_met1_width / 2
        for y, net in ((0.0, "VGND"), (h, "VPWR"), (H, "VGND")):
            pc.box(c, "met1.pin", 0, y - rw, W, y + rw)
            pc.label(c, "met1.label", net, W / 2, y)
        s = LICON / 2
        pc.box(c, "pwell.pin", W / 2 - s, -s, W / 2 + s, s)
        pc.label(c, "pwell.label", "VNB", W / 2, 0)

    def finish(self, W: float, vpb_xy: tuple):
        """Implants, wells, Vt layers and npc from the collected regions."""
        t = self.t
        dbu = self.ly.dbu
        toI = lambda v: round(v / dbu)   # noqa: E731
        # implants: n rows nsdm, p rows psdm (the two halves' psdm bands meet at VPWR)
        nsdm = db.Region()
        psdm = db.Region()
        for half in "BT":
            nsdm.insert(db.DBox(0, min(self.gy(half, t.nsdm.lo), self.gy(half, t.nsdm.hi)), W,
                                max(self.gy(half, t.nsdm.lo), self.gy(half, t.nsdm.hi))).to_itype(dbu))
            psdm.insert(db.DBox(0, min(self.gy(half, t.psdm.lo), self.gy(half, t.height)), W,
                                max(self.gy(half, t.psdm.lo), self.gy(half, t.height))).to_itype(dbu))
        taps = db.Region()
        for half, x1, y1, x2, y2 in self.tap_boxes:
            # reach a cell edge rather than leave an implant sliver (nsdm.1 / psdm.2) there
            x1 = 0.0 if x1 < rule("nsdm.1") else x1
            x2 = W if W - x2 < rule("nsdm.1") else x2
            taps.insert(db.DBox(x1, min(self.gy(half, y1), self.gy(half, y2)), x2,
                                max(self.gy(half, y1), self.gy(half, y2))).to_itype(dbu))
        nsdm = (nsdm + taps).merged()
        psdm = (psdm - taps).merged()
        self._insert("nsdm", nsdm)
        self._insert("psdm", psdm)
        for layer in ("nwell", "lvtn", "hvtp"):
            if layer in self.reg:
                self._insert(layer, self.reg[layer].merged())
        # npc: every gate licon by licon.6, gaps under npc.2 filled, reaching the cell edge
        # when closer to it than npc.2 (abutting cells carry the template npc band)
        if "npc_raw" in self.reg:
            g = toI(rule("npc.1") / 2)
            npc = self.reg["npc_raw"].merged().sized(g).merged().sized(-g).merged()
            out = db.Region()
            for p in npc.each():
                b = p.bbox()
                x1 = 0 if b.left < toI(rule("npc.1")) else b.left
                x2 = toI(W) if toI(W) - b.right < toI(rule("npc.1")) else b.right
                out.insert(db.Box(x1, b.bottom, x2, b.top))
            self._insert("npc", out.merged())
        x, y = vpb_xy
        s = LICON / 2
        pc.box(self.c, "nwell.pin", x - s, y - s, x + s, y + s)
        pc.label(self.c, "nwell.label", "VPB", x, y)

    def wells(self, W: float, xL: float, island: tuple, xR: float, svt_n: Strip):
        """VPWR nwell left of xL and right of xR, the VDDL island between, in both halves;
        over the raised svt nFET of the bottom half the nwell starts difftap.9 above it
        (to xL, so no nwell tooth narrower than nwell.1 hangs beside it)."""
        t = self.t
        for half in "BT":
            self.add("nwell", half, -t.nwell_overhang, t.nwell.lo, xL, t.height)
            self.add("nwell", half, xR, t.nwell.lo, W + t.nwell_overhang, t.height)
            self.add("nwell", half, island[0], t.nwell.lo, island[1], t.height)
        s = svt_n
        x1 = s.lo - rule("difftap.9")
        x2 = s.hi + rule("difftap.9")
        if xL - x2 < rule("nwell.1"):
            x2 = xL
        top = s.y0 + s.w + rule("difftap.9")
        self.sub("nwell", "B", x1, t.nwell.lo, x2, top)

    def _insert(self, layer: str, r: db.Region):
        self.c.shapes(pc.layer(self.ly, layer)).insert(r)

    def vt_bands(self, W: float, holes: list):
        """lvtn band over both n rows from the VGND edge (template), minus the holes
        (x1, x2, half, y_bottom) round svt nFETs."""
        t = self.t
        top = t.ndiff.hi + rule("lvtn.4b")
        for half in "BT":
            self.add("lvtn", half, 0, 0, W, top)
        for x1, x2, half, y1 in holes:
            self.sub("lvtn", half, x1, y1, x2, top)

    def hvtp(self, W: float, strips: list, rvt: list):
        """hvtp over the x ranges of the hvt strips (lvtn.4b round their gates), from lvtn.4b
        below the lowest hvt diffusion of the bottom half to the mirror of that in the top
        half, so the halves meet across VPWR; ranges closer than hvtp.2 merged, reaching the
        cell edge when closer to it than hvtp.2. Every rvt pFET gate must stay hvtp.4 away."""
        dbu = self.ly.dbu
        e, sp = rule("lvtn.4b"), rule("hvtp.2")
        xs = []
        ylo = {"B": self.h, "T": self.h}
        for s in strips:
            gs = s.gates()
            xs.append([gs[0][1] - s.gate_l(gs[0][0]) / 2 - e, gs[-1][1] + s.gate_l(gs[-1][0]) / 2 + e])
            ylo[s.half] = min(ylo[s.half], s.y0 - e)
        xs.sort()
        merged = []
        for a, b_ in xs:
            if merged and a - merged[-1][1] < sp - 1e-9:
                merged[-1][1] = max(merged[-1][1], b_)
            else:
                merged.append([a, b_])
        r = db.Region()
        for a, b_ in merged:
            a = 0.0 if a < sp else snap(a)
            b_ = W if W - b_ < sp else snap(b_)
            r.insert(db.DBox(a, self.gy("B", ylo["B"]), b_, self.gy("T", ylo["T"])).to_itype(dbu))
        r = r.merged()
        for s in rvt:
            for i, x in s.gates():
                l = s.gate_l(i)
                y1, y2 = sorted((self.gy(s.half, s.y0), self.gy(s.half, s.y0 + s.w)))
                gate = db.Region(db.DBox(x - l / 2, y1, x + l / 2, y2).to_itype(dbu))
                near = gate.sized(round(rule("hvtp.4") / dbu) - 1) & r
                if not near.is_empty():
                    raise ShifterError(f"{self.name}: rvt gate of {s.name} at x={x} within hvtp.4 "
                                       "of hvtp")
        self.reg["hvtp"] = r


def place_svt_n(b: Builder, dev: str, w: float, l: float, items: list, x_drain: str) -> tuple:
    """The svt output nFET (MN3) in the bottom n row under the full-width lvtn band: raised
    so that a lvtn.1a strip of the band stays along the VGND edge (it merges with any
    neighbour's band across that rail, so cells stacked either way up never meet a cut) and
    lvtn.3a separates its gate from the band; the band gets a hole round it (reaching the
    cell's side edge when closer to it than lvtn.1a). Its gate contact sits under the
    diffusion, offset towards the drain, at the y of the n-row met1 landings.
    items: [VGND, gate, drain]; x_drain: x of the drain column. Returns (strip, hole,
    contact x, contact y)."""
    t = b.t
    y0 = round(rule("lvtn.1a") + rule("lvtn.3a"), 4)
    if y0 + w > b.levels["B"]["pl"] - rule("licon.14") + 1e-9:
        raise ShifterError(f"{b.name}: the svt nFET (W {w}) does not fit under the p gate contacts")
    tmp = Strip("tmp", "B", "n", dev, w, 0, items).place(0.0)
    s = b.strip("MN3", "B", "n", dev, w, items, snap(x_drain - tmp.x[2]), y0=y0)
    g = s.x[1]
    hole = [round(g - l / 2 - rule("lvtn.3a"), 4), round(g + l / 2 + rule("lvtn.3a"), 4)]
    if hole[0] < rule("lvtn.1a"):
        hole[0] = 0.0
    hi = round(y0 - rule("licon.14"), 4)
    lo = round(hi - LICON, 4)
    if lo - rule("li.5") < b.rail_li_clear - 1e-9:
        raise ShifterError(f"{b.name}: no room for the svt nFET's gate contact under it")
    # contact li1 clears the source strap by li.3; li1 wide in x, so the drain strap above
    # clears it by its height
    px = snap(s.x[0] + LICON / 2 + rule("li.3") + PAD_HALF)
    encx, ency = rule("licon.8a"), rule("licon.8")
    b.box("poly", "B", px - LICON / 2 - encx, lo - ency, px + LICON / 2 + encx, hi + ency)
    b.box("poly", "B", g - l / 2, lo - ency, g + l / 2, y0 + w + rule("poly.8"))
    b.box("poly", "B", g - l / 2, lo - ency, px, hi + ency)
    b.box("licon1", "B", px - LICON / 2, lo, px + LICON / 2, hi)
    # li1 up to cover an mcon on the n-row landing track (clear of the VGND met1 rail)
    ym = b.y_land_n
    b.li("B", px - PAD_HALF, lo, px + PAD_HALF, max(hi, ym + rule("ct.1") / 2))
    e6 = rule("licon.6")
    b.add("npc_raw", "B", px - LICON / 2 - e6, lo - e6, px + LICON / 2 + e6, hi + e6)
    # its diffusion stands above the nsdm band: nsdm round it, down into the band
    e = rule("nsdm.5a")
    b.tap_boxes.append(("B", s.lo - e, t.nsdm.hi, s.hi + e, y0 + w + e))
    return s, hole, px, ym


# ============================================================================ lssa_1
# How each floorplan uses the devices: which share a diffusion (and so one finger width),
# and the finger-count parity the shared S/D columns need ("even", "odd", 1: one finger).
PLAN = {
    "lssa_1": dict(
        groups=[("MN2", "MNI"), ("MP8", "MP9"), ("MP4", "MP7"), ("MP3", "MP5")],
        parity={"MN1": "even", "MN2": "even", "MNI": "even", "MP8": "odd", "MP9": "even",
                "MP6": "odd", "MP1": 1, "MP2": 1, "MP3": 1, "MP4": 1, "MP5": 1, "MP7": 1,
                "MN3": 1, "MPI": 1}),
    "lsdcvs_1": dict(
        groups=[("MN2", "MNI"), ("MP1", "MP3")],
        parity={"MN1": "even", "MN2": "even", "MNI": "even", "MP3": "even", "MP1": 1,
                "MP2": 1, "MN3": 1, "MPI": 1}),
}


def _parity_ok(nf: int, want) -> bool:
    return want is None or (want == 1 and nf == 1) or (want == "even" and nf % 2 == 0) or \
        (want == "odd" and nf % 2 == 1)


def _split_all(cell: str) -> dict:
    """{device: (model, fingers, finger W, L)}: devices that share a diffusion get one finger
    width, the widest (<= the row limit, on the 5 nm grid, >= 0.42 um) that splits every total
    of the group into a finger count of the parity the floorplan needs."""
    sizes, plan = SIZES[cell], PLAN[cell]
    out = {}
    grouped = {n for g in plan["groups"] for n in g}
    groups = list(plan["groups"]) + [(n,) for n in sizes if n not in grouped]
    for g in groups:
        kinds = {DEVICES[sizes[n][0]]["kind"] for n in g}
        if g == ("MPI",):
            dev, w, l = sizes["MPI"]
            if w > 1.0 + 1e-9:
                raise ShifterError(f"{cell}: MPI W = {w} um exceeds the t272 p band (1.0 um); "
                                   "it is one finger in its island")
            out["MPI"] = (dev, 1, w, l)
            continue
        wmax = N_FINGER_MAX if kinds == {"n"} else P_FINGER_MAX
        wf = round(math.floor(wmax / 0.005 + 1e-6) * 0.005, 3)
        found = None
        while wf >= rule("difftap.2") - 1e-9:
            nfs = {n: sizes[n][1] / wf for n in g}
            if all(abs(v - round(v)) < 1e-6 and _parity_ok(round(v), plan["parity"].get(n))
                   for n, v in nfs.items()):
                found = {n: (sizes[n][0], round(v), wf, sizes[n][2]) for n, v in nfs.items()}
                break
            wf = round(wf - 0.005, 3)
        if not found:
            need = ", ".join(f"{n} W={sizes[n][1]} ({plan['parity'].get(n) or 'any'} fingers)"
                             for n in g)
            raise ShifterError(f"{cell}: no finger width <= {wmax} um splits {need}; the "
                               f"floorplan shares one diffusion and S/D columns between them "
                               "(docs/shifter-layout.md); change SIZES or the floorplan")
        out.update(found)
    return out


def _same_w(cell, *names, F):
    ws = {F[n][2] for n in names}
    assert len(ws) == 1, (cell, names, ws)
    return ws.pop()


def _site_round(t: Template, w: float) -> float:
    return round(math.ceil(w / t.site_width - 1e-9) * t.site_width, 4)


def _width(t: Template, b: Builder, xR: float, *extra) -> float:
    """Cell width: every strip and extra x plus the edge margin, on whole sites, and wide
    enough that the right VPWR-nwell piece is nwell.1 wide by itself (not only once a
    neighbour's nwell merges with it)."""
    e = snap(SD_END + DIFF_SP / 2) - SD_END
    need = max([s.hi for s in b.strips] + list(extra)) + e
    need = max(need, xR + rule("nwell.1") - t.nwell_overhang)
    return _site_round(t, need)


def lssa_1(t: Template, ly: db.Layout) -> db.Cell:
    """The self-adapting-PUN shifter (schematics/lssa_1.cdl)."""
    cell = "lssa_1"
    F = _split_all(cell)
    b = Builder(t, ly, t.cell_name("lssa", 1))
    dev = lambda n: F[n][0]          # noqa: E731
    nf = lambda n: F[n][1]           # noqa: E731
    L = lambda n: F[n][3]            # noqa: E731
    # finger widths per strip
    w_h8 = _same_w(cell, "MP9", "MP8", F=F)
    w_mp1, w_mp2 = F["MP1"][2], F["MP2"][2]
    w_h6 = F["MP6"][2]
    w_r74 = _same_w(cell, "MP7", "MP4", F=F)
    w_r53 = _same_w(cell, "MP5", "MP3", F=F)
    w_mn1, w_mn3 = F["MN1"][2], F["MN3"][2]
    w_tn = _same_w(cell, "MN2", "MNI", F=F)
    lvB = b.set_levels("B", w_mn1, max(w_h8, w_mp1, w_r74))
    lvT = b.set_levels("T", w_tn, max(w_h6, w_mp2, w_r53))
    # ---- sequences
    h8 = chain(alt(dev("MP8"), nf("MP8"), "BL", "VPWR", "NH", L("MP8")),
               alt(dev("MP9"), nf("MP9"), "VPWR", "X", "NHH", L("MP9")))
    mp1 = alt(dev("MP1"), nf("MP1"), "NHH", "NH", "NH", L("MP1"))
    r74 = chain(alt(dev("MP4"), nf("MP4"), "VPWR", "NLL", "NHH", L("MP4")),
                alt(dev("MP7"), nf("MP7"), "NLL", "BL", "NLL", L("MP7")))
    h6 = alt(dev("MP6"), nf("MP6"), "BH", "VPWR", "NL", L("MP6"))
    mp2 = alt(dev("MP2"), nf("MP2"), "NL", "NLL", "NL", L("MP2"))
    r53 = chain(alt(dev("MP3"), nf("MP3"), "VPWR", "NHH", "NLL", L("MP3")),
                alt(dev("MP5"), nf("MP5"), "NHH", "BH", "NHH", L("MP5")))
    mpi = [("d", "AN"), ("g", "A", L("MPI"), dev("MPI")), ("d", "VDDL")]
    mn3 = alt(dev("MN3"), nf("MN3"), "VGND", "X", "NH", L("MN3"))
    mn1 = alt(dev("MN1"), nf("MN1"), "NH", "VGND", "A", L("MN1"))
    tn = chain(alt(dev("MN2"), nf("MN2"), "VGND", "NL", "AN", L("MN2")),
               alt(dev("MNI"), nf("MNI"), "VGND", "AN", "A", L("MNI")))
    assert mp1[-1][1] == "NH" and mp2[-1][1] == "NLL" and r53[-1][1] == "BH" \
        and r74[-1][1] == "BL" and h8[-1][1] == "VPWR" and h6[-1][1] == "VPWR"

    e0 = snap(SD_END + DIFF_SP / 2)    # 0.26: first S/D column from the cell edge
    # ---- B-p left (hvt): MP1 | MP8+MP9 (X, and MN3 under it, next to the dead zone)
    sMP1 = b.strip("MP1", "B", "p", dev("MP1"), w_mp1, mp1, e0)
    sH8 = b.strip("H8", "B", "p", dev("MP9"), w_h8, h8, snap(sMP1.hi + DIFF_SP + SD_END))
    xL_B = round(sH8.hi + NW_ENC, 4)
    # ---- T-p left: tapL | H6 | MP2 (MP2's NL above MN2's leftmost NL drain)
    tapL_x = snap(e0 - SD_END + LICON / 2)          # a tap column as far in as a diffusion
    h6_len = Strip.length(h6)
    mp2_len = Strip.length(mp2)
    nfI, nf2 = nf("MNI"), nf("MN2")
    pitchI = 2 * sd_gate(L("MNI"))                   # S/D column pitch
    pitch2 = 2 * sd_gate(L("MN2"))

    def t_plan(xL):
        """T-half x plan for a given left VPWR-nwell edge; None if it does not fit."""
        xI0 = round(xL + NW_SP, 4)
        x_an = snap(xI0 + NW_ENC + SD_END)              # MPI AN column
        best = None
        for j in range(nfI // 2):                        # AN drains of MNI left of x_an
            s = snap(x_an - pitchI - 2 * j * pitchI)     # MNI first S/D (shared VGND)
            nl_left = snap(s - pitch2 * (nf2 - 1))       # MN2 leftmost NL drain
            mp2_nl = nl_left
            mp2_hi = mp2_nl + mp2_len + SD_END
            if mp2_hi + NW_ENC > xL + 1e-9:
                continue
            h6_hi = mp2_nl - SD_END - DIFF_SP
            h6_first = round(h6_hi - SD_END - h6_len, 4)
            if h6_first - SD_END < tapL_x + LICON / 2 + DIFF_SP - 1e-9:
                continue
            if s - pitch2 * nf2 - SD_END < e0 - SD_END - 1e-9:
                continue
            best = dict(j=j, s=s, x_an=x_an, xI0=xI0, mp2_nl=mp2_nl, h6_first=h6_first)
        return best

    xL = xL_B
    plan = None
    for _ in range(400):
        plan = t_plan(xL)
        if plan:
            break
        xL = round(xL + 0.005, 4)
    if not plan:
        raise ShifterError(f"{cell}: no T-half plan fits")
    xI0 = plan["xI0"]
    xI1 = round(xI0 + NW_ENC + Strip.length(mpi) + 2 * SD_END + NW_ENC, 4)
    xR = round(xI1 + NW_SP, 4)
    sH6 = b.strip("H6", "T", "p", dev("MP6"), w_h6, h6, plan["h6_first"])
    sMP2 = b.strip("MP2", "T", "p", dev("MP2"), w_mp2, mp2, plan["mp2_nl"])
    sMPI = b.strip("MPI", "T", "p", dev("MPI"), F["MPI"][2], mpi, plan["x_an"], y0=t.pdiff.lo)
    # ---- R side: T-p tapR | R53 ; B-p R74 with its NLL under R53's NLL gate
    tapR_x = snap(xR + NW_ENC + LICON / 2)
    # R74's NLL column under R53's MP3 gate (the NLL met2 column): the later of the two
    off53 = Strip("tmp", "T", "p", dev("MP3"), w_r53, 0, r53).place(0.0).gates("NLL")[0][1]
    off74 = Strip("tmp", "B", "p", dev("MP4"), w_r74, 0, r74).place(0.0).sds("NLL")[0]
    x_nll = snap(max(tapR_x + LICON / 2 + DIFF_SP + SD_END + off53, xR + NW_ENC + SD_END + off74))
    sR53 = b.strip("R53", "T", "p", dev("MP3"), w_r53, r53, snap(x_nll - off53))
    g_nll = sR53.gates("NLL")[0][1]
    sR74 = b.strip("R74", "B", "p", dev("MP4"), w_r74, r74, snap(x_nll - off74))
    # ---- B-n: MN3 under MP9's X, MN1 right of it (under the dead zone)
    x_X = sH8.sds("X")[0]
    sMN3, hole, px3, py3 = place_svt_n(b, dev("MN3"), w_mn3, L("MN3"), mn3, x_X)
    s1 = snap_up(max(sMN3.hi + DIFF_SP + SD_END,
                     hole[1] + rule("lvtn.4b") + L("MN1") / 2 - sd_gate(L("MN1"))))
    sMN1 = b.strip("MN1", "B", "n", dev("MN1"), w_mn1, mn1, s1)
    nh_mp1 = sMP1.sds("NH")[0]
    # ---- T-n: MN2 + MNI
    sTN = b.strip("TN", "T", "n", dev("MNI"), w_tn, tn, snap(plan["s"] - pitch2 * nf2))
    x_v = sMPI.sds("VDDL")[0]
    W = _width(t, b, xR, x_v + t.site_width + PAD_HALF)

    # ---- draw strips (with li1 strap stretches for the li1-only connections)
    x_an, x_v = sMPI.sds("AN")[0], sMPI.sds("VDDL")[0]
    lB, lT = lvB, lvT
    i_of = lambda s, x: s.x.index(x)   # noqa: E731
    UP, DN = 9.0, 0.0            # li_ext: (new bottom, new top); 9 / 0 leave a side alone
    b.draw_strip(sH8, {i_of(sH8, x_X): (sMN3.y0 + sMN3.w / 2, DN)})
    b.draw_strip(sMN3, {i_of(sMN3, x_X): (UP, lB["pl"])}, free=True)
    b.draw_strip(sMP1, {0: (lB["pl"], DN), 2: (lB["pl"], DN)})
    b.draw_strip(sMN1)
    b.draw_strip(sR74, {i_of(sR74, sR74.sds("NLL")[0]): (1.3 - MCON_HALF, DN)})
    b.draw_strip(sH6)
    b.draw_strip(sMP2, {0: (lT["pl"], DN), 2: (lT["pm"] - MCON_HALF, DN)})
    b.draw_strip(sMPI, {0: (lT["n_top"], DN), 2: (lT["nl"], DN)})
    b.draw_strip(sR53, {i_of(sR53, sR53.sds("NHH")[0]): (1.3 - MCON_HALF, DN)})
    nl_left = sTN.sds("NL")[0]
    b.draw_strip(sTN, {i_of(sTN, nl_left): (UP, lT["pl"]), i_of(sTN, x_an): (UP, lT["n_top"] + 0.1)})

    # ---- gates
    # B: MP9's gates (NHH) with their contact right of the X li1 column
    pad_x = snap(x_X + LICON / 2 + rule("li.3") + PAD_HALF)
    b.bar("B", "p", [(sH8, i) for i, _ in sH8.gates("NHH")], [pad_x])
    # MP1 + MP8 gates (NH): one bar, a contact over MP1's NH column (li1 to its strap, the
    # diode) and one over MP8's first VPWR column (met1 down to the NH trunk)
    x_nh = sH8.sds("VPWR")[0]
    b.bar("B", "p", [(sMP1, i) for i, _ in sMP1.gates()] + [(sH8, i) for i, _ in sH8.gates("NH")],
          [nh_mp1, x_nh])
    # MN1 (A): bar with the A contact at x_a (right of the VDDL column)
    x_a = snap(x_v + t.site_width)
    b.bar("B", "n", [(sMN1, i) for i, _ in sMN1.gates()], [x_a])
    # R74: MP4 gate NHH (met1), MP7 gate NLL (li1 to the NLL strap)
    gi4 = sR74.gates("NHH")[0]
    gi7 = sR74.gates("NLL")[0]
    b.bar("B", "p", [(sR74, gi4[0])], [gi4[1]], li="y")
    nll_b = sR74.sds("NLL")[0]
    b.bar("B", "p", [(sR74, gi7[0])], [gi7[1]], li="y")
    # li1 from the NLL column to the diode's gate pad, as tall as the pad: a shorter strap
    # leaves a notch narrower than li.3 when the diode's L is short (L 0.3: 0.12 um)
    b.li("B", nll_b - LICON / 2, lB["pm"] - PAD_HALF, gi7[1], lB["pm"] + PAD_HALF)
    # T: MN2 (AN) bar, contact at its right end; AN li1 from there to MPI's AN column
    g2 = [g for g in sTN.gates("AN")]
    gI = [g for g in sTN.gates("A")]
    an_pad = snap(min(g2[-1][1], gI[0][1] - L("MNI") / 2 - rule("poly.2") - PAD_HALF))
    b.bar("T", "n", [(sTN, i) for i, _ in g2], [an_pad], reach={an_pad: (an_pad - PAD_HALF, x_an + LICON / 2)})
    # MNI (A) bar joined to MPI's gate; A contact at x_a
    b.bar("T", "n", [(sTN, i) for i, _ in gI] + [(sMPI, sMPI.gates()[0][0])], [x_a])
    # MP6 + MP2 gates (NL): one bar, contact over MP2's NL column
    b.bar("T", "p", [(sH6, i) for i, _ in sH6.gates()] + [(sMP2, i) for i, _ in sMP2.gates()],
          [sMP2.x[0]])
    gi3 = sR53.gates("NLL")[0]
    gi5 = sR53.gates("NHH")[0]
    nhh_t = sR53.sds("NHH")[0]
    b.bar("T", "p", [(sR53, gi3[0])], [gi3[1]], li="y")
    b.bar("T", "p", [(sR53, gi5[0])], [gi5[1]], li="y")
    b.li("T", nhh_t - LICON / 2, lT["pm"] - PAD_HALF, gi5[1], lT["pm"] + PAD_HALF)

    # ---- taps: island (VDDL, B half under MPI's VDDL column), VPB taps in T
    tap_hi = b.tap_top()
    b.tap("B", "n", x_v, t.pdiff.lo, tap_hi, li_lo=1.4 - MCON_HALF)
    b.tap("T", "n", tapL_x, t.pdiff.lo, tap_hi, li_lo=1.4 - MCON_HALF)
    b.tap("T", "n", tapR_x, t.pdiff.lo, tap_hi, li_lo=1.4 - MCON_HALF)

    # ---- met1 / met2 routing
    # NH (B): trunk over MN1's NH drains and MN3's gate contact, up to the MP1/MP8 bar
    nh = sMN1.sds("NH")
    for x in nh:
        b.mcon("B", x, b.y_land_n)
    b.mcon("B", px3, py3)
    b.m1("B", x_nh, b.y_land_n, nh[-1], b.y_land_n)
    b.m1("B", x_nh, b.y_land_n, x_nh, lB["pm"])
    b.mcon("B", x_nh, lB["pm"])
    # NHH (B): MP1's NHH -> met2 -> MP9's gate contact -> met1 across the dead zone to MP4's
    # gate and to the column that climbs to R53's NHH
    nhh_b = sMP1.sds("NHH")[0]
    b.mcon("B", nhh_b, lB["pm"])
    b.via("B", nhh_b, lB["pm"])
    b.m2(nhh_b, lB["pm"], pad_x, lB["pm"])
    b.mcon("B", pad_x, lB["pm"])
    b.via("B", pad_x, lB["pm"])
    b.mcon("B", gi4[1], lB["pm"])
    b.m1("B", pad_x, lB["pm"], nhh_t, lB["pm"])
    b.via("B", nhh_t, lB["pm"])
    b.mcon("T", nhh_t, 1.3)
    b.via("T", nhh_t, 1.3)
    b.m2(nhh_t, b.gy("B", lB["pm"]), nhh_t, b.gy("T", 1.3))
    # BL (B): H8's BL columns to MP7's BL along the p landing row
    bl = sH8.sds("BL") + sR74.sds("BL")
    for x in bl:
        b.mcon("B", x, b.y_land_p)
    b.m1("B", bl[0], b.y_land_p, bl[-1], b.y_land_p)
    # NLL: MP7/MP4 column (B) -> met2 -> R53's MP3 gate (T) <- met1 from MP2's NLL (T)
    b.mcon("B", nll_b, 1.3)
    b.via("B", nll_b, 1.3)
    b.mcon("T", g_nll, lT["pm"])
    b.via("T", nll_b, lT["pm"])
    b.m2(nll_b, b.gy("B", 1.3), nll_b, b.gy("T", lT["pm"]))
    nll_t = sMP2.sds("NLL")[0]
    b.mcon("T", nll_t, lT["pm"])
    b.m1("T", nll_t, lT["pm"], g_nll, lT["pm"])
    # BH (T): H6's BH columns to MP5's BH
    bh = sH6.sds("BH") + sR53.sds("BH")
    for x in bh:
        b.mcon("T", x, b.y_land_p)
    b.m1("T", bh[0], b.y_land_p, bh[-1], b.y_land_p)
    # NL (T): trunk over MN2's NL drains (the leftmost climbs in li1 to MP2)
    nl = sTN.sds("NL")
    if len(nl) > 1:                  # one NL column needs no trunk (a lone pad fails met1.6)
        for x in nl:
            b.mcon("T", x, b.y_land_n)
        b.m1("T", nl[0], b.y_land_n, nl[-1], b.y_land_n)
    # AN (T): trunk over MNI's AN drains
    an = sTN.sds("AN")
    for x in an:
        b.mcon("T", x, b.y_land_n)
    b.m1("T", an[0], b.y_land_n, an[-1], b.y_land_n)
    # A: MN1 bar contact (B) -> met2 -> MNI bar contact (T)
    b.mcon("B", x_a, lB["nm"])
    b.via("B", x_a, lB["nm"])
    b.mcon("T", x_a, lT["nm"])
    b.via("T", x_a, lT["nm"])
    b.m2(x_a, b.gy("B", lB["nm"]), x_a, b.gy("T", lT["nm"]))
    # VDDL: strap across the cell; column down to MPI's VDDL and the island tap
    yv = lT["nm"]
    b.mcon("T", x_v, yv)
    b.via("T", x_v, yv)
    b.mcon("B", x_v, 1.4)
    b.via("B", x_v, 1.4)
    b.m2(x_v, b.gy("B", 1.4), x_v, b.strap_y)
    pc.box(b.c, "met2", 0, b.strap_y - STRAP_W / 2, W, b.strap_y + STRAP_W / 2)
    pc.box(b.c, "met2.pin", 0, b.strap_y - STRAP_W / 2, W, b.strap_y + STRAP_W / 2)
    pc.label(b.c, "met2.label", "VDDL", W / 2, b.strap_y)
    # VPB: bridge between the two VPWR-nwell taps (T half)
    for x in (tapL_x, tapR_x):
        b.mcon("T", x, 1.4)
    b.m1("T", tapL_x, 1.4, tapR_x, 1.4)

    # ---- pins
    b.box("li1.pin", "B", x_a - LICON / 2, lB["nl"], x_a + LICON / 2, lB["nh"])
    pc.label(b.c, "li1.label", "A", x_a, b.gy("B", lB["nm"]))
    yx = round((lB["n_top"] + lB["pl"]) / 2, 3)
    b.box("li1.pin", "B", x_X - LICON / 2, lB["n_top"] + 0.1, x_X + LICON / 2, lB["pl"] - 0.1)
    pc.label(b.c, "li1.label", "X", x_X, yx)

    # ---- wells, implants, Vt, frame
    b.wells(W, xL, (xI0, xI1), xR, sMN3)
    b.vt_bands(W, [(hole[0], hole[1], "B", rule("lvtn.1a"))])
    b.hvtp(W, [sH8, sMP1, sH6, sMP2], [sR74, sR53, sMPI])
    b.frame(W)
    b.finish(W, (round(xL / 2, 3), round(t.height - 0.24, 3)))
    pin_access(b.c, ly, t, ["A", "X"], W)
    INFO[b.name] = dict(W=W, xL=xL, island=(xI0, xI1), xR=xR, fingers=F, strips={s_.name: (s_.lo, s_.hi) for s_ in b.strips})
    return b.c


def lsdcvs_1(t: Template, ly: db.Layout) -> db.Cell:
    """The plain DCVS shifter (schematics/lsdcvs_1.cdl): the lssa_1 floorplan with one
    cross-coupled hvt pair (L = 4 um) on the left of the island and no rvt side."""
    cell = "lsdcvs_1"
    F = _split_all(cell)
    b = Builder(t, ly, t.cell_name("lsdcvs", 1))
    dev = lambda n: F[n][0]          # noqa: E731
    nf = lambda n: F[n][1]           # noqa: E731
    L = lambda n: F[n][3]            # noqa: E731
    w_bp = _same_w(cell, "MP3", "MP1", F=F)
    w_mp2 = F["MP2"][2]
    w_mn1, w_mn3 = F["MN1"][2], F["MN3"][2]
    w_tn = _same_w(cell, "MN2", "MNI", F=F)
    lvB = b.set_levels("B", w_mn1, w_bp)
    lvT = b.set_levels("T", w_tn, w_mp2)

    # MP1 (N1 at the cell edge) then MP3's fingers VPWR g X g VPWR (X next to the dead zone)
    bp = chain(alt(dev("MP1"), 1, "N1", "VPWR", "N2", L("MP1")),
               alt(dev("MP3"), nf("MP3"), "VPWR", "X", "N1", L("MP3")))
    mp2 = alt(dev("MP2"), 1, "VPWR", "N2", "N1", L("MP2"))
    mpi = [("d", "AN"), ("g", "A", L("MPI"), dev("MPI")), ("d", "VDDL")]
    mn3 = alt(dev("MN3"), nf("MN3"), "VGND", "X", "N1", L("MN3"))
    mn1 = alt(dev("MN1"), nf("MN1"), "N1", "VGND", "A", L("MN1"))
    tn = chain(alt(dev("MN2"), nf("MN2"), "VGND", "N2", "AN", L("MN2")),
               alt(dev("MNI"), nf("MNI"), "VGND", "AN", "A", L("MNI")))
    e0 = snap(SD_END + DIFF_SP / 2)
    sBP = b.strip("BP", "B", "p", dev("MP1"), w_bp, bp, e0)
    xL_B = round(sBP.hi + NW_ENC, 4)
    tapL_x = snap(e0 - SD_END + LICON / 2)
    mp2_len = Strip.length(mp2)
    nfI, nf2 = nf("MNI"), nf("MN2")
    pitchI = 2 * sd_gate(L("MNI"))
    pitch2 = 2 * sd_gate(L("MN2"))
    x_n1 = None

    def t_plan(xL):
        xI0 = round(xL + NW_SP, 4)
        x_an = snap(xI0 + NW_ENC + SD_END)
        for j in reversed(range(nfI // 2)):          # MNI as far left as MP2 allows
            s = snap(x_an - pitchI - 2 * j * pitchI)
            # MN2's N2 drains, right to left; the rightmost one is under MN2's gate contact
            n2 = [snap(s - pitch2 * (2 * i + 1)) for i in range(nf2 // 2)][1:]
            for x in n2:
                right = x + SD_END + NW_ENC
                left = x - mp2_len - SD_END
                if right <= xL + 1e-9 and left >= tapL_x + LICON / 2 + DIFF_SP - 1e-9 \
                        and s - pitch2 * nf2 - SD_END >= e0 - SD_END - 1e-9:
                    return dict(s=s, x_an=x_an, xI0=xI0, mp2_n2=x)
        return None

    xL, plan = xL_B, None
    for _ in range(1000):
        plan = t_plan(xL)
        if plan:
            break
        xL = round(xL + 0.005, 4)
    if not plan:
        raise ShifterError(f"{cell}: no T-half plan fits")
    xI0 = plan["xI0"]
    xI1 = round(xI0 + NW_ENC + Strip.length(mpi) + 2 * SD_END + NW_ENC, 4)
    xR = round(xI1 + NW_SP, 4)
    sMP2 = b.strip("MP2", "T", "p", dev("MP2"), w_mp2, mp2, snap(plan["mp2_n2"] - mp2_len))
    sMPI = b.strip("MPI", "T", "p", dev("MPI"), F["MPI"][2], mpi, plan["x_an"], y0=t.pdiff.lo)
    tapR_x = snap(xR + NW_ENC + LICON / 2)
    sTN = b.strip("TN", "T", "n", dev("MNI"), w_tn, tn, snap(plan["s"] - pitch2 * nf2))
    # B-n: MN3 under MP3's X, MN1 right of it (under the dead zone)
    x_X = sBP.sds("X")[0]
    sMN3, hole, px3, py3 = place_svt_n(b, dev("MN3"), w_mn3, L("MN3"), mn3, x_X)
    s1 = snap_up(max(sMN3.hi + DIFF_SP + SD_END,
                     hole[1] + rule("lvtn.4b") + L("MN1") / 2 - sd_gate(L("MN1"))))
    sMN1 = b.strip("MN1", "B", "n", dev("MN1"), w_mn1, mn1, s1)
    n1_mp1 = sBP.sds("N1")[0]
    x_an, x_v = sMPI.sds("AN")[0], sMPI.sds("VDDL")[0]
    x_a = snap(x_v + t.site_width)
    W = _width(t, b, xR, tapR_x + LICON / 2, x_a + PAD_HALF)
    x_n2 = plan["mp2_n2"]
    # N1 climbs on met2 from the B trunk to MP2's gate contact: under MP2's gate, clear of
    # MN3 and of the N2 column
    g2c, g2l = sMP2.x[1], L("MP2")
    x_n1 = snap(min(g2c + g2l / 2 - PAD_HALF, x_n2 - t.site_width, sMN3.lo - t.site_width))
    if x_n1 < g2c - g2l / 2 + PAD_HALF or x_n1 < n1_mp1 + t.site_width:
        raise ShifterError(f"{cell}: no room for the N1 column under MP2's gate")
    # MP1's gate contact (N2) as close to the N2 column as its gate allows
    g1c, g1l = sBP.x[1], L("MP1")
    x_p2 = snap(min(x_n2, g1c + g1l / 2 - PAD_HALF))

    lB, lT = lvB, lvT
    UP, DN = 9.0, 0.0
    i_of = lambda s_, x: s_.x.index(x)   # noqa: E731
    b.draw_strip(sBP, {i_of(sBP, x_X): (sMN3.y0 + sMN3.w / 2, DN), 0: (b.y_land_n - MCON_HALF, DN)})
    b.draw_strip(sMN3, {i_of(sMN3, x_X): (UP, lB["pl"])}, free=True)
    b.draw_strip(sMN1)
    b.draw_strip(sMP2, {i_of(sMP2, x_n2): (lT["n_top"], DN)})
    b.draw_strip(sMPI, {0: (lT["n_top"], DN), 2: (lT["nl"], DN)})
    b.draw_strip(sTN, {i_of(sTN, x_n2): (UP, lT["pl"]), i_of(sTN, x_an): (UP, lT["n_top"] + 0.1)})

    # ---- gates
    # MP3's gates (N1), contact right of the X li1 column and clear of the N2 landing
    pad_x = snap(max(x_X + LICON / 2 + rule("li.3") + PAD_HALF,
                     x_n2 + 0.16 + rule("m1.2") + 0.145))
    b.bar("B", "p", [(sBP, i) for i, _ in sBP.gates("N1")], [pad_x])
    b.bar("B", "p", [(sBP, i) for i, _ in sBP.gates("N2")], [x_p2], li="y")
    b.bar("B", "n", [(sMN1, i) for i, _ in sMN1.gates()], [x_a])
    g2 = sTN.gates("AN")
    gI = sTN.gates("A")
    an_pad = snap(min(g2[-1][1], gI[0][1] - L("MNI") / 2 - rule("poly.2") - PAD_HALF))
    b.bar("T", "n", [(sTN, i) for i, _ in g2], [an_pad],
          reach={an_pad: (an_pad - PAD_HALF, x_an + LICON / 2)})
    b.bar("T", "n", [(sTN, i) for i, _ in gI] + [(sMPI, sMPI.gates()[0][0])], [x_a])
    b.bar("T", "p", [(sMP2, i) for i, _ in sMP2.gates()], [x_n1], li="y")

    tap_hi = b.tap_top()
    b.tap("B", "n", x_v, t.pdiff.lo, tap_hi, li_lo=1.4 - MCON_HALF)
    b.tap("T", "n", tapL_x, t.pdiff.lo, tap_hi, li_lo=1.4 - MCON_HALF)
    b.tap("T", "n", tapR_x, t.pdiff.lo, tap_hi, li_lo=1.4 - MCON_HALF)

    # ---- routing
    # N1 (B): trunk from MP1's N1 (li1 down to it) over MN3's gate contact and MN1's N1
    # drains, up to MP3's gate contact; column to MP2
    n1 = sMN1.sds("N1")
    for x in n1 + [n1_mp1]:
        b.mcon("B", x, b.y_land_n)
    b.mcon("B", px3, py3)
    b.m1("B", n1_mp1, b.y_land_n, n1[-1], b.y_land_n)
    b.m1("B", pad_x, b.y_land_n, pad_x, lB["pm"])
    b.mcon("B", pad_x, lB["pm"])
    b.via("B", x_n1, b.y_land_n)
    b.mcon("T", x_n1, lT["pm"])
    b.via("T", x_n1, lT["pm"])
    b.m2(x_n1, b.gy("B", b.y_land_n), x_n1, b.gy("T", lT["pm"]))
    # N2 (T): trunk over MN2's N2 drains; column from the li1 riser down to MP1's gate (B)
    n2 = sTN.sds("N2")
    for x in n2:
        b.mcon("T", x, b.y_land_n)
    b.m1("T", n2[0], b.y_land_n, n2[-1], b.y_land_n)
    b.mcon("T", x_n2, lT["pm"])
    b.via("T", x_n2, lT["pm"])
    b.via("B", x_n2, lB["pm"])
    b.mcon("B", x_p2, lB["pm"])
    b.m1("B", x_p2, lB["pm"], x_n2, lB["pm"])
    b.m2(x_n2, b.gy("B", lB["pm"]), x_n2, b.gy("T", lT["pm"]))
    # AN (T): trunk over MNI's AN drains
    an = sTN.sds("AN")
    for x in an:
        b.mcon("T", x, b.y_land_n)
    b.m1("T", an[0], b.y_land_n, an[-1], b.y_land_n)
    # A
    b.mcon("B", x_a, lB["nm"])
    b.via("B", x_a, lB["nm"])
    b.mcon("T", x_a, lT["nm"])
    b.via("T", x_a, lT["nm"])
    b.m2(x_a, b.gy("B", lB["nm"]), x_a, b.gy("T", lT["nm"]))
    # VDDL
    b.mcon("T", x_v, lT["nm"])
    b.via("T", x_v, lT["nm"])
    b.mcon("B", x_v, 1.4)
    b.via("B", x_v, 1.4)
    b.m2(x_v, b.gy("B", 1.4), x_v, b.strap_y)
    pc.box(b.c, "met2", 0, b.strap_y - STRAP_W / 2, W, b.strap_y + STRAP_W / 2)
    pc.box(b.c, "met2.pin", 0, b.strap_y - STRAP_W / 2, W, b.strap_y + STRAP_W / 2)
    pc.label(b.c, "met2.label", "VDDL", W / 2, b.strap_y)
    # VPB bridge
    for x in (tapL_x, tapR_x):
        b.mcon("T", x, 1.4)
    b.m1("T", tapL_x, 1.4, tapR_x, 1.4)
    # pins
    b.box("li1.pin", "B", x_a - LICON / 2, lB["nl"], x_a + LICON / 2, lB["nh"])
    pc.label(b.c, "li1.label", "A", x_a, b.gy("B", lB["nm"]))
    b.box("li1.pin", "B", x_X - LICON / 2, lB["n_top"] + 0.1, x_X + LICON / 2, lB["pl"] - 0.1)
    pc.label(b.c, "li1.label", "X", x_X, round((lB["n_top"] + lB["pl"]) / 2, 3))

    b.wells(W, xL, (xI0, xI1), xR, sMN3)
    b.vt_bands(W, [(hole[0], hole[1], "B", rule("lvtn.1a"))])
    b.hvtp(W, [sBP, sMP2], [sMPI])
    b.frame(W)
    b.finish(W, (round(xL / 2, 3), round(t.height - 0.24, 3)))
    pin_access(b.c, ly, t, ["A", "X"], W)
    INFO[b.name] = dict(W=W, xL=xL, island=(xI0, xI1), xR=xR, fingers=F, strips={s_.name: (s_.lo, s_.hi) for s_ in b.strips})
    return b.c


BUILDERS = {"lssa_1": lssa_1, "lsdcvs_1": lsdcvs_1}
