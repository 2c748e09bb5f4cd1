"""Retarget: read a cell drawn for one row template and re-emit it on another.

    ostrack retarget IN.gds --from t272 --to t408 [--cell NAME | --all] -o OUT.gds

It reads the LAYOUT (not our generator's sources), so a cell drawn by hand or by another
tool for 2.72 um hd-compatible rows works too:
 1. extract devices (klayout.db LayoutToNetlist: type, W, L, position), nets, pin labels,
    body ties; refuse layers, devices and shapes it does not understand;
 2. recover the row topology: diffusion strips of each row, gate order and sharing;
 3. re-emit on the target: the frame (rails, nwell, Vt bands, areaid.standardc, boundary,
    power pins) from the target template, every transistor strip with our fingered-FET
    PCell (W kept, or grown with --sizing fill), and the cell's own wiring carried over
    by a monotone vertical map (docs/retarget.md): the n band stays on VGND, the p band
    moves with VPWR, the gate-contact band moves with the target's, so wires and poly that
    cross bands stretch and nothing gets closer than it was;
 4. write the cell and report area and every device whose size changed.
"""
from __future__ import annotations

import math
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import pcells as pc
from .cellgen import frame
from .tech import DEVICES, LAYERS, LAYER_NAMES, RuleError
from .templates import Template


class RetargetError(RuleError):
    pass


# layers a standard cell may carry beyond LAYERS (kit text/boundary purposes)
EXTRA_OK = {(83, 44): "text (cell name)", (236, 0): "hd boundary"}
REEMIT = {"diff", "nwell", "areaid.standardc", "prBoundary", "lvtn", "hvtp"}
RAIL_LAYERS = {"met1", "li1", "mcon", "met1.pin"}


@dataclass
class Device:
    device: str
    w: float
    l: float
    x: float            # gate centre
    y0: float           # diffusion bottom
    row: str
    strip: int
    nets: dict = field(default_factory=dict)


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
    pins: dict          # label -> net name
    nets: int
    body_ties: list
    rows: int = 1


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


def boundary(ly, cell) -> db.DBox:
    for name in ("areaid.standardc", "prBoundary"):
        b = cell.dbbox_per_layer(ly.layer(*LAYERS[name]))
        if not b.empty():
            return b
    raise RetargetError(f"cell {cell.name}: no areaid.standardc or prBoundary, so the cell "
                        "width and row are unknown")


def extract(ly: db.Layout, cell: db.Cell, t: Template) -> Extracted:
    """Devices, strips, pins and nets of a cell drawn on template t."""
    check_layers(ly, cell)
    bb = boundary(ly, cell)
    rows = bb.height() / t.height
    if abs(bb.bottom) > 1e-6 or abs(bb.left) > 1e-6 or abs(rows - round(rows)) > 1e-6 \
            or round(rows) not in (1, 2):
        raise RetargetError(f"cell {cell.name}: boundary {bb} is not one or two {t.name} rows "
                            f"(0,0 to W,{t.height} or W,{2 * t.height})")
    dbu = ly.dbu
    R = {n: _region(ly, cell, n) for n in ("diff", "poly", "nsdm", "psdm", "nwell", "lvtn", "hvtp")}
    # --- strips (rectangular diffusions) and their gates, recognised by implant and wells
    strips, devices = [], []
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
            raise RetargetError(f"cell {cell.name}: {'p' if row == 'p' else 'n'}-diffusion at "
                                f"{b.to_dtype(dbu)} {'outside' if row == 'p' else 'inside'} the nwell: "
                                "device not recognised")
        if gate.is_empty():
            raise RetargetError(f"cell {cell.name}: diffusion at {b.to_dtype(dbu)} has no gate")
        lv = not (gate & R["lvtn"]).is_empty()
        hv = not (gate & R["hvtp"]).is_empty()
        dev = {("n", False, False): "sky130_fd_pr__nfet_01v8",
               ("n", True, False): "sky130_fd_pr__nfet_01v8_lvt",
               ("p", False, False): "sky130_fd_pr__pfet_01v8",
               ("p", True, False): "sky130_fd_pr__pfet_01v8_lvt",
               ("p", False, True): "sky130_fd_pr__pfet_01v8_hvt"}.get((row, lv, hv))
        if dev is None:
            raise RetargetError(f"cell {cell.name}: gate at {b.to_dtype(dbu)} under "
                                f"{'lvtn' if lv else ''}{'hvtp' if hv else ''} on a {row}fet: "
                                "device not recognised")
        gates = []
        for g in gate.each():
            gb = g.bbox()
            if not g.is_box() or gb.bottom != b.bottom or gb.top != b.top:
                raise RetargetError(f"cell {cell.name}: gate at {gb.to_dtype(dbu)} does not cross "
                                    "its diffusion straight (bent or partial gate)")
            gates.append((round(gb.center().x * dbu, 4), round(gb.width() * dbu, 4)))
        gates.sort()
        si = len(strips)
        strips.append(Strip(row, dev, b.to_dtype(dbu), gates))
        for gx, gl in gates:
            devices.append(Device(dev, round(b.height() * dbu, 4), gl, gx, round(b.bottom * dbu, 4), row, si))
    # --- nets and pins (metal and device connectivity, label names)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))
    L = {n: l2n.make_layer(ly.layer(*LAYERS[n]), n) for n in
         ("diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "via", "met2")}
    labels = {n: l2n.make_text_layer(ly.layer(*LAYERS[n + ".label"]), n + "_l")
              for n in ("li1", "met1", "met2")}
    sd = L["diff"] - L["poly"]
    l2n.register(sd, "sd")
    for a, b_ in (("licon1", "li1"), ("li1", "mcon"), ("mcon", "met1"), ("met1", "via"),
                  ("via", "met2"), ("poly", "licon1"), ("tap", "licon1")):
        l2n.connect(L[a], L[b_])
    l2n.connect(sd, L["licon1"])
    for n in L:
        l2n.connect(L[n])
    l2n.connect(sd)
    for n, tl in labels.items():
        l2n.connect(L[n], tl)
    l2n.extract_netlist()
    circ = l2n.netlist().circuit_by_name(cell.name)
    pins = {}
    for lname in ("li1.label", "met1.label", "met2.label"):
        for s in db.RecursiveShapeIterator(ly, cell, ly.layer(*LAYERS[lname])).each():
            if s.shape().is_text():
                pins[s.shape().text_string] = s.shape().text_string
    nets = sum(1 for _ in circ.each_net()) if circ else 0
    ties = [f"{'n' if (db.Region(p) & R['nwell']).is_empty() is False else 'p'}-tap at "
            f"{p.bbox().to_dtype(dbu)}" for p in _region(ly, cell, "tap").each()]
    return Extracted(cell.name, round(bb.width(), 4), devices, strips, pins, nets, ties,
                     int(round(rows)))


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


def retarget_cell(ly: db.Layout, cell: db.Cell, src: Template, dst: Template, out: db.Layout,
                  new_name: str | None = None, sizing: str = "keep") -> tuple[db.Cell, dict]:
    if sizing not in ("keep", "fill"):
        raise RetargetError(f"--sizing {sizing!r}: use keep or fill")
    ex = extract(ly, cell, src)
    f, shifts = band_map(src, dst)
    if ex.rows == 2:
        if sizing != "keep":
            raise RetargetError(f"cell {cell.name}: --sizing {sizing} is not supported for "
                                "double-height cells")
        f = double_map(f, src, dst)
    dbu = ly.dbu
    name = new_name or cell.name
    if out.has_cell(name):
        raise RetargetError(f"cell {name}: already in the output")
    width = math.ceil(ex.width / dst.site_width - 1e-9) * dst.site_width
    oc = out.create_cell(name)
    # 1. frame from the target template. A double-height cell keeps its own wells, implants
    # and rails (mapped below): its nwell pieces and Vt bands are its design, not the row's.
    hv = any(d.device.endswith("_hvt") for d in ex.devices)
    has_pads = not _region(ly, cell, "npc").is_empty() and ex.rows == 1
    reemit = REEMIT if ex.rows == 1 else {"diff"}
    if ex.rows == 1:
        frame(oc, dst, round(width, 4), npc=False, hvtp=hv, implants=False)
    # 2. devices with the FET PCell (one call per strip), W kept or grown into the band
    changed = []
    for i, s in enumerate(ex.strips):
        w = round(s.box.height(), 4)
        # a strip moves rigidly with its centre (it may straddle a cut: then its contacts,
        # also moved by their centres, stay on it and everything else moves away from it)
        yc = (s.box.bottom + s.box.top) / 2
        y0 = round(f(yc) - w / 2, 4)
        band = dst.ndiff if s.row == "n" else dst.pdiff
        if ex.rows == 2 and yc > src.height:      # the flipped top row
            band = type(band)(round(2 * dst.height - band.hi, 4), round(2 * dst.height - band.lo, 4))
        if sizing == "fill":
            w_new = round(band.hi - y0, 4) if s.row == "n" else round(f(s.box.top) - band.lo, 4)
            if s.row == "p":
                y0 = band.lo
            if abs(w_new - w) > 1e-6:
                changed += [dict(device=s.device, x=gx, l=gl, w_old=w, w_new=w_new) for gx, gl in s.gates]
            w = w_new
        fits = band.lo - 1e-6 <= y0 and y0 + w <= band.hi + 1e-6
        if ex.rows == 2 and not fits:
            # a double-height cell may raise a device out of the plain band (e.g. an svt nfet
            # clear of the lvtn band): it must then stay inside the cell's own half
            half = (0.0, dst.height) if yc <= src.height else (dst.height, 2 * dst.height)
            fits = half[0] < y0 and y0 + w < half[1]
        if not fits:
            raise RetargetError(f"cell {cell.name}: {s.device} strip at {s.box} (W {w} um) does not "
                                f"fit the {s.row}-diffusion band of {dst.name} "
                                f"({band.lo}..{band.hi} um)")
        vt = not (dst.lvtn_n_band and s.row == "n") and ex.rows == 1
        pc.fet_diffusion(oc, s.device, w, [g[1] for g in s.gates], s.box.left, s.box.right, y0,
                         [g[0] for g in s.gates], vt_layer=vt)
    if dst.lvtn_n_band and ex.rows == 1:
        bad = {s.device for s in ex.strips if s.row == "n"} - {"sky130_fd_pr__nfet_01v8_lvt"}
        if bad:
            raise RetargetError(f"cell {cell.name}: {sorted(bad)} cannot sit under the lvtn band of "
                                f"{dst.name} (lvtn.3a)")
    # 3. everything else by the vertical map (wiring, contacts, poly, taps, implants, labels)
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        lname = LAYER_NAMES.get((info.layer, info.datatype))
        if lname is None or lname in reemit:
            continue
        olay = out.layer(info.layer, info.datatype)
        it = db.RecursiveShapeIterator(ly, cell, li)
        while not it.at_end():
            sh = it.shape()
            tr = it.trans()
            # rail shapes (met1/li1/mcon wholly inside a rail) are redrawn by the frame at the
            # target's contact pitch; carrying the source's over would double the contacts
            if lname in RAIL_LAYERS and not sh.is_text() and ex.rows == 1:
                b = sh.bbox().transformed(tr).to_dtype(dbu)
                if any(b.bottom >= y - hw - 1e-6 and b.top <= y + hw + 1e-6
                       for y, hw in ((0.0, src.rail_met1_width / 2), (src.height, src.rail_met1_width / 2))):
                    it.next()
                    continue
            if sh.is_text():
                tt = sh.text.transformed(tr)
                p = tt.trans.disp
                oc.shapes(olay).insert(db.Text(tt.string, db.Trans(db.Vector(p.x, round(f(p.y * dbu) / dbu)))))
            elif sh.is_polygon() or sh.is_box() or sh.is_path():
                pg = sh.polygon.transformed(tr)
                oc.shapes(olay).insert(_move_rigid(pg, f, dbu) if lname in RIGID
                                       else _map_polygon(pg, f, dbu))
            it.next()
    if has_pads:
        pc.box(oc, "npc", 0, dst.npc.lo, width, dst.npc.hi)
    report = dict(cell=cell.name, new=name, area_old=round(ex.width * src.height * ex.rows, 4),
                  area_new=round(width * dst.height * ex.rows, 4), rows=ex.rows, width=round(width, 4),
                  devices=len(ex.devices), strips=len(ex.strips), pins=sorted(ex.pins),
                  body_ties=ex.body_ties, changed=changed, shifts=shifts)
    return oc, report


def retarget_gds(in_gds: Path, src: Template, dst: Template, out_gds: Path, cells=None,
                 sizing: str = "keep", rename=None, log=print) -> list[dict]:
    """Retarget cells of a GDS into a new GDS. Nothing is written unless every cell works."""
    in_gds = Path(in_gds)
    ly = db.Layout()
    try:
        ly.read(str(in_gds))
    except Exception as e:
        raise RetargetError(f"{in_gds}: not a readable GDS ({str(e).splitlines()[0]})") from None
    if cells is None:
        cells = [c.name for c in ly.top_cells()]
    out = db.Layout()
    out.dbu = ly.dbu
    reports = []
    for name in cells:
        if not ly.has_cell(name):
            raise RetargetError(f"{in_gds.name}: no cell {name!r} (cells: "
                                f"{', '.join(sorted(c.name for c in ly.top_cells()))})")
        t0 = time.time()
        _, r = retarget_cell(ly, ly.cell(name), src, dst, out,
                             rename(name) if rename else None, sizing)
        r["seconds"] = round(time.time() - t0, 4)
        reports.append(r)
        log(f"[retarget] {name} -> {r['new']}: {r['area_old']} -> {r['area_new']} um2, "
            f"{r['devices']} devices, {len(r['changed'])} resized ({r['seconds']:.3f} s)")
    out_gds = Path(out_gds)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    tmp = out_gds.with_suffix(".tmp.gds")
    out.write(str(tmp))
    tmp.replace(out_gds)
    return reports
