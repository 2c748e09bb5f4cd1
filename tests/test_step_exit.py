"""Each single sign-off step exits non-zero when its step is not clean and 0 when it is.

Every step runs as `python -m ostrack.verify.<step> -t t272 --build <tmp>` (what `make drc`,
`lvs`, `pex`, `damage`, `viewcheck` and `kitxor` call) on a small library generated into a
pytest tmp folder: once as built, once with one cell broken for that step. The libraries hold
only the cells a step needs, so the whole file stays well under a minute on 2 cores.
"""
from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from ostrack import build, templates
from ostrack.verify import damage

ROOT = Path(__file__).resolve().parents[1]
T = templates.load("t272")
quiet = lambda *_: None  # noqa: E731


def _name(key: str) -> str:
    return T.cell_name(*key.rsplit("_", 1))


def _lib(tmp: Path, keys: list, broken: str | None = None, fn=None, *args) -> Path:
    """A build folder holding library t272 with `keys`; with `fn`, cell `broken` damaged by
    fn(ly, cell, *args) in the library GDS (the one every step reads)."""
    build.build_library(T, tmp, keys, log=quiet)
    if fn is not None:
        g = tmp / T.library / f"{T.library}.gds"
        ly = db.Layout()
        ly.read(str(g))
        fn(ly, ly.cell(_name(broken)), *args)
        ly.write(str(g))
    return tmp


def _step(module: str, *args) -> subprocess.CompletedProcess:
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", f"ostrack.verify.{module}", *map(str, args)],
                          capture_output=True, text=True, env=env, cwd=ROOT, timeout=600)


def _rc(r: subprocess.CompletedProcess) -> int:
    assert "Traceback" not in r.stderr, r.stderr[-2000:]
    return r.returncode


@pytest.mark.parametrize("broken", [False, True], ids=["met1_at_m1.2", "met1_one_step_past_m1.2"])
def test_drc(tmp_path, broken):
    """A met1 box at m1.2 under the rail is clean; one grid step closer, the step exits 1."""
    b = _lib(tmp_path, ["inv_1", "tap_1"], "inv_1", damage.box_below_rail, "met1", int(broken))
    r = _step("signoff", "drc", "-t", "t272", "--build", b, "-j", "2")
    assert _rc(r) == (1 if broken else 0), r.stdout[-2000:]


@pytest.mark.parametrize("broken", [False, True], ids=["clean", "pin_label_removed"])
def test_lvs(tmp_path, broken):
    b = _lib(tmp_path, ["inv_1", "nand2_1"], "inv_1", damage.remove_label if broken else None, "A")
    r = _step("signoff", "lvs", "-t", "t272", "--build", b)
    assert _rc(r) == (1 if broken else 0), r.stdout[-2000:]


@pytest.mark.parametrize("broken", [False, True], ids=["clean", "fill_rail_strap"])
def test_pex(tmp_path, broken):
    b = _lib(tmp_path, ["fill_1"], "fill_1", damage.rail_strap if broken else None)
    r = _step("pex", "-t", "t272", "--build", b)
    assert _rc(r) == (1 if broken else 0), r.stdout[-2000:]
    last = r.stdout.strip().splitlines()[-1]
    assert (f"tt {_name('fill_1')}" in last) if broken else last.endswith("clean"), last


@pytest.mark.parametrize("broken", [False, True], ids=["clean", "kit_inv_1_copy"])
def test_kitxor(tmp_path, broken):
    b = _lib(tmp_path, ["inv_1"])
    if broken:                      # our inv_1 replaced by a copy of the kit's under our name
        g = b / T.library / f"{T.library}.gds"
        ly = db.Layout()
        ly.read(str(g))
        ly.delete_cell(ly.cell(_name("inv_1")).cell_index())
        damage.kit_copy(ly, _name("inv_1"), "sky130_fd_sc_hd__inv_1")
        ly.write(str(g))
    r = _step("lookalike", "-t", "t272", "--build", b)
    assert _rc(r) == (1 if broken else 0), r.stdout[-2000:]


@pytest.mark.parametrize("broken", [False, True], ids=["clean", "lef_pin_moved"])
def test_viewcheck(tmp_path, broken):
    """The whole library (the committed views hold every cell), its rebuilt LEF damaged."""
    b = _lib(tmp_path, None)
    if broken:
        p = b / T.library / "lef" / f"{T.library}.lef"
        p.write_text(damage.move_first_pin_rect(p.read_text(), 0.5))
    r = _step("viewcheck", "-t", "t272", "--build", b)
    assert _rc(r) == (1 if broken else 0), r.stdout[-2000:]


@pytest.mark.parametrize("broken", [False, True], ids=["caught", "control_fails"])
def test_damage(tmp_path, broken):
    """One damage class: caught on a clean library; not caught when the undamaged control
    itself fails (inv_1 already lacks its A label), which must fail the run."""
    b = _lib(tmp_path, ["inv_1"], "inv_1", damage.remove_label if broken else None, "A")
    r = _step("damage", "-t", "t272", "--build", b, "--case", "pin_label_removed")
    assert _rc(r) == (1 if broken else 0), r.stdout[-2000:]
    assert not (b / T.library / "signoff" / "damage.json").exists()    # a subset saves nothing


def test_damage_unknown_class(tmp_path):
    b = _lib(tmp_path, ["inv_1"])
    r = _step("damage", "-t", "t272", "--build", b, "--case", "nokit")
    assert _rc(r) == 2 and "unknown damage class nokit" in r.stderr


def test_damage_missing_class_fails(tmp_path, monkeypatch, capsys):
    """A full run that does not report every expected class fails even if all it ran passed."""
    b = _lib(tmp_path, ["inv_1"])
    monkeypatch.setattr(damage, "run", lambda t, build, log=print, only=None: {
        "pin_label_removed": dict(check="netgen lvs", cell="inv_1", caught=True, detail="")})
    assert damage.main(["-t", "t272", "--build", str(b)]) == 1
    assert "not caught" in capsys.readouterr().out
