"""Every shared case copied to tests/fixtures/ is, file by file, the case beside the checkout
(../shared/cases/<case>/, which .ci/run's clean clone has).

A case is corrected where it is shared (issue 50: c-lib-indep's leakage row); its copy must then
be taken again, and the case's own test judges the new values. A difference fails here naming
the file and the lines that differ. Every file of a shared case is copied except layout (GDS or
OASIS: never committed), which the case's test reads where it lies; a file the case gains or
loses fails here too, so a copy cannot drift from its case by a file the test never opens."""
from __future__ import annotations

import difflib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FIX = Path(__file__).parent / "fixtures"
SHARED = ROOT.parent / "shared" / "cases"
OURS = {"SOURCE.md"}                          # where the copy comes from: ours, in every copy
LAYOUT = {".gds", ".gds2", ".oas"}            # read where it lies, never committed
CASES = sorted(p.name for p in FIX.iterdir() if p.is_dir())


def copied(case_dir: Path) -> set[str]:
    """Every file of a case folder (in subfolders too) but layout, as a relative path."""
    return {p.relative_to(case_dir).as_posix() for p in case_dir.rglob("*")
            if p.is_file() and p.suffix.lower() not in LAYOUT}


def differences(ours: Path, theirs: Path, most: int = 24) -> str:
    """The lines that differ, as a unified diff (at most `most` lines), or the sizes for bytes."""
    try:
        a, b = ours.read_text().splitlines(), theirs.read_text().splitlines()
    except UnicodeDecodeError:
        return f"{ours.stat().st_size} bytes here, {theirs.stat().st_size} shared"
    d = list(difflib.unified_diff(a, b, str(ours), str(theirs), n=0, lineterm=""))
    return "\n".join(d[:most] + (["..."] if len(d) > most else [])) or "(line ends or the last newline)"


def test_every_copy_names_its_source():
    assert CASES, "no shared case copied"
    for c in CASES:
        assert (FIX / c / "SOURCE.md").is_file(), f"tests/fixtures/{c}: no SOURCE.md saying where it comes from"


def compare(fix: Path, src: Path) -> str | None:
    """Why the copy `fix` is not the shared case `src` (None when it is)."""
    if not src.is_dir():
        return f"{src}: the shared case is not beside the checkout (.ci/run needs ../shared)"
    have, want = copied(fix) - OURS, copied(src)
    if have != want:
        return (f"{fix.name}: files {sorted(have - want)} are not in the shared case, "
                f"{sorted(want - have)} are not copied")
    stale = [n for n in sorted(want) if (fix / n).read_bytes() != (src / n).read_bytes()]
    if stale:
        return (f"{fix.name}: {', '.join(stale)} differ from the shared case (corrected there?): copy "
                f"{' '.join(str(src / n) for n in stale)} to {fix}/ and judge the new values\n"
                + "\n".join(differences(fix / n, src / n) for n in stale))
    return None


@pytest.mark.parametrize("case", CASES)
def test_copy_is_the_shared_case(case):
    why = compare(FIX / case, SHARED / case)
    assert why is None, why


def test_stale_copy_is_caught(tmp_path):
    """The check itself, each way a copy can leave its case: one row off, a file the copy lacks,
    a file the case lacks, no case; and an equal copy (with our SOURCE.md and the case's layout,
    not copied) passes."""
    src, fix = tmp_path / "c-x", tmp_path / "fix" / "c-x"
    src.mkdir(), fix.mkdir(parents=True)
    (src / "expect.csv").write_text("cell,value\ninv_1,4.551e-10\n")
    (src / "x.gds").write_bytes(b"\0")
    (fix / "SOURCE.md").write_text("ours\n")
    (fix / "expect.csv").write_text("cell,value\ninv_1,4.551e-10\n")
    assert compare(fix, src) is None
    (fix / "expect.csv").write_text("cell,value\ninv_1,3.816e-09\n")
    why = compare(fix, src)
    assert "expect.csv differ" in why and "-inv_1,3.816e-09" in why and "+inv_1,4.551e-10" in why, why
    (fix / "expect.csv").write_text((src / "expect.csv").read_text())
    (src / "README.md").write_text("new\n")
    assert "['README.md'] are not copied" in compare(fix, src)
    (src / "README.md").unlink()
    (fix / "extra.csv").write_text("")
    assert "['extra.csv'] are not in the shared case" in compare(fix, src)
    (fix / "extra.csv").unlink()
    (src / "more").mkdir()
    (src / "more" / "rows.csv").write_text("")
    assert "['more/rows.csv'] are not copied" in compare(fix, src)
    assert "not beside the checkout" in compare(fix, tmp_path / "nosuch")
