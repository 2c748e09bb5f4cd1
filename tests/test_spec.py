"""spec.yaml: loads, refuses a bad file in one line, and says where `n/a` is allowed."""
from __future__ import annotations

import pytest

from ostrack import spec, templates
from ostrack.verify import signoff

T272, T408 = templates.load("t272"), templates.load("t408")


def test_spec_loads_and_pairs_every_corner_with_an_rc_corner():
    for c in spec.corners():
        assert c.rc in spec.get("rc_corners")
        assert spec.rcx_rules(c.rc).exists(), c


@pytest.mark.parametrize("col,t,key,allowed", [
    ("hyst", T272, "inv_1", True), ("hyst", T272, "schmitt_1", False),
    ("hd_row", T408, "inv_1", True), ("hd_row", T272, "inv_1", False),
    ("hd_rows", T408, "lssa_1", True), ("hd_rows", T272, "lssa_1", False), ("hd_rows", T272, "tap_1", False),
    ("resim", T272, "tiehi_1", False), ("resim", T272, "fill_4", False), ("resim", T272, "inv_1", False),
    ("pex_0v30", T272, "tap_1", True), ("pex_0v30", T272, "lssa_1", True), ("pex_0v30", T272, "nand2_1", False),
    ("kit_xor", T408, "fill_4", True), ("kit_xor", T272, "tap_1", False), ("kit_xor", T272, "inv_1", False),
    ("pex_tt", T272, "fill_1", False), ("lvs", T408, "tap_1", False), ("routed", T272, "inv_1", False),
])
def test_na_only_where_the_spec_says(col, t, key, allowed):
    why = signoff.na_reason(col, t, key)
    assert bool(why) == allowed
    if why:
        assert len(why) > 20          # a reason, not a flag


def test_spec_key_errors_name_the_key():
    with pytest.raises(spec.SpecError, match="block.sdc.nokit: missing"):
        spec.get("block.sdc.nokit")
    with pytest.raises(spec.SpecError, match="corners.nokit: missing"):
        spec.corner("nokit")
