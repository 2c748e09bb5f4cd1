"""Issue 37: every plain bound of the PEX sign-off (Schmitt hysteresis, tie outputs, fill
current, tap tie resistance) has a case one step past it that fails and one step inside that
passes, judged by the gate's own function (pex.plain_pair_cases); a drifted bound (the gate
reading a value in the wrong unit) leaves its pair not caught. Needs the built t272 library
(`make` before `make test`)."""
from pathlib import Path

import pytest

from ostrack import templates
from ostrack.verify import pex

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def t():
    return templates.load("t272")


@pytest.fixture(scope="module")
def pairs(t, tmp_path_factory):
    return pex.plain_pair_cases(t, ROOT / "build", tmp_path_factory.mktemp("pairs"))


def test_classes_are_fixed(pairs):
    assert list(pairs) == pex.PLAIN_PAIR_CLASSES


@pytest.mark.parametrize("cls", pex.PLAIN_PAIR_CLASSES)
def test_pair_caught(pairs, cls):
    d = pairs[cls]
    assert d["caught"], d["detail"]
    assert "inside" in d["detail"] and "past" in d["detail"]


def _drift(monkeypatch, getter: str, key: str, factor: float):
    """The gate reads `key` times `factor` (a unit slip); the pair still reads spec.yaml."""
    f = getattr(pex, getter)
    monkeypatch.setattr(pex, getter, lambda k: f(k) * factor if k == key else f(k))


# the gate's reader, its key, the slip, and the pairs that must then stop being caught
DRIFTS = [("hyst_bound", "min_v", 1000.0, ["hyst_just_past"]),                        # 80 mV read as 80 V
          ("_pex", "tie_tol_v", 1000.0, ["tiehi_just_past", "tielo_just_past"]),       # 1 mV read in mV
          ("_pex", "fill_i_max_a", 1000.0, ["fill_current_just_past"]),                # pA read as nA
          ("_pex", "tap_r_max_ohm", 1e-3, ["tap_vpwr_r_just_past", "tap_vgnd_r_just_past"])]  # ohm as kohm


@pytest.mark.parametrize("getter,key,factor,classes", DRIFTS)
def test_drifted_bound_is_not_caught(t, tmp_path, monkeypatch, getter, key, factor, classes):
    _drift(monkeypatch, getter, key, factor)
    got = pex.plain_pair_cases(t, ROOT / "build", tmp_path, only=classes)
    assert list(got) == classes
    for cls in classes:
        assert not got[cls]["caught"], got[cls]["detail"]
