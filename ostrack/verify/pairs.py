"""One just-past pair of a file check: a copy of the file one step past a bound must fail, every
problem naming the planted place, and a copy one step inside it must pass; each copy must hold
the value planted in it (liblimits, libarea, and libchar's independent-bench pairs)."""
from __future__ import annotations

from pathlib import Path
from typing import Callable


def judge_pair(work: Path, name: str, values: tuple, plant: Callable[[object], str],
               judge: Callable[[Path, str, object], tuple[list[str], object, bool]],
               names_it: Callable[[str], bool]) -> tuple[dict, tuple[str, str]]:
    """Write plant(v) for v = past, inside as `work`_past|inside/`name` and judge each copy:
    judge(path, how, v) -> (problems, the value the copy holds, whether it holds it as planted).
    Returns ({"past", "inside" (the values held), "past_problems", "inside_problems", "caught"},
    the log's words for the past and the inside copy)."""
    d, ok = {}, {}
    for how, v in zip(("past", "inside"), values):
        q = Path(f"{work}_{how}") / name
        q.parent.mkdir(parents=True, exist_ok=True)
        try:
            q.write_text(plant(v))
            pr, got, held = judge(q, how, v)
        except Exception as e:      # a copy that cannot be made or read is a pair not shown
            pr, got, held = [f"{type(e).__name__}: {str(e).splitlines()[0][:200] if str(e) else ''}"], float("nan"), False
        ok[how] = held and ((bool(pr) and all(names_it(x) for x in pr)) if how == "past" else not pr)
        d[how], d[how + "_problems"] = got, pr
    d["caught"] = bool(ok["past"] and ok["inside"])
    return d, ("fails naming it" if ok["past"] else "NOT AS REQUIRED " + str(d["past_problems"][:2]),
               "passes" if ok["inside"] else "NOT AS REQUIRED " + str(d["inside_problems"][:2]))
