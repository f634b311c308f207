"""Release 2 end to end: inverter (tau, p_inv), every cell's g and p, held-out checks, the model
file and its playback, and the reports (effort.csv, effort.md, PNGs).

Outputs under <out> (build/effort/): points and fits as CSV, effort_model.json, work/ decks.
"""
from __future__ import annotations

import json
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
import pandas as pd

from ... import kit
from ...model import Header
from ...netlist import extract, netlist_path
from ...report.format import md_table, run_date
from . import fit as ef

def _full(cell: str, lib: str) -> str:
    return cell if cell.startswith(lib + "__") else f"{lib}__{cell}"


def _bench(cell: str, lib: str, corner: str, build: Path, out: Path, netlist: Path | None = None,
           kind: str = "rc", tag: str = "") -> ef.Bench:
    full = _full(cell, lib)
    net = netlist if netlist is not None else netlist_path(full, kind, build, lib)
    if netlist is None and not net.is_file():
        extract(full, net.parent, lib)
    return ef.make_bench(full, net, kind, out / "work" / f"{full}{tag}", lib, corner, build)


def _sweep_job(args) -> dict:
    cell, lib, corner, build, out, cinv = args
    return ef.cell_sweep(_bench(cell, lib, corner, build, out), cinv)


def _playback_job(args) -> pd.DataFrame:
    cell, lib, corner, build, out, cinv, model = args
    return ef.playback(_bench(cell, lib, corner, build, out), ef.read_model(model), cinv)


def cause_tag(fit: dict) -> str:
    """The work folder of one held-out miss's cause runs, beside its cell's (work/<cell><tag>): its pin,
    output and edge, so the cause jobs of one cell, run side by side, never share a folder or a deck."""
    return f".cause_{fit['pin']}_{fit['output']}_{fit['edge']}"


def _cause_job(args) -> dict:
    cell, lib, corner, build, out, cinv, fit = args
    return ef.curvature_cause(_bench(cell, lib, corner, build, out, tag=cause_tag(fit)), fit, cinv)


def run(cells=ef.CELLS, lib: str = kit.DEFAULT_LIB, corner: str = kit.DEFAULT_CORNER,
        build: Path | str = "build", out: Path | str | None = None, reports: Path | str = "reports",
        jobs: int = 2, plots: bool = True, log=ef.log_print) -> dict:
    """Everything of Release 2 for `cells` (the chain's inverter first, whether listed or not)."""
    t_start = time.perf_counter()
    build = Path(build)
    if out is None:
        # hd at tt keeps Release 2's folder (path.py reads it); other libraries and corners their own
        out = build / "effort" if (lib, corner) == (kit.DEFAULT_LIB, kit.DEFAULT_CORNER) \
            else build / "effort" / f"{lib}__{corner}"
    out = Path(out)
    reports = Path(reports)
    out.mkdir(parents=True, exist_ok=True)
    header = kit.header(lib, corner)
    # each cell once: a cell's sweep and playback jobs run in its one work folder
    short = list(dict.fromkeys(c.split("__")[-1] for c in cells))
    # the inverter: Cin, tau and p_inv (capacitive load and fanout copies), the ramp's share
    inv_b = _bench(ef.DRIVER, lib, corner, build, out)
    inv = ef.cell_sweep(inv_b, None, log=log)
    cinv = inv["cinv"]
    tau_fit = ef.fit_inverter(inv["points"])
    fan_pts = ef.fanout_sweep(inv_b, cinv, inv["points"], log=log)
    fan_fit = ef.fit_inverter(fan_pts)
    ramp = ef.ramp_sensitivity(inv_b, cinv, log=log)
    tau = {e: tau_fit[e]["tau"] for e in ("rise", "fall")}
    # every other cell, in parallel
    todo = [(c, lib, corner, build, out, cinv) for c in short if c != ef.DRIVER]
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = list(pool.map(_sweep_job, todo))
    sweeps = {ef.DRIVER: inv} if ef.DRIVER in short else {}
    for args, res in zip(todo, results):
        sweeps[args[0]] = res
    points = pd.concat([sweeps[c]["points"] for c in short if c in sweeps], ignore_index=True)
    fits = pd.concat([ef.fit_cell(sweeps[c]["points"], tau) for c in short if c in sweeps], ignore_index=True)
    tb = [ef.textbook(r.cell, r.pin) for r in fits.itertuples()]
    fits["textbook_g"], fits["textbook_p"], fits["textbook_how"] = zip(*tb)
    # series stacks: the delay spread across their pins against the model's error
    stack_rows = []
    for c in short:
        if c in sweeps:
            b = inv_b if c == ef.DRIVER else _bench(c, lib, corner, build, out)
            f_c = fits[fits.cell == b.cell]
            stack_rows += ef.stack_findings(f_c, sweeps[c]["points"], b.netlist, b.cp, header)
    # held-out misses: a measured cause for each (none is dropped)
    over = fits[fits.holdout_max_err_pct > ef.TOLERANCE_PCT]
    causes = []
    if len(over):
        with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
            causes = list(pool.map(_cause_job, [(r["cell"].split("__")[-1], lib, corner, build, out, cinv, r)
                                                for r in over.to_dict("records")]))
    fits["flagged"] = [_flags(r, stack_rows) for r in fits.itertuples()]
    # the model file, then played back against direct runs at loads it never saw
    model = ef.write_model(fits, out / "effort_model.json", header)
    reports.mkdir(parents=True, exist_ok=True)
    (reports / "effort_model.json").write_text(model.read_text())   # the committed copy
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        pb = list(pool.map(_playback_job, [(c, lib, corner, build, out, cinv, model) for c in short]))
    playback = pd.concat(pb, ignore_index=True)
    wall = time.perf_counter() - t_start
    res = {"cells": short, "cinv": cinv, "inverter": {"capacitive": tau_fit, "fanout": fan_fit},
           "inv_points": inv["points"], "fanout_points": fan_pts, "ramp": ramp, "tau": tau, "sweeps": sweeps,
           "points": points, "fits": fits, "stacks": stack_rows, "causes": causes, "model": model,
           "playback": playback, "wall_seconds": wall,
           "ngspice_seconds": sum(s["ngspice_seconds"] for s in sweeps.values())}
    _save(res, out)
    write_reports(res, reports, header, plots)
    log(f"effort: {len(short)} cells in {wall:.0f} s")
    return res


def default_cells(lib: str) -> tuple[str, ...]:
    """Release 2's ten cells, each mapped to its twin in `lib` (kit.STAND_IN where lib has none)."""
    return tuple(kit.twin_of(c, lib) for c in ef.CELLS)


def _flags(r, stack_rows) -> str:
    """'holdout' when the held-out worst error is over the bound; 'stack' when the pin is in a
    series stack whose delay spread (this edge) exceeds the fitted model's error."""
    f = []
    if r.holdout_max_err_pct > ef.TOLERANCE_PCT:
        f.append("holdout")
    if any(s["cell"] == r.cell and s["edge"] == r.edge and r.pin in s["pins"] and s["flagged"] for s in stack_rows):
        f.append("stack")
    return "+".join(f)


def _save(res: dict, out: Path) -> None:
    res["points"].to_csv(out / "points.csv", index=False)
    res["fanout_points"].to_csv(out / "fanout_points.csv", index=False)
    res["fits"].to_csv(out / "fits.csv", index=False)
    res["playback"].to_csv(out / "playback.csv", index=False)
    (out / "summary.json").write_text(json.dumps(
        {"cinv": res["cinv"], "inverter": res["inverter"], "ramp": res["ramp"], "stacks": res["stacks"],
         "causes": res["causes"], "wall_seconds": res["wall_seconds"]}, indent=1, default=float))


# --- reports -----------------------------------------------------------------------------------

CSV_COLUMNS = ["cell", "pin", "edge", "g", "p", "tau_ps", "fit_max_err_pct", "holdout_max_err_pct",
               "textbook_g", "textbook_p", "flagged"]


def effort_csv(fits: pd.DataFrame) -> pd.DataFrame:
    df = fits.copy()
    df["cell"] = df.cell.str.split("__").str[-1]
    df["tau_ps"] = df.tau * 1e12
    df = df[CSV_COLUMNS]
    for c in ("g", "p", "tau_ps", "textbook_g", "textbook_p"):
        df[c] = df[c].round(4)
    for c in ("fit_max_err_pct", "holdout_max_err_pct"):
        df[c] = df[c].round(3)
    return df


def write_reports(res: dict, reports: Path, header: Header, plots: bool = True) -> dict:
    reports.mkdir(parents=True, exist_ok=True)
    effort_csv(res["fits"]).to_csv(reports / "effort.csv", index=False)
    pngs = _plots(res, reports) if plots else []
    (reports / "effort.md").write_text(_markdown(res, header, pngs))
    return {"csv": reports / "effort.csv", "md": reports / "effort.md", "png": pngs}


def _ps(x: float) -> str:
    return f"{x * 1e12:.2f}"


def _markdown(res: dict, h: Header, pngs: list[Path]) -> str:
    fits, inv, ramp = res["fits"], res["inverter"], res["ramp"]
    L = ["# Release 2: logical effort from ngspice", "",
         f"Library {h.library}, corner {h.corner} ({h.temperature:g} C, {h.vdd:g} V), Magic R+C (`rc`) netlists. "
         f"Regenerate with `jaggedpin effort` (this run: `make effort`, {run_date()}, {res['wall_seconds']:.0f} s wall, "
         f"{len(res['cells'])} cells; every number below is from our own ngspice runs).", "",
         "## How it was measured", "",
         f"- **Stage.** Each input pin is driven as in a chain of equal-effort stages: an ideal ramp "
         f"({ef.RAMP * 1e12:.0f} ps, 0-100%) -> shaper (m x {ef.DRIVER}) -> driver (m x {ef.DRIVER}) -> the pin. "
         f"The shaper's load (m driver inputs plus a capacitor) and the driver's load (the pin plus a capacitor) "
         f"are set to f times their own input capacitance, the cell's output to f x Cin: all three stages run at the "
         f"same electrical effort f, so the pin sees the slew a chain at effort f gives. m is the smallest number "
         f"of inverters with m x Cin({ef.DRIVER}) >= Cin(pin) (so the driver can be loaded to f = 1).",
         f"- **Ramp.** Doubling the ideal ramp to {2 * ef.RAMP * 1e12:.0f} ps moves {ef.DRIVER}'s delay at f={ef.MID_F:g} by "
         + ", ".join(f"{e} {v:+.3f}%" for e, v in ramp["change_pct"].items()) + ": the two stages absorb it.",
         f"- **f = Cout/Cin.** Cin of a pin is its measured charge / Vdd (a 0 V source between driver and pin, the "
         f"charge integrated from the ramp's start until pin and output settle: gate plus Miller charge), at f = "
         f"{ef.MID_F:g} under the chosen side states, mean of both edges. Cin({ef.DRIVER}) = "
         f"{res['cinv'] * 1e15:.3f} fF. Over the whole sweep the measured charge of a pin moves by at most "
         f"{fits.cin_spread_pct.max():.2f}%.",
         "- **Side states.** From each cell's own DC truth table (characterize.logic + plan_arcs); where several "
         f"states sensitise a pin for an output edge, the slowest at f = {ef.MID_F:g} is kept (all were run).",
         f"- **Delay** between the header's thresholds (input {h.input_threshold_pct_rise:g}/"
         f"{h.input_threshold_pct_fall:g}%, output {h.output_threshold_pct_rise:g}/{h.output_threshold_pct_fall:g}% "
         f"rise/fall). Edges are named by the output's edge.",
         f"- **Load points fixed before fitting.** Train f in {{{', '.join(f'{f:g}' for f in ef.TRAIN_F)}}}; held out "
         f"f in {{{', '.join(f'{f:g}' for f in ef.HOLDOUT_F)}}} (5, 7 inside, 10, 12, 16 beyond the training range); "
         f"the model file is played back at f in {{{', '.join(f'{f:g}' for f in ef.PLAYBACK_F)}}}, never run "
         f"before it was written. Bound: held-out worst |error| <= {ef.TOLERANCE_PCT:g}%.",
         f"- **Fit.** d = tau (p + g f) by least squares on the training points; tau per output edge from "
         f"{ef.DRIVER} with capacitive load (g({ef.DRIVER}) = 1 by definition). Parallel ngspice blocks: the pins "
         "of a cell are independent copies of the circuit in one deck, switched in the same transient.", ""]
    # tau and p_inv
    L += ["## tau and p_inv (sky130_fd_sc_hd__inv_1, extracted)", "",
          "| load | edge | tau (ps) | p_inv | training residual max (%) | held-out worst (%) |", "|---|---|---|---|---|---|"]
    for mode, fit in (("capacitance f x Cin", inv["capacitive"]), ("f copies of inv_1", inv["fanout"])):
        for e in ("rise", "fall", "avg"):
            v = fit[e]
            L.append(f"| {mode} | {e} | {v['tau'] * 1e12:.2f} | {v['p_inv']:.3f} | {v['fit_max_err_pct']:.3f} | "
                     f"{v['holdout_max_err_pct']:.3f} |")
    L += ["", "Residuals (fit - ngspice, % of ngspice) of the capacitive rise/fall average: training "
          + ", ".join(f"f={f:g}: {e:+.3f}" for f, e in inv["capacitive"]["avg"]["residual_pct"].items())
          + "; held out " + ", ".join(f"f={f:g}: {e:+.3f}" for f, e in inv["capacitive"]["avg"]["holdout_err_pct"].items())
          + ".", "",
          "With fanout copies (each copy itself loaded by f x Cin, the next stage of a chain) tau differs from "
          "the capacitive fit by " + ", ".join(f"{e} {(inv['fanout'][e]['tau'] / inv['capacitive'][e]['tau'] - 1) * 100:+.1f}%"
                                               for e in ("rise", "fall", "avg")) + ". "
          + _fanout_charge(res), ""]
    # the comparison table
    t = fits.copy()
    t["cell"] = t.cell.str.split("__").str[-1]
    t["Cin fF"] = t.cin * 1e15
    tab = t[["cell", "pin", "edge", "Cin fF", "g", "textbook_g", "p", "textbook_p", "fit_max_err_pct",
             "holdout_max_err_pct", "holdout_worst_f", "curvature_pct", "flagged"]].rename(columns={
                 "textbook_g": "g textbook", "textbook_p": "p textbook", "fit_max_err_pct": "fit max %",
                 "holdout_max_err_pct": "held-out worst %", "holdout_worst_f": "at f",
                 "curvature_pct": "quadratic term at f=16 (% of d)"})
    worst = fits.loc[fits.holdout_max_err_pct.idxmax()]
    L += ["## g and p per pin and output edge, beside the textbook", "",
          "A comparison, not a pass mark. tau per output edge as above: "
          f"rise {res['tau']['rise'] * 1e12:.2f} ps, fall {res['tau']['fall'] * 1e12:.2f} ps. "
          "`flagged`: `stack` = pin of a series stack whose delay spread exceeds the model's error (below); "
          "`holdout` = held-out error over the bound. The quadratic term is from a fit of all 11 points "
          "(negative: the delay grows a little less than linearly at large f).", "",
          md_table(tab, "{:.3g}"), "",
          f"**Held-out worst error: {worst.holdout_max_err_pct:.2f}%** ({worst.cell.split('__')[-1]} pin {worst.pin} "
          f"{worst.edge}, f={worst.holdout_worst_f:g}); bound {ef.TOLERANCE_PCT:g}%. "
          f"Pins over the bound: {int((fits.holdout_max_err_pct > ef.TOLERANCE_PCT).sum())}.", ""]
    L += _summary_lines(fits)
    if res["causes"]:
        L += ["### Held-out misses and their measured cause", "",
              md_table(pd.DataFrame(res["causes"])[["cell", "pin", "edge", "f", "err_chain_pct",
                                                    "err_slew_held_pct", "cause"]], "{:.3g}"), ""]
    L += ["### Textbook values: how derived", "",
          "The logical-effort textbook (Sutherland, Sproull and Harris, \"Logical Effort\"), as printed in Lecture 10: "
          "Performance Optimization for Complex CMOS Gates, sections \"Logical effort term, g\" and \"Intrinsic "
          "delay term, p\": unit inverter with a 2:1 pull-up (input capacitance 3). "
          "NAND n: (n+2)/3, p = n; NOR n: (2n+1)/3, p = n; 2:1 inverting mux: g = 2, p = 4; XOR/XNOR2: g = 4, p = 4 "
          "(sky130's xnor2 is not that circuit, so its comparison is loose). AOI/OAI: each transistor sized so "
          "every pull-down path equals a unit NMOS (width 1 per series device, x depth) and every pull-up path a "
          "unit PMOS (width 2, x depth); g = the pin's gate width / 3, p = the drain width on the output / 3:", ""]
    seen = set()
    for r in fits.itertuples():
        base = r.cell.split("__")[-1].rsplit("_", 1)[0]
        if base in ("a21oi", "o21ai", "a2111oi", "a211oi") and base not in seen:
            seen.add(base)
            g = ", ".join(f"{q.pin} g={q.textbook_g:.3g}" for q in fits[fits.cell == r.cell].drop_duplicates("pin").itertuples())
            L.append(f"- {base}: {r.textbook_how}: {g}, p={r.textbook_p:.3g}.")
    L += [""]
    # stacks
    st = pd.DataFrame(res["stacks"])
    L += ["## Series stacks: input ordering", "",
          "Stacks found from the netlist (transistors of one type joined through internal diffusion nets); the "
          f"edge a stack pulls (NMOS: output fall, PMOS: rise); the delay spread across its pins at f = {ef.MID_F:g} "
          "((slowest - fastest) / fastest) against the worst fit or held-out error of those pins. Flagged when "
          "the spread exceeds it: then the input order is a design lever the model resolves. `rail end` = "
          "pins whose transistor sits on the stack's rail (VGND for NMOS, VPWR for PMOS); `fast pin` = the "
          f"fastest at f = {ef.MID_F:g} (f per pin's own Cin, as logical effort compares them).", ""]
    if len(st):
        s2 = st.copy()
        s2["cell"] = s2.cell.str.split("__").str[-1]
        s2["pins"] = s2.pins.map(" ".join)
        s2["rail_pins"] = s2.rail_pins.map(" ".join)
        s2["delay ps at f=4"] = s2.delay_ps.map(lambda d: " ".join(f"{k}:{v:.1f}" for k, v in d.items()))
        L += [md_table(s2[["cell", "stack", "edge", "pins", "rail_pins", "delay ps at f=4", "spread_pct",
                           "model_err_pct", "flagged", "fast_pin", "fast_pin_same_all_f"]].rename(
            columns={"rail_pins": "rail end", "spread_pct": "spread %", "model_err_pct": "model err %",
                     "fast_pin": "fast pin", "fast_pin_same_all_f": "same fast pin at every training f"}), "{:.3g}"), ""]
    # playback
    pb = res["playback"].copy()
    pb["cell"] = pb.cell.str.split("__").str[-1]
    pw = pb.assign(abs_err=pb.err_pct.abs()).groupby("cell").abs_err.max().reindex(res["cells"])
    wpb = pb.loc[pb.err_pct.abs().idxmax()]
    L += ["## The model file played back", "",
          f"`effort_model.json` (here, and under build/effort/; cell, pin, output edge, side state, Cin, g, p, tau, training range in f "
          f"and in farads, fit and held-out worst errors). Read back and predicted d = tau (p + g f) at f in "
          f"{{{', '.join(f'{f:g}' for f in ef.PLAYBACK_F)}}} against direct ngspice runs: worst |error| "
          f"**{abs(wpb.err_pct):.2f}%** ({wpb.cell} {wpb.pin} {wpb.edge}, f={wpb.f:g}). Per cell: "
          + ", ".join(f"{c} {v:.2f}%" for c, v in pw.items()) + ".", ""]
    if pngs:
        L += ["## Figures", ""] + [f"![{p.stem}]({p.name})" for p in pngs] + [""]
    L += ["## Run", "",
          "| cell | pins | m per pin | ngspice s | wall s |", "|---|---|---|---|---|"]
    for c in res["cells"]:
        s = res["sweeps"].get(c)
        if s:
            L.append(f"| {c} | {' '.join(s['m'])} | {' '.join(str(v) for v in s['m'].values())} | "
                     f"{s['ngspice_seconds']:.1f} | {s['wall_seconds']:.1f} |")
    L += ["", f"Total wall time {res['wall_seconds']:.0f} s (cells in parallel, plus the inverter's fanout and ramp "
          "runs and the playback).", ""]
    return "\n".join(L)


def _fanout_charge(res: dict) -> str:
    """The copies' capacitance as the driving inverter sees it before its output crosses the threshold."""
    fp = res["fanout_points"]
    nominal = fp.f * res["cinv"]
    r_thr = (fp.cload_to_threshold / nominal).groupby(fp.edge).mean()
    r_tot = (fp.cload_total / nominal).groupby(fp.edge).mean()
    return ("Measured with a 0 V source in front of the copies: the charge they take until the inverter's output "
            "crosses its threshold, per volt moved by then, is "
            + ", ".join(f"{e} {r_thr[e]:.3f}" for e in r_thr.index)
            + " of f x Cin (mean over f); until the inverter's own output has settled "
            + ", ".join(f"{e} {r_tot[e]:.3f}" for e in r_tot.index)
            + ". The copies' own Miller charge arrives mostly after the delay has ended, so within the delay they "
            "are a smaller load than the measured Cin (which counts the charge until the driving stage settles): "
            "the smaller tau, more so on the fall edge where the ratio is lower.")


def _summary_lines(fits: pd.DataFrame) -> list[str]:
    """Per cell: g averaged over pins and edges against the textbook (a one-line view)."""
    t = fits.copy()
    t["cell"] = t.cell.str.split("__").str[-1]
    agg = t.groupby("cell", sort=False).agg(g=("g", "mean"), g_textbook=("textbook_g", "mean"),
                                             p=("p", "mean"), p_textbook=("textbook_p", "mean"),
                                             g_fall=("g", lambda s: s[t.loc[s.index, "edge"] == "fall"].mean()),
                                             g_rise=("g", lambda s: s[t.loc[s.index, "edge"] == "rise"].mean()))
    agg["g / textbook"] = agg.g / agg.g_textbook
    agg["p / textbook"] = agg.p / agg.p_textbook
    return ["Per cell, averaged over pins and edges:", "", md_table(agg.reset_index(), "{:.3g}"), ""]


def _plots(res: dict, reports: Path) -> list[Path]:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    out = []

    def panel(ax, pts, intercept, slope, label, color):
        tr = pts[pts.f.isin(ef.TRAIN_F)]
        ho = pts[~pts.f.isin(ef.TRAIN_F)]
        ax.plot(tr.f, tr.delay * 1e12, "o", color=color, ms=4, label=f"{label} train")
        ax.plot(ho.f, ho.delay * 1e12, "s", mfc="none", color=color, ms=6, label=f"{label} held out")
        ff = np.linspace(0, max(pts.f.max(), 16), 50)
        ax.plot(ff, (intercept + slope * ff) * 1e12, "-", color=color, lw=1)

    # inverter
    fig, axs = plt.subplots(1, 2, figsize=(8, 3.4))
    for ax, (mode, pts) in zip(axs, (("capacitive", res["inv_points"]), ("fanout", res["fanout_points"]))):
        fit = res["inverter"][mode]
        for e, c in (("rise", "C0"), ("fall", "C3")):
            panel(ax, pts[pts.edge == e], fit[e]["tau"] * fit[e]["p_inv"], fit[e]["tau"], e, c)
        ax.set_title(f"inv_1, {'f x Cin capacitor' if mode == 'capacitive' else 'f inv_1 copies'}", fontsize=9)
        ax.set_xlabel("f = Cout/Cin")
        ax.set_ylabel("delay (ps)")
        ax.legend(fontsize=6)
        ax.grid(alpha=0.3)
    fig.tight_layout()
    out.append(reports / "effort_inv_1.png")
    fig.savefig(out[-1], dpi=80)
    plt.close(fig)
    # a stack cell and the worst held-out row
    fits, pts = res["fits"], res["points"]
    picks = []
    n4 = [c for c in fits.cell.unique() if c.endswith("__nand4_1")]
    if n4:
        picks.append(("effort_nand4_1.png", n4[0]))
    w = fits.loc[fits.holdout_max_err_pct.idxmax()]
    if w.cell not in n4:
        picks.append(("effort_worst_holdout.png", w.cell))
    for name, cell in picks:
        fig, axs = plt.subplots(1, 2, figsize=(8, 3.4))
        for ax, e in zip(axs, ("fall", "rise")):
            for k, r in enumerate(fits[(fits.cell == cell) & (fits.edge == e)].itertuples()):
                p = pts[(pts.cell == cell) & (pts.pin == r.pin) & (pts.edge == e)]
                panel(ax, p, r.intercept, r.slope, r.pin, f"C{k}")
            ax.set_title(f"{cell.split('__')[-1]}: output {e}", fontsize=9)
            ax.set_xlabel("f = Cout/Cin(pin)")
            ax.set_ylabel("delay (ps)")
            ax.legend(fontsize=6, ncol=2)
            ax.grid(alpha=0.3)
        fig.tight_layout()
        out.append(reports / name)
        fig.savefig(out[-1], dpi=80)
        plt.close(fig)
    return out
