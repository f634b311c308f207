"""The four-stage path study (Release 3): sizing by logical effort, delays from the effort model,
OpenSTA on our Liberty (with SDF and SPEF) and ngspice; and the same path at several corners.

Fitted g, p of cells reports/effort.csv lacks come from the effort study's files in
build/path/effort: effort_needed says which; the CLI runs the effort study, then run().  The path's
models are gated first (written.gate) and OpenSTA runs on the written library only.  The gate the
tests judge its figures by: gates.verdicts."""
from __future__ import annotations

import time
from pathlib import Path

from ...characterize.runner import log_print
from . import flow, report, written
from .corners import run as run_corners
from .flow import TOLERANCE_PCT, PathError, effort_needed
from .gates import delays, path_id, verdicts
from .written import run_id

__all__ = ["PathError", "TOLERANCE_PCT", "delays", "effort_needed", "path_id", "run", "run_corners", "run_id",
           "verdicts", "written"]


def run(lib: str, corner: str, build: Path | str, reports: Path | str, log=log_print) -> dict:
    """flow.run, its figures judged (res["verdicts"]: gates.verdicts; res["model_verdicts"]: the models'
    gates), then reports/path.md and path.csv (res["report"]: the .md file).  res["run"] names the run
    every figure of the report comes from."""
    res = flow.run(lib, corner, Path(build), log=log)
    res["run"] = f"`jaggedpin path`, {time.strftime('%Y-%m-%d', time.gmtime())}"
    res["verdicts"] = verdicts(delays(res), corner, lib, res["why_not"])
    res["report"] = report.write(res, Path(reports))
    return res
