"""Schematic damages for the LVS gate (issue 53), and shared case c-lvs-damage.

The layout stays as built; a copy of schematics/ has one cell's file edited:
  * two nets exchanged in the body (swap_nets): netgen finds other connections;
  * two ports exchanged in the .subckt line (swap_ports): every net keeps its name, so netgen,
    which pairs pins by name, matches; the gate's port-order check (lvs.port_problem) must fail;
  * a device property planted one step past / inside the kit setup's tolerance (scale_property):
    the W and L pairs. The tolerance and the step are spec.yaml's (bounds.lvs), not netgen's;
    speccheck holds the kit setup to the same tolerance.

c-lvs-damage (tests/fixtures/c-lvs-damage/README.md, a copy of ../shared/cases/c-lvs-damage)
is run as its table says: each row's line replaced in a copy, and the LVS verdict compared with
the row's "LVS must".
"""
from __future__ import annotations

import re
import shutil
from pathlib import Path

from .. import spec
from . import signoff

CASE = signoff.ROOT / "tests" / "fixtures" / "c-lvs-damage" / "README.md"


class EditError(ValueError):
    """An edit that would leave the schematic as it was (the damage would test nothing)."""


def _body(ln: str) -> bool:
    return bool(ln.strip()) and not ln.lstrip().startswith(("*", ".", "+"))


def swap_nets(text: str, a: str, b: str) -> str:
    """Nets a and b exchanged on every device line (the .subckt line kept)."""
    out = []
    for ln in text.splitlines():
        if _body(ln):
            ln = " ".join(b if x == a else a if x == b else x for x in ln.split())
        out.append(ln)
    return "\n".join(out) + "\n"


def swap_ports(text: str, a: str, b: str) -> str:
    """Ports a and b exchanged in the .subckt line only (every net keeps its name)."""
    out = []
    for ln in text.splitlines():
        if ln.strip().lower().startswith(".subckt"):
            w = ln.split()
            if a not in w[2:] or b not in w[2:]:
                raise EditError(f"{w[1]}: no ports {a} and {b} in its subckt line")
            ln = " ".join(w[:2] + [b if x == a else a if x == b else x for x in w[2:]])
        out.append(ln)
    return "\n".join(out) + "\n"


def bound(prop: str) -> tuple[float, float]:
    """(tolerance, pair step) of a device property, relative: spec.yaml bounds.lvs."""
    b = spec.get("bounds.lvs")
    return float(b["tolerance"][prop]), float(b["pair_step"])


def planted(v: float, prop: str, sign: int, steps: int) -> float:
    """v moved to the bound's other side (sign +1: larger, -1: smaller) by tol + steps x step
    (steps +1: one step past the tolerance, -1: one step inside it), 6 significant digits."""
    tol, step = bound(prop)
    return float(f"{v * (1 + sign * (tol + steps * step)):.6g}")


def scale_property(text: str, devices: str, prop: str, sign: int, steps: int) -> str:
    """The property `prop` (w or l) of each named device line (space-separated instance names,
    e.g. all fingers of one merged device) planted by `planted`."""
    names = devices.split()
    out, done = [], set()
    for ln in text.splitlines():
        w = ln.split()
        if _body(ln) and w[0] in names:
            for i, x in enumerate(w):
                if x.lower().startswith(prop + "="):
                    w[i] = f"{prop}={planted(float(x.split('=', 1)[1]), prop, sign, steps):g}"
                    done.add(w[0])
            ln = " ".join(w)
        out.append(ln)
    if done != set(names):
        raise EditError(f"no {prop}= on device(s) {' '.join(sorted(set(names) - done))}")
    return "\n".join(out) + "\n"


def copy_with(key: str, text: str, where: Path, src: Path | None = None) -> Path:
    """A copy of the schematics folder in `where` with <key>.cdl replaced by `text`."""
    src = Path(src or signoff.SCHEMATICS)
    if text == (src / f"{key}.cdl").read_text():
        raise EditError(f"{key}.cdl: the edit changes nothing")
    where.mkdir(parents=True, exist_ok=True)
    for f in src.glob("*.cdl"):
        shutil.copy(f, where / f.name)
    (where / f"{key}.cdl").write_text(text)
    return where


def edited(key: str, fn, args, where: Path) -> Path:
    """schematics/ copied to `where` with fn(text, *args) applied to <key>.cdl."""
    return copy_with(key, fn((signoff.SCHEMATICS / f"{key}.cdl").read_text(), *args), where)


# ------------------------------------------------------------------ shared case c-lvs-damage
def _cell(s: str) -> str:
    return s.strip().strip("`").strip()


def case_rows(path: Path = CASE) -> list[dict]:
    """The case's table: {name, file, old, new, must} per row, `new` written out in full (the
    table's "... w=0.66 l=0.5" keeps the line's words but its last two)."""
    if not path.exists():
        raise FileNotFoundError(f"{path}: c-lvs-damage is not copied (tests/fixtures)")
    rows, head = [], None
    for ln in path.read_text().splitlines():
        if not ln.startswith("|"):
            continue
        cols = [c.strip() for c in ln.strip().strip("|").split("|")]
        if head is None:
            head = [c.lower() for c in cols]
            continue
        if set("".join(cols)) <= set("-: "):
            continue
        r = dict(zip(head, cols))
        old, new = _cell(r["line as committed"]), _cell(r["line in the copy"])
        if new.startswith("..."):
            tail = new[3:].split()
            new = " ".join(old.split()[:-len(tail)] + tail)
        must = r["lvs must"].strip().lower()
        if must not in ("pass", "fail"):
            raise ValueError(f"{path.name} row {r['name']}: LVS must {must!r} (pass or fail)")
        rows.append(dict(name=r["name"], file=r["file"], old=old, new=new, must=must))
    if not rows:
        raise ValueError(f"{path}: no table rows")
    return rows


def case_copy(row: dict, where: Path) -> tuple[str, Path]:
    """(cell key, schematics copy) for one row: its line replaced, which must be there once."""
    key = Path(row["file"]).stem
    text = (signoff.SCHEMATICS / row["file"]).read_text()
    lines = text.splitlines()
    hits = [i for i, ln in enumerate(lines) if re.sub(r"\s+", " ", ln.strip()) == row["old"]]
    if len(hits) != 1:
        raise EditError(f"{row['name']}: line '{row['old']}' is in {row['file']} {len(hits)} times, not once")
    lines[hits[0]] = row["new"]
    return key, copy_with(key, "\n".join(lines) + "\n", where)


def run_case(t, build, tmp: Path, path: Path = CASE) -> dict:
    """Every row through the LVS gate (signoff.run_lvs, the built library's layout): caught when
    each row's verdict is what the case says."""
    gds = signoff.libdir(t, build) / f"{t.library}.gds"
    got, ok, keys = [], True, []
    for row in case_rows(path):
        key, sch = case_copy(row, tmp / f"c_lvs_{row['name']}")
        keys.append(key)
        name = t.cell_name(*key.rsplit("_", 1))
        r = signoff.run_lvs(t, tmp / f"c_lvs_{row['name']}_run", gds=gds, names={name: key},
                            log=lambda *_: None, schematics=sch)[key]
        verdict = "pass" if r["match"] else "fail"
        ok &= verdict == row["must"]
        got.append(f"{row['name']} {verdict}{'' if verdict == row['must'] else ' (must ' + row['must'] + ')'}"
                   f" [{r['result'][:90]}]")
    return dict(check="lvs (netgen + port order)", cell=" ".join(dict.fromkeys(keys)), caught=ok, detail="; ".join(got))
