"""Place and route a block made of one ostrack library with OpenROAD-flow-scripts, then
sign off the merged GDS (Magic drc(full), the kit's KLayout deck, netgen LVS).

    python -m ostrack.pnr -t t272            # platform + flow + sign-off, exit 1 if dirty
    python -m ostrack.pnr -t t408 --step platform|flow|signoff|all
    python -m ostrack.pnr report             # reports/pnr.md from both templates' results

Everything is generated at run time under build/pnr/<t>/ (nothing is copied from
$FLOW_HOME into the repository):

  platform/   $FLOW_HOME/platforms/sky130hd copied with `cp -rL` semantics (the rcx rules
              are a relative symlink in the kit tree), then overridden: tech LEF with our
              SITE, our LEF/GDS/CDL/Liberty, tracks and tap distance from the template,
              our tap/fill/tie cells, a PDN on the met1 rails, DONT_USE = every hd cell.
  design/     config.mk, the cell-name header for tests/cases/block/ostrack_block.v, hooks,
              ostrack_block.sdc (written from spec.yaml block.sdc + block.derates: block_sdc).
  flow/       ORFS WORK_HOME (flat flow: OPENROAD_HIERARCHICAL=0, SWAP_ARITH_OPERATORS=).
  signoff/    Magic/KLayout DRC, Magic extraction, powered netlist, netgen LVS, result.json.
  timing/<c>/ per spec timing corner: OpenRCX (kit rules of the corner's RC corner), SPEF,
              OpenSTA slacks, the SDC it holds (write_sdc) -> build/<lib>/signoff/timing.json;
              spec_problems() compares that record with the spec.

Liberty: libs/<lib>/lib/<lib>__<c>.lib at the flow corner c (spec block.flow_corner,
tt_027C_0v40) when it exists; otherwise a provisional Liberty characterised with ostrack.char
from the schematics (3x3 tables), written to build/pnr/<t>/lib/<lib>__<c>.provisional.lib.

Level shifters (cells with a VDDL pin, double height): the platform gets the double site
(tech LEF + ADDITIONAL_SITES), a Liberty per shifter corner (libs/ or provisional), and the
net VDDL: met5 straps from pdn.tcl, and after detailed placement (vddl.tcl, a
POST_DETAIL_PLACE hook) one met4 strap, a met3 strap and via2s per shifter onto its met2
VDDL strap. The sign-off checks those via2s in 6_final.def (vddl_check).
"""
from __future__ import annotations

import argparse
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import cells as lib
from . import spec, tech, templates
from .views import lef, netlists

ROOT = Path(__file__).resolve().parents[1]
BLOCK_DIR = ROOT / "tests" / "cases" / "block"
TOP = "ostrack_block"
HD = "sky130hd"
# the library's logic cells (must all be in the block) and its physical-only cells
LOGIC = [k for k, e in lib.CELLS.items() if e.function]
# level shifters (a second supply pin VDDL): in LOGIC (they must be in the block) but
# characterised at their own corner (VPWR 1.8 V, VDDL = the cell's vddl_v)
SHIFTERS = [k for k in LOGIC if "VDDL" in (getattr(lib.CELLS[k], "extra_power", None) or {})]
CORE_LOGIC = [k for k in LOGIC if k not in SHIFTERS]
PHYSICAL = [k for k in lib.CELLS if k not in LOGIC]
FILLS = sorted((k for k in PHYSICAL if k.startswith("fill_")), key=lambda k: -int(k.rsplit("_", 1)[1]))
TAP = "tap_1"
# the level-shifter instances of tests/cases/block/ostrack_block.v
SHIFTER_INSTS = ("u_lssa", "u_lsdcvs")


def log(msg: str) -> None:
    print(msg, flush=True)


def flow_home() -> Path:
    fh = os.environ.get("FLOW_HOME")
    if not fh or not (Path(fh) / "platforms" / HD).is_dir():
        raise SystemExit("FLOW_HOME must point at OpenROAD-flow-scripts' flow/ directory")
    return Path(fh)


def schematics_dir() -> Path:
    """schematics/ when it has the logic cells' schematics; OSTRACK_SCHEMATICS overrides."""
    env = os.environ.get("OSTRACK_SCHEMATICS")
    return Path(env) if env else ROOT / "schematics"


def work(t, build: Path) -> Path:
    return Path(build).resolve() / "pnr" / t.name


def cores() -> int:
    n = os.environ.get("NUM_CORES")
    return int(n) if n else len(os.sched_getaffinity(0))


# ----------------------------------------------------------------------------- Liberty
def flow_corner() -> str:
    """The corner ORFS optimises the block at (its core Liberty, RCX_RULES, PDN voltage):
    spec block.flow_corner, a corner of spec `corners`."""
    return spec.corner(spec.get("block.flow_corner")).name


def committed_liberty(t, corner: str | None = None) -> Path:
    return ROOT / "libs" / t.library / "lib" / f"{t.library}__{corner or flow_corner()}.lib"


def _lef_sizes(lef_text: str) -> dict:
    return {m: float(w) * float(h) for m, w, h in
            re.findall(r"MACRO (\S+).*?SIZE ([\d.]+) BY ([\d.]+)", lef_text, re.S)}


NEUTRAL = "OSTRACKLIB"   # library-name placeholder in the shared provisional Liberty


def provisional_liberty(t, build: Path) -> Path:
    """ostrack.char on the schematics at tt 0.40 V (3x3 tables). The schematics do not
    depend on the template, so the cells are characterised once under a placeholder
    library name and each template gets a copy with its cell names and LEF areas."""
    from . import char
    sch = schematics_dir()
    fc = flow_corner()
    common = Path(build).resolve() / "pnr" / "lib"
    base = common / f"provisional__{fc}.lib"
    text = netlists.cdl(_Named(NEUTRAL), CORE_LOGIC, sch)
    key = hashlib.sha1(text.encode()).hexdigest()   # re-characterise only when a schematic changes
    stamp = base.with_suffix(".sha1")
    if not base.exists() or not stamp.exists() or stamp.read_text().strip() != key:
        cdl = common / f"{NEUTRAL}.cdl"
        common.mkdir(parents=True, exist_ok=True)
        cdl.write_text(text)
        specs = []
        for k in CORE_LOGIC:
            e = lib.CELLS[k]
            n = f"{NEUTRAL}__{k}"
            specs.append(char.CellSpec(
                name=n, netlist=str(cdl), subckt=n, inputs=tuple(e.inputs), outputs=tuple(e.outputs),
                functions=tuple(sorted(e.function.items())), area=1.0, no_inputs=not e.inputs))
        log(f"[pnr] no {committed_liberty(t).relative_to(ROOT)}: characterising a PROVISIONAL "
            f"Liberty ({len(specs)} cells from {sch}, 3x3 tables, {fc})")
        t0 = time.time()
        char.write_lib(base, specs, char.Corner.of(fc), jobs=cores(), n_index=3,
                       workdir=common / "char", lib_name=f"{NEUTRAL}__{fc}_provisional", quiet=True)
        log(f"[pnr] wrote {base} ({time.time() - t0:.0f} s)")
        stamp.write_text(key + "\n")
    sizes = _lef_sizes((Path(build) / t.library / "lef" / f"{t.library}.lef").read_text())
    text = base.read_text().replace(f"{NEUTRAL}__", f"{t.library}__")
    for k in CORE_LOGIC:
        n = t.cell_name(*k.rsplit("_", 1))
        text, c = re.subn(rf'(cell \(\s*"?{re.escape(n)}"?\s*\)\s*\{{.*?\barea : )[\d.eE+-]+;',
                          rf"\g<1>{sizes[n]:.4f};", text, count=1, flags=re.S)
        if c != 1:
            raise SystemExit(f"provisional Liberty: no area line for {n}")
    out = work(t, build) / "lib" / f"{t.library}__{fc}.provisional.lib"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"/* PROVISIONAL ({t.library}): characterised by ostrack.pnr from the schematics "
                   f"until libs/{t.library}/lib/ has the real Liberty */\n" + text)
    return out


@dataclass(frozen=True)
class _Named:
    """Just enough of a Template for views.netlists.cdl: library name and cell names."""
    library: str

    def cell_name(self, function, drive):
        return f"{self.library}__{function}_{drive}"


def liberty(t, build: Path) -> Path:
    p = committed_liberty(t)
    return p if p.exists() else provisional_liberty(t, build)


def shifter_corner(key: str) -> str:
    """A level shifter's Liberty corner: the one ostrack.libchar characterises it at (spec
    liberty.shifter_corners, picked by the cell's own VDDL)."""
    from .libchar import shifter_corner as sc
    return sc(key)


def provisional_shifter_liberty(t, build: Path, corner: str, keys: list) -> Path:
    """The shifters of one corner characterised with ostrack.char from their schematics
    (VDDL a second primary_power pg pin, A at the VDDL level, is_level_shifter LH; 3x3
    tables). Cached per corner on the schematics' hash, renamed per template as above."""
    from . import char
    sch = schematics_dir()
    common = Path(build).resolve() / "pnr" / "lib"
    base = common / f"provisional__{corner}.lib"
    text = netlists.cdl(_Named(NEUTRAL), keys, sch)
    key = hashlib.sha1(text.encode()).hexdigest()
    stamp = base.with_suffix(".sha1")
    if not base.exists() or not stamp.exists() or stamp.read_text().strip() != key:
        cdl = common / f"{NEUTRAL}_{corner}.cdl"
        common.mkdir(parents=True, exist_ok=True)
        cdl.write_text(text)
        specs = []
        for k in keys:
            e = lib.CELLS[k]
            n = f"{NEUTRAL}__{k}"
            specs.append(char.CellSpec(
                name=n, netlist=str(cdl), subckt=n, inputs=tuple(e.inputs), outputs=tuple(e.outputs),
                functions=tuple(sorted(e.function.items())), area=1.0,
                extra_pg=(("VDDL", "primary_power"),), input_levels=tuple((p, "VDDL") for p in e.inputs),
                level_shifter_type="LH"))
        log(f"[pnr] characterising a PROVISIONAL shifter Liberty ({', '.join(keys)}, {corner}, 3x3)")
        t0 = time.time()
        char.write_lib(base, specs, char.Corner.of(corner), jobs=cores(), n_index=3,
                       workdir=common / f"char_{corner}", lib_name=f"{NEUTRAL}__{corner}_provisional", quiet=True)
        log(f"[pnr] wrote {base} ({time.time() - t0:.0f} s)")
        stamp.write_text(key + "\n")
    sizes = _lef_sizes((Path(build) / t.library / "lef" / f"{t.library}.lef").read_text())
    text = base.read_text().replace(f"{NEUTRAL}__", f"{t.library}__")
    for k in keys:
        n = t.cell_name(*k.rsplit("_", 1))
        text, c = re.subn(rf'(cell \(\s*"?{re.escape(n)}"?\s*\)\s*\{{.*?\barea : )[\d.eE+-]+;',
                          rf"\g<1>{sizes[n]:.4f};", text, count=1, flags=re.S)
        if c != 1:
            raise SystemExit(f"provisional shifter Liberty: no area line for {n}")
    out = work(t, build) / "lib" / f"{t.library}__{corner}.provisional.lib"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"/* PROVISIONAL ({t.library}): characterised by ostrack.pnr from the schematics "
                   f"until libs/{t.library}/lib/ has the real Liberty */\n" + text)
    return out


def shifter_liberties(t, build: Path) -> list:
    """One Liberty per shifter corner: libs/<lib>/lib/<lib>__<corner>.lib (ostrack.libchar)
    when it exists and has every shifter of that corner, else a provisional one."""
    by_corner: dict = {}
    for k in SHIFTERS:
        by_corner.setdefault(shifter_corner(k), []).append(k)
    out = []
    for corner, keys in sorted(by_corner.items()):
        p = ROOT / "libs" / t.library / "lib" / f"{t.library}__{corner}.lib"
        if p.exists() and all(re.search(rf'cell\s*\(\s*"?{t.cell_name(*k.rsplit("_", 1))}"?\s*\)', p.read_text())
                              for k in keys):
            out.append(p)
        else:
            out.append(provisional_shifter_liberty(t, build, corner, keys))
    return out


# ----------------------------------------------------------------------------- platform
@dataclass(frozen=True)
class Supply:
    """A supply net of the block: instance pins matched by pin_re join it."""
    net: str
    kind: str            # "power" or "ground"
    pins: tuple          # instance pin regexes


SUPPLIES = (Supply("VDD", "power", ("^VPWR$", "^VPB$")),
            Supply("VSS", "ground", ("^VGND$", "^VNB$")))
# The level shifters' second supply: the VDDL pin, a full-width met2 strap in each shifter.
# It is a net of its own (block pin on met5), never on the met1 rails: met5 straps ->
# one met4 strap per shifter -> a met3 strap over the shifter's met2 strap -> via2s.
SECOND_SUPPLY = Supply("VDDL", "power", ("^VDDL$",))
VDDL_M3_WIDTH = 0.48     # met3 strap over the shifter's met2 VDDL strap (via3 needs >= 0.38)
VDDL_M4_WIDTH = 1.6
VDDL_M4_CLEAR = 1.0   # um from a VDDL met4 strap to the VDD/VSS met4 straps (see vddl_tcl)
VIA2 = "M2M3_PR_R"       # kit via: met2 0.37 x 0.28, i.e. 0.02 um beyond a 0.24 um strap
VIA3 = "M3M4_PR"


def pdn_tcl(t, vddl: bool = False) -> str:
    """VDD/VSS on the cells' met1 rails (followpins, the rail width from the template),
    met4/met5 straps as sky130hd; with vddl, a secondary power net VDDL on met5 straps
    (the per-shifter part is added after placement, vddl_tcl)."""
    sup = list(SUPPLIES) + ([SECOND_SUPPLY] if vddl else [])
    L = ["# generated by ostrack.pnr: PDN for " + t.library]
    for s in sup:
        for p in s.pins:
            L.append(f"add_global_connection -net {{{s.net}}} -inst_pattern {{.*}} "
                     f"-pin_pattern {{{p}}}" + (f" -{s.kind}" if p == s.pins[0] else ""))
    L.append("global_connect")
    sec = " -secondary_power {VDDL}" if vddl else ""
    L.append(f"set_voltage_domain -name {{CORE}} -power {{VDD}} -ground {{VSS}}{sec}")
    L.append("define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met5}")
    L.append(f"add_pdn_stripe -grid {{grid}} -layer {{met1}} -width {{{t.rail_met1_width}}} "
             f"-pitch {{{round(2 * t.height, 4)}}} -offset {{0}} -followpins -nets {{VDD VSS}}")
    # met4 at half the sky130hd pitch when there are shifters: no VDD/VSS via stack is
    # allowed inside a shifter (vddl_tcl), so every rail needs a second one elsewhere
    pitch = "13.570" if vddl else "27.140"
    L.append(f"add_pdn_stripe -grid {{grid}} -layer {{met4}} -width {{1.600}} -pitch {{{pitch}}} "
             "-offset {13.570} -nets {VDD VSS}")
    # VDDL rides along on met5 (VDD, VSS, VDDL side by side); before the shifters are
    # placed it reaches nothing, so pdngen drops it until vddl_tcl rebuilds the grid
    nets = "VDD VSS" + (f" {SECOND_SUPPLY.net}" if vddl else "")
    spc = " -spacing {1.7}" if vddl else ""
    L.append("add_pdn_stripe -grid {grid} -layer {met5} -width {1.600} -pitch {27.200} "
             f"-offset {{13.600}} -nets {{{nets}}}{spc}")
    L.append("add_pdn_connect -grid {grid} -layers {met1 met4}")
    L.append("add_pdn_connect -grid {grid} -layers {met4 met5}")
    return "\n".join(L) + "\n"


def _macro(lef_text: str, master: str) -> str:
    return re.search(rf"^MACRO {re.escape(master)}\n(.*?)^END {re.escape(master)}\n", lef_text, re.M | re.S).group(1)


def _met2_rects(lef_part: str) -> list:
    """Every met2 RECT (x0, y0, x1, y1) of a LEF excerpt (all its LAYER met2 blocks)."""
    return [tuple(map(float, r)) for blk in re.findall(r"LAYER met2 ;\n((?:\s*RECT[^\n]*\n)+)", lef_part)
            for r in re.findall(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)", blk)]


def shifter_straps(lef_text: str, masters: list) -> dict:
    """{master: (width, height, ylo, yhi)}: the full-width met2 rect of each shifter's VDDL pin."""
    out = {}
    for m in masters:
        body = _macro(lef_text, m)
        w, h = map(float, re.search(r"SIZE ([\d.]+) BY ([\d.]+)", body).groups())
        rects = _met2_rects(re.search(r"PIN VDDL\n(.*?)END VDDL", body, re.S).group(1))
        full = [r for r in rects if abs(r[0]) < 1e-6 and abs(r[2] - w) < 1e-6]
        if len(full) != 1:
            raise SystemExit(f"{m}: expected one full-width met2 VDDL strap in the LEF, found {full}")
        out[m] = (w, h, full[0][1], full[0][3])
    return out


VIA2_M2_HALF = (0.185, 0.14)   # M2M3_PR_R's met2 pad, half width and half height (0.37 x 0.28)


def via2_keepout(lef_text: str, master: str, strap: tuple) -> list:
    """x intervals (cell coordinates, R0) where a via2 centre on the VDDL strap would put its
    met2 pad (0.02 um beyond the strap's edges) closer than m2.2 to another met2 shape of the
    cell: a wire that meets the strap from above or below (a notch of 0.045 um was seen on
    t272's lssa_1 in the block)."""
    w, h, lo, hi = strap
    spc = tech.rule("m2.2")
    rects = _met2_rects(_macro(lef_text, master))
    pad_lo, pad_hi = (lo + hi) / 2 - VIA2_M2_HALF[1], (lo + hi) / 2 + VIA2_M2_HALF[1]
    out = []
    for x0, y0, x1, y1 in rects:
        if abs(x0) < 1e-6 and abs(x1 - w) < 1e-6 and abs(y0 - lo) < 1e-6 and abs(y1 - hi) < 1e-6:
            continue                      # the strap itself
        if y0 >= lo - 1e-6 and y1 <= hi + 1e-6:
            continue                      # inside the strap band: merged with it
        if y1 <= pad_lo - spc or y0 >= pad_hi + spc:
            continue
        out.append((round(x0 - VIA2_M2_HALF[0] - spc, 4), round(x1 + VIA2_M2_HALF[0] + spc, 4)))
    return sorted(out)


def vddl_tcl(t, plat: Path) -> str:
    """POST_DETAIL_PLACE hook: fix the placed shifters and rebuild the PDN with VDDL
    delivered to each of them (pdngen), then the via2s onto their met2 straps."""
    names = [t.cell_name(*k.rsplit("_", 1)) for k in SHIFTERS]
    lef_text = (plat / "lef" / f"{t.library}.lef").read_text()
    straps = shifter_straps(lef_text, names)
    tab = " ".join(f"{m} {{{w} {h} {lo} {hi}}}" for m, (w, h, lo, hi) in straps.items())
    keep = " ".join(f"{m} {{" + " ".join(f"{{{a} {b}}}" for a, b in via2_keepout(lef_text, m, st)) + "}"
                    for m, st in straps.items())
    return f"""# generated by ostrack.pnr: VDDL to the level shifters of {t.library} (after detailed placement)
#   met5 VDDL straps (core grid)  -> one met4 VDDL strap over each shifter (core grid, via4)
#   -> a met3 strap across it, over the shifter's met2 VDDL strap (3 x via3 {VIA3})
#   -> 2 x via2 {VIA2} onto the met2 strap
# VDDL never touches the met1 rails. The shifters are FIRM from here on, so CTS/repair keep them.
set ls_straps {{{tab}}}
# per master: x intervals (um, cell coordinates, R0) where no via2 centre may go (via2_keepout)
set ::ls_keep {{{keep}}}
proc ls_via_ok {{inst x}} {{
  # x (dbu, block) of a via2 centre: clear of the master's keep-out, mirrored for MY/R180
  # (ORFS sources this hook inside a proc: read the tables through namespace-qualified names)
  set dbu [[ord::get_db_block] getDbUnitsPerMicron]
  set bb [$inst getBBox]
  if {{[$inst getOrient] in {{MY R180}}}} {{ set cx [expr {{([$bb xMax] - $x) / double($dbu)}}] }} else {{ set cx [expr {{($x - [$bb xMin]) / double($dbu)}}] }}
  foreach r [dict get $::ls_keep [[$inst getMaster] getName]] {{
    if {{$cx > [lindex $r 0] && $cx < [lindex $r 1]}} {{ return 0 }}
  }}
  return 1
}}
set block [ord::get_db_block]
set tech [ord::get_db_tech]
set dbu [$block getDbUnitsPerMicron]
proc ls_um {{v}} {{ return [expr {{$v / double([[ord::get_db_block] getDbUnitsPerMicron])}}] }}
set shifters {{}}
foreach inst [$block getInsts] {{
  if {{[dict exists $ls_straps [[$inst getMaster] getName]]}} {{ lappend shifters $inst }}
}}
foreach inst $shifters {{ $inst setPlacementStatus FIRM }}
# x ranges of the VDD/VSS met4 straps (the grid rebuilt below is the same)
set m4 {{}}
foreach nn {{VDD VSS}} {{
  foreach sw [[$block findNet $nn] getSWires] {{
    foreach w [$sw getWires] {{
      if {{![$w isVia] && [[$w getTechLayer] getName] eq "met4"}} {{ lappend m4 [list [$w xMin] [$w xMax]] }}
    }}
  }}
}}
source {plat / 'pdn.tcl'}
pdngen -ripup
set core [$block getCoreArea]
set half [expr {{round({VDDL_M4_WIDTH} * $dbu / 2)}}]
# clearance to the VDD/VSS met4 straps: pdngen silently drops a stripe closer than ~0.6 um
# to them (seen: 0.55 um dropped, 0.64 um kept, t272), so keep a safe 1 um
set clear [expr {{round({VDDL_M4_CLEAR} * $dbu)}}]
set step [expr {{round({t.site_width} * $dbu)}}]
set m4x {{}}
foreach inst $shifters {{
  set bb [$inst getBBox]
  set x0 [$bb xMin]; set x1 [$bb xMax]
  # the met4 strap inside the shifter (so the shifter's met3 strap meets it), clear of VDD/VSS
  set best ""
  set mid [expr {{($x0 + $x1) / 2}}]
  for {{set k 0}} {{$k < 40 && $best eq ""}} {{incr k}} {{
    foreach xc [list [expr {{$mid + $k * $step}}] [expr {{$mid - $k * $step}}]] {{
      if {{$xc - $half < $x0 + $clear || $xc + $half > $x1 - $clear}} {{ continue }}
      set ok 1
      foreach r $m4 {{
        if {{$xc + $half + $clear > [lindex $r 0] && $xc - $half - $clear < [lindex $r 1]}} {{ set ok 0 }}
      }}
      foreach o $m4x {{
        if {{abs($xc - $o) < 2 * $half + $clear}} {{ set ok 0 }}
      }}
      foreach dx {{-450 450}} {{ if {{![ls_via_ok $inst [expr {{$xc + $dx}}]]}} {{ set ok 0 }} }}
      if {{$ok}} {{ set best $xc; break }}
    }}
  }}
  if {{$best eq ""}} {{ utl::error FLW 9001 "ostrack: no room for a VDDL met4 strap over [$inst getName]" }}
  lappend m4x $best
  puts "ostrack: VDDL met4 strap at x [ls_um $best] over [$inst getName] ([[$inst getMaster] getName] [$inst getOrient] at [ls_um $x0] [ls_um [$bb yMin]])"
  add_pdn_stripe -grid {{grid}} -layer {{met4}} -width {{{VDDL_M4_WIDTH}}} -offset [ls_um [expr {{$best - [$core xMin]}}]] \
    -pitch [ls_um [expr {{[$core dx] + 1000}}]] -number_of_straps 1 -nets {{VDDL}}
}}
# pdngen: the same core grid plus the per-shifter met4 straps. No trimming: a met4 strap
# that only reaches met5 (its via3 below comes next) would count as floating and go.
pdngen -skip_trim
# every shifter must have its VDDL met4 strap (pdngen does not say when it drops one)
set got {{}}
foreach sw [[$block findNet VDDL] getSWires] {{
  foreach w [$sw getWires] {{
    if {{![$w isVia] && [[$w getTechLayer] getName] eq "met4"}} {{ lappend got [expr {{([$w xMin] + [$w xMax]) / 2}}] }}
  }}
}}
foreach inst $shifters xc $m4x {{
  set found 0
  foreach g $got {{ if {{abs($g - $xc) <= 5}} {{ set found 1 }} }}
  if {{!$found}} {{ utl::error FLW 9003 "ostrack: pdngen made no VDDL met4 strap at x [ls_um $xc] over [$inst getName]" }}
}}
# no VDD/VSS rail via stack (met1 -> met4, with met2/met3 pads) inside a shifter: its
# met2 crosses the VPWR rail (A, VDDL and internal nets; LEF pins/OBS), which pdngen does
# not check for CORE cells. Their rails are the row's followpins, connected elsewhere.
set lsboxes {{}}
foreach inst $shifters {{
  set bb [$inst getBBox]
  lappend lsboxes [list [expr {{[$bb xMin] + 1}}] [expr {{[$bb yMin] + 1}}] [expr {{[$bb xMax] - 1}}] [expr {{[$bb yMax] - 1}}]]
}}
set removed 0
foreach nn {{VDD VSS}} {{
  set rails {{}}
  set kept {{}}
  foreach sw [[$block findNet $nn] getSWires] {{
    foreach w [$sw getWires] {{
      set t [$w getWireShapeType]
      if {{$t eq "FOLLOWPIN"}} {{ dict set rails [expr {{([$w yMin] + [$w yMax]) / 2}}] 1; continue }}
      if {{![$w isVia] && $t ne "DRCFILL"}} {{ continue }}
      set hit 0
      foreach r $lsboxes {{
        if {{[$w xMin] < [lindex $r 2] && [$w xMax] > [lindex $r 0] && [$w yMin] < [lindex $r 3] && [$w yMax] > [lindex $r 1]}} {{ set hit 1 }}
      }}
      if {{$hit}} {{ odb::dbSBox_destroy $w; incr removed; continue }}
      if {{[$w isVia] && [$w getTechVia] eq "NULL" && [[[$w getBlockVia] getBottomLayer] getName] eq "met1"}} {{
        dict set kept [expr {{([$w yMin] + [$w yMax]) / 2}}] 1
      }}
    }}
  }}
  foreach y [dict keys $rails] {{
    if {{![dict exists $kept $y]}} {{ utl::error FLW 9002 "ostrack: the $nn rail at y [ls_um $y] has no via stack left outside the shifters" }}
  }}
}}
puts "ostrack: removed $removed VDD/VSS via/fill shapes over the shifters"
# below met4, by hand (pdngen puts a via only inside the overlap of two shapes, and the
# 0.24 um met2 strap is narrower than via2 + 2 x 0.04 um met2 enclosure): per shifter a met3
# strap as wide as the met4 strap over the met2 strap, via3s up, via2s down
set vddl [$block findNet VDDL]
set sw [odb::dbSWire_create $vddl ROUTED]
set m3 [$tech findLayer met3]
set v2 [$tech findVia {VIA2}]
set v3 [$tech findVia {VIA3}]
set m3h [expr {{round({VDDL_M3_WIDTH} * $dbu / 2)}}]
foreach inst $shifters xc $m4x {{
  lassign [dict get $ls_straps [[$inst getMaster] getName]] w h lo hi
  set bb [$inst getBBox]
  if {{[$inst getOrient] in {{R0 MY}}}} {{ set yc [expr {{($lo + $hi) / 2.0}}] }} else {{ set yc [expr {{$h - ($lo + $hi) / 2.0}}] }}
  set y [expr {{[$bb yMin] + round($yc * $dbu / 5) * 5}}]
  odb::dbSBox_create $sw $m3 [expr {{$xc - $half}}] [expr {{$y - $m3h}}] [expr {{$xc + $half}}] [expr {{$y + $m3h}}] STRIPE
  foreach dx {{-500 0 500}} {{ odb::dbSBox_create $sw $v3 [expr {{$xc + $dx}}] $y STRIPE }}
  foreach dx {{-450 450}} {{ odb::dbSBox_create $sw $v2 [expr {{$xc + $dx}}] $y STRIPE }}
  puts "ostrack: VDDL met4 -> met3 (3 via3) -> met2 strap (2 via2) of [$inst getName] at x [ls_um $xc] y [ls_um $y]"
}}
"""


def dbl_site(t) -> str:
    """The double-height site of the template's level shifters (views.lef.site_name)."""
    return t.site_name + "dbl"


def _site_def(name: str, w: float, h: float) -> str:
    return f"SITE {name}\n  SYMMETRY Y ;\n  CLASS CORE ;\n  SIZE {w:.3f} BY {h:.3f} ;\nEND {name}\n"


def tech_lef(t, hd_tlef: str, lib_lef: str = "") -> str:
    """The kit's tech LEF, plus our single- and double-height SITEs when neither the kit nor
    our library LEF defines them (sky130hd has unithd and unithddbl; the t408 library LEF
    defines ostrack408/ostrack408dbl itself: one definition, no duplicate site)."""
    add = []
    for name, h in ((t.site_name, t.height), (dbl_site(t), 2 * t.height)):
        if re.search(rf"^SITE {re.escape(name)}\s*$", lib_lef, re.M):
            continue
        m = re.search(rf"^SITE {re.escape(name)}\b.*?^\s*SIZE ([\d.]+) BY ([\d.]+)", hd_tlef, re.M | re.S)
        if m:
            if abs(float(m.group(1)) - t.site_width) > 1e-6 or abs(float(m.group(2)) - h) > 1e-6:
                raise SystemExit(f"{t.name}: kit SITE {name} is {m.group(1)} x {m.group(2)}, "
                                 f"template says {t.site_width} x {h}")
            continue
        add.append(_site_def(name, t.site_width, h))
    if not add:
        return hd_tlef
    i = hd_tlef.rindex("END LIBRARY")
    return hd_tlef[:i] + f"# ostrack: sites of template {t.name}\n" + "\n".join(add) + "\n" + hd_tlef[i:]


def tracks_tcl(t, hd_tracks: str) -> str:
    """Tracks of the template's `tracks` section; other layers as the kit's file."""
    out = [f"# generated by ostrack.pnr from template {t.name} (other layers as sky130hd)"]
    for ln in hd_tracks.splitlines():
        w = ln.split()
        if len(w) > 1 and w[0] == "make_tracks" and w[1] in t.tracks:
            (xo, xp), (yo, yp) = t.tracks[w[1]]["x"], t.tracks[w[1]]["y"]
            ln = f"make_tracks {w[1]} -x_offset {xo} -x_pitch {xp} -y_offset {yo} -y_pitch {yp}"
        if ln.strip():
            out.append(ln)
    return "\n".join(out) + "\n"


def hd_cells(hd_lib: Path) -> list:
    return sorted(set(re.findall(r'^\s*cell\s*\(\s*"?(sky130_fd_sc_hd__\w+)"?\s*\)', hd_lib.read_text(), re.M)))


def platform(t, build: Path) -> Path:
    """build/pnr/<t>/platform: sky130hd copied (symlinks followed), then ours on top."""
    fh = flow_home()
    src = fh / "platforms" / HD
    dst = work(t, build) / "platform"
    if dst.exists():
        shutil.rmtree(dst)
    # cp -rL; the kit's cell GDS is left out so that no hd layout can reach the merge
    shutil.copytree(src, dst, symlinks=False, ignore=shutil.ignore_patterns("gds"))
    libdir = Path(build).resolve() / t.library
    keys = list(lib.CELLS)
    names = {k: t.cell_name(*k.rsplit("_", 1)) for k in keys}
    # views
    (dst / "lef" / f"{t.library}_tech.tlef").write_text(tech_lef(t, (src / "lef" / "sky130_fd_sc_hd.tlef").read_text(),
                                                                 (libdir / "lef" / f"{t.library}.lef").read_text()))
    shutil.copy(libdir / "lef" / f"{t.library}.lef", dst / "lef" / f"{t.library}.lef")
    (dst / "gds").mkdir()
    shutil.copy(libdir / f"{t.library}.gds", dst / "gds" / f"{t.library}.gds")
    # LVS reference: the library's CDL (hand-written schematics, renamed) from the build
    cdl = dst / "cdl" / f"{t.library}.cdl"
    built_cdl = libdir / "cdl" / f"{t.library}.cdl"
    if built_cdl.exists():
        shutil.copy(built_cdl, cdl)
    else:
        cdl.write_text(netlists.cdl(t, keys, schematics_dir()))
    fc = flow_corner()
    lib_src = liberty(t, build)
    shutil.copy(lib_src, dst / "lib" / f"{t.library}__{fc}.lib")
    srcs, ls_libs = [lib_src], []
    for p in shifter_liberties(t, build):
        corner = re.search(r"__(\w+?)(?:\.provisional)?\.lib$", p.name).group(1)
        ls_libs.append(dst / "lib" / f"{t.library}__{corner}.lib")
        shutil.copy(p, ls_libs[-1])
        srcs.append(p)
    (dst / "LIBERTY_SOURCE").write_text("".join(f"{p}\n" for p in srcs))
    # scripts
    (dst / "make_tracks.tcl").write_text(tracks_tcl(t, (src / "make_tracks.tcl").read_text()))
    (dst / "tapcell.tcl").write_text(
        f"# generated by ostrack.pnr: tap distance from template {t.name}\n"
        f"tapcell -distance {t.tap_max_distance} -tapcell_master \"$::env(TAP_CELL_NAME)\"\n")
    (dst / "pdn.tcl").write_text(pdn_tcl(t, vddl=bool(SHIFTERS)))
    if SHIFTERS:
        (dst / "vddl.tcl").write_text(vddl_tcl(t, dst))
    dont = hd_cells(dst / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib")
    n = names
    cfg = f"""# generated by ostrack.pnr for {t.library}: derived from $FLOW_HOME/platforms/{HD}
export PROCESS = 130
export TECH_LEF = $(PLATFORM_DIR)/lef/{t.library}_tech.tlef
export SC_LEF = $(PLATFORM_DIR)/lef/{t.library}.lef
# ours first; the hd Liberty stays for ORFS steps that expect it, every hd cell is dont_use
export LIB_FILES = $(PLATFORM_DIR)/lib/{t.library}__{fc}.lib \\
                   {' '.join('$(PLATFORM_DIR)/lib/' + p.name for p in ls_libs)} \\
                   $(PLATFORM_DIR)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib $(ADDITIONAL_LIBS)
export GDS_FILES = $(PLATFORM_DIR)/gds/{t.library}.gds $(ADDITIONAL_GDS)
# the level shifters are instantiated by hand only (X = A: ABC or the resizer could take
# them for buffers)
export DONT_USE_CELLS += {' '.join(dont)} {' '.join(n[k] for k in SHIFTERS)}
export FILL_CELLS = {' '.join(n[k] for k in FILLS)}
export TIEHI_CELL_AND_PORT = {n['tiehi_1']} HI
export TIELO_CELL_AND_PORT = {n['tielo_1']} LO
export MIN_BUF_CELL_AND_PORTS = {n['buf_1']} A X
export ABC_DRIVER_CELL = {n['buf_1']}
# ABC's output load for mapping (fF): the block's output load, spec block.sdc.output_load_pf
export ABC_LOAD_IN_FF = {_fmt(1000 * spec.get("block.sdc.output_load_pf"))}
export PLACE_SITE = {t.site_name}
# double-height level shifters: rows of this site too (hybrid rows, placed on row pairs)
export ADDITIONAL_SITES = {dbl_site(t)}
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export TAP_CELL_NAME = {n[TAP]}
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl
export MACRO_PLACE_HALO ?= 40 40
export PLACE_DENSITY ?= 0.60
export MIN_ROUTING_LAYER ?= met1
export MIN_CLK_ROUTING_LAYER ?= met3
export MAX_ROUTING_LAYER ?= met5
export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/{HD}.lyt
export FILL_CONFIG = $(PLATFORM_DIR)/fill.json
export TEMPLATE_PGA_CFG ?= $(PLATFORM_DIR)/template_pga.cfg
# ORFS's own final extraction (6_report): the kit's OpenRCX rules of the flow corner's RC
# corner (spec), not the platform's rcx_patterns.rules (a link to sky130hs patterns)
export RCX_RULES = {spec.rcx_rules(spec.corner(fc).rc)}
export PWR_NETS_VOLTAGES ?= VDD {_fmt(spec.corner(fc).vpwr_v)}
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= met1
export KLAYOUT_DRC_FILE = $(PLATFORM_DIR)/drc/{HD}.lydrc
export CDL_FILE = $(PLATFORM_DIR)/cdl/{t.library}.cdl
export KLAYOUT_LVS_FILE = $(PLATFORM_DIR)/lvs/{HD}.lylvs
export REMOVE_CELLS_FOR_LEC = {n[TAP]}
"""
    (dst / "config.mk").write_text(cfg)
    log(f"[pnr] {t.name}: platform {dst} (site {t.site_name}, tap every {t.tap_max_distance} um, "
        f"Liberty {', '.join(p.name for p in srcs)}, {len(dont)} hd cells dont_use)")
    return dst


# ----------------------------------------------------------------------------- design
DERATE_TYPES = ("cell_delay", "net_delay")     # what spec block.derates applies to


def _fmt(v) -> str:
    """A spec number for Tcl: 10 significant digits, no float noise (0.1 * 60000 -> 6000)."""
    return f"{float(v):.10g}"


def block_sdc(t) -> str:
    """The block's SDC, from spec block.sdc and block.derates (nothing here is a number of
    its own): the virtual clock, input/output delays, the input driver, the output load and
    the early/late derates of cell and net delays."""
    s = spec.get("block.sdc")
    period = float(s["period_ns"])
    drv_key = s["input_driver"]
    if drv_key not in lib.CELLS:
        raise SystemExit(f"spec block.sdc.input_driver: {drv_key!r} is not a library cell ({', '.join(lib.CELLS)})")
    drv = t.cell_name(*drv_key.rsplit("_", 1))
    pin = s["input_driver_pin"]
    if pin not in lib.CELLS[drv_key].outputs:
        raise SystemExit(f"spec block.sdc.input_driver_pin: {pin!r} is not an output of {drv_key}")
    der = spec.get("block.derates")
    L = [f"# generated by ostrack.pnr for {t.library} from {spec.path().name} (block.sdc, block.derates):",
         "# edit the spec, not this file",
         "#",
         "# ostrack_block is combinational: a virtual clock times every input -> output path, with",
         f"# {100 * s['input_delay_frac']:g} % / {100 * s['output_delay_frac']:g} % of the period outside the "
         "block at the input / output end.",
         f"# Period {period / 1000:g} us ({1e6 / period:.1f} kHz; ns, the Liberty time unit). Why that long: the longest",
         "# path is s_raw -> Schmitt -> ~10 gates -> u_buf4 -> u_lssa -> alarm_hv, and sub-threshold",
         "# gates at 0.40 V take 1-12 us each (the Schmitt trigger's input is the driver's slow",
         "# ramp). Routed and extracted, at tt 0.40 V with the late derate, it arrives at 44.4 us",
         "# (t272) / 47.7 us (t408), the input delay included, so 60 us leaves 9.6 / 6.3 us of setup",
         "# slack (reports/pnr.md, per-corner sign-off). Re-check the slack there after a library",
         "# or Liberty change.",
         f"current_design {TOP}",
         f"create_clock -name {s['clock']} -period {_fmt(period)}",
         f"# The comparator outputs come from 0.4 V logic: each input is driven by the library's",
         f"# {drv_key}, so the Schmitt triggers see that driver's slew and the input net's load",
         "# instead of an ideal edge.",
         f"set_driving_cell -lib_cell {drv} -pin {pin} [all_inputs]",
         f"set_input_delay  {_fmt(s['input_delay_frac'] * period)} -clock {s['clock']} [all_inputs]",
         f"set_output_delay {_fmt(s['output_delay_frac'] * period)} -clock {s['clock']} [all_outputs]",
         f"set_load {_fmt(s['output_load_pf'])} [all_outputs]",
         "# on-chip variation: early (min) paths faster, late (max) paths slower, cells and wires"]
    for el in ("early", "late"):
        for ty in DERATE_TYPES:
            L.append(f"set_timing_derate -{el} {_fmt(der[el])} -{ty}")
    return "\n".join(L) + "\n"


def sdc_path(t, build: Path) -> Path:
    return work(t, build) / "design" / f"{TOP}.sdc"


def design(t, build: Path, plat: Path) -> Path:
    d = work(t, build) / "design"
    d.mkdir(parents=True, exist_ok=True)
    inc = d / "include"
    inc.mkdir(exist_ok=True)
    (inc / "ostrack_cells.vh").write_text(
        f"// generated by ostrack.pnr: cell names of {t.library}\n" +
        "".join(f"`define OSTRACK_{k.upper()} {t.cell_name(*k.rsplit('_', 1))}\n" for k in lib.CELLS))
    # the hand-placed instances keep their cell: no resizing, buffering or removal
    # (global_connect skips dont_touch instances, so their supply pins are connected first)
    gc = [ln for ln in (plat / "pdn.tcl").read_text().splitlines() if ln.startswith("add_global_connection")]
    (d / "dont_touch.tcl").write_text(
        "# generated by ostrack.pnr: the structural instances of the block stay as written\n"
        + "\n".join(gc) + "\nglobal_connect\n"
        "foreach i [get_cells u_*] { set_dont_touch $i }\n"
        "# and the nets into the level shifters: driven by a kept buffer, loaded by the shifter\n"
        "# (and an output port) only. lsdcvs_1's Liberty is at VDDL 0.9 V (its max_transition\n"
        "# on A is 50 ns), unreachable from 0.4 V logic: repair_design would stop (RSZ-0090)\n"
        + "".join(f"set_dont_touch [get_nets -of_objects [get_pins {i}/A]]\n" for i in SHIFTER_INSTS) +
        "# and every net whose driver and loads are all kept instances: the resizer can change\n"
        "# nothing there, and on a slew violation it tries a buffer before a dont_touch load\n"
        "# and stops (RSZ-3006 on a21oi -> inv_2, whose 0.4 V rise is ~5.5 us at tt)\n"
        "foreach n [get_nets *] {\n"
        "  set pins [get_pins -quiet -of_objects $n]\n"
        "  if {[llength $pins] < 2} { continue }\n"
        "  set kept 1\n"
        "  foreach p $pins { if {![string match u_* [get_full_name [get_cells -of_objects $p]]]} { set kept 0; break } }\n"
        "  if {$kept} { set_dont_touch $n }\n"
        "}\n" +
        "puts \"ostrack: dont_touch on [llength [get_cells u_*]] instances\"\n")
    sdc = sdc_path(t, build)
    sdc.write_text(block_sdc(t))
    cfg = d / "config.mk"
    cfg.write_text(f"""# generated by ostrack.pnr
export PLATFORM = {HD}
export PLATFORM_DIR = {plat}
export DESIGN_NAME = {TOP}
export DESIGN_NICKNAME = {TOP}
export VERILOG_FILES = {BLOCK_DIR / (TOP + '.v')}
export VERILOG_INCLUDE_DIRS = {inc}
export SDC_FILE = {sdc}
export CORE_UTILIZATION = 30
export CORE_MARGIN = 2
export PRE_FLOORPLAN_TCL = {d / 'dont_touch.tcl'}
{'export POST_DETAIL_PLACE_TCL = ' + str(plat / 'vddl.tcl') if SHIFTERS else ''}
export ADDER_MAP_FILE :=
# no ABC delay target: ORFS would take the SDC's period (ns here, the Liberty time unit)
# as picoseconds; ABC maps for area and the period is checked by STA after routing
export ABC_CLOCK_PERIOD_IN_PS :=
export SYNTH_HIERARCHICAL = 0
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0
""")
    return cfg


def results(t, build: Path) -> Path:
    return work(t, build) / "flow" / "results" / HD / TOP / "base"


def logs(t, build: Path) -> Path:
    return work(t, build) / "flow" / "logs" / HD / TOP / "base"


def run_flow(t, build: Path) -> float:
    w = work(t, build)
    plat = platform(t, build)
    cfg = design(t, build, plat)
    flow = w / "flow"
    if flow.exists():
        shutil.rmtree(flow)
    flow.mkdir(parents=True)
    n = cores()
    cmd = ["make", "-C", str(flow_home()), f"DESIGN_CONFIG={cfg}", f"WORK_HOME={flow}",
           f"PLATFORM_DIR={plat}", "OPENROAD_HIERARCHICAL=0", "SWAP_ARITH_OPERATORS=",
           f"NUM_CORES={n}", "finish"]
    log(f"[pnr] {t.name}: ORFS flow on {n} cores -> {flow} (log {flow / 'flow.log'})")
    t0 = time.time()
    with open(flow / "flow.log", "w") as f:
        # ORFS's Makefile is written for a serial make: several steps write a second result
        # (2_1_floorplan.sdc beside its .odb) with no rule of its own. Under `make -k -j2
        # test` the parent's jobserver and -k reach this make through MAKEFLAGS, it checks
        # that .sdc before the .odb step has run and stops. Run it as the flow expects.
        env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
        p = subprocess.Popen(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, env=env)
        step = None
        for line in p.stdout:
            f.write(line)
            m = re.search(r"scripts/flow\.sh (\S+)", line) or re.search(r"scripts/synth\.sh \S+ \S*/(1_\w+)\.log", line) \
                or re.search(r"klayout\.sh .*design_name", line)
            if m:
                step = m.group(1) if m.groups() else "6_1_merge"
                log(f"[pnr] {t.name}:   {step} ({time.time() - t0:.0f} s)")
        rc = p.wait()
    dt = time.time() - t0
    if rc != 0 or not (results(t, build) / "6_final.gds").exists():
        tail = "".join((flow / "flow.log").read_text().splitlines(True)[-25:])
        raise SystemExit(f"[pnr] {t.name}: ORFS failed (rc {rc}) after {dt:.0f} s; tail of "
                         f"{flow / 'flow.log'}:\n{tail}")
    log(f"[pnr] {t.name}: flow done in {dt:.0f} s")
    return dt


# ----------------------------------------------------------------------------- sign-off
def powered_netlist(t, build: Path, out: Path) -> Path:
    """6_final.odb with the PDN's global connections applied, written with power pins."""
    r = results(t, build)
    tcl = out.with_suffix(".tcl")
    gc = [ln for ln in (work(t, build) / "platform" / "pdn.tcl").read_text().splitlines()
          if ln.startswith("add_global_connection")]
    tcl.write_text(f"read_db {r / '6_final.odb'}\n" + "\n".join(gc) +
                   f"\nglobal_connect\nwrite_verilog -include_pwr_gnd {out}\n")
    p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)],
                       capture_output=True, text=True, timeout=600, stdin=subprocess.DEVNULL)
    out.with_suffix(".log").write_text(p.stdout + p.stderr)
    if p.returncode != 0 or not out.exists():
        raise SystemExit(f"[pnr] {t.name}: openroad could not write {out}; see {out.with_suffix('.log')}")
    return out


def def_components(def_path: Path) -> dict:
    """{master: count} from the COMPONENTS section of a DEF."""
    text = def_path.read_text()
    sec = text[text.index("\nCOMPONENTS"):text.index("END COMPONENTS")]
    cnt: dict = {}
    for m in re.finditer(r"^\s*-\s+\S+\s+(\S+)", sec, re.M):
        cnt[m.group(1)] = cnt.get(m.group(1), 0) + 1
    return cnt


def _def_vias(def_text: str, tlef_text: str) -> dict:
    """{via name: (bottom layer, top layer)} from the DEF's VIAS and the tech LEF's VIAs."""
    out = {}
    for name, body in re.findall(r"^VIA (\S+)(?: DEFAULT)?\n(.*?)^END \1", tlef_text, re.M | re.S):
        ls = [l for l in re.findall(r"LAYER (\S+) ;", body) if l.startswith(("met", "li"))]
        if len(ls) == 2:
            out[name] = tuple(ls)
    for name, bot, top in re.findall(r"^\s*- (\S+) .*?\+ LAYERS (\S+) \S+ (\S+)", def_text, re.M):
        out[name] = (bot, top)
    return out


_DEF_ORIENT = {"N": "R0", "S": "R180", "FN": "MY", "FS": "MX"}


def vddl_check(def_path: Path, lef_path: Path, tlef_path: Path, masters: list) -> dict:
    """Per shifter instance: the via2s of net VDDL that land on its met2 VDDL strap, and
    whether a VDDL met3 wire covers them (the strap above it). Also: VDDL special wiring
    on met1 (must be none: VDDL never rides on the rails)."""
    text = def_path.read_text()
    dbu = int(re.search(r"^UNITS DISTANCE MICRONS (\d+)", text, re.M).group(1))
    straps = shifter_straps(lef_path.read_text(), masters)
    vias = _def_vias(text, tlef_path.read_text())
    m = re.search(r"^\s*- VDDL \(.*?;\s*$", text[text.index("\nSPECIALNETS"):], re.M | re.S)
    net = m.group(0) if m else ""
    pts, m3, layers = [], [], set()
    for seg in re.split(r"\bNEW\b|\+ ROUTED\b", net):
        g = re.match(r"\s*(\S+) (\d+) .*?\+ SHAPE \S+ \( (-?\d+) (-?\d+) \)(?: \( (\S+) (\S+) \))?\s*(\S+)?", seg)
        if not g:
            continue
        layer, w, x, y, x2, y2, via = g.groups()
        x, y = int(x), int(y)
        if via and via in vias:
            layers.update(vias[via])
            if set(vias[via]) == {"met2", "met3"}:
                pts.append((x, y))
        else:
            layers.add(layer)
            if layer == "met3" and x2 is not None:
                x2 = x if x2 == "*" else int(x2)
                y2 = y if y2 == "*" else int(y2)
                h = int(w) // 2
                m3.append((min(x, x2) - (h if y == y2 else 0), min(y, y2) - (h if x == x2 else h),
                           max(x, x2) + (h if y == y2 else 0), max(y, y2) + h))
    out = {"met1_on_VDDL": "met1" in layers, "instances": {}}
    for inst, master, x, y, o in re.findall(r"^\s*- (\S+) (\S+) \+ (?:FIXED|PLACED|FIRM) \( (-?\d+) (-?\d+) \) (\S+)",
                                           text, re.M):
        if master not in straps:
            continue
        w, h, lo, hi = straps[master]
        x, y = int(x), int(y)
        orient = _DEF_ORIENT.get(o, o)
        ylo, yhi = (lo, hi) if orient in ("R0", "MY") else (h - hi, h - lo)
        box = (x, y + round(ylo * dbu), x + round(w * dbu), y + round(yhi * dbu))
        on = [p for p in pts if box[0] <= p[0] <= box[2] and box[1] <= p[1] <= box[3]]
        covered = [p for p in on if any(r[0] <= p[0] <= r[2] and r[1] <= p[1] <= r[3] for r in m3)]
        out["instances"][inst] = {"master": master, "orient": orient, "strap_um": [v / dbu for v in box],
                                  "via2": len(on), "via2_under_met3": len(covered)}
    out["ok"] = (not out["met1_on_VDDL"] and bool(out["instances"])
                 and all(v["via2"] > 0 and v["via2_under_met3"] == v["via2"] for v in out["instances"].values()))
    return out


def netgen_block(layout: Path, refs_spice: list, ref_verilog: Path, wd: Path) -> dict:
    from .verify import lvs
    out = wd / f"{TOP}.lvs.out"
    script = [f"set c1 [readnet spice {layout.resolve()}]",
              f"set c2 [readnet spice {Path(refs_spice[0]).resolve()}]"]
    script += [f"readnet spice {Path(r).resolve()} $c2" for r in refs_spice[1:]]
    script.append(f"readnet verilog {ref_verilog.resolve()} $c2")
    script.append(f'lvs "$c1 {TOP}" "$c2 {TOP}" {lvs.setup_file()} {out} -json')
    tcl = wd / f"{TOP}.lvs.tcl"
    tcl.write_text("\n".join(script) + "\nquit\n")
    p = subprocess.run(["netgen", "-batch", "source", str(tcl)], capture_output=True, text=True,
                       timeout=900, cwd=wd, stdin=subprocess.DEVNULL)
    text = p.stdout + p.stderr
    (wd / f"{TOP}.lvs.log").write_text(text)
    rep = out.read_text() if out.exists() else text
    ok, why = lvs.verdict(rep if "Final result" in rep else text)
    return {"match": ok, "result": why, "log": str(out)}


def route_warnings(t, build: Path) -> list:
    """DRT pin-access / access-point warnings in the route logs (one line each)."""
    out = []
    for lg in sorted(logs(t, build).glob("5_*.log")):
        for ln in lg.read_text(errors="replace").splitlines():
            if re.search(r"DRT-0073|DRT-0089|DRT-0090|DRT-0097|DRT-0074|access point|pin access", ln, re.I) \
                    and "WARNING" in ln.upper():
                out.append(f"{lg.name}: {ln.strip()}")
    return out


def metrics(t, build: Path) -> dict:
    """Area, utilisation, wire length from ORFS's metric JSON files."""
    m = {}
    for js in sorted(logs(t, build).glob("*.json")):
        try:
            m.update(json.loads(js.read_text()))
        except (ValueError, OSError):
            pass
    pick = lambda *ks: next((m[k] for k in ks if k in m), None)
    return {
        "die_area_um2": pick("finish__design__die__area"),
        "core_area_um2": pick("finish__design__core__area"),
        "instance_area_um2": pick("finish__design__instance__area"),
        "stdcell_area_um2": pick("finish__design__instance__area__stdcell"),
        "utilization": pick("finish__design__instance__utilization", "detailedroute__design__instance__utilization"),
        "wirelength_um": pick("detailedroute__route__wirelength", "finish__route__wirelength"),
        "drt_violations": pick("detailedroute__route__drc_errors"),
        "ws_ns": pick("finish__timing__setup__ws"),
        "placed_area_um2": pick("detailedplace__design__instance__area__stdcell"),
        "placed_utilization": pick("detailedplace__design__instance__utilization"),
        "period_ns": float(spec.get("block.sdc.period_ns")),
    }


def blame(gds: Path, boxes: list) -> dict:
    """{rule: {library cell or 'routing': n}} for DRC markers [(bbox um, rule, ...)]: the
    cells whose placed outline touches the marker (routing when none does); key
    'every_marker' lists the cells that every marker touches."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(TOP)
    out: dict = {}
    common = None
    for b in boxes:
        bb, rule = b[0], b[1]
        box = db.DBox(bb[0], bb[1], bb[2], bb[3]).enlarged(0.01, 0.01)
        hit = sorted({i.cell.name for i in top.each_inst() if i.cell.name.startswith("ostrack_")
                      and i.dbbox().touches(box)}) or ["routing"]
        common = set(hit) if common is None else common & set(hit)
        for h in hit:
            out.setdefault(rule, {}).setdefault(h, 0)
            out[rule][h] += 1
    if common:
        out["every_marker"] = sorted(common)
    return out


CUTS = {"mcon": (67, 44), "via": (68, 44), "via2": (69, 44), "via3": (70, 44)}
_CUT_LOWER = {"mcon": "li1", "via": "met1", "via2": "met2", "via3": "met3"}


def cut_culprits(gds: Path, lef_text: str, boxes: list) -> list:
    """For DRC markers on cut layers: the cuts that touch each marker, split into library
    cells' own cuts (cell, cell coordinates, the LEF pin whose lower metal holds it, and
    whether the LEF macro has any shape on that cut layer) and the router's (top level)."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(TOP)
    out = []
    for b in boxes:
        bb, rule = b[0], b[1]
        if not rule.startswith(("via", "ct", "mcon")):
            continue
        box = db.DBox(*bb).enlarged(0.005, 0.005)
        entry = {"rule": rule, "marker_um": [round(v, 3) for v in bb], "cell_cuts": [], "routing_cuts": []}
        m = re.match(r"(via\d?|ct|mcon)", rule)
        lname_rule = {"via": "via", "via2": "via2", "via3": "via3", "ct": "mcon", "mcon": "mcon"}.get(m.group(1))
        for lname, (l, d) in CUTS.items():
            if lname != lname_rule:
                continue
            li = ly.find_layer(l, d)
            if li is None:
                continue
            it = top.begin_shapes_rec_touching(li, box)
            while not it.at_end():
                sb = it.shape().dbbox().transformed(it.dtrans())
                path = [e.inst().cell.name for e in it.path()]
                lib_cell = next((n for n in path if n.startswith("ostrack_")), None)
                if lib_cell is None:
                    entry["routing_cuts"].append({"layer": lname, "um": [round(v, 3) for v in (sb.left, sb.bottom, sb.right, sb.top)],
                                                  "via": it.cell().name})
                else:
                    # cell coordinates: undo the instance transformation of the library cell
                    inst = next(e for e in it.path() if e.inst().cell.name == lib_cell)
                    tr = inst.inst().dcplx_trans
                    cb = sb.transformed(tr.inverted())
                    cb = [round(v, 3) for v in (cb.left, cb.bottom, cb.right, cb.top)]
                    body = re.search(rf"^MACRO {re.escape(lib_cell)}\n(.*?)^END {re.escape(lib_cell)}\n", lef_text, re.M | re.S)
                    pin = None
                    # does the LEF macro have any shape on this cut layer (pin or OBS)?
                    in_lef = bool(body and re.search(rf"LAYER {lname} ;", body.group(1)))
                    if body:
                        for pm in re.finditer(r"  PIN (\S+)\n(.*?)  END \1\n", body.group(1), re.S):
                            for lm in re.finditer(r"LAYER (\S+) ;\n((?:\s*RECT[^\n]*\n)+)", pm.group(2)):
                                rs = [tuple(map(float, r)) for r in re.findall(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)", lm.group(2))]
                                inside = any(r[0] <= cb[0] + 1e-6 and r[1] <= cb[1] + 1e-6 and r[2] >= cb[2] - 1e-6
                                             and r[3] >= cb[3] - 1e-6 for r in rs)
                                if inside and lm.group(1) == _CUT_LOWER[lname]:
                                    pin = pm.group(1)
                    entry["cell_cuts"].append({"cell": lib_cell, "layer": lname, "cell_um": cb, "pin": pin,
                                               "cut_layer_in_lef": in_lef})
                it.next()
        out.append(entry)
    return out


def lef_gaps(gds: Path, lef_text: str, layers=(("met1", (68, 20)), ("met2", (69, 20)))) -> dict:
    """{cell: {layer: [bbox um, ...]}}: metal of a library cell's layout that its LEF shows
    nowhere (no PIN port, no OBS). The router and pdngen cannot see such metal."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    out: dict = {}
    for mac, body in re.findall(r"^MACRO (\S+)\n(.*?)^END \1\n", lef_text, re.M | re.S):
        c = ly.cell(mac)
        if c is None:
            continue
        for lname, (l, d) in layers:
            li = ly.find_layer(l, d)
            if li is None:
                continue
            lay = db.Region(c.begin_shapes_rec(li)).merged()
            lef_r = db.Region()
            for lm in re.finditer(rf"LAYER {lname} ;\n((?:\s*RECT[^\n]*\n)+)", body):
                for r in re.findall(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)", lm.group(1)):
                    lef_r.insert(db.DBox(*map(float, r)).to_itype(ly.dbu))
            gap = (lay - lef_r.merged()).merged()
            if not gap.is_empty():
                out.setdefault(mac, {})[lname] = [[round(v, 3) for v in (b.left, b.bottom, b.right, b.top)]
                                                  for b in (p.bbox().to_dtype(ly.dbu) for p in gap.each())]
    return out


def signoff(t, build: Path) -> dict:
    from .verify import kdrc, magic
    r = results(t, build)
    wd = work(t, build) / "signoff"
    if wd.exists():
        shutil.rmtree(wd)
    wd.mkdir(parents=True)
    gds = r / "6_final.gds"
    plat = work(t, build) / "platform"
    res: dict = {"template": t.name, "library": t.library, "gds": str(gds)}
    t0 = time.time()
    # cells
    comps = def_components(r / "6_final.def")
    res["cells"] = comps
    names = {t.cell_name(*k.rsplit("_", 1)): k for k in lib.CELLS}
    foreign = sorted(c for c in comps if c not in names)
    # every cell of the library: logic, ties, buffers, shifters, the tap and the fills
    missing = [t.cell_name(*k.rsplit("_", 1)) for k in lib.CELLS
               if t.cell_name(*k.rsplit("_", 1)) not in comps]
    res["foreign_cells"], res["missing_cells"] = foreign, missing
    log(f"[pnr] {t.name}: {sum(comps.values())} instances, {len(comps)} masters; "
        f"missing {missing or 'none'}; not ours {foreign or 'none'}")
    # DRC
    t1 = time.time()
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    bb = ly.cell(TOP).dbbox()
    md = magic.drc(gds, TOP, wd / "magic", bbox_um=(bb.left, bb.bottom, bb.right, bb.top))
    res["magic_drc"] = {"total": md["total"], "rules": md["rules"], "by_cell": blame(gds, md["boxes"])}
    log(f"[pnr] {t.name}: Magic drc(full) {md['total']} ({time.time() - t1:.0f} s) {res['magic_drc']['by_cell'] or ''}")
    t1 = time.time()
    kd = kdrc.drc(gds, TOP, wd / "klayout", threads=cores())
    res["klayout_drc"] = {"total": kd["total"], "rules": kd["rules"], "by_cell": blame(gds, kd["boxes"]),
                          "markers": [[[round(v, 3) for v in b[0]], b[1]] for b in kd["boxes"]],
                          "cut_culprits": cut_culprits(gds, (plat / "lef" / f"{t.library}.lef").read_text(), kd["boxes"])}
    log(f"[pnr] {t.name}: KLayout feol/beol/offgrid {kd['total']} ({time.time() - t1:.0f} s) {res['klayout_drc']['by_cell'] or ''}")
    # LVS
    t1 = time.time()
    ext = magic.extract_lvs(gds, TOP, wd / "ext")
    pwr = powered_netlist(t, build, wd / f"{TOP}_pwr.v")
    lv = netgen_block(ext, [plat / "cdl" / f"{t.library}.cdl"], pwr, wd)
    res["lvs"] = lv
    log(f"[pnr] {t.name}: netgen LVS: {lv['result']} ({time.time() - t1:.0f} s)")
    # VDDL: every shifter's met2 strap gets via2s from a VDDL met3 strap; nothing on met1
    ls_masters = [t.cell_name(*k.rsplit("_", 1)) for k in SHIFTERS]
    if ls_masters:
        vd = vddl_check(r / "6_final.def", plat / "lef" / f"{t.library}.lef",
                        plat / "lef" / f"{t.library}_tech.tlef", ls_masters)
        res["vddl"] = vd
        for i, v in vd["instances"].items():
            log(f"[pnr] {t.name}: VDDL {i} ({v['master']}, {v['orient']}): {v['via2']} via2 on the met2 strap, "
                f"{v['via2_under_met3']} under a VDDL met3 strap")
        log(f"[pnr] {t.name}: VDDL check {'ok' if vd['ok'] else 'FAILED'} (VDDL on met1: {vd['met1_on_VDDL']})")
    res["lef_gaps"] = lef_gaps(plat / "gds" / f"{t.library}.gds", (plat / "lef" / f"{t.library}.lef").read_text())
    for c, g in res["lef_gaps"].items():
        log(f"[pnr] {t.name}: LEF of {c} lacks layout metal {g}")
    res["route_warnings"] = route_warnings(t, build)
    for w_ in res["route_warnings"]:
        log(f"[pnr] {t.name}: route warning: {w_}")
    res["metrics"] = metrics(t, build)
    res["liberty"] = (plat / "LIBERTY_SOURCE").read_text().split()
    res["signoff_s"] = round(time.time() - t0, 1)
    vddl_ok = res.get("vddl", {}).get("ok", True)
    res["pass"] = (md["total"] == 0 and kd["total"] == 0 and lv["match"] and not missing and not foreign
                   and vddl_ok)
    # damaged copies of the routed GDS must fail the same checks (only meaningful on a clean block)
    stale = Path(build).resolve() / t.library / "signoff" / "routed_damage.json"
    stale.unlink(missing_ok=True)
    t1 = time.time()
    if res["pass"]:
        dmg = routed_damage(t, build, pwr)
        res["routed_damage_control"] = ctl = dmg.pop(CONTROL)
        if ctl["caught"]:      # the copy path itself breaks the layout: no damage result counts
            log(f"[pnr] {t.name}: the undamaged copy fails sign-off ({', '.join(ctl['by'])}): routed damage invalid")
            for v in dmg.values():
                v.update(caught=False, invalid="the undamaged control copy fails too")
    else:
        dmg = {c: {"caught": False, "skipped": True, "what": "not run: the block itself did not sign off"}
               for c in ROUTED_DAMAGE}
    res["routed_damage"] = dmg
    res["routed_damage_ok"] = all(v["caught"] for v in dmg.values())
    res["routed_damage_s"] = round(time.time() - t1, 1)
    log(f"[pnr] {t.name}: routed damage {'all caught' if res['routed_damage_ok'] else 'NOT all caught'} "
        f"-> {write_routed_damage(t, build, dmg)}")
    # column for reports/signoff.csv
    col = {}
    for n, k in names.items():
        if not res["pass"]:
            why = []
            if md["total"] or kd["total"]:
                culprits = sorted(set(res["magic_drc"]["by_cell"].get("every_marker", []))
                                  | set(res["klayout_drc"]["by_cell"].get("every_marker", [])))
                why.append(f"block DRC magic {md['total']} klayout {kd['total']}"
                           + (f" (every marker on {', '.join(culprits)})" if culprits else ""))
            if not lv["match"]:
                why.append(f"block LVS {lv['result']}")
            if missing:
                why.append("block misses " + " ".join(missing))
            if foreign:
                why.append("block has foreign cells " + " ".join(foreign))
            if not vddl_ok:
                why.append("VDDL not delivered to every shifter strap")
            col[n] = "fail: " + "; ".join(why)
        else:
            col[n] = "pass" if n in comps else "fail: not in the routed block"
    so = Path(build).resolve() / t.library / "signoff"
    so.mkdir(parents=True, exist_ok=True)
    (so / "col_routed.json").write_text(json.dumps(col, indent=1, sort_keys=True))
    return res


# ----------------------------------------------------------------------------- timing sign-off
# After the flow, the routed block is timed at every spec block.timing_corners corner, one
# OpenROAD run each: 6_final.odb, that corner's Liberty (ours + the shifters' own, as the
# flow reads them), parasitics extracted with the kit's OpenRCX rules of the corner's RC
# corner (spec corners.<c>.rc), the generated SDC (spec block.sdc + block.derates); worst
# setup and hold slack against spec bounds, and write_sdc of what OpenSTA holds. Result:
# build/<lib>/signoff/timing.json, written like routed_damage.json (no stamp: signoff.stale
# takes it as current when it is newer than the library GDS; a flow run deletes it first).
def timing_json(t, build: Path) -> Path:
    return Path(build).resolve() / t.library / "signoff" / "timing.json"


def corner_liberty(t, build: Path, c: str) -> list:
    """[our library's Liberty at corner c, the shifters' Liberty files]. At the flow corner the
    same files as the flow (liberty(): committed, else provisional); elsewhere the committed
    libs/<lib>/lib/<lib>__<c>.lib must exist."""
    core = committed_liberty(t, c)
    if not core.exists():
        if c != flow_corner():
            raise FileNotFoundError(f"no {core.relative_to(ROOT)} for timing corner {c} (make char)")
        core = liberty(t, build)
    return [core] + shifter_liberties(t, build)


def lib_header(p) -> dict:
    """library name, nom_temperature and nom_voltage of a Liberty file (its header)."""
    text = Path(p).read_text(errors="replace")[:200000]
    name = re.search(r'^\s*library\s*\(\s*"?([^")\s]+)"?\s*\)', text, re.M)
    out = {"name": name.group(1) if name else None}
    for k in ("nom_temperature", "nom_voltage"):
        m = re.search(rf"^\s*{k}\s*:\s*([-\d.eE+]+)\s*;", text, re.M)
        out[k] = float(m.group(1)) if m else None
    return out


def _sha256(p) -> str:
    return hashlib.sha256(Path(p).read_bytes()).hexdigest()


def timing_tcl(odb: Path, libs: list, sdc: Path, rules: Path, spef: Path, sdc_out: Path) -> str:
    L = ["# generated by ostrack.pnr: timing sign-off of the routed block at one corner"]
    L += [f"read_liberty {p}" for p in libs]
    L += [f"read_db {odb}",
          f"read_sdc {sdc}",
          'foreach l [get_libs *] { puts "OSTRACK_LIB [get_name $l]" }',
          "define_process_corner -ext_model_index 0 X",
          f"extract_parasitics -ext_model_file {rules}",
          f"write_spef {spef}",
          f"read_spef {spef}",
          "report_parasitic_annotation",
          'puts "OSTRACK_CHECK_SETUP_BEGIN"', "check_setup -verbose", 'puts "OSTRACK_CHECK_SETUP_END"',
          "report_checks -path_delay max -fields {slew cap input_pins} -digits 3",
          "report_checks -path_delay min -fields {slew cap input_pins} -digits 3",
          "report_worst_slack -max -digits 6",
          "report_worst_slack -min -digits 6",
          'puts "OSTRACK_DRV_BEGIN"', "report_check_types -max_slew -max_capacitance -violators",
          'puts "OSTRACK_DRV_END"',
          f"write_sdc -digits 6 -no_timestamp {sdc_out}"]
    return "\n".join(L) + "\n"


def _between(text: str, a: str, b: str) -> list:
    m = re.search(rf"^{a}\n(.*?)^{b}$", text, re.M | re.S)
    return [ln.rstrip() for ln in (m.group(1).splitlines() if m else []) if ln.strip()]


def time_corner(t, build: Path, c: str, wd: Path, sdc: Path | None = None) -> dict:
    """One OpenROAD run: extraction with the kit's rules of corner c's RC corner, STA with the
    generated SDC (or `sdc`: the slack pairs' moved copy); worst setup/hold slack (ns), and the
    SDC OpenSTA holds (write_sdc)."""
    cn = spec.corner(c)
    rules = spec.rcx_rules(cn.rc)
    sdc = Path(sdc or sdc_path(t, build))
    wd.mkdir(parents=True, exist_ok=True)
    r = {"corner": c, "rc": cn.rc, "rules": str(rules), "sdc_read": str(sdc),
         "spef": str(wd / f"{TOP}.{c}.spef"), "sdc_written": str(wd / f"{TOP}.{c}.written.sdc"),
         "log": str(wd / "timing.log"), "setup_ws_ns": None, "hold_ws_ns": None}
    t0 = time.time()
    try:
        if not rules.exists():
            raise FileNotFoundError(f"no OpenRCX rules {rules} for RC corner {cn.rc}")
        r["rules_sha256"] = _sha256(rules)
        libs = corner_liberty(t, build, c)
    except FileNotFoundError as e:
        r["error"] = str(e)
        return r
    r["liberty"] = [str(p) for p in libs]
    for k in ("spef", "sdc_written"):
        Path(r[k]).unlink(missing_ok=True)
    tcl = wd / "timing.tcl"
    tcl.write_text(timing_tcl(results(t, build) / "6_final.odb", libs, sdc, rules,
                              Path(r["spef"]), Path(r["sdc_written"])))
    p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True,
                       text=True, timeout=1800, stdin=subprocess.DEVNULL, cwd=wd)
    text = p.stdout + p.stderr
    Path(r["log"]).write_text(text)
    r["seconds"] = round(time.time() - t0, 1)
    r["liberty_names"] = re.findall(r"^OSTRACK_LIB (\S+)", text, re.M)
    m = re.search(r"RCX-0435\] Reading extraction model file (\S+)", text)
    r["rules_read"] = m.group(1) if m else None
    m = re.search(r"RCX-0045\] Extract (\d+) nets", text)
    r["extracted_nets"] = int(m.group(1)) if m else None
    for key, pat in (("unannotated_drivers", r"Found (\d+) unannotated drivers"),
                     ("partially_unannotated_drivers", r"Found (\d+) partially unannotated drivers")):
        m = re.search(pat, text)
        r[key] = int(m.group(1)) if m else None
    for key, mm in (("setup_ws_ns", "max"), ("hold_ws_ns", "min")):
        m = re.search(rf"^worst slack {mm} (\S+)", text, re.M)
        try:
            r[key] = float(m.group(1)) if m else None
        except ValueError:
            r[key] = None
    r["check_setup"] = _between(text, "OSTRACK_CHECK_SETUP_BEGIN", "OSTRACK_CHECK_SETUP_END")
    r["drv_violations"] = [ln for ln in _between(text, "OSTRACK_DRV_BEGIN", "OSTRACK_DRV_END") if "VIOLATED" in ln]
    r["warnings"] = [ln.strip() for ln in text.splitlines() if "[WARNING" in ln]
    errs = [ln.strip() for ln in text.splitlines() if "[ERROR" in ln or ln.startswith("Error")]
    if p.returncode != 0 or errs or not Path(r["sdc_written"]).exists() or not Path(r["spef"]).exists():
        r["error"] = f"openroad rc {p.returncode}: " + ("; ".join(errs[:3]) or "no SPEF/SDC written") + f" (see {r['log']})"
    return r


def corner_ok(r: dict) -> tuple:
    """(ok, [why not]) of one corner's timing result against the spec bounds."""
    why = []
    if r.get("error"):
        why.append(r["error"])
    for key, bound in (("setup_ws_ns", "bounds.setup_slack_min_ns"), ("hold_ws_ns", "bounds.hold_slack_min_ns")):
        v, b = r.get(key), float(spec.get(bound))
        if not isinstance(v, (int, float)) or v != v or v in (float("inf"), float("-inf")):
            why.append(f"no finite {key.split('_')[0]} slack (got {v})")
        elif v < b:
            why.append(f"{key.split('_')[0]} slack {v:.3f} ns < {bound} {b}")
    if r.get("unannotated_drivers") != 0 or r.get("partially_unannotated_drivers") != 0:
        why.append(f"parasitics not annotated on every driver ({r.get('unannotated_drivers')} unannotated, "
                   f"{r.get('partially_unannotated_drivers')} partially)")
    if r.get("check_setup"):
        why.append("check_setup: " + "; ".join(r["check_setup"][:3]))
    return not why, why


def orfs_rules_read(t, build: Path):
    """The OpenRCX rules ORFS's own final report (6_report) read, from its log."""
    lg = logs(t, build) / "6_report.log"
    m = re.search(r"RCX-0435\] Reading extraction model file (\S+)", lg.read_text(errors="replace")) if lg.exists() else None
    return m.group(1) if m else None


def timing_signoff(t, build: Path) -> dict:
    """Every spec timing corner (block.timing_corners) -> timing.json; 'pass' when every corner
    meets the spec bounds and spec_problems finds nothing."""
    out = timing_json(t, build)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.unlink(missing_ok=True)
    wd = work(t, build) / "timing"
    if wd.exists():
        shutil.rmtree(wd)
    t0 = time.time()
    res = {"template": t.name, "library": t.library, "spec": str(spec.path()),
           "odb": str(results(t, build) / "6_final.odb"), "sdc": str(sdc_path(t, build)),
           "orfs_sdc": str(results(t, build) / "6_final.sdc"),
           "flow_corner": flow_corner(), "orfs_rules_read": orfs_rules_read(t, build),
           "bounds": {k: float(spec.get(f"bounds.{k}")) for k in ("setup_slack_min_ns", "hold_slack_min_ns")},
           "corners": {}}
    for c in spec.get("block.timing_corners"):
        r = time_corner(t, build, c, wd / c)
        r["ok"], r["why"] = corner_ok(r)
        res["corners"][c] = r
        log(f"[pnr] {t.name}: timing {c} (RC {r['rc']}, {Path(r['rules']).name}): setup WS "
            f"{r['setup_ws_ns']} ns, hold WS {r['hold_ws_ns']} ns: {'ok' if r['ok'] else 'FAIL ' + '; '.join(r['why'])}"
            f" ({r.get('seconds', 0):.0f} s)")
    res["timing_s"] = round(time.time() - t0, 1)
    t1 = time.time()
    res["slack_pairs"] = slack_pairs(t, build, res["corners"], wd / "pairs")
    res["slack_pairs_s"] = round(time.time() - t1, 1)
    for k, v in res["slack_pairs"].items():
        log(f"[pnr] {t.name}: {k}: {'caught' if v['caught'] else 'NOT CAUGHT'}: {v['detail']}")
    out.write_text(json.dumps(res, indent=1, sort_keys=True))
    res["spec_problems"] = spec_problems(t, build, out)
    for pr in res["spec_problems"]:
        log(f"[pnr] {t.name}: spec problem: {pr}")
    res["pass"] = all(r["ok"] for r in res["corners"].values()) and not res["spec_problems"]
    out.write_text(json.dumps(res, indent=1, sort_keys=True))
    log(f"[pnr] {t.name}: timing {'PASS' if res['pass'] else 'FAIL'} -> {out}")
    return res


# --- slack pairs at the bound (issue 37)
# The routed block re-timed through time_corner (extraction + OpenSTA, as the sign-off) and
# judged by corner_ok with the SDC moved so that the worst setup (hold) slack lands one step
# past its spec bound (must fail) and one step inside it (must pass). The move is one line,
# set_clock_uncertainty -setup (-hold) U on the virtual clock: it lowers every path's setup
# (hold) slack by U and nothing else; U = the unmodified run's worst slack - the target. Each
# run is one OpenROAD process of ~0.3 s, so the four use the sign-off's own code end to end.
# Reported as routed damage classes (routed_damage.json).
SLACK_PAIRS = {"setup_slack_just_past": ("setup", "setup_ws_ns", "bounds.setup_slack_min_ns"),
               "hold_slack_just_past": ("hold", "hold_ws_ns", "bounds.hold_slack_min_ns")}
# OpenSTA keeps times as 32-bit floats in seconds: near the 60 us period a slack moves in steps
# of one float ulp (3.6 ps; a planted +-1 ps both gave 0.000000), and lands within one ulp.
STA_SIGNIFICAND_BITS = 24        # IEEE float32
STEP_ULPS = 2                    # the pair's step: a slack landing within 1 ulp keeps its side


def sta_ulp_ns(period_ns: float) -> float:
    """One float32 ulp (ns) of a time in seconds as large as the period."""
    return 2.0 ** (math.floor(math.log2(period_ns * 1e-9)) - (STA_SIGNIFICAND_BITS - 1)) * 1e9


def slack_pair(kind: str, key: str, bound_key: str, base: dict, runs: dict, targets: dict,
               tol: float) -> dict:
    """One pair judged by corner_ok: runs = {'inside': r, 'past': r} (time_corner results),
    targets = {'inside': ns, 'past': ns}. caught = inside passes, past fails on this slack,
    each lands within tol of its target and the other side's slack is the base's."""
    other = "hold_ws_ns" if key == "setup_ws_ns" else "setup_ws_ns"
    parts, caught, bad = [], True, []
    for where in ("inside", "past"):
        r = runs[where]
        ok, why = corner_ok(r)
        v = r.get(key)
        if where == "inside" and not ok or where == "past" and (ok or not any(w.startswith(f"{kind} slack") for w in why)):
            caught = False
        if not isinstance(v, (int, float)) or abs(v - targets[where]) > tol or r.get(other) != base.get(other):
            bad.append(f"{where}: {kind} {v} (planted {targets[where]:+.6f}), {other.split('_')[0]} "
                       f"{r.get(other)} (base {base.get(other)})")
        parts.append(f"{where}: uncertainty -{kind} {r.get('uncertainty_ns')} ns -> {kind} slack {v} ns "
                     f"(planted {targets[where]:+.6f}) -> {'pass' if ok else 'FAIL: ' + '; '.join(why)}")
    return dict(caught=caught and not bad, bound=float(spec.get(bound_key)), base_ws_ns=base.get(key),
                slacks={w: runs[w].get(key) for w in runs}, targets=targets,
                detail=f"{base['corner']}: base {kind} WS {base.get(key)} ns, bound {spec.get(bound_key)}, "
                       f"tolerance {tol:.6f} ns; " + "; ".join(parts)
                       + ("; NOT WHERE PLANTED: " + "; ".join(bad) if bad else ""))


def slack_pairs(t, build: Path, corners: dict, wd: Path) -> dict:
    """{SLACK_PAIRS class: {caught, detail, per_corner}} over every timed corner (caught at
    all of them)."""
    s = spec.get("block.sdc")
    ulp = sta_ulp_ns(float(s["period_ns"]))
    step = STEP_ULPS * ulp
    sdc_text = sdc_path(t, build).read_text()
    out = {k: {"caught": True, "detail": [], "per_corner": {}, "step_ns": step} for k in SLACK_PAIRS}
    for c, base in corners.items():
        for cls, (kind, key, bound_key) in SLACK_PAIRS.items():
            o = out[cls]
            if base.get("error") or not isinstance(base.get(key), (int, float)):
                o["caught"] = False
                o["detail"].append(f"{c}: not run, the unmodified run has no {kind} slack ({base.get('error')})")
                continue
            b = float(spec.get(bound_key))
            targets = {"inside": b + step, "past": b - step}
            runs = {}
            for where, tgt in targets.items():
                u = float(f"{base[key] - tgt:.6f}")     # SDC digits as write_sdc -digits 6
                d = wd / c / f"{kind}_{where}"
                d.mkdir(parents=True, exist_ok=True)
                (d / f"{TOP}.sdc").write_text(sdc_text + f"# slack pair: {kind} slack moved to {tgt:+.6f} ns\n"
                                              f"set_clock_uncertainty -{kind} {u:.6f} [get_clocks {s['clock']}]\n")
                runs[where] = time_corner(t, build, c, d, sdc=d / f"{TOP}.sdc")
                runs[where]["uncertainty_ns"] = u
            p = slack_pair(kind, key, bound_key, base, runs, targets, ulp)
            o["per_corner"][c] = p
            o["caught"] &= p["caught"]
            o["detail"].append(p["detail"])
    for o in out.values():
        o["detail"] = " | ".join(o["detail"]) or "no timing corner"
        o["caught"] = o["caught"] and bool(o["per_corner"])
    return out


# --- what the run used, compared with the spec
def block_ports() -> tuple:
    """(inputs, outputs) of the block, bit by bit, from its Verilog module header."""
    text = (BLOCK_DIR / f"{TOP}.v").read_text()
    text = re.sub(r"//[^\n]*", "", text)
    head = re.search(rf"module\s+{TOP}\s*\((.*?)\);", text, re.S).group(1)
    ins, outs = [], []
    for d, rng, name in re.findall(r"\b(input|output)\s+(?:wire\s+)?(\[\s*\d+\s*:\s*\d+\s*\])?\s*(\w+)", head):
        if rng:
            a, b = map(int, re.findall(r"\d+", rng))
            bits = [f"{name}[{i}]" for i in range(min(a, b), max(a, b) + 1)]
        else:
            bits = [name]
        (ins if d == "input" else outs).extend(bits)
    return ins, outs


def _close(text_value: str, want: float) -> bool:
    """A number as written (write_sdc rounds to its -digits) against the spec value: equal to
    within half a unit of the last written digit."""
    try:
        v = float(text_value)
    except ValueError:
        return False
    dec = len(text_value.split(".")[1]) if "." in text_value and "e" not in text_value.lower() else 0
    return abs(v - want) <= 0.5 * 10 ** -dec + 1e-9 * abs(want)


def _get_ports(rest: str) -> list:
    """Port names of the [get_ports ...] in an SDC command (braced, bus bits like s_raw[0])."""
    out = []
    for m in re.finditer(r"\[get_ports\s+(\{(?:[^{}]|\{[^{}]*\})*\}|[^\]\s]+)\s*\]", rest):
        g = m.group(1)
        if g.startswith("{"):
            g = g[1:-1]
        out += [w.strip("{}") for w in re.findall(r"\{[^}]*\}|\S+", g)]
    return out


def _minmax(flags: str) -> tuple:
    mm = tuple(k for k in ("min", "max") if re.search(rf"(^|\s)-{k}(\s|$)", flags))
    return mm or ("min", "max")


def sdc_problems(t, path) -> list:
    """What an SDC written by OpenSTA (write_sdc) holds that differs from spec block.sdc and
    block.derates: clock name and period, input/output delay of every port, the driving cell
    and pin of every input, the load of every output, the early/late cell and net derates."""
    if not path or not Path(path).exists():
        return [f"no written SDC ({path})"]
    text = Path(path).read_text()
    s = spec.get("block.sdc")
    period = float(s["period_ns"])
    ins, outs = block_ports()
    probs = []
    clocks = re.findall(r"^create_clock\s+(.*)$", text, re.M)
    if len(clocks) != 1:
        probs.append(f"{len(clocks)} create_clock lines, want one (clock {s['clock']})")
    for cl in clocks:
        nm = re.search(r"-name\s+\{?([^\s}]+)\}?", cl)
        pe = re.search(r"-period\s+(\S+)", cl)
        if not nm or nm.group(1) != s["clock"]:
            probs.append(f"clock name {nm and nm.group(1)!r}, spec block.sdc.clock {s['clock']!r}")
        if not pe or not _close(pe.group(1), period):
            probs.append(f"clock period {pe and pe.group(1)}, spec block.sdc.period_ns {period:g}")
    for cmd, ports, frac in (("set_input_delay", ins, "input_delay_frac"), ("set_output_delay", outs, "output_delay_frac")):
        want = float(s[frac]) * period
        seen: dict = {}
        for m in re.finditer(rf"^{cmd}\s+(\S+)\s+(.*)$", text, re.M):
            val, rest = m.group(1), m.group(2)
            clk = re.search(r"-clock\s+(?:\[get_clocks \{?([^\]}]+)\}?\]|(\S+))", rest)
            clk = clk and (clk.group(1) or clk.group(2)).strip()
            for p in _get_ports(rest):
                for mm in _minmax(rest):
                    seen.setdefault((p, mm), []).append((val, clk))
                if clk != s["clock"]:
                    probs.append(f"{cmd} on {p} relative to clock {clk!r}, spec {s['clock']!r}")
                if not _close(val, want):
                    probs.append(f"{cmd} {val} on {p}, spec {frac} x period = {want:g}")
        miss = sorted({p for p in ports for mm in ("min", "max") if (p, mm) not in seen})
        if miss:
            probs.append(f"no {cmd} on {', '.join(miss)}")
    drv = t.cell_name(*s["input_driver"].rsplit("_", 1))
    got = set()
    for m in re.finditer(r"^set_driving_cell\s+(.*)$", text, re.M):
        rest = m.group(1)
        lc = re.search(r"-lib_cell\s+\{?([^\s}]+)\}?", rest)
        pin = re.search(r"-pin\s+\{?([^\s}]+)\}?", rest)
        for p in _get_ports(rest):
            got.add(p)
            if not lc or lc.group(1) != drv:
                probs.append(f"{p} driven by {lc and lc.group(1)}, spec block.sdc.input_driver {drv}")
            if not pin or pin.group(1) != s["input_driver_pin"]:
                probs.append(f"{p} driven from pin {pin and pin.group(1)}, spec block.sdc.input_driver_pin "
                             f"{s['input_driver_pin']}")
    if sorted(set(ins) - got):
        probs.append(f"no driving cell on {', '.join(sorted(set(ins) - got))}")
    got = set()
    for m in re.finditer(r"^set_load\s+(.*)$", text, re.M):
        rest = m.group(1)
        if "-wire_load" in rest:
            continue
        val = re.search(r"(?:^|\s)(-?[\d.]+(?:[eE][-+]?\d+)?)\s+\[get_", rest)
        for p in _get_ports(rest):
            got.add(p)
            if not val or not _close(val.group(1), float(s["output_load_pf"])):
                probs.append(f"load {val and val.group(1)} pF on {p}, spec block.sdc.output_load_pf "
                             f"{s['output_load_pf']}")
    if sorted(set(outs) - got):
        probs.append(f"no load on {', '.join(sorted(set(outs) - got))}")
    # derates: a line without a type flag holds for cell and net delays, without -rise/-fall
    # for both, without -clock/-data for both (OpenSTA merges equal factors into one line)
    der = spec.get("block.derates")
    seen = {}
    for m in re.finditer(r"^set_timing_derate\s+(.*)$", text, re.M):
        rest = m.group(1)
        flags = set(re.findall(r"-(\w+)", rest))
        val = rest.split()[-1]
        types = [ty for ty in DERATE_TYPES if ty in flags] or (list(DERATE_TYPES) if "cell_check" not in flags else [])
        els = [e for e in ("early", "late") if e in flags] or ["early", "late"]
        rfs = [x for x in ("rise", "fall") if x in flags] or ["rise", "fall"]
        paths = [x for x in ("clock", "data") if x in flags] or ["clock", "data"]
        for ty in types:
            for el in els:
                for rf in rfs:
                    for pth in paths:
                        seen.setdefault((ty, el, rf, pth), []).append(val)
    for ty in DERATE_TYPES:
        for el in ("early", "late"):
            vals = {v for (a, b, _, _), vs in seen.items() if (a, b) == (ty, el) for v in vs}
            keys = [k for k in seen if k[:2] == (ty, el)]
            if len(keys) < 4:
                probs.append(f"no set_timing_derate -{el} for {ty.replace('_', ' ')}s "
                             f"(spec block.derates.{el} {der[el]})")
            bad = sorted(v for v in vals if not _close(v, float(der[el])))
            if bad:
                probs.append(f"set_timing_derate -{el} {', '.join(bad)} for {ty.replace('_', ' ')}s, "
                             f"spec block.derates.{el} {der[el]}")
    return probs


def spec_problems(t, build: Path, timing=None) -> list:
    """What the P&R run used that differs from the spec, [] when it matches: for every spec
    timing corner a result (it was timed, with slacks), the RC corner and OpenRCX rules it
    was extracted with (as the run recorded them and as OpenRCX reported reading them), its
    Liberty corner (library name, nom_temperature, nom_voltage of our core Liberty, loaded by
    OpenSTA), and the SDC OpenSTA wrote back (sdc_problems); also ORFS's own final SDC, its
    corner and the OpenRCX rules of its final report.
    timing: a timing.json (default: the build's, which must also be current)."""
    if isinstance(t, str):
        t = templates.load(t)
    p = Path(timing) if timing else timing_json(t, build)
    if not p.exists():
        return [f"{p}: missing (make pnr writes it)"]
    probs = []
    if timing is None:
        from .verify import signoff as so
        why = so.stale(t, build, p)
        if why:
            probs.append(f"{p}: {why}")
    try:
        d = json.loads(p.read_text())
    except ValueError as e:
        return probs + [f"{p}: not JSON ({e})"]
    corners = d.get("corners") or {}
    for c in spec.get("block.timing_corners"):
        r = corners.get(c)
        if r is None:
            probs.append(f"{c}: not timed (spec block.timing_corners has it, {p.name} does not)")
            continue
        if r.get("error"):
            probs.append(f"{c}: timing run failed: {r['error']}")
        for k in ("setup_ws_ns", "hold_ws_ns"):
            v = r.get(k)
            if not isinstance(v, (int, float)) or v != v or abs(v) == float("inf"):
                probs.append(f"{c}: no {k.split('_')[0]} slack ({v})")
        cn = spec.corner(c)
        rules = spec.rcx_rules(cn.rc)
        if r.get("rc") != cn.rc:
            probs.append(f"{c}: extracted at RC corner {r.get('rc')!r}, spec corners.{c}.rc is {cn.rc!r}")
        if r.get("rules") != str(rules):
            probs.append(f"{c}: OpenRCX rules {r.get('rules')}, spec's RC corner {cn.rc} has {rules}")
        if r.get("rules_read") != str(rules):
            probs.append(f"{c}: OpenRCX reported reading {r.get('rules_read')}, want {rules}")
        if rules.exists() and r.get("rules_sha256") != _sha256(rules):
            probs.append(f"{c}: {rules.name} changed since the run (sha256)")
        libs = r.get("liberty") or []
        if not libs or not Path(libs[0]).exists():
            probs.append(f"{c}: no core Liberty recorded ({libs[:1]})")
        else:
            h = lib_header(libs[0])
            if h["name"] not in (f"{t.library}__{c}", f"{t.library}__{c}_provisional"):
                probs.append(f"{c}: core Liberty {Path(libs[0]).name} is library {h['name']!r}, not corner {c}")
            if h["nom_temperature"] is None or abs(h["nom_temperature"] - cn.temp_c) > 1e-6:
                probs.append(f"{c}: core Liberty nom_temperature {h['nom_temperature']}, spec {cn.temp_c:g} C")
            if h["nom_voltage"] is None or abs(h["nom_voltage"] - cn.vpwr_v) > 1e-6:
                probs.append(f"{c}: core Liberty nom_voltage {h['nom_voltage']}, spec VPWR {cn.vpwr_v:g} V")
            if h["name"] not in (r.get("liberty_names") or []):
                probs.append(f"{c}: OpenSTA did not report loading library {h['name']!r}")
        for sp in libs[1:]:
            h = lib_header(sp) if Path(sp).exists() else {"name": None}
            m = re.fullmatch(rf"{re.escape(t.library)}__(\w+?)(?:_provisional)?", h["name"] or "")
            sc = m and spec.data()["corners"].get(m.group(1))
            if not sc:
                probs.append(f"{c}: shifter Liberty {sp}: library {h['name']!r} is not at a spec corner")
            elif abs((h.get("nom_voltage") or -1) - sc["vpwr_v"]) > 1e-6:
                probs.append(f"{c}: shifter Liberty {Path(sp).name}: nom_voltage {h.get('nom_voltage')}, "
                             f"spec corner {m.group(1)} VPWR {sc['vpwr_v']}")
        probs += [f"{c}: written SDC: {x}" for x in sdc_problems(t, r.get("sdc_written"))]
    probs += [f"ORFS 6_final.sdc: {x}" for x in sdc_problems(t, d.get("orfs_sdc"))]
    fc = spec.get("block.flow_corner")
    if d.get("flow_corner") != fc:
        probs.append(f"ORFS ran at corner {d.get('flow_corner')!r}, spec block.flow_corner is {fc!r}")
    want = str(spec.rcx_rules(spec.corner(fc).rc))
    if d.get("orfs_rules_read") != want:
        probs.append(f"ORFS's final extraction read {d.get('orfs_rules_read')}, spec's flow corner {fc} "
                     f"(RC {spec.corner(fc).rc}) has {want}")
    return probs


# ----------------------------------------------------------------------------- routed damage
# After a block signs off, damaged copies of its merged GDS must fail the same sign-off (DRC or
# LVS): otherwise a clean routed result would prove nothing. Result per class in
# build/<lib>/signoff/routed_damage.json as {"<class>": {"caught": bool, ...}}.
ROUTED_DAMAGE = ("via1_removed", "met1_short")
CONTROL = "control_unchanged"


def _def_nets(def_text: str) -> dict:
    """{net: {"use", "pins", "segs": [(layer, x0, y0, x1, y1)], "vias": [(via, x, y)]}} from
    the NETS section of a DEF (routed centre lines, DEF units)."""
    sec = def_text[def_text.index("\nNETS "):def_text.index("\nEND NETS")]
    out = {}
    for blk in re.split(r"\n\s*- ", sec)[1:]:
        name = blk.split()[0]
        head = blk.split("+ ROUTED")[0]
        use = re.search(r"\+ USE (\w+)", blk)
        segs, vias = [], []
        for lay, x, y, x2, y2 in re.findall(
                r"(met\d|li1) \( (-?\d+) (-?\d+)(?: -?\d+)? \) \( (-?\d+|\*) (-?\d+|\*)(?: -?\d+)? \)", blk):
            x, y = int(x), int(y)
            x2, y2 = (x if x2 == "*" else int(x2)), (y if y2 == "*" else int(y2))
            segs.append((lay, min(x, x2), min(y, y2), max(x, x2), max(y, y2)))
        for lay, x, y, via in re.findall(r"(met\d|li1) \( (-?\d+) (-?\d+) \) ([A-Za-z]\w*)", blk):
            if via not in ("RECT", "MASK", "VIRTUAL", "NEW"):
                vias.append((via, int(x), int(y)))
        out[name] = {"use": use.group(1) if use else "SIGNAL",
                     "pins": len(re.findall(r"\(\s*\S+\s+\S+\s*\)", head)), "segs": segs, "vias": vias}
    return out


def damage_via1(ly, top, nets: dict, dbu_def: int) -> dict:
    """Remove the via1 cut of one M1M2 via of a two-pin signal net (a routed tree: the via
    is the net's only path, so the net splits in two). Returns what was done."""
    import klayout.db as db
    li = ly.find_layer(*CUTS["via"])
    scale = 1.0 / (dbu_def * ly.dbu)      # DEF units -> GDS database units
    for name in sorted(nets):
        n = nets[name]
        if n["use"] != "SIGNAL" or n["pins"] != 2:
            continue
        for via, x, y in n["vias"]:
            if "M1M2" not in via:
                continue
            pt = db.Point(round(x * scale), round(y * scale))
            for inst in list(top.each_inst()):
                if inst.cell.name.endswith(via) and inst.cplx_trans.disp == db.Vector(pt.x, pt.y):
                    inst.flatten()
                    cut = [sh for sh in top.shapes(li).each_touching(db.Box(pt, pt).enlarged(1, 1))]
                    if len(cut) != 1:
                        raise SystemExit(f"[pnr] routed damage: via {via} of net {name} at {pt} has "
                                         f"{len(cut)} via1 cuts, expected 1")
                    top.shapes(li).erase(cut[0])
                    return {"what": f"via1 cut of {via} on two-pin net {name} removed at "
                                    f"({pt.x * ly.dbu:.3f}, {pt.y * ly.dbu:.3f}) um", "net": name}
    raise SystemExit("[pnr] routed damage: no two-pin signal net with a via1 (M1M2) in the DEF")


def damage_met1_short(ly, top, nets: dict, dbu_def: int) -> dict:
    """Add a met1 bar between the two closest met1 route segments of different signal nets
    whose projections overlap (a short that a wrong router or a stray shape would make)."""
    import klayout.db as db
    w = round(tech.rule("m1.1") * dbu_def)        # minimum met1 width, DEF units
    h = w // 2
    boxes = [(name, (x0 - h, y0 - h, x1 + h, y1 + h)) for name, n in nets.items() if n["use"] == "SIGNAL"
             for lay, x0, y0, x1, y1 in n["segs"] if lay == "met1"]
    best = None
    for i, (na, a) in enumerate(boxes):
        for nb, b in boxes[i + 1:]:
            if na == nb:
                continue
            for ax, bx in ((0, 1), (1, 0)):        # gap along y (x overlap), then along x
                lo, hi = max(a[ax], b[ax]), min(a[ax + 2], b[ax + 2])
                gap = max(a[bx], b[bx]) - min(a[bx + 2], b[bx + 2])
                if hi - lo >= w and gap > 0 and (best is None or gap < best[0]):
                    mid = (lo + hi) // 2
                    g0, g1 = min(a[bx + 2], b[bx + 2]), max(a[bx], b[bx])
                    bar = (mid - h, g0, mid + h, g1) if ax == 0 else (g0, mid - h, g1, mid + h)
                    best = (gap, na, nb, bar)
    if best is None:
        raise SystemExit("[pnr] routed damage: no two met1 route segments of different nets face each other")
    gap, na, nb, bar = best
    scale = 1.0 / (dbu_def * ly.dbu)
    # the bar spans the gap and reaches half a width into both wires (whatever their end
    # extension), i.e. it certainly touches both
    vertical = bar[2] - bar[0] == w
    ext = (0, h) if vertical else (h, 0)
    box = db.Box(*(round(v * scale) for v in (bar[0] - ext[0], bar[1] - ext[1], bar[2] + ext[0], bar[3] + ext[1])))
    top.shapes(ly.layer(*tech.LAYERS["met1"])).insert(box)
    return {"what": f"met1 bar {box.width() * ly.dbu:.3f} x {box.height() * ly.dbu:.3f} um at "
                    f"({box.left * ly.dbu:.3f}, {box.bottom * ly.dbu:.3f}) between nets {na} and {nb} "
                    f"(gap {gap / dbu_def:.3f} um)", "nets": [na, nb]}


def routed_damage(t, build: Path, pwr: Path) -> dict:
    """Each ROUTED_DAMAGE class on a copy of 6_final.gds, then Magic drc(full), KLayout and
    LVS as for the block: {class: {"caught": bool, "by": [...], ...}}."""
    import klayout.db as db
    from .verify import kdrc, magic
    r = results(t, build)
    plat = work(t, build) / "platform"
    def_text = (r / "6_final.def").read_text()
    dbu_def = int(re.search(r"^UNITS DISTANCE MICRONS (\d+)", def_text, re.M).group(1))
    nets = _def_nets(def_text)
    out = {}
    # CONTROL: the same read/write path with no damage must pass, or "caught" means nothing
    for cls in (CONTROL,) + ROUTED_DAMAGE:
        t1 = time.time()
        wd = work(t, build) / "signoff" / "damage" / cls
        wd.mkdir(parents=True, exist_ok=True)
        ly = db.Layout()
        ly.read(str(r / "6_final.gds"))
        top = ly.cell(TOP)
        info = ({"what": "unchanged copy (read and written as the damaged ones)"} if cls == CONTROL else
                (damage_via1 if cls == "via1_removed" else damage_met1_short)(ly, top, nets, dbu_def))
        gds = wd / f"{TOP}_{cls}.gds"
        ly.write(str(gds))
        bb = top.dbbox()
        md = magic.drc(gds, TOP, wd / "magic", bbox_um=(bb.left, bb.bottom, bb.right, bb.top))
        kd = kdrc.drc(gds, TOP, wd / "klayout", threads=cores())
        ext = magic.extract_lvs(gds, TOP, wd / "ext")
        lv = netgen_block(ext, [plat / "cdl" / f"{t.library}.cdl"], pwr, wd)
        by = [k for k, hit in (("magic_drc", md["total"] > 0), ("klayout_drc", kd["total"] > 0),
                               ("lvs", not lv["match"])) if hit]
        out[cls] = dict(info, caught=bool(by), by=by, magic_drc=md["total"], klayout_drc=kd["total"],
                        lvs=lv["result"], seconds=round(time.time() - t1, 1))
        verdict = (("FAILS: the copy path breaks the layout" if by else "passes, as it must") if cls == CONTROL
                   else ("caught by " + ", ".join(by) if by else "NOT CAUGHT"))
        log(f"[pnr] {t.name}: routed damage {cls}: {info['what']}: {verdict} (Magic {md['total']}, KLayout "
            f"{kd['total']}, LVS {lv['result']}; {time.time() - t1:.0f} s)")
    return out


def write_routed_damage(t, build: Path, dmg: dict) -> Path:
    so = Path(build).resolve() / t.library / "signoff"
    so.mkdir(parents=True, exist_ok=True)
    p = so / "routed_damage.json"
    p.write_text(json.dumps(dmg, indent=1, sort_keys=True))
    return p


def image(t, build: Path, png: Path, size: int = 480) -> Path:
    """A small PNG of the routed block (KLayout, the kit's layer properties)."""
    import klayout.lay as lay
    v = lay.LayoutView()
    v.load_layout(str(results(t, build) / "6_final.gds"), True)
    v.max_hier()
    lyp = work(t, build) / "platform" / f"{HD}.lyp"
    if lyp.exists():
        v.load_layer_props(str(lyp))
    v.zoom_fit()
    v.set_config("background-color", "#ffffff")
    v.set_config("grid-visible", "false")
    v.set_config("text-visible", "false")
    png.parent.mkdir(parents=True, exist_ok=True)
    v.save_image(str(png), size, size)
    return png


# ----------------------------------------------------------------------------- report
REPORT_INTRO = """# P&R of a block that uses every cell (ostrack_block)

Written by `make pnr` (`python -m ostrack.pnr`); source `tests/cases/block/ostrack_block.v`,
ORFS flat flow on a platform derived at run time from sky130hd, sign-off of the
merged 6_final.gds: Magic drc(full) flattened, KLayout sky130A_mr (feol, beol, offgrid),
netgen LVS of the Magic extraction against the powered netlist (`write_verilog
-include_pwr_gnd` after `global_connect`) + the library CDL (`build/<lib>/cdl/<lib>.cdl`,
hand-written schematics renamed). Timing: the SDC is generated into the run from `spec.yaml`
(`block.sdc`: virtual clock, period, input/output delay, inputs driven by the library's buf_1,
output load; `block.derates`: early/late `set_timing_derate` on cell and net delays) and ORFS
uses that file (`ABC_LOAD_IN_FF` is `block.sdc.output_load_pf`; ORFS's own final extraction uses the
kit's OpenRCX rules of the flow corner's RC corner). After routing, the block is timed at every
`block.timing_corners` corner in one OpenROAD run each: 6_final.odb, that corner's Liberty (ours
plus the shifters' own), parasitics extracted with the kit's
`rules.openrcx.<PDK>.<rc>.calibre` of the corner's RC corner (`corners.<c>.rc`), the generated
SDC; worst setup and hold slack must meet `bounds.setup_slack_min_ns` / `hold_slack_min_ns`,
and `pnr.spec_problems` compares what the run used (the SDC OpenSTA wrote back with
`write_sdc`, its derates, the RC corner and rules file, the Liberty corner, ORFS's 6_final.sdc)
with the spec (`build/<lib>/signoff/timing.json`).
Damaged copies of each clean merged GDS (one via1 cut of a two-pin signal net removed; a met1
bar between two nets' wires) go through the same DRC and LVS and must fail; an unchanged copy
written the same way must pass (`build/<lib>/signoff/routed_damage.json`).

## Level shifters, VDDL and the one-VPWR simplification

- `lssa_1` and `lsdcvs_1` are double height (VGND-VPWR-VGND, top row flipped). The tech LEF
  of the platform has the double site (`unithddbl` is in the kit's sky130hd tech LEF;
  `ostrack408dbl`, 0.46 x 8.16 um, is added for t408) and `ADDITIONAL_SITES` makes
  `initialize_floorplan` lay a row of it on every row pair that starts with VGND; global
  placement and DPL (multi-height cells) put the shifters there (N/FN on an R0 pair, S/FS on
  an MX pair). Tap cells: ORFS's `tapcell` on the single rows, as for every sky130hd design.
- In the block each shifter takes a 0.4 V signal from a kept buffer (`u_buf4` -> `u_lssa`,
  `u_buf1` -> `u_lsdcvs`) and drives an output port (`alarm_hv`, `flag_hv`).
- Liberty: the shifters are characterised at their own corner (VPWR 1.8 V, VDDL = the
  cell's `vddl_v`: lssa_1 0.40 V, lsdcvs_1 0.90 V), one Liberty file each, from
  `libs/<lib>/lib/` when it exists, else provisional (ostrack.char on the schematics, VDDL a
  second primary_power pg pin, A at the VDDL level, `is_level_shifter`). They are dont_use
  for synthesis and resizing, and the nets into them are dont_touch: lsdcvs_1's A has
  max_transition 50 ns (0.9 V grid), which 0.4 V logic cannot meet, so `repair_design`
  would stop (RSZ-0090).
- **VDDL** is a supply net of its own with a block pin on met5. It reaches every shifter's
  full-width met2 VDDL strap through the PDN, never through a met1 rail: met5 VDDL strap
  (core grid) -> one met4 VDDL strap over each shifter (core grid, via4) -> a met3 strap
  across it, over the met2 strap (3 x via3 `M3M4_PR`) -> 2 x via2 `M2M3_PR_R` onto the
  strap. The per-shifter part needs the placement, so the hook `vddl.tcl`
  (POST_DETAIL_PLACE) fixes the shifters (FIRM), rebuilds the PDN with pdngen and adds the
  met3/via3/via2 (pdngen places a via only inside the overlap of two shapes, and the 0.24 um
  strap is narrower than via2 + 2 x 0.04 um met2 enclosure; `M2M3_PR_R`'s met2 is 0.28 um
  high, 0.02 um beyond the strap on each side). The sign-off reads 6_final.def and checks
  that each shifter has via2s of net VDDL inside its strap under a VDDL met3 wire, and that
  VDDL has no met1 (table rows "VDDL" below).
- The hook also removes pdngen's VDD/VSS rail via stacks (met1 -> met4 with met2/met3 pads)
  inside the shifters: their met2 crosses the VPWR rail (A, VDDL and internal nets, in the
  LEF as pin/OBS), which pdngen does not check for CORE cells (in t408 one stack shorted an
  internal lssa_1 net to VDD). With shifters the VDD/VSS met4 pitch is halved (13.57 um) so
  every rail keeps a via stack of its net elsewhere (the hook stops if one does not).
- **Simplification:** the block has ONE VPWR/VGND grid (net VDD/VSS) for all cells, logic
  and shifters alike, plus VDDL. For DRC and LVS this is exact (LVS sees nets, not
  voltages), but electrically it is not the intended chip: the shifters' VPWR should be
  1.8 V and the logic's 0.4 V (the logic's VDD would be the shifters' VDDL). Also
  `lsdcvs_1` needs VDDL >= 0.55 V (tt) to switch (docs/level-shifters.md); its Liberty is
  at VDDL 0.9 V (`vddl_v`), so on this block's 0.4 V VDDL it would not work.
- **How a real chip would do it in ORFS** (not tried here): a 1.8 V region for the shifters.
  In a PRE_FLOORPLAN hook `create_voltage_domain HV -area {...}` (OpenROAD ifp) before
  `initialize_floorplan`, which then cuts the core rows around it and makes the region's
  own rows (with a halo: nwells at different potentials need nwell.2a 1.27 um); `read_upf`
  / `create_power_domain HV -elements {u_lssa u_lsdcvs}` so that placement keeps the
  shifters in the region; pdngen `set_voltage_domain -name HV -region HV -power VDDH
  -ground VSS -secondary_power VDDL` with its own followpins, and `add_global_connection
  -region` so VPWR in the region joins VDDH and outside joins the 0.4 V net (which is then
  the shifters' VDDL). ORFS itself has no variables for UPF or voltage domains, so all of
  this is hooks; tap cells and filler need the region rows too, and the Liberty/STA side
  needs the shifters' VPWR at 1.8 V (the provisional Liberty already has VDDL as a second
  primary_power pg pin).
"""


def report(build: Path, out: Path, tnames: list) -> None:
    L = [REPORT_INTRO]
    for tn in tnames:
        t = templates.load(tn)
        p = work(t, build) / "result.json"
        if not p.exists():
            L += [f"## {t.library}", "", "not run", ""]
            continue
        r = json.loads(p.read_text())
        m = r["metrics"]
        fmt = lambda v, f="{:.1f}": "n/a" if v is None else f.format(v)
        tl, tpass = timing_lines(t, build)
        libs = r["liberty"] if isinstance(r["liberty"], list) else [r["liberty"]]
        vd = r.get("vddl", {})
        L += [f"## {t.library}", "",
              f"![{t.library} routed](pnr_{t.name}.png)", "",
              "| item | value |", "|---|---|",
              f"| result | **{'PASS' if r['pass'] and r.get('routed_damage_ok') and tpass else 'FAIL'}** |",
              f"| die / core area | {fmt(m['die_area_um2'])} / {fmt(m['core_area_um2'])} um2 |",
              f"| cell area without fill (after placement) | {fmt(m.get('placed_area_um2'))} um2 |",
              f"| utilisation (after placement / after route, incl. repair buffers) | "
              f"{fmt(m.get('placed_utilization') and 100 * m['placed_utilization'])} % / "
              f"{fmt(m['utilization'] and 100 * m['utilization'])} % |",
              f"| wire length (detailed route) | {fmt(m['wirelength_um'], '{:.0f}')} um |",
              f"| worst setup slack, ORFS's own final report (flow corner, virtual clock {m.get('period_ns') or '?'} ns) | "
              f"{fmt(m.get('ws_ns'))} ns |",
              f"| Magic drc(full) | {r['magic_drc']['total']} |",
              f"| KLayout feol/beol/offgrid | {r['klayout_drc']['total']} |",
              f"| netgen LVS | {r['lvs']['result']} |",
              f"| DRT pin-access warnings | {len(r['route_warnings'])} |",
              f"| damaged copies of the routed GDS caught (`build/{t.library}/signoff/routed_damage.json`) | "
              + ("; ".join(f"{k}: {'caught by ' + ', '.join(v['by']) if v['caught'] else '**NOT caught**'}"
                           for k, v in sorted(r.get('routed_damage', {}).items())) or "not run") + " |",
              f"| VDDL to every shifter strap (via2 under VDDL met3), none on met1 | "
              f"{'yes' if vd.get('ok') else 'NO'} |",
              f"| runtime (flow + sign-off + routed damage + timing) | {r.get('flow_s', 0):.0f} s + {r['signoff_s']:.0f} s + "
              f"{r.get('routed_damage_s', 0):.0f} s + {r.get('timing_s', 0):.1f} s on {r.get('cores')} cores |",
              f"| Liberty | " + ", ".join(f"`{Path(x).name}`" for x in libs) + " |", ""]
        L += tl
        for i, v in sorted(vd.get("instances", {}).items()):
            L.append(f"- VDDL `{i}` ({v['master']}, {v['orient']}): strap "
                     f"({v['strap_um'][0]:.2f}, {v['strap_um'][1]:.2f})-({v['strap_um'][2]:.2f}, {v['strap_um'][3]:.2f}), "
                     f"{v['via2']} via2 on it, {v['via2_under_met3']} under a VDDL met3 strap")
        if vd:
            L.append("")
        ctl = r.get("routed_damage_control")
        if ctl:
            L.append(f"- routed damage control: {ctl['what']}: " + (
                "passes (as it must)" if not ctl["caught"] else f"**fails** ({', '.join(ctl['by'])})"))
        for k, v in sorted(r.get("routed_damage", {}).items()):
            if k in SLACK_PAIRS:
                L.append(f"- timing pair `{k}`: {'caught' if v['caught'] else '**not caught**'}: {v['detail']}")
                continue
            L.append(f"- routed damage `{k}`: {v['what']}: " + (
                f"caught by {', '.join(v['by'])} (Magic {v['magic_drc']}, KLayout {v['klayout_drc']}, "
                f"LVS {v['lvs']})" if v["caught"] else "**not caught**"))
        if r.get("routed_damage"):
            L.append("")
        L += ["| cell | count |", "|---|---|"]
        for c, n in sorted(r["cells"].items()):
            L.append(f"| {c} | {n} |")
        L.append("")
        for tool in ("magic_drc", "klayout_drc"):
            bc = dict(r[tool].get("by_cell", {}))
            every = bc.pop("every_marker", None)
            for rule, cells in sorted(bc.items()):
                L.append(f"- {tool} `{rule}`: " + ", ".join(f"{c} {n}" for c, n in sorted(cells.items())))
            if every:
                L.append(f"- {tool}: every marker touches " + ", ".join(every))
        for c in r["klayout_drc"].get("cut_culprits", []):
            cells = {(x["cell"], x["layer"], tuple(x["cell_um"]), x["pin"], x["cut_layer_in_lef"]) for x in c["cell_cuts"]}
            routing = {(x["via"], tuple(x["um"])) for x in c["routing_cuts"]}
            L.append(f"- KLayout `{c['rule']}` at ({c['marker_um'][0]}, {c['marker_um'][1]})-"
                     f"({c['marker_um'][2]}, {c['marker_um'][3]}): "
                     + "; ".join(f"{cell} {lay} cut {list(um)} (cell coordinates) in pin {pin}, "
                                 f"LEF has {'a' if inl else 'no'} {lay} layer" for cell, lay, um, pin, inl in sorted(cells))
                     + (" overlapped by the router's " + ", ".join(f"{v} at {list(um)}" for v, um in sorted(routing))
                        if routing else ""))
        if not r["lvs"]["match"]:
            L.append(f"- LVS: see `{Path(r['lvs']['log']).relative_to(ROOT) if Path(r['lvs']['log']).is_relative_to(ROOT) else r['lvs']['log']}`")
        L += ["", "Every library cell present (logic, ties, buffers, tap, fills, shifters): " +
              ("yes" if not r["missing_cells"] else "NO, missing " + ", ".join(r["missing_cells"])) +
              "; cells not from the library: " + (", ".join(r["foreign_cells"]) or "none") + "."]
        if r["route_warnings"]:
            L += ["", "Route warnings:", ""] + [f"- `{w}`" for w in r["route_warnings"]]
        L.append("")
    L += cell_problems(build, tnames)
    out.write_text("\n".join(L))
    log(f"[pnr] wrote {out}")


def timing_lines(t, build: Path) -> tuple:
    """(report lines, pass) of the per-corner timing sign-off (timing.json)."""
    from .verify import signoff as so
    p = timing_json(t, build)
    why = so.stale(t, build, p)
    if why:
        return [f"Timing sign-off: **not available** ({why}).", ""], False
    d = json.loads(p.read_text())
    b = d["bounds"]
    L = [f"Timing sign-off of the routed block (`build/{t.library}/signoff/timing.json`; bounds: setup "
         f">= {b['setup_slack_min_ns']:g} ns, hold >= {b['hold_slack_min_ns']:g} ns; derates from the spec):", "",
         "| corner | RC corner (OpenRCX rules) | Liberty | worst setup slack | worst hold slack | result |",
         "|---|---|---|---|---|---|"]
    f = lambda v: "n/a" if not isinstance(v, (int, float)) else f"{v:.1f} ns"
    for c, r in d["corners"].items():
        L.append(f"| {c} | {r['rc']} (`{Path(r['rules']).name}`) | "
                 + ", ".join(f"`{Path(x).name}`" for x in r.get("liberty", [])) +
                 f" | {f(r.get('setup_ws_ns'))} | {f(r.get('hold_ws_ns'))} | "
                 + ("ok" if r.get("ok") else "**FAIL**: " + "; ".join(r.get("why", []))) + " |")
    L.append("")
    for c, r in d["corners"].items():
        if r.get("drv_violations"):
            L.append(f"- {c}: OpenSTA max slew/capacitance violations (not a spec bound; reported): "
                     + "; ".join(" ".join(v.split()) for v in r["drv_violations"]))
    pr = d.get("spec_problems", [])
    L.append("- run against the spec (`pnr.spec_problems`): "
             + ("matches" if not pr else "**" + str(len(pr)) + " problems**: " + "; ".join(pr)))
    L.append("")
    return L, bool(d.get("pass"))


def cell_problems(build: Path, tnames: list) -> list:
    """The section on library cells / LEF abstracts that cause sign-off problems (from the
    results: cut-layer DRC markers on a cell's own cuts, layout metal missing from a LEF)."""
    cuts, gaps = {}, {}
    for tn in tnames:
        t = templates.load(tn)
        p = work(t, build) / "result.json"
        if not p.exists():
            continue
        r = json.loads(p.read_text())
        for c in r["klayout_drc"].get("cut_culprits", []):
            for x in c["cell_cuts"]:
                k = (x["cell"], x["pin"], x["layer"], tuple(x["cell_um"]), x["cut_layer_in_lef"])
                cuts.setdefault(k, set()).add(c["rule"])
        for cell, g in r.get("lef_gaps", {}).items():
            for lay, boxes in g.items():
                gaps.setdefault((cell, lay), boxes)
    L = ["## Cell / LEF problems seen by this sign-off", ""]
    if not cuts and not gaps:
        return L + ["None.", ""]
    for (cell, pin, lay, um, inl), rules in sorted(cuts.items()):
        L.append(f"- `{cell}` pin {pin}: its own {lay} cut at {list(um)} (cell coordinates) sits in a "
                 f"pad that the LEF gives on both metals, but the LEF has {'a' if inl else 'no'} {lay} "
                 f"layer, so DRT puts its own via on the pad without seeing the cut; the two cuts "
                 f"overlap and merge: KLayout {', '.join(sorted(rules))} (cut not a 0.15 um square). "
                 f"Magic does not flag it. Fix on the LEF side: the cut in the pin's PORT (or OBS).")
    for (cell, lay), boxes in sorted(gaps.items()):
        rail = lay == "met1" and any(abs(b[0]) < 1e-6 and abs(b[1] + b[3]) < 1e-6 for b in boxes)
        L.append(f"- `{cell}`: layout {lay} {boxes} (cell coordinates) is in neither a PIN nor OBS of "
                 f"the LEF." + (" It is the bottom VGND rail (the LEF's VGND pin has only the top one"
                               "); harmless here because the PDN's "
                               "followpin rail covers it, but DRT and pdngen do not see it." if rail else ""))
    return L + [""]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m ostrack.pnr")
    ap.add_argument("what", nargs="?", default="run", choices=["run", "report"])
    ap.add_argument("-t", "--template", action="append")
    ap.add_argument("--step", default="all", choices=["platform", "flow", "signoff", "timing", "all"])
    ap.add_argument("--build", default=str(ROOT / "build"))
    ap.add_argument("--reports", default=str(ROOT / "reports"))
    a = ap.parse_args(argv)
    build = Path(a.build)
    tnames = a.template or ["t272", "t408"]
    if a.what == "report":
        report(build, Path(a.reports) / "pnr.md", tnames)
        return 0
    rc = 0
    for tn in tnames:
        t = templates.load(tn)
        if not (build / t.library / f"{t.library}.gds").exists():
            raise SystemExit(f"no {build / t.library}: build the library first (make)")
        t0 = time.time()
        if a.step == "platform":
            design(t, build, platform(t, build))
            continue
        if a.step in ("flow", "all"):
            # a new flow run: the previous run's timing result no longer describes the block
            timing_json(t, build).unlink(missing_ok=True)
        flow_s = run_flow(t, build) if a.step in ("flow", "all") else None
        if a.step == "flow":
            continue
        resp = work(t, build) / "result.json"
        if a.step == "timing":
            if not resp.exists():
                raise SystemExit(f"no {resp}: run the sign-off first (--step signoff or all)")
            res = json.loads(resp.read_text())
        else:
            res = signoff(t, build)
        tm = timing_signoff(t, build)
        res["timing"] = {c: {k: r.get(k) for k in ("rc", "rules", "setup_ws_ns", "hold_ws_ns", "ok", "why", "liberty")}
                         for c, r in tm["corners"].items()}
        res["timing_pass"], res["timing_s"] = tm["pass"], tm["timing_s"]
        res["spec_problems"] = tm["spec_problems"]
        # the slack pairs are routed damage classes too (issue 37): into routed_damage.json
        res["routed_damage"] = {k: v for k, v in res.get("routed_damage", {}).items() if k not in SLACK_PAIRS}
        res["routed_damage"].update({k: dict(caught=v["caught"], by=["corner_ok"] if v["caught"] else [],
                                             what=f"{SLACK_PAIRS[k][0]} slack one step past / inside its bound",
                                             detail=v["detail"], step_ns=v["step_ns"],
                                             slacks={c: p["slacks"] for c, p in v["per_corner"].items()})
                                     for k, v in tm["slack_pairs"].items()})
        res["routed_damage_ok"] = all(v["caught"] for v in res["routed_damage"].values())
        write_routed_damage(t, build, res["routed_damage"])
        if a.step != "timing":      # a timing-only re-run keeps the run's own figures
            if flow_s is None and resp.exists():
                flow_s = json.loads(resp.read_text()).get("flow_s")
            res["flow_s"], res["cores"] = flow_s, cores()
            res["total_s"] = round(time.time() - t0, 1)
        resp.write_text(json.dumps(res, indent=1, sort_keys=True))
        try:
            image(t, build, Path(a.reports) / f"pnr_{t.name}.png")
        except Exception as e:  # the picture is a convenience, not a check
            log(f"[pnr] {t.name}: no image ({e})")
        ok = res["pass"] and res["routed_damage_ok"] and res["timing_pass"]
        log(f"[pnr] {t.name}: {'PASS' if ok else 'FAIL'} (Magic {res['magic_drc']['total']}, KLayout "
            f"{res['klayout_drc']['total']}, LVS {res['lvs']['result']}, missing "
            f"{res['missing_cells'] or 'none'}, routed damage "
            + ", ".join(f"{k} {'caught' if v['caught'] else 'NOT caught'}" for k, v in res["routed_damage"].items())
            + ", timing " + ", ".join(f"{c} setup {v['setup_ws_ns']} hold {v['hold_ws_ns']} ns "
                                      f"{'ok' if v['ok'] else 'FAIL'}" for c, v in res["timing"].items())
            + f", spec problems {len(res['spec_problems'])}) in {res['total_s']:.0f} s")
        rc |= 0 if ok else 1
    return rc


if __name__ == "__main__":
    sys.exit(main())
