"""The project spec (spec.yaml at the repository root): corners, block SDC, derates, Liberty
limits, sign-off bounds, seeds, the brief and the targets. Every number the flow uses for
these lives there once; code reads it through this module.

    from ostrack import spec
    spec.get("bounds.pex.tie_tol_v")      # a value by dotted path (SpecError if missing)
    spec.corner("ss_n40C_0v40")           # Corner(name, section, temp_c, vpwr_v, vddl_v, rc)

`OSTRACK_SPEC` points at another file (the spec check's damaged copies use it). A bad file is
one line naming the file, the key and what is wrong.
"""
from __future__ import annotations

import dataclasses
import functools
import hashlib
import json
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SECTIONS = ("tt", "ss", "ff", "sf", "fs")          # the kit's model sections (combined library)


class SpecError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    section: str
    temp_c: float
    vpwr_v: float
    vddl_v: float | None
    rc: str


def path() -> Path:
    return Path(os.environ.get("OSTRACK_SPEC") or ROOT / "spec.yaml")


def _num(p: Path, key: str, v) -> float:
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        raise SpecError(f"{p}: {key}: want a number, got {v!r}")
    return float(v)


def _need(p: Path, d: dict, key: str, dotted: str):
    if not isinstance(d, dict) or key not in d:
        raise SpecError(f"{p}: {dotted}: missing")
    return d[key]


def _check(p: Path, data) -> None:
    if not isinstance(data, dict):
        raise SpecError(f"{p}: not a YAML mapping")
    for top in ("corners", "rc_corners", "liberty", "block", "bounds", "seeds", "brief", "targets"):
        _need(p, data, top, top)
    rcs = data["rc_corners"]
    if not isinstance(rcs, list) or not rcs:
        raise SpecError(f"{p}: rc_corners: want a list of RC corner names")
    for name, c in data["corners"].items():
        k = f"corners.{name}"
        if not isinstance(c, dict):
            raise SpecError(f"{p}: {k}: want a mapping")
        extra = set(c) - {"section", "temp_c", "vpwr_v", "vddl_v", "rc"}
        if extra:
            raise SpecError(f"{p}: {k}: unknown key {sorted(extra)[0]!r}")
        sec = _need(p, c, "section", k + ".section")
        if sec not in SECTIONS:
            raise SpecError(f"{p}: {k}.section: {sec!r} is not a kit model section ({', '.join(SECTIONS)})")
        _num(p, k + ".temp_c", _need(p, c, "temp_c", k + ".temp_c"))
        v = _num(p, k + ".vpwr_v", _need(p, c, "vpwr_v", k + ".vpwr_v"))
        if not 0.0 < v <= 1.98:
            raise SpecError(f"{p}: {k}.vpwr_v: {v} V is outside the kit's 1.8 V devices' range (0, 1.98]")
        if "vddl_v" in c:
            _num(p, k + ".vddl_v", c["vddl_v"])
        if _need(p, c, "rc", k + ".rc") not in rcs:
            raise SpecError(f"{p}: {k}.rc: {c['rc']!r} is not one of rc_corners {rcs}")
    lib = data["liberty"]
    for grp in ("core_corners", "hv_corners"):
        for cn in _need(p, lib, grp, f"liberty.{grp}"):
            if cn not in data["corners"]:
                raise SpecError(f"{p}: liberty.{grp}: corner {cn!r} is not in corners")
    for cn, lim in _need(p, lib, "limits", "liberty.limits").items():
        if cn not in data["corners"]:
            raise SpecError(f"{p}: liberty.limits: corner {cn!r} is not in corners")
        for key in ("max_transition_ns", "max_capacitance_pf", "max_fanout"):
            if _num(p, f"liberty.limits.{cn}.{key}", _need(p, lim, key, f"liberty.limits.{cn}.{key}")) <= 0:
                raise SpecError(f"{p}: liberty.limits.{cn}.{key}: must be > 0")
    for cn in lib["core_corners"] + lib["hv_corners"]:
        if cn not in lib["limits"]:
            raise SpecError(f"{p}: liberty.limits.{cn}: missing (every Liberty corner has limits)")
    blk = data["block"]
    sdc = _need(p, blk, "sdc", "block.sdc")
    for key in ("period_ns", "input_delay_frac", "output_delay_frac", "output_load_pf"):
        if _num(p, f"block.sdc.{key}", _need(p, sdc, key, f"block.sdc.{key}")) < 0:
            raise SpecError(f"{p}: block.sdc.{key}: must be >= 0")
    der = _need(p, blk, "derates", "block.derates")
    e = _num(p, "block.derates.early", _need(p, der, "early", "block.derates.early"))
    l_ = _num(p, "block.derates.late", _need(p, der, "late", "block.derates.late"))
    if not 0 < e <= 1.0 <= l_:
        raise SpecError(f"{p}: block.derates: want 0 < early <= 1 <= late, got {e} / {l_}")
    for cn in _need(p, blk, "timing_corners", "block.timing_corners"):
        if cn not in data["corners"]:
            raise SpecError(f"{p}: block.timing_corners: corner {cn!r} is not in corners")
    for k, v in data["seeds"].items():
        if not isinstance(v, int) or isinstance(v, bool):
            raise SpecError(f"{p}: seeds.{k}: want an integer, got {v!r}")


@functools.lru_cache(maxsize=None)
def _load(p: str) -> dict:
    import yaml
    fp = Path(p)
    try:
        data = yaml.safe_load(fp.read_text())
    except FileNotFoundError:
        raise SpecError(f"{fp}: no spec file (the repository root holds spec.yaml)") from None
    except yaml.YAMLError as e:
        mark = getattr(e, "problem_mark", None)
        where = f" line {mark.line + 1}" if mark else ""
        raise SpecError(f"{fp}:{where}: not valid YAML ({getattr(e, 'problem', e)})") from None
    _check(fp, data)
    return data


def data() -> dict:
    return _load(str(path()))


def get(dotted: str):
    """A value by dotted path, e.g. get("block.sdc.period_ns")."""
    d = data()
    cur = d
    for i, part in enumerate(dotted.split(".")):
        if not isinstance(cur, dict) or part not in cur:
            raise SpecError(f"{path()}: {'.'.join(dotted.split('.')[:i + 1])}: missing")
        cur = cur[part]
    return cur


def corner(name: str) -> Corner:
    c = data()["corners"].get(name)
    if c is None:
        raise SpecError(f"{path()}: corners.{name}: missing (known: {', '.join(data()['corners'])})")
    return Corner(name, c["section"], float(c["temp_c"]), float(c["vpwr_v"]),
                  float(c["vddl_v"]) if "vddl_v" in c else None, c["rc"])


def corners() -> list[Corner]:
    return [corner(n) for n in data()["corners"]]


def seed(name: str) -> int:
    return int(get(f"seeds.{name}"))


def digest(*keys: str) -> str:
    """sha256 of the named parts of the spec (canonical JSON), for input hashes of cached results."""
    return hashlib.sha256(json.dumps({k: get(k) for k in keys}, sort_keys=True).encode()).hexdigest()


def rcx_rules(rc: str) -> Path:
    """The kit's OpenRCX rules file of an RC corner ($PDK_ROOT/$PDK/libs.tech/openlane)."""
    from .tech import pdk_dir
    d = pdk_dir()
    return d / "libs.tech" / "openlane" / f"rules.openrcx.{d.name}.{rc}.calibre"


def main(argv=None) -> int:
    """`python -m ostrack.spec [KEY]`: check the spec, print a value (JSON) or a summary."""
    import sys
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv:
            print(json.dumps(get(argv[0])))
        else:
            d = data()
            print(f"{path()}: {len(d['corners'])} corners, {len(d['targets'])} targets, ok")
    except SpecError as e:
        print(f"spec: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
