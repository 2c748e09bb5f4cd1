"""Writing a command's output files: never over a file the command reads, all or none.

`check` refuses (one line) when an output is one of the inputs by any name: the same path
spelt another way (relative, `..`, a symlink on the way) or the same file under another
name (a hard link, a symlink to it). It runs before any work, so a refused command has
read and written nothing.

`write_all` writes each file to a fresh temporary name beside it (created exclusively, so
no existing file, the input included, is ever written through) and renames them all only
when every one was written; on failure it removes its temporary files and the folders it
made.
"""
from __future__ import annotations

import os
from pathlib import Path

from .tech import RuleError, one_line


class OutputError(RuleError):
    """An output that would destroy an input, or that cannot be written."""


def same_file(a: Path, b: Path) -> str | None:
    """How a and b are one file ('same path', 'through a symlink', 'a hard link'), or None."""
    a, b = Path(a), Path(b)
    if os.path.abspath(a) == os.path.abspath(b):
        return "same path"
    if a.resolve() == b.resolve():
        return "through a symlink"
    try:
        if os.path.samefile(a, b):      # same device and inode: a hard link
            return "a hard link"
    except OSError:                     # either does not exist yet: not the same file
        pass
    return None


def check(inputs: dict, outputs: dict, what: str, error=OutputError,
          hint: str = "give the output another name") -> None:
    """inputs/outputs: {role: path}. Raise error(one line) when an output is an input or
    two outputs are one file; `what` names the command's output argument (e.g. `-o X`)."""
    ins = [(r, Path(p)) for r, p in inputs.items() if p is not None]
    outs = [(r, Path(p)) for r, p in outputs.items()]
    for ro, o in outs:
        for ri, i in ins:
            how = same_file(o, i)
            if how:
                raise error(f"{what}: the {ro} {o} would overwrite the {ri} {i} ({how}); "
                            f"nothing written: {hint}")
    for k, (ra, a) in enumerate(outs):
        for rb, b in outs[k + 1:]:
            how = same_file(a, b)
            if how:
                raise error(f"{what}: the {ra} {a} and the {rb} {b} are one file ({how}); "
                            "nothing written")


def _reserve(p: Path) -> Path:
    """A new, empty file beside p whose name keeps p's suffix (KLayout picks the format by
    it); O_EXCL: never an existing file, so neither the input nor a user's file is reused."""
    for n in range(1000):
        tmp = p.with_name(f".{p.name}.{os.getpid()}.{n}{p.suffix}")
        try:
            os.close(os.open(tmp, os.O_WRONLY | os.O_CREAT | os.O_EXCL, 0o666))
            return tmp
        except FileExistsError:
            continue
    raise OSError(f"no free temporary name beside {p}")


def write_all(files: dict, what: str, error=OutputError) -> None:
    """files: {path: text (str) or a callable writing that path}. All are written or none."""
    made, tmps = [], {}
    try:
        for p in files:
            missing = [d for d in [Path(p).parent, *Path(p).parent.parents] if not d.exists()]
            Path(p).parent.mkdir(parents=True, exist_ok=True)
            made += [d for d in missing if d not in made]
        for p, body in files.items():
            tmps[p] = tmp = _reserve(Path(p))
            if callable(body):
                body(tmp)
            else:
                tmp.write_text(body)
        for p, tmp in tmps.items():
            tmp.replace(p)
    except (OSError, RuntimeError) as e:
        for tmp in tmps.values():
            try:
                tmp.unlink()
            except OSError:
                pass
        for d in sorted(made, key=lambda d: len(d.parts), reverse=True):
            try:
                d.rmdir()
            except OSError:
                pass
        raise error(f"{what}: cannot write ({one_line(e)})") from None
