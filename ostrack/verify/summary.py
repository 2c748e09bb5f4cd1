"""One-screen summary of a sign-off run (writes reports/signoff.csv first):

  - per template and check, how many cells are clean; below it only the cells that are not,
    by name, with the first words of why;
  - one line per damage class with its result on each template (caught / NOT CAUGHT /
    did not run), the Liberty controls included;
  - the committed-view check and pytest's result (build/unit.xml from `make unit`).

Exit 1 if anything is not clean, was not caught, did not run or is from an older build."""
from __future__ import annotations

import json
import re
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

from .. import templates
from . import signoff

WIDTH = 100        # characters per line: the summary must fit one screen
ABBREV = {"magic_drc": "mDRC", "klayout_drc": "kDRC", "abut_magic": "abM", "abut_klayout": "abK",
          "hd_row": "hd", "hd_rows": "hdF", "lvs": "lvs", "pex_tt": "pTT", "pex_slow": "pSL", "pex_0v30": "p03",
          "hyst": "hys", "kit_xor": "kxr", "liberty": "lib", "resim": "res", "routed": "rte"}


def _rows(csv_path: Path) -> list[dict]:
    import csv
    with csv_path.open() as f:
        return list(csv.DictReader(f))


def _cut(s: str, n: int) -> str:
    return s if len(s) <= n else s[:n - 3] + "..."


def _damage(t, build) -> tuple[dict, list]:
    """({class: (caught, check)}, problems) from damage.json and the Liberty controls."""
    d = signoff.libdir(t, build) / "signoff" / "damage.json"
    out, probs = {}, []
    why = signoff.stale(t, build, d)
    if why:
        probs.append(f"damage {t.name}: {why}")
    else:
        for k, v in json.loads(d.read_text()).items():
            out[k] = (bool(v.get("caught")), v.get("check", ""))
    # damaged copies of the routed block's merged GDS (ostrack.pnr, `make pnr`)
    p = signoff.libdir(t, build) / "signoff" / "routed_damage.json"
    why = signoff.stale(t, build, p)
    if why:
        probs.append(f"routed damage {t.name}: {why}")
    else:
        for k, v in json.loads(p.read_text()).items():
            out[f"routed: {k}"] = (bool(v.get("caught")), "pnr sign-off")
    # damaged copies of the spec check (ostrack.verify.speccheck, `make speccheck`)
    p = build / "speccheck.json"
    if p.exists():
        for k, caught in json.loads(p.read_text()).get("damaged", {}).items():
            tn, _, name = k.partition(": ")
            if tn == t.name:
                out[f"spec: {name}"] = (bool(caught), "speccheck")
    p = signoff.libdir(t, build) / "libcheck" / "controls.json"
    why = signoff.stale(t, build, p)
    if why:
        probs.append(f"liberty controls {t.name}: {why}")
    else:
        for what, caught in json.loads(p.read_text()):
            name, check = _liberty_control(what, t.library)
            out[f"liberty: {name}|{check}"] = (bool(caught), check)   # one class per detector
    return out, probs


def _liberty_control(what: str, library: str) -> tuple[str, str]:
    """(class name, detector) of a Liberty control line of ostrack.libchar: the library name
    is dropped so that both templates' controls land on one row; the detector follows the
    last ': ' where libchar names it."""
    what = re.sub(r"^\S+\.lib copy, ", "", what.replace(f"{library}__", ""))
    name, _, check = what.rpartition(": ") if ": " in what else (what, "", "")
    for a, b in (("(the arc with the most vectors) ", "most-vector arc "), ("(another arc) ", "other arc "),
                 ("cell_rise/cell_fall halved, header kept", "delay halved")):
        name = name.replace(a, b)
    return name, "libcheck: " + check if check else "libcheck"


def _views(t, build) -> tuple[str, bool]:
    p = signoff.libdir(t, build) / "signoff" / "views.json"
    why = signoff.stale(t, build, p)
    if why:
        return f"did not run ({why})", False
    bad = [k for k, v in json.loads(p.read_text()).items() if not v.get("ok")]
    return ("ok" if not bad else "FAIL " + " ".join(bad)), not bad


def _hdmix(t, build) -> list[tuple[str, bool]]:
    """Lines of `make hdmix` (ostrack/verify/hdmix.py): our cells beside hd cells in flipped rows.
    The placements past the README's rule must fail exactly at the predicted corners, the ones
    that keep it must be clean."""
    from .contexts import hd_row_applies
    if not hd_row_applies(t):
        return []
    p = signoff.libdir(t, build) / "signoff" / "hdmix.json"
    why = signoff.stale(t, build, p)
    if why:
        return [(f"did not run ({why})", False)]
    d = json.loads(p.read_text())
    out = []
    for name, r in d["mixes"].items():
        k = r["klayout"]
        v = (f"{name}: KLayout {k['total']}"
             + (f" ({', '.join(f'{a} {b}' for a, b in sorted(k['rules'].items()))})" if k["rules"] else "")
             + f" at {len(r['predicted'])} predicted corner(s)"
             + (f", Magic {r['magic']['total']}" if r.get("magic") else "")
             + (": " + "; ".join(r["problems"]) if r["problems"] else ""))
        if name == "c-hdmix" or r["problems"]:
            out.append((v, not r["problems"]))
    rnd = [r for n, r in d["mixes"].items() if n.startswith("random")]
    kept = [r for n, r in d["mixes"].items() if r["expect"] == "clean"]
    out.append((f"{len(rnd)} random mixes: {sum(len(r['predicted']) for r in rnd)} predicted corners flagged, "
                f"no other marker; rule kept ({len(kept)}): "
                f"{sum(r['klayout']['total'] + (r['magic'] or {}).get('total', 0) for r in kept)} markers",
                not any(r["problems"] for r in rnd + kept)))
    for pr in d["problems"]:
        if not any(pr.startswith(n + ":") for n in d["mixes"]):
            out.append((pr, False))
    return out


def _speccheck(build: Path) -> tuple[str, bool]:
    """build/speccheck.json from `make speccheck`: the flow's numbers against spec.yaml, and its
    damaged copies caught."""
    p = build / "speccheck.json"
    if not p.exists():
        return "did not run (no build/speccheck.json: run `make speccheck`)", False
    d = json.loads(p.read_text())
    probs, missed = d.get("problems", []), [k for k, v in d.get("damaged", {}).items() if not v]
    if probs or missed:
        return "; ".join(probs[:3] + [f"damaged copy not caught: {k}" for k in missed]), False
    return f"matches spec.yaml; {len(d.get('damaged', {}))} damaged copies caught", True


def _reports_regen(build: Path) -> tuple[str, bool]:
    """build/reports/regen.json from `make reportcheck`: cheap reports remade and compared."""
    p = build / "reports" / "regen.json"
    if not p.exists():
        return "did not run (no build/reports/regen.json: run `make reportcheck`)", False
    d = json.loads(p.read_text())
    if d["problems"]:
        return f"{len(d['problems'])} problems: " + "; ".join(d["problems"][:2]), False
    return f"{d['compared']} files equal to what their commands make now", True


def _pytest(build: Path, tnames: list) -> tuple[str, bool]:
    p = build / "unit.xml"
    if not p.exists():
        return "did not run (no build/unit.xml: run `make unit`)", False
    gds = [signoff.libdir(t, build) / f"{t.library}.gds" for t in map(templates.load, tnames)]
    if any(g.exists() and g.stat().st_mtime > p.stat().st_mtime for g in gds):
        return "build/unit.xml is older than the build (pytest did not run on it)", False
    try:
        r = ET.parse(p).getroot()
        s = r if r.tag == "testsuite" else r.find("testsuite")
        n, f, e, sk = (int(s.get(k, 0)) for k in ("tests", "failures", "errors", "skipped"))
    except (ET.ParseError, AttributeError, ValueError) as ex:
        return f"unreadable build/unit.xml ({ex})", False
    # a skipped test is a check that did not run: the sign-off machine has every tool, so none may skip
    ok = n > 0 and f == 0 and e == 0 and sk == 0
    return f"{n - f - e - sk} passed, {f} failed, {e} errors, {sk} skipped ({s.get('time', '?')} s)", ok


def main() -> int:
    build = signoff.ROOT / "build"
    csv_path = signoff.ROOT / "reports" / "signoff.csv"
    general: list = []
    report_rc = signoff.report(build, csv_path, quiet=True, problems=general)
    rows = _rows(csv_path)
    tnames = [tn for tn in templates.names() if (signoff.libdir(templates.load(tn), build) / "gds").exists()]
    checks = [c for c in (list(signoff.COLUMNS) + list(signoff.LATER)) if c not in ("template", "cell")]
    checks += [c for c in (rows[0].keys() if rows else []) if c not in checks and c not in ("template", "cell")]
    out = [f"sign-off summary ({csv_path.relative_to(signoff.ROOT)}): clean cells per check"]
    out.append(f"{'':6}" + "".join(f"{ABBREV.get(c, c[:4]):>6}" for c in checks))
    groups: dict = {}        # (template, check, verdict) -> cells: one line per distinct problem
    for tn in tnames:
        mine = [r for r in rows if r["template"] == tn]
        line = f"{tn:6}"
        for c in checks:
            ok = sum(signoff.clean(_num(r.get(c, ""))) and r.get(c, "") != "" for r in mine)
            line += f"{('all' if ok == len(mine) else f'{ok}/{len(mine)}'):>6}"
            for r in mine:
                v = r.get(c, "")
                if v == "" or not signoff.clean(_num(v)):
                    groups.setdefault((tn, c, v or "not run"), []).append(r["cell"].split("__")[-1])
        out.append(line + f"   ({len(mine)} cells)")
    notes = [f"  {g}" for g in general]
    fails = [("sign-off report", g) for g in general]     # (what, measured): the unmet list's rows
    for (tn, c, v), cells in groups.items():
        who = "all cells" if len(cells) == len([r for r in rows if r["template"] == tn]) else " ".join(cells)
        notes.append(f"  {tn} {c}: {_cut(who, 40)}: {v}")
        fails.append((f"{tn} {c} ({who})", v))
    if notes:
        out.append(f"not clean ({len(notes)} distinct; every cell in {csv_path.name}):")
        out += [_cut(n, WIDTH) for n in notes[:10]]
        if len(notes) > 10:
            out.append(f"  ... {len(notes) - 10} more")
    # damage: one line per class, one column per template
    dmg, probs = {}, []
    for tn in tnames:
        d, p = _damage(templates.load(tn), build)
        dmg[tn] = d
        probs += p
    from .damage import expected_classes
    from ..pnr import SLACK_PAIRS
    # the routed block's slack pairs are expected in routed_damage.json: a timing run that
    # stopped before them must not leave their rows out
    want = {tn: set(expected_classes(templates.load(tn))) | {f"routed: {k}" for k in SLACK_PAIRS} for tn in tnames}
    classes = sorted(set(k for tn in tnames for k in list(dmg[tn]) + list(want[tn])),
                     key=lambda k: (k.split(":")[0] if ":" in k else "", k))
    out.append(f"damage classes ({len(classes)}), caught by the check named:" + "".join(f"{tn:>12}" for tn in tnames))
    for k in classes:
        check = next((dmg[tn][k][1] for tn in tnames if k in dmg[tn]), "")
        marks = ""
        for tn in tnames:
            if k not in dmg[tn]:
                # a class this template does not have (the hd row exists on t272 only) is n/a
                mark = "DID NOT RUN" if k in want[tn] or k.startswith(("liberty", "routed", "spec")) else "n/a"
                if mark != "n/a":
                    fails.append((f"damage class {k.split('|')[0]} ({tn})", "did not run"))
            else:
                mark = "caught" if dmg[tn][k][0] else "NOT CAUGHT"
                if not dmg[tn][k][0]:
                    fails.append((f"damage class {k.split('|')[0]} ({tn})", "not caught"))
            marks += f"{mark:>12}"
        out.append(f"  {_cut(k.split('|')[0], 44):44} {_cut(check, 28):28}{marks}")
    for p in probs:
        out.append(f"  FAIL {_cut(p, WIDTH - 7)}")
        fails.append(("damage", p))
    for tn in tnames:
        v, ok = _views(templates.load(tn), build)
        out.append(f"views {tn}: {_cut(v, WIDTH - 12)}")
        if not ok:
            fails.append((f"committed views {tn}", v))
    for tn in tnames:
        for v, ok in _hdmix(templates.load(tn), build):
            out.append(f"hd mix {tn}: {_cut(v, WIDTH - 12)}")
            if not ok:
                fails.append((f"hd mix {tn} (make hdmix)", v))
    for tn in tnames:
        t = templates.load(tn)
        h = signoff.libdir(t, build) / "signoff" / "hyst.json"
        if not signoff.stale(t, build, h):
            for cell, d in json.loads(h.read_text()).items():
                if d.get("hysteresis_V") is None:
                    out.append(f"hysteresis {tn} {cell.split('__')[-1]}: FAIL {d.get('error', 'not measured')}")
                    fails.append((f"hysteresis {tn} {cell}", d.get("error", "not measured")))
                    continue
                out.append(f"hysteresis {tn} {cell.split('__')[-1]} (PEX, {d['corner']}, {d['vdd_V']} V): "
                           f"VT+ {d['vt_plus_V'] * 1e3:.1f} mV, VT- {d['vt_minus_V'] * 1e3:.1f} mV, "
                           f"{d['hysteresis_V'] * 1e3:.1f} mV >= {d['bound_V'] * 1e3:.0f} mV: "
                           f"{'pass' if d['pass'] else 'FAIL'}")
    v, ok = _pytest(build, tnames)
    out.append(f"pytest: {v}")
    if not ok:
        fails.append(("pytest", v))
    v, ok = _speccheck(build)
    out.append(f"spec check: {_cut(v, WIDTH - 12)}")
    if not ok:
        fails.append(("spec check (make speccheck)", v))
    v, ok = _reports_regen(build)
    out.append(f"reports remade: {_cut(v, WIDTH - 16)}")
    if not ok:
        fails.append(("committed reports (make reportcheck)", v))
    # every failure above is a row of `fails`; the report's own verdict covers the CSV
    if report_rc and not fails:
        fails.append(("sign-off report", "FAIL"))
    (build / "signoff-fails.json").write_text(json.dumps(fails, indent=1) + "\n")
    # last, once the unmet list can be made from the rows above: this run's own reports
    # (signoff.csv, pnr.md, unmet.md) against the committed ones
    from . import reports
    probs = reports.committed()
    n = reports.count("sign-off")
    out.append(f"reports of this run: " + (f"{n} files equal to the committed ones" if not probs else
                                           _cut(f"{len(probs)} differ: {probs[0]}", WIDTH - 22)))
    out += [f"  {_cut(p, WIDTH - 2)}" for p in probs[1:4]]
    if probs:
        fails.append(("sign-off reports differ from the committed ones", "; ".join(probs)))
        (build / "signoff-fails.json").write_text(json.dumps(fails, indent=1) + "\n")
    rc = 1 if fails else 0
    out.append(f"sign-off: {'PASS' if rc == 0 else 'FAIL'}")
    print("\n".join(out))
    return rc


def _num(v):
    """CSV cells are text; DRC counts compare as numbers."""
    try:
        return int(v)
    except (TypeError, ValueError):
        return v


if __name__ == "__main__":
    sys.exit(main())
