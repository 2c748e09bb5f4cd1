<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>ostrack: register the PCell library "ostrack" (fet, tap, contact_row, rail)</description>
 <version/>
 <category>pymacros</category>
 <prolog/>
 <epilog/>
 <doc/>
 <autorun>true</autorun>
 <autorun-early>false</autorun-early>
 <priority>0</priority>
 <shortcut/>
 <show-in-menu>false</show-in-menu>
 <group-name/>
 <menu-path/>
 <interpreter>python</interpreter>
 <dsl-interpreter-name/>
 <text># Registers ostrack's PCells as the KLayout library "ostrack" when KLayout starts.
# Start KLayout with this repository's klayout/ folder on KLAYOUT_PATH:
#   KLAYOUT_PATH=/path/to/ostrack/klayout klayout
# The repository root (the folder above klayout/) is put on sys.path; OSTRACK_ROOT
# overrides it. Nothing is registered, and one line says why, if the Python inside
# KLayout cannot import what ostrack.pcells needs (klayout.db, PyYAML).
import os
import sys


def _ostrack_root():
    if os.environ.get("OSTRACK_ROOT"):
        return os.environ["OSTRACK_ROOT"]
    for p in os.environ.get("KLAYOUT_PATH", "").split(os.pathsep):
        if os.path.isfile(os.path.join(p, "pymacros", "ostrack_pcells.lym")):
            return os.path.dirname(os.path.abspath(p))
    return None


def _ostrack_register():
    root = _ostrack_root()
    if not root or not os.path.isfile(os.path.join(root, "ostrack", "pcells.py")):
        print("ostrack PCells: not registered: set KLAYOUT_PATH to the repository's klayout/ "
              "folder (or OSTRACK_ROOT to the repository)")
        return
    if root not in sys.path:
        sys.path.insert(0, root)
    try:
        from ostrack import pcells
        pcells.register_library("ostrack")
    except ImportError as e:
        print(f"ostrack PCells: not registered: KLayout's Python {sys.version.split()[0]} cannot "
              f"import {e.name or e} (ostrack needs klayout.db and PyYAML there; e.g. install "
              "python3-yaml, or put a folder holding PyYAML on KLAYOUT_PYTHONPATH)")
        return
    except Exception as e:      # a broken template file: say so, do not stop KLayout
        print(f"ostrack PCells: not registered: {e}")
        return
    print(f"ostrack PCells: library 'ostrack' registered from {root}")


_ostrack_register()
</text>
</klayout-macro>
