""".ci/run installs what it uses (issue 27): a program missing from PATH is installed from Debian's
packages when Debian packages it, and stops the run by name when it does not; programs on PATH are the
machine's.  Run on a copy of the script with a PATH of our own: apt-get and make are stand-ins that
record their arguments (nothing is installed, no job is run)."""
from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BASICS = ("sh", "id", "sed", "grep", "head", "dirname", "env", "cat", "chmod", "git", "python3.11")
FAKE = {   # stand-ins: record the call; the installed ngspice prints a version
    "make": '#!/bin/sh\necho "make $*" >> "$LOG"\n',
    "apt-get": '#!/bin/sh\necho "apt-get $*" >> "$LOG"\ncase "$*" in *"install"*ngspice*) '
               'printf \'#!/bin/sh\\necho "** ngspice-44 : stand-in"\\n\' > "$BIN/ngspice"; chmod +x "$BIN/ngspice";; esac\n',
    "magic": '#!/bin/sh\necho 8.3.629\n', "sta": '#!/bin/sh\necho 3.1.0\n', "yosys": '#!/bin/sh\necho "Yosys 0.69"\n',
    "ngspice": '#!/bin/sh\necho "** ngspice-45 : stand-in"\n',
}


def run_ci(tmp_path: Path, without: tuple[str, ...]) -> tuple[subprocess.CompletedProcess, str]:
    """.ci/run (copied into tmp_path/.ci) with a PATH of BASICS and FAKE minus `without`."""
    (tmp_path / ".ci").mkdir()
    shutil.copy(ROOT / ".ci" / "run", tmp_path / ".ci" / "run")
    bin_ = tmp_path / "bin"
    bin_.mkdir()
    for b in BASICS:
        real = shutil.which(b)
        assert real, f"{b} not on this machine's PATH"
        (bin_ / b).symlink_to(real)
    for name, text in FAKE.items():
        if name not in without:
            (bin_ / name).write_text(text)
            (bin_ / name).chmod(0o755)
    log = tmp_path / "calls.log"
    log.write_text("")
    env = {"PATH": str(bin_), "HOME": str(tmp_path / "home"), "LOG": str(log), "BIN": str(bin_)}
    p = subprocess.run(["sh", str(tmp_path / ".ci" / "run")], capture_output=True, text=True, env=env,
                       cwd=tmp_path)
    return p, log.read_text()


def test_every_program_on_path_is_the_machines_and_the_two_commands_run(tmp_path):
    p, calls = run_ci(tmp_path, ())
    assert p.returncode == 0, p.stderr
    for prog in ("make", "git", "python3.11", "ngspice", "magic", "sta", "yosys"):
        assert f"ci: {prog}: with the machine" in p.stdout
    assert calls.splitlines() == ["make ", "make test"]


def test_a_missing_program_debian_packages_is_installed_from_its_package(tmp_path):
    if os.geteuid() != 0 and not shutil.which("sudo"):
        raise AssertionError("this machine's CI runs as root or with sudo; neither is here")
    p, calls = run_ci(tmp_path, ("ngspice",))
    assert p.returncode == 0, p.stderr
    assert "ci: ngspice is not on PATH: installing Debian's ngspice" in p.stdout
    assert "apt-get install -y -qq ngspice" in calls and calls.splitlines()[-2:] == ["make ", "make test"]
    assert "ci: version: ngspice-44" in p.stdout          # the installed one's version is printed


def test_a_missing_program_debian_does_not_package_stops_the_run_by_name(tmp_path):
    for prog in ("magic", "sta"):
        sub = tmp_path / prog
        sub.mkdir()
        p, calls = run_ci(sub, (prog,))
        assert p.returncode == 1
        assert p.stderr.strip() == f"ci: {prog} is not on PATH and Debian does not package it: install it first"
        assert "make" not in calls and "apt-get" not in calls
