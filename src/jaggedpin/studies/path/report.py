"""reports/path.md (and path.csv) from the results of the path study (studies.path.run): the path's
models and whether its written library holds them, sizing, the delays per edge with their errors
against the whole-path ngspice run, the SDF and SPEF checks where OpenSTA ran, and the verdicts.
Every figure names the run that made it."""
from __future__ import annotations

import time
from pathlib import Path

import pandas as pd

from ...check import tools
from ...report import gaps
from ...report.written import by_model
from . import flow as P, written


def _ps(x) -> str:
    return "n/a" if x is None else f"{x * 1e12:.1f}"


def _ff(x) -> str:
    return f"{x * 1e15:.3f}"


def err_pct(x, ref) -> float | None:
    return None if x is None else (x - ref) / ref * 100


def _pct(x) -> str:
    return "n/a" if x is None else f"{x:+.1f}%"


def _rel(f) -> str:
    p = Path(f)
    try:
        return str(p.resolve().relative_to(tools.ROOT))
    except ValueError:
        return str(p)


def _made(f) -> str:
    """A file read, not made by this run: its path and the UTC date it was written."""
    return f"{_rel(f)}, written {time.strftime('%Y-%m-%d', time.gmtime(Path(f).stat().st_mtime))}"


def rows(res: dict) -> pd.DataFrame:
    """One row per (figure, edge) the run made: delay, ngspice delay, error %.  The OpenSTA figures only
    where OpenSTA ran (res["sta"] not None)."""
    out = []
    sp = res["spice"]
    figs = [("effort, fitted g/p/tau", {e: res["pred_fit"][e]["delay"] for e in ("rise", "fall")})]
    if res["sta"] is not None:
        figs += [("OpenSTA, our Liberty", res["sta"].delay),
                 ("OpenSTA + SDF (Liberty at actual slews)", res["sdf"]["liberty"]["sta"].delay),
                 ("OpenSTA + SDF (ngspice stage delays)", res["sdf"]["spice"]["sta"].delay)]
    figs.append(("effort, textbook g/p, fitted tau", {e: res["pred_tb"][e]["delay"] for e in ("rise", "fall")}))
    for name, d in figs:
        for e in ("rise", "fall"):
            ref = sp[e]["delay"]
            v = d.get(e)
            out.append({"figure": name, "edge": e, "delay_ps": None if v is None else v * 1e12,
                        "ngspice_ps": ref * 1e12, "err_pct": err_pct(v, ref)})
    w = res["wire"]
    if w is None:
        return pd.DataFrame(out)
    for e in ("rise", "fall"):
        ref = w["spice_wire"][e]
        out.append({"figure": "wire: Elmore", "edge": e, "delay_ps": w["elmore"] * 1e12, "ngspice_ps": ref * 1e12,
                    "err_pct": err_pct(w["elmore"], ref)})
        for calc, r in w["sta"].items():
            v = r["wire"].get(e)
            out.append({"figure": f"wire: OpenSTA + SPEF ({calc})", "edge": e,
                        "delay_ps": None if v is None else v * 1e12, "ngspice_ps": ref * 1e12, "err_pct": err_pct(v, ref)})
    return pd.DataFrame(out)


def _sizing_table(s: P.Sizing) -> list[str]:
    lines = [f"| stage | g | target Cin (fF) | target / Cin1 | chosen | its Cin (fF) | off | other neighbour |",
             "|---|---|---|---|---|---|---|---|"]
    for k in range(len(s.g)):
        lines.append(f"| {k + 1} {P.STAGES[k].family} | {s.g[k]:.3f} | {_ff(s.target_cin[k])} | "
                     f"{s.target_cin[k] / s.cin1:.3f} | {P.short(s.cells[k])} | {_ff(s.cell_cin[k])} | "
                     f"{s.off_pct[k]:+.1f}% | {P.short(s.alternatives[k]) if s.alternatives[k] else '(fixed)'} |")
    return lines


def _models_section(res: dict) -> list[str]:
    """The path's models: each one's gates (written, left out or FAIL, with its misses), and whether
    OpenSTA ran on their written library."""
    h, run = res["header"], res["run"]
    lib, corner = h.library, h.corner
    by = by_model(res["model_verdicts"])
    where: dict[str, list[str]] = {}
    for label, stages in (("textbook", res["stages"]), ("fitted", (res.get("alt") or {}).get("stages", []))):
        for st in stages:
            where.setdefault(P.short(st.cell), []).append(f"{label} {st.name}")
    L = ["## The path's models", "",
         f"OpenSTA times the path on models of the written library only. Every model this study would write "
         f"into its libraries ({lib} {corner}, rc: the chosen cells and the fitted sizing's) judged on every "
         "accuracy gate of a model (as report.written.model_verdicts judges one: the median error per output edge against the kit's "
         "tables, each input pin's capacitance, the worst error of each arc and table at off-grid points "
         f"against direct ngspice), by {run} from the per-cell results in build/lib; a model that misses a gate "
         f"is left out of every written library and listed in GAPS.md's section 'Left out of the written "
         "libraries' (a miss it does not list FAILs).", "",
         "| model | stage | status | misses | per-cell results |", "|---|---|---|---|---|"]
    for c in res["model_cells"]:
        vs = by[gaps.model_id(lib, corner, written.KIND, c)]
        bad = [v for v in vs if v.status != "pass"]
        L.append(f"| {P.short(c)} | {', '.join(where.get(P.short(c), []))} | {written.model_status(vs)} | "
                 f"{'; '.join(written.miss_text(v) for v in bad) or 'none'} | {res['made'][P.short(c)]} |")
    others = [v for v in res["model_verdicts"] if not v.model]
    if others:
        L += [""] + [f"- {v.check}: {v.figure_text} (bound {v.bound.text()}) {v.result}" + (f". {v.message}" if v.message else "")
                     for v in others]
    run_v = res["verdicts"][0]
    if res["why_not"]:
        L += ["", f"**OpenSTA on the path: not run** ({run}): {res['why_not']}. Judged as `{run_v.gap_id}`: "
              f"{written.run_text(run_v)}. The OpenSTA, SDF and SPEF/wire figures are not made; the effort prediction and "
              "the whole-path ngspice run use no Liberty and run.", ""]
    else:
        L += ["", f"OpenSTA on the path: ran ({run}) on the written library of the stage models, "
              f"{_rel(res['lib_file'])}. Judged as `{run_v.gap_id}`: {written.run_text(run_v)}.", ""]
    return L


def write(res: dict, reports: Path) -> Path:
    reports = Path(reports)
    reports.mkdir(parents=True, exist_ok=True)
    h = res["header"]
    run = res["run"]
    s: P.Sizing = res["sizing"]
    stages = res["stages"]
    sp = res["spice"]
    ran = res["sta"] is not None
    df = rows(res)
    df.to_csv(reports / "path.csv", index=False, float_format="%.4f")
    L = ["# Release 3: the four-stage path", "",
         f"Written by {run} (`make path` runs it). {h.library} {h.corner}, rc (Magic R+C) netlists, "
         f"ngspice, thresholds from the corner header (delay {h.input_threshold_pct_rise:g}%/{h.output_threshold_pct_rise:g}%, "
         f"transition {h.slew_lower_threshold_pct_rise:g}-{h.slew_upper_threshold_pct_rise:g}%, derate "
         f"{h.slew_derate_from_library:g}). Every figure is from our own ngspice runs or computed from kit files, "
         f"and names its run; the specification's bound: {P.TOLERANCE_PCT:g}% of the whole-path ngspice figure.", ""]
    L += _models_section(res)
    L += ["## Sizing", "",
          "Path inverter -> NAND3 -> NOR2 -> inverter, path pin A of each stage, side inputs at their "
          "non-controlling value (nand3 B=C=1, nor2 B=0: the sensitising state our DC truth table gives). "
          f"Stage 1 is {P.FIRST}: Cin1 = {_ff(s.cin1)} fF (its input charge / vdd, our measurement), "
          f"CL = H * Cin1 = {s.H:g} * Cin1 = {_ff(s.load)} fF.", "",
          "The path is the example of Lecture 10: Performance Optimization for Complex CMOS Gates, section "
          "\"Path delay of logic gate network (cont.)\"; textbook g as its section \"Logical effort term, g\" prints them. "
          f"Logical effort with textbook g: G = 1 * 5/3 * 5/3 * 1 = 25/9 = {s.G:.4f}; path effort G*H = 125/9 = "
          f"{s.F:.4f} (the issue calls it H, its F being our H = 5); stage effort f = (GH)^(1/4) = {s.f_hat:.4f}. "
          "Each stage's target Cin = g * C_out / f, backwards from CL; the chosen cell is the available hd "
          f"drive strength whose measured Cin is nearest the target (ratio, log scale; {run}):", ""]
    L += _sizing_table(s)
    L += ["", "Candidates' input capacitance (fF, charge / vdd at "
          f"{P.CIN_SLEW * 1e12:g} ps, {P.CIN_LOAD * 1e15:g} fF, mean of both input edges; ngspice runs of "
          f"flow.input_cap, read from their cache {_made(res['cin_file'])}): " +
          ", ".join(f"{P.short(r['cell'])} {r['cin'] * 1e15:.2f}" for r in res["cin"]) + ".", "",
          "In the hd library the `_1` cells of every family have about the same input capacitance ("
          + ", ".join(f"{P.short(r['cell'])} {r['cin'] * 1e15:.2f}" for r in res["cin"] if r["cell"].endswith("_1"))
          + " fF): the kit does not size a NAND3 or NOR2 up to the "
          "inverter's drive, so a cell's size index is not its logical-effort size; the pick goes by "
          "measured Cin, not by the index.", ""]
    fit = res.get("sizing_fit")
    src = res.get("effort_sources") or {}
    if src:
        L += ["Fitted logical-effort parameters (d = tau (g h + p), per output edge, tau per output edge from the "
              "inverter): " + "; ".join(f"{c} from {_made(f)}" for c, f in src.items()) + ". Release 2's file "
              "(`make effort`) holds its ten cells; the others were fitted by the effort study (`jaggedpin effort "
              "--out build/path/effort`, its chain bench and fit, run by `jaggedpin path` where they are missing) "
              "into build/path/effort, and its tau is checked to be the same fit.", "",
              "| stage | cell | pin | g rise | p rise | g fall | p fall | textbook g | textbook p |",
              "|---|---|---|---|---|---|---|---|---|"]
        for k, st in enumerate(stages):
            fr = P.fitted(res["effort"], st.cell, st.pin, "rise")
            ff = P.fitted(res["effort"], st.cell, st.pin, "fall")
            L.append(f"| {k + 1} | {P.short(st.cell)} | {st.pin} | {fr['g']:.3f} | {fr['p']:.3f} | {ff['g']:.3f} | "
                     f"{ff['p']:.3f} | {P.STAGES[k].g_textbook:.3f} | {P.STAGES[k].p_textbook:g} |")
        L += ["", f"tau: rise {P.inverter_tau(res['effort'], 'rise') * 1e12:.2f} ps, fall "
              f"{P.inverter_tau(res['effort'], 'fall') * 1e12:.2f} ps (output edge).", ""]
    if fit is not None:
        same = [P.short(a) == P.short(b) for a, b in zip(fit.cells, s.cells)]
        L += [f"Sizing with our fitted g (per stage the mean of its cell's two output-edge fits; g does not depend on "
              f"size): G = {fit.G:.4f}, GH = {fit.F:.4f}, f = {fit.f_hat:.4f} ({run}):", ""]
        L += _sizing_table(fit)
        L += ["", "The same cells are chosen; the path below is that one." if all(same) else
              "The fitted g picks other cells at stage(s) " + ", ".join(str(k + 1) for k, x in enumerate(same) if not x)
              + "; the path below is the textbook sizing.", ""]
    elif not src:
        L += [f"Fitted g, p, tau: {P.effort_csv()} is not there (Release 2 not landed), so the fitted sizing and "
              "both effort predictions (they need tau) are n/a; `flow.fitted_table` fills them once the file exists.", ""]
    L += ["## Delays per edge", "",
          f"ngspice: the four extracted netlists wired in one deck (src/jaggedpin/studies/path/path.sp), the path input driven by "
          f"{P.DRIVER} from an ideal {P.DRIVER_RAMP * 1e12:g} ps ramp; CL at the output. Input transition at the "
          f"path input (handed to OpenSTA's set_input_transition where it runs): rise {_ps(sp['rise']['input_transition'])} ps, "
          f"fall {_ps(sp['fall']['input_transition'])} ps. Edge = the path input's (and output's) edge. All figures: {run}.", "",
          "| figure | rise (ps) | err | fall (ps) | err |", "|---|---|---|---|---|",
          f"| ngspice, whole path | {_ps(sp['rise']['delay'])} | | {_ps(sp['fall']['delay'])} | |"]
    for name in df.figure.unique():
        if name.startswith("wire"):
            continue
        r = df[df.figure == name].set_index("edge")
        cells_ = []
        for e in ("rise", "fall"):
            v = r.loc[e, "delay_ps"]
            cells_ += ["n/a" if pd.isna(v) else f"{v:.1f}", _pct(None if pd.isna(r.loc[e, 'err_pct']) else r.loc[e, 'err_pct'])]
        L.append(f"| {name} | " + " | ".join(cells_) + " |")
    if not ran:
        L += ["", "OpenSTA on our Liberty, and with our SDF: not run (the path's models above)."]
    diffs = [(abs(tb["d"] - ft["d"]), st, e, tb, ft) for e in ("rise", "fall")
            for st, tb, ft in zip(stages, res["pred_tb"][e]["terms"], res["pred_fit"][e]["terms"]) if tb and ft]
    if diffs:
        _, st, e, tb, ft = max(diffs, key=lambda x: x[0])
        L += ["", "The textbook figures assume gates sized for the unit inverter's drive with a 2:1 pull-up "
              "(NAND3 g 5/3, p 3; NOR2 g 5/3, p 2); the hd cells are not sized that way (fitted g, p above). "
              f"The largest gap is {st.name} {P.short(st.cell)} with the path input {e}: textbook g {tb['g']:.3f}, p {tb['p']:.3g} "
              f"-> {_ps(tb['d'])} ps, fitted g {ft['g']:.3f}, p {ft['p']:.3g} -> {_ps(ft['d'])} ps (ngspice "
              f"{_ps(sp[e]['stage_delay'][stages.index(st)])} ps)."]
    alt = res.get("alt")
    if alt is not None:
        asp = alt["spice"]
        L += ["", "The fitted sizing's path (" + " -> ".join(P.short(st.cell) for st in alt["stages"]) +
              f"), same driver and CL ({run}):", "", "| figure | rise (ps) | err | fall (ps) | err |", "|---|---|---|---|---|",
              f"| ngspice, whole path | {_ps(asp['rise']['delay'])} | | {_ps(asp['fall']['delay'])} | |"]
        figs = [("effort, fitted g/p/tau", {e: alt["pred_fit"][e]["delay"] for e in ("rise", "fall")})]
        if alt["sta"] is not None:
            figs.append(("OpenSTA, our Liberty", alt["sta"].delay))
        for name, d in figs:
            L.append(f"| {name} | " + " | ".join(f"{_ps(d.get(e))} | {_pct(err_pct(d.get(e), asp[e]['delay']))}"
                                                 for e in ("rise", "fall")) + " |")
        if alt["sta"] is None:
            L += ["", f"OpenSTA on this path's Liberty: not run (a reported figure, not gated): {alt['why_not']}."]
        better = {e: asp[e]["delay"] < sp[e]["delay"] for e in ("rise", "fall")}
        L += ["", "In ngspice the fitted sizing's path is " + ", ".join(
            f"{'faster' if better[e] else 'slower'} on {e} ({(asp[e]['delay'] / sp[e]['delay'] - 1) * 100:+.1f}%)"
            for e in ("rise", "fall")) + " than the textbook sizing's."]
    L += ["", "Per stage (ps): ngspice in the path; " + ("OpenSTA's own stage delay; our Liberty at the stage's "
          "ngspice input transition (the SDF values); " if ran else "") + "the effort terms tau (g h + p), fitted and "
          "textbook, h = C_out / C_in in the effort study's units (input charge until settled, flow.EFFORT_WINDOW). "
          f"{run}.", "",
          "| stage | cell | edge out | ngspice | " + ("OpenSTA | Liberty @ actual slew | " if ran else "")
          + "effort (fitted) | effort (textbook) | h |", "|" + "---|" * (9 if ran else 7)]
    for e in ("rise", "fall"):
        edges = P.node_edges(stages, e == "rise")
        sta_pts = {p[0]: p for p in res["sta"].points.get(e, [])} if ran else {}
        for k, st in enumerate(stages):
            oe = "rise" if edges[k + 1] else "fall"
            term = res["pred_fit"][e]["terms"][k]
            tb = res["pred_tb"][e]["terms"][k]
            h = f"{(term or tb)['h']:.3f}" if (term or tb) else "n/a"
            sta_cols = ""
            if ran:
                sd = sta_pts.get(f"{st.name}/{st.output}")
                sta_cols = f"{_ps(sd[1]) if sd else 'n/a'} | {_ps(res['sdf']['liberty']['delays'][st.name][oe])} | "
            L.append(f"| {st.name} ({e} in) | {P.short(st.cell)} | {oe} | {_ps(sp[e]['stage_delay'][k])} | {sta_cols}"
                     f"{_ps(term['d']) if term else 'n/a'} | {_ps(tb['d']) if tb else 'n/a'} | {h} |")
    L += ["", "## SDF", ""]
    if ran:
        L += _sdf_section(res)
    else:
        L += ["Not run: the SDF files are read by OpenSTA after our Liberty of the stage models, which the written "
              "library does not hold (the path's models above)."]
    L += ["", "## A wire as an RC chain", ""]
    if ran:
        L += _wire_section(res, df)
    else:
        L += ["Not run: the wire is timed by OpenSTA with our SPEF on our Liberty of the stage models, which the "
              "written library does not hold (the path's models above)."]
    L += ["", "## Verdicts", "",
          f"The path gate (studies/path/gates.py: each figure against the whole-path ngspice run within "
          f"{P.TOLERANCE_PCT:g}%, an accuracy figure of no one model, never a GAPS.md row) and OpenSTA's run on "
          f"the written library ({run}):", ""]
    L += [f"- {v.check}: {written.run_text(v)}" + (" (the path's models above)" if res["why_not"] else "")
          if v.gap_id.startswith("notrun/") else
          f"- {v.check}: {v.figure_text} (bound {v.bound.text()}): {v.result}" + (f". {v.message}" if v.message else "")
          for v in res["verdicts"]]
    seconds = [f"ngspice path run {sp['seconds']:.1f} s"] + ([f"with the wire {res['wire']['spice']['seconds']:.1f} s"] if ran else [])
    L += ["", f"Run time ({run}): {res['seconds']:.0f} s in all ({', '.join(seconds)}; cells not yet characterised "
          "are characterised, and models not yet played back off the grid are played back, first).", ""]
    out = reports / "path.md"
    out.write_text("\n".join(L))
    return out


def _sdf_section(res: dict) -> list[str]:
    L = ["Two SDF 3.0 files (our writer, src/jaggedpin/studies/path/sdf.py; TIMESCALE = the Liberty time_unit), IOPATH per "
         f"instance, read by OpenSTA (read_sdf) after our Liberty ({res['run']}):", "",
         "- path.liberty.sdf: our Liberty tables interpolated as OpenSTA does at each stage's actual input "
         "transition (measured in the whole-path ngspice run) and its load (the next stage's Liberty pin "
         "capacitance, CL at the end);",
         "- path.spice.sdf: the stage delays the whole-path ngspice run measured (a round trip: the annotated "
         "path must give the ngspice sum).", ""]
    for name, r in res["sdf"].items():
        probs = r["sta"].problems
        L.append(f"- {r['file'].name}: OpenSTA warnings/errors: {len(probs)}" + (f" ({probs[:3]})" if probs else "")
                 + f"; annotated path delay rise {_ps(r['sta'].delay.get('rise'))} ps, fall {_ps(r['sta'].delay.get('fall'))} ps.")
    return L


def _wire_section(res: dict, df: pd.DataFrame) -> list[str]:
    stages = res["stages"]
    w = res["wire"]
    rc = w["rc"]
    mg = w.get("magic")
    L = [f"Net {P.NODES[w['spec'].after + 1]} ({stages[w['spec'].after].name} {P.short(stages[w['spec'].after].cell)} "
         f"-> {stages[w['spec'].after + 1].name} {P.short(stages[w['spec'].after + 1].cell)}) as a {rc.layer} wire, "
         f"{w['spec'].length_um:g} um at minimum width {rc.width * 1e6:g} um, {w['spec'].segments} pi segments. "
         f"From {rc.source}: RESISTANCE RPERSQ {rc.r_sheet:g} ohm/sq, CAPACITANCE CPERSQDIST "
         f"{rc.c_area * 1e6:.4g} aF/um^2, EDGECAPACITANCE {rc.c_edge * 1e12:.4g} aF/um"
         + (f" (Magic's sky130A.tech nominal extract style: {mg['r_sheet']:g} ohm/sq, {mg['c_area'] * 1e6:.4g} aF/um^2, "
            f"{mg['c_edge'] * 1e12:.4g} aF/um)" if mg else "") +
         f". R = {rc.r_per_m * 1e-6:.4f} ohm/um, C = {rc.c_per_m * 1e12:.4f} aF/um (area * W + 2 edges); "
         f"total R {w['line'].r_total:.1f} ohm, C {w['line'].c_total * 1e15:.2f} fF; receiver pin capacitance "
         f"(our Liberty) {w['receiver_pin_cap'] * 1e15:.3f} fF.", "",
         f"SPEF: {w['spef'].name} (our writer, src/jaggedpin/studies/path/spef.py), read by OpenSTA (read_spef) with "
         + ", ".join(f"{c}: {len(r['report'].problems)} warnings" for c, r in w["sta"].items()) + ". "
         "ngspice: the same R and C elements in the whole-path deck. Wire delay = arrival at the receiver pin - "
         f"arrival at the driver pin (50% points). {res['run']}.", "",
         "| wire delay | rise (ps) | err vs ngspice | fall (ps) | err vs ngspice |", "|---|---|---|---|---|",
         f"| ngspice | {_ps(w['spice_wire']['rise'])} | | {_ps(w['spice_wire']['fall'])} | |"]
    for name in df.figure.unique():
        if not name.startswith("wire:"):
            continue
        r = df[df.figure == name].set_index("edge")
        cells_ = []
        for e in ("rise", "fall"):
            v = r.loc[e, "delay_ps"]
            cells_ += ["n/a" if pd.isna(v) else f"{v:.2f}", _pct(None if pd.isna(r.loc[e, 'err_pct']) else r.loc[e, 'err_pct'])]
        L.append(f"| {name[6:]} | " + " | ".join(cells_) + " |")
    L += ["", f"Whole path with the wire (ps; {res['run']}):", "", "| | rise | err | fall | err |", "|---|---|---|---|---|",
          f"| ngspice | {_ps(w['spice']['rise']['delay'])} | | {_ps(w['spice']['fall']['delay'])} | |"]
    for calc, r in w["sta"].items():
        d = r["report"].delay
        L.append(f"| OpenSTA + SPEF ({calc}) | {_ps(d.get('rise'))} | {_pct(err_pct(d.get('rise'), w['spice']['rise']['delay']))} | "
                 f"{_ps(d.get('fall'))} | {_pct(err_pct(d.get('fall'), w['spice']['fall']['delay']))} |")
    net = P.NODES[w["spec"].after + 1]
    L += ["", "Why Elmore is close here: Elmore is the first moment of the wire's impulse response, which the "
          "50%-50% delay approaches when the wire's input edge is slow against its RC; a step would give "
          f"about 0.38 R C + 0.69 R C_pin = {(0.38 * w['line'].c_total + 0.69 * w['receiver_pin_cap']) * w['line'].r_total * 1e12:.1f} ps "
          f"instead. The driver pin's transition in ngspice is {_ps(w['spice']['rise']['transition'][net])} ps "
          f"(rise) / {_ps(w['spice']['fall']['transition'][net])} ps (fall) against R*C = "
          f"{w['line'].r_total * w['line'].c_total * 1e12:.1f} ps."]
    return L
