"""Shared test set-up: the CI summary table (check, figure, bound, result) and, after it, the list
of figures not yet met (GAPS.md), printed before pytest's closing line."""
from __future__ import annotations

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


@pytest.fixture(scope="session")
def summary():
    """Call summary(check, figure, bound, ok) to add a row to the closing table."""
    def add(check: str, figure: str, bound: str, ok: bool) -> None:
        SUMMARY.append((check, figure, bound, "pass" if ok else "FAIL"))
    return add


def judge(gap_id: str, check: str, figure: str, bound: str, met: bool) -> None:
    """A figure against its bound.  Met: it passes, and a GAPS.md row for it must go (the list would
    be wrong).  Not met: it passes only as a row of GAPS.md, shown as `gap`; otherwise it fails."""
    gap = gaps.find(gap_id)
    if met:
        SUMMARY.append((check, figure, bound, "pass" if gap is None else "FAIL"))
        assert gap is None, f"{gap_id}: met now ({figure}, bound {bound}): remove its row from GAPS.md"
        return
    SUMMARY.append((check, figure, bound, "gap" if gap else "FAIL"))
    assert gap is not None, f"{gap_id}: {figure} misses the bound {bound} and is not a row of GAPS.md"


@pytest.fixture(scope="session")
def unmet():
    """judge(gap_id, check, figure, bound, met): see judge."""
    return judge


def pytest_terminal_summary(terminalreporter):
    tr = terminalreporter
    if SUMMARY:
        w = [max(len(r[i]) for r in SUMMARY + [("check", "figure", "bound")]) for i in range(3)]
        tr.section("jaggedpin checks")
        tr.write_line(f"{'check':{w[0]}}  {'figure':{w[1]}}  {'bound':{w[2]}}  result")
        for check, figure, bound, result in SUMMARY:
            tr.write_line(f"{check:{w[0]}}  {figure:{w[1]}}  {bound:{w[2]}}  {result}")
    tr.section("figures not yet met (GAPS.md)")
    for line in gaps.text().splitlines():
        tr.write_line(line)


def make_libs(lib: str, corner: str, cells: list[str], kinds=("rc", "plain")) -> SimpleNamespace:
    """The per-cell results of cells through the Makefile's own `libs` target, in the project's build
    folder: what `make` already built (and is not stale) is reused, the rest characterised now.
    Returns the build folder, the per-cell .lib files, how many make rebuilt and its seconds."""
    build = BUILD
    short = [c.split("__")[-1] for c in cells]
    files = [paths.out_dir(build, lib, corner, k) / f"{lib}__{c}.lib" for c in short for k in kinds]
    before = {f: f.stat().st_mtime_ns if f.is_file() else None for f in files}
    cmd = ["make", "-C", str(ROOT), "--no-print-directory", "libs", f"LIB={lib}", f"CORNER={corner}",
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
