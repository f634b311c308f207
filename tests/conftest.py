"""Shared test set-up: the CI summary table (check, figure, bound, result: pass, gap with its GAPS.md
ceiling, or FAIL) and, after it, the list of figures not yet met (GAPS.md), printed before pytest's
closing line."""
from __future__ import annotations

import os
import subprocess
import time
from pathlib import Path
from types import SimpleNamespace

import pytest

from jaggedpin import paths
from jaggedpin.report import gaps

ROOT = Path(__file__).resolve().parents[1]
BUILD = paths.build_dir().resolve()     # the project's build folder, as `make test` names it, read once

SUMMARY: list[tuple[str, str, str, str]] = []
NOTES: list[str] = []       # gaps better than their rows: the rows can be tightened


def _environment_changes(before: dict[str, str]) -> list[str]:
    """The variables set, changed or removed since `before` (pytest's own PYTEST_CURRENT_TEST aside); the
    environment put back as it was."""
    now = dict(os.environ)
    changed = sorted(k for k in before.keys() | now.keys() if before.get(k) != now.get(k) and k != "PYTEST_CURRENT_TEST")
    for k in changed:
        if k in before:
            os.environ[k] = before[k]
        else:
            os.environ.pop(k, None)
    return changed


@pytest.fixture(autouse=True, scope="module")
def restores_environment_module():
    """A test module leaves the environment as it found it (its module fixtures included): a variable
    one module sets (JAGGEDPIN_BUILD) would change the next module's inputs.  A leak fails and is undone."""
    before = dict(os.environ)
    yield
    changed = _environment_changes(before)
    assert not changed, f"this module left the environment changed: {', '.join(changed)} (use monkeypatch)"


@pytest.fixture(autouse=True)
def restores_environment():
    """A test leaves the environment as it found it; a leak fails and is undone."""
    before = dict(os.environ)
    yield
    changed = _environment_changes(before)
    assert not changed, f"this test left the environment changed: {', '.join(changed)} (use monkeypatch)"


@pytest.fixture(scope="session")
def summary():
    """Call summary(check, figure, bound, ok) to add a row to the closing table."""
    def add(check: str, figure: str, bound: str, ok: bool) -> None:
        SUMMARY.append((check, figure, bound, "pass" if ok else "FAIL"))
    return add


def record(verdicts) -> list[str]:
    """Verdicts of report.bounds into the closing table (pass, gap with its ceiling, left out, not run,
    or FAIL); returns the FAIL messages.  A gap or left-out figure better than its row says so in the
    table (the row can be tightened)."""
    fails = []
    for v in verdicts:
        SUMMARY.append((v.check, v.figure_text, v.bound.text(), v.result + (" (tighten)" if v.message and v.ok else "")))
        if v.message and v.ok:
            NOTES.append(v.message)
        if not v.ok:
            fails.append(v.message)
    return fails


@pytest.fixture(scope="session")
def gate():
    """gate(verdicts): record them in the closing table and fail with every FAIL message at once."""
    def check(verdicts) -> None:
        verdicts = list(verdicts)
        assert verdicts, "gate: no verdict to judge (an empty set of items never passes)"
        fails = record(verdicts)
        assert not fails, "\n".join(fails)
    return check


def pytest_terminal_summary(terminalreporter):
    tr = terminalreporter
    if SUMMARY:
        w = [max(len(r[i]) for r in SUMMARY + [("check", "figure", "bound")]) for i in range(3)]
        tr.section("jaggedpin checks")
        tr.write_line(f"{'check':{w[0]}}  {'figure':{w[1]}}  {'bound':{w[2]}}  result")
        for check, figure, bound, result in SUMMARY:
            tr.write_line(f"{check:{w[0]}}  {figure:{w[1]}}  {bound:{w[2]}}  {result}")
        counts = {k: sum(1 for r in SUMMARY if r[3].startswith(k)) for k in ("pass", "gap", "left out", "not run", "FAIL")}
        tr.write_line(f"{counts['pass']} pass, {counts['gap']} gap (within their GAPS.md ceiling), {counts['left out']} "
                      f"left out (models listed in GAPS.md, out of the written libraries), {counts['not run']} not run "
                      f"(listed in GAPS.md), {counts['FAIL']} FAIL")
        for n in NOTES:
            tr.write_line(f"  {n}")
    tr.section("figures not yet met (GAPS.md)")
    for line in gaps.text().splitlines():
        tr.write_line(line)


def make_libs(lib: str, corner: str, cells: list[str], kinds=("rc", "plain")) -> SimpleNamespace:
    """The per-cell results of cells, and their off-grid playback, through the Makefile's own `libs`
    and `offgrid` targets, in the project's build folder: what `make` already built (and is not stale)
    is reused, the rest made now.  Returns the build folder, the per-cell .lib files, how many make
    rebuilt and its seconds."""
    build = BUILD
    short = [c.split("__")[-1] for c in cells]
    files = [paths.out_dir(build, lib, corner, k) / f"{lib}__{c}.lib" for c in short for k in kinds]
    before = {f: f.stat().st_mtime_ns if f.is_file() else None for f in files}
    cmd = ["make", "-C", str(ROOT), "--no-print-directory", "libs", "offgrid", f"LIB={lib}", f"CORNER={corner}",
           f"CELLS={' '.join(short)}", f"KINDS={' '.join(kinds)}", f"BUILD={build}"]
    t0 = time.perf_counter()
    p = subprocess.run(cmd, capture_output=True, text=True)
    if p.returncode:
        pytest.fail(f"{' '.join(cmd)} failed (exit {p.returncode}):\n{p.stderr[-3000:]}", pytrace=False)
    made = sum(1 for f in files if not f.is_file() or before[f] != f.stat().st_mtime_ns)
    return SimpleNamespace(build=build, files=files, made=made, seconds=time.perf_counter() - t0, command=cmd)


def up_to_date(command: list[str]) -> bool:
    """make -q: every file of the target exists and is newer than its sources."""
    return subprocess.run([*command, "-q"], capture_output=True).returncode == 0


def make_cells() -> list[str]:
    """The Makefile's CELLS (`make print-cells`): the main job's sample, short names."""
    p = subprocess.run(["make", "-s", "-C", str(ROOT), "--no-print-directory", "print-cells"],
                       capture_output=True, text=True)
    if p.returncode or not p.stdout.split():
        pytest.fail(f"make print-cells printed no cells (exit {p.returncode}): {p.stderr[-500:]}", pytrace=False)
    return p.stdout.split()
