"""LEF macros written from the GDS of each cell, not from the generator's intent.

Pin shapes are the li1/met1/met2 shapes that are metal-connected to a pin label (found
with klayout.db.LayoutToNetlist), so a label moved off its shape or a cut route shows up
as a changed or missing pin. Everything else on li1/met1/met2 becomes OBS.
"""
from __future__ import annotations

import functools
import re
from pathlib import Path

import klayout.db as db

from ..tech import LAYERS
from ..templates import Template

ROUTING = ("li1", "mcon", "met1", "via", "met2")   # metal and the cuts between them: a
# router that does not see a cell's own cut drops its own next to it (via.1a: merged cuts)
POWER_USE = {"VPWR": "POWER", "VGND": "GROUND", "VPB": "POWER", "VNB": "GROUND"}


class LefError(ValueError):
    pass


def _l2n(ly: db.Layout, cell: db.Cell) -> tuple[db.LayoutToNetlist, dict]:
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))
    L = {}
    for n in ("li1", "mcon", "met1", "via", "met2"):
        L[n] = l2n.make_layer(ly.layer(*LAYERS[n]), n)
    for n in ("li1", "met1", "met2"):
        t = l2n.make_text_layer(ly.layer(*LAYERS[n + ".label"]), n + "_lbl")
        l2n.connect(L[n], t)
        L[n + "_lbl"] = t
    for n in ("li1", "mcon", "met1", "via", "met2"):
        l2n.connect(L[n])
    l2n.connect(L["li1"], L["mcon"]); l2n.connect(L["mcon"], L["met1"])
    l2n.connect(L["met1"], L["via"]); l2n.connect(L["via"], L["met2"])
    l2n.extract_netlist()
    return l2n, L


def pin_shapes(ly: db.Layout, cell: db.Cell) -> tuple[dict, dict]:
    """{net: {layer: Region}} for labelled nets, and {layer: Region} for the rest (cut
    layers mcon and via included)."""
    l2n, L = _l2n(ly, cell)
    circ = l2n.netlist().circuit_by_name(cell.name)
    pins: dict = {}
    covered = {n: db.Region() for n in ROUTING}
    for net in circ.each_net():
        name = net.name
        if not name:
            continue
        for n in ROUTING:
            r = l2n.shapes_of_net(net, L[n], True)
            if not r.is_empty():
                # two nets may carry one name (a double-height cell's two VGND rails): add up
                d = pins.setdefault(name, {})
                d[n] = (d.get(n, db.Region()) + r).merged()
                covered[n] += r
    obs = {}
    for n in ROUTING:
        allr = db.Region(db.RecursiveShapeIterator(ly, cell, ly.layer(*LAYERS[n])))
        rest = (allr - covered[n]).merged()
        if not rest.is_empty():
            obs[n] = rest
    return pins, obs


def _wells_tied_to(ly: db.Layout, cell: db.Cell, metal: dict) -> db.Region:
    """n-taps whose li1 touches the given net's li1: their nwell belongs to that supply."""
    tap = db.Region(db.RecursiveShapeIterator(ly, cell, ly.layer(*LAYERS["tap"])))
    li = metal.get("li1", db.Region())
    return tap.interacting(li)


def _rects(region: db.Region, dbu: float) -> list[str]:
    out = []
    for poly in region.decompose_trapezoids_to_region().merged(False, 0).each():
        for p in db.Region(poly).decompose_trapezoids_to_region().each():
            b = p.bbox()
            if p.is_box():
                out.append(f"RECT {b.left*dbu:.3f} {b.bottom*dbu:.3f} {b.right*dbu:.3f} {b.top*dbu:.3f} ;")
            else:
                pts = " ".join(f"{q.x*dbu:.3f} {q.y*dbu:.3f}" for q in p.each_point_hull())
                out.append(f"POLYGON {pts} ;")
    return sorted(out)


def site_name(t: Template, height: float) -> str:
    """One row: the template's site; two rows (level shifters): its double site."""
    if abs(height - t.height) < 1e-6:
        return t.site_name
    if abs(height - 2 * t.height) < 1e-6:
        return t.site_name + "dbl"
    raise LefError(f"cell height {height} um is neither one nor two {t.name} rows")


def macro(ly: db.Layout, cell: db.Cell, t: Template, width: float, meta: dict) -> str:
    """meta: lef_class, inputs, outputs (signal pin names), extra_power {pin: layers}."""
    dbu = ly.dbu
    pins, obs = pin_shapes(ly, cell)
    H = round(cell.dbbox_per_layer(ly.layer(*LAYERS["areaid.standardc"])).height(), 4)
    lines = [f"MACRO {cell.name}", f"  CLASS {meta.get('lef_class', 'CORE')} ;",
             f"  FOREIGN {cell.name} ;", "  ORIGIN 0.000 0.000 ;",
             f"  SIZE {width:.3f} BY {H:.3f} ;", "  SYMMETRY X Y ;", f"  SITE {site_name(t, H)} ;"]
    signals = [(p, "INPUT") for p in meta.get("inputs", [])] + \
              [(p, "OUTPUT") for p in meta.get("outputs", [])]
    for p, direction in signals:
        if p not in pins:
            raise LefError(f"{cell.name}: pin {p} has no labelled li1/met1 shape in the layout")
        lines += [f"  PIN {p}", f"    DIRECTION {direction} ;", "    USE SIGNAL ;", "    PORT"]
        for n in ROUTING:
            if n in pins[p]:
                lines.append(f"      LAYER {n} ;")
                lines += [f"        {r}" for r in _rects(pins[p][n], dbu)]
        lines += ["    END", f"  END {p}"]
    for p in ("VPWR", "VGND"):
        if p not in pins or "met1" not in pins[p]:
            raise LefError(f"{cell.name}: power pin {p} has no labelled met1 rail")
        # every metal of the power net (rails, and any li1/met2 of it): what is not in a
        # pin must be in OBS, or the router treats it as free space
        lines += [f"  PIN {p}", "    DIRECTION INOUT ;", f"    USE {POWER_USE[p]} ;",
                  "    SHAPE ABUTMENT ;", "    PORT"]
        for n in ROUTING:
            if n in pins[p]:
                lines.append(f"      LAYER {n} ;")
                lines += [f"        {r}" for r in _rects(pins[p][n], dbu)]
        lines += ["    END", f"  END {p}"]
    wells_of_extra = db.Region()
    for extra, layers in meta.get("extra_power", {}).items():   # e.g. VDDL on met2
        if extra not in pins or not all(n in pins[extra] for n in layers):
            raise LefError(f"{cell.name}: power pin {extra} has no labelled shape on {layers}")
        # the pin is the named layers; the net's other metal must still be seen: OBS
        lines += [f"  PIN {extra}", "    DIRECTION INOUT ;", "    USE POWER ;", "    PORT"]
        for n in layers:
            lines.append(f"      LAYER {n} ;")
            lines += [f"        {r}" for r in _rects(pins[extra][n], dbu)]
        lines += ["    END", f"  END {extra}"]
        for n in ROUTING:
            if n in pins[extra] and n not in layers:
                obs[n] = (obs.get(n, db.Region()) + pins[extra][n]).merged()
        wells_of_extra += _wells_tied_to(ly, cell, pins[extra])
    nw = ly.layer(*LAYERS["nwell"])
    nwr = db.Region(db.RecursiveShapeIterator(ly, cell, nw)).merged()
    vpb = nwr - nwr.interacting(wells_of_extra)
    lines += ["  PIN VPB", "    DIRECTION INOUT ;", "    USE POWER ;", "    PORT", "      LAYER nwell ;"]
    lines += [f"        {r}" for r in _rects(vpb, dbu)]
    lines += ["    END", "  END VPB"]
    pw = db.Region(db.Box(0, 0, round(width / dbu), round(H / dbu))) - nwr
    lines += ["  PIN VNB", "    DIRECTION INOUT ;", "    USE GROUND ;", "    PORT", "      LAYER pwell ;"]
    lines += [f"        {r}" for r in _rects(pw, dbu)]
    lines += ["    END", "  END VNB"]
    lines.append("  OBS")
    for n in ROUTING:
        if n in obs:
            lines.append(f"      LAYER {n} ;")
            lines += [f"        {r}" for r in _rects(obs[n], dbu)]
    lines += ["  END", f"END {cell.name}", ""]
    return "\n".join(lines)


KIT_LIB = "sky130_fd_sc_hd"        # the kit's standard-cell library our t272 cells abut


def kit_lib_dir() -> Path:
    """$PDK_ROOT/$PDK/libs.ref/<kit library> (tech.pdk_dir: one line when the kit is missing)."""
    from ..tech import pdk_dir
    return pdk_dir() / "libs.ref" / KIT_LIB


def kit_tlef() -> Path:
    """The kit's hd tech LEF: the sites it defines are not repeated in our library LEF."""
    return kit_lib_dir() / "techlef" / f"{KIT_LIB}__nom.tlef"


def kit_lef() -> Path:
    """The kit library's cell LEF (macro sizes)."""
    return kit_lib_dir() / "lef" / f"{KIT_LIB}.lef"


def kit_gds() -> Path:
    """The kit library's GDS (read where it lies, never copied into the repository)."""
    return kit_lib_dir() / "gds" / f"{KIT_LIB}.gds"


def kit_spice() -> Path:
    """The kit library's spice netlist (devices only)."""
    return kit_lib_dir() / "spice" / f"{KIT_LIB}.spice"


@functools.lru_cache(maxsize=None)
def _kit_row_um(tlef: str) -> float:
    p = Path(tlef)
    if not p.exists():
        raise LefError(f"{p}: kit tech LEF not found (its row site gives the kit's row height)")
    text = p.read_text()
    core = [float(h) for _, h in re.findall(
        r"^SITE (\S+)\s*\n(?:(?!^END).*\n)*?\s*CLASS CORE ;\s*\n(?:(?!^END).*\n)*?\s*SIZE [\d.]+ BY ([\d.]+)",
        text, re.M)]
    if not core:
        raise LefError(f"{p}: no CORE site")
    return min(core)


def kit_row_um() -> float:
    """The kit library's row height: its smallest CORE site in the kit tech LEF (a kit fact,
    read from the kit, not typed here)."""
    return _kit_row_um(str(kit_tlef()))


def macro_sizes(path) -> dict:
    """{macro: (w, h) um} from a LEF's SIZE lines ({} when the file does not exist)."""
    p = Path(path)
    if not p.exists():
        return {}
    return {m: (float(w), float(h)) for m, w, h in
            re.findall(r"^MACRO (\S+)\s*\n(?:(?!^END).*\n)*?\s*SIZE ([\d.]+) BY ([\d.]+)",
                       p.read_text(), re.M)}


def kit_macro_sizes() -> dict:
    """{kit cell: (w, h) um} from the kit library LEF's SIZE lines."""
    p = kit_lef()
    if not p.exists():
        raise LefError(f"{p}: kit library LEF not found")
    return macro_sizes(p)


def site_sizes(text: str) -> dict:
    """{site: (w, h)} of the SITE definitions in a LEF."""
    return {n: (float(w), float(h)) for n, w, h in
            re.findall(r"^SITE (\S+)\s*\n(?:(?!^END).*\n)*?\s*SIZE ([\d.]+) BY ([\d.]+)", text, re.M)}


def library(macros: list[str], t: Template) -> str:
    """The library LEF. Sites the macros use that the kit tech LEF lacks (t408's own) are
    defined here, before the MACROs, so the views are self-contained; a kit site (unithd)
    is taken from the kit tech LEF and must match the template."""
    kit = kit_tlef()
    if not kit.exists():
        raise LefError(f"{kit}: kit tech LEF not found (needed for its SITE definitions)")
    have = site_sizes(kit.read_text())
    used = sorted({m.group(1) for x in macros for m in re.finditer(r"^\s*SITE (\S+) ;", x, re.M)})
    sites = []
    for name in used:
        h = 2 * t.height if name == t.site_name + "dbl" else t.height
        if name in have:
            if abs(have[name][0] - t.site_width) > 1e-6 or abs(have[name][1] - h) > 1e-6:
                raise LefError(f"{t.name}: kit SITE {name} is {have[name][0]} x {have[name][1]} um, "
                               f"template says {t.site_width} x {h}")
            continue
        sites.append(site(t, name, h))
    head = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;',
            f"# {t.library}: generated by ostrack from GDS; do not edit", ""]
    return "\n".join(head) + "".join(s_ + "\n" for s_ in sites) + "\n".join(macros) + "END LIBRARY\n"


def site(t: Template, name: str | None = None, height: float | None = None) -> str:
    """A SITE of template t: its row site, or (name, height) e.g. the double site."""
    name, height = name or t.site_name, height or t.height
    return (f"SITE {name}\n  SYMMETRY Y ;\n  CLASS CORE ;\n"
            f"  SIZE {t.site_width:.3f} BY {height:.3f} ;\nEND {name}\n")
