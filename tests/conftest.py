"""Shared test set-up: the CI summary table (check, figure, bound, result) and, after it, the list
of figures not yet met (GAPS.md), printed before pytest's closing line."""
from __future__ import annotations

import pytest

from jaggedpin.report import gaps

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
