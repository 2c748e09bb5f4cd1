"""Small ngspice batch runner shared by sizing, benches and characterisation.

One model file for the whole project: the kit's `combined` library (the continuous
re-fit), which loads ~3x faster than libs.tech/ngspice and is what every bench uses.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

CORNERS = ("tt", "ss", "ff", "sf", "fs", "tt_mm", "ss_mm", "ff_mm", "sf_mm", "fs_mm")


class SpiceError(RuntimeError):
    pass


def pdk_dir() -> Path:
    root = os.environ.get("PDK_ROOT")
    pdk = os.environ.get("PDK", "sky130A")
    if not root:
        raise SpiceError("PDK_ROOT is not set: the sky130 models live under $PDK_ROOT/$PDK")
    return Path(root) / pdk


def model_lib() -> Path:
    return pdk_dir() / "libs.tech" / "combined" / "sky130.lib.spice"


def lib_line(corner: str) -> str:
    """The `.lib` card for a corner; ngspice does not expand $PDK_ROOT, so write the real path."""
    if corner not in CORNERS:
        raise SpiceError(f"unknown model corner {corner!r} (known: {', '.join(CORNERS)})")
    return f'.lib "{model_lib()}" {corner}'


# `name = value`, optionally followed by ngspice's trig/targ/from/to details of a .meas
_MEAS = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|failed)(?:\s+(?:targ|trig|from|to)\s*=.*)?\s*$", re.M)


def run(deck: str, workdir: str | Path | None = None, timeout_s: float = 600,
        name: str = "deck") -> dict[str, float | None]:
    """Run a deck in batch mode and return every `name = value` that ngspice printed
    (from .meas or `print`). A failed measurement is absent. Raises on a simulator error."""
    own = workdir is None
    wd = Path(tempfile.mkdtemp(prefix="ostrack-spice-")) if own else Path(workdir)
    wd.mkdir(parents=True, exist_ok=True)
    spinit = pdk_dir() / "libs.tech" / "ngspice" / "spinit"
    if spinit.exists():  # hsa semantics for nf/m, as the kit expects
        shutil.copy(spinit, wd / ".spiceinit")
    cir = wd / f"{name}.cir"
    cir.write_text(deck)
    try:
        p = subprocess.run(["ngspice", "-b", cir.name], cwd=wd, capture_output=True,
                           text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired as e:
        raise SpiceError(f"ngspice timed out after {timeout_s} s on {cir}") from e
    out = p.stdout + p.stderr
    (wd / f"{name}.log").write_text(out)
    if p.returncode != 0 or any(re.match(r"\s*error\b", l, re.I) and "measure" not in l
                                  for l in out.splitlines()):
        tail = "\n".join(out.splitlines()[-25:])
        raise SpiceError(f"ngspice failed on {cir} (rc={p.returncode}):\n{tail}")
    vals: dict[str, float | None] = {}
    for k, v in _MEAS.findall(out):
        if v != "failed":
            vals[k.lower()] = float(v)
    if own:
        shutil.rmtree(wd, ignore_errors=True)
    return vals
