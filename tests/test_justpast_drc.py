"""Just past / just inside pairs of the DRC gate (issue 37, ostrack/verify/damage.py PAIRS).

`make damage` runs each pair through both decks; here the geometry itself is checked without
the decks: in the context the pair is judged in, the inside case has no shape closer (or
narrower) than the kit rule, the past case has one, and none closer than the rule less one
grid step, so it is exactly one step past. And the shared case c-justpast-drc: its added box is
the box the li1 pair draws (same size, same distance to the VPWR rail); tests/test_shared_cases.py
holds the copy of its README to the shared one.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db
import pytest

from ostrack import templates
from ostrack.tech import GRID_UM, LAYERS, rule
from ostrack.verify import damage, signoff

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
CASE = Path(__file__).parent / "fixtures" / "c-justpast-drc"
SHARED = ROOT.parent / "shared" / "cases" / "c-justpast-drc"
CTX = {"drc": "TAPS", "drc_abut": "ARRAY", "drc_hd": "HD"}


def _violations(gds: Path, top: str, layer: str, rule_name: str, limit: float) -> int:
    """Edge pairs of `layer` in context `top` closer (spacing rules) or narrower (width
    rules) than `limit`, on the merged, flattened layer."""
    ly = db.Layout()
    ly.read(str(gds))
    r = db.Region(db.RecursiveShapeIterator(ly, ly.cell(top), ly.layer(*LAYERS[layer]))).merged()
    d = round(limit / ly.dbu)
    width = rule_name in (damage.RULES[layer][0],)
    return (r.width_check(d) if width else r.space_check(d)).count()


# the hd row exists where the template has the kit's site (t272 only): its pair is not made elsewhere
RUNS = [(tn, p) for tn in ("t272", "t408") for p in damage.PAIRS if p[1].startswith("drc")
        and (p[1] != "drc_hd" or damage.contexts.hd_row_applies(templates.load(tn)))]


@pytest.mark.parametrize("tn,pair", RUNS, ids=[f"{tn}-{p[0]}" for tn, p in RUNS])
def test_pair_is_one_grid_step_past(tn, pair, tmp_path):
    tag, check, key, fn, args, cargs, rname = pair
    t = templates.load(tn)
    layer = "li1" if rname.startswith("li") else "met1"
    name, tap = t.cell_name(*key.rsplit("_", 1)), t.cell_name("tap", "1")
    got = {}
    for what, a in (("inside", cargs), ("past", args)):
        ly, c = damage._copy_cell(t, BUILD, key)
        fn(ly, c, *a)
        g = tmp_path / f"{what}.gds"
        ly.write(str(g))
        path, _, _ = signoff.build_contexts(t, tmp_path / what, g, {name: key, tap: "tap_1"})
        top = f"CTX_{CTX[check]}_{t.name}"
        got[what] = (_violations(path, top, layer, rname, rule(rname)),
                     _violations(path, top, layer, rname, rule(rname) - GRID_UM))
    assert got["inside"] == (0, 0), got
    assert got["past"][0] > 0 and got["past"][1] == 0, got


def test_li1_pair_draws_the_case_box():
    """The box the shared case added to inv_1 (its li1 minus the built cell's) and the box the
    li1 spacing pair adds: same width and height, same distance under the VPWR rail."""
    t = templates.load("t272")
    name = t.cell_name("inv", "1")

    def added(ly, c):
        base, _ = damage._copy_cell(t, BUILD, "inv_1")
        L = ly.layer(*LAYERS["li1"])
        r = db.Region(c.shapes(L)).merged() - db.Region(base.cell(name).shapes(base.layer(*LAYERS["li1"]))).merged()
        assert r.count() == 1, [str(p) for p in r.each()]
        return r.bbox().to_dtype(ly.dbu)

    for v, steps in (("165", 1), ("170", 0)):
        ly = db.Layout()
        ly.read(str(SHARED / f"inv1_li1_{v}.gds"))
        case = added(ly, ly.cell(name))
        ly2, c2 = damage._copy_cell(t, BUILD, "inv_1")
        damage.box_below_rail(ly2, c2, "li1", steps)
        ours = added(ly2, c2)
        rail = damage.vpwr_rail(ly2, c2, "li1")
        assert (round(case.width(), 3), round(case.height(), 3)) == (round(ours.width(), 3), round(ours.height(), 3))
        assert round(rail.bottom - case.top, 3) == round(rail.bottom - ours.top, 3) == int(v) / 1000


def test_a_failure_for_another_rule_is_not_the_pair():
    """drc_result counts a pair's past case only when both decks name the pair's rule."""
    per = {"TAPS": {"magic": {"Local interconnect width < 0.17um (li.1)": 1}, "klayout": {"li.1": 1}},
           "ARRAY": {"magic": {}, "klayout": {}}, "HD": {}}
    assert not damage.drc_result("drc", per, "li.3")["fail"]
    assert damage.drc_result("drc", per, "li.1")["fail"]
    per["TAPS"]["magic"] = {"Metal1 spacing < 0.14um (met1.2)": 2}
    per["TAPS"]["klayout"] = {"m1.2": 1}
    assert damage.drc_result("drc", per, "m1.2")["fail"]
    per["TAPS"]["klayout"] = {}
    assert not damage.drc_result("drc", per, "m1.2")["fail"]
