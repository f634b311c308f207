"""The path's models, gated, and whether its written library holds them: every model the path study
would write into its libraries (a stage's cell, rc, at one corner) judged on every accuracy gate
(report.written.model_verdicts: accuracy per edge against the kit's tables, pin capacitance, off-grid
playback against direct ngspice).

The path is timed by OpenSTA on models of the written library only.  A stage model that misses a gate
(left out, listed in GAPS.md, or a FAIL) keeps OpenSTA (Liberty, SDF, SPEF) off the path; whether it
ran is judged by report.bounds.judge_run under notrun/path/<library>/<corner>."""
from __future__ import annotations

import math
import time
from pathlib import Path

from ... import paths
from ...check import playback
from ...report import bounds, gaps
from ...report.written import by_model, judge_cells, model_status

KIND = "rc"          # the path's netlists and models: extracted R+C


def _log(msg: str) -> None:
    print(msg, flush=True)


def _short(cell: str) -> str:
    return cell.split("__")[-1]


def run_id(lib: str, corner: str) -> str:
    """The GAPS.md id of OpenSTA's run on the path (notrun/ while its stage models are not all written)."""
    return f"notrun/path/{lib}/{corner}"


def offgrid_files(cells: list[str], lib: str, corner: str, build: Path, log=_log) -> list[Path]:
    """Each cell's rows of the verification stage (check.playback.verify_cell, what `make offgrid` runs),
    run now where its timing or entry rows are missing or older than the cell's Liberty or the stage's
    own source (as make's offgrid rule depends on it)."""
    from ...check import verify
    source = max(p.stat().st_mtime for p in [Path(playback.__file__), *Path(verify.__file__).parent.iterdir()]
                 if p.suffix in (".py", ".sp"))
    out = []
    for c in dict.fromkeys(cells):
        lib_file = paths.out_dir(build, lib, corner, KIND) / f"{c}.lib"
        rows = paths.offgrid_path(build, lib, corner, KIND, c)
        ent = rows.with_name(f"{c}.entries.csv")
        if (not rows.is_file() or not ent.is_file() or not lib_file.is_file()
                or min(rows.stat().st_mtime, ent.stat().st_mtime) < max(lib_file.stat().st_mtime, source)):
            log(f"path: playing {_short(c)} ({KIND}, {corner}) back against ngspice off the grid")
            playback.verify_cell(c, lib, corner, KIND, build, log=log)
        out.append(rows)
    return out


def gate(cells: list[str], lib: str, corner: str, build: Path, log=_log,
         left: list[gaps.LeftOut] | None = None) -> list[bounds.Verdict]:
    """Every gate of each model of cells (full names, characterised, rc) at corner, as
    report.written.model_verdicts judges a model: accuracy per output edge, each input pin's
    capacitance, off-grid per arc and table; and a FAIL for each miss GAPS.md lists for them that no
    verdict judged (report.written.unjudged).  Not the pin capacitances' median over the written
    models: a figure of a whole written library (`jaggedpin compare` judges make's), not of a model,
    and with every stage model left out (hd ss) it has no pin to judge.  left: GAPS.md's by default."""
    cells = list(dict.fromkeys(cells))
    offgrid_files(cells, lib, corner, build, log)
    return judge_cells(cells, lib, corner, [KIND], build, left, median=False)


def made(cells: list[str], lib: str, corner: str, build: Path) -> dict[str, str]:
    """When each model's inputs to its gates were made (UTC date of the file): "<cell>.json" (the
    characterisation) and "<cell>.offgrid.csv" (the off-grid playback), by short cell name."""
    def day(p: Path) -> str:
        return time.strftime("%Y-%m-%d", time.gmtime(p.stat().st_mtime))
    out = {}
    for c in dict.fromkeys(cells):
        model = paths.out_dir(build, lib, corner, KIND) / f"{c}.json"
        rows = paths.offgrid_path(build, lib, corner, KIND, c)
        out[_short(c)] = f"characterised {day(model)}, played back off the grid {day(rows)}"
    return out


def not_written(cells: list[str], lib: str, corner: str, verdicts: list[bounds.Verdict]) -> dict[str, list[bounds.Verdict]]:
    """Each of cells (full names) whose model is not written: its verdicts that are not a pass (left out,
    or FAIL: a miss GAPS.md does not list, a listed miss met again or not judged).  A cell no verdict
    judged is an error: a model is never written unjudged."""
    by = by_model(verdicts)
    out = {}
    for c in dict.fromkeys(cells):
        model = gaps.model_id(lib, corner, KIND, c)
        if model not in by:
            raise bounds.GateError(f"{model}: no gate judged the model (judged: {', '.join(by) or 'none'})")
        bad = [v for v in by[model] if v.status != "pass"]
        if bad:
            out[c] = bad
    return out


def miss_text(v: bounds.Verdict) -> str:
    """One gate a model misses, as GAPS.md's left-out rows write it ("accuracy/rise 24.25% > 10%")."""
    if not math.isfinite(v.figure):
        return f"{v.gate} not judged by this run ({v.status})"
    if v.bound.met(v.figure):
        return f"{v.gate} {v.figure:.2f}{v.bound.unit} met, still listed ({v.status})"
    return gaps.Miss(v.gate, round(v.figure, 2), v.bound.unit, v.bound.value).text()


def why_not(missing: dict[str, list[bounds.Verdict]]) -> str:
    """Why OpenSTA does not run on the path: each stage model not written, with its misses ("" when every
    stage model is written)."""
    if not missing:
        return ""
    parts = [f"{_short(c)} {model_status(vs)} ({'; '.join(miss_text(v) for v in vs)})" for c, vs in missing.items()]
    return "stage models not written: " + ", ".join(parts)


def run_verdict(lib: str, corner: str, why: str, rows: list[gaps.Gap] | None = None) -> bounds.Verdict:
    """Whether OpenSTA ran on the path's written library (report.bounds.judge_run: rows default to
    GAPS.md's): pass when it ran (FAIL while GAPS.md still has the notrun row), not run when GAPS.md
    lists it, FAIL otherwise."""
    return bounds.judge_run(run_id(lib, corner), f"path {lib.split('_')[-1]} {corner}: OpenSTA on the path's "
                            "written library", why, rows=rows)


def run_text(v: bounds.Verdict) -> str:
    """A run's verdict (run_verdict) in a few words; the reason it did not run is said beside it."""
    ran = v.detail == "ran"
    if v.ok:
        return "pass (ran)" if ran else "not run, listed in GAPS.md"
    return ("FAIL: ran, and GAPS.md still has its notrun row (the row must go)" if ran else
            "FAIL: not run, and GAPS.md has no notrun row for it")
