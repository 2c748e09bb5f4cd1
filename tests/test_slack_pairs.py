"""Issue 37, routed-block timing: the pairs' judge without a routed block. Slacks one step
inside/past the spec bounds fed to ostrack.pnr.slack_pair (which judges with corner_ok, the
sign-off's own function) are caught; a judge that drifted (side flipped, hold check off) or a
shift that did not land is not. The run on the routed block itself: `make pnr`
(routed_damage.json classes setup/hold_slack_just_past)."""
import pytest

from ostrack import pnr, spec

BASE = {"corner": "tt", "setup_ws_ns": 9220.966797, "hold_ws_ns": 22008.564453,
        "unannotated_drivers": 0, "partially_unannotated_drivers": 0, "check_setup": []}
ULP = pnr.sta_ulp_ns(float(spec.get("block.sdc.period_ns")))
STEP = pnr.STEP_ULPS * ULP


def _pair(cls, land=lambda tgt: tgt, judge=None, monkeypatch=None):
    kind, key, bound_key = pnr.SLACK_PAIRS[cls]
    if judge:
        monkeypatch.setattr(pnr, "corner_ok", judge)
    b = float(spec.get(bound_key))
    targets = {"inside": b + STEP, "past": b - STEP}
    runs = {w: dict(BASE, **{key: land(t)}, uncertainty_ns=BASE[key] - t) for w, t in targets.items()}
    return pnr.slack_pair(kind, key, bound_key, BASE, runs, targets, ULP)


def test_float32_step():
    # 60 us period: OpenSTA's float seconds move in 2^-38 s steps (3.6 ps); measured on t272
    assert ULP == pytest.approx(2 ** -38 * 1e9) and STEP > 2 * ULP - 1e-12


@pytest.mark.parametrize("cls", list(pnr.SLACK_PAIRS))
def test_pair_caught(cls):
    p = _pair(cls)
    assert p["caught"], p["detail"]
    assert p["slacks"]["past"] < p["bound"] <= p["slacks"]["inside"]


@pytest.mark.parametrize("cls", list(pnr.SLACK_PAIRS))
def test_at_the_bound_passes(cls):
    _, key, bound_key = pnr.SLACK_PAIRS[cls]
    assert pnr.corner_ok(dict(BASE, **{key: float(spec.get(bound_key))}))[0]


@pytest.mark.parametrize("cls", list(pnr.SLACK_PAIRS))
def test_drifted_judge_or_shift_not_caught(cls, monkeypatch):
    kind = pnr.SLACK_PAIRS[cls][0]
    real = pnr.corner_ok

    def flipped(r):                           # the bound read on the wrong side
        return (not real(r)[0], [f"{kind} slack flipped"])

    def check_off(r):                         # this side's slack rule switched off
        return real(dict(r, **{pnr.SLACK_PAIRS[cls][1]: 1.0}))
    assert not _pair(cls, judge=flipped, monkeypatch=monkeypatch)["caught"]
    assert not _pair(cls, judge=check_off, monkeypatch=monkeypatch)["caught"]
    monkeypatch.undo()
    # the uncertainty ignored (slack left at the base), or landed 2 ulps off
    assert not _pair(cls, land=lambda t: BASE[pnr.SLACK_PAIRS[cls][1]])["caught"]
    assert "NOT WHERE PLANTED" in _pair(cls, land=lambda t: t + 2 * ULP)["detail"]
