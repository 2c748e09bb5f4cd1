"""One-screen summary of a sign-off run: per template and cell each check; per damage
class caught or not; committed views. Exit 1 if anything is not clean or did not run."""
from __future__ import annotations

import json
import sys
from pathlib import Path

from .. import templates
from . import signoff


def main() -> int:
    build = signoff.ROOT / "build"
    rc = signoff.report(build, signoff.ROOT / "reports" / "signoff.csv")
    print()
    print((signoff.ROOT / "reports" / "signoff.csv").read_text().rstrip())
    print()
    for tn in templates.names():
        t = templates.load(tn)
        d = signoff.libdir(t, build) / "signoff"
        if not d.exists():
            continue
        for step in ("damage", "views"):
            p = d / f"{step}.json"
            if not p.exists():
                print(f"[{step}] {tn}: did not run")
                rc = 1
                continue
            for k, v in json.loads(p.read_text()).items():
                ok = v.get("caught", v.get("ok"))
                word = ("caught" if ok else "NOT CAUGHT") if step == "damage" else ("ok" if ok else "FAIL")
                print(f"[{step}] {tn} {k}: {word}")
                rc |= 0 if ok else 1
        # Liberty controls (ostrack.libchar check): damaged copies the libcheck step must catch
        p = signoff.libdir(t, build) / "libcheck" / "controls.json"
        if not p.exists():
            print(f"[damage] {tn} liberty controls: did not run")
            rc = 1
        else:
            for what, caught in json.loads(p.read_text()):
                print(f"[damage] {tn} liberty: {what}: {'caught' if caught else 'NOT CAUGHT'}")
                rc |= 0 if caught else 1
    print(f"\nsign-off: {'PASS' if rc == 0 else 'FAIL'}")
    return rc


if __name__ == "__main__":
    sys.exit(main())
