"""The P&R run against spec.yaml: what the routed block was timed with (the SDC OpenSTA
wrote back, its derates, the RC corner and OpenRCX rules of each timing corner, the Liberty
corner) must match the spec, and damaged copies of the run's record must not.

Needs `make pnr` (build/<lib>/signoff/timing.json of both templates); a missing file fails.
"""
import json
from pathlib import Path

import pytest

from ostrack import pnr, spec, templates
from ostrack.verify import speccheck

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
TEMPLATES = ("t272", "t408")


def _real(tn):
    t = templates.load(tn)
    p = pnr.timing_json(t, BUILD)
    assert p.exists(), f"{p} missing: run `make pnr` first"
    return t, p


def _copy(t, p, tmp_path):
    """The run's timing.json and its written SDCs copied into tmp_path (speccheck.copy_timing).
    Returns (record, path of the copied json)."""
    out, d = speccheck.copy_timing(p, tmp_path)
    return d, out


def _corner(d):
    c = speccheck.first_corner(d)
    assert c in d["corners"], f"timing corner {c} not in the run"
    return c


def _edit_sdc(d, pattern, repl):
    _corner(d)
    assert speccheck.edit_written_sdc(d, pattern, repl), f"damage did not apply: no match for {pattern!r}"


def _applied(fn):
    """A speccheck record damage that must apply."""
    def damage(d):
        _corner(d)
        assert fn(d), f"{fn.__name__} did not apply"
    return damage


def damage_output_load(d):
    load = float(spec.get("block.sdc.output_load_pf"))
    _edit_sdc(d, r"^(set_load -pin_load )\S+( \[get_ports \{alarm_hv\}\])", rf"\g<1>{2 * load:.6f}\g<2>")


def damage_liberty_corner(d):
    c = _corner(d)
    lib = Path(d["corners"][c]["liberty"][0])
    other = next(x for x in spec.get("liberty.core_corners") if x != c)
    d["corners"][c]["liberty"][0] = str(lib.with_name(lib.name.replace(c, other)))


def damage_corner_dropped(d):
    d["corners"].pop(_corner(d))


# damage -> a word the problem must contain (caught for the right reason)
DAMAGES = {
    "period_changed": (_applied(speccheck.damage_period), "period"),
    "late_derate_dropped": (_applied(speccheck.damage_derate), "set_timing_derate -late"),
    "rc_corner_swapped": (_applied(speccheck.damage_rc_swap), "RC corner"),
    "output_load_changed": (damage_output_load, "load"),
    "liberty_corner_swapped": (damage_liberty_corner, "Liberty"),
    "timing_corner_dropped": (damage_corner_dropped, "not timed"),
}


@pytest.mark.parametrize("tn", TEMPLATES)
def test_run_matches_spec(tn):
    t, p = _real(tn)
    assert pnr.spec_problems(t, BUILD) == []


@pytest.mark.parametrize("tn", TEMPLATES)
def test_undamaged_copy_matches(tn, tmp_path):
    """Control: the copy path itself must not create a problem."""
    t, p = _real(tn)
    _, out = _copy(t, p, tmp_path)
    assert pnr.spec_problems(t, BUILD, out) == []


@pytest.mark.parametrize("damage", sorted(DAMAGES))
@pytest.mark.parametrize("tn", TEMPLATES)
def test_damaged_copy_fails(tn, damage, tmp_path):
    t, p = _real(tn)
    d, out = _copy(t, p, tmp_path)
    fn, word = DAMAGES[damage]
    fn(d)
    speccheck.write_record(out, d)
    probs = pnr.spec_problems(t, BUILD, out)
    assert probs, f"{damage}: not caught"
    assert any(word in x for x in probs), f"{damage}: caught only as {probs}"


@pytest.mark.parametrize("tn", TEMPLATES)
def test_generated_sdc_is_the_spec(tn):
    """The SDC the flow read is the one pnr writes from the current spec."""
    t, p = _real(tn)
    d = json.loads(p.read_text())
    assert Path(d["sdc"]).read_text() == pnr.block_sdc(t)
    for r in d["corners"].values():
        assert r["sdc_read"] == d["sdc"]
