"""One just-past pair of a file check: a copy of the file one step past a bound must fail, every
problem naming the planted place, and a copy one step inside it must pass (liblimits, libarea)."""
from __future__ import annotations

from pathlib import Path
from typing import Callable


def judge_pair(work: Path, name: str, values: tuple, plant: Callable[[object], str],
               judge: Callable[[Path], list[str]], names_it: Callable[[str], bool]) -> dict:
    """Write plant(past) and plant(inside) as `work`/<stem>_past|inside/`name`, judge each:
    {"past_problems", "inside_problems", "past", "inside" (verdicts), "caught"}."""
    d = {}
    for how, v in zip(("past", "inside"), values):
        q = Path(f"{work}_{how}") / name
        q.parent.mkdir(parents=True, exist_ok=True)
        try:
            q.write_text(plant(v))
            pr = judge(q)
        except Exception as e:      # a copy that cannot be made is a pair not shown
            pr = [f"{type(e).__name__}: {str(e).splitlines()[0][:200] if str(e) else ''}"]
        d[how] = (bool(pr) and all(names_it(x) for x in pr)) if how == "past" else not pr
        d[how + "_problems"] = pr
    d["caught"] = bool(d["past"] and d["inside"])
    return d


def verdict_text(v: dict) -> tuple[str, str]:
    """The log's words for each copy of a judged pair."""
    return ("fails naming it" if v["past"] else "NOT AS REQUIRED " + str(v["past_problems"][:2]),
            "passes" if v["inside"] else "NOT AS REQUIRED " + str(v["inside_problems"][:2]))
