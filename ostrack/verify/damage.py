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


def move_pin_li1(lef: str, macro: str, pin: str, dx_um: float) -> str:
    """Shift every li1 RECT of one macro's pin sideways by dx (e.g. half a track pitch)."""
    out, in_mac, in_pin, layer, n = [], False, False, None, 0
    for ln in lef.splitlines():
        w = ln.split()
        if w[:2] == ["MACRO", macro]:
            in_mac = True
        elif in_mac and w[:2] == ["END", macro]:
            in_mac = False
        elif in_mac and w[:2] == ["PIN", pin]:
            in_pin = True
        elif in_pin and w[:2] == ["END", pin]:
            in_pin = False
        elif in_pin and w[:1] == ["LAYER"]:
            layer = w[1]
        elif in_pin and layer == "li1" and w[:1] == ["RECT"]:
            x1, y1, x2, y2 = map(float, w[1:5])
            ln = ln[:ln.index("RECT")] + f"RECT {x1+dx_um:.3f} {y1:.3f} {x2+dx_um:.3f} {y2:.3f} ;"
            n += 1
        out.append(ln)
    if not n:
        raise ValueError(f"{macro}: pin {pin} has no li1 RECT to move")
    return "\n".join(out) + "\n"


def swap_labels(ly, c, a: str, b: str):
    """Exchange two pin labels in the layout (an asymmetric cell's inputs swapped)."""
    for s_ in c.shapes(_layer(ly, "li1.label")).each():
        if s_.is_text() and s_.text_string in (a, b):
            s_.text_string = b if s_.text_string == a else a


def cut_inner_node(ly, c):
    """Open the uncontacted series node of a stack: cut the diffusion between two gates."""
    diff, poly = db.Region(c.shapes(_layer(ly, "diff"))), db.Region(c.shapes(_layer(ly, "poly")))
    gates = sorted((p.bbox() for p in (diff & poly).each()), key=lambda b: (b.bottom, b.left))
    for g1, g2 in zip(gates, gates[1:]):
        gap = db.Box(g1.right, g1.bottom, g2.left, g1.top)
        if g1.bottom == g2.bottom and g2.left > g1.right and (db.Region(gap) & db.Region(
                c.shapes(_layer(ly, "licon1")))).is_empty():
            cut = db.Box(gap.left + 40, gap.bottom - 10, gap.right - 40, gap.top + 10)
            r = diff - db.Region(cut)
            c.shapes(_layer(ly, "diff")).clear()
            c.shapes(_layer(ly, "diff")).insert(r)
            return
    raise ValueError(f"{c.name}: no uncontacted node between two gates")


def swapped_schematic(key: str, a: str, b: str, where: Path) -> Path:
    """A copy of the schematic directory with two nets exchanged in one cell's body."""
    where.mkdir(parents=True, exist_ok=True)
    for f in signoff.SCHEMATICS.glob("*.cdl"):
        shutil.copy(f, where / f.name)
    src = (signoff.SCHEMATICS / f"{key}.cdl").read_text().splitlines()
    out = []
    for ln in src:
        if ln.strip() and not ln.lstrip().startswith(("*", ".")):
            w = ln.split()
            w = [b if x == a else a if x == b else x for x in w]
            ln = " ".join(w)
        out.append(ln)
    (where / f"{key}.cdl").write_text("\n".join(out) + "\n")
    return where


def noop(ly, c):
    pass


# (tag, check, cell key, damage, args)
CASES = [
    ("met1_spacing_cut", "drc", "inv_1", spacing_cut, ("met1", "m1.2")),
    ("li1_spacing_cut", "drc", "inv_1", spacing_cut, ("li1", "li.3")),
    ("pin_label_removed", "lvs", "inv_1", remove_label, ("A",)),
    ("lone_contact_removed", "lvs", "nand2_1", remove_lone_contact, ("B",)),
    ("aoi21_A1_B1_labels_swapped", "lvs", "a21oi_1", swap_labels, ("A1", "B1")),
    ("aoi21_A1_B1_schematic_swapped", "lvs_sch", "a21oi_1", noop, ("A1", "B1")),
    ("nand2_inner_node_cut", "lvs", "nand2_1", cut_inner_node, ()),
]


def pex_cases(t, build, tmp: Path) -> dict:
    from ..views import netlists
    from . import pex
    key = "nand2_1"
    name = t.cell_name(*key.rsplit("_", 1))
    out = {}

    def bench(tag, gds, vfile):
        r = pex.run(t, tmp / tag, corners=("tt",), vfile=vfile, gds=gds, names={name: key},
                    jobs=1, log=lambda *_: None)
        return r["tt"][name]
    ly, c = _copy_cell(t, build, key)
    good = tmp / "pex_good.gds"
    ly.write(str(good))
    vgood = tmp / "good.v"
    vgood.write_text(netlists.verilog(t, [key]))
    ctl = bench("pex_control", good, vgood)
    cut_inner_node(ly, c)
    bad = tmp / "pex_cut.gds"
    ly.write(str(bad))
    got = bench("pex_cut", bad, vgood)
    out["nand2_inner_node_cut_pex"] = dict(check="pex vs verilog", cell=key,
                                           caught=ctl == "pass" and got != "pass",
                                           detail=got if ctl == "pass" else f"control failed: {ctl}")
    vbad = tmp / "inverted.v"
    vbad.write_text(netlists.verilog(t, [key]).replace("assign Y = ~(A&B);", "assign Y = (A&B);"))
    if vbad.read_text() == vgood.read_text():
        raise ValueError("could not invert the nand2 model")
    got = bench("pex_inverted", good, vbad)
    out["verilog_model_inverted"] = dict(check="pex vs verilog", cell=key,
                                         caught=ctl == "pass" and got != "pass",
                                         detail=got if ctl == "pass" else f"control failed: {ctl}")
    return out


def run(t, build, log=print) -> dict:
    build = Path(build)
    res = {}
    tmp = Path(tempfile.mkdtemp(prefix=f"damage_{t.name}_", dir=signoff.libdir(t, build)))
    tapname = t.cell_name("tap", 1)

    def one(tag, check, key, fn, args):
        name = t.cell_name(*key.rsplit("_", 1))
        ly, c = _copy_cell(t, build, key)
        if check != "lvs_sch":
            fn(ly, c, *args)
        g = tmp / f"{tag}.gds"
        ly.write(str(g))
        if check == "drc":
            r = signoff.run_drc(t, tmp / tag, gds=g, names={name: key, tapname: "tap_1"},
                                log=lambda *_: None)
            got = {k.split(":")[1]: v["total"] for k, v in r.items() if k.startswith("CTX_TAPS")}
            return dict(check="magic+klayout drc", fail=all(v > 0 for v in got.values()),
                        clean=not any(got.values()), detail=got)
        sch = swapped_schematic(key, *args, tmp / f"{tag}_sch") if check == "lvs_sch" else None
        r = signoff.run_lvs(t, tmp / tag, gds=g, names={name: key}, log=lambda *_: None,
                            schematics=sch)[key]
        return dict(check="netgen lvs", fail=not r["match"], clean=r["match"], detail=r["result"])

    for tag, check, key, fn, args in CASES:
        # control first: the undamaged cell must pass the same check, else "caught" means nothing
        try:
            ctl = one(f"control_{tag}", check.replace("lvs_sch", "lvs"), key, noop, ())
            got = one(tag, check, key, fn, args)
        except (OSError, ValueError, RuntimeError) as e:
            res[tag] = dict(check=check, cell=key, caught=False, detail=f"could not run: {e}")
            continue
        caught = ctl["clean"] and got["fail"]
        detail = got["detail"] if ctl["clean"] else f"control failed: {ctl['detail']}"
        res[tag] = dict(check=got["check"], cell=key, caught=caught, detail=detail)
    # PEX bench (extracted netlist against the Verilog model, tt): an opened inner node and
    # an inverted model must each fail it, with an undamaged control passing
    res.update(pex_cases(t, build, tmp))
    # LEF pin moved off its shape
    lef = (signoff.libdir(t, build) / "lef" / f"{t.library}.lef").read_text()
    gds = signoff.libdir(t, build) / f"{t.library}.gds"
    probs = lefcheck.check(move_first_pin_rect(lef, dx_um=0.5), gds)
    clean = lefcheck.check(lef, gds)
    res["lef_pin_moved"] = dict(check="lef vs gds", caught=bool(probs) and not clean,
                                detail=(probs or clean)[:2])
    # a pin's li1 moved half a li1 x pitch off its track (li1 pins on tracks)
    cell = t.cell_name("inv", 1)
    off = lefcheck.off_track(move_pin_li1(lef, cell, "Y", t.tracks["li1"]["x"][1] / 2), t)
    ctl = lefcheck.off_track(lef, t)
    res["lef_pin_off_track"] = dict(check="lef li1 tracks", cell="inv_1",
                                    caught=not ctl and any(f"{cell}: pin Y " in p for p in off),
                                    detail=(off if not ctl else ["control failed"] + ctl)[:2])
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
