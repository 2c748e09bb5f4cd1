"""Issue 37, the output-level bound (bounds.swing_frac): behavioural cells whose levels sit one
step inside / one step past the bound, through the PEX judge (pex._judge) and the level-shifter
bench (lsbench.run_bench -> evaluate). Each pair must be caught, and a drifted bound must leave
a pair not caught (the pairs would show the drift). Needs ngspice, iverilog and $PDK_ROOT."""
from __future__ import annotations

import re

import pytest

from ostrack import lsbench as lb
from ostrack import spec, templates
from ostrack.verify import pex, signoff

T = "t272"


def _check(res: dict, classes) -> None:
    assert tuple(res) == tuple(classes)
    for cls, r in res.items():
        assert set(r) == {"check", "cell", "caught", "detail"}, cls
        assert r["caught"], f"{cls}: {r['detail']}"
        # the detail names both cases' measured levels and verdicts
        assert re.search(r"inside: .*-> (pass|PASS)", r["detail"]) and \
            re.search(r"past\b.*-> (fail|FAIL)", r["detail"]), r["detail"]


def _pex_pairs(tmp_path):
    return pex.level_pair_cases(templates.load(T), signoff.ROOT / "build", tmp_path)


def test_pex_level_pairs_caught(tmp_path):
    _check(_pex_pairs(tmp_path), pex.LEVEL_PAIR_CLASSES)


SF = float(spec.get("bounds.swing_frac"))
# the pair's step as a fraction of the logic rail (0.4 V); on VDDH (1.8 V) it is smaller
STEP = pex.LEVEL_PAIR_STEP_V / spec.corner(spec.get("bounds.pex.corner")[pex.LEVEL_PAIR_COL]).vpwr_v


# the judge's bound drifted: to 50 %, and two steps either way (the same decks: simulated once)
@pytest.mark.parametrize("drift", [0.5, SF - 2 * STEP, SF + 2 * STEP])
def test_pex_level_pairs_show_a_drifted_bound(tmp_path, monkeypatch, drift):
    monkeypatch.setattr(pex, "swing_frac", lambda: drift)
    res = _pex_pairs(tmp_path)
    assert not any(r["caught"] for r in res.values()), res


def test_ls_level_pairs_caught(tmp_path):
    _check(lb.level_pair_cases(tmp_path), lb.LEVEL_PAIR_CLASSES)


def test_ls_level_pairs_show_a_drifted_bound(tmp_path, monkeypatch):
    # one bench run, two drifts: the high bound at 50 % of VDDH, and a judge that reads period
    # 1's low level for period 2's (the period-2 comparison dropped)
    monkeypatch.setattr(lb, "PASS_HI", 0.5)
    judge = lb.evaluate
    monkeypatch.setattr(lb, "evaluate", lambda v, vddl: judge(dict(v, vx3=v.get("vx1")), vddl))
    res = lb.level_pair_cases(tmp_path)
    assert not any(r["caught"] for r in res.values()), res
