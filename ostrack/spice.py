"""Small ngspice batch runner shared by sizing, benches and characterisation.

One model file for the whole project: the kit's `combined` library (the continuous
re-fit), which loads ~3x faster than libs.tech/ngspice and is what every bench uses. A run
reads only the model files of its `.lib` section that define a device the deck instantiates
(ostrack.kitmodels.reduce: the whole section took ~4 s of every run, most of the sign-off's
ngspice time; tests/test_kitmodels.py holds the two equal). The characteriser reads the whole
section (`whole_models`): the Liberty files come from the kit's library as it stands.

Every run gets a folder of its own, prepared by `prepare_dir`: its `.spiceinit` is the kit's
spinit (hsa semantics for nf/m) plus `set num_threads=1`. This ngspice (OpenMP build) starts
2 threads per run and ignores OMP_NUM_THREADS; only that line makes it use one, so runs side
by side in a pool each take one core (tests/test_ngspice_threads.py reads the thread count
of a running ngspice).
"""
from __future__ import annotations

import fcntl
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from . import kitmodels

CORNERS = ("tt", "ss", "ff", "sf", "fs", "tt_mm", "ss_mm", "ff_mm", "sf_mm", "fs_mm")


class SpiceError(RuntimeError):
    pass


def pdk_dir() -> Path:
    """$PDK_ROOT/$PDK (tech.pdk_dir: one KitError line when unset or not a kit)."""
    from .tech import pdk_dir as _kit
    return _kit()


THREADS_LINE = "set num_threads=1"


def spinit_text() -> str:
    """The run folder's `.spiceinit`: the kit's ngspice spinit, then one simulation thread."""
    kit = pdk_dir() / "libs.tech" / "ngspice" / "spinit"
    if not kit.is_file():
        raise SpiceError(f"{kit}: the kit's ngspice spinit is missing (hsa semantics for nf/m)")
    text = kit.read_text()
    return text + ("" if text.endswith("\n") else "\n") + \
        "* ostrack: one thread per ngspice (this build starts 2 and ignores OMP_NUM_THREADS)\n" + \
        THREADS_LINE + "\n"


def prepare_dir(workdir: str | Path) -> Path:
    """Create a run folder and write its `.spiceinit` (every spice.run goes through here)."""
    wd = Path(workdir)
    wd.mkdir(parents=True, exist_ok=True)
    (wd / ".spiceinit").write_text(spinit_text())
    return wd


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
        name: str = "deck", whole_models: bool = False) -> dict[str, float | None]:
    """Run a deck in batch mode and return every `name = value` that ngspice printed
    (from .meas or `print`). A failed measurement is absent. Raises on a simulator error.
    Unless `whole_models`, the kit's `.lib` section is read only as far as the deck needs."""
    own = workdir is None
    wd = Path(tempfile.mkdtemp(prefix="ostrack-spice-") if own else workdir)
    wd.mkdir(parents=True, exist_ok=True)
    if not whole_models:
        try:
            deck = kitmodels.reduce(deck, wd)
        except kitmodels.KitModelError as e:
            raise SpiceError(str(e)) from None
    cir = wd / f"{name}.cir"
    # one run at a time per folder: a second process that gets here while a run holds the
    # folder fails at once instead of sharing .spiceinit, decks and logs (released on exit)
    with open(wd / ".ostrack-run.lock", "w") as lock:
        try:
            fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            raise SpiceError(f"{wd}: another ngspice run is using this folder (every run needs its own)") from None
        prepare_dir(wd)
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
