"""The Release-3 path at every corner: one sizing (made at tt), timed by ngspice at each corner and
by OpenSTA in one multi-corner session (define_corners, read_liberty -corner, report_checks -corner).

The cells are sized once, at the reference corner, as a designer sizes a path; the same netlist is
then timed at ss and ff with each corner's header (supplies, temperature, model section) and our
Liberty of that corner, which has the same index grids as tt (characterize.liberty_grids).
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
from ...report.format import md_table
from . import flow as path

CORNERS = ("tt_025C_1v80", "ss_n40C_1v44", "ff_100C_1v95")
TOLERANCE_PCT = path.TOLERANCE_PCT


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
        reports: Path | str = "reports", log=_log) -> dict:
    """Size at the first corner, characterise the path's cells at every corner, run ngspice and
    OpenSTA per corner; write reports/path_corners.md (hd) or reports/<lib>/path_corners.md."""
    t0 = time.perf_counter()
    build, reports = Path(build), Path(reports)
    sizing, _, _ = path.textbook_sizing(lib, corners[0], build, log)
    chosen = sizing.cells
    load = sizing.load
    driver = path.full(path.DRIVER, lib)
    libs, spice, stages = {}, {}, None
    for c in corners:
        models_ = path.stage_models(chosen + [driver], lib, c, build, log)
        st = path.make_stages(chosen, models_)
        if stages is not None and [(s.cell, s.pin, s.side) for s in st] != [(s.cell, s.pin, s.side) for s in stages]:
            raise path.PathError(f"{c}: the path's arcs (side states) differ from {corners[0]}'s")
        stages = st
        libs[c] = merge(list(dict.fromkeys(chosen)), lib, c, "rc", build, build / "path" / "corners" / f"{lib}__{c}.lib")
        spice[c] = path.run_path(stages, load, kit.header(lib, c), build, lib, f"corner_{lib}__{c}", log=log)
    in_tr = {c: {e: spice[c][e]["input_transition"] for e in ("rise", "fall")} for c in corners}
    sta, probs, out = sta_corners(libs, stages, in_tr, load, kit.header(lib, corners[0]),
                                  build / "path" / "corners" / f"sta_{lib}")
    rows = []
    for c in corners:
        h = kit.header(lib, c)
        for e in ("rise", "fall"):
            sp = spice[c][e]["delay"]
            st = sta.get((c, e), float("nan"))
            rows.append({"library": lib, "corner": c, "temperature_C": h.temperature, "vdd_V": h.vdd,
                         "edge": e, "input_transition_ps": in_tr[c][e] * 1e12, "ngspice_ps": sp * 1e12,
                         "opensta_ps": st * 1e12, "err_pct": (st - sp) / sp * 100.0})
    df = pd.DataFrame(rows)
    res = {"lib": lib, "corners": list(corners), "sizing": sizing, "stages": stages, "load": load,
           "libs": libs, "table": df, "problems": probs, "sta_stdout": out,
           "seconds": time.perf_counter() - t0}
    res["report"] = write_report(res, reports)
    return res


def write_report(res: dict, reports: Path) -> Path:
    lib, df = res["lib"], res["table"]
    short = " -> ".join(path.short(s.cell) for s in res["stages"])
    tt = df[df.corner == res["corners"][0]].set_index("edge").ngspice_ps
    d = df.copy()
    d["ngspice_over_tt"] = [r.ngspice_ps / tt[r.edge] for r in d.itertuples()]
    d["within_10pct"] = d.err_pct.abs() <= TOLERANCE_PCT
    worst = float(df.err_pct.abs().max())
    lines = [f"# The Release-3 path at three corners ({lib})", "",
             f"`jaggedpin path-corners` writes this file ({res['seconds']:.0f} s). Path {short}, sized once "
             f"by logical effort with textbook g at {res['corners'][0]} (reports/path.md), CL = "
             f"{res['load'] * 1e15:.3f} fF at every corner. Per corner: the four extracted (rc) netlists in one "
             "ngspice deck with that corner's supplies, temperature and model section, the input driven by inv_1 "
             "from an ideal 100 ps ramp; and OpenSTA on our Liberty of that corner, all corners in one session "
             "(`define_corners`, `read_liberty -corner`, `report_checks -corner`: jaggedpin::report_port_path in tcl/sta.tcl), with "
             "set_input_transition from that corner's ngspice run. Our Liberty has the same index grids at every "
             "corner (the tt grid plus midpoints).", "",
             md_table(d[["corner", "temperature_C", "vdd_V", "edge", "input_transition_ps", "ngspice_ps",
                         "opensta_ps", "err_pct", "ngspice_over_tt", "within_10pct"]], "{:.2f}"), "",
             f"Worst |OpenSTA - ngspice| / ngspice over corners and edges: **{worst:.1f}%** (bound 10%). "
             f"OpenSTA problems (Warning/Error lines): {len(res['problems'])}"
             + (": " + "; ".join(res["problems"][:5]) if res["problems"] else "") + ".", ""]
    block = res["sta_stdout"].split(f"jaggedpin-path {res['corners'][1]} rise")
    if len(block) > 1:
        excerpt = block[1].split("jaggedpin-path")[0].strip("\n")
        lines += [f"OpenSTA's report for {res['corners'][1]}, path input rising (from the same session):", "",
                  "```", excerpt, "```", ""]
    rdir = reports if lib == kit.DEFAULT_LIB else reports / lib
    rdir.mkdir(parents=True, exist_ok=True)
    p = rdir / "path_corners.md"
    p.write_text("\n".join(lines))
    df.to_csv(rdir / "path_corners.csv", index=False, float_format="%.3f")
    return p
