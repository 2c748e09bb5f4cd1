"""The docs against the product: every command, make target, module, function, repository path,
test name and spec.yaml key that README.md, docs/ and reports/ quote must exist as quoted.

Issue 39: the README told users to run `ostrack retarget ...` when no such command existed.
Whatever a page quotes in code (fenced blocks and `inline` spans) is read as a claim:

- `make [VAR=x] T ...`: every T is a target of the Makefile (explicit or a pattern rule);
- `ostrack SUB [--flag]` (the command `make` installs in .venv/bin): `ostrack SUB --help` runs
  and lists every flag quoted;
- `python -m M [SUB] [--flag]`: M is a module that runs as a program, SUB and every flag appear
  in its source (or its package's CLI) as a string;
- `ostrack.mod.attr` (a dotted name, with or without a call): the module imports and has attr;
- a repository path (`ostrack/...`, `tests/...::test_x`, `schematics/...`, `<lib>` and `*` as
  wildcards): the file or folder exists, the test function is defined in it;
- `bounds.x.y` and other dotted keys whose first part is a top-level key of spec.yaml: the key
  exists there.

Figures in the prose are not read here: a page points to the report that holds a figure, and
ostrack.verify.reports holds every committed report to what its command makes.

    python -m ostrack.verify.docclaims [FILE ...]     # default: README.md, docs/*.md, reports/*.md
"""
from __future__ import annotations

import ast
import functools
import glob
import importlib
import importlib.util
import re
import shlex
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import spec

ROOT = Path(__file__).resolve().parents[2]
# top-level names of the repository that a quoted path may start with (build/ is made, not kept)
REPO_TOPS = ("ostrack", "tests", "docs", "reports", "schematics", "libs", "mk", "klayout", ".ci",
             "spec.yaml", "Makefile", "requirements.txt", "README.md")
FENCE = re.compile(r"^```[^\n]*\n(.*?)^```", re.M | re.S)
SPAN = re.compile(r"(?<!`)`([^`\n]+)`(?!`)")
ENV = re.compile(r"^[A-Z_][A-Z0-9_]*=\S*$")          # CI=true, HOME=..., LS_OUT=x
WRAPPERS = {"env", "taskset", "time", "nice", "sudo"}
OSTRACK = ROOT / ".venv" / "bin" / "ostrack"          # the command `make` installs


@dataclass(frozen=True)
class Claim:
    where: str          # file:line
    kind: str           # make, ostrack, module, attr, path, test, spec
    text: str


def default_files() -> list[Path]:
    return [ROOT / "README.md", *sorted((ROOT / "docs").glob("*.md")), *sorted((ROOT / "reports").glob("*.md"))]


def _lineno(text: str, pos: int) -> int:
    return text.count("\n", 0, pos) + 1


def _code(text: str) -> list[tuple[int, str, bool]]:
    """(line, code, is_block_line) of every fenced-block line and inline span."""
    out, spans_text = [], text
    for m in FENCE.finditer(text):
        first = _lineno(text, m.start(1))
        joined, start = "", None
        for i, line in enumerate(m.group(1).split("\n")):
            if start is None:
                start = first + i
            if line.rstrip().endswith("\\"):          # shell continuation
                joined += line.rstrip()[:-1] + " "
                continue
            out.append((start, joined + line, True))
            joined, start = "", None
        # blank the block so its backticks are not read as spans
        spans_text = spans_text[:m.start()] + re.sub(r"[^\n]", " ", m.group(0)) + spans_text[m.end():]
    for m in SPAN.finditer(spans_text):
        out.append((_lineno(spans_text, m.start()), m.group(1), False))
    return out


def _strip_comment(cmd: str) -> str:
    # a shell comment: ' #' outside quotes
    try:
        lex = shlex.shlex(cmd, posix=True, punctuation_chars=False)
        lex.whitespace_split, lex.commenters = True, "#"
        return " ".join(shlex.quote(t) for t in lex)
    except ValueError:
        return cmd.split(" #")[0]


def _words(cmd: str) -> list[str]:
    try:
        w = shlex.split(_strip_comment(cmd))
    except ValueError:
        return []
    # what runs the command, not the command: VAR=x, env -i, time -p, taskset -c 0,1 / taskset 0x3
    while w and (ENV.match(w[0]) or w[0] in WRAPPERS):
        wrapper, w = w[0], w[1:]
        while w and w[0].startswith("-"):
            w = w[1:]
        if wrapper == "taskset" and w:
            w = w[1:]                    # its CPU list or mask
    return w


def commands(cmd: str) -> list[list[str]]:
    """The simple commands of a shell line (split at ;, &&, ||, |)."""
    parts, depth, cur, i = [], 0, "", 0
    while i < len(cmd):
        ch = cmd[i]
        depth += ch in "[{" and 1 or ch in "]}" and -1 or 0
        op = next((o for o in ("&&", "||", ";", "|") if cmd.startswith(o, i)), None)
        if op and depth <= 0:                    # inside [a | b] a bar is a usage alternative
            parts.append(cur)
            cur, i = "", i + len(op)
            continue
        cur += ch
        i += 1
    parts.append(cur)
    return [w for w in (_words(p) for p in parts) if w]


def claims_of(path: Path) -> list[Claim]:
    text = path.read_text()
    rel = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
    out = []
    for line, code, block in _code(text):
        where = f"{rel}:{line}"
        code = code.strip()
        if code.startswith("$ "):
            code = code[2:]
        for w in commands(code):
            prog = w[0].rsplit("/", 1)[-1]
            if prog == "make" and w[0] in ("make", "$(MAKE)"):
                for t in w[1:]:
                    if not t.startswith("-") and "=" not in t and not t.startswith("$"):
                        out.append(Claim(where, "make", t))
            elif prog == "ostrack" and w[0] in ("ostrack", ".venv/bin/ostrack") and len(w) > 1:
                out.append(Claim(where, "ostrack", shlex.join(w[1:])))
            elif prog in ("python", "python3", "$(PY)") and len(w) > 2 and w[1] == "-m":
                if w[2].startswith("ostrack") or w[2] == "pytest":
                    out.append(Claim(where, "module", shlex.join(w[2:])))
        if block:
            continue
        # inline spans that are names, not commands
        s = code.rstrip(".,;:")
        dotted = re.fullmatch(r"(ostrack(?:\.\w+)+)(?:\(.*\))?", s)
        if dotted:
            out.append(Claim(where, "attr", dotted.group(1)))
            continue
        if re.fullmatch(r"[\w.\-/<>*{},]+(::\w+)?", s) and s.split("/", 1)[0] in REPO_TOPS \
                and ("/" in s or s in REPO_TOPS):
            out.append(Claim(where, "test" if "::" in s else "path", s))
            continue
        key = re.fullmatch(r"(?:spec\.yaml\s+)?([a-z_]+(?:\.[a-z0-9_]+)+)", s)
        # a top-level key that is also a word in prose (`brief`) counts only dotted
        if key and key.group(1).split(".")[0] in spec.data():
            out.append(Claim(where, "spec", key.group(1)))
    return out


@functools.cache
def make_targets() -> tuple[set[str], list[re.Pattern]]:
    """Explicit targets and pattern rules of the Makefile (make's own database, not a regex on it)."""
    # -r -R: without make's built-in rules (%: %.c would match any name)
    r = subprocess.run(["make", "-qprR", "-f", "Makefile", "--no-print-directory", ".ostrack-no-such-goal"],
                       cwd=ROOT, capture_output=True, text=True)
    names, pats = set(), []
    lines = r.stdout.splitlines()
    for prev, line in zip([""] + lines, lines):
        if prev.startswith("# Not a target") or line.startswith(("#", "\t", " ")) or ":" not in line:
            continue
        head, _, tail = line.partition(":")
        if "=" in head or tail.startswith("=") or head.startswith(".") and "%" not in head:
            continue
        for t in head.split():
            if "%" in t:
                pats.append(re.compile(re.escape(t).replace("%", ".+") + "$"))
            else:
                names.add(t)
    return names, pats


def _is_target(t: str) -> bool:
    names, pats = make_targets()
    return t in names or any(p.match(t) for p in pats)


def _module_source(mod: str) -> str | None:
    found = importlib.util.find_spec(mod)
    if found is None or found.origin is None:
        return None
    if found.submodule_search_locations:           # a package: it runs through __main__
        main = Path(found.origin).with_name("__main__.py")
        if not main.exists():
            return None
        src = main.read_text()
        for m in re.finditer(r"from \.(\w+) import", src):     # ostrack/__main__ -> ostrack/cli.py
            src += Path(found.origin).with_name(f"{m.group(1)}.py").read_text()
        return src
    src = Path(found.origin).read_text()
    return src if "__main__" in src else None


def _strings(src: str) -> set[str]:
    out = set()
    for node in ast.walk(ast.parse(src)):
        if isinstance(node, ast.Constant) and isinstance(node.value, str):
            out.add(node.value)
            out.update(re.findall(r"-{1,2}[\w-]+", node.value))   # "--foreign" in sys.argv[1:]
    return out


def _flags_and_sub(args: list[str]) -> tuple[str | None, list[str]]:
    sub = None
    flags = []
    prev_flag = False
    # a usage line's brackets and alternatives: [--cell NAME ... | --all], keep|fill]
    args = [a.strip("[](){}") for a in args if a.strip("[](){}|.")]
    for i, a in enumerate(args):
        if a.startswith("-") and len(a) > 1 and not re.fullmatch(r"-[\d.]+", a):
            flags.append(a.split("=", 1)[0])
            prev_flag = "=" not in a
            continue
        if i == 0 and re.fullmatch(r"[a-z][a-z0-9_,-]*", a) and not prev_flag:
            sub = a
        prev_flag = False
    return sub, flags


def judge(c: Claim) -> str | None:
    """None when the claim holds, else why not (one line)."""
    if c.kind == "make":
        return None if _is_target(c.text) else f"no make target {c.text!r}"
    if c.kind == "ostrack":
        if not OSTRACK.exists():
            return f"no {OSTRACK} (`make` installs the ostrack command)"
        args = shlex.split(c.text)
        sub, flags = _flags_and_sub(args)
        r = subprocess.run([str(OSTRACK), *([sub] if sub else []), "--help"], capture_output=True, text=True)
        if r.returncode != 0:
            return f"`ostrack {sub or ''} --help` exits {r.returncode}: {(r.stderr.strip().splitlines() or [''])[-1]}"
        helptext = r.stdout
        if sub is None:
            return None
        missing = [f for f in flags if not re.search(rf"(?<![\w-]){re.escape(f)}(?![\w-])", helptext)]
        return f"`ostrack {sub}` has no option {', '.join(missing)}" if missing else None
    if c.kind == "module":
        args = shlex.split(c.text)
        mod, rest = args[0], args[1:]
        if mod == "pytest":
            return None if importlib.util.find_spec("pytest") else "pytest is not installed"
        try:
            src = _module_source(mod)
        except (ModuleNotFoundError, ValueError):
            src = None
        if src is None:
            return f"`python -m {mod}`: no such runnable module"
        strings = _strings(src)
        sub, flags = _flags_and_sub(rest)
        bad = [f for f in flags if f not in strings]
        # {char,check,...}: each alternative a subcommand
        bad[:0] = [a for a in (sub or "").split(",") if a and a not in strings]
        return f"`python -m {mod}` knows no {', '.join(bad)}" if bad else None
    if c.kind == "attr":
        parts = c.text.split(".")
        for i in range(len(parts), 0, -1):
            name = ".".join(parts[:i])
            try:
                obj = importlib.import_module(name)
            except ModuleNotFoundError:
                continue
            for a in parts[i:]:
                if not hasattr(obj, a):
                    return f"{name} has no {'.'.join(parts[i:])}"
                obj = getattr(obj, a)
            return None
        return f"no module {c.text}"
    if c.kind in ("path", "test"):
        path, _, test = c.text.partition("::")
        pat = re.sub(r"<[^>]+>", "*", path)
        pats = [pat]
        m = re.search(r"\{([^}]*)\}", pat)
        if m:
            pats = [pat[:m.start()] + alt + pat[m.end():] for alt in m.group(1).split(",")]
        for p in pats:
            hits = glob.glob(str(ROOT / p))
            if not hits:
                return f"no file {p}"
        if test and not re.search(rf"^\s*def {re.escape(test)}\(", (ROOT / path).read_text(), re.M):
            return f"{path} defines no {test}"
        return None
    if c.kind == "spec":
        try:
            spec.get(c.text)
        except spec.SpecError:
            return f"spec.yaml has no {c.text}"
        return None
    raise ValueError(c.kind)


def problems(files: list[Path] | None = None) -> list[str]:
    out = []
    for f in files or default_files():
        for c in claims_of(f):
            why = judge(c)
            if why:
                out.append(f"{c.where}: {c.kind} `{c.text}`: {why}")
    return out


def main(argv=None) -> int:
    files = [Path(a).resolve() for a in (argv if argv is not None else sys.argv[1:])] or None
    for f in files or []:
        if not f.is_file():
            print(f"docclaims: {f}: no such file", file=sys.stderr)
            return 2
    probs = problems(files)
    n = sum(len(claims_of(f)) for f in files or default_files())
    for p in probs:
        print(p)
    print(f"docclaims: {n} claims, {len(probs)} not true")
    return 1 if probs else 0


if __name__ == "__main__":
    sys.exit(main())
