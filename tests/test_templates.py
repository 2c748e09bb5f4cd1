"""Bad input gets a clear error naming the value and the rule, and nothing is written."""
import shutil
from pathlib import Path

import klayout.db as db
import pytest
import yaml

from ostrack import pcells, templates
from ostrack.cli import main as cli
from ostrack.tech import RuleError


def test_known_templates_load():
    for n in ("t272", "t408"):
        t = templates.load(n)
        assert t.library == f"ostrack_{n}"
        assert abs(t.height / 0.34 - round(t.height / 0.34)) < 1e-9


def test_t408_has_twelve_tracks():
    assert len(templates.load("t408").track_y()) == 12


def test_unknown_template_named(capsys, tmp_path):
    assert cli(["build", "-t", "t999", "-o", str(tmp_path)]) == 2
    err = capsys.readouterr().err
    assert "unknown template 't999'" in err and "t272" in err
    assert not any(tmp_path.iterdir())


def _variant(tmp_path, **changes):
    d = yaml.safe_load((templates.TEMPLATE_DIR / "t408.yaml").read_text())
    for k, v in changes.items():
        if v is None:
            d.pop(k)
        else:
            d[k] = v
    p = tmp_path / "bad.yaml"
    p.write_text(yaml.safe_dump(d))
    return p


def test_height_not_multiple_of_pitch(tmp_path):
    with pytest.raises(templates.TemplateError, match="not a multiple of the met1 track pitch"):
        templates.load(_variant(tmp_path, height_um=4.0))


def test_rails_overlap(tmp_path):
    with pytest.raises(templates.TemplateError, match="overlap"):
        templates.load(_variant(tmp_path, rail={"met1_width_um": 4.0, "li1_width_um": 0.17,
                                                "mcon_pitch_um": 0.46}))


def test_missing_number(tmp_path):
    with pytest.raises(templates.TemplateError, match="missing number 'height_um'"):
        templates.load(_variant(tmp_path, height_um=None))


def test_nwell_too_close_to_ndiff(tmp_path):
    with pytest.raises(templates.TemplateError, match="difftap.9"):
        templates.load(_variant(tmp_path, nwell={"y_bottom_um": 2.0, "y_top_um": 4.27,
                                                 "x_overhang_um": 0.19}))


@pytest.mark.parametrize("kw,rule", [(dict(w_um=0.3), "difftap.2"), (dict(l_um=0.1), "poly.1a"),
                                     (dict(device="sky130_fd_pr__pfet_01v8_lvt", l_um=0.15), "poly.1b"),
                                     (dict(w_um=0.421), "grid")])
def test_pcell_below_rule(kw, rule):
    ly = db.Layout(); ly.dbu = 0.001
    c = ly.create_cell("x")
    with pytest.raises(RuleError, match=rule):
        pcells.fet(c, **kw)


def test_pcell_library_registers():
    lib = pcells.register_library("ostrack_test")
    assert lib.layout().pcell_declaration("fet") is not None
    ly = db.Layout(); ly.dbu = 0.001
    top = ly.create_cell("top")
    pid = ly.add_pcell_variant(lib, lib.layout().pcell_id("fet"),
                               {"w_um": 0.84, "l_um": 0.15, "fingers": 3})
    top.insert(db.CellInstArray(pid, db.Trans()))
    assert ly.cell(pid).bbox().width() > 0
