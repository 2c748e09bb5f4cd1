"""What the flow actually used, against spec.yaml (`make speccheck`, part of `make test`):

  * every committed Liberty file: the set of corner files each library must have, and in each
    its corner's model section, temperature and voltages (header and operating conditions) and
    its limits (max_transition, max_capacitance, max_fanout) -> libchar.spec_problems;
  * the routed every-cell block of each template: the SDC and derates OpenSTA wrote back after
    reading them, the RC corner and OpenRCX rules of each timing corner, the Liberty corner it
    was timed with, every spec timing corner timed -> pnr.spec_problems.

  * the kit's netgen setup that LVS reads: the W and L tolerance of every device model the
    schematics use -> lvs_problems (spec.yaml bounds.lvs.tolerance, where the LVS pairs take it).

Then damaged copies that must each be caught by the same functions: the clock period changed,
a derate dropped, an RC corner swapped for another, a max_transition doubled, the setup's W
tolerance loosened.
Writes build/speccheck.json ({"problems": [...], "damaged": {name: caught}}); exit 1 when the
flow differs from the spec or a damaged copy is not caught.
"""
from __future__ import annotations

import argparse
import json
import re
import shutil
import sys
import tempfile
from pathlib import Path

from .. import cells as lib
from .. import libchar, pnr, spec, templates
from . import signoff

ROOT = spec.ROOT


def _templates(build: Path) -> list:
    out = []
    for tn in spec.get("brief.templates"):
        if (templates.TEMPLATE_DIR / f"{tn}.yaml").exists():
            out.append(templates.load(tn))
    return out


def liberty_problems(t) -> list[str]:
    d = ROOT / "libs" / t.library / "lib"
    want = set(libchar.all_corners(list(lib.CELLS)))
    have = {p.name[len(t.library) + 2:-4]: p for p in d.glob(f"{t.library}__*.lib")}
    probs = [f"{t.library}: no Liberty at corner {c}" for c in sorted(want - set(have))]
    probs += [f"{t.library}: Liberty at corner {c} that the spec does not characterise" for c in sorted(set(have) - want)]
    for c, p in sorted(have.items()):
        probs += [f"{p.relative_to(ROOT)}: {x}" for x in libchar.spec_problems(p)]
    return probs


# ----------------------------------------------------------------------------- damaged copies
def copy_timing(src: Path, work: Path) -> tuple[Path, dict]:
    """A timing.json and the SDC files it names copied into work/ (the copy points at them):
    (path of the copied json, its record). Edit the record, write_record, then check the copy."""
    d = json.loads(Path(src).read_text())
    for c, r in d.get("corners", {}).items():
        if r.get("sdc_written"):
            dst = work / f"{c}.written.sdc"
            shutil.copy(r["sdc_written"], dst)
            r["sdc_written"] = str(dst)
    if d.get("orfs_sdc"):
        dst = work / "orfs.sdc"
        shutil.copy(d["orfs_sdc"], dst)
        d["orfs_sdc"] = str(dst)
    out = work / "timing.json"
    write_record(out, d)
    return out, d


def write_record(path: Path, d: dict) -> None:
    path.write_text(json.dumps(d, indent=1))


def first_corner(d: dict) -> str:
    """The first spec timing corner (the one every record damage edits)."""
    return spec.get("block.timing_corners")[0]


def edit_written_sdc(d: dict, pattern: str, repl) -> bool:
    """Replace the first match of `pattern` (multi-line) in the first timing corner's written
    SDC; False when nothing matched (the damage did not apply)."""
    sdc = Path(d["corners"][first_corner(d)]["sdc_written"])
    text, n = re.subn(pattern, repl, sdc.read_text(), count=1, flags=re.M)
    sdc.write_text(text)
    return n == 1


# record damages: each edits a copied record (and its SDC copies), True when it applied
def damage_period(d: dict) -> bool:
    return edit_written_sdc(d, r"(^create_clock\b.*-period\s+)([\d.eE+-]+)",
                            lambda m: m.group(1) + f"{2 * float(m.group(2)):.6f}")


def damage_derate(d: dict) -> bool:
    return edit_written_sdc(d, r"^\s*set_timing_derate\b.*-late\b.*\n", "")


def damage_rc_swap(d: dict) -> bool:
    r = d["corners"][first_corner(d)]
    other = next(x for x in spec.get("rc_corners") if x != r["rc"])
    r["rc"] = other
    r["rules"] = r["rules_read"] = str(spec.rcx_rules(other))
    return True


def record_damage(fn):
    """A damage of the routed block's record, run on a copy: the problems pnr.spec_problems
    finds in it ([] when the damage could not be applied, i.e. not caught)."""
    def run_on_copy(t, build: Path, work: Path) -> list[str]:
        p, d = copy_timing(pnr.timing_json(t, build), work)
        if not fn(d):
            return []
        write_record(p, d)
        return pnr.spec_problems(t, build, timing=p)
    return run_on_copy


def schematic_models() -> set[str]:
    """The device models the hand-written schematics instantiate."""
    from .. import kitmodels
    return set().union(*(kitmodels.devices(f.read_text()) for f in sorted(signoff.SCHEMATICS.glob("*.cdl"))))


def lvs_problems(setup: Path | None = None) -> list[str]:
    """The LVS setup's W and L tolerance of each model the schematics use, against spec.yaml."""
    from . import lvs
    src = Path(setup or lvs.setup_file())
    have, want = lvs.tolerances(src), spec.get("bounds.lvs.tolerance")
    probs = []
    for m in sorted(schematic_models()):
        for prop, v in sorted(want.items()):
            got = have.get(m, {}).get(prop)
            if got is None or abs(got - float(v)) > 1e-12:
                probs.append(f"{src.name}: {m} {prop} tolerance {got} (spec.yaml bounds.lvs.tolerance.{prop} {v})")
    return probs


def damage_lvs_tolerance(work: Path) -> list[str]:
    """The kit setup copied with every W tolerance 0.01 read as 0.02."""
    from . import lvs
    dst = work / lvs.setup_file().name
    text = lvs.setup_file().read_text()
    dst.write_text(re.sub(r"\{w 0\.01\}", "{w 0.02}", text))
    return lvs_problems(dst) if dst.read_text() != text else []


def damage_max_transition(t, build: Path, work: Path) -> list[str]:
    """One pin's max_transition doubled in the first logic cell of the first core corner's file
    (libchar.damage_limit, as libcheck's own control)."""
    src = libchar.lib_path(t, spec.get("liberty.core_corners")[0])
    key = next(k for k in lib.CELLS if libchar.kind(k) == "logic")
    dst = work / src.name
    dst.write_text(libchar.damage_limit(src.read_text(), t.cell_name(*key.rsplit("_", 1)), "max_transition", 2.0))
    return libchar.spec_problems(dst)


DAMAGE = {"period changed": record_damage(damage_period), "late derate dropped": record_damage(damage_derate),
          "RC corner swapped": record_damage(damage_rc_swap), "max_transition doubled": damage_max_transition}


def run(build: Path) -> dict:
    probs: list[str] = lvs_problems()
    ts = _templates(build)
    for t in ts:
        probs += liberty_problems(t)
        probs += [f"{t.name} block: {x}" for x in pnr.spec_problems(t, build)]
    damaged = {}
    for t in ts:
        for name, fn in DAMAGE.items():
            with tempfile.TemporaryDirectory(prefix="speccheck_", dir=signoff.libdir(t, build)) as w:
                try:
                    got = fn(t, build, Path(w))
                except (OSError, KeyError, ValueError, StopIteration) as e:
                    got = []
                    probs.append(f"{t.name} damaged copy '{name}' could not be made: {e}")
            damaged[f"{t.name}: {name}"] = bool(got)
    # the kit's netgen setup is one file for every template: its damage runs once
    with tempfile.TemporaryDirectory(prefix="speccheck_") as w:
        try:
            damaged["LVS W tolerance loosened"] = bool(damage_lvs_tolerance(Path(w)))
        except (OSError, ValueError) as e:
            damaged["LVS W tolerance loosened"] = False
            probs.append(f"damaged copy 'LVS W tolerance loosened' could not be made: {e}")
    return {"problems": probs, "damaged": damaged}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m ostrack.verify.speccheck", description=__doc__.split("\n")[0])
    ap.add_argument("--build", default=str(ROOT / "build"))
    a = ap.parse_args(argv)
    build = Path(a.build)
    try:
        res = run(build)
    except spec.SpecError as e:
        print(f"speccheck: {e}", file=sys.stderr)
        return 1
    (build / "speccheck.json").write_text(json.dumps(res, indent=1) + "\n")
    for p in res["problems"]:
        print(f"speccheck: differs from spec.yaml: {p}")
    for k, v in res["damaged"].items():
        print(f"speccheck: damaged copy {k}: {'caught' if v else 'NOT CAUGHT'}")
    ok = not res["problems"] and all(res["damaged"].values())
    print(f"speccheck: {'PASS' if ok else 'FAIL'} ({len(res['problems'])} differences, "
          f"{sum(res['damaged'].values())}/{len(res['damaged'])} damaged copies caught)")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
