"""c-lib-limits (issue 38): no load a Liberty file allows drives a transition it forbids.

Every committed file keeps the rule (ostrack/verify/liblimits.py); the case's rows come back when
the output limits are put back to the top of the load index (what c509d44 wrote); each file's
just-past pairs are caught, and a judge that drifted (a factor 2, min for max, the pin's limit
ignored, the tightness bound off) leaves a pair not caught; the writer (char.pin_max_capacitance)
and the judge agree on random tables; the independent bench's limit point and bound.
"""
from __future__ import annotations

import random
import re
from pathlib import Path

import pytest

from ostrack import char
from ostrack import spec as pspec
from ostrack.verify import libindep, liblimits

ROOT = Path(__file__).resolve().parents[1]
FILES = sorted(ROOT.glob("libs/*/lib/*.lib"))
CASE = Path(__file__).parent / "fixtures" / "c-lib-limits"
TIGHT = float(pspec.get("bounds.lib_limits.tight_rel"))


def _case_rows() -> list[tuple[str, str, str, float]]:
    """(file, cell, pin, ratio) of the case's table."""
    out = []
    for ln in (CASE / "README.md").read_text().splitlines():
        m = re.match(r"\| (\S+\.lib) \| (\w+) (\w+)\b.*\| ([\d.]+) \|$", ln)
        if m:
            out.append((m.group(1), m.group(2), m.group(3), float(m.group(4))))
    return out


def test_files_are_there():
    assert len(FILES) == 12 and len(_case_rows()) == 7


@pytest.mark.parametrize("f", FILES, ids=lambda p: p.name)
def test_every_committed_file_keeps_the_rule(f):
    probs, rows = liblimits.problems(f)
    assert probs == [] and rows, probs
    assert all(r["worst_ns"] <= r["max_transition_ns"] for r in rows)


def _at_top(text: str) -> str:
    """Every output pin's max_capacitance put back to the top of its load index (c509d44)."""
    lib = liblimits.read_text(text)
    for p in lib.pins:
        text = liblimits.plant_cap(text, p.cell, p.pin, min(t.loads[-1] for t in p.tables))
    return text


@pytest.mark.parametrize("tn", ["t272", "t408"])
def test_the_case_comes_back_at_the_old_limits(tn, tmp_path):
    rows = _case_rows()
    for name in sorted({r[0] for r in rows}):
        f = ROOT / "libs" / f"ostrack_{tn}" / "lib" / name.replace("t272", tn)
        q = tmp_path / f.name
        q.write_text(_at_top(f.read_text()))
        probs, got = liblimits.problems(q)
        want = {(c, p): r for n, c, p, r in rows if n == name}
        bad = {(x["cell"].split("__")[-1], x["pin"]): x["ratio"] for x in got if x["ratio"] > 1}
        assert set(bad) == set(want), (f.name, bad)
        for k, r in want.items():
            assert bad[k] == pytest.approx(r, rel=0.03), (f.name, k, bad[k], r)
        assert len(probs) == len(want) and all("over max_transition" in m for _c, m in probs)


@pytest.mark.parametrize("f", FILES, ids=lambda p: p.name)
def test_pairs_are_caught_on_every_file(f, tmp_path):
    ctl, vals = liblimits.pairs(f, tmp_path, log=lambda *_: None)
    assert ctl and all(c for _w, c in ctl), [v for v in vals if not v["caught"]]
    kinds = {v["kind"] for v in vals}
    below = any(r["max_capacitance_pf"] < r["load_top_pf"] for r in liblimits.problems(f)[1])
    assert kinds == ({"entry", "cap crossing", "cap tight"} if below else {"entry", "cap top"})
    for v in vals:      # one step each side of the bound, nothing else
        assert v["past"] != v["inside"]


def _drifted(monkeypatch, how: str):
    worst0, judge0 = liblimits.worst, liblimits.judge
    if how == "factor 2":
        monkeypatch.setattr(liblimits, "worst", lambda t, c, m: (lambda w: (w[0] / 2, *w[1:]))(worst0(t, c, m)))
    elif how == "min for max":
        def w_min(tables, cap, mt):
            vals = [worst0([liblimits.Table(t.label, t.slews, t.loads, [r])], cap, mt) for t in tables for r in t.rows]
            return min(vals)
        monkeypatch.setattr(liblimits, "worst", w_min)
    elif how == "pin limit ignored":
        monkeypatch.setattr(liblimits, "worst", lambda t, c, m: worst0(t, min(x.loads[0] for x in t), m))
    elif how == "tightness off":
        monkeypatch.setattr(liblimits, "judge", lambda lib, tight=None: judge0(lib, 1e9))


@pytest.mark.parametrize("how", ["factor 2", "min for max", "pin limit ignored", "tightness off"])
def test_a_drifted_judge_leaves_a_pair_not_caught(how, monkeypatch, tmp_path):
    f = next(x for x in FILES if "ss_n40C" in x.name)
    _drifted(monkeypatch, how)
    ctl, _vals = liblimits.pairs(f, tmp_path, log=lambda *_: None)
    assert not all(c for _w, c in ctl), how


def _table(rng, slews, loads, scale):
    rows = []
    for s in slews:
        a = scale * rng.uniform(0.05, 0.5) + 0.1 * s
        b = scale * rng.uniform(5, 80)
        rows.append([a + b * l * (1 + 0.3 * rng.random() * l / loads[-1]) for l in loads])
    return rows


def test_writer_and_judge_agree_on_random_tables():
    rng = random.Random(38)
    slews = [10.0 * 1.5 ** k for k in range(7)]
    loads = [0.0005 * 1.6 ** k for k in range(9)]
    mt = slews[-1]
    n_below = 0
    for _ in range(300):
        tabs = [(f"A->Y {k}", _table(rng, slews, loads, mt)) for k in liblimits.KINDS]
        try:
            mc = char.pin_max_capacitance(tabs, slews, loads, mt)
        except ValueError as e:
            assert "no max_capacitance fits" in str(e)
            continue
        pin = liblimits.Pin("c", "Y", mc, [liblimits.Table(n, slews, loads, r) for n, r in tabs])
        lib = liblimits.Lib("x.lib", mt, loads[-1], [pin])
        assert liblimits.judge(lib, TIGHT)[0] == [], (mc, tabs)
        if mc < loads[-1]:
            n_below += 1
            assert liblimits.worst(pin.tables, mc * (1 + TIGHT), mt)[0] > mt
            assert len(f"{mc:.6g}".replace("0.", "").lstrip("0").rstrip("0")) <= 3
    assert n_below > 50


def test_pin_max_capacitance_values():
    slews, loads = [1.0, 2.0], [0.0, 1.0, 2.0]
    # crossing of 3 at load 1.5 on row 1 (2 -> 4), row 0 never crosses
    tabs = [("A->Y rise_transition", [[0.5, 1.0, 1.5], [1.0, 2.0, 4.0]])]
    assert char.pin_max_capacitance(tabs, slews, loads, 3.0) == 1.5
    assert char.pin_max_capacitance(tabs, slews, loads, 5.0) == 2.0          # the top: no crossing
    assert char.pin_max_capacitance(tabs, slews, loads, 2.99) == 1.49        # 1.495 rounded down
    with pytest.raises(ValueError, match=r"A->Y rise_transition is 1 ns at input slew 2 ns and the smallest load"):
        char.pin_max_capacitance(tabs, slews, loads, 0.9)


I1 = [float(k) for k in range(1, 12)]
I2 = [0.1 * k for k in range(1, 12)]


def _cell(mc, mt):
    """An 11x11 cell whose transition is 10 x load (ns, pF), 5 % more on the first slew row."""
    rows = [[10.0 * l * (1.05 if i == 0 else 1.0) for l in I2] for i in range(len(I1))]
    t = (I1, I2, rows)
    return libindep.LibCell("c", "tt", "tt", 27.0, {"VPWR": 0.4, "VGND": 0.0}, {"A": "VPWR"}, {"Y": "!A"},
                            {("A", "Y"): {"sense": "negative_unate", "rise_transition": t, "fall_transition": t}},
                            {("A", "Y")}, {}, {}, None, {"Y": (mc, mt)})


def test_the_bench_limit_point_and_bound():
    i, j, s, l = libindep.limit_points(_cell(0.35, 3.675))["Y"]
    # the first row is the largest; 0.35 pF lies half way between 0.3 and 0.4 (index 2 and 3)
    assert (i, s, l) == (0, 1.0, 0.35) and j == pytest.approx(2.5)
    b = libindep.bounds()

    def judged(tr, mc=0.35):
        c = _cell(mc, 3.675)
        pt = libindep.limit_points(c)["Y"]
        e = libindep.Edge("A", "Y", (), pt[:2], pt[2], pt[3], True)
        sim = libindep.Sim("c", [{"A": 0}, {"A": 1}], [{"Y": 1}, {"Y": 0}], [(0.0, 0.0)] * 2, 0.0,
                           {e: {"transition": tr, "delay": 1.0, "energy": 0.0, "charge": 0.0}}, [])
        return [x for x in libindep.compare(c, sim, "t", b)[0] if "max_capacitance" in x]
    tol, mt = b["tol"], 3.675
    assert judged(mt * (1 + tol) * 1.001) and not judged(mt * (1 + tol) * 0.999)
    assert judged(mt * (1 - tol) * 0.999) and not judged(mt * (1 - tol) * 1.001)
    # at the top of the load index the limit may be loose
    assert not judged(1.0, mc=I2[-1])


@pytest.mark.parametrize("f", FILES, ids=lambda p: p.name)
def test_committed_limits_are_the_writers(f):
    """Each output's max_capacitance in the committed file is what char.pin_max_capacitance
    makes of the file's own tables (the file is what `make char` writes today)."""
    lib = liblimits.read(f)
    for p in lib.pins:
        t0 = p.tables[0]
        want = char.pin_max_capacitance([(t.label, t.rows) for t in p.tables], t0.slews, t0.loads, lib.max_tr)
        assert p.max_cap == float(char._f(want)), (p.cell, p.pin, p.max_cap, want)


@pytest.mark.parametrize("name", ["ostrack_t272__tt_027C_0v40.lib", "ostrack_t408__ss_n40C_0v40.lib"])
def test_spec_problems_pin_limit_at_the_spec(name, tmp_path):
    """spec_problems holds an output's max_capacitance to (0, liberty.limits max_capacitance_pf]:
    one step over the spec's is named, the spec's itself is not (that bound's pair)."""
    from ostrack import libchar
    f = next(x for x in FILES if x.name == name)
    corner = libchar.parse_header(f.read_text())["corner"]
    mc = float(char.limits(corner)["max_capacitance_pf"])
    p = liblimits.read(f).pins[0]
    got = {}
    for how, v in (("past", mc * (1 + 1e-4)), ("inside", mc)):
        q = tmp_path / how / f.name
        q.parent.mkdir()
        q.write_text(liblimits.plant_cap(f.read_text(), p.cell, p.pin, v))
        got[how] = [x for x in libchar.spec_problems(q) if "max_capacitance" in x]
    assert got["past"] and all(f"cell {p.cell} pin {p.pin} max_capacitance" in x for x in got["past"]), got
    assert got["inside"] == []
