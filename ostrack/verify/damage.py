"""Damaged copies: each must be caught by the check we rely on for it.

    python -m ostrack.verify.damage -t t272     # writes build/<lib>/signoff/damage.json

A damage that passes its check means that check cannot fail: a defect of the sign-off.
"""
from __future__ import annotations

import argparse
import json
import shutil
import sys
import tempfile
from pathlib import Path

import klayout.db as db

from .. import cells as lib
from .. import templates
from ..tech import LAYERS, rule
from . import lefcheck, lvs, magic, signoff


def _copy_cell(t, build, key) -> tuple[db.Layout, db.Cell]:
    ly = db.Layout()
    ly.read(str(signoff.libdir(t, build) / f"{t.library}.gds"))
    return ly, ly.cell(t.cell_name(*key.rsplit("_", 1)))


def _layer(ly, name):
    return ly.layer(*LAYERS[name])


def spacing_cut(ly, c, layer_name: str, rule_name: str):
    """Grow the first non-rail shape on layer toward its neighbour: add a box closer than
    the rule (half the rule) to the VPWR rail of the same layer."""
    L = _layer(ly, layer_name)
    H = max(s.dbbox().top for s in c.shapes(L).each())
    railbot = min(s.dbbox().bottom for s in c.shapes(L).each() if s.dbbox().top >= H - 1e-6)
    d = rule(rule_name) / 2
    w = rule("li.1" if layer_name == "li1" else "m1.1") * 2
    x = c.dbbox().center().x
    c.shapes(L).insert(db.DBox(x - w / 2, railbot - d - w, x + w / 2, railbot - d))


def remove_label(ly, c, text: str):
    for ln in ("li1.label", "met1.label"):
        sh = c.shapes(_layer(ly, ln))
        for s in list(sh.each()):
            if s.is_text() and s.text_string == text:
                sh.erase(s)


def remove_lone_contact(ly, c, pin: str):
    """Remove the gate licon under the pin's label (the node's only contact)."""
    lab = [s for s in c.shapes(_layer(ly, "li1.label")).each() if s.is_text() and s.text_string == pin]
    if not lab:
        raise ValueError(f"{c.name}: no label {pin}")
    p = lab[0].dtext.trans.disp
    L = _layer(ly, "licon1")
    near = sorted(c.shapes(L).each(), key=lambda s: (s.dbox.center() - db.DPoint(p.x, p.y)).abs())
    c.shapes(L).erase(near[0])


def move_first_pin_rect(lef: str, dx_um: float) -> str:
    """Shift the first signal pin's first RECT sideways by dx (off its metal)."""
    out, done, in_sig = [], False, False
    for ln in lef.splitlines():
        w = ln.split()
        if w[:1] == ["USE"] and w[1:2] == ["SIGNAL"]:
            in_sig = True
        if in_sig and not done and w[:1] == ["RECT"]:
            x1, y1, x2, y2 = map(float, w[1:5])
            ln = ln[:ln.index("RECT")] + f"RECT {x1+dx_um:.3f} {y1:.3f} {x2+dx_um:.3f} {y2:.3f} ;"
            done = True
        out.append(ln)
    return "\n".join(out) + "\n"


def run(t, build, log=print) -> dict:
    build = Path(build)
    key = "inv_1"
    res = {}
    tmp = Path(tempfile.mkdtemp(prefix=f"damage_{t.name}_", dir=signoff.libdir(t, build)))
    name = t.cell_name(*key.rsplit("_", 1))
    tapname = t.cell_name("tap", 1)

    def noop(ly, c):
        pass

    def drc_case(tag, fn, *a):
        ly, c = _copy_cell(t, build, key)
        fn(ly, c, *a)
        g = tmp / f"{tag}.gds"
        ly.write(str(g))
        r = signoff.run_drc(t, tmp / tag, gds=g, names={name: key, tapname: "tap_1"}, log=lambda *_: None)
        got = {k.split(":")[1]: v["total"] for k, v in r.items() if k.startswith("CTX_TAPS")}
        res[tag] = dict(check="magic+klayout drc", caught=all(v > 0 for v in got.values()), detail=got)
        return got

    def lvs_case(tag, fn, *a):
        ly, c = _copy_cell(t, build, key)
        fn(ly, c, *a)
        g = tmp / f"{tag}.gds"
        ly.write(str(g))
        r = signoff.run_lvs(t, tmp / tag, gds=g, names={name: key}, log=lambda *_: None)
        res[tag] = dict(check="netgen lvs", caught=not r[key]["match"], detail=r[key]["result"])
        return r[key]["match"]

    # controls: the undamaged copy must pass the same checks, or "caught" means nothing
    drc_ok = not any(drc_case("control_drc", noop).values())
    lvs_ok = lvs_case("control_lvs", noop)
    del res["control_drc"], res["control_lvs"]
    drc_case("met1_spacing_cut", spacing_cut, "met1", "m1.2")
    drc_case("li1_spacing_cut", spacing_cut, "li1", "li.3")
    lvs_case("pin_label_removed", remove_label, "A")
    lvs_case("lone_contact_removed", remove_lone_contact, "A")
    # LEF pin moved off its shape
    lef = (signoff.libdir(t, build) / "lef" / f"{t.library}.lef").read_text()
    bad = move_first_pin_rect(lef, dx_um=0.5)
    probs = lefcheck.check(bad, signoff.libdir(t, build) / f"{t.library}.gds")
    clean = lefcheck.check(lef, signoff.libdir(t, build) / f"{t.library}.gds")
    res["lef_pin_moved"] = dict(check="lef vs gds", caught=bool(probs) and not clean, detail=probs[:2])
    for v in res.values():
        if v["check"] == "netgen lvs" and not lvs_ok or v["check"].endswith("drc") and not drc_ok:
            v["caught"] = False
            v["detail"] = f"control failed: the undamaged cell does not pass ({v['detail']})"
    for k, v in res.items():
        log(f"[damage] {t.name} {k}: {'caught' if v['caught'] else 'NOT CAUGHT'} by {v['check']} ({v['detail']})")
    shutil.rmtree(tmp, ignore_errors=True)
    return res


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("-t", "--template", required=True)
    ap.add_argument("--build", default=str(signoff.ROOT / "build"))
    a = ap.parse_args(argv)
    t = templates.load(a.template)
    r = run(t, Path(a.build))
    signoff.save(t, Path(a.build), "damage", r)
    return 0


if __name__ == "__main__":
    sys.exit(main())
