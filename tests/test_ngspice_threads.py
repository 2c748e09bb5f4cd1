"""Every ngspice the project starts runs with one thread: spice.prepare_dir writes the run
folder's `.spiceinit` (the kit's spinit + `set num_threads=1`) and spice.run uses it. This
ngspice (OpenMP build) starts 2 threads and ignores OMP_NUM_THREADS, so the test reads the
thread count of a running ngspice from /proc: 1 in a prepared folder, 2 in a control folder
whose .spiceinit lacks the line (so the test can fail). No skip markers: the sign-off machine
has ngspice and the kit; a missing one fails."""
from __future__ import annotations

import fcntl
import subprocess
import time
from pathlib import Path

import pytest

from ostrack import spice
from ostrack.tech import pdk_dir

# sky130 devices (the OpenMP region is the BSIM4 device load) and a transient bounded by its
# step count: 100 ns at a fixed 1 ps step = 100000 steps, a few seconds after the model load
DECK = """* ostrack thread probe
{lib}
.options gmin=1e-15 reltol=1e-6 method=gear
VDD vdd 0 1.8
VIN a 0 pulse(0 1.8 1n 1n 1n 5n 10n)
XMN y a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
CL y 0 5f
.save v(y)
.tran 1p 100n 0 1p
.control
run
quit
.endc
.end
"""
LIMIT_S = 600      # a hang fails the test instead of blocking the suite


def _threads(pid: int) -> int | None:
    try:
        for ln in Path(f"/proc/{pid}/status").read_text().splitlines():
            if ln.startswith("Threads:"):
                return int(ln.split()[1])
    except (FileNotFoundError, ProcessLookupError):
        return None
    return None


def _run_and_count(folders: list[Path]) -> list[list[int]]:
    """Start ngspice on DECK in each folder at once; sample `Threads:` of each until it ends."""
    procs = []
    for wd in folders:
        (wd / "probe.cir").write_text(DECK.format(lib=spice.lib_line("tt")))
        procs.append(subprocess.Popen(["ngspice", "-b", "probe.cir"], cwd=wd, stdout=subprocess.DEVNULL,
                                      stderr=subprocess.DEVNULL))
    seen: list[list[int]] = [[] for _ in procs]
    t0 = time.monotonic()
    try:
        while any(p.poll() is None for p in procs):
            assert time.monotonic() - t0 < LIMIT_S, "ngspice thread probe did not finish"
            for k, p in enumerate(procs):
                n = _threads(p.pid) if p.poll() is None else None
                if n is not None:
                    seen[k].append(n)
            time.sleep(0.02)
    finally:
        for p in procs:
            if p.poll() is None:
                p.kill()
            p.wait()
    for p in procs:
        assert p.returncode == 0, f"ngspice exited with {p.returncode}"
    return seen


def test_spiceinit_is_the_kit_spinit_plus_one_thread(tmp_path):
    wd = spice.prepare_dir(tmp_path / "run")
    text = (wd / ".spiceinit").read_text()
    kit = (pdk_dir() / "libs.tech" / "ngspice" / "spinit").read_text()
    assert text.startswith(kit)
    assert text.splitlines()[-1] == "set num_threads=1" == spice.THREADS_LINE


def test_spice_run_prepares_its_folder(tmp_path):
    wd = tmp_path / "r"
    v = spice.run("* r\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nlet va = v(a)\nprint va\n.endc\n.end\n", wd, name="r")
    assert v["va"] == pytest.approx(1.0)
    assert (wd / ".spiceinit").read_text() == spice.spinit_text()


def test_running_ngspice_has_one_thread(tmp_path):
    one = spice.prepare_dir(tmp_path / "one")
    control = spice.prepare_dir(tmp_path / "control")
    ini = control / ".spiceinit"
    ini.write_text("".join(ln for ln in ini.read_text().splitlines(keepends=True)
                           if "num_threads" not in ln))
    assert "num_threads" not in ini.read_text()
    s_one, s_control = _run_and_count([one, control])
    assert len(s_one) >= 10 and len(s_control) >= 10, (s_one, s_control)
    assert max(s_one) == 1, s_one
    # without the line this ngspice starts its second thread (so the assertion above can fail)
    assert max(s_control) == 2, s_control


def test_a_run_folder_is_never_shared(tmp_path):
    """A second run in a folder that a running ngspice holds fails at once (spice.run locks it)."""
    wd = tmp_path / "busy"
    wd.mkdir()
    with open(wd / ".ostrack-run.lock", "w") as held:
        fcntl.flock(held, fcntl.LOCK_EX | fcntl.LOCK_NB)
        with pytest.raises(spice.SpiceError, match="another ngspice run is using this folder"):
            spice.run("* x\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n", wd)
    # released: the folder works again
    spice.run("* x\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n", wd)
