"""Shared test set-up: the CI summary table (check, figure, bound, pass/fail), printed before
pytest's closing line."""
from __future__ import annotations

import pytest

SUMMARY: list[tuple[str, str, str, bool]] = []


@pytest.fixture(scope="session")
def summary():
    """Call summary(check, figure, bound, ok) to add a row to the closing table."""
    def add(check: str, figure: str, bound: str, ok: bool) -> None:
        SUMMARY.append((check, figure, bound, bool(ok)))
    return add


def pytest_terminal_summary(terminalreporter):
    if not SUMMARY:
        return
    tr = terminalreporter
    w = [max(len(r[i]) for r in SUMMARY + [("check", "figure", "bound")]) for i in range(3)]
    tr.section("jaggedpin checks")
    tr.write_line(f"{'check':{w[0]}}  {'figure':{w[1]}}  {'bound':{w[2]}}  result")
    for check, figure, bound, ok in SUMMARY:
        tr.write_line(f"{check:{w[0]}}  {figure:{w[1]}}  {bound:{w[2]}}  {'pass' if ok else 'FAIL'}")
