"""The kit look-alike check: a kit cell renamed into our library, the same moved 5 nm with a
shape added, a kit inv_1 stretched to the t408 height, the shared case c-xor-veto (one layer
redrawn) and a copy with everything above its transistors removed are each found; our cells
are not; a rails-only fill is not judged, and says so."""

import math
import re

import klayout.db as db
import pytest

from ostrack import build, templates
from ostrack.verify import damage, lookalike, signoff

NAND = "sky130_fd_sc_hd__nand2_1"
OURS = ["inv_1", "nand2_1", "tap_1", "fill_2"]


@pytest.fixture(scope="module")
def ours(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("lookalike")
    t = templates.load("t272")
    build.build_library(t, tmp, OURS, log=lambda *_: None)
    return t, tmp / "ostrack_t272" / "ostrack_t272.gds"


def _with_copies(gds, out, copies):
    ly = db.Layout()
    ly.read(str(gds))
    for name, (kit_cell, fn) in copies.items():
        c = damage.kit_copy(ly, name, kit_cell)
        if fn:
            fn(ly, c)
    ly.write(str(out))
    return out


def test_copies_are_caught_and_ours_pass(ours, tmp_path):
    t, gds = ours
    copies = {"ostrack_t272__inv_9": ("sky130_fd_sc_hd__inv_1", None),
              "ostrack_t272__nand2_9": (NAND, lambda ly, c: damage.shift_and_add(ly, c, 0.005)),
              "ostrack_t272__inv_8": ("sky130_fd_sc_hd__inv_1",
                                      lambda ly, c: damage.stretch_rows(ly, c, 4.08))}
    bad = _with_copies(gds, tmp_path / "bad.gds", copies)
    ours_ = [t.cell_name(*k.rsplit("_", 1)) for k in OURS if not k.startswith("fill")]
    r = lookalike.compare_detail(bad, ours_ + list(copies), row_um=t.height)
    assert r["ostrack_t272__inv_9"]["lookalike"] and r["ostrack_t272__inv_9"]["closest"] == "sky130_fd_sc_hd__inv_1"
    assert max(r["ostrack_t272__inv_9"]["score"][L] or 0 for L in lookalike.XOR_LAYERS) == 0
    assert r["ostrack_t272__inv_9"]["rule"] == "every layer"
    shifted = r["ostrack_t272__nand2_9"]
    assert shifted["lookalike"] and shifted["closest"] == NAND
    # corners aligned (no move), the 5 nm copy is inside the bound on its own: XOR, not equality
    ly, kit = db.Layout(), db.Layout()
    ly.read(str(bad))
    kit.read(str(lookalike.kit_gds()))
    corner = lookalike.score(lookalike.rows(ly, ly.cell("ostrack_t272__nand2_9"), t.height)[1],
                             lookalike.rows(kit, kit.cell(NAND), 2.72)[1])
    assert 0 < lookalike.likeness(corner)[0] < lookalike.lookalike_max(), corner
    assert r["ostrack_t272__inv_8"]["lookalike"] and r["ostrack_t272__inv_8"]["closest"] == "sky130_fd_sc_hd__inv_1"
    for n in ours_:
        assert not r[n]["lookalike"], r[n]
        assert r[n]["candidates"] > 0            # compared with kit cells of its width, not vacuous
        assert r[n]["likeness"] >= 2 * lookalike.lookalike_max(), r[n]     # not near the bound
    assert lookalike.compare(bad, ["ostrack_t272__inv_9"])["ostrack_t272__inv_9"].startswith("fail: looks like")


def test_shared_case_c_xor_veto(ours, tmp_path):
    """The case's recipe: nand2_1 flattened and renamed, its li1 removed (nand2_6) or an li1
    box added (nand2_7); diff, poly and met1 are the kit's, so both are look-alikes."""
    t, gds = ours
    copies = {"ostrack_t272__nand2_5": (NAND, None),
              "ostrack_t272__nand2_6": (NAND, lambda ly, c: damage.remove_layers(ly, c, ["li1"])),
              "ostrack_t272__nand2_7": (NAND, damage.add_li1_box)}
    g = _with_copies(gds, tmp_path / "veto.gds", copies)
    r = lookalike.compare_detail(g, list(copies), row_um=t.height)
    for n in copies:
        assert r[n]["lookalike"] and r[n]["closest"] == NAND, (n, r[n])
    # the planted layer does differ: the catch is not because the damage failed to apply
    assert r["ostrack_t272__nand2_6"]["score"]["li1"] == 1.0
    assert r["ostrack_t272__nand2_7"]["score"]["li1"] > lookalike.lookalike_max()
    # the brief's XOR (diffusion, poly, met1) is empty for both, as the case says
    for n in ("ostrack_t272__nand2_6", "ostrack_t272__nand2_7"):
        assert all(not r[n]["score"][L] for L in ("diff", "poly", "met1")), r[n]


@pytest.mark.parametrize("kit_cell", [NAND, "sky130_fd_sc_hd__a21oi_1"])
def test_no_single_redrawn_layer_clears_a_copy(ours, tmp_path, kit_cell):
    """Each layer the kit cell draws, removed on its own; and every layer above the
    transistors removed together: every one is still a look-alike."""
    t, gds = ours
    ly = db.Layout()
    ly.read(str(lookalike.kit_gds()))
    kc = ly.cell(kit_cell)
    drawn = [L for L in lookalike.XOR_LAYERS
             if not db.Region(db.RecursiveShapeIterator(ly, kc, ly.layer(*damage.LAYERS[L]))).is_empty()]
    assert {"diff", "poly", "licon1", "li1"} <= set(drawn)
    copies = {f"ostrack_t272__x_{i}": (kit_cell, (lambda L: lambda ly_, c: damage.remove_layers(ly_, c, [L]))(L))
              for i, L in enumerate(drawn)}
    copies["ostrack_t272__x_wiring"] = (kit_cell, lambda ly_, c: damage.remove_layers(ly_, c, damage.WIRING))
    g = _with_copies(gds, tmp_path / "one.gds", copies)
    r = lookalike.compare_detail(g, list(copies), row_um=t.height)
    for n, d in r.items():
        assert d["lookalike"] and d["closest"] == kit_cell, (n, d)
    assert r["ostrack_t272__x_wiring"]["rule"].startswith("transistors")


@pytest.mark.parametrize("dx,dy", [(0.05, 0.0), (-0.23, 0.0), (0.0, 0.05), (0.1, -0.03)])
def test_a_copy_moved_inside_its_boundary_is_found(ours, tmp_path, dx, dy):
    """Corner-aligned XOR alone loses a copy moved by 15 nm (poly 15 %); the check also aligns
    the boxes around the transistors."""
    t, gds = ours
    copies = {"ostrack_t272__x_1": (NAND, lambda ly, c: damage.move_shapes(ly, c, dx, dy)),
              "ostrack_t272__x_2": ("sky130_fd_sc_hd__a21oi_1", lambda ly, c: damage.move_shapes(ly, c, dx, dy))}
    g = _with_copies(gds, tmp_path / "moved.gds", copies)
    r = lookalike.compare_detail(g, list(copies), row_um=t.height)
    for n, (kc, _) in copies.items():
        assert r[n]["lookalike"] and r[n]["closest"] == kc and "moved" in r[n]["how"], r[n]


def test_the_limit_the_readme_states(ours, tmp_path):
    """A copy whose transistors differ (poly removed) AND one more layer (li1) is not found:
    README ('kit look-alike check') says so; this holds that sentence true."""
    t, gds = ours
    copies = {"ostrack_t272__x_1": (NAND, lambda ly, c: damage.remove_layers(ly, c, ["poly", "li1"]))}
    g = _with_copies(gds, tmp_path / "two.gds", copies)
    assert not lookalike.compare_detail(g, list(copies), row_um=t.height)["ostrack_t272__x_1"]["lookalike"]


@pytest.mark.parametrize("scores,rule", [
    ({"diff": 0.0, "poly": 0.0, "li1": 1.0, "met1": 1.0, "licon1": 1.0}, "transistors"),
    ({"diff": 1.0, "poly": 0.0, "li1": 0.0, "licon1": 0.0}, "all but one layer"),
    ({"tap": 0.0, "li1": 0.0}, "every layer"),
])
def test_each_rule_one_step_each_side_of_the_bound(scores, rule):
    """Every rule of likeness() at the bound minus and plus 0.001: a look-alike just inside,
    not one just past (each score that decides is moved, the others are kept)."""
    b = lookalike.lookalike_max()
    for dv, alike in ((-0.001, True), (+0.001, False)):
        s = {L: (b + dv if v == 0.0 else v) for L, v in scores.items()}
        s.update({L: None for L in lookalike.XOR_LAYERS if L not in s})
        v, why = lookalike.likeness(s)
        assert why.startswith(rule) and (v < b) == alike, (s, v, why)


def test_rails_only_is_not_judged_and_says_so(ours, tmp_path):
    t, gds = ours
    n = t.cell_name("fill", 2)
    d = lookalike.compare_detail(gds, [n], row_um=t.height)[n]
    assert d["judged"] is False and not d["lookalike"]
    assert "rails only" in d["how"] and "sky130_fd_sc_hd__fill_2" in d["how"]
    assert signoff.na_reason("kit_xor", t, "fill_2")          # the column's n/a is allowed there
    assert not signoff.na_reason("kit_xor", t, "tap_1")       # and nowhere else
    # a planted shape makes a fill a judged cell (it is no longer rails only)
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(n)
    b = damage.cell_box(ly, c)
    c.shapes(ly.layer(*damage.LAYERS["poly"])).insert(db.DBox(b.left + 0.2, 1.0, b.left + 0.35, 1.5))
    ly.write(str(tmp_path / "f.gds"))
    d = lookalike.compare_detail(tmp_path / "f.gds", [n], row_um=t.height)[n]
    assert d["judged"] and d["closest"]


def test_stretched_copy_is_taller_and_banding_restores_it(tmp_path):
    ly = db.Layout()
    c = damage.kit_copy(ly, "x", "sky130_fd_sc_hd__inv_1")
    damage.stretch_rows(ly, c, 4.08)
    assert abs(damage.cell_box(ly, c).height() - 4.08) < 1e-6
    kit = db.Layout()
    kit.read(str(lookalike.kit_gds()))
    W, mine = lookalike.rows(ly, c, 4.08)
    _, ref = lookalike.rows(kit, kit.cell("sky130_fd_sc_hd__inv_1"), 2.72)
    assert all((v or 0) == 0 for v in lookalike.score(mine, ref).values())
    # the same copy without the row banding differs: the check is not blind to height
    full = db.Region(db.RecursiveShapeIterator(ly, c, ly.layer(66, 20)))
    kfull = db.Region(db.RecursiveShapeIterator(kit, kit.cell("sky130_fd_sc_hd__inv_1"), kit.layer(66, 20)))
    assert not (full ^ kfull).is_empty()


def test_pairs_at_the_bound(tmp_path, monkeypatch):
    """Issue 37: each pair's copy one 5 x 5 nm square inside the look-alike region is flagged,
    the one at/one square outside is not, at the planted likeness and rule; a drifted bound
    (read 10x, or 1-3 squares low), the transistors rule, the move or the mirror search
    switched off is caught by a pair."""
    t = templates.load("t272")
    r = lookalike.pair_cases(t, None, tmp_path)
    assert set(r) == set(lookalike.PAIR_CLASSES)
    for k, v in r.items():
        assert v["caught"], (k, v["detail"])
        assert "NOT WHERE PLANTED" not in v["detail"]
    b = lookalike.lookalike_max()
    for drift in (10 * b, b - 3e-5):          # a tolerance read 10x; the bound 1-3 squares low
        monkeypatch.setattr(lookalike, "lookalike_max", lambda d=drift: d)
        assert not all(v["caught"] for v in lookalike.pair_cases(t, None, tmp_path).values()), drift
    monkeypatch.undo()

    def no_transistor_rule(s):                # likeness() with its transistors rule switched off
        drawn = sorted((v for v in s.values() if v is not None), reverse=True)
        return min((drawn[0], "every layer"), (drawn[1], "all but one layer"))
    monkeypatch.setattr(lookalike, "likeness", no_transistor_rule)
    r = lookalike.pair_cases(t, None, tmp_path)
    assert not r["kit_xor_transistors_added_pair"]["caught"] and r["kit_xor_all_but_one_added_pair"]["caught"]
    monkeypatch.undo()
    monkeypatch.setattr(lookalike, "_offsets", lambda a, b: [(0, 0)])      # the move search off
    r = lookalike.pair_cases(t, None, tmp_path)
    assert not r["kit_xor_moved_pair"]["caught"] and r["kit_xor_mirrored_pair"]["caught"]
    monkeypatch.undo()
    monkeypatch.setattr(lookalike, "_mirror", lambda row, W: row)          # the mirror search off
    r = lookalike.pair_cases(t, None, tmp_path)
    assert not r["kit_xor_mirrored_pair"]["caught"] and r["kit_xor_moved_pair"]["caught"]


# ---- the brief's own XOR (issue 54) -------------------------------------------------------------
# The brief: "a KLayout XOR of diffusion, poly and first metal finds no cell equal to a kit cell".
# The check judges on more layers; what the brief's three alone find is measured beside it, and
# the README names every cell of ours they find alike a kit cell.
ROOT = lookalike.signoff.ROOT
TAPS = ("sky130_fd_sc_hd__tap_1", "sky130_fd_sc_hd__tapvpwrvgnd_1")


def test_tap_is_alike_on_the_briefs_layers_and_the_verdict_says_so(ours):
    """Issue 54's input: t272 tap_1 against the kit's tap cells, diffusion (tap) 1.4 %, no poly,
    met1 the rails: alike there, told apart only on licon1 and li1."""
    t, gds = ours
    n = t.cell_name("tap", 1)
    others = {k: t.cell_name(*k.rsplit("_", 1)) for k in ("inv_1", "nand2_1")}
    r = lookalike.compare_detail(gds, [n, *others.values()], row_um=t.height)     # one read of the kit
    d = r[n]
    b = d["brief"]
    assert not d["lookalike"] and d["judged"]
    assert b["alike"] and b["closest"] in TAPS and b["apart"] == ["licon1", "li1"], b
    assert 0 < b["score"]["diffusion"] < 0.02 and b["score"]["poly"] is None and b["score"]["met1"] is None, b
    v = lookalike.verdict(d)
    assert v.startswith("pass") and "ALIKE" in v and "told apart only on licon1, li1" in v, v
    # inv_1 and nand2_1 are not: their closest kit cell on the three layers is far past the bound
    for k, m in others.items():
        e = r[m]["brief"]
        assert not e["alike"] and e["likeness"] >= 2 * lookalike.lookalike_max(), (k, e)


def test_a_kit_tap_with_licon1_and_li1_redrawn_passes_and_is_named(ours, tmp_path):
    """README ('The tap cell'): a kit tap with licon1 and li1 redrawn passes the check as our tap
    does; the brief's XOR finds it, and the run names it. The copy as it is fails."""
    t, gds = ours
    copies = {"ostrack_t272__tapx_1": (TAPS[1], lambda ly, c: damage.remove_layers(ly, c, ["licon1", "li1"])),
              "ostrack_t272__tapx_2": (TAPS[1], None)}
    g = _with_copies(gds, tmp_path / "taps.gds", copies)
    r = lookalike.compare_detail(g, list(copies), row_um=t.height)
    redrawn, plain = r["ostrack_t272__tapx_1"], r["ostrack_t272__tapx_2"]
    assert not redrawn["lookalike"] and redrawn["score"]["licon1"] == 1.0 and redrawn["score"]["li1"] == 1.0
    assert redrawn["brief"]["alike"] and redrawn["brief"]["score"]["diffusion"] == 0.0
    assert lookalike.brief_alike(r) == list(copies)
    assert plain["lookalike"] and plain["closest"] == TAPS[1]


def test_brief_alike_one_step_each_side_of_the_bound():
    b = lookalike.lookalike_max()
    for dv, alike in ((-0.001, True), (+0.001, False)):
        for s in ({"diffusion": b + dv, "poly": None, "met1": None},
                  {"diffusion": 0.0, "poly": b + dv, "met1": 0.01},
                  {"diffusion": 0.0, "poly": 0.0, "met1": b + dv}):
            assert (lookalike.brief_likeness(s) < b) == alike, s
    assert lookalike.brief_likeness({"diffusion": None, "poly": None, "met1": None}) == 0.0  # both empty: equal


def _built(tname):
    t = templates.load(tname)
    build = ROOT / "build"
    gds = signoff.libdir(t, build) / f"{t.library}.gds"
    assert gds.is_file(), f"{gds}: run `make build` first"
    return t, lookalike.compare_detail(gds, list(signoff.cell_keys(t, build)), row_um=t.height)


@pytest.fixture(scope="module")
def both():
    return {tn: _built(tn) for tn in ("t272", "t408")}


def _readme_section():
    text = (ROOT / "README.md").read_text()
    s = text[text.index("### The kit look-alike check"):]
    return s[:s.index("\n### ", 4)]


def test_readme_names_every_cell_the_briefs_xor_finds_alike(both):
    """The README's 'What it cannot judge or find' list names exactly the cells of ours that the
    brief's XOR alone finds alike a kit cell, on either template (a cell added to that set, or
    left in the list after it leaves, fails)."""
    from ostrack.cells import CELLS
    sec = _readme_section()
    block = sec[sec.index("What it cannot judge or find"):]
    # each item names its cells in the brackets after its bold title: "- **Title** (a, b, c):"
    heads = re.findall(r"^- \*\*[^*]+\*\* \(([^)]*)\)", block, re.M)
    named = {w for h in heads for w in re.split(r"[,\s]+", h) if w in CELLS}
    found = {n.split("__", 1)[1]
             for t, det in both.values() for n in lookalike.brief_alike(det)}
    assert found == {"tap_1", "fill_1", "fill_2", "fill_4"}, found
    assert named == found, (named, found)


def test_readme_likeness_figures_are_the_checks(both):
    sec = " ".join(_readme_section().split())
    lk = {tn: {n.split("__", 1)[1]: d for n, d in det.items() if d.get("likeness") is not None}
          for tn, (t, det) in both.items()}
    m = re.search(r"tiehi_1's: (\d+) % on t272 and (\d+) % on t408", sec)
    assert m, "README: the tiehi_1 sentence"
    for tn, v in zip(("t272", "t408"), m.groups()):
        low = min(lk[tn].values(), key=lambda d: d["likeness"])
        assert low is lk[tn]["tiehi_1"] and round(100 * low["likeness"]) == int(v), (tn, low)
        assert low["rule"].startswith("transistors")
    m = re.search(r"tap_1's is (\d+) % on both templates \(the all-but-one rule", sec)
    assert m and all(round(100 * lk[tn]["tap_1"]["likeness"]) == int(m.group(1))
                     and lk[tn]["tap_1"]["rule"] == "all but one layer" for tn in lk), m
    # the tap item's figures: its diffusion against the kit's taps, and the two layers that pass it
    m = re.search(r"Its tap diffusion is within ([\d.]+) % of theirs.*?passes it on licon1 \((\d+) %\) "
                  r"and li1 \((\d+) %\) alone", sec)
    assert m, "README: the tap cell's figures"
    for tn, (t, det) in both.items():
        d = det[t.cell_name("tap", 1)]
        assert round(100 * d["brief"]["score"]["diffusion"], 1) == float(m.group(1)), d["brief"]
        assert (round(100 * d["score"]["licon1"]), round(100 * d["score"]["li1"])) == tuple(map(int, m.groups()[1:])), d
    m = re.search(r"Every other judged cell's is ([\d.]+) % or more, each on the transistors rule", sec)
    assert m, "README: the other cells' sentence"
    rest = [d for tn in lk for k, d in lk[tn].items() if k not in ("tiehi_1", "tap_1")]
    low = min(d["likeness"] for d in rest)
    assert math.floor(1000 * low) / 10 == float(m.group(1)), low
    assert all(d["rule"].startswith("transistors") for d in rest)
