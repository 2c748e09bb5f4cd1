"""Retarget: read a cell drawn for one row template and re-emit it on another.

    ostrack retarget IN.gds --from t272 --to t408 [--cell NAME | --all] -o OUT.gds

It reads the LAYOUT (not our generator's sources), so a cell drawn by hand or by another
tool for 2.72 um hd-compatible rows works too:
 1. extract with klayout.db LayoutToNetlist the devices (one DeviceExtractorMOS4Transistor
    per kit flavour: type, W, L, position, terminals), the nets, pin labels and body ties;
    refuse layers, devices and shapes it does not understand;
 2. recover the row topology (diffusion strips of each row, gate order, sharing and breaks)
    from the diffusion geometry and check that it holds exactly the extracted devices;
 3. re-emit on the target: the frame (rails, nwell, Vt bands, areaid.standardc, boundary,
    power pins) from the target template, every strip with our fingered-FET PCell (W kept,
    or grown with --sizing fill), and the cell's own wiring carried over by a monotone
    vertical map (docs/retarget.md); li1 pins are then extended onto a track crossing of
    the target where that is DRC-safe;
 4. extract the new cell the same way and compare its netlist with the source's
    (klayout.db.NetlistComparer: devices with W/L, nets and pins by name); a cell whose
    netlists differ is refused, never written;
 5. write GDS, LEF and a report (OUT.json, OUT.md): per cell old/new area, resized devices,
    netlist comparison, pins moved or not placeable, seconds. Nothing is written unless
    every requested cell succeeded.
"""
from __future__ import annotations

import json
import math
import os
import time
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import cells as lib
from . import pcells as pc
from . import outfiles, vt
from .cellgen import frame
from .tech import DEVICES, LAYERS, LAYER_NAMES, RuleError, one_line, rule, snap_down, snap_up
from .templates import Template
from .views import lef


class RetargetError(RuleError):
    pass


# layers a standard cell may carry beyond LAYERS (kit text/boundary purposes)
EXTRA_OK = {(83, 44): "text (cell name)", (236, 0): "hd boundary"}
# re-drawn from the target template (and vt.layers), never carried over; a source nwell is
# carried over where it reaches beyond the template's band (a cell's own well edges)
REEMIT = {"diff", "areaid.standardc", "prBoundary", "lvtn", "hvtp"}
# layers on which a source shape that the target frame already covers is not drawn again
# (rails, rail contacts, the well band); any other source shape is kept, rail pieces too
FRAME_COVERED = ("met1", "li1", "mcon", "met1.pin", "nwell")
POWER = ("VPWR", "VGND", "VPB", "VNB")     # row supplies and bodies (LEF power pins)
CONDUCTORS = ("tap", "poly", "licon1", "li1", "mcon", "met1", "via", "met2", "nwell")
STACK = (("licon1", "li1"), ("li1", "mcon"), ("mcon", "met1"), ("met1", "via"),
         ("via", "met2"), ("poly", "licon1"), ("tap", "licon1"), ("tap", "nwell"))
EPS = 1e-6          # um: comparisons of values that are on the 1 nm database grid
# um: a device's position is its gate's centre snapped to the 1 nm database grid, so a gate
# whose edges are on the 5 nm grid but an odd number of nm apart sits half a nm off it
POS_TOL = 0.001 + EPS
BODY_LABELS = {"VPB": "nwell.label", "VNB": "pwell.label"}


@dataclass
class Device:
    device: str
    w: float
    l: float
    x: float            # gate centre
    y0: float           # diffusion bottom
    row: str
    strip: int
    nets: dict = field(default_factory=dict)    # terminal (S, G, D, B) -> net name
    y: float = 0.0      # gate centre
    did: int = 0        # id in the extracted netlist


@dataclass
class Strip:
    row: str
    device: str
    box: db.DBox
    gates: list         # (x, L)


@dataclass
class Extracted:
    name: str
    width: float
    devices: list
    strips: list
    pins: dict          # label -> net name (labels on one net give it the joined name)
    nets: int
    body_ties: list
    rows: int = 1
    label_layers: dict = field(default_factory=dict)    # label -> {li1, met1, met2}
    l2n: object = None  # keeps the netlist alive
    netlist: object = None


def _region(ly, cell, name) -> db.Region:
    return db.Region(db.RecursiveShapeIterator(ly, cell, ly.layer(*LAYERS[name]))).merged()


def check_layers(ly: db.Layout, cell: db.Cell) -> None:
    bad = []
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        key = (info.layer, info.datatype)
        if key in LAYER_NAMES or key in EXTRA_OK:
            continue
        if not db.RecursiveShapeIterator(ly, cell, li).at_end():
            bad.append(f"{info.layer}/{info.datatype}")
    if bad:
        raise RetargetError(f"cell {cell.name}: unknown layers {', '.join(sorted(bad))} "
                            "(not a kit layer this tool maps)")


def check_body_labels(ly: db.Layout, cell: db.Cell) -> None:
    """VPB (nwell) and VNB (substrate) are pins of every row cell: the netlist names its body
    nets by these labels and the target frame draws them, so a cell without one is refused
    here, naming the label, rather than later as a netlist difference."""
    for lab, lname in BODY_LABELS.items():
        li = ly.layer(*LAYERS[lname])
        it = db.RecursiveShapeIterator(ly, cell, li)
        found = False
        while not it.at_end():
            if it.shape().is_text() and it.shape().text_string == lab:
                found = True
                break
            it.next()
        if not found:
            lay = "/".join(map(str, LAYERS[lname]))
            well = "nwell" if lab == "VPB" else "substrate (pwell)"
            raise RetargetError(f"cell {cell.name}: no {lab} label (text {lab!r} on {lname} {lay}): "
                                f"the {well} body net has no pin name; label it as hd cells do")


def boundary(ly, cell) -> db.DBox:
    for name in ("areaid.standardc", "prBoundary"):
        b = cell.dbbox_per_layer(ly.layer(*LAYERS[name]))
        if not b.empty():
            return b
    raise RetargetError(f"cell {cell.name}: no areaid.standardc or prBoundary, so the cell "
                        "width and row are unknown")


def is_standard_cell(ly: db.Layout, cell: db.Cell) -> bool:
    return any(not cell.dbbox_per_layer(ly.layer(*LAYERS[n])).empty()
               for n in ("areaid.standardc", "prBoundary"))


# ------------------------------------------------------------------ netlist extraction
def _flavour_gates(L: dict, ng, pg) -> dict:
    """Gate regions per kit device: the n or p gate area under exactly its own Vt layer."""
    out = {}
    for dev, info in DEVICES.items():
        g = ng if info["kind"] == "n" else pg
        for vt in ("lvtn", "hvtp"):
            g = (g & L[vt]) if info["vt"] == vt else (g - L[vt])
        out[dev] = g
    return out


def netlist_of(ly: db.Layout, cell: db.Cell):
    """LayoutToNetlist of one cell (flattened): MOS4 devices of every kit flavour,
    nets through diff/tap/poly/licon/li1/mcon/met1/via/met2 and the wells, pin labels.
    Returns (l2n, circuit, layers). Raises RetargetError for a gate that is no kit device."""
    name, w, c = cell.name, ly, cell
    # flat regions registered with a detached (flat) extractor: the cells are small, and
    # flat booleans cost microseconds where deep ones cost milliseconds
    l2n = db.LayoutToNetlist(name, ly.dbu)
    L = {}
    for n in ("diff", "nsdm", "psdm", "lvtn", "hvtp") + CONDUCTORS:
        L[n] = db.Region(db.RecursiveShapeIterator(w, c, w.layer(*LAYERS[n])))
        l2n.register(L[n], n)
    # the substrate: everything outside nwell (bulk of the nfets, tied by p-taps)
    sub = db.Region(c.bbox().enlarged(1, 1)) - L["nwell"]
    l2n.register(sub, "substrate")
    nsd = (L["diff"] & L["nsdm"]) - L["nwell"] - L["psdm"]
    psd = (L["diff"] & L["psdm"] & L["nwell"]) - L["nsdm"]
    gate_all = L["diff"] & L["poly"]
    ng, pg = nsd & L["poly"], psd & L["poly"]
    flav = _flavour_gates(L, ng, pg)
    known = db.Region()
    for g in flav.values():
        known += g
    # a gate no flavour claims whole: no implant, wrong well, both implants, a Vt mix
    for g in gate_all.merged().each():
        gr = db.Region(g)
        n_in = sum(1 for f in flav.values() if not (f & gr).is_empty())
        if n_in != 1 or not (gr - known).is_empty():
            b = g.bbox().to_dtype(ly.dbu)
            why = ("under parts of two Vt flavours" if n_in > 1 else
                   "with no kit device flavour (implant, well and Vt layers do not match any "
                   f"of {', '.join(DEVICES)})")
            raise RetargetError(f"cell {name}: gate at {b} {why}: device not recognised")
    nsd_sd, psd_sd = nsd - L["poly"], psd - L["poly"]
    l2n.register(nsd_sd, "nsd_sd")
    l2n.register(psd_sd, "psd_sd")
    for dev, g in flav.items():
        l2n.register(g, "gate_" + dev)
        n = DEVICES[dev]["kind"] == "n"
        l2n.extract_devices(db.DeviceExtractorMOS4Transistor(dev),
                            {"SD": nsd_sd if n else psd_sd, "G": g, "P": L["poly"],
                             "W": sub if n else L["nwell"]})
    for n in CONDUCTORS:
        l2n.connect(L[n])
    for a, b in STACK:
        l2n.connect(L[a], L[b])
    for sd in (nsd_sd, psd_sd):
        l2n.connect(sd)
        l2n.connect(sd, L["licon1"])
    l2n.connect(sub)
    l2n.connect(L["tap"], sub)
    texts = []      # kept alive while the extractor runs
    for metal, lbl in (("li1", "li1.label"), ("met1", "met1.label"), ("met2", "met2.label"),
                       ("nwell", "nwell.label"), ("substrate", "pwell.label")):
        tx = db.Texts(db.RecursiveShapeIterator(w, c, w.layer(*LAYERS[lbl])))
        l2n.register(tx, lbl)
        texts.append(tx)
        l2n.connect(sub if metal == "substrate" else L[metal], tx)
    try:
        l2n.extract_netlist()
    except RuntimeError as e:
        raise RetargetError(f"cell {name}: netlist extraction failed ({one_line(e)})") from None
    for e in l2n.each_log_entry():
        if e.severity == db.LogEntryData.Error:
            raise RetargetError(f"cell {name}: {one_line(e.message)}: device not recognised")
    circ = l2n.netlist().circuit_by_name(name)
    L["substrate"] = sub
    L["gate_all"] = gate_all
    return l2n, circ, L


def extract(ly: db.Layout, cell: db.Cell, t: Template) -> Extracted:
    """Devices (from LayoutToNetlist), strips, pins, nets and body ties of a cell drawn on
    template t."""
    check_layers(ly, cell)
    bb = boundary(ly, cell)
    rows = bb.height() / t.height
    if abs(bb.bottom) > EPS or abs(bb.left) > EPS or abs(rows - round(rows)) > EPS \
            or round(rows) not in (1, 2):
        raise RetargetError(f"cell {cell.name}: boundary {bb} is not one or two {t.name} rows "
                            f"(0,0 to W,{t.height} or W,{2 * t.height})")
    dbu = ly.dbu
    check_body_labels(ly, cell)
    R = {n: _region(ly, cell, n) for n in ("diff", "poly", "nsdm", "psdm", "nwell", "lvtn", "hvtp")}
    # --- strips: the geometry the re-emitter needs (rectangular diffusions and their
    # straight gates); which device each gate is comes from the extracted netlist below
    strips = []
    for poly in R["diff"].each():
        b = poly.bbox()
        if not poly.is_box():
            raise RetargetError(f"cell {cell.name}: diffusion at {b.to_dtype(dbu)} is not a "
                                "rectangle (jogged diffusion is not supported)")
        dr = db.Region(poly)
        n_imp = not (dr & R["nsdm"]).is_empty()
        p_imp = not (dr & R["psdm"]).is_empty()
        in_nw = not (dr & R["nwell"]).is_empty()
        gate = dr & R["poly"]
        if n_imp == p_imp:
            raise RetargetError(f"cell {cell.name}: diffusion at {b.to_dtype(dbu)} has "
                                f"{'both' if n_imp else 'no'} n and p implant: device not recognised")
        row = "n" if n_imp else "p"
        if (row == "p") != in_nw:
            raise RetargetError(f"cell {cell.name}: {row}-diffusion at {b.to_dtype(dbu)} "
                                f"{'outside' if row == 'p' else 'inside'} the nwell: "
                                "device not recognised")
        if gate.is_empty():
            raise RetargetError(f"cell {cell.name}: diffusion at {b.to_dtype(dbu)} has no gate: "
                                "device not recognised")
        gates = []
        for g in gate.each():
            gb = g.bbox()
            if not g.is_box() or gb.bottom != b.bottom or gb.top != b.top:
                raise RetargetError(f"cell {cell.name}: gate at {gb.to_dtype(dbu)} does not cross "
                                    "its diffusion straight (bent or partial gate)")
            gates.append((round(gb.center().x * dbu, 4), round(gb.width() * dbu, 4)))
        gates.sort()
        strips.append(Strip(row, "", b.to_dtype(dbu), gates))
    # --- devices, nets, pins and ties from LayoutToNetlist
    l2n, circ, L = netlist_of(ly, cell)
    devices = []
    for d in (circ.each_device() if circ else []):
        tr = d.trans.disp
        nets = {}
        for td in d.device_class().terminal_definitions():
            n = d.net_for_terminal(td.id())
            nets[td.name] = (n.name or n.expanded_name()) if n else ""
        w_, l_ = round(d.parameter("W"), 4), round(d.parameter("L"), 4)
        devices.append(Device(d.device_class().name, w_, l_, round(tr.x, 4),
                              round(tr.y - w_ / 2, 4), DEVICES[d.device_class().name]["kind"],
                              -1, nets, round(tr.y, 4), d.id()))
    # the strips must hold exactly the extracted devices: same type, W, L and position
    free = list(devices)
    for si, s in enumerate(strips):
        yc = round((s.box.bottom + s.box.top) / 2, 4)
        w_ = round(s.box.height(), 4)
        for gx, gl in s.gates:
            hit = [d for d in free if d.row == s.row and abs(d.x - gx) <= POS_TOL
                   and abs(d.y - yc) <= POS_TOL and abs(d.w - w_) < EPS and abs(d.l - gl) < EPS]
            if len(hit) != 1:
                raise RetargetError(f"cell {cell.name}: gate at x={gx} on the {s.row}-diffusion "
                                    f"{s.box} is not one extracted device (W {w_}, L {gl}): "
                                    "device not recognised")
            free.remove(hit[0])
            hit[0].strip = si
            if s.device and s.device != hit[0].device:
                raise RetargetError(f"cell {cell.name}: diffusion at {s.box} carries both "
                                    f"{s.device} and {hit[0].device} (one Vt per strip)")
            s.device = hit[0].device
    if free:
        d = free[0]
        raise RetargetError(f"cell {cell.name}: extracted {d.device} at ({d.x}, {d.y}) "
                            f"W {d.w} L {d.l} is on no rectangular diffusion strip: "
                            "device not recognised")
    pins, label_layers = {}, {}
    nets_by_label = {}
    for n in (circ.each_net() if circ else []):
        for lab in (n.name or "").split(","):
            if lab:
                nets_by_label[lab] = n.name
    for lname in ("li1", "met1", "met2"):
        it = db.RecursiveShapeIterator(ly, cell, ly.layer(*LAYERS[lname + ".label"]))
        for s in it.each():
            if s.shape().is_text():
                lab = s.shape().text_string
                if lab not in nets_by_label:
                    p = s.shape().text.transformed(s.trans()).trans.disp
                    raise RetargetError(f"cell {cell.name}: pin label {lab!r} at "
                                        f"({p.x * dbu:.3f}, {p.y * dbu:.3f}) is on no {lname} shape "
                                        "(the pin would be lost)")
                pins[lab] = nets_by_label[lab]
                label_layers.setdefault(lab, set()).add(lname)
    ties = []
    nwell = R["nwell"]
    for n in (circ.each_net() if circ else []):
        for p in l2n.shapes_of_net(n, L["tap"], True).each():
            kind = "p" if (db.Region(p) & nwell).is_empty() else "n"
            ties.append(f"{kind}-tap at {p.bbox().to_dtype(dbu)} -> {n.name or n.expanded_name()}")
    ties.sort()
    return Extracted(cell.name, round(bb.width(), 4), devices, strips, pins,
                     sum(1 for _ in circ.each_net()) if circ else 0, ties, int(round(rows)),
                     {k: sorted(v) for k, v in label_layers.items()}, l2n, l2n.netlist())


def pin_roles(ex: Extracted) -> dict:
    """label -> "power" (row supply, or a net on a body terminal or tap), "output" (on a
    source/drain), or "input" (gates only, or nothing)."""
    body = {d.nets.get("B") for d in ex.devices} | {t.rsplit("-> ", 1)[1] for t in ex.body_ties}
    sd = {d.nets.get(k) for d in ex.devices for k in ("S", "D")}
    out = {}
    for lab, net in ex.pins.items():
        if lab in POWER or net in body:
            out[lab] = "power"
        elif net in sd:
            out[lab] = "output"
        else:
            out[lab] = "input"
    return out


# ------------------------------------------------------------------ netlist comparison
def _set_compare_params(nl: db.Netlist) -> None:
    tol = 1e-4      # um: W and L must agree to the database grid
    for dc in nl.each_device_class():
        ep = None
        for p in ("W", "L"):
            if dc.has_parameter(p):
                e = db.EqualDeviceParameters(dc.parameter_id(p), tol, 0.0)
                ep = e if ep is None else ep + e
        dc.equal_parameters = ep


def _dev_text(d) -> str:
    if d is None:
        return "no such device"
    p = d.trans.disp
    nets = []
    for td in d.device_class().terminal_definitions():
        n = d.net_for_terminal(td.id())
        nets.append(f"{td.name}={(n.name or n.expanded_name()) if n else '-'}")
    return (f"device {d.device_class().name} at ({p.x:.3f}, {p.y:.3f}) W {d.parameter('W'):.3f} "
            f"L {d.parameter('L'):.3f} ({' '.join(nets)})")


def _net_text(n) -> str:
    return (n.name or n.expanded_name()) if n is not None else "nothing"


def _terms(n) -> Counter:
    if n is None:
        return Counter()
    sd = {"S": "S/D", "D": "S/D"}     # a MOS's source and drain are interchangeable
    return Counter(f"{t.device().device_class().name.replace('sky130_fd_pr__', '')}."
                   f"{sd.get(t.terminal_def().name, t.terminal_def().name)}" for t in n.each_terminal())


def _net_diff(x, y) -> str:
    tx, ty = _terms(x), _terms(y)
    lost, new = sorted((tx - ty).elements()), sorted((ty - tx).elements())
    what = "; ".join(filter(None, [f"lost {', '.join(lost)}" if lost else "",
                                   f"gained {', '.join(new)}" if new else ""]))
    return (f"source net {_net_text(x)}: retargeted {_net_text(y)}"
            + (f" ({what})" if what else ""))


def compare_netlists(a: Extracted, b: Extracted, new_w: dict | None = None) -> str | None:
    """None when b's netlist equals a's (with device W replaced by new_w {device id: W});
    otherwise the first difference, as text ("source ... : retargeted ...")."""
    na, nb = a.netlist.dup(), b.netlist.dup()
    ca, cb = na.circuit_by_name(a.name), nb.circuit_by_name(b.name)
    if ca is None or cb is None:
        return "no circuit extracted"
    for did, w in (new_w or {}).items():
        ca.device_by_id(did).set_parameter("W", w)
    for nl in (na, nb):
        _set_compare_params(nl)
        nl.make_top_level_pins()
    cmp = db.NetlistComparer()
    cmp.same_circuits(ca, cb)
    xref = db.NetlistCrossReference()
    ok = cmp.compare(na, nb, xref)
    good = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)
    for cp in xref.each_circuit_pair():
        # the most telling difference first: a named net whose device terminals changed,
        # then a device whose connections changed, then any other net
        bad = [q for q in xref.each_net_pair(cp)
               if q.status() not in good or q.first() is None or q.second() is None
               or (q.first().name or "") != (q.second().name or "")]
        bad.sort(key=lambda q: (q.first() is None or q.second() is None
                                or _terms(q.first()) == _terms(q.second()),
                                not (q.first() and q.first().name)))
        if bad and bad[0].first() and bad[0].second() and \
                _terms(bad[0].first()) != _terms(bad[0].second()):
            return _net_diff(bad[0].first(), bad[0].second())
        for dp in xref.each_device_pair(cp):
            if dp.status() not in good:
                return f"source {_dev_text(dp.first())}: retargeted {_dev_text(dp.second())}"
        if bad:
            return _net_diff(bad[0].first(), bad[0].second())
        for pp in xref.each_pin_pair(cp):
            x, y = pp.first(), pp.second()
            if pp.status() not in good or x is None or y is None or x.name() != y.name():
                return (f"source pin {x.name() if x else 'nothing'}: retargeted "
                        f"{y.name() if y else 'nothing'}")
    if not ok:
        return "netlists differ (the comparer names no single device, net or pin)"
    return None


# ------------------------------------------------------------------ the vertical map
def double_map(f, src: Template, dst: Template):
    """Two rows sharing VPWR (the top one flipped): the bottom row by f, the top one by f
    seen from its own VGND edge. Continuous at the middle rail and monotone."""
    H, H2 = src.height, dst.height

    def F(y_um: float) -> float:
        return f(y_um) if y_um <= H + 1e-9 else 2 * H2 - f(2 * H - y_um)
    return F


def band_map(src: Template, dst: Template):
    """Monotone vertical map: below the first cut stays on VGND, between the cuts moves with
    the gate-contact band, above the second cut moves with VPWR."""
    c1, c2 = src.retarget_cuts
    s_n = round(dst.ndiff.lo - src.ndiff.lo, 4)
    s_g = round(dst.gate_licon.lo - src.gate_licon.lo, 4)
    s_p = round(dst.height - src.height, 4)
    if not (s_n <= s_g <= s_p) and not (s_n >= s_g >= s_p):
        raise RetargetError(f"{src.name} -> {dst.name}: band shifts {s_n}, {s_g}, {s_p} are not "
                            "monotone, so shapes could be pushed together")

    def f(y_um: float) -> float:
        if y_um < c1 - 1e-9:
            return y_um + s_n
        if y_um <= c2 + 1e-9:
            return y_um + s_g
        return y_um + s_p
    return f, (s_n, s_g, s_p)


def cell_map(ex: Extracted, src: Template, dst: Template):
    """The vertical map of one single-height cell: band_map, with two more cuts at the rails
    (src rail_met1_width / 2 from each row edge) so that the n band and the p band may move
    by their own amounts while everything within the rails stays on them. The n band is
    lifted as far as the Vt scheme needs for a non-lvt nfet under an lvtn band
    (vt.svt_floor), the p band held down as far as an hvt or lvt pfet needs (vt.p_window).
    Shifts are (rail VGND, n band, gate band, p band, rail VPWR), monotone by construction
    or refused; for a cell that needs neither, the map is band_map's."""
    _, (s_n, s_g, s_p) = band_map(src, dst)
    need_n = [vt.svt_floor(dst) - s.box.bottom for s in ex.strips
              if s.row == "n" and vt.vt_of(s.device) != "lvtn"]
    if need_n and dst.lvtn_n_band:
        s_n = max(s_n, snap_up(max(need_n)))
    s_pb = s_p
    flav = [s for s in ex.strips if s.row == "p" and vt.vt_of(s.device)]
    if flav:
        lo, hi = vt.p_window(dst)
        s_pb = min(s_p, snap_down(hi - max(s.box.top for s in flav)))
        if min(s.box.bottom for s in flav) + s_pb < lo - EPS:
            span = round(max(s.box.top for s in flav) - min(s.box.bottom for s in flav), 4)
            raise RetargetError(f"cell {ex.name}: its hvt/lvt pfet diffusions span {span} um; on "
                                f"{dst.name} they must fit {lo}..{hi} um (lvtn.9 from the n band, "
                                f"half of hvtp.2 from VPWR, hvtp.3 round the gates)")
    s_top = round(dst.height - src.height, 4)
    seq = (0.0, s_n, s_g, s_pb, s_top)
    up = all(a <= b + EPS for a, b in zip(seq, seq[1:]))
    down = all(a >= b - EPS for a, b in zip(seq, seq[1:]))
    if not (up or down):
        why = (f" (a non-lvt nfet needs its diffusion {vt.svt_floor(dst)} um above VGND under the "
               "lvtn band: lvtn.1a + lvtn.3a)" if need_n and dst.lvtn_n_band else "")
        raise RetargetError(f"cell {ex.name}: on {dst.name} its n band would move by {s_n} um, "
                            f"its gate-contact band by {s_g} um and its p band by {s_pb} um: they "
                            f"would cross{why}")
    c0 = src.rail_met1_width / 2
    c1, c2 = src.retarget_cuts
    c3 = src.height - c0

    def f(y_um: float) -> float:
        if y_um <= c0 + 1e-9:
            return y_um
        if y_um < c1 - 1e-9:
            return y_um + s_n
        if y_um <= c2 + 1e-9:
            return y_um + s_g
        if y_um < c3 - 1e-9:
            return y_um + s_pb
        return y_um + s_top
    return f, (0.0, s_n, s_g, s_pb, s_top)


RIGID = {"licon1", "mcon", "via"}   # cuts keep their size: moved by where their centre goes


def _move_rigid(p: db.Polygon, f, dbu: float) -> db.Polygon:
    c = p.bbox().center().y * dbu
    return p.moved(0, round((f(c) - c) / dbu))


def _map_polygon(p: db.Polygon, f, dbu: float) -> db.Polygon:
    def mp(pts):
        return [db.Point(q.x, round(f(q.y * dbu) / dbu)) for q in pts]
    out = db.Polygon(mp(p.each_point_hull()), True)
    for h in range(p.holes()):
        out.insert_hole(mp(p.each_point_hole(h)), True)
    return out


# ------------------------------------------------------------------ pins on tracks
def _crossings(t: Template, width: float, height: float, layer: str = "li1") -> list:
    """Track crossings (x, y) of the template whose mcon-sized box lies inside the cell."""
    h = rule("ct.1") / 2
    return [(x, y) for x, y in t.track_crossings(width, height, layer)
            if h <= x <= width - h and h <= y <= height - h]


def _xbox(x: float, y: float, dbu: float) -> db.Box:
    h = rule("ct.1") / 2
    return db.DBox(x - h, y - h, x + h, y + h).to_itype(dbu)


def on_track(r: db.Region, xings: list, dbu: float) -> tuple | None:
    """The first crossing whose mcon-sized box lies inside region r, or None."""
    bb = r.bbox()
    for x, y in xings:
        b = _xbox(x, y, dbu)
        if bb.contains(b.p1) and bb.contains(b.p2) and (db.Region(b) - r).is_empty():
            return (x, y)
    return None


def _bridges(r: db.Region, b: db.Box):
    """Boxes that contain crossing box b and reach a rectangle of pin region r straight
    (vertically or horizontally), so that b joins r without a bend."""
    for q in r.decompose_trapezoids_to_region().each():
        q = q.bbox()
        if q.left <= b.left and b.right <= q.right:
            yield db.Box(b.left, min(b.bottom, q.bottom), b.right, max(b.top, q.top))
        if q.bottom <= b.bottom and b.top <= q.top:
            yield db.Box(min(b.left, q.left), b.bottom, max(b.right, q.right), b.top)


def place_pins(ly: db.Layout, cell: db.Cell, t: Template, signals: list, width: float,
               height: float) -> tuple[list, list]:
    """Make every signal pin's li1 cover a track crossing of t (an mcon-sized box centred on
    the crossing of an li1 x and y track): where it does not, add the smallest straight li1
    extension that reaches one and is DRC-safe (li.1 width, li.3 to all other li1 and to
    the cell edge for abutment, no new notch), or where no straight one is, the smallest with
    one bend. Returns (extensions, pins not placeable)."""
    dbu = ly.dbu
    pins, _ = lef.pin_shapes(ly, cell)
    li_layer = ly.layer(*LAYERS["li1"])
    all_li = db.Region(db.RecursiveShapeIterator(ly, cell, li_layer)).merged()
    xli, xm1 = _crossings(t, width, height, "li1"), _crossings(t, width, height, "met1")
    s_li, w_li = round(rule("li.3") / dbu), round(rule("li.1") / dbu)
    edge = round(rule("li.3") / 2 / dbu)    # half the spacing: a neighbour keeps the other half
    reach = round(max(t.tracks["li1"]["x"][1], t.tracks["li1"]["y"][1]) / dbu)
    W = round(width / dbu)
    ext, off = [], []
    for p in signals:
        shapes = pins.get(p, {})
        if "li1" not in shapes:
            # a pin without li1 (met1 only): checked on the met1 tracks, never moved
            if on_track(shapes.get("met1", db.Region()), xm1, dbu) is None:
                off.append(p)
            continue
        r = shapes["li1"].merged()
        if on_track(r, xli, dbu) is not None:
            continue
        others = (all_li - r).merged()
        old_w, old_s = r.width_check(w_li).count(), r.space_check(s_li).count()
        win = r.bbox().enlarged(reach, reach)
        win2 = r.bbox().enlarged(2 * reach, 2 * reach)
        done = None
        # straight tabs first; only where none fits, a tab with one bend (a pad between two
        # close neighbours reaches a crossing below or above them), up to two pitches away
        for shapes_of, wn in ((_bridges, win), (lambda r_, b_: _elbows(r_, b_, w_li), win2)):
            near = [(x, y, _xbox(x, y, dbu)) for x, y in xli if wn.contains(_xbox(x, y, dbu).center())]
            cands = []
            for x, y, b in near:
                for e in shapes_of(r, b):
                    er = db.Region(e) if isinstance(e, db.Box) else e
                    cands.append(((er - r).area(), x, y, er))
            for _, x, y, er in sorted(cands, key=lambda c: (c[0], c[1], c[2])):
                e = er.bbox()
                if e.left < edge or e.right > W - edge:
                    continue
                if not others.interacting(er).is_empty() or \
                        er.separation_check(others, s_li).count():
                    continue
                new = (r + er).merged()
                if new.width_check(w_li).count() > old_w or new.space_check(s_li).count() > old_s:
                    continue
                done = (x, y, er)
                break
            if done:
                break
        if done is None:
            off.append(p)
            continue
        x, y, er = done
        cell.shapes(li_layer).insert(er - r)
        all_li = (all_li + er).merged()
        e = er.bbox()
        ext.append(dict(pin=p, crossing=[x, y], li1_added=[round(v * dbu, 4) for v in
                                                          (e.left, e.bottom, e.right, e.top)]))
    return ext, off


def _elbows(r: db.Region, b: db.Box, w: int):
    """Regions of two boxes joining crossing box b to a rectangle of pin region r with one
    bend: a stub li.1 wide from the rectangle's side nearest b to b's height and an arm
    along b's row to it, or an arm from the rectangle to b's column and a stub along it."""
    for q in r.decompose_trapezoids_to_region().each():
        q = q.bbox()
        sx = (q.left, min(q.right, q.left + w)) if b.center().x < q.center().x else (max(q.left, q.right - w), q.right)
        stub = db.Box(sx[0], min(q.bottom, b.bottom), sx[1], max(q.top, b.top))
        arm = db.Box(min(b.left, stub.left), b.bottom, max(b.right, stub.right), b.top)
        yield db.Region(stub) + db.Region(arm)
        sy = (q.bottom, min(q.top, q.bottom + w)) if b.center().y < q.center().y else (max(q.bottom, q.top - w), q.top)
        arm = db.Box(min(q.left, b.left), sy[0], max(q.right, b.right), sy[1])
        stub = db.Box(b.left, min(arm.bottom, b.bottom), b.right, max(arm.top, b.top))
        yield db.Region(arm) + db.Region(stub)


# ------------------------------------------------------------------ one cell
def retarget_cell(ly: db.Layout, cell: db.Cell, src: Template, dst: Template, out: db.Layout,
                  new_name: str | None = None, sizing: str = "keep",
                  signals: list | None = None) -> tuple[db.Cell, dict]:
    """Re-emit one cell on dst into layout out; verify it by netlist comparison. signals:
    the signal pins whose li1 must reach a track crossing (default: from the netlist)."""
    if sizing not in ("keep", "fill"):
        raise RetargetError(f"--sizing {sizing!r}: use keep or fill")
    ex = extract(ly, cell, src)
    if ex.rows == 2:
        if sizing != "keep":
            raise RetargetError(f"cell {cell.name}: --sizing {sizing} is not supported for "
                                "double-height cells")
        f, shifts = band_map(src, dst)
        f = double_map(f, src, dst)
    else:
        f, shifts = cell_map(ex, src, dst)
    name = new_name or cell.name
    if out.has_cell(name):
        raise RetargetError(f"cell {name}: already in the output")
    width = math.ceil(ex.width / dst.site_width - 1e-9) * dst.site_width
    oc = out.create_cell(name)
    try:
        return oc, _emit(ly, cell, ex, src, dst, out, oc, f, shifts, width, sizing, signals)
    except Exception:
        out.delete_cell(oc.cell_index())
        raise


def _strip_band(s: Strip, dst: Template, single: bool = True):
    """Where strip s may lie on dst: its row's diffusion band, narrowed by the Vt scheme
    (vt.py) for a non-lvt nfet under an lvtn band and for an hvt or lvt pfet of a
    single-height cell (a double-height cell keeps its own Vt design)."""
    Band = type(dst.ndiff)
    if s.row == "n":
        lo = dst.ndiff.lo
        if single and vt.vt_of(s.device) != "lvtn":
            lo = max(lo, vt.svt_floor(dst))
        return Band(lo, dst.ndiff.hi)
    if vt.vt_of(s.device) and single:
        lo, hi = vt.p_window(dst)
        return Band(max(lo, dst.pdiff.lo), min(hi, dst.pdiff.hi))
    return dst.pdiff


def _double_band(band, dst: Template):
    Band = type(band)
    return Band(round(2 * dst.height - band.hi, 4), round(2 * dst.height - band.lo, 4))


def _emit(ly, cell, ex, src, dst, out, oc, f, shifts, width, sizing, signals) -> dict:
    dbu = ly.dbu
    one = ex.rows == 1
    # 1. frame from the target template. A double-height cell keeps its own wells, implants
    # and rails (mapped below): its nwell pieces and Vt bands are its design, not the row's.
    has_pads = not _region(ly, cell, "npc").is_empty() and one
    reemit = REEMIT if one else {"diff"}
    cover = {}      # layer -> what the frame drew there (a source shape inside it is dropped)
    if one:
        frame(oc, dst, round(width, 4), npc=False, hvtp=False, implants=False)
        for lname in FRAME_COVERED:
            cover[LAYERS[lname]] = db.Region(oc.shapes(out.layer(*LAYERS[lname])))
    # 2. devices with the FET PCell (one call per strip), W kept or grown into the band
    changed, new_w, emitted, placed = [], {}, [], []
    for i, s in enumerate(ex.strips):
        w = round(s.box.height(), 4)
        # a strip moves rigidly with its centre (it may straddle a cut: then its contacts,
        # also moved by their centres, stay on it and everything else moves away from it)
        yc = (s.box.bottom + s.box.top) / 2
        y0 = round(f(yc) - w / 2, 4)
        top_half = ex.rows == 2 and yc > src.height      # the flipped top row
        band = _strip_band(s, dst, single=one)
        if top_half:
            band = _double_band(band, dst)
        if sizing == "fill":
            w_new = round(band.hi - y0, 4) if s.row == "n" else round(min(f(s.box.top), band.hi) - band.lo, 4)
            if s.row == "p":
                y0 = band.lo
            if abs(w_new - w) > EPS:
                for d in ex.devices:
                    if d.strip == i:
                        changed.append(dict(device=d.device, x=d.x, l=d.l, w_old=w, w_new=w_new))
                        new_w[d.did] = w_new
            w = w_new
        fits = band.lo - EPS <= y0 and y0 + w <= band.hi + EPS
        if ex.rows == 2 and not fits:
            # a double-height cell may raise a device out of the plain band (e.g. an svt nfet
            # clear of the lvtn band): it must then stay inside the cell's own half
            half = (0.0, dst.height) if yc <= src.height else (dst.height, 2 * dst.height)
            fits = half[0] < y0 and y0 + w < half[1]
        if not fits:
            raise RetargetError(f"cell {cell.name}: {s.device} strip at {s.box} (W {w} um) does not "
                                f"fit the {s.row}-diffusion band of {dst.name} for this device "
                                f"({band.lo}..{band.hi} um)")
        try:
            pc.fet_diffusion(oc, s.device, w, [g[1] for g in s.gates], s.box.left, s.box.right, y0,
                             [g[0] for g in s.gates], vt_layer=False)
        except RuleError as e:
            raise RetargetError(f"cell {cell.name}: {one_line(e)}") from None
        emitted += [(s.device, w, gl, gx, round(y0 + w / 2, 4)) for gx, gl in s.gates]
        placed.append((s.row, s.device, db.DBox(s.box.left, y0, s.box.right, round(y0 + w, 4)),
                       list(s.gates)))
    # Vt layers of a single-height cell: the template's n band with notches, p islands
    if one:
        try:
            regs = vt.layers(dst, round(width, 4), placed, dbu, cell.name)
        except vt.VtError as e:
            raise RetargetError(one_line(e)) from None
        for name, r in regs.items():
            li = out.layer(*LAYERS[name])
            if db.Region(oc.shapes(li)).merged() != r:
                oc.shapes(li).clear()
                oc.shapes(li).insert(r)
    # contacts inside a diffusion strip move with the strip (cell_map may lift a strip
    # more than the band its contact's centre sits in)
    strip_dy = [(s.box.to_itype(dbu), round((f(s.box.center().y) - s.box.center().y) / dbu))
                for s in ex.strips] if one else []
    # 3. everything else by the vertical map (wiring, contacts, poly, taps, implants, labels)
    mcon_key = LAYERS["mcon"]
    kept_mcons = []
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        key = (info.layer, info.datatype)
        lname = LAYER_NAMES.get(key)
        if lname is None or lname in reemit:
            continue
        olay = out.layer(info.layer, info.datatype)
        cov = cover.get(key)
        for pg, texts in _source_shapes(ly, cell, li, lname in RIGID):
            if texts is not None:
                for tt in texts:
                    p = tt.trans.disp
                    oc.shapes(olay).insert(db.Text(tt.string, db.Trans(db.Vector(p.x, round(f(p.y * dbu) / dbu)))))
                continue
            if lname in RIGID:
                dy = next((d for b, d in strip_dy if b.contains(pg.bbox().center())), None)
                new = pg.moved(0, dy) if dy is not None else _move_rigid(pg, f, dbu)
            else:
                new = _map_polygon(pg, f, dbu)
            # what the frame already drew (its rails, rail contacts, well band) is not drawn
            # twice; anything else of the source's rails is kept: it carries connections
            if cov is not None and (db.Region(new) - cov).is_empty():
                continue
            # a rail contact (on the frame's li1 rail, under its met1 rail) is the frame's
            # business: the frame's own contacts, at the target pitch, join the same rails
            if key == mcon_key and one and _rail_contact(new, cover):
                continue
            oc.shapes(olay).insert(new)
            if key == mcon_key and one:
                kept_mcons.append(new.bbox())
    if kept_mcons:
        _drop_frame_mcons(out, oc, cover.get(mcon_key), kept_mcons)
    if one:
        _rail_li1(out, oc, dst, width)
    if has_pads:
        pc.box(oc, "npc", 0, dst.npc.lo, width, dst.npc.hi)
    # 4. signal pins onto a track crossing of the target
    roles = pin_roles(ex)
    if signals is None:
        signals = sorted(p for p, r in roles.items() if r != "power")
    pins_ext, pins_off = place_pins(out, oc, dst, signals, width, dst.height * ex.rows)
    # 5. verify: the new cell's extracted devices are the emitted ones, and its netlist is
    # the source's (W as emitted), nets and pins by name
    nx = extract(out, oc, dst)
    got = sorted((d.device, d.w, d.l, d.x, d.y) for d in nx.devices)
    want = sorted(emitted)
    same = len(got) == len(want) and all(
        g[:3] == e[:3] and abs(g[3] - e[3]) <= POS_TOL and abs(g[4] - e[4]) <= POS_TOL
        for g, e in zip(got, want))
    if not same:
        miss = [e for e, g in zip(want, got) if e != g] or ["count"]
        raise RetargetError(f"cell {cell.name}: the re-emitted devices are not the extracted ones "
                            f"(first difference: {miss[0]})")
    diff = compare_netlists(ex, nx, new_w)
    if diff:
        raise RetargetError(f"cell {cell.name}: the retargeted netlist differs from the source "
                            f"({diff}); not written")
    return dict(cell=cell.name, new=oc.name, area_old=round(ex.width * src.height * ex.rows, 4),
                area_new=round(width * dst.height * ex.rows, 4), rows=ex.rows,
                width_old=ex.width, width=round(width, 4), devices=len(ex.devices),
                device_types=sorted({d.device for d in ex.devices}),
                strips=len(ex.strips), nets=ex.nets, pins=sorted(ex.pins), roles=roles,
                label_layers=ex.label_layers,
                body_ties=ex.body_ties, changed=changed, sizing=sizing, shifts=list(shifts),
                netlist="equal", pins_extended=pins_ext, pins_off_track=pins_off)


def _source_shapes(ly, cell, li, rigid: bool):
    """(polygon, None) for every shape of layer li in cell (flattened), in their order, and
    (None, [texts]) for its texts. Contacts (rigid) that touch each other are one merged
    polygon: a cut written in pieces moves as one."""
    it = db.RecursiveShapeIterator(ly, cell, li)
    polys, texts = [], []
    while not it.at_end():
        sh = it.shape()
        if sh.is_text():
            texts.append(sh.text.transformed(it.trans()))
        elif sh.is_polygon() or sh.is_box() or sh.is_path():
            polys.append(sh.polygon.transformed(it.trans()))
        it.next()
    if rigid and polys:
        groups = list(db.Region(polys).merged().each())
        if len(groups) < len(polys):
            done, out = set(), []
            for p in polys:
                k = next(i for i, g in enumerate(groups) if db.Region(g).interacting(db.Region(p)).count())
                if groups[k] == p:          # a cut on its own (or drawn twice, identically)
                    out.append(p)
                elif k not in done:         # the pieces of one cut: moved as one
                    done.add(k)
                    out.append(groups[k])
            polys = out
    for p in polys:
        yield p, None
    if texts:
        yield None, texts


def _rail_li1(out, oc, t: Template, width: float) -> None:
    """li1 at the rails is the frame's: within the met1 rail's height, the source's li1 is
    replaced by the frame's li1 rail plus, under every strap that leaves the rail zone, the
    strap carried down (up) to that rail. A source rail taller than the frame's (Magic writes
    0.19) would otherwise stick into the next row, and a strap that ended on its edge would
    end short of the frame's. Nothing changes where the source's li1 there already is that."""
    dbu = out.dbu
    I = lambda v: round(v / dbu)   # noqa: E731,E741
    li = out.layer(*LAYERS["li1"])
    L = db.Region(oc.shapes(li)).merged()
    W, hm, hl = I(width), I(t.rail_met1_width / 2), I(t.rail_li1_width / 2)
    new_all, zones = db.Region(), db.Region()
    for y in (0, I(t.height)):
        zone = db.Region(db.Box(0, y - hm, W, y + hm))
        keep = db.Region(db.Box(0, y - hl, W, y + hl))
        for edge, lo, hi in ((y + hm - 1, y + hl, y + hm), (y - hm, y - hm, y - hl)):
            line = L & db.Region(db.Box(0, edge, W, edge + 1))
            for p in line.merged().each():
                b = p.bbox()
                keep.insert(db.Box(b.left, lo, b.right, hi))
        new_all += keep
        zones += zone
    want = new_all.merged()
    if ((L & zones) ^ want).is_empty():
        return
    oc.shapes(li).clear()
    oc.shapes(li).insert(((L - zones) + want).merged())


def _rail_contact(p: db.Polygon, cover: dict) -> bool:
    r = db.Region(p)
    return (r - cover[LAYERS["met1"]]).is_empty() and not (r & cover[LAYERS["li1"]]).is_empty()


def _drop_frame_mcons(out, oc, frame_mcons, kept: list) -> None:
    """The source's own rail contacts stay where it put them; a frame rail mcon that would
    overlap one or sit closer than ct.2 to it is removed (the source's connects the rails)."""
    if frame_mcons is None:
        return
    li = out.layer(*LAYERS["mcon"])
    dbu = out.dbu
    sp = round(rule("ct.2") / dbu)
    fr = {b.bbox() for b in frame_mcons.each()}
    bad = []
    for sh in oc.shapes(li).each():
        b = sh.bbox()
        if b in fr and any(k != b and k.enlarged(sp - 1, sp - 1).overlaps(b) for k in kept):
            bad.append(sh)
    for sh in bad:
        oc.shapes(li).erase(sh)


# ------------------------------------------------------------------ GDS in, views out
def default_rename(src: Template, dst: Template):
    """ostrack_<src>__X -> ostrack_<dst>__X; any other name is kept."""
    pre = src.library + "__"
    return lambda n: dst.library + n[len(src.library):] if n.startswith(pre) else n


def library_entry(name: str, src: Template):
    """The library's entry (cells.Entry) for a cell named ostrack_<src>__X, else None."""
    pre = src.library + "__"
    return lib.CELLS.get(name[len(pre):]) if name.startswith(pre) else None


def lef_meta(name: str, src: Template, report: dict) -> dict:
    """LEF pin roles: a library cell's own entry, else what the netlist says."""
    e = library_entry(name, src)
    if e is not None:
        return dict(lef_class=e.lef_class, inputs=e.inputs, outputs=e.outputs,
                    extra_power=e.extra_power)
    roles = report["roles"]
    ins = sorted(p for p, r in roles.items() if r == "input")
    outs = sorted(p for p, r in roles.items() if r == "output")
    extra = {p: report["label_layers"][p] for p, r in roles.items()
             if r == "power" and p not in POWER}
    cls = "CORE" if report["devices"] else ("CORE WELLTAP" if report["body_ties"] else "CORE SPACER")
    return dict(lef_class=cls, inputs=ins, outputs=outs, extra_power=extra)


def _check_out(out_gds: Path) -> None:
    if out_gds.is_dir():
        raise RetargetError(f"-o {out_gds}: is a directory; give the output GDS file name")
    if out_gds.suffix.lower() != ".gds":
        raise RetargetError(f"-o {out_gds}: the output must end in .gds (the LEF and report "
                            "are written beside it)")
    for p in out_gds.parents:
        if p.exists():
            if not p.is_dir():
                raise RetargetError(f"-o {out_gds}: {p} is not a directory")
            if not os.access(p, os.W_OK | os.X_OK):
                raise RetargetError(f"-o {out_gds}: cannot write in {p} (permission denied)")
            break


def retarget_gds(in_gds: Path, src: Template, dst: Template, out_gds: Path, cells=None,
                 sizing: str = "keep", rename=None, log=print, views: bool = True) -> list[dict]:
    """Retarget cells of a GDS (cells=None: every top cell with areaid.standardc or
    prBoundary) into out_gds and, with views, its LEF (OUT.lef) and report (OUT.json,
    OUT.md). Nothing is written unless every cell works; a failure raises RetargetError."""
    in_gds, out_gds = Path(in_gds), Path(out_gds)
    _check_out(out_gds)
    outs = {"output GDS": out_gds}
    if views:
        outs.update({"LEF": out_gds.with_suffix(".lef"), "report": out_gds.with_suffix(".json"),
                     "report page": out_gds.with_suffix(".md")})
    # before any work: no output may be a file this run reads, by any name
    outfiles.check({"input GDS": in_gds, f"template {src.name}": src.source,
                    f"template {dst.name}": dst.source, "kit tech LEF": lef.kit_tlef() if views else None},
                   outs, f"-o {out_gds}", error=RetargetError)
    if sizing not in ("keep", "fill"):
        raise RetargetError(f"--sizing {sizing!r}: use keep or fill")
    ly = db.Layout()
    try:
        ly.read(str(in_gds))
    except Exception as e:      # klayout raises RuntimeError with a multi-line text
        first = str(e).splitlines()[0] if str(e) else type(e).__name__
        raise RetargetError(f"{in_gds}: not a readable GDS ({one_line(first)})") from None
    if cells is None:
        tops = sorted(c.name for c in ly.top_cells())
        cells = [n for n in tops if is_standard_cell(ly, ly.cell(n))]
        if not cells:
            raise RetargetError(f"{in_gds.name}: --all found no standard cell (no top cell with "
                                f"areaid.standardc or prBoundary; top cells: {', '.join(tops) or 'none'})")
        for n in sorted(set(tops) - set(cells)):
            log(f"[retarget] {n}: skipped (no areaid.standardc or prBoundary)")
    if not cells:
        raise RetargetError(f"{in_gds.name}: no cell to retarget")
    rename = rename or default_rename(src, dst)
    out = db.Layout()
    out.dbu = ly.dbu
    reports, macros = [], []
    for name in cells:
        if not ly.has_cell(name):
            raise RetargetError(f"{in_gds.name}: no cell {name!r} (cells: "
                                f"{', '.join(sorted(c.name for c in ly.top_cells()))})")
        t0 = time.time()
        meta = library_entry(name, src)
        oc, r = retarget_cell(ly, ly.cell(name), src, dst, out, rename(name), sizing,
                              signals=(meta.inputs + meta.outputs) if meta else None)
        if views:
            try:
                macros.append(lef.macro(out, oc, dst, r["width"], lef_meta(name, src, r)))
            except ValueError as e:
                raise RetargetError(f"cell {name}: no LEF ({one_line(e)})") from None
        r["seconds"] = round(time.time() - t0, 4)
        reports.append(r)
        off = f", pins off track: {', '.join(r['pins_off_track'])}" if r["pins_off_track"] else ""
        log(f"[retarget] {name} -> {r['new']}: {r['area_old']} -> {r['area_new']} um2, "
            f"{r['devices']} devices, {len(r['changed'])} resized, netlist {r['netlist']}, "
            f"{len(r['pins_extended'])} pins extended{off} ({r['seconds']:.3f} s)")
    files = {out_gds: lambda p: out.write(str(p))}
    if views:
        files[outs["LEF"]] = lef.library(macros, dst)
        files[outs["report"]] = json.dumps(dict(
            source=str(in_gds), src=src.name, dst=dst.name, sizing=sizing, cells=reports), indent=1)
        files[outs["report page"]] = report_md(in_gds, src, dst, sizing, reports)
    outfiles.write_all(files, f"-o {out_gds}", error=RetargetError)
    return reports


def report_md(in_gds, src, dst, sizing, reports) -> str:
    lines = [f"# Retarget {Path(in_gds).name}: {src.name} -> {dst.name} (--sizing {sizing})", "",
             "| cell | new cell | area old um2 | area new um2 | devices | resized (W old -> new) "
             "| netlist | pins extended to a track crossing | pins off track | s |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for r in reports:
        rs = "; ".join(f"{c['device'].replace('sky130_fd_pr__', '')} x={c['x']} "
                       f"{c['w_old']} -> {c['w_new']}" for c in r["changed"]) or "-"
        pe = ", ".join(f"{e['pin']} ({e['crossing'][0]}, {e['crossing'][1]})"
                       for e in r["pins_extended"]) or "-"
        lines.append(f"| {r['cell']} | {r['new']} | {r['area_old']} | {r['area_new']} | "
                     f"{r['devices']} | {rs} | {r['netlist']} | {pe} | "
                     f"{', '.join(r['pins_off_track']) or '-'} | {r['seconds']:.3f} |")
    return "\n".join(lines) + "\n"
