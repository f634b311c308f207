"""reports/elmore.md and reports/elmore.csv from the stacks study's results (stacks.cell_study)."""
from __future__ import annotations

import json
from pathlib import Path

import numpy as np
import pandas as pd

from ...model import Header
from ...report.format import run_date
from . import stacks as E


def stack_r(rows: pd.DataFrame) -> pd.DataFrame:
    """Per case and slew: the stack resistance the Elmore sum uses for the output node (sum of the
    positions' R) against SPICE's own, d delay / d CL / 0.69 between the two loads."""
    out = []
    for (pin, sname), g in rows.groupby(["pin", "slew_name"], sort=False):
        g = g.sort_values("load_fF")
        if len(g) < 2:
            continue
        slope = (g.spice_ps.iloc[-1] - g.spice_ps.iloc[0]) * 1e-12 / ((g.load_fF.iloc[-1] - g.load_fF.iloc[0]) * 1e-15)
        r_sum = float(np.sum(json.loads(g.r_pos_ohm.iloc[0])))
        out.append({"pin": pin, "position": int(g.position.iloc[0]), "slew_name": sname,
                    "r_elmore_ohm": r_sum, "r_spice_ohm": slope / E.LN2, "ratio": slope / E.LN2 / r_sum})
    return pd.DataFrame(out)


def write(studies: list[dict], header: Header, reports: Path, seconds: float) -> Path:
    reports = Path(reports)
    reports.mkdir(parents=True, exist_ok=True)
    allrows = pd.concat([s["rows"] for s in studies], ignore_index=True)
    allrows.to_csv(reports / "elmore.csv", index=False, float_format="%.4f")
    L = ["# Stack Elmore checks", "",
         f"`jaggedpin elmore` writes this file (and elmore.csv; `make elmore`, {run_date()}). {header.library} {header.corner}; delays at the "
         f"header's thresholds ({header.input_threshold_pct_rise:g}% in, {header.output_threshold_pct_rise:g}% out).", "",
         "Estimate: t = 0.69 * sum_j R_path(j) * C_j over the stack's nodes j = 1 (next to the rail) .. n (the output), "
         "R_path(j) the sum of the R of positions 1..j; for equal R and the input at the rail end that is "
         "0.69 R (C1 + 2 C2 + ... + n CL) (Lecture 10: Performance Optimization for Complex CMOS Gates, sections "
         "\"Chain network Elmore delay\" and \"Uses for the Elmore Delay Model\"). For the input at position k the "
         "nodes below k already sit at the rail.", "",
         "- Stack and node names: walked in the extracted netlist, net by net, from the rail to the output "
         "(one transistor type, a position = the transistors in parallel between two nets).",
         "- R: measured per transistor size: one transistor of the stack's model, W, L and diffusion geometry "
         f"discharges (charges) a capacitor from the rail, its gate ramped at the run's input slew; R = "
         f"d t50 / d C / 0.69 between C = {E.R_LOADS[0] * 1e15:g} and {E.R_LOADS[1] * 1e15:g} fF (the slope removes the "
         "slew's and the transistor's own capacitance's share). A position's R is its transistors that are on, in parallel.",
         "- C, three sets: (a) *wire*: the extracted capacitance of each net by name (C-only extraction, "
         "netlist.net_capacitance), full swing, nodes at and above the switching position (the lecture's reading); "
         "(b) *device*: the charge ngspice moves into the node (a port of a copy of the C-only netlist) while it ramps "
         "rail to rail with every transistor off (junctions, overlaps, wiring), taken over the node's own swing, from "
         "its DC voltage before the edge to the rail, / vdd: nodes below k count 0, nodes precharged to vdd - Vt count "
         "their share (charge sharing). CL is added at the output (full swing); "
         "(c) *device + channel*: (b) plus the inversion charge of the transistors that are on, measured as the "
         "charge difference when all stack nodes ramp together (no V_ds) with the transistors above position 1 on "
         "and then off, per transistor, half to each of its two nodes, over each node's swing.",
         f"- SPICE: the cell's R+C extracted netlist, the input at {', '.join(f'{v * 1e12:g} ps ({k})' for k, v in E.SLEWS.items())} "
         f"transition, loads {', '.join(f'{x * 1e15:g}' for x in E.LOADS)} fF; the side state turns every other position on and "
         "the other transistors of the switching position off (the slowest), found in the cell's own DC truth table.", ""]
    for s in studies:
        st: E.Stack = s["stack"]
        rows = s["rows"]
        name = s["cell"].split("__")[-1]
        L += [f"## {name}", "",
              f"{'Pull-up (pfet)' if st.pfet else 'Pull-down (nfet)'} stack of {len(st.positions)} from {st.rail} to {st.output}:", "",
              "| position | transistors (gate, W um) | node above | extracted wire C (fF) | device C, full swing (fF) |",
              "|---|---|---|---|---|"]
        for p, cfull in zip(st.positions, s["c_full"]):
            devs = ", ".join(f"{d.name} ({d.gate}, {d.params['w']:g})" for d in p.devices)
            L.append(f"| {p.index} | {devs} | {p.above} | {s['wire_c'][p.above] * 1e15:.4f} | {cfull * 1e15:.3f} |")
        L += ["", "R_eq: " + "; ".join(f"{m} {w:g}/{l:g} at {k}: {r / 1e3:.2f} kohm" for (k, (m, w, l)), r in s["r_eq"].items()), ""]
        L += [f"Channel capacitance of a transistor that is on (over the full swing): {s['c_channel'] * 1e15:.3f} fF.", "",
              "| pin | pos | V before edge, nodes 1..n (V) | slew | CL (fF) | SPICE (ps) | (a) wire C (ps) | err | "
              "(b) device C (ps) | err | (c) + channel (ps) | err |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for r in rows.itertuples():
            L.append(f"| {r.pin} | {r.position} | {', '.join(f'{x:.2f}' for x in json.loads(r.v0))} | {r.slew_ps:g} ps | "
                     f"{r.load_fF:g} | {r.spice_ps:.1f} | {r.elmore_wire_ps:.1f} | {r.err_wire_pct:+.1f}% | "
                     f"{r.elmore_device_ps:.1f} | {r.err_device_pct:+.1f}% | {r.elmore_channel_ps:.1f} | {r.err_channel_pct:+.1f}% |")
        sr = stack_r(rows)
        L += ["", "Stack resistance seen by the load: Elmore's sum of the positions' R against SPICE's "
              "d delay / d CL / 0.69 (between the two loads):", "",
              "| pin | pos | slew | sum R (kohm) | SPICE (kohm) | SPICE / sum |", "|---|---|---|---|---|---|"]
        for r in sr.itertuples():
            L.append(f"| {r.pin} | {r.position} | {r.slew_name} | {r.r_elmore_ohm / 1e3:.2f} | {r.r_spice_ohm / 1e3:.2f} | {r.ratio:.2f} |")
        s["stack_r"] = sr
        L.append("")
    # why, from the numbers
    L += ["## Why the errors are what they are", ""]
    for s in studies:
        rows, sr, st = s["rows"], s["stack_r"], s["stack"]
        name = s["cell"].split("__")[-1]
        piv = rows.pivot_table(index=["pin", "load_fF"], columns="slew_name", values="spice_ps")
        dslew = (piv["moderate"] - piv["fast"]).agg(["min", "max"])
        wire = rows.err_wire_pct.agg(["min", "max"])
        dev = rows.err_device_pct.agg(["min", "max"])
        chn = rows.err_channel_pct.agg(["min", "max"])
        big = rows[rows.load_fF == rows.load_fF.max()].err_device_pct.agg(["min", "max"])
        ratio = (f"{sr.ratio.min():.2f}" if round(sr.ratio.min(), 2) == round(sr.ratio.max(), 2)
                 else f"{sr.ratio.min():.2f}-{sr.ratio.max():.2f}")
        v_int = [x for r in rows.itertuples() for x in json.loads(r.v0)[:-1] if 0.02 < x < header.vdd - 0.02]
        spread_sp = rows.groupby(["slew_name", "load_fF"]).spice_ps.agg(lambda x: x.max() - x.min()).max()
        spread_dev = rows.groupby(["slew_name", "load_fF"]).elmore_device_ps.agg(lambda x: x.max() - x.min()).max()
        L += [f"**{name}** ({'pfet' if st.pfet else 'nfet'} stack): wire-C Elmore {wire['min']:+.0f}% to {wire['max']:+.0f}%, "
              f"device-C Elmore {dev['min']:+.0f}% to {dev['max']:+.0f}%, device + channel {chn['min']:+.0f}% to {chn['max']:+.0f}%.", "",
              f"- Node capacitance: the extraction's C of an internal stack net is wiring only "
              f"({min(s['wire_c'][n] for n in st.nodes[:-1]) * 1e15:.3f}-{max(s['wire_c'][n] for n in st.nodes[:-1]) * 1e15:.3f} fF); "
              f"the diffusion junctions and gate overlaps sit in the transistor models (ad/as/pd/ps), "
              f"{min(s['c_full'][:-1]) * 1e15:.2f}-{max(s['c_full'][:-1]) * 1e15:.2f} fF per node measured. With wiring C only the "
              "estimate has almost no internal-node term, so it misses most of the small-load delay and all of the "
              f"position dependence (SPICE spreads up to {spread_sp:.0f} ps across positions at one slew and load, "
              f"the device-C estimate {spread_dev:.0f} ps).",
              f"- Slew: Elmore assumes a step; SPICE's delay grows by {dslew['min']:.0f}-{dslew['max']:.0f} ps from the "
              f"{E.SLEWS['fast'] * 1e12:g} ps to the {E.SLEWS['moderate'] * 1e12:g} ps input (the switching transistor "
              "turns on along the ramp), so the error moves down by that much at the moderate slew.",
              f"- Nonlinear R: SPICE's stack resistance at the output is {ratio} times the sum of "
              "single-transistor R_eq, the load slope alone, free of caps and slew. " + (
                  "Below 1: the transistors that were already on work in deep triode at small V_ds, where their "
                  "resistance is lower than the switching transistor's average over its full swing (R_eq), and the body "
                  "effect on the upper ones does not make up for it: with the load dominant the estimate runs high "
                  f"({big['min']:+.0f} to {big['max']:+.0f}% at {max(E.LOADS) * 1e15:g} fF, device C)." if sr.ratio.mean() < 1 else
                  "Above 1: the upper transistors' sources sit away from the rail, so their |V_gs| is smaller and their "
                  "threshold higher (body effect); for the high-Vt pfet (sky130_fd_pr__pfet_01v8_hvt) that is a large share "
                  "of its overdrive. At small loads it is worse than the slope shows: the internal nodes start near "
                  f"{min(v_int) if v_int else float('nan'):.2f} V, about one |Vt| above the output (that is where the "
                  "transistors above them stopped conducting), so those transistors start barely on and turn on only as "
                  "the nodes below charge; a linear R has no threshold, so the estimate runs low at every load and "
                  "most at the smallest, and the more so the further the switching input is from the output."),
              f"- Channel charge: the transistors that are on hold {s['c_channel'] * 1e15:.2f} fF each in their channel, "
              "which the all-off node measurement leaves out; adding it (c) moves the estimate up by "
              f"{(rows.elmore_channel_ps - rows.elmore_device_ps).min():.0f}-{(rows.elmore_channel_ps - rows.elmore_device_ps).max():.0f} ps.",
              f"- Charge sharing: before the edge the internal nodes above the switching transistor sit at "
              f"{min(v_int) if v_int else float('nan'):.2f}-{max(v_int) if v_int else float('nan'):.2f} V, not at the rail "
              f"({'vdd - Vt' if not st.pfet else '|Vt|'} through the transistors that are on), so they hold less charge than the "
              "full-swing textbook term; the device-C set counts each node's own swing. Nodes below the switching "
              "transistor start at the rail and take charge from the output during the edge, which a first-moment "
              "estimate counts as zero.", ""]
    L += [f"Run time: {seconds:.0f} s (" + ", ".join(
        f"{s['cell'].split('__')[-1]}: bench {s['bench_seconds']:.1f} s, cell runs {s['spice_seconds']:.1f} s of ngspice"
        for s in studies) + ").", ""]
    out = reports / "elmore.md"
    out.write_text("\n".join(L))
    return out
