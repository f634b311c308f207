"""jaggedpin.guards: an external tool that outlives its hang guard is killed, with its whole process
group, and the error names the tool, its command line and its folder; a command that ends passes
through with its exit code and output.  Each test sets a small guard itself (the product has no way
to lower one) and asserts what happens, never how long anything took."""
from __future__ import annotations

import os
import re
import select
import shlex
from pathlib import Path

import pytest

from jaggedpin import guards, kit
from jaggedpin.check import tools
from jaggedpin.netlist import layout
from jaggedpin.sim import runner
from jaggedpin.sim.runner import SimulationError

SMALL = 0.2     # a guard far below what the commands below need (sleep 30): each must trip it
ROOT = Path(__file__).resolve().parents[1]


def _names_all(message: str, tool: str, cmd: list[str], folder: Path) -> None:
    assert message.startswith(f"{tool} hung") or f": {tool} hung" in message, message
    assert f"command: {shlex.join(cmd)}" in message, message
    assert f"folder: {folder.resolve()}" in message, message


def test_hung_command_is_killed_and_named(tmp_path):
    """`sleep 5` under a 0.2 s guard: HangError naming the tool, `sleep 5` and the folder."""
    with pytest.raises(guards.HangError) as e:
        guards.run("sleep", ["sleep", "5"], tmp_path, SMALL)
    _names_all(str(e.value), "sleep", ["sleep", "5"], tmp_path)


@pytest.mark.parametrize("cmd, code, out", [(["true"], 0, ""), (["sh", "-c", "echo made; exit 3"], 3, "made\n")],
                         ids=["true-passes", "exit-3-passes-its-code"])
def test_command_that_ends_passes(tmp_path, cmd, code, out):
    """A command that ends within the guard is not an error, whatever its exit code (the caller
    judges it); its output comes back as subprocess.run gives it."""
    r = guards.run("sh", cmd, tmp_path, 60, capture_output=True, text=True)
    assert (r.returncode, r.stdout, r.args) == (code, out, cmd)


def _gone(pid: int) -> bool:
    """The process ends well before the 30 s its `sleep 30` would take: its pidfd becomes readable
    (the kernel's word that it exited) within 5 s.  A SIGKILLed process closes its files, the pipe the
    guard read to its end among them, a moment before it exits, so /proc can still show it running
    right after the call returns (seen once in CI under load); the pidfd waits for the exit itself."""
    try:
        fd = os.pidfd_open(pid)
    except ProcessLookupError:
        return True
    try:
        poller = select.poll()
        poller.register(fd, select.POLLIN)
        return bool(poller.poll(5000))
    finally:
        os.close(fd)


def test_the_whole_process_group_is_killed(tmp_path):
    """A hung tool's own children die with it (Yosys runs abc): a shell that started a background
    `sleep 30` and waits, under a small guard; the error comes and the background sleep is gone.
    Its output is captured: the call returns once every holder of the pipe has ended."""
    pids = tmp_path / "pids"
    cmd = ["sh", "-c", f"sleep 30 & echo $! > {pids}; wait"]
    with pytest.raises(guards.HangError, match="sh hung"):
        guards.run("sh", cmd, tmp_path, SMALL, capture_output=True, text=True)
    child = int(pids.read_text())
    assert _gone(child), f"pid {child} still runs"


def test_missing_command_is_not_a_hang(tmp_path):
    """A command not on PATH fails as subprocess.run fails (each caller names the missing tool)."""
    with pytest.raises(FileNotFoundError):
        guards.run("nothing", ["jaggedpin-no-such-tool"], tmp_path, 60)


def test_magic_run_goes_through_its_guard(tmp_path):
    """netlist.layout.run_magic under a small guard, on a script that waits 30 s: HangError naming
    Magic, its command and the work folder."""
    (tmp_path / "wait.tcl").write_text("after 30000\nquit -noprompt\n")
    with pytest.raises(guards.HangError) as e:
        layout.run_magic(tmp_path, "wait.tcl", SMALL)
    cmd = ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), "wait.tcl"]
    _names_all(str(e.value), "Magic", cmd, tmp_path)


def test_opensta_run_goes_through_its_guard(tmp_path, monkeypatch):
    """check.tools.run_sta with the OpenSTA guard made small in this test, on a script that waits
    30 s: HangError naming OpenSTA, its command and its folder."""
    monkeypatch.setattr(guards, "OPENSTA_S", SMALL)
    with pytest.raises(guards.HangError) as e:
        tools.run_sta("after 30000\n", tmp_path)
    _names_all(str(e.value), "OpenSTA", ["sta", "-no_init", "-exit", str((tmp_path / "run.tcl").resolve())], tmp_path)


def test_ngspice_session_goes_through_its_guard(tmp_path, monkeypatch):
    """sim.runner.run with the ngspice guard made small in this test, and an `ngspice` on PATH that
    never ends: SimulationError naming what ran, ngspice, its command and its folder (the launcher
    kills it on the runner's SIGTERM)."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "ngspice"
    fake.write_text("#!/bin/sh\nexec sleep 30\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}:/usr/bin:/bin")
    monkeypatch.setattr(guards, "NGSPICE_S", SMALL)
    work = tmp_path / "sim"
    with pytest.raises(SimulationError) as e:
        runner.run("* nothing\n.end\n", work, "t", ["p0"], "a test deck")
    assert str(e.value).startswith("a test deck: ngspice hung"), e.value
    _names_all(str(e.value), "ngspice", ["ngspice", "-b", "t.sp"], work)


def test_guards_are_ten_times_a_basis():
    """Each guard constant is written as 10 x its measured basis with a `basis:` comment above it
    (the source read as text: the figure and where it comes from stay together)."""
    text = (ROOT / "src" / "jaggedpin" / "guards.py").read_text()
    found = re.findall(r"^# basis: (.+)\n(?:#.*\n)*(\w+_S) = 10 \* ([\d.]+)$", text, re.MULTILINE)
    assert {name for _, name, _ in found} == {"NGSPICE_S", "MAGIC_EXTRACT_S", "MAGIC_GDS_S", "OPENSTA_S", "YOSYS_S"}
    for basis, name, seconds in found:
        assert float(seconds) > 0 and basis.strip(), name
        assert getattr(guards, name) == 10 * float(seconds), name


WORD = "time" "out"     # split, so that this file holds no occurrence of its own


def test_no_wall_clock_limit_outside_the_guards():
    """Issue 27: the word appears in src/ and tests/ only in jaggedpin/guards.py (every external tool
    runs under a guard there; no test waits on a clock)."""
    found = []
    for folder in (ROOT / "src", ROOT / "tests"):
        for path in sorted(folder.rglob("*")):
            if path.is_file() and path.suffix not in (".pyc",) and path != ROOT / "src" / "jaggedpin" / "guards.py":
                try:
                    text = path.read_text()
                except UnicodeDecodeError:
                    continue
                found += [f"{path.relative_to(ROOT)}:{n}" for n, line in enumerate(text.splitlines(), 1)
                          if WORD in line.lower()]
    assert not found, found
