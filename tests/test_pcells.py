"""PCells (ostrack/pcells.py): a below-rule parameter raises a RuleError naming the value and
the rule and leaves the target cell empty, called directly or through the registered
KLayout library; FETs that share a diffusion abut DRC-clean (KLayout deck and Magic, both
shown to catch a bad arrangement); the macro in klayout/ registers the library `ostrack` in a
KLayout started with KLAYOUT_PATH."""
from __future__ import annotations

import os
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from ostrack import pcells as pc
from ostrack.tech import LAYERS, RuleError

ROOT = Path(__file__).resolve().parents[1]
PLVT = "sky130_fd_pr__pfet_01v8_lvt"
PHVT = "sky130_fd_pr__pfet_01v8_hvt"
NLVT = "sky130_fd_pr__nfet_01v8_lvt"


def _new():
    ly = db.Layout()
    ly.dbu = 0.001
    return ly, ly.create_cell("x")


def _nshapes(ly: db.Layout, c: db.Cell) -> int:
    """Shapes on drawing layers (not KLayout's own PCell error layer)."""
    return sum(c.shapes(li).size() for li in ly.layer_indexes() if li != ly.error_layer())


# (what, call on a fresh cell, words the message must hold: the value and the rule)
BAD = {
    "fet_w": (lambda c: pc.fet(c, w_um=0.3), ["W = 0.3", "difftap.2"]),
    "fet_l": (lambda c: pc.fet(c, l_um=0.1), ["L = 0.1", "poly.1a"]),
    "fet_lvt_pfet_l": (lambda c: pc.fet(c, PLVT, l_um=0.15), ["L = 0.15", "poly.1b"]),
    "fet_w_off_grid": (lambda c: pc.fet(c, w_um=0.421), ["0.421", "grid"]),
    "fet_fingers_0": (lambda c: pc.fet(c, fingers=0), ["fingers = 0", "at least 1"]),
    "fet_fingers_float": (lambda c: pc.fet(c, fingers=1.5), ["fingers = 1.5", "whole number"]),
    "fet_gate_left": (lambda c: pc.fet(c, gate_contact="left"), ["'left'", "top, bottom, none"]),
    "fet_device": (lambda c: pc.fet(c, "nfet"), ["unknown device 'nfet'"]),
    "fet_shared_both_one_finger": (lambda c: pc.fet(c, share_left=True, share_right=True), ["li.3"]),
    "fet_share_not_bool": (lambda c: pc.fet(c, share_left="yes"), ["share_left = 'yes'"]),
    "fet_x0_off_grid": (lambda c: pc.fet(c, x0_um=0.001), ["x0 = 0.001", "grid"]),
    "ptap_area": (lambda c: pc.tap(c, "p", 0, 0, 0.41), ["0.0697 um^2", "psd.10b"]),
    "ntap_area": (lambda c: pc.tap(c, "n", 0, 0, 0.41), ["0.0697 um^2", "nsd.10b"]),
    "tap_kind": (lambda c: pc.tap(c, "x", 0, 0, 0.53), ["tap kind = 'x'"]),
    "tap_upside_down": (lambda c: pc.tap(c, "p", 0, 0.53, 0), ["y_hi = 0", "not above"]),
    "contact_row_short": (lambda c: pc.contact_row(c, 0, 0, 0.28), ["0.280 um", "licon.5c"]),
    "contact_row_base": (lambda c: pc.contact_row(c, 0, 0, 0.65, base="met1"), ["'met1'"]),
    "rail_met1": (lambda c: pc.rail(c, 0, 0, 0.46, 0.05, 0.17, 0.46), ["0.05", "m1.1"]),
    "rail_met1_mcon": (lambda c: pc.rail(c, 0, 0, 0.46, 0.2, 0.17, 0.46), ["0.2", "m1.4"]),
    "rail_li1": (lambda c: pc.rail(c, 0, 0, 0.46, 0.48, 0.1, 0.46), ["0.1", "li.1"]),
    "rail_mcon_pitch": (lambda c: pc.rail(c, 0, 0, 0.46, 0.48, 0.17, 0.3), ["0.3", "ct.2"]),
    "rail_mcon_pitch_grid": (lambda c: pc.rail(c, 0, 0, 0.92, 0.48, 0.17, 0.465), ["0.2325", "grid"]),
    "rail_met1_area": (lambda c: pc.rail(c, 0, 0, 0.15, 0.48, 0.17, 0.46, li1=False), ["0.0720 um^2", "m1.6"]),
    "rail_reversed": (lambda c: pc.rail(c, 0, 0.46, 0, 0.48, 0.17, 0.46), ["x2 = 0", "x1 = 0.46"]),
}


@pytest.mark.parametrize("case", list(BAD))
def test_below_rule_draws_nothing(case):
    call, words = BAD[case]
    ly, c = _new()
    with pytest.raises(RuleError) as e:
        call(c)
    for w in words:
        assert w in str(e.value), (w, str(e.value))
    assert _nshapes(ly, c) == 0, f"{case}: {_nshapes(ly, c)} shapes left in the cell"


def test_valid_calls_draw():
    """The same functions with rule-clean values do draw (the empty-cell check can fail)."""
    for call in (lambda c: pc.fet(c, gate_contact="top"),
                 lambda c: pc.tap(c, "p", 0, 0, 0.415), lambda c: pc.contact_row(c, 0, 0, 0.29),
                 lambda c: pc.rail(c, 0, 0, 0.46, 0.48, 0.17, 0.46)):
        ly, c = _new()
        call(c)
        assert _nshapes(ly, c) > 0


# ---------------------------------------------------------------------------- library
@pytest.fixture(scope="module")
def lib():
    return pc.register_library("ostrack_test")


def _variant(lib, name: str, params: dict):
    ly, top = _new()
    cid = ly.add_pcell_variant(lib, lib.layout().pcell_id(name), params)
    top.insert(db.CellInstArray(cid, db.Trans()))
    return ly, ly.cell(cid)


@pytest.mark.parametrize("name,params,rule", [
    ("fet", {"w_um": 0.3}, "difftap.2"), ("fet", {"gate_contact": "left"}, "top, bottom, none"),
    ("fet", {"fingers": 1, "share_left": True, "share_right": True}, "li.3"),
    ("tap", {"kind": "n", "length_um": 0.41}, "nsd.10b"), ("contact_row", {"length_um": 0.28}, "licon.5c"),
    ("rail", {"met1_width_um": 0.05}, "m1.1"), ("rail", {"mcon_pitch_um": 0.3}, "ct.2")])
def test_library_variant_below_rule_is_empty(lib, name, params, rule):
    ly, c = _variant(lib, name, params)
    assert _nshapes(ly, c) == 0
    err = " ".join(s.text.string for s in c.shapes(ly.error_layer()).each() if s.is_text())
    assert "RuleError" in err and rule in err, err


def _region(ly, c, name):
    return db.Region(c.begin_shapes_rec(ly.layer(*LAYERS[name])))


def test_library_variant_matches_function(lib):
    """A library FET and rail are the functions' drawings (no geometry of their own)."""
    for name, params, draw in (
            ("fet", {"device": PHVT, "w_um": 0.84, "fingers": 3, "gate_contact": "bottom",
                     "share_left": True},
             lambda c: pc.fet(c, PHVT, 0.84, 0.15, 3, gate_contact="bottom", share_left=True)),
            ("rail", {"width_um": 1.38}, lambda c: pc.rail(c, 0, 0, 1.38, 0.48, 0.17, 0.46))):
        ly, v = _variant(lib, name, params)
        ly2, c = _new()
        draw(c)
        assert _nshapes(ly, v) > 0
        for n in ("diff", "poly", "licon1", "li1", "mcon", "met1", "nwell", "psdm", "hvtp"):
            assert (_region(ly, v, n) ^ _region(ly2, c, n)).is_empty(), (name, n)


# ---------------------------------------------------------------------------- shared diffusion
def _pair(c, a: dict, b: dict, x: float = 0.0):
    """FET A at x, FET B with its x0 on A's last S/D column."""
    ga = pc.fet(c, x0_um=x, **a)
    gb = pc.fet(c, x0_um=ga.sd_x[-1], **b)
    return ga, gb


def test_share_left_only_drops_the_first_contact_column():
    ly, plain = _new()
    pc.fet(plain, w_um=0.65, fingers=2, gate_contact="none")
    shared = ly.create_cell("s")
    g = pc.fet(shared, w_um=0.65, fingers=2, gate_contact="none", share_left=True)
    for n in ("diff", "poly", "nsdm"):
        assert (_region(ly, plain, n) ^ _region(ly, shared, n)).is_empty(), n
    for n in ("licon1", "li1"):
        gone = _region(ly, plain, n) - _region(ly, shared, n)
        assert not gone.is_empty() and (_region(ly, shared, n) - _region(ly, plain, n)).is_empty()
        bb = gone.bbox()
        assert abs((bb.left + bb.right) / 2 * ly.dbu - g.sd_x[0]) < 1e-6, n   # the first column


def test_abutted_fets_share_one_diffusion_and_one_contact_column():
    ly, c = _new()
    ga, gb = _pair(c, dict(w_um=0.65, fingers=2), dict(w_um=0.65, fingers=2, share_left=True))
    diff = _region(ly, c, "diff").merged()
    assert diff.count() == 1                      # one diffusion
    xs = sorted({round((p.bbox().left + p.bbox().right) / 2 * ly.dbu, 3)
                 for p in (_region(ly, c, "licon1") & diff).each()})
    assert xs == sorted(set(ga.sd_x) | set(gb.sd_x))     # shared column contacted once
    assert len(xs) == len(ga.sd_x) + len(gb.sd_x) - 1


def _layout_for_drc(path: Path) -> tuple[Path, list, list]:
    """Stand-alone FETs of every device and side, and abutted pairs, one per cell; and the
    known-bad arrangement (three one-finger FETs with pads on one side: poly.2)."""
    ly = db.Layout()
    ly.dbu = 0.001
    good, bad = [], []

    def cell(n):
        c = ly.create_cell(n)
        good.append(c)
        return c
    for d in ("sky130_fd_pr__nfet_01v8", NLVT, "sky130_fd_pr__pfet_01v8", PHVT, PLVT):
        for side in ("top", "bottom", "none"):
            for w, nf in ((0.42, 1), (0.65, 3)):
                pc.fet(cell(f"f_{d[14:]}_{side}_{nf}"), d, w, 0.35 if d == PLVT else 0.15, nf,
                       gate_contact=side)
    pairs = {
        "p_top_bottom": (dict(), dict(gate_contact="bottom", share_left=True)),
        "p_same_side": (dict(), dict(share_left=True)),
        "p_nf2": (dict(fingers=2), dict(fingers=2, share_left=True)),
        "p_right": (dict(share_right=True), dict()),
        "p_uncontacted": (dict(share_right=True), dict(share_left=True)),
        "p_pfet": (dict(device=PHVT), dict(device=PHVT, gate_contact="bottom", share_left=True)),
        "p_lvt_long": (dict(device=NLVT, w_um=0.65, l_um=0.5), dict(device=NLVT, w_um=0.65, l_um=0.5,
                                                                     fingers=3, share_left=True)),
    }
    for n, (a, b) in pairs.items():
        _pair(cell(n), a, b)
    c = ly.create_cell("bad_chain")
    bad.append(c)
    g = pc.fet(c)
    g = pc.fet(c, x0_um=g.sd_x[-1], share_left=True)
    pc.fet(c, x0_um=g.sd_x[-1], share_left=True)
    top = ly.create_cell("TOP")
    for i, k in enumerate(good + bad):
        top.insert(db.DCellInstArray(k.cell_index(), db.DTrans(db.DVector(8.0 * i, 0))))
    ly.write(str(path))
    return path, [k.name for k in good], [k.name for k in bad]


def test_fets_and_shared_pairs_pass_the_kit_decks(tmp_path):
    from ostrack.verify import kdrc, magic
    gds, good, bad = _layout_for_drc(tmp_path / "fets.gds")
    r = kdrc.drc(gds, "TOP", tmp_path / "k")
    cells = {}
    for _, rule, cell in r["boxes"]:
        cells.setdefault(cell, set()).add(rule)
    assert set(cells) == set(bad), cells              # every good cell clean, the bad one caught
    assert "poly.2" in cells["bad_chain"]
    # Magic drc(full), cell by cell: a lone device has no tap, so nwell.4 and LU.2/LU.3 are
    # the only findings possible on a clean one; the bad chain shows poly.2
    lone = ("nwell.4", "LU.2", "LU.3")
    for n in ["f_pfet_01v8_hvt_top_1", "f_pfet_01v8_lvt_bottom_3", "f_nfet_01v8_top_1", "p_pfet",
              "p_top_bottom", "p_same_side", "p_uncontacted", "bad_chain"]:
        rules = magic.drc(gds, n, tmp_path / "m")["rules"]
        other = [k for k in rules if not any(f"({x})" in k for x in lone)]
        if n == "bad_chain":
            assert any("(poly.2)" in k for k in other), rules
        else:
            assert not other, (n, rules)


# ---------------------------------------------------------------------------- KLayout macro
CHECK = """
import pya
lib = pya.Library.library_by_name("ostrack")
print("LIB", lib is not None)
if lib is not None:
    print("PCELLS", " ".join(sorted(lib.layout().pcell_names())))
    ly = pya.Layout()
    c = ly.create_cell("fet", "ostrack", {"w_um": 0.84, "fingers": 2, "share_left": True})
    print("FET", c is not None and not c.dbbox().empty())
"""


def _klayout(tmp_path, **env_extra) -> str:
    script = tmp_path / "check.py"
    script.write_text(CHECK)
    env = {k: v for k, v in os.environ.items() if k not in ("OSTRACK_ROOT", "KLAYOUT_PYTHONPATH")}
    env.update(KLAYOUT_PATH=str(ROOT / "klayout"), HOME=str(tmp_path), **env_extra)
    r = subprocess.run(["klayout", "-zz", "-r", str(script)], capture_output=True, text=True,
                       env=env, cwd=tmp_path, timeout=300)
    return r.stdout + r.stderr


def test_macro_registers_library(tmp_path):
    out = _klayout(tmp_path)
    assert "LIB True" in out, out
    assert "PCELLS contact_row fet rail tap" in out, out
    assert "FET True" in out, out


def test_macro_without_yaml_says_why(tmp_path):
    """KLayout's Python without PyYAML: one line saying so, no library (and the check
    above does see a missing library)."""
    fake = tmp_path / "noyaml" / "yaml"
    fake.mkdir(parents=True)
    (fake / "__init__.py").write_text('raise ModuleNotFoundError("No module named yaml", name="yaml")\n')
    out = _klayout(tmp_path, KLAYOUT_PYTHONPATH=str(fake.parent))
    assert "ostrack PCells: not registered" in out and "yaml" in out, out
    assert "LIB False" in out, out
