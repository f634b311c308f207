"""The four-stage path study (Release 3): sizing by logical effort, delays from the effort model,
OpenSTA on our Liberty (with SDF and SPEF) and ngspice; and the same path at several corners.

Fitted g, p of cells reports/effort.csv lacks come from the effort study's files in
build/path/effort: effort_needed says which; the CLI runs the effort study, then run().  The gate
the tests judge its figures by: gates.verdicts."""
from __future__ import annotations

from pathlib import Path

from ...characterize.runner import log_print
from . import flow, report
from .corners import run as run_corners
from .flow import TOLERANCE_PCT, PathError, effort_needed
from .gates import delays, path_id, verdicts

__all__ = ["PathError", "TOLERANCE_PCT", "delays", "effort_needed", "path_id", "run", "run_corners", "verdicts"]


def run(lib: str, corner: str, build: Path | str, reports: Path | str, log=log_print) -> dict:
    """flow.run, then reports/path.md and path.csv (res["report"]: the .md file)."""
    res = flow.run(lib, corner, Path(build), log=log)
    res["report"] = report.write(res, Path(reports))
    return res
