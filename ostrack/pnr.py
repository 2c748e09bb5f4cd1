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
  design/     config.mk, the cell-name header for tests/cases/block/ostrack_block.v, hooks.
  flow/       ORFS WORK_HOME (flat flow: OPENROAD_HIERARCHICAL=0, SWAP_ARITH_OPERATORS=).
  signoff/    Magic/KLayout DRC, Magic extraction, powered netlist, netgen LVS, result.json.

Liberty: libs/<lib>/lib/<lib>__tt_027C_0v40.lib when it exists; otherwise a provisional
Liberty characterised with ostrack.char from the schematics (tt, 27 C, 0.40 V, 3x3 tables),
written to build/pnr/<t>/lib/<lib>__tt_027C_0v40.provisional.lib.

Second supply (level shifters, later): `SECOND_SUPPLY` / pdn_tcl(vddl=...) add a net VDDL,
connected to every instance pin named VDDL and carried by met2 straps.
"""
from __future__ import annotations

import argparse
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import cells as lib
from . import templates
from .views import lef, netlists

ROOT = Path(__file__).resolve().parents[1]
BLOCK_DIR = ROOT / "tests" / "cases" / "block"
TOP = "ostrack_block"
CORNER = "tt_027C_0v40"
HD = "sky130hd"
# the library's logic cells (must all be in the block) and its physical-only cells
LOGIC = [k for k, e in lib.CELLS.items() if e.function]
PHYSICAL = [k for k in lib.CELLS if k not in LOGIC]
FILLS = sorted((k for k in PHYSICAL if k.startswith("fill_")), key=lambda k: -int(k.rsplit("_", 1)[1]))
TAP = "tap_1"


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
def committed_liberty(t) -> Path:
    return ROOT / "libs" / t.library / "lib" / f"{t.library}__{CORNER}.lib"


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
    common = Path(build).resolve() / "pnr" / "lib"
    base = common / f"provisional__{CORNER}.lib"
    text = netlists.cdl(_Named(NEUTRAL), LOGIC, sch)
    key = hashlib.sha1(text.encode()).hexdigest()   # re-characterise only when a schematic changes
    stamp = base.with_suffix(".sha1")
    if not base.exists() or not stamp.exists() or stamp.read_text().strip() != key:
        cdl = common / f"{NEUTRAL}.cdl"
        common.mkdir(parents=True, exist_ok=True)
        cdl.write_text(text)
        specs = []
        for k in LOGIC:
            e = lib.CELLS[k]
            n = f"{NEUTRAL}__{k}"
            specs.append(char.CellSpec(
                name=n, netlist=str(cdl), subckt=n, inputs=tuple(e.inputs), outputs=tuple(e.outputs),
                functions=tuple(sorted(e.function.items())), area=1.0, no_inputs=not e.inputs))
        log(f"[pnr] no {committed_liberty(t).relative_to(ROOT)}: characterising a PROVISIONAL "
            f"Liberty ({len(specs)} cells from {sch}, 3x3 tables, {CORNER})")
        t0 = time.time()
        char.write_lib(base, specs, char.Corner.parse(CORNER), jobs=cores(), n_index=3,
                       workdir=common / "char", lib_name=f"{NEUTRAL}__{CORNER}_provisional", quiet=True)
        log(f"[pnr] wrote {base} ({time.time() - t0:.0f} s)")
        stamp.write_text(key + "\n")
    sizes = _lef_sizes((Path(build) / t.library / "lef" / f"{t.library}.lef").read_text())
    text = base.read_text().replace(f"{NEUTRAL}__", f"{t.library}__")
    for k in LOGIC:
        n = t.cell_name(*k.rsplit("_", 1))
        text, c = re.subn(rf'(cell \(\s*"?{re.escape(n)}"?\s*\)\s*\{{.*?\barea : )[\d.eE+-]+;',
                          rf"\g<1>{sizes[n]:.4f};", text, count=1, flags=re.S)
        if c != 1:
            raise SystemExit(f"provisional Liberty: no area line for {n}")
    out = work(t, build) / "lib" / f"{t.library}__{CORNER}.provisional.lib"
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


# ----------------------------------------------------------------------------- platform
@dataclass(frozen=True)
class Supply:
    """A supply net of the block: instance pins matched by pin_re join it."""
    net: str
    kind: str            # "power" or "ground"
    pins: tuple          # instance pin regexes
    straps: tuple = ()   # (layer, width, pitch, offset) straps for nets not on the rails


SUPPLIES = (Supply("VDD", "power", ("^VPWR$", "^VPB$")),
            Supply("VSS", "ground", ("^VGND$", "^VNB$")))
# The level shifters' second supply: a VDDL pin on met2 in each shifter, reached by met2
# straps (vertical, the met2 direction) of the PDN. Pass vddl=True to pdn_tcl (or set
# OSTRACK_VDDL=1) once the library has such cells; straps every 13.8 um (30 sites).
SECOND_SUPPLY = Supply("VDDL", "power", ("^VDDL$",), (("met2", 0.48, 13.8, 6.9),))


def pdn_tcl(t, vddl: bool = False) -> str:
    """VDD/VSS on the cells' met1 rails (followpins, the rail width from the template),
    met4/met5 straps as sky130hd; with vddl, a secondary power net VDDL on met2 straps."""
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
    # with VDDL the met4/met5 straps carry it too, so the met2 straps reach the block pins
    nets = "VDD VSS" + (f" {SECOND_SUPPLY.net}" if vddl else "")
    spc = " -spacing {1.7}" if vddl else ""
    L.append("add_pdn_stripe -grid {grid} -layer {met4} -width {1.600} -pitch {27.140} "
             f"-offset {{13.570}} -nets {{{nets}}}{spc}")
    L.append("add_pdn_stripe -grid {grid} -layer {met5} -width {1.600} -pitch {27.200} "
             f"-offset {{13.600}} -nets {{{nets}}}{spc}")
    L.append("add_pdn_connect -grid {grid} -layers {met1 met4}")
    L.append("add_pdn_connect -grid {grid} -layers {met4 met5}")
    if vddl:
        for layer, w, pitch, off in SECOND_SUPPLY.straps:
            L.append(f"add_pdn_stripe -grid {{grid}} -layer {{{layer}}} -width {{{w}}} "
                     f"-pitch {{{pitch}}} -offset {{{off}}} -nets {{{SECOND_SUPPLY.net}}}")
            L.append(f"add_pdn_connect -grid {{grid}} -layers {{{layer} met4}}")
    return "\n".join(L) + "\n"


def tech_lef(t, hd_tlef: str) -> str:
    """The kit's tech LEF, plus our SITE when the template has its own."""
    if re.search(rf"^SITE {re.escape(t.site_name)}\b", hd_tlef, re.M):
        m = re.search(rf"^SITE {re.escape(t.site_name)}\b.*?^\s*SIZE ([\d.]+) BY ([\d.]+)", hd_tlef, re.M | re.S)
        if abs(float(m.group(1)) - t.site_width) > 1e-6 or abs(float(m.group(2)) - t.height) > 1e-6:
            raise SystemExit(f"{t.name}: kit SITE {t.site_name} is {m.group(1)} x {m.group(2)}, "
                             f"template says {t.site_width} x {t.height}")
        return hd_tlef
    i = hd_tlef.rindex("END LIBRARY")
    return hd_tlef[:i] + f"# ostrack: site of template {t.name}\n" + lef.site(t) + "\n" + hd_tlef[i:]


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
    (dst / "lef" / f"{t.library}_tech.tlef").write_text(tech_lef(t, (src / "lef" / "sky130_fd_sc_hd.tlef").read_text()))
    shutil.copy(libdir / "lef" / f"{t.library}.lef", dst / "lef" / f"{t.library}.lef")
    (dst / "gds").mkdir()
    shutil.copy(libdir / f"{t.library}.gds", dst / "gds" / f"{t.library}.gds")
    cdl = dst / "cdl" / f"{t.library}.cdl"
    cdl.write_text(netlists.cdl(t, keys, schematics_dir()))
    lib_src = liberty(t, build)
    shutil.copy(lib_src, dst / "lib" / f"{t.library}__{CORNER}.lib")
    (dst / "LIBERTY_SOURCE").write_text(str(lib_src) + "\n")
    # scripts
    (dst / "make_tracks.tcl").write_text(tracks_tcl(t, (src / "make_tracks.tcl").read_text()))
    (dst / "tapcell.tcl").write_text(
        f"# generated by ostrack.pnr: tap distance from template {t.name}\n"
        f"tapcell -distance {t.tap_max_distance} -tapcell_master \"$::env(TAP_CELL_NAME)\"\n")
    (dst / "pdn.tcl").write_text(pdn_tcl(t, vddl=os.environ.get("OSTRACK_VDDL") == "1"))
    dont = hd_cells(dst / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib")
    n = names
    cfg = f"""# generated by ostrack.pnr for {t.library}: derived from $FLOW_HOME/platforms/{HD}
export PROCESS = 130
export TECH_LEF = $(PLATFORM_DIR)/lef/{t.library}_tech.tlef
export SC_LEF = $(PLATFORM_DIR)/lef/{t.library}.lef
# ours first; the hd Liberty stays for ORFS steps that expect it, every hd cell is dont_use
export LIB_FILES = $(PLATFORM_DIR)/lib/{t.library}__{CORNER}.lib \\
                   $(PLATFORM_DIR)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib $(ADDITIONAL_LIBS)
export GDS_FILES = $(PLATFORM_DIR)/gds/{t.library}.gds $(ADDITIONAL_GDS)
export DONT_USE_CELLS += {' '.join(dont)}
export FILL_CELLS = {' '.join(n[k] for k in FILLS)}
export TIEHI_CELL_AND_PORT = {n['tiehi_1']} HI
export TIELO_CELL_AND_PORT = {n['tielo_1']} LO
export MIN_BUF_CELL_AND_PORTS = {n['buf_1']} A X
export ABC_DRIVER_CELL = {n['buf_1']}
export ABC_LOAD_IN_FF = 5
export PLACE_SITE = {t.site_name}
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
export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules
export PWR_NETS_VOLTAGES ?= VDD 0.4
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= met1
export KLAYOUT_DRC_FILE = $(PLATFORM_DIR)/drc/{HD}.lydrc
export CDL_FILE = $(PLATFORM_DIR)/cdl/{t.library}.cdl
export KLAYOUT_LVS_FILE = $(PLATFORM_DIR)/lvs/{HD}.lylvs
export REMOVE_CELLS_FOR_LEC = {n[TAP]}
"""
    (dst / "config.mk").write_text(cfg)
    log(f"[pnr] {t.name}: platform {dst} (site {t.site_name}, tap every {t.tap_max_distance} um, "
        f"Liberty {lib_src.name}, {len(dont)} hd cells dont_use)")
    return dst


# ----------------------------------------------------------------------------- design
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
        "puts \"ostrack: dont_touch on [llength [get_cells u_*]] instances\"\n")
    cfg = d / "config.mk"
    cfg.write_text(f"""# generated by ostrack.pnr
export PLATFORM = {HD}
export PLATFORM_DIR = {plat}
export DESIGN_NAME = {TOP}
export DESIGN_NICKNAME = {TOP}
export VERILOG_FILES = {BLOCK_DIR / (TOP + '.v')}
export VERILOG_INCLUDE_DIRS = {inc}
export SDC_FILE = {BLOCK_DIR / (TOP + '.sdc')}
export CORE_UTILIZATION = 30
export CORE_MARGIN = 2
export PRE_FLOORPLAN_TCL = {d / 'dont_touch.tcl'}
export ADDER_MAP_FILE :=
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
        p = subprocess.Popen(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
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
    missing = [t.cell_name(*k.rsplit("_", 1)) for k in LOGIC + [TAP]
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
                          "markers": [[[round(v, 3) for v in b[0]], b[1]] for b in kd["boxes"]]}
    log(f"[pnr] {t.name}: KLayout feol/beol/offgrid {kd['total']} ({time.time() - t1:.0f} s) {res['klayout_drc']['by_cell'] or ''}")
    # LVS
    t1 = time.time()
    ext = magic.extract_lvs(gds, TOP, wd / "ext")
    pwr = powered_netlist(t, build, wd / f"{TOP}_pwr.v")
    lv = netgen_block(ext, [plat / "cdl" / f"{t.library}.cdl"], pwr, wd)
    res["lvs"] = lv
    log(f"[pnr] {t.name}: netgen LVS: {lv['result']} ({time.time() - t1:.0f} s)")
    res["route_warnings"] = route_warnings(t, build)
    for w_ in res["route_warnings"]:
        log(f"[pnr] {t.name}: route warning: {w_}")
    res["metrics"] = metrics(t, build)
    res["liberty"] = (plat / "LIBERTY_SOURCE").read_text().strip()
    res["signoff_s"] = round(time.time() - t0, 1)
    res["pass"] = (md["total"] == 0 and kd["total"] == 0 and lv["match"] and not missing and not foreign)
    # column for reports/signoff.csv
    col = {}
    for n, k in names.items():
        if not res["pass"]:
            why = []
            if md["total"] or kd["total"]:
                why.append(f"block DRC magic {md['total']} klayout {kd['total']}")
            if not lv["match"]:
                why.append(f"block LVS {lv['result']}")
            if missing:
                why.append("block misses " + " ".join(missing))
            if foreign:
                why.append("block has foreign cells " + " ".join(foreign))
            col[n] = "fail: " + "; ".join(why)
        elif k in LOGIC or k == TAP:
            col[n] = "pass" if n in comps else "fail: not in the routed block"
        else:   # fill: placed only where gaps ask for it
            col[n] = "pass" if n in comps else "n/a (not placed)"
    so = Path(build).resolve() / t.library / "signoff"
    so.mkdir(parents=True, exist_ok=True)
    (so / "col_routed.json").write_text(json.dumps(col, indent=1, sort_keys=True))
    return res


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
def report(build: Path, out: Path, tnames: list) -> None:
    L = ["# P&R of a block that uses every cell (ostrack_block)", "",
         "Written by `make pnr` (`python -m ostrack.pnr`); source `tests/cases/block/ostrack_block.v`,",
         "ORFS flat flow on a platform derived at run time from sky130hd, sign-off of the merged",
         "6_final.gds: Magic drc(full) flattened, KLayout sky130A_mr (feol, beol, offgrid), netgen",
         "LVS of the Magic extraction against the powered netlist + our CDL.", ""]
    for tn in tnames:
        t = templates.load(tn)
        p = work(t, build) / "result.json"
        if not p.exists():
            L += [f"## {t.library}", "", "not run", ""]
            continue
        r = json.loads(p.read_text())
        m = r["metrics"]
        fmt = lambda v, f="{:.1f}": "n/a" if v is None else f.format(v)
        L += [f"## {t.library}", "",
              f"![{t.library} routed](pnr_{t.name}.png)", "",
              "| item | value |", "|---|---|",
              f"| result | **{'PASS' if r['pass'] else 'FAIL'}** |",
              f"| die / core area | {fmt(m['die_area_um2'])} / {fmt(m['core_area_um2'])} um2 |",
              f"| cell area (std cells) | {fmt(m['instance_area_um2'])} um2 |",
              f"| utilisation | {fmt(m['utilization'] and 100 * m['utilization'])} % |",
              f"| wire length (detailed route) | {fmt(m['wirelength_um'], '{:.0f}')} um |",
              f"| Magic drc(full) | {r['magic_drc']['total']} |",
              f"| KLayout feol/beol/offgrid | {r['klayout_drc']['total']} |",
              f"| netgen LVS | {r['lvs']['result']} |",
              f"| DRT pin-access warnings | {len(r['route_warnings'])} |",
              f"| runtime (flow + sign-off) | {r.get('flow_s', 0):.0f} s + {r['signoff_s']:.0f} s on {r.get('cores')} cores |",
              f"| Liberty | `{Path(r['liberty']).name}` |", ""]
        L += ["| cell | count |", "|---|---|"]
        for c, n in sorted(r["cells"].items()):
            L.append(f"| {c} | {n} |")
        for tool in ("magic_drc", "klayout_drc"):
            bc = dict(r[tool].get("by_cell", {}))
            every = bc.pop("every_marker", None)
            for rule, cells in sorted(bc.items()):
                L.append(f"- {tool} `{rule}`: " + ", ".join(f"{c} {n}" for c, n in sorted(cells.items())))
            if every:
                L.append(f"- {tool}: every marker touches " + ", ".join(every))
        if not r["lvs"]["match"]:
            L.append(f"- LVS: see `{Path(r['lvs']['log']).relative_to(ROOT) if Path(r['lvs']['log']).is_relative_to(ROOT) else r['lvs']['log']}`")
        L += ["", "Every logic cell present: " +
              ("yes" if not r["missing_cells"] else "NO, missing " + ", ".join(r["missing_cells"])) +
              "; cells not from the library: " + (", ".join(r["foreign_cells"]) or "none") + "."]
        if r["route_warnings"]:
            L += ["", "Route warnings:", ""] + [f"- `{w}`" for w in r["route_warnings"]]
        L.append("")
    out.write_text("\n".join(L))
    log(f"[pnr] wrote {out}")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m ostrack.pnr")
    ap.add_argument("what", nargs="?", default="run", choices=["run", "report"])
    ap.add_argument("-t", "--template", action="append")
    ap.add_argument("--step", default="all", choices=["platform", "flow", "signoff", "all"])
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
        flow_s = run_flow(t, build) if a.step in ("flow", "all") else None
        if a.step == "flow":
            continue
        res = signoff(t, build)
        resp = work(t, build) / "result.json"
        if flow_s is None and resp.exists():
            flow_s = json.loads(resp.read_text()).get("flow_s")
        res["flow_s"], res["cores"] = flow_s, cores()
        res["total_s"] = round(time.time() - t0, 1)
        resp.write_text(json.dumps(res, indent=1, sort_keys=True))
        try:
            image(t, build, Path(a.reports) / f"pnr_{t.name}.png")
        except Exception as e:  # the picture is a convenience, not a check
            log(f"[pnr] {t.name}: no image ({e})")
        verdict = "PASS" if res["pass"] else "FAIL"
        log(f"[pnr] {t.name}: {verdict} (Magic {res['magic_drc']['total']}, KLayout "
            f"{res['klayout_drc']['total']}, LVS {res['lvs']['result']}, missing "
            f"{res['missing_cells'] or 'none'}) in {res['total_s']:.0f} s")
        rc |= 0 if res["pass"] else 1
    return rc


if __name__ == "__main__":
    sys.exit(main())
