"""The kit's ngspice models, read as far as a deck needs them (issue 51).

A section of the kit's combined library (libs.tech/combined/sky130.lib.spice, `.lib <section>`)
includes every model file of the process: the continuous FET, BJT, diode, resistor and
capacitor models, and the legacy discrete ones (RF, vpp caps, SONOS, SRAM; ~120 files). ngspice
spends ~4 s of every run reading them, whatever the deck instantiates; a bench that runs ngspice
once per cell and corner spends most of its time there. `lines(section, used)` writes the same
section out, line for line, without the includes whose files (with what they include) define
models but none of the devices in `used`. Every `.param` and every include that defines no
model (parameter files) is kept; a device that no kept file defines is one KitModelError line.
Monte Carlo sections (mc, *_mm) are refused: their draws follow the order of every file read,
so a part of the section gives another sample.

Which devices a deck uses is read from its text and the netlists it includes (`devices`);
`reduce` rewrites a whole deck. spice.run applies it to every run but the characteriser's
(ostrack.char reads the whole section: what made the Liberty files is the kit's library as it
stands), and the independent bench (verify/libindep.py) writes its decks with `lines`.
tests/test_kitmodels.py holds the written section to the whole one: every device and size of
the committed CDL, at every (section, temperature) of the spec's corners and of the committed
Liberty files, draws the same currents and has the same gate capacitance.
"""
from __future__ import annotations

import re
import threading
from pathlib import Path

from . import tech

COMBINED = Path("libs.tech") / "combined" / "sky130.lib.spice"
_MODEL = re.compile(r"^\s*\.(?:subckt|model)\s+(\S+)", re.M | re.I)
_INCLUDE = re.compile(r"""^\s*\.include\s+["']?([^"'\s]+)""", re.M | re.I)
_DEVICE = re.compile(r"\b(sky130_fd_pr__\w+)", re.I)


class KitModelError(RuntimeError):
    pass


class MonteCarloSection(KitModelError):
    pass


def kit() -> Path:
    """$PDK_ROOT/$PDK (tech.pdk_dir), its error as one KitModelError line."""
    try:
        return tech.pdk_dir()
    except tech.KitError as e:
        raise KitModelError(str(e)) from None


_MEMO: dict[Path, frozenset[str]] = {}
_LOCK = threading.Lock()


def _defines(path: Path, _open: tuple = ()) -> frozenset[str]:
    """Model names (.subckt, .model; lower case) that `path` and the files it includes define
    (once per process, only whole answers kept: benches call this from threads; a missing file
    is one KitModelError line)."""
    path = path.resolve()
    with _LOCK:
        if path in _MEMO:
            return _MEMO[path]
    if path in _open:                           # an include cycle: its files are being read
        return frozenset()
    try:
        text = path.read_text(errors="replace")
    except OSError as e:
        raise KitModelError(f"{path}: cannot read a file the kit's model library includes ({e.strerror})") from None
    names = {n.lower() for n in _MODEL.findall(text)}
    for inc in _INCLUDE.findall(text):
        names |= _defines(path.parent / inc, _open + (path,))
    with _LOCK:
        _MEMO[path] = frozenset(names)
    return _MEMO[path]


def devices(text: str, base: Path | None = None) -> set[str]:
    """The kit devices (sky130_fd_pr__*, lower case) a deck or netlist instantiates, with those
    of the netlists it `.include`s (relative to `base`, else absolute). Comment and dot lines
    (.subckt, .model, .lib, .param) are not read; nor are the kit's model files (libs.tech,
    libs.ref/sky130_fd_pr), which name their own inner models."""
    skip = (kit() / "libs.tech").resolve(), (kit() / "libs.ref" / "sky130_fd_pr").resolve()
    return _devices(text, base, skip, set())


def _devices(text: str, base: Path | None, skip: tuple, seen: set) -> set[str]:
    body = "\n".join(ln for ln in text.splitlines() if not ln.lstrip().startswith(("*", ".")))
    out = {d.lower() for d in _DEVICE.findall(body)}
    for inc in _INCLUDE.findall(text):
        f = Path(inc) if base is None or Path(inc).is_absolute() else Path(base) / inc
        f = f.resolve()
        if f in seen or any(d == f or d in f.parents for d in skip):
            continue
        seen.add(f)
        if f.is_file():
            out |= _devices(f.read_text(errors="replace"), f.parent, skip, seen)
    return out


def section_text(section: str, lib: Path | None = None) -> tuple[Path, str]:
    lib = lib or kit() / COMBINED
    if not lib.is_file():
        raise KitModelError(f"{lib}: the kit's model library is missing")
    m = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl\b", lib.read_text(errors="replace"),
                  re.M | re.S | re.I)
    if not m:
        raise KitModelError(f"{lib}: no section {section!r}")
    return lib, m.group(1)


def lines(section: str, used: set[str], lib: Path | None = None) -> list[str]:
    """Section `section` of the kit's combined library as deck lines: its `.param` lines and its
    includes (absolute paths), but those whose files define models and none in `used`."""
    lib, body = section_text(section, lib)
    # a Monte Carlo section draws its variations in the order the files are read: without some
    # of them every device gets another draw (a sample, not the same one)
    if re.search(r"^\s*\.param\s+MC_(?:PR|MM)_SWITCH\s*=\s*(?!0\s*$)", body, re.M | re.I):
        raise MonteCarloSection(f"section {section} of {lib} draws Monte Carlo variations: read it whole (.lib)")
    out, found = [], set()
    for ln in body.splitlines():
        s = ln.strip()
        if not s or s.startswith("*"):
            continue
        inc = _INCLUDE.match(s)
        if not inc:
            out.append(s)
            continue
        f = lib.parent / inc.group(1)
        names = _defines(f)
        if names and not names & used:
            continue
        found |= names & used
        out.append(f'.include "{f}"')
    if used - found:
        raise KitModelError(f"device {', '.join(sorted(used - found))}: no model in section {section} of {lib}")
    return out


_LIB = re.compile(r"""^[ \t]*\.lib[ \t]+["']?([^"'\s]+)["']?[ \t]+(\w+)[ \t]*$""", re.M | re.I)


def reduce(deck: str, base: Path | None = None) -> str:
    """`deck` with each `.lib` line of the kit's combined library replaced by `lines` of its
    section for the devices the deck instantiates (`devices`, includes read from `base`). A
    Monte Carlo section keeps its `.lib` line (see `lines`)."""
    combined = (kit() / COMBINED).resolve()

    def sub(m: re.Match) -> str:
        if Path(m.group(1)).resolve() != combined:
            return m.group(0)
        try:
            return "\n".join(lines(m.group(2), devices(deck, base)))
        except MonteCarloSection:
            return m.group(0)
    return _LIB.sub(sub, deck)
