"""Pin-capacitance windows (issue 12): every charge window of arcs.capacitance (WINDOWS, measured in
the same transients, one column each of the cells' points) judged two ways:

- against the shipped pin capacitances (median |error| over the cells' input pins);
- through STA: a Liberty per window (our tables, that window's pin capacitances), OpenSTA on random
  chains against whole-path ngspice on the same rc netlists (check.chains); the same chains for
  every window, simulated once (a Liberty that differs only in pin capacitance needs no new run).

The shipped pin capacitances in our Liberty are one more row, for comparison only (never written
to a Liberty of ours outside build/pincap).  reports/pincap.md and pincap.csv; jaggedpin pincap.

The windows are those the sweep measures (WINDOWS: out50, ramp, half, slew).  The `settle` window
(to the output settled) is not among them since the sweep's transients halt at their last crossing
(arcs/combinational.py); its figures in reports/pincap.md are from the run before that.
"""
from __future__ import annotations

import copy
import json
import time
from pathlib import Path

import pandas as pd

from .. import kit, paths
from ..arcs import capacitance
from ..characterize.cell import characterize_cell
from ..characterize.runner import log_print
from ..check import chains
from ..liberty.write import write_library
from ..model import Cell, load
from ..netlist import netlist_path
from ..report.format import atomic_csv, md_table, run_date, short
from ..files import write_atomic

CELLS = ("inv_1", "inv_4", "nand2_8", "nand4_1", "nor3_2", "a21oi_1", "o21ai_2", "mux2i_1", "xnor2_1",
         "a2111oi_0", "buf_1")
N_CHAINS = 40           # the run reports/pincap.md and GAPS.md's pincap-chains rows measured
SEED = 12
# the specification's bounds (report.bounds.PINCAP and CHAINS), against which a window is scored here
GOALS = {"cap_median_pct": 10.0, "chain_worst_pct": 5.0, "chain_median_pct": 2.0}
WHAT = {"out50": "input ramp start -> output threshold crossing (or ramp end, if later)",
        "ramp": "input ramp start -> its end (CharLib's charge_integration)",
        "half": "input ramp start -> input threshold crossing, over that swing",
        "slew": "between the input's slew thresholds, over that swing",
        "shipped": "the shipped pin capacitances in our Liberty (comparison only)"}


def with_caps(models: list[Cell], caps: dict[str, dict[str, tuple[float, float]]]) -> list[Cell]:
    """Copies of the models with rise/fall (and their mean) set from caps[cell][pin]."""
    out = []
    for m in models:
        m = copy.deepcopy(m)
        for p, (rise, fall) in caps[m.name].items():
            pin = m.pins[p]
            pin.capacitance, pin.rise_capacitance, pin.fall_capacitance = (rise + fall) / 2, rise, fall
        out.append(m)
    return out


def window_caps(points: dict[str, pd.DataFrame], window: str) -> dict[str, dict[str, tuple[float, float]]]:
    """caps[cell][pin] of one window from the cells' points (arcs.capacitance.pin_capacitances)."""
    return {c: capacitance.pin_capacitances(r[r.measurement.isin(capacitance.Capacitance.on)], f"cin_{window}")
            for c, r in points.items()}


def shipped_caps(models: list[Cell], lib: str, corner: str) -> dict[str, dict[str, tuple[float, float]]]:
    out = {}
    for m in models:
        ship = kit.shipped_cell(m.name, lib, corner)
        out[m.name] = {p: (ship.pins[p].rise_capacitance or ship.pins[p].capacitance,
                           ship.pins[p].fall_capacitance or ship.pins[p].capacitance) for p in m.inputs}
    return out


def cap_rows(variants: dict[str, list[Cell]], shipped: dict) -> pd.DataFrame:
    """One row per (window, cell, pin): ours and shipped capacitance, rise, fall (fF) and errors (%)."""
    rows = []
    for w, ms in variants.items():
        for m in ms:
            for p in m.inputs:
                r, f = shipped[m.name][p]
                pin = m.pins[p]
                rows.append({"window": w, "cell": short(m.name), "pin": p, "cap_ff": pin.capacitance * 1e15,
                             "shipped_ff": (r + f) / 2 * 1e15,
                             "err_pct": (pin.capacitance / ((r + f) / 2) - 1) * 100,
                             "rise_err_pct": (pin.rise_capacitance / r - 1) * 100,
                             "fall_err_pct": (pin.fall_capacitance / f - 1) * 100})
    return pd.DataFrame(rows)


def _spice_cached(chain_list, header, netlists, build, work, expect, jobs, log, linear=None) -> tuple[dict, float]:
    """chains.run_spice, kept in build/pincap/spice.json by chain, netlist hashes, step and (linear)
    the side loads' capacitances."""
    cache = work / "spice.json"
    known = json.loads(cache.read_text()) if cache.is_file() else {}

    def key(c):
        cells_ = sorted({s.cell for s in c.stages} | {ld.cell for ls in c.loads for ld in ls})
        lin = repr(sorted(chains.linear_loads(c, linear).items())) if linear else ""
        return (f"{c.key()}|{chains.TMAX:.3g}|{lin}|" + ",".join(kit.file_hash(netlists[x])[:12] for x in cells_))
    todo = [c for c in chain_list if key(c) not in known]
    t0 = time.perf_counter()
    if todo:
        got = chains.run_spice(todo, header, netlists, build, work / ("linear" if linear else "spice"), expect, jobs,
                               log, linear)
        known = json.loads(cache.read_text()) if cache.is_file() else {}
        for c in todo:
            known[key(c)] = got[c.index]
        write_atomic(cache, json.dumps(known))
    return {c.index: known[key(c)] for c in chain_list}, time.perf_counter() - t0


def run(cells_: list[str] = CELLS, lib: str = kit.DEFAULT_LIB, corner: str = kit.DEFAULT_CORNER,
        build: Path | str = "build", n_chains: int = N_CHAINS, seed: int = SEED, jobs: int = 3,
        log=log_print) -> dict:
    """Every window's Liberty, its pin capacitances against the shipped ones, OpenSTA on the chains
    against ngspice.  Cells not yet characterised (rc) are characterised first."""
    build = Path(build)
    t_start = time.perf_counter()
    header = kit.header(lib, corner)
    full = [c if c.startswith(lib + "__") else f"{lib}__{c}" for c in cells_]
    od = paths.out_dir(build, lib, corner, "rc")
    for c in full:
        if not (od / f"{c}.json").is_file():
            log(f"pincap: characterising {c} (rc)")
            characterize_cell(c, lib, corner, "rc", build, log=log)
    models = [load(od / f"{c}.json") for c in full]
    points = {c: pd.read_csv(od / f"{c}.points.csv") for c in full}
    work = build / "pincap"
    caps_of = {w: window_caps(points, w) for w in capacitance.WINDOWS}
    variants = {w: with_caps(models, c) for w, c in caps_of.items()}
    ship = shipped_caps(models, lib, corner)
    variants["shipped"] = with_caps(models, ship)
    libs = {w: write_library(ms, header, work / f"{w}.lib", f"pincap_{w}") for w, ms in variants.items()}
    # the chains: drawn with each pin's largest capacitance over the windows (max_capacitance holds for all)
    largest = {c: {p: tuple(max(caps_of[w][c][p][k] for w in caps_of) for k in (0, 1)) for p in pins}
               for c, pins in caps_of[capacitance.WINDOW].items()}
    chain_list, left_out = chains.generate(with_caps(models, largest), n_chains, seed)
    for k, why in left_out.items():
        log(f"pincap: chain {k} left out: {'; '.join(why)}")
    netlists = {c: netlist_path(c, "rc", build, lib) for c in full}
    by_name = {m.name: m for m in models}
    timed, sta_seconds = {}, {}
    for w, f in libs.items():
        t0 = time.perf_counter()
        timed[w] = chains.sta([f], chain_list, by_name, header, work / f"sta_{w}")
        sta_seconds[w] = time.perf_counter() - t0
    # the longest arrival any window's Liberty gives: each ngspice run's window is made from it
    expect = {c.index: max(timed[w][(c.index, e)].arrival for w in capacitance.WINDOWS for e in ("rise", "fall"))
              for c in chain_list}
    spice, spice_wall = _spice_cached(chain_list, header, netlists, build, work, expect, jobs, log)
    errs = {w: chains.errors(chain_list, spice, timed[w]) for w in libs}
    # the chosen window's side loads as linear capacitors of its own values: STA against that tells the
    # tables (and the path pins) from the side-load pins' charge against a constant capacitance
    chosen = {m.name: m for m in variants[capacitance.WINDOW]}
    linear, linear_wall = _spice_cached(chain_list, header, netlists, build, work, expect, jobs, log, chosen)
    errs_linear = chains.errors(chain_list, linear, timed[capacitance.WINDOW])
    caps = cap_rows(variants, ship)
    table = []
    for w in libs:
        sub = caps[caps.window == w]
        s = chains.summary(errs[w])
        table.append({"window": w, "cap_median_pct": float(sub.err_pct.abs().median()),
                      "cap_median_signed_pct": float(sub.err_pct.median()),
                      "rise_median_pct": float(sub.rise_err_pct.abs().median()),
                      "fall_median_pct": float(sub.fall_err_pct.abs().median()),
                      "chain_mean_pct": s["mean_pct"], "chain_median_pct": s["median_abs_pct"],
                      "chain_worst_pct": s["worst_pct"], "sta_seconds": sta_seconds[w]})
    table = pd.DataFrame(table)
    table["goals_met"] = ((table.cap_median_pct <= GOALS["cap_median_pct"])
                          & (table.chain_worst_pct.abs() <= GOALS["chain_worst_pct"])
                          & (table.chain_median_pct <= GOALS["chain_median_pct"]))
    return {"header": header, "cells": full, "chains": chain_list, "spice": spice, "errors": errs, "caps": caps,
            "table": table, "libs": libs, "seed": seed, "chains_left_out": left_out,
            "spice_wall": spice_wall + linear_wall,
            "linear": linear, "errors_linear": errs_linear,
            "stages": chains.stage_errors(chain_list, spice, timed[capacitance.WINDOW]),
            "stages_linear": chains.stage_errors(chain_list, linear, timed[capacitance.WINDOW]),
            "spice_seconds": sum(r["seconds"] for r in list(spice.values()) + list(linear.values())),
            "seconds": time.perf_counter() - t_start}


def chain_table(res: dict) -> pd.DataFrame:
    """Per chain and launched edge: the path, ngspice delay and each window's error; the chosen
    window's error against ngspice with linear side loads, and those runs against the real ones."""
    base = res["errors"][capacitance.WINDOW]
    lin = res["errors_linear"]
    out = base[["chain", "edge", "path"]].copy()
    out["slew_ps"] = base.slew * 1e12
    out["ngspice_ps"] = base.spice * 1e12
    for w, e in res["errors"].items():
        out[f"err_{w}_pct"] = e.err_pct.to_numpy()
    out["err_linear_pct"] = lin.err_pct.to_numpy()
    out["linear_vs_real_pct"] = (lin.spice.to_numpy() / base.spice.to_numpy() - 1) * 100
    return out


def _fmt(s: dict) -> str:
    return f"mean {s['mean_pct']:+.2f}%, median |error| {s['median_abs_pct']:.2f}%, worst {s['worst_pct']:+.2f}%"


def _causes(res: dict) -> list[str]:
    """The measured split of the chosen window's chain error: tables against side-load pins."""
    real, lin = res["errors"][capacitance.WINDOW], res["errors_linear"]
    vs = lin.assign(err_pct=(lin.spice.to_numpy() / real.spice.to_numpy() - 1) * 100)
    st = res["stages"].assign(err_pct=lambda d: d.err_s / d.spice * 100,
                              err_linear_pct=res["stages_linear"].eval("err_s / spice * 100").to_numpy())
    worst = st.reindex(st.err_s.abs().sort_values(ascending=False).index).head(5)
    lines = [
        f"- OpenSTA against ngspice with every side load a linear capacitor of its own Liberty value "
        f"(rise or fall by the edge; the path's pins stay real): {_fmt(chains.summary(lin))}.",
        f"- Those linear-load runs against the real ones: {_fmt(chains.summary(vs))}: what the side-load pins "
        "draw beyond (or short of) a constant capacitance of the chosen value.",
        "- The largest stage errors (OpenSTA's increment against ngspice's stage delay, threshold to threshold):",
    ]
    for r in worst.itertuples():
        lines.append(f"  chain {r.chain} {r.edge}: {short(r.cell)} {r.pin}[{r.side}] output {r.out_edge}, "
                     f"{r.loads} side loads: {r.sta * 1e12:.1f} ps against {r.spice * 1e12:.1f} ps ({r.err_pct:+.1f}%; "
                     f"with linear side loads {r.err_linear_pct:+.1f}%)")
    both0 = st[(st.cell.str.endswith("a21oi_1")) & (st.pin == "B1") & (st.side == "A1=0,A2=0")]
    if len(both0):
        lines.append(f"- a21oi_1 B1 with A1=A2=0 (its `when` group under set_case_analysis): {len(both0)} stages, "
                     f"stage error {both0.err_pct.min():+.1f}% to {both0.err_pct.max():+.1f}% (with linear side "
                     f"loads {both0.err_linear_pct.min():+.1f}% to {both0.err_linear_pct.max():+.1f}%).")
    return lines


def _choice(t: pd.DataFrame) -> str:
    """The chosen window and how it stands among the windows that meet the pin-capacitance goal."""
    chosen = capacitance.WINDOW
    ok = t[(t.window != "shipped") & (t.cap_median_pct <= GOALS["cap_median_pct"])]
    c = t[t.window == chosen].iloc[0]
    text = (f"Chosen: **{chosen}** (arcs/capacitance.WINDOW): pin capacitance {c.cap_median_pct:.1f}% from the "
            f"shipped, chains median |error| {c.chain_median_pct:.2f}%, worst {c.chain_worst_pct:+.2f}%.")
    if len(ok) and chosen in set(ok.window):
        best_med = ok.loc[ok.chain_median_pct.idxmin()].window
        best_worst = ok.loc[ok.chain_worst_pct.abs().idxmin()].window
        if best_med == best_worst == chosen:
            text += (f" Of the {len(ok)} windows within the {GOALS['cap_median_pct']:.0f}% pin-capacitance goal it has "
                     "the lowest chain median and worst error.")
    if not bool(c.goals_met):
        text += " The chain goals are not met by any window: GAPS.md, and the next section for why."
    return text


def write(res: dict, reports: Path | str) -> Path:
    """reports/pincap.md and pincap.csv (per chain, edge and window)."""
    reports = Path(reports)
    reports.mkdir(parents=True, exist_ok=True)
    t = res["table"].copy()
    chosen = capacitance.WINDOW
    ct = chain_table(res)
    atomic_csv(ct, reports / "pincap.csv")
    summ = pd.DataFrame({
        "window": [f"**{w}**" if w == chosen else w for w in t.window],
        "what": [WHAT[w] for w in t.window],
        "cap vs shipped, median abs": [f"{x:.1f}%" for x in t.cap_median_pct],
        "signed": [f"{x:+.1f}%" for x in t.cap_median_signed_pct],
        "rise / fall": [f"{a:.1f} / {b:.1f}%" for a, b in zip(t.rise_median_pct, t.fall_median_pct)],
        "chains: mean": [f"{x:+.2f}%" for x in t.chain_mean_pct],
        "median abs": [f"{x:.2f}%" for x in t.chain_median_pct],
        "worst": [f"{x:+.2f}%" for x in t.chain_worst_pct],
        "goals": ["met" if g else "not met" for g in t.goals_met]})
    n = len(res["chains"])
    left = res["chains_left_out"]
    left_md = (f" (of {n + len(left)} drawn: chain{'s' if len(left) > 1 else ''} "
               f"{', '.join(map(str, sorted(left)))} passed a max_capacitance and {'are' if len(left) > 1 else 'is'} left out)"
               if left else "")
    per_cell = (res["caps"].assign(abs_err=res["caps"].err_pct.abs())
                .pivot_table(index="cell", columns="window", values="err_pct", aggfunc="median"))
    per_cell = per_cell[[w for w in t.window if w != "shipped"]].reset_index()
    chains_md = ct.drop(columns=["path"]).copy()
    chains_md["slew_ps"] = chains_md.slew_ps.map(lambda x: f"{x:.0f}")
    chains_md["ngspice_ps"] = chains_md.ngspice_ps.map(lambda x: f"{x:.1f}")
    for c in [c for c in chains_md if c.startswith("err_")]:
        chains_md[c] = chains_md[c].map(lambda x: f"{x:+.2f}")
    chains_md.columns = [c.replace("err_", "").replace("_pct", " %") for c in chains_md.columns]
    paths_md = [f"- chain {c.index} ({len(c.stages)} stages, input {c.slew * 1e12:.0f} ps): {c.describe()}"
                for c in res["chains"]]
    h = res["header"]
    lines = [
        f"# Pin capacitance: which charge window ({h.library} {h.corner}, rc)",
        "",
        f"Generated by `jaggedpin pincap` (studies/pincap.py, {run_date()}). Every number is from our own ngspice runs; the",
        "shipped Liberty is read for comparison only.",
        "",
        "## Method",
        "",
        "- Each window's capacitance is measured in the same transients (the combinational sweep of each cell,",
        "  arcs/capacitance.py, a column `cin_<window>` of the points): |charge into the pin| over the input's",
        "  swing inside the window; per side state the median over the shipped grid's points, the worst state; the",
        "  Liberty's `capacitance` is the mean of rise and fall. One Liberty per window differs from the others",
        "  in pin capacitances only.",
        f"- Against the shipped pin capacitances: median |error| over the {len(res['cells'])} cells' "
        f"{len(res['caps']) // len(t)} input pins.",
        f"- Random chains (check/chains.py, seed {res['seed']}): {n} chains of 5-8 stages of these cells{left_md}, each stage",
        "  driving the next and 0-3 side loads (an input pin of a real cell each, other inputs tied; the last",
        "  stage 1-4), side inputs held at a random sensitising state (tied in the netlist, set_case_analysis in",
        "  OpenSTA), an ideal input ramp whose transition OpenSTA is given. Figure: OpenSTA's arrival over the",
        "  whole-path ngspice delay of the same netlists, rising and falling input, "
        f"{2 * n} paths per window; the same ngspice runs for every window.",
        f"- Goals (the specification's bounds; this study is a score, not a gate: its chains are drawn with a seed): pin capacitance within {GOALS['cap_median_pct']:.0f}% median of the shipped; chains "
        f"within {GOALS['chain_worst_pct']:.0f}% worst and {GOALS['chain_median_pct']:.0f}% median.",
        "",
        "## Windows",
        "",
        md_table(summ),
        "",
        _choice(t),
        "",
        "Signed median error against the shipped `capacitance`, per cell (%):",
        "",
        md_table(per_cell, "{:+.1f}"),
        "",
        "## Where the chains' error comes from (chosen window, measured)",
        "",
        *_causes(res),
        "",
        "## Per chain",
        "",
        "Error of OpenSTA's path delay against ngspice (%), per window:",
        "",
        md_table(chains_md),
        "",
        *paths_md,
        "",
        f"Run time: ngspice {res['spice_seconds']:.0f} s summed over {2 * n} sessions (real and linear side loads, "
        f"two transients each; kept in build/pincap/spice.json; {res['spice_wall']:.0f} s of ngspice wall time in this run), "
        f"OpenSTA {res['table'].sta_seconds.sum():.1f} s for all windows, this run {res['seconds']:.0f} s.",
        "",
    ]
    out = reports / "pincap.md"
    out.write_text("\n".join(lines))
    return out
