"""The unmet list (ostrack/unmet.py, `make unmet`) and `make release`."""
from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

from ostrack import spec, unmet

ROOT = Path(__file__).resolve().parents[1]


def _env(**kw):
    e = dict(os.environ)
    e.update(kw)
    return e


def test_rows_hold_the_named_gaps(tmp_path):
    rows = unmet.collect(ROOT / "build")
    whats = [r.what for r in rows]
    assert "template t333" in whats
    for tn in ("t272", "t408"):
        assert f"cell ostrack_{tn}__schmitt_nand2_1" in whats
    # cells drawn by others (tests/cases/foreign) all retarget: no row for them
    assert not [r for r in rows if "drawn by others" in r.what]
    # the shifters' failing corners, with a measured value each (not "not measured")
    for tn in ("t272", "t408"):
        for sec, temp in (("sf", -25), ("ss", -40), ("ff", -40)):
            hit = [r for r in rows if r.what == f"lssa_1 extracted ({tn}) 0.4 V -> 1.8 V, section {sec} {temp:g} C"]
            assert hit and hit[0].measured.startswith("does not convert"), (tn, sec, temp, hit)
        for sec, temp in (("tt", 27), ("fs", -25)):
            hit = [r for r in rows if r.what == f"lsdcvs_1 extracted ({tn}) 0.4 V -> 1.8 V, section {sec} {temp:g} C"]
            assert hit and hit[0].measured.startswith("does not convert"), (tn, sec, temp, hit)
    # every target of the spec that has a measured value is compared with it
    for r in rows:
        assert r.what and r.target and r.measured and r.where


def test_missing_signoff_is_a_row(tmp_path):
    rows = unmet.signoff_rows(tmp_path)
    assert len(rows) == 1 and "not run" in rows[0].measured


def test_markdown_counts_rows():
    rows = [unmet.Row("a", "<= 1", "2", "here"), unmet.Row("b|c", "x", "y", "z")]
    md = unmet.markdown(rows)
    assert "**2 rows.**" in md and "b\\|c" in md


def test_release_refuses_while_rows_remain(tmp_path):
    tag = "v9.99"
    p = subprocess.run(["make", "-s", "release", f"VERSION={tag}"], cwd=ROOT, capture_output=True, text=True,
                       env=_env(), stdin=subprocess.DEVNULL)
    assert p.returncode != 0
    assert "refused: the unmet list holds" in p.stderr and "rows" in p.stderr
    assert subprocess.run(["git", "tag", "-l", tag], cwd=ROOT, capture_output=True, text=True).stdout.strip() == ""


def test_release_tags_only_an_empty_list(tmp_path):
    subprocess.run(["git", "init", "-q", str(tmp_path)], check=True)
    for k, v in (("user.email", "ci@ostrack"), ("user.name", "ci")):
        subprocess.run(["git", "-C", str(tmp_path), "config", k, v], check=True)
    (tmp_path / "f").write_text("x\n")
    subprocess.run(["git", "-C", str(tmp_path), "add", "f"], check=True)
    subprocess.run(["git", "-C", str(tmp_path), "commit", "-qm", "x"], check=True)
    assert unmet.release("v1.0", [unmet.Row("a", "b", "c", "d")], repo=tmp_path) == 1
    assert unmet.release("1.0", [], repo=tmp_path) == 2
    assert unmet.release("v1.0", [], repo=tmp_path) == 0
    tags = subprocess.run(["git", "-C", str(tmp_path), "tag", "-l"], capture_output=True, text=True).stdout.split()
    assert tags == ["v1.0"]


def test_make_with_a_wrong_kit_is_one_line():
    p = subprocess.run(["make", "-n", "build"], cwd=ROOT, capture_output=True, text=True,
                       env=_env(PDK="nokit"), stdin=subprocess.DEVNULL)
    assert p.returncode != 0
    lines = [ln for ln in p.stderr.splitlines() if ln.strip()]
    assert len(lines) == 1 and "PDK nokit: no such kit" in lines[0], p.stderr


def test_spec_errors_are_one_line(tmp_path):
    bad = tmp_path / "spec.yaml"
    bad.write_text((ROOT / "spec.yaml").read_text().replace("rc: nom}", "rc: nokit}", 1))
    p = subprocess.run([sys.executable, "-m", "ostrack.spec"], cwd=ROOT, capture_output=True, text=True,
                       env=_env(OSTRACK_SPEC=str(bad)))
    assert p.returncode == 1
    assert p.stderr.count("\n") == 1 and "rc: 'nokit' is not one of rc_corners" in p.stderr


def test_hdmix_row_follows_the_case(tmp_path):
    """c-hdmix flagged -> a row with the measured markers; clean -> none; missing -> not measured."""
    from ostrack import templates
    from ostrack.verify import signoff
    t = templates.load("t272")
    (tmp_path / t.library).mkdir()
    (tmp_path / t.library / f"{t.library}.gds").write_bytes(b"gds")
    assert unmet.hdmix_rows(tmp_path)[0].measured.startswith("not measured")
    case = {"klayout": {"total": 4, "rules": {"hvtp.1": 2, "hvtp.2": 2}}, "magic": {"total": 0}, "predicted": []}
    signoff.save(t, tmp_path, "hdmix", {"mixes": {"c-hdmix": case}, "problems": []})
    (row,) = unmet.hdmix_rows(tmp_path)
    assert row.measured.startswith("KLayout 4 (hvtp.1 2, hvtp.2 2), Magic 0") and "c-hdmix" in row.what
    case["klayout"] = {"total": 0, "rules": {}}
    signoff.save(t, tmp_path, "hdmix", {"mixes": {"c-hdmix": case}, "problems": []})
    assert unmet.hdmix_rows(tmp_path) == []
