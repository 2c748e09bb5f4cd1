"""Sign-off plumbing that must be able to fail: the DRC damage verdict on missing tool
results, stale step files, the device-free topology and the tap tie resistance."""
import json
import os
import time

import klayout.db as db

from ostrack import spec, templates
from ostrack.verify import damage, pex, signoff


def test_drc_verdict_needs_both_tools_and_contexts():
    both = {"magic": 3, "klayout": 2}
    zero = {"magic": 0, "klayout": 0}
    assert damage.drc_verdict("drc", {"TAPS": both, "ARRAY": both, "HD": {}}) == (True, False)
    # a missing context or tool is neither caught nor clean (all() over nothing is True)
    assert damage.drc_verdict("drc", {"TAPS": {}, "ARRAY": {}, "HD": {}}) == (False, False)
    assert damage.drc_verdict("drc", {"TAPS": {"magic": 3}, "ARRAY": zero, "HD": {}})[0] is False
    assert damage.drc_verdict("drc", {"TAPS": zero, "ARRAY": zero, "HD": {}}) == (False, True)
    # abutment-only: caught only when the between-taps context is clean
    assert damage.drc_verdict("drc_abut", {"TAPS": zero, "ARRAY": both, "HD": zero})[0]
    assert not damage.drc_verdict("drc_abut", {"TAPS": both, "ARRAY": both, "HD": zero})[0]
    assert damage.drc_verdict("drc_hd", {"TAPS": zero, "ARRAY": zero, "HD": {"magic": 0, "klayout": 1}})[0]
    assert not damage.drc_verdict("drc_hd", {"TAPS": zero, "ARRAY": zero, "HD": {}})[0]


def test_stale_step_files(tmp_path):
    t = templates.load("t272")
    gds = signoff.libdir(t, tmp_path) / f"{t.library}.gds"
    gds.parent.mkdir(parents=True)
    gds.write_bytes(b"one")
    p = signoff.save(t, tmp_path, "col_x", {"c": "pass"})
    assert signoff.stale(t, tmp_path, p) is None
    gds.write_bytes(b"two")                                 # rebuilt: the pass is not ours
    assert "another build" in signoff.stale(t, tmp_path, p)
    q = p.with_name("col_y.json")                           # a step without save(): by time
    q.write_text(json.dumps({"c": "pass"}))
    old = time.time() - 100
    os.utime(q, (old, old))
    assert "older than" in signoff.stale(t, tmp_path, q)
    assert "missing" in signoff.stale(t, tmp_path, p.with_name("col_z.json"))


def test_port_classes(tmp_path):
    f = tmp_path / "f.spice"
    f.write_text(".subckt f VGND VPWR VPB VNB\nC0 VGND VNB 1f\nR0 VGND VPWR 0\n.ends\n")
    assert sorted(map(sorted, pex.port_classes(f))) == [["VGND", "VPWR"], ["VNB"], ["VPB"]]
    assert pex.check_plain(None, "fill_1", f, "tt", tmp_path).startswith("fail: extracted nets")


def test_tie_resistance_kit_tap_and_missing_licons(tmp_path):
    ly = db.Layout()
    c = damage.kit_copy(ly, "tap", "sky130_fd_sc_hd__tapvpwrvgnd_1")
    g = tmp_path / "tap.gds"
    ly.write(str(g))
    r = pex.tie_resistance(g, "tap")
    kv = pex.kit_extract_values()
    r_max = spec.get("bounds.pex.tap_r_max_ohm")
    assert r["VPWR"]["licons"] >= 1 and r["VGND"]["licons"] >= 1
    # at least the licon cuts in parallel, and well below the bound
    assert kv["contact"]["nsc"] / r["VPWR"]["licons"] <= r["VPWR"]["ohm"] < r_max
    assert kv["contact"]["psc"] / r["VGND"]["licons"] <= r["VGND"]["ohm"] < r_max
    damage.remove_ntap_licons(ly, c)
    ly.write(str(g))
    r = pex.tie_resistance(g, "tap")
    assert r["VPWR"]["ohm"] is None and r["VGND"]["ohm"] is not None


def test_liberty_controls_of_both_templates_share_one_summary_row():
    """libchar names its controls with the library's own cell and file names; the summary must
    put the same control of t272 and t408 on one row (else each shows DID NOT RUN for the
    other template, as it once did), and keep two detectors of one damage apart."""
    from ostrack.verify.summary import _liberty_control
    rows = {}
    for lib in ("ostrack_t272", "ostrack_t408"):
        for what in (f"{lib}__tt_027C_0v40.lib copy, {lib}__a21oi_1 B1->Y (the arc with the most vectors) "
                     "cell_rise/cell_fall halved, header kept: output digest",
                     f"{lib}__tt_027C_0v40.lib copy, {lib}__a21oi_1 B1->Y (the arc with the most vectors) "
                     "cell_rise/cell_fall halved, header kept: independent bench",
                     f"{lib}__tt_027C_0v40.lib copy, {lib}__nand2_1 B->Y timing_sense flipped, digests re-stamped: "
                     "independent bench",
                     f"edited PEX netlist of {lib}__a21oi_1"):
            rows.setdefault(_liberty_control(what, lib), []).append(lib)
    assert len(rows) == 4
    assert all(v == ["ostrack_t272", "ostrack_t408"] for v in rows.values())
    assert not any("ostrack_t" in n or "ostrack_t" in c for n, c in rows)
