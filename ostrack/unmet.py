"""The unmet list: every spec target not met by its last measured value, every part of the
brief (spec.yaml `brief`) not built or not working, and every sign-off bound that failed.

    python -m ostrack.unmet                 # writes reports/unmet.md and prints it (`make unmet`)
    python -m ostrack.unmet --release v0.2  # tags the release only when the list is empty

A row is never a way to pass: the checks that run fail CI on their own (`make test`); this
list only makes the gap visible. Each row: what, target, measured value, where measured.
Figures of long jobs are read from their committed reports (make ls-bench, ls-corners,
minvddl, compare-kit); a missing report is itself a row ("not measured").
"""
from __future__ import annotations

import argparse
import csv
import dataclasses
import json
import math
import re
import subprocess
import sys
from pathlib import Path

from . import spec
from .tech import one_line
from .views.lef import kit_macro_sizes, macro_sizes

ROOT = spec.ROOT
REPORT = ROOT / "reports" / "unmet.md"


@dataclasses.dataclass
class Row:
    what: str
    target: str
    measured: str
    where: str


def _rel(p: Path) -> str:
    try:
        return str(Path(p).resolve().relative_to(ROOT))
    except ValueError:
        return str(p)


def _fmt(v: float) -> str:
    return f"{v:.4g}"


# ------------------------------------------------------------------------------- the brief
def _view_cells(lib: str) -> dict[str, set]:
    """Cells each committed view of a library holds."""
    d = ROOT / "libs" / lib
    got = {"lef": set(macro_sizes(d / "lef" / f"{lib}.lef"))}
    cdl = d / "cdl" / f"{lib}.cdl"
    got["cdl"] = set(re.findall(r"^\.subckt\s+(\S+)", cdl.read_text(), re.M | re.I)) if cdl.exists() else set()
    v = d / "verilog" / f"{lib}.v"
    got["verilog"] = set(re.findall(r"^\s*module\s+(\w+)", v.read_text(), re.M)) if v.exists() else set()
    got["lib"] = set()
    for f in sorted((d / "lib").glob("*.lib")) if (d / "lib").is_dir() else []:
        got["lib"] |= set(re.findall(r'^\s*cell\s*\(\s*"?([\w]+)"?\s*\)', f.read_text(), re.M))
    return got


def brief_rows() -> list[Row]:
    from . import templates
    rows = []
    b = spec.get("brief")
    for tn in b["templates"]:
        tfile = templates.TEMPLATE_DIR / f"{tn}.yaml"
        lib = f"ostrack_{tn}"
        if not tfile.exists():
            rows.append(Row(f"template {tn}", "row template, library and views built",
                            f"not built: no {_rel(tfile)}", _rel(templates.TEMPLATE_DIR)))
            for c in b["cells"]:
                rows.append(Row(f"cell {lib}__{c}", "built, signed off, views " + "/".join(b["views"]),
                                f"not built (no template {tn})", f"libs/{lib}/"))
            continue
        got = _view_cells(lib)
        for c in b["cells"]:
            name = f"{lib}__{c}"
            missing = [v for v in b["views"] if name not in got.get(v, set())]
            if missing:
                rows.append(Row(f"cell {name}", "built, signed off, views " + "/".join(b["views"]),
                                "not built" if len(missing) == len(b["views"]) else "missing view " + ", ".join(missing),
                                f"libs/{lib}/"))
    return rows


# ---------------------------------------------------------------------- cells drawn by others
def foreign_rows(work: Path) -> list[Row]:
    """Retarget the hd-abutting cells drawn by others (tests/cases/foreign: plain svt nfets and
    mixed flavours) t272 -> t408 as the CLI does; a row for each that is refused. Their DRC
    and LVS on both templates are tests/test_foreign.py (make test)."""
    sys.path.insert(0, str(ROOT / "tests" / "cases"))
    try:
        import foreign
    finally:
        sys.path.pop(0)
    work.mkdir(parents=True, exist_ok=True)
    rows = []
    for name in foreign.cells():
        src = work / f"{name}.gds"
        foreign.write(src, [name])
        out = work / f"{name}_t408.gds"
        p = subprocess.run([sys.executable, "-m", "ostrack", "retarget", str(src), "--from", "t272", "--to", "t408",
                            "-o", str(out)], capture_output=True, text=True, cwd=ROOT, stdin=subprocess.DEVNULL)
        if p.returncode == 0:
            continue
        msg = " ".join((p.stderr.strip().splitlines() or ["(no message)"])[-1].split())
        rows.append(Row(f"hd-abutting cell drawn by others ({name}: "
                        f"{', '.join(d.replace('sky130_fd_pr__', '') for d in foreign.modules()[name].DEVICES)}), "
                        "retargeted t272 -> t408", "retargets; DRC and LVS clean",
                        f"refused: {msg.removeprefix('ostrack: error: ')}",
                        "ostrack retarget on tests/cases/foreign (make unmet)"))
    return rows


# ------------------------------------------------------------------------- level shifters
def _csv(path: Path) -> list[dict] | None:
    if not path.exists():
        return None
    with path.open() as f:
        return list(csv.DictReader(f))


def _f(v) -> float | None:
    try:
        x = float(v)
    except (TypeError, ValueError):
        return None
    return None if math.isnan(x) else x


def _truth(v) -> bool:
    return str(v).strip().lower() in ("true", "1", "pass", "yes")


def _ls_templates() -> list[str]:
    from . import templates
    return [tn for tn in spec.get("brief.templates") if (templates.TEMPLATE_DIR / f"{tn}.yaml").exists()]


SHIFTER_TARGETS = {"lssa_1": "lssa_1_converts", "lsdcvs_1": "lsdcvs_1_converts"}


def shifter_rows() -> list[Row]:
    """Each shifter at each corner of its own conversion target: the corners, VDDL and VDDH of
    the sweep that measured them (lsbench.corner_plan, `make ls-corners`)."""
    from . import lsbench
    rows = []
    path = ROOT / "reports" / "ls" / "corners.csv"
    data = _csv(path)
    where = f"{_rel(path)} (make ls-corners)"
    plan = lsbench.corner_plan()
    for tn in _ls_templates():
        for dut, target in SHIFTER_TARGETS.items():
            for sec, temp, vddl in [(s, t, v) for d, s, t, v, tgs in plan if d == dut and target in tgs]:
                what = f"{dut} extracted ({tn}) {vddl:g} V -> {lsbench.VDDH:g} V, section {sec} {temp:g} C"
                want = f"converts at VDDL {vddl:g} V"
                hit = [r for r in data or [] if r.get("dut") == dut and r.get("source") == tn
                       and r.get("section") == sec and _f(r.get("temp_c")) == temp]
                if not hit:
                    rows.append(Row(what, want, "not measured", where))
                elif not _truth(hit[0].get("pass")):
                    note = (hit[0].get("note") or "").strip()
                    rows.append(Row(what, want, "does not convert" + (f": {note}" if note else ""), where))
    return rows


def _bench_figure(tn: str, col: str, corner: str) -> tuple[float | None, str]:
    c = spec.corner(corner)
    path = ROOT / "reports" / "ls" / f"pex_{tn}" / "bench.csv"
    for r in _csv(path) or []:
        if (r.get("dut") == "lssa_1" and r.get("corner") == c.section and _f(r.get("temp")) == c.temp_c
                and _f(r.get("vddl")) == c.vddl_v):
            return _f(r.get(col)), f"{_rel(path)} (make ls-bench)"
    return None, f"{_rel(path)} (make ls-bench)"


def _minvddl(tn: str, corner: str) -> tuple[float | None, str]:
    c = spec.corner(corner)
    path = ROOT / "reports" / "ls" / f"pex_{tn}" / "minvddl.csv"
    for r in _csv(path) or []:
        if r.get("dut") == "lssa_1" and r.get("corner") == c.section and _f(r.get("temp")) == c.temp_c:
            return _f(r.get("minvddl")), f"{_rel(path)} (make minvddl)"
    return None, f"{_rel(path)} (make minvddl)"


def _max_row(what: str, bound: float, unit: str, val: float | None, where: str) -> list[Row]:
    if val is None:
        return [Row(what, f"<= {_fmt(bound)} {unit}", "not measured", where)]
    if val > bound:
        return [Row(what, f"<= {_fmt(bound)} {unit}", f"{_fmt(val)} {unit}", where)]
    return []


def target_rows() -> list[Row]:
    from . import cells as lib_cells
    tg = spec.get("targets")
    rows = []
    for tn in _ls_templates():
        for key, col, unit in (("lssa_1_delay_ns", "td_ns", "ns"), ("lssa_1_energy_fJ", "e_fJ", "fJ"),
                               ("lssa_1_static_pW", "ps_pW", "pW")):
            v, where = _bench_figure(tn, col, "ls_tt_027C")
            rows += _max_row(f"{tg[key]['what']} ({tn})", tg[key]["max"], unit, v, where)
        for key, corner in (("lssa_1_minvddl_tt_V", "ls_tt_027C"), ("lssa_1_minvddl_slow_V", "ls_fs_n25C")):
            v, where = _minvddl(tn, corner)
            rows += _max_row(f"{tg[key]['what']} ({tn})", tg[key]["max"], "V", v, where)
    # areas from the committed LEF against the kit's LEF
    a = tg["lssa_1_area_um2"]
    lib = f"ostrack_{a['template']}"
    lef = ROOT / "libs" / lib / "lef" / f"{lib}.lef"
    sizes = macro_sizes(lef)
    s = sizes.get(f"{lib}__lssa_1")
    rows += _max_row(a["what"], a["max"], "um2", s[0] * s[1] if s else None, _rel(lef))
    la = tg["logic_area_vs_kit"]
    lib = f"ostrack_{la['template']}"
    lef = ROOT / "libs" / lib / "lef" / f"{lib}.lef"
    sizes = macro_sizes(lef)
    kit = kit_macro_sizes()
    for key in spec.get("brief.cells"):
        kname = f"sky130_fd_sc_hd__{key}"
        ours = sizes.get(f"{lib}__{key}")
        if kname not in kit or key not in lib_cells.CELLS or not lib_cells.CELLS[key].function or not ours:
            continue       # no kit cell of the same function and drive (or not a logic cell)
        r = ours[0] * ours[1] / (kit[kname][0] * kit[kname][1])
        if r > la["max"] + 1e-9:
            rows.append(Row(f"{lib}__{key} area / kit {key}", f"<= {la['max']:g}",
                            f"{r:.2f} ({ours[0] * ours[1]:.2f} / {kit[kname][0] * kit[kname][1]:.2f} um2)",
                            f"{_rel(lef)}, kit LEF"))
    ke = tg["kit_energy_ratio"]
    path = ROOT / "reports" / "compare-kit.csv"
    data = _csv(path)
    if data is None:
        rows.append(Row(ke["what"], f"<= {ke['max']:g}", "not measured", f"{_rel(path)} (make compare-kit)"))
    else:
        worst: dict = {}
        for r in data:
            v = _f(r.get("energy_ratio"))
            k = (r.get("library") or r.get("template"), r.get("cell") or r.get("ours"))
            if v is not None and (k not in worst or v > worst[k][0]):
                worst[k] = (v, r.get("load_pf") or "")
        for (libname, cell), (v, load) in sorted(worst.items()):
            if v > ke["max"] + 1e-9:
                rows.append(Row(f"{ke['what']}: {libname} {cell}", f"<= {ke['max']:g}",
                                f"{v:.2f}" + (f" (worst load {load} pF)" if load else ""),
                                f"{_rel(path)} (make compare-kit)"))
    return rows


# ------------------------------------------------------------------------------- the block
def block_rows() -> list[Row]:
    rows = []
    timed = set(spec.get("block.timing_corners"))
    for cn in spec.get("block.timing_corners_wanted"):
        if cn in timed:
            continue
        c = spec.corner(cn)
        rows.append(Row(f"every-cell block timed at {cn} (RC {c.rc})",
                        f"setup >= {spec.get('bounds.setup_slack_min_ns'):g} ns, hold >= "
                        f"{spec.get('bounds.hold_slack_min_ns'):g} ns",
                        "not timed: the level shifters have no Liberty at this corner (lssa_1 does not "
                        "convert at every corner; lsdcvs_1 needs VDDL 0.9 V)", "spec.yaml block.timing_corners"))
    # max slew / capacitance violations the routed block's timing reported (not a pass bound of
    # the sign-off today, so they are listed here rather than failing it)
    from . import pnr, templates
    for tn in _ls_templates():
        p = pnr.timing_json(templates.load(tn), ROOT / "build")
        if not p.exists():
            continue
        for c, r in json.loads(p.read_text()).get("corners", {}).items():
            for v in r.get("drv_violations") or []:
                w = v.split()
                if len(w) >= 4:
                    rows.append(Row(f"every-cell block ({tn}, {c}): Liberty limit at {w[0]}",
                                    f"<= {w[1]} (max_transition ns / max_capacitance pF)",
                                    f"{w[2]} (slack {w[3]})", _rel(p)))
    return rows


# ------------------------------------------------------------ t272 beside hd in flipped rows
def hdmix_rows(build: Path) -> list[Row]:
    """The brief's rows that abut sky130_fd_sc_hd, in flipped rows: shared case c-hdmix (a t272
    cell diagonal to hd cells across a shared rail) must give 0 from both decks. `make hdmix`
    checks that the decks fail exactly where the README's limit says; the gap is listed here."""
    from . import templates
    from .verify import contexts
    rows = []
    for tn in templates.names():
        t = templates.load(tn)
        if not contexts.hd_row_applies(t):
            continue
        p = build / t.library / "signoff" / "hdmix.json"
        what = (f"{t.library} beside sky130_fd_sc_hd in flipped rows, a cell diagonal to hd cells "
                "across a shared rail (shared case c-hdmix)")
        target = "0 from both decks (brief: rows that abut sky130_fd_sc_hd)"
        from .verify import signoff
        why = signoff.stale(t, build, p)
        if why:
            rows.append(Row(what, target, f"not measured on this build ({why}): run `make hdmix`", _rel(p)))
            continue
        d = json.loads(p.read_text())["mixes"]
        c = d.get("c-hdmix")
        if c is None:
            rows.append(Row(what, target, "not measured (c-hdmix missing from hdmix.json)", _rel(p)))
            continue
        n = c["klayout"]["total"] + (c.get("magic") or {}).get("total", 0)
        if n:
            k = c["klayout"]
            rnd = [r for name, r in d.items() if name.startswith("random")]
            rows.append(Row(what, target,
                            f"KLayout {k['total']} ({', '.join(f'{a} {b}' for a, b in sorted(k['rules'].items()))}), "
                            f"Magic {(c.get('magic') or {}).get('total', 'not run')}; "
                            f"{sum(len(r['predicted']) for r in rnd)} such corners in {len(rnd)} random mixes. "
                            "Mixing is limited to placements without them (README)", "make hdmix"))
    return rows


# -------------------------------------------------------------------- sign-off that failed
def signoff_rows(build: Path) -> list[Row]:
    p = build / "signoff-fails.json"
    if not p.exists():
        return [Row("sign-off (make test)", "every check clean, every damage class caught",
                    "not run in this build", _rel(p))]
    built = [q for q in build.glob("ostrack_*/.built")]
    if any(q.stat().st_mtime > p.stat().st_mtime for q in built):
        return [Row("sign-off (make test)", "every check clean, every damage class caught",
                    "not run on this build (signoff-fails.json is older than the library)", _rel(p))]
    return [Row(f"sign-off: {w}", "clean / caught", m, "make test") for w, m in json.loads(p.read_text())]


# ---------------------------------------------------------------------------------- output
def collect(build: Path) -> list[Row]:
    rows = brief_rows()
    rows += foreign_rows(build / "unmet")
    rows += shifter_rows()
    rows += target_rows()
    rows += block_rows()
    rows += hdmix_rows(build)
    rows += signoff_rows(build)
    return rows


def _cell(s: str) -> str:
    return s.replace("|", "\\|").replace("\n", " ")


def markdown(rows: list[Row]) -> str:
    out = ["# Unmet list", "",
           "Written by `make unmet` (`python -m ostrack.unmet`) and printed at the end of every `.ci/run`: "
           "each spec target (spec.yaml `targets`) not met by its last measured value, each part of the brief "
           "(spec.yaml `brief`) not built or not working, and each sign-off bound that failed. No release is cut "
           "while it holds a row (`make release`).", "",
           f"**{len(rows)} rows.**", ""]
    if rows:
        out += ["| # | what | target | measured | where measured |", "|---:|---|---|---|---|"]
        out += [f"| {i} | {_cell(r.what)} | {_cell(r.target)} | {_cell(r.measured)} | {_cell(r.where)} |"
                for i, r in enumerate(rows, 1)]
    return "\n".join(out) + "\n"


def release(tag: str, rows: list[Row], repo: Path = ROOT) -> int:
    if not re.fullmatch(r"v\d+\.\d+", tag or ""):
        print(f"release: tag {tag!r} is not vMAJOR.MINOR", file=sys.stderr)
        return 2
    if rows:
        print(f"release {tag} refused: the unmet list holds {len(rows)} rows (reports/unmet.md)", file=sys.stderr)
        return 1
    subprocess.run(["git", "tag", "-a", tag, "-m", f"ostrack {tag}"], cwd=repo, check=True)
    print(f"release {tag}: tagged")
    return 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m ostrack.unmet", description=__doc__.split("\n")[0])
    ap.add_argument("--build", default=str(ROOT / "build"))
    ap.add_argument("--out", default=str(REPORT))
    ap.add_argument("--release", metavar="vMAJOR.MINOR")
    a = ap.parse_args(argv)
    try:
        rows = collect(Path(a.build))
    except (spec.SpecError, OSError, RuntimeError) as e:
        print(f"unmet: {one_line(e)}", file=sys.stderr)
        return 2
    text = markdown(rows)
    if a.release is not None:
        return release(a.release, rows)
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    Path(a.out).write_text(text)
    print(f"unmet list ({len(rows)} rows, {_rel(Path(a.out))}):")
    w = max([len(str(len(rows)))] + [1])
    for i, r in enumerate(rows, 1):
        print(f"  {i:>{w}}. {r.what} | target {r.target} | measured {r.measured} | {r.where}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
