"""The docs against the product (issue 39): commands, targets, names, paths and keys quoted in
README.md, docs/ and reports/ exist as quoted; the committed reports equal what their commands
make; the README's CI time is the latest 2-core row of reports/ci-time.md."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from ostrack import bench_retarget
from ostrack.verify import citime, docclaims, reports

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def test_every_quoted_claim_holds():
    assert docclaims.problems() == []


def test_claims_are_read_from_every_page():
    n = {f.name: len(docclaims.claims_of(f)) for f in docclaims.default_files()}
    assert n["README.md"] > 100 and n["retarget.md"] > 10, n
    kinds = {c.kind for f in docclaims.default_files() for c in docclaims.claims_of(f)}
    assert kinds >= {"make", "ostrack", "module", "attr", "path", "test", "spec"}, kinds


def test_each_false_claim_is_caught_and_its_true_twin_is_not():
    false = CASES / "docs" / "claims_false.md"
    lines = [ln for ln in false.read_text().splitlines() if ln.strip()]
    probs = docclaims.problems([false])
    # one problem per planted line, each naming its line
    assert sorted(int(p.split(":")[1]) for p in probs) == list(range(1, len(lines) + 1)), probs
    assert docclaims.problems([CASES / "docs" / "claims_true.md"]) == []


def test_readme_command_without_the_installed_command(monkeypatch, tmp_path):
    """Issue 39's case: with no ostrack command installed, the README's `ostrack retarget` fails."""
    monkeypatch.setattr(docclaims, "OSTRACK", tmp_path / "ostrack")
    probs = docclaims.problems([ROOT / "README.md"])
    assert any("ostrack `retarget" in p and "installs the ostrack command" in p for p in probs), probs


def test_shell_lines_are_split_into_commands():
    assert docclaims.commands("CI=true taskset -c 0,1 bash .ci/run") == [["bash", ".ci/run"]]
    assert docclaims.commands("make a && make b  # make c") == [["make", "a"], ["make", "b"]]
    # a usage line's [a | b] is one command
    assert len(docclaims.commands("ostrack retarget X [--cell N | --all] -o O")) == 1


# ---- the CI time -------------------------------------------------------------------------------

def test_readme_ci_time_is_the_latest_two_core_row():
    claim, row = citime.readme_claim(), citime.latest()
    assert claim is not None, "README: no `.ci/run` took N s (M min) on 2 cores (commit X sentence"
    assert (claim["seconds"], claim["commit"]) == (row["seconds"], row["commit"]), (claim, row)
    assert claim["minutes"] == round(row["seconds"] / 60)


def test_ci_time_rows_are_newest_first_and_name_the_machine():
    rows = [r for r in citime.rows() if r["cores"] == 2]
    assert len(rows) >= 2 and all(r["machine"] for r in rows)
    assert citime.latest()["commit"] == rows[0]["commit"]


def test_ci_time_bound_pair():
    bound = int(citime.spec.get("bounds.ci_wall_s_max"))
    assert bound == 3600                       # the brief: under 60 minutes on 2 cores
    assert citime.judge(bound, 2)[0] and not citime.judge(bound + 1, 2)[0]


def test_ci_time_line_names_the_cpu():
    intel = "processor\t: 0\nmodel name\t: Intel(R) Xeon(R)   Processor @ 2.00GHz\nflags\t: x\n"
    assert citime.cpu(intel) == "Intel(R) Xeon(R) Processor @ 2.00GHz"
    assert citime.cpu("processor\t: 0\n") == "CPU not known"
    assert f"on 2 cores of {citime.cpu()}:" in citime.judge(1, 2)[1]


def test_readme_claim_of_another_figure_is_seen():
    text = "on a clean clone `.ci/run` took 840 s (14 min) on 2 cores (commit 2d0b39a, x)"
    c = citime.readme_claim(text)
    assert (c["seconds"], c["commit"]) != (citime.latest()["seconds"], citime.latest()["commit"])


# ---- the committed reports -----------------------------------------------------------------------

def test_every_committed_report_has_an_entry():
    assert reports.unregistered() == []
    assert reports.provenance() == []


def test_a_new_report_without_an_entry_fails(monkeypatch):
    files = reports.committed_files() + ["reports/new-study.md"]
    monkeypatch.setattr(reports, "committed_files", lambda: files)
    assert [p for p in reports.unregistered() if p.startswith("reports/new-study.md")]


def test_a_measured_report_must_say_how_it_is_made(monkeypatch, tmp_path):
    (tmp_path / "reports").mkdir()
    (tmp_path / "reports" / "compare-kit.md").write_text("# numbers\n\nno command named\n")
    (tmp_path / "reports" / "bench-char.md").write_text("# runtime (`make bench-char`)\n")
    monkeypatch.setattr(reports, "ROOT", tmp_path)
    monkeypatch.setattr(reports, "committed_files", lambda: ["reports/compare-kit.md", "reports/bench-char.md"])
    probs = reports.provenance()
    assert len(probs) == 1 and probs[0].startswith("reports/compare-kit.md"), probs


@pytest.fixture(scope="module")
def retarget_report(tmp_path_factory):
    """reports/bench-retarget.md as `make bench-retarget` makes it now (needs make build)."""
    out = tmp_path_factory.mktemp("rep") / "bench-retarget.md"
    assert bench_retarget.main(out) == 0
    return out.read_text()


def test_stale_retarget_report_is_caught(retarget_report):
    """Issue 39's case: the committed table said 1-4 pins extended; the command writes 0."""
    rep = reports.entry("reports/bench-retarget.md")
    stale = (CASES / "reports" / "bench-retarget-stale.md").read_text().splitlines()
    assert reports.differs(retarget_report.encode(), "\n".join(stale).encode(), rep, "x") is not None
    # with the header sentence as made now, the pins column alone still differs
    stale[2] = retarget_report.splitlines()[2]
    d = reports.differs(retarget_report.encode(), ("\n".join(stale) + "\n").encode(), rep, "x")
    assert d is not None and "-| ostrack_t272__inv_1 | <volatile> | 3.7536 -> 5.6304 | 2 | equal | 2 |" in d, d


def test_retarget_report_seconds_aside_pair(retarget_report):
    rep = reports.entry("reports/bench-retarget.md")
    # inside: every second and the load average changed -> equal
    moved = re.sub(r"\d+\.\d ms|\| \d+\.\d \||\d+\.\d+ s:|\d+\.\d, \d+\.\d, \d+\.\d",
                   lambda m: re.sub(r"\d", "7", m.group(0)), retarget_report)
    assert moved != retarget_report
    assert reports.differs(moved.encode(), retarget_report.encode(), rep, "x") is None
    # past: one pins-extended entry, one device count, one area, the bound: each caught
    for a, b in ((r"\| equal \| 0 \|$", "| equal | 1 |"), (r"\| 2 \| equal", "| 3 | equal"),
                 (r"3\.7536 ->", "3.7537 ->"), (r"bound: 1 s", "bound: 2 s")):
        bad = re.sub(a, b, retarget_report, count=1, flags=re.M)
        assert bad != retarget_report, a
        assert reports.differs(bad.encode(), retarget_report.encode(), rep, "x") is not None, a


def test_pnr_report_runtime_aside_pair():
    rep = reports.entry("reports/pnr.md")
    text = (ROOT / "reports" / "pnr.md").read_text()
    moved = re.sub(r"(\| runtime \(flow[^|]*\| )[^|]*\|", r"\g<1>1 s + 2 s + 3 s + 0.1 s on 8 cores |", text)
    assert moved != text and reports.differs(moved.encode(), text.encode(), rep, "x") is None
    m = re.search(r"\| runtime \(flow[^\n]*\n(\|[^\n]*\d[^\n]*)", text)
    bad = text.replace(m.group(1), re.sub(r"\d", "9", m.group(1), count=1), 1) if m else text + "x"
    assert reports.differs(bad.encode(), text.encode(), rep, "x") is not None


def test_binary_report_compared_byte_for_byte():
    rep = reports.entry("reports/pnr_t272.png")
    png = (ROOT / "reports" / "pnr_t272.png").read_bytes()
    assert reports.differs(png, png, rep, "x") is None
    assert reports.differs(png[:-1] + bytes([png[-1] ^ 1]), png, rep, "x") is not None
