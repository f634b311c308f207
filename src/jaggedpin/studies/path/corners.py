"""The Release-3 path at every corner: one sizing (made at tt), timed by ngspice at each corner and
by OpenSTA in one multi-corner session (define_corners, read_liberty -corner, report_checks -corner)
over the corners where every stage model is written (studies.path.written: the models are gated per
corner, and OpenSTA runs on models of the written library only).

The cells are sized once, at the reference corner, as a designer sizes a path; the same netlist is
then timed at ss and ff with each corner's header (supplies, temperature, model section) and our
Liberty of that corner, whose tables start from that corner's own shipped index (characterize.grids).
"""
from __future__ import annotations

import re
import time
from pathlib import Path

import pandas as pd

from ... import kit
from ...check import tools
from ...liberty.merge import merge
from ...model import Header
from ...report import bounds, gaps
from ...report.format import md_table
from ...report.written import by_model
from . import flow as path, gates, written

CORNERS = ("tt_025C_1v80", "ss_n40C_1v44", "ff_100C_1v95")
TOLERANCE_PCT = path.TOLERANCE_PCT
EDGES = gates.EDGES


def _log(msg: str) -> None:
    print(msg, flush=True)


def sta_corners(libs: dict[str, Path], stages: list[path.Stage], in_tr: dict[str, dict], load: float,
                header: Header, workdir: Path) -> tuple[dict, list[str], str]:
    """One OpenSTA session over all corners: {(corner, edge): delay in s}, problems, stdout."""
    workdir.mkdir(parents=True, exist_ok=True)
    v = workdir / "path.v"
    v.write_text(path.verilog(stages))
    tu, cu = header.time_unit, header.capacitive_load_unit
    names = list(libs)
    cmds = [f"define_corners {' '.join(names)}"]
    cmds += [f"jaggedpin::read_corner_liberty -corner {c} -liberty {tools.tcl_list([Path(libs[c]).resolve()])}"
             for c in names]
    cmds += [f"read_verilog {v.resolve()}", "link_design path"]
    # one design, one input transition at a time: the driver's slew differs by corner
    cmds += [f"jaggedpin::report_port_path -from in -to out -slew_rise {in_tr[c]['rise'] / tu:.9g} "
             f"-slew_fall {in_tr[c]['fall'] / tu:.9g} -load {load / cu:.9g} -corner {c}" for c in names]
    out = tools.run_sta(tools.sta_script(*cmds), workdir)
    probs = tools.problems(out)
    delay = {}
    for c in names:
        for edge in ("rise", "fall"):
            tag = f"jaggedpin-path {c} {edge}"
            if tag not in out:
                probs.append(f"no report for {c} {edge}")
                continue
            block = out.split(tag)[1].split("jaggedpin-path")[0]
            if not re.search(rf"^Corner: {re.escape(c)}\s*$", block, re.MULTILINE):
                probs.append(f"the {c} {edge} report is not for corner {c}")
            m = re.search(r"^\s*([-0-9.]+)\s+data arrival time", block, re.MULTILINE)
            if not m:
                probs.append(f"no data arrival time for {c} {edge}")
                continue
            delay[(c, edge)] = float(m.group(1)) * tu
    return delay, probs, out


def run(lib: str = kit.DEFAULT_LIB, corners=CORNERS, build: Path | str = "build",
        reports: Path | str = "reports", log=_log, left: list[gaps.LeftOut] | None = None) -> dict:
    """Size at the first corner; per corner, characterise and gate the path's models (written.gate) and
    run ngspice; OpenSTA in one multi-corner session over the corners where every stage model is
    written (elsewhere judged not run: written.run_verdict), each of its figures against that corner's
    ngspice within 10% (gates.figure_verdict).  res["verdicts"]: every verdict, the models' gates first.
    Writes reports/path_corners.md (hd) or reports/<lib>/path_corners.md.  left: GAPS.md's by default."""
    t0 = time.perf_counter()
    build, reports = Path(build), Path(reports)
    sizing, _, _ = path.textbook_sizing(lib, corners[0], build, log)
    chosen = sizing.cells
    load = sizing.load
    driver = path.full(path.DRIVER, lib)
    libs, spice, stages, model_verdicts, why = {}, {}, None, {}, {}
    for c in corners:
        models_ = path.stage_models(chosen + [driver], lib, c, build, log)
        st = path.make_stages(chosen, models_)
        if stages is not None and [(s.cell, s.pin, s.side) for s in st] != [(s.cell, s.pin, s.side) for s in stages]:
            raise path.PathError(f"{c}: the path's arcs (side states) differ from {corners[0]}'s")
        stages = st
        # OpenSTA times the path on models of the written library only
        model_verdicts[c] = written.gate(chosen, lib, c, build, log, left)
        why[c] = written.why_not(written.not_written(chosen, lib, c, model_verdicts[c]))
        lib_file = build / "path" / "corners" / f"{lib}__{c}.lib"
        if why[c]:
            log(f"path-corners {c}: OpenSTA not run: {why[c]}")
            lib_file.unlink(missing_ok=True)        # no stale written library stays behind
        else:
            libs[c] = merge(list(dict.fromkeys(chosen)), lib, c, "rc", build, lib_file, left=left)
        spice[c] = path.run_path(stages, load, kit.header(lib, c), build, lib, f"corner_{lib}__{c}", log=log)
    in_tr = {c: {e: spice[c][e]["input_transition"] for e in EDGES} for c in corners}
    sta, probs, out = {}, [], ""
    if libs:
        sta, probs, out = sta_corners(libs, stages, {c: in_tr[c] for c in libs}, load, kit.header(lib, corners[0]),
                                      build / "path" / "corners" / f"sta_{lib}")
    rows = []
    verdicts = [v for c in corners for v in model_verdicts[c]]
    verdicts += corner_verdicts(lib, corners, {c: {e: spice[c][e]["delay"] for e in EDGES} for c in corners}, sta, why)
    for c in corners:
        h = kit.header(lib, c)
        for e in EDGES:
            sp = spice[c][e]["delay"]
            st = sta.get((c, e))
            rows.append({"library": lib, "corner": c, "temperature_C": h.temperature, "vdd_V": h.vdd,
                         "edge": e, "input_transition_ps": in_tr[c][e] * 1e12, "ngspice_ps": sp * 1e12,
                         "opensta": "not run" if why[c] else "ran",
                         "opensta_ps": None if st is None else st * 1e12,
                         "err_pct": None if st is None else (st - sp) / sp * 100.0})
    df = pd.DataFrame(rows)
    res = {"lib": lib, "corners": list(corners), "sizing": sizing, "stages": stages, "load": load,
           "libs": libs, "table": df, "problems": probs, "sta_stdout": out, "model_verdicts": model_verdicts,
           "why_not": why, "verdicts": verdicts, "run": f"`jaggedpin path-corners`, {time.strftime('%Y-%m-%d', time.gmtime())}",
           "seconds": time.perf_counter() - t0}
    res["report"] = write_report(res, reports)
    return res


def corner_verdicts(lib: str, corners, spice: dict[str, dict[str, float]], sta: dict[tuple[str, str], float],
                    why: dict[str, str], *, run_rows: list[gaps.Gap] | None = None) -> list[bounds.Verdict]:
    """Per corner: whether OpenSTA ran on its written library (written.run_verdict; why[c] "" when it
    ran), then, where it ran, its path delay per edge (sta[(corner, edge)], s; absent: no figure)
    against that corner's whole-path ngspice delay (spice[corner][edge], s) within 10%
    (gates.figure_verdict, ids path/<corner>/<lib>/opensta/<edge>).  A corner without its ngspice run or
    its reason is an error naming it; so is no corner at all."""
    if not corners:
        raise bounds.GateError(f"path-corners {lib}: no corner to judge")
    out = []
    for c in corners:
        if c not in spice or c not in why:
            raise bounds.GateError(f"path-corners {lib}: no {'ngspice run' if c not in spice else 'OpenSTA run'} "
                                   f"at {c} to judge")
        out.append(written.run_verdict(lib, c, why[c], rows=run_rows))
        if not why[c]:
            out += [gates.figure_verdict(c, lib, "opensta", e, sta.get((c, e)), spice[c].get(e),
                                         "OpenSTA on our Liberty (multi-corner session)") for e in EDGES]
    return out


def write_report(res: dict, reports: Path) -> Path:
    lib, df, run = res["lib"], res["table"], res["run"]
    short = " -> ".join(path.short(s.cell) for s in res["stages"])
    tt = df[df.corner == res["corners"][0]].set_index("edge").ngspice_ps
    d = df.copy()
    d["ngspice_over_tt"] = [r.ngspice_ps / tt[r.edge] for r in d.itertuples()]
    d["within_10pct"] = [None if pd.isna(r.err_pct) else abs(r.err_pct) <= TOLERANCE_PCT for r in d.itertuples()]
    ran = [c for c in res["corners"] if not res["why_not"][c]]
    lines = [f"# The Release-3 path at three corners ({lib})", "",
             f"`jaggedpin path-corners` writes this file; this one by {run} ({res['seconds']:.0f} s); every figure "
             f"below is from that run. Path {short}, sized once "
             f"by logical effort with textbook g at {res['corners'][0]} (reports/path.md), CL = "
             f"{res['load'] * 1e15:.3f} fF at every corner. Per corner: the four extracted (rc) netlists in one "
             "ngspice deck with that corner's supplies, temperature and model section, the input driven by inv_1 "
             "from an ideal 100 ps ramp; and, where every stage model of that corner is written, OpenSTA on our "
             "Liberty of that corner, all such corners in one session "
             "(`define_corners`, `read_liberty -corner`, `report_checks -corner`: jaggedpin::report_port_path in tcl/sta.tcl), with "
             "set_input_transition from that corner's ngspice run. Each corner's Liberty carries its own index, "
             "refined from that corner's shipped one (OpenSTA reads them together).", "",
             "## The path's models per corner", "",
             "OpenSTA times the path on models of the written library only: each stage model (rc) of each corner "
             "judged on every accuracy gate of a model (as report.written.model_verdicts judges one: accuracy per output edge against the "
             "kit's tables, pin capacitance, off-grid playback against direct ngspice).", "",
             "| corner | model | status | misses |", "|---|---|---|---|"]
    for c in res["corners"]:
        for model, vs in by_model(res["model_verdicts"][c]).items():
            bad = [v for v in vs if v.status != "pass"]
            lines.append(f"| {c} | {model.split('/')[-1]} | {written.model_status(vs)} | "
                         f"{'; '.join(written.miss_text(v) for v in bad) or 'none'} |")
    lines.append("")
    for v in (v for v in res["verdicts"] if v.gap_id.startswith("notrun/")):
        c = v.gap_id.split("/")[-1]
        lines.append(f"- {c}: OpenSTA " + (f"not run: {res['why_not'][c]}" if res["why_not"][c] else "ran")
                     + f". `{v.gap_id}`: {written.run_text(v)}.")
    lines += ["", "## Delays", "",
              md_table(d[["corner", "temperature_C", "vdd_V", "edge", "input_transition_ps", "ngspice_ps", "opensta",
                          "opensta_ps", "err_pct", "ngspice_over_tt", "within_10pct"]].astype(object).where(d.notna(), "n/a"),
                       "{:.2f}"), ""]
    if ran:
        worst = float(df.err_pct.abs().max())
        lines += [f"Worst |OpenSTA - ngspice| / ngspice over the corners OpenSTA ran at ({', '.join(ran)}) and edges: "
                  f"**{worst:.1f}%** (the specification's bound {TOLERANCE_PCT:g}%). "
                  f"OpenSTA problems (Warning/Error lines): {len(res['problems'])}"
                  + (": " + "; ".join(res["problems"][:5]) if res["problems"] else "") + ".", ""]
    else:
        lines += ["OpenSTA not run at any corner: a stage model of each is not written (above).", ""]
    lines += ["## Verdicts", ""]
    lines += [f"- {v.check}: {written.run_text(v)}" if v.gap_id.startswith("notrun/") else
              f"- {v.check}: {v.figure_text} (bound {v.bound.text()}): {v.result}" + (f". {v.message}" if v.message else "")
              for v in res["verdicts"] if not v.model]
    failed = [v for v in res["verdicts"] if v.model and not v.ok]
    lines += [f"- {v.check}: {v.figure_text} (bound {v.bound.text()}): {v.result}. {v.message}" for v in failed]
    lines.append("")
    shown = next((c for c in ran if c != res["corners"][0]), ran[0] if ran else None)
    block = res["sta_stdout"].split(f"jaggedpin-path {shown} rise") if shown else []
    if len(block) > 1:
        excerpt = block[1].split("jaggedpin-path")[0].strip("\n")
        lines += [f"OpenSTA's report for {shown}, path input rising (from the same session):", "",
                  "```", excerpt, "```", ""]
    rdir = reports if lib == kit.DEFAULT_LIB else reports / lib
    rdir.mkdir(parents=True, exist_ok=True)
    p = rdir / "path_corners.md"
    p.write_text("\n".join(lines))
    df.to_csv(rdir / "path_corners.csv", index=False, float_format="%.3f")
    return p
