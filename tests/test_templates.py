"""Templates: both built-ins load; every bad field of an edited copy of t408.yaml gives one
TemplateError naming the file, the key and the rule (or the expected form), and the CLI
prints that as one `ostrack: error:` line, exits 2 and writes nothing."""
import copy
import os
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from ostrack import templates
from ostrack.cli import main as cli

ROOT = Path(__file__).resolve().parents[1]
BASE = yaml.safe_load((templates.TEMPLATE_DIR / "t408.yaml").read_text())
DEL = object()


def _variant(tmp_path, edits: dict, name: str = "bad.yaml") -> Path:
    """A copy of t408.yaml with {dotted.key: value} edits (DEL removes the key)."""
    d = copy.deepcopy(BASE)
    for key, v in edits.items():
        *path, last = key.split(".")
        cur = d
        for k in path:
            cur = cur[k]
        if v is DEL:
            del cur[last]
        else:
            cur[last] = v
    p = tmp_path / name
    p.write_text(yaml.safe_dump(d))
    return p


def test_known_templates_load():
    for n in ("t272", "t408"):
        t = templates.load(n)
        assert t.library == f"ostrack_{n}"
        assert abs(t.height / 0.34 - round(t.height / 0.34)) < 1e-9


def test_t408_has_twelve_tracks():
    assert len(templates.load("t408").track_y()) == 12


def test_path_loads_like_name(tmp_path):
    """An unedited copy under another name is accepted and reads the same numbers."""
    p = _variant(tmp_path, {"name": "mine"}, "mine.yaml")
    a, b = templates.load(p), templates.load("t408")
    assert a.name == "mine" and a.library == "ostrack_mine"
    for f in ("height", "tracks", "nwell", "ndiff", "pdiff", "gate_licon", "retarget_cuts",
              "rail_mcon_pitch", "tap_max_distance"):
        assert getattr(a, f) == getattr(b, f), f
    assert a.tap_spans() == b.tap_spans()


# (edits, words the message must hold: the key and the rule or expected form)
BAD = {
    # presence and form
    "met1_y_one_number": ({"tracks.met1.y": [0.17]}, ["tracks.met1.y", "[offset_um, pitch_um]"]),
    "met1_y_missing": ({"tracks.met1.y": DEL}, ["missing 'tracks.met1.y'", "[offset_um, pitch_um]"]),
    "met1_x_not_number": ({"tracks.met1.x": [0.17, "a"]}, ["tracks.met1.x", "two numbers"]),
    "li1_tracks_missing": ({"tracks.li1": DEL}, ["missing 'tracks.li1'", "{x: [offset_um, pitch_um]"]),
    "height_missing": ({"height_um": DEL}, ["missing 'height_um'", "a number (um)"]),
    "height_string": ({"height_um": "4.08"}, ["height_um", "a number (um)"]),
    "height_bool": ({"height_um": True}, ["height_um", "a number (um)"]),
    "height_nan": ({"height_um": float("nan")}, ["height_um", "a number (um)"]),
    "tap_not_mapping": ({"tap": 3}, ["tap = 3", "{max_distance_um: N}"]),
    "lvtn_not_bool": ({"lvtn_n_band": "yes"}, ["lvtn_n_band", "true or false"]),
    "unknown_key": ({"heigth_um": 4.08}, ["unknown key 'heigth_um'", "height_um"]),
    "unknown_subkey": ({"nwell.x_overhang": 0.19}, ["unknown key 'nwell.x_overhang'", "x_overhang_um"]),
    "site_name": ({"site.name": "a b"}, ["site.name", "letters, digits and _"]),
    "name": ({"name": "t-408"}, ["name", "letters, digits and _"]),
    # positivity, grid
    "met1_pitch_zero": ({"tracks.met1.y": [0.17, 0]}, ["tracks.met1.y pitch", "positive"]),
    "height_zero": ({"height_um": 0}, ["height_um", "positive"]),
    "tap_negative": ({"tap.max_distance_um": -1}, ["tap.max_distance_um", "positive"]),
    "ndiff_off_grid": ({"ndiff.y_bottom_um": 0.2353}, ["ndiff.y_bottom_um", "grid"]),
    "mcon_pitch_off_grid": ({"rail.mcon_pitch_um": 0.465}, ["rail.mcon_pitch_um", "grid"]),
    "band_upside_down": ({"npc.y_top_um": 2.0}, ["npc.y_top_um", "not above bottom"]),
    # rules
    "height_not_pitch_multiple": ({"height_um": 4.0}, ["height_um", "not a multiple", "pitch"]),
    "met1_rail_narrow": ({"rail.met1_width_um": 0.10}, ["rail.met1_width_um", "m1.1"]),
    "met1_rail_no_mcon_enclosure": ({"rail.met1_width_um": 0.2}, ["rail.met1_width_um", "m1.4"]),
    "met1_rails_overlap": ({"rail.met1_width_um": 4.0}, ["rail.met1_width_um", "overlap", "m1.2"]),
    "met1_no_free_tracks": ({"rail.met1_width_um": 3.4}, ["tracks.met1.y", "m1.2"]),
    "li1_rail_narrow": ({"rail.li1_width_um": 0.1}, ["rail.li1_width_um", "li.1"]),
    "li1_rail_eats_contacts": ({"rail.li1_width_um": 3.6}, ["ndiff", "li.3"]),
    "mcon_pitch_overlap": ({"rail.mcon_pitch_um": 0.1}, ["rail.mcon_pitch_um", "ct.2"]),
    "met2_pitch": ({"tracks.met2.x": [0.23, 0.2]}, ["tracks.met2.x pitch", "m2.1 + m2.2"]),
    "track_offset": ({"tracks.li1.x": [0.5, 0.46]}, ["tracks.li1.x offset", "pitch"]),
    "site_not_li1_pitch": ({"site.width_um": 0.5}, ["site.width_um", "li1 x track pitch"]),
    "nwell_overhang_negative": ({"nwell.x_overhang_um": -5}, ["nwell.x_overhang_um", "difftap.8"]),
    "nwell_near_ndiff": ({"nwell.y_bottom_um": 2.0}, ["nwell.y_bottom_um", "difftap.9"]),
    "nwell_top_at_edge": ({"nwell.y_top_um": 4.08}, ["nwell.y_top_um", "difftap.10"]),
    "tap_far": ({"tap.max_distance_um": 100}, ["tap.max_distance_um", "LU.2"]),
    "ndiff_endcap": ({"ndiff.y_bottom_um": 0.2}, ["ndiff.y_bottom_um", "poly.2"]),
    "ndiff_narrow": ({"ndiff.y_top_um": 0.6}, ["ndiff.y_top_um", "difftap.2"]),
    "gate_licon_on_ndiff": ({"gate_contact.y_bottom_um": 2.0}, ["gate_contact.y_bottom_um", "licon.14"]),
    "npc_tight": ({"npc.y_bottom_um": 2.1}, ["npc.y_bottom_um", "licon.6"]),
    "nsdm_short": ({"nsdm.y_top_um": 1.95}, ["nsdm.y_top_um", "nsdm.5a"]),
    "nsdm_off_edge": ({"nsdm.y_bottom_um": 0.1}, ["nsdm.y_bottom_um", "nsdm.1"]),
    "psdm_off_edge": ({"psdm.y_top_um": 4.0}, ["psdm.y_top_um", "nsdm.1"]),
    "psdm_on_gate_licon": ({"psdm.y_bottom_um": 2.3}, ["psdm.y_bottom_um", "licon.9"]),
    "implants_overlap": ({"nsdm.y_top_um": 2.6}, ["psdm.y_bottom_um", "overlap"]),
    "hvtp_thin": ({"hvtp.y_bottom_um": 3.8}, ["hvtp.y_bottom_um", "hvtp.1"]),
    "hvtp_short_of_pfets": ({"hvtp.y_bottom_um": 2.4}, ["hvtp.y_bottom_um", "lvtn.4b"]),
    "tap_cell_ptap": ({"ndiff.y_top_um": 0.7}, ["ndiff.y_top_um", "p-tap", "licon.7"]),
    "retarget_cuts": ({"retarget_cuts_um": [2.43, 2.02]}, ["retarget_cuts_um", "npc"]),
}


@pytest.mark.parametrize("case", list(BAD))
def test_bad_template(tmp_path, case):
    edits, words = BAD[case]
    with pytest.raises(templates.TemplateError) as e:
        templates.load(_variant(tmp_path, edits))
    msg = str(e.value)
    assert "\n" not in msg and "bad.yaml" in msg
    for w in words:
        assert w in msg, (w, msg)


def test_each_bad_case_is_one_change_from_a_good_template(tmp_path):
    """The cases above fail for their edit, not for the copy: the unedited copy loads."""
    templates.load(_variant(tmp_path, {}))


def test_not_yaml_or_not_a_mapping(tmp_path):
    p = tmp_path / "broken.yaml"
    p.write_text("height_um: [\n")
    with pytest.raises(templates.TemplateError, match=r"broken.yaml: not valid YAML at line \d"):
        templates.load(p)
    p.write_text("- 1\n")
    with pytest.raises(templates.TemplateError, match="broken.yaml: expected a mapping"):
        templates.load(p)
    with pytest.raises(templates.TemplateError, match="does not exist"):
        templates.load(tmp_path / "nothing.yaml")


def _one_error_line(err: str) -> str:
    lines = err.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("ostrack: error: "), err
    return lines[0]


def test_unknown_template_named(capsys, tmp_path):
    assert cli(["build", "-t", "nokit", "-o", str(tmp_path)]) == 2
    err = _one_error_line(capsys.readouterr().err)
    # names the template, where templates are looked up, and the ones there are
    assert "unknown template 'nokit'" in err and str(templates.TEMPLATE_DIR) in err and "t272" in err
    assert not any(tmp_path.iterdir())


def _process(args, tmp_path, **env):
    e = dict(os.environ, PYTHONPATH=str(ROOT), **env)
    return subprocess.run([sys.executable, "-m", "ostrack", *args], capture_output=True, text=True,
                          env=e, cwd=tmp_path)


def test_cli_process_unknown_template(tmp_path):
    """`python -m ostrack build -t nokit`: exit 2, one line naming the template and the folder
    templates are looked up in, no traceback, nothing written."""
    out = tmp_path / "out"
    r = _process(["build", "-t", "nokit", "-o", str(out)], tmp_path)
    assert r.returncode == 2, r.stderr
    line = _one_error_line(r.stderr)
    assert "'nokit'" in line and str(templates.TEMPLATE_DIR) in line and "Traceback" not in r.stderr
    assert not out.exists()


def test_cli_process_unknown_kit(tmp_path):
    """`PDK=nokit python -m ostrack build -t t272`: one line naming the kit (tech.KitError)."""
    out = tmp_path / "out"
    r = _process(["build", "-t", "t272", "-o", str(out)], tmp_path, PDK="nokit")
    assert r.returncode == 2, r.stderr
    line = _one_error_line(r.stderr)
    assert "PDK nokit" in line and "Traceback" not in r.stderr
    assert not out.exists()


@pytest.mark.parametrize("case", ["met1_y_one_number", "met1_pitch_zero", "met1_y_missing",
                                  "met1_x_not_number", "met1_rail_narrow", "mcon_pitch_overlap",
                                  "nwell_overhang_negative", "tap_far", "li1_tracks_missing",
                                  "tap_cell_ptap"])
def test_cli_bad_template(capsys, tmp_path, case):
    edits, words = BAD[case]
    src = tmp_path / "src"
    src.mkdir()
    out = tmp_path / "out"
    assert cli(["build", "-t", str(_variant(src, edits)), "-o", str(out)]) == 2
    err = _one_error_line(capsys.readouterr().err)
    for w in words:
        assert w in err
    assert not out.exists()


def test_cli_process_bad_template(tmp_path):
    """The real entry point: exit 2, one line on stderr, no traceback, nothing written."""
    p = _variant(tmp_path, {"rail.met1_width_um": 0.10})
    out = tmp_path / "out"
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    r = subprocess.run([sys.executable, "-m", "ostrack", "build", "-t", str(p), "-o", str(out)],
                       capture_output=True, text=True, env=env, cwd=tmp_path)
    assert r.returncode == 2, r.stderr
    line = _one_error_line(r.stderr)
    assert "rail.met1_width_um" in line and "m1.1" in line and "Traceback" not in r.stderr
    assert not out.exists()


def test_cli_builds_from_a_template_path(capsys, tmp_path):
    """A user's template file (a renamed copy of t408) builds the tap cell by path."""
    p = _variant(tmp_path, {"name": "mine"}, "mine.yaml")
    assert cli(["build", "-t", str(p), "-o", str(tmp_path / "out"), "--cell", "tap_1"]) == 0
    assert (tmp_path / "out" / "ostrack_mine" / "gds" / "ostrack_mine__tap_1.gds").is_file()
