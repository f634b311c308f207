"""The Elmore study: Elmore estimates of series stacks against ngspice, per input position
(stacks.py measures, report.py writes reports/elmore.md and elmore.csv)."""
from __future__ import annotations

import time
from pathlib import Path

from ... import kit
from ...characterize.runner import log_print
from . import report
from .stacks import CELLS, Case, ElmoreError, Position, Stack, cell_study, chain, channel_caps, estimate

__all__ = ["CELLS", "Case", "ElmoreError", "Position", "Stack", "chain", "channel_caps", "estimate", "run"]


def run(cells=CELLS, lib: str = kit.DEFAULT_LIB, corner: str = kit.DEFAULT_CORNER, build: Path | str = "build",
        reports: Path | str = "reports", log=log_print) -> dict:
    """Every cell's stack study, then the report; returns {"studies", "report": the elmore.md path}."""
    build, reports = Path(build), Path(reports)
    t0 = time.perf_counter()
    studies = [cell_study(c, lib, corner, build, log) for c in cells]
    out = report.write(studies, kit.header(lib, corner), reports, time.perf_counter() - t0)
    return {"studies": studies, "report": out}
