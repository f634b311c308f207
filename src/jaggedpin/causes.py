"""Measured causes of the release-1 misses (rc rise of inv_1, buf_1, a21oi_1; plain fall of nand2_8).

`python -m jaggedpin.causes` runs a modest set of ngspice experiments (netlist variants, model
files, input waveforms, temperature) through the same point, step and measurement code as
`characterize`, and writes reports/causes.md.  Shipped tables are read for comparison only.
The analysis functions at the top take and return plain data and are unit-tested.
"""
from __future__ import annotations

import json
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
import pandas as pd

LIB = "sky130_fd_sc_hd"
CORNER = "tt_025C_1v80"
PFX = LIB + "__"

# ---------------------------------------------------------------------------------------------
# pure analysis
# ---------------------------------------------------------------------------------------------


def slope(x, y) -> float:
    """Least-squares slope dy/dx of the points (x, y)."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.size < 2:
        raise ValueError("a slope needs at least two points")
    xm, ym = x.mean(), y.mean()
    return float(((x - xm) * (y - ym)).sum() / ((x - xm) ** 2).sum())


def large_load_slopes(index_2, values, n: int = 3) -> list[float]:
    """Per table row (fixed slew), the slope over the last n load columns (same units as given)."""
    idx = np.asarray(index_2, float)[-n:]
    return [slope(idx, np.asarray(row, float)[-n:]) for row in values]


def pct_err(ours, shipped):
    """Signed error in percent, (ours - shipped) / |shipped| * 100 (element-wise)."""
    o, s = np.asarray(ours, float), np.asarray(shipped, float)
    return (o - s) / np.abs(s) * 100.0


def edge_stats(ours_delay, ship_delay, ours_tran, ship_tran) -> dict:
    """Release-1 statistic of one output edge: median |error| over its delay and transition
    points together, and the signed medians of each."""
    ed, et = pct_err(ours_delay, ship_delay).ravel(), pct_err(ours_tran, ship_tran).ravel()
    return {"median_abs_err_pct": float(np.median(np.abs(np.concatenate([ed, et])))),
            "delay_median_signed_pct": float(np.median(ed)),
            "transition_median_signed_pct": float(np.median(et)), "n_points": int(ed.size + et.size)}


def single_pmos_pullup_pins(devices, output: str, supply: str = "VPWR", w_um: float = 1.0,
                            l_um: float = 0.15, model_suffix: str = "pfet_01v8_hvt") -> list[str]:
    """Inputs whose falling edge turns on one PMOS of the given size that alone joins `supply`
    to `output`: every PMOS touching the output must run supply-output (a parallel pull-up, as in
    inv/nand), all of them of that size and model; each gate pin must drive one of them.
    `devices` are objects with drain, gate, source, model and params['w'], params['l'] (um)."""
    pm = [d for d in devices if "pfet" in d.model]
    on_out = [d for d in pm if output in (d.drain, d.source)]
    direct = [d for d in on_out if {d.drain, d.source} == {supply, output}]
    if not direct or len(direct) != len(on_out):
        return []
    if not all(abs(d.params["w"] - w_um) < 1e-6 and abs(d.params["l"] - l_um) < 1e-6
               and d.model.endswith(model_suffix) for d in direct):
        return []
    gates = [d.gate for d in direct]
    return [g for g in gates if gates.count(g) == 1]


def spread_pct(values) -> float:
    """(max - min) / min of positive values, in percent."""
    v = np.asarray(values, float)
    return float((v.max() - v.min()) / v.min() * 100.0)


def kit_share(ratio_cell: float, ratio_reference: float) -> float:
    """Part of a cell's error (in percent points of the shipped value) that its shipped table
    alone carries: ours/shipped of the cell against ours/shipped of the reference (the median
    of cells with the same pull-up device).  ((r_cell / r_ref) - 1) * 100."""
    return (ratio_cell / ratio_reference - 1.0) * 100.0


# --- netlist text transforms (one .subckt, as written by jaggedpin.netlist.extract) -----------

_PARAM = re.compile(r"\s(ad|as|pd|ps)=\S+", re.IGNORECASE)


def drop_caps(text: str) -> str:
    """The netlist without its C elements."""
    return "\n".join(l for l in text.splitlines() if not re.match(r"\s*C\S*\s", l, re.IGNORECASE)) + "\n"


def drop_diffusion(text: str) -> str:
    """The netlist with ad/as/pd/ps removed from the transistors (junction areas then default to 0)."""
    return "\n".join(_PARAM.sub("", l) if re.match(r"\s*X", l, re.IGNORECASE) else l
                     for l in text.splitlines()) + "\n"


def swap_model(text: str, old: str, new: str) -> str:
    """Every transistor of model `old` becomes `new` (same size)."""
    return re.sub(rf"(?<=\s){re.escape(old)}(?=\s|$)", new, text)


def short_resistors(text: str, which=lambda name, a, b, ohms: True) -> str:
    """Short the R elements selected by which(name, a, b, ohms): their two nodes become one
    (named after a port if one of them is, else the lexically smaller), the R lines go."""
    from .netlist.spicefile import value
    lines = text.splitlines()
    ports = set()
    for l in lines:
        t = l.split()
        if t and t[0].lower() == ".subckt":
            ports = set(t[2:])
    parent: dict[str, str] = {}

    def find(n):
        while parent.get(n, n) != n:
            n = parent[n]
        return n

    def union(a, b):
        ra, rb = find(a), find(b)
        if ra == rb:
            return
        if ra in ports and rb not in ports:
            keep, go = ra, rb
        elif rb in ports and ra not in ports:
            keep, go = rb, ra
        else:
            keep, go = min(ra, rb), max(ra, rb)
        parent[go] = keep

    out_idx = []
    for i, l in enumerate(lines):
        t = l.split()
        if t and t[0][0] in "Rr" and len(t) >= 4:
            if which(t[0], t[1], t[2], value(t[3])):
                union(t[1], t[2])
                continue
        out_idx.append(i)
    out = []
    for i in out_idx:
        t = lines[i].split()
        if not t or t[0].startswith((".", "*")):
            out.append(lines[i])
            continue
        key = t[0][0].upper()
        n_nodes = 2 if key in "RC" else len([x for x in t[1:] if "=" not in x]) - 1
        t[1:1 + n_nodes] = [find(n) for n in t[1:1 + n_nodes]]
        if key == "C" and t[1] == t[2]:
            continue   # a cap across one node
        out.append(" ".join(t))
    return "\n".join(out) + "\n"


def is_well_resistor(name, a, b, ohms) -> bool:
    """An R of the well/substrate network (VPB / VNB nodes)."""
    from .netlist.spicefile import net_of
    return net_of(a) in ("VPB", "VNB") or net_of(b) in ("VPB", "VNB")


def shape_pwl(t, v, vdd: float, rising: bool, lo_pct: float, hi_pct: float, slew: float,
              t0: float, n: int = 80, tail: float = 0.002) -> list[tuple[float, float]]:
    """A measured edge (t, v), scaled in time so its lo-hi transition equals `slew`, as PWL
    points starting at t0 (where it is `tail` of vdd off its start rail) and ending `tail` off
    its final rail, then flat."""
    t, u = np.asarray(t, float), np.asarray(v, float) / vdd
    if not rising:
        u = 1.0 - u
    from .measure import crossing
    ta = crossing(t, u, lo_pct / 100.0, True)
    tb = crossing(t, u, hi_pct / 100.0, True, ta)
    t_start = crossing(t, u, tail, True)
    t_end = crossing(t, u, 1.0 - tail, True, tb)
    k = slew / (tb - ta)
    tt = np.linspace(t_start, t_end, n)
    uu = np.interp(tt, t, u)
    uu[0], uu[-1] = 0.0, 1.0
    uu = np.maximum.accumulate(uu)
    vv = uu * vdd if rising else (1.0 - uu) * vdd
    pts = [(0.0, float(vv[0]))] + [(t0 + (x - t_start) * k, float(y)) for x, y in zip(tt, vv)]
    return pts + [(pts[-1][0] + 1.0, float(vv[-1]))]


# ---------------------------------------------------------------------------------------------
# ngspice experiments (the same points, steps and measurements as characterize)
# ---------------------------------------------------------------------------------------------

OUT = Path("build/causes")
WORKERS = 4


@dataclass
class Variant:
    """One way of simulating a cell: netlist text, model file, temperature, input waveform."""
    name: str
    netlist_text: str
    models: str = "ngspice"           # "ngspice" (libs.tech/ngspice, binned) or "combined"
    temperature: float | None = None  # None: the corner's
    waveform: dict | None = None      # {True: (t, v), False: (t, v)}: measured input-edge shapes


def _model_lib(variant: Variant, used: set[str], section: str) -> Path:
    from . import kit
    from .spice import models
    if variant.models == "ngspice":
        return models.subset_library(section, used, OUT)
    if variant.models == "combined":
        p = OUT / "models" / f"combined_{section}.spice"
        p.parent.mkdir(parents=True, exist_ok=True)
        lib = kit.pdk_root() / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
        p.write_text(f'* the kit\'s combined (continuous) models, section {section}\n.lib "{lib}" {section}\n')
        return p.resolve()
    raise ValueError(variant.models)


def netlist_file(cell: str, kind: str) -> Path:
    """Our own extraction of a cell (build/causes/netlists), made on first use."""
    from .netlist import extract
    p = OUT / "netlists" / f"{cell}.{kind}.spice"
    if not p.is_file():
        extract(cell, OUT / "netlists")
    return p


def run_edge(cell: str, variant: Variant, out_rising: bool, slews=None, loads=None, pins=None,
             keep_plots: bool = False) -> pd.DataFrame:
    """Every (arc, side state) point of the shipped grid with the given output edge (restricted
    to slew / load indices and related pins if given): delay and transition as characterize
    measures them, plus 10-90 and 30-70 times.  Probe, then set each point's step, then refine."""
    from . import cells, characterize as ch, kit, measure
    from .netlist import spicefile
    from .spice import deck, ngspice

    header = kit.header(LIB, CORNER)
    shipped = kit.shipped_cell(cell, LIB, CORNER)
    net = OUT / "variants" / f"{cell}.{variant.name}.spice"
    net.parent.mkdir(parents=True, exist_ok=True)
    net.write_text(variant.netlist_text)
    cp = ch.cell_ports(cell, net, header)
    tables = {o: {cells.state_key(st, cp.inputs): cells.eval_function(shipped["pins"][o]["function"], st)
                  for st in cells.states(cp.inputs)} for o in cp.outputs}
    arcs = ch.plan_arcs(cp, tables, shipped)
    grids = {(a.pin, a.related_pin): ch.shipped_grid(shipped, a.pin, a.related_pin, header) for a in arcs}
    specs = [s for s in ch.sweep_specs(cp, header, arcs, grids)
             if cells.output_rises(s.state_sense, s.input_rising) == out_rising
             and (slews is None or s.i_slew in slews) and (loads is None or s.i_load in loads)
             and (pins is None or s.related_pin in pins)]
    section = kit.process_section(CORNER)
    used = {d.model for d in spicefile.devices(net)}
    mlib = _model_lib(variant, used, section)
    temp = header.temperature if variant.temperature is None else variant.temperature
    work = OUT / "work" / cell / variant.name / ("rise" if out_rising else "fall")

    def point(s):
        p = ch._point(cp, header, s, cell)
        if variant.waveform is not None:
            t, v = variant.waveform[s.input_rising]
            lo, hi = ch._slew_pcts(header, s.input_rising)
            p.pwl[s.related_pin] = shape_pwl(t, v, header.vdd, s.input_rising, lo, hi, s.slew, ch.T0)
        return p

    def session(points):
        return deck.Session(cell=cell, library=LIB, corner=CORNER, netlist_kind=variant.name,
                            netlist_file=net.resolve(), model_lib=mlib, section=section, temperature=temp,
                            ports=cp.ports, supplies={p: header.voltage_map[p] for p in cp.pg_pins},
                            inputs=cp.inputs, outputs=cp.outputs, points=points)

    res = ngspice.run(session([point(s) for s in specs]), work, "probe")
    for s, plot in zip(specs, res.plots):
        m = ch.measure_point(cp, header, s, plot, cell)
        s.setting = ch.sweep_setting(ch.point_ramp(header, s), m["delay"], m["edge_time"])
        if variant.waveform is not None:   # a measured edge has tails: allow for them
            s.setting = ch.Setting(s.setting.tstop + 4 * s.slew, s.setting.tmax)
    rows: list = [None] * len(specs)
    todo = list(range(len(specs)))
    for attempt in range(3):
        if not todo:
            break
        res = ngspice.run(session([point(specs[k]) for k in todo]), work, f"run{attempt}")
        again = []
        for k, plot in zip(todo, res.plots):
            s = specs[k]
            try:
                m = ch.measure_point(cp, header, s, plot, cell)
            except ch.CharacterizeError:
                if attempt == 2:
                    raise
                s.setting = ch.Setting(s.setting.tstop * 4, s.setting.tmax)
                again.append(k)
                continue
            if not m["step_ok"]:
                if attempt == 2:
                    raise ch.CharacterizeError(f"{s.label(cell)}: step still coarse")
                s.setting = ch.Setting(s.setting.tstop, m["edge_time"] / ch.FIRST_STEPS)
                again.append(k)
                continue
            t = plot["time"]
            vout = plot[f"v({deck.node(s.pin, cp.inputs, cp.outputs)})"]
            extra = {}
            for lo, hi in ((10, 90), (30, 70)):
                extra[f"t{lo}{hi}"] = measure.transition(t, vout, header.vdd, out_rising, lo, hi, 1.0, after=ch.T0)
            rows[k] = {"cell": cell, "variant": variant.name, "pin": s.pin, "related_pin": s.related_pin,
                       "timing_sense": s.timing_sense, "state": s.state,
                       "side": json.dumps(s.side, sort_keys=True), "input_rising": s.input_rising,
                       "out_rising": out_rising, "i_slew": s.i_slew, "i_load": s.i_load, "slew": s.slew,
                       "load": s.load, "delay": m["delay"], "transition": m["transition"], **extra}
            if keep_plots:
                rows[k]["plot"] = {"time": np.array(t), "vout": np.array(vout)}
        todo = again
    return pd.DataFrame(rows)


def shipped_values(cell: str, rows: pd.DataFrame) -> pd.DataFrame:
    """Per (related_pin, timing_sense, i_slew, i_load) of `rows`: ours (worst over side states, as
    the tables take it) and the shipped delay and transition of that edge, SI units."""
    from . import kit
    header = kit.header(LIB, CORNER)
    shipped = kit.shipped_cell(cell, LIB, CORNER)
    keys = ["pin", "related_pin", "timing_sense", "out_rising", "i_slew", "i_load"]
    agg = {c: "max" for c in ("delay", "transition", "t1090", "t3070") if c in rows}
    agg.update(slew="first", load="first")
    g = rows.groupby(keys, as_index=False).agg(agg)
    sd, st = [], []
    for r in g.itertuples():
        arc = next(t for t in shipped["pins"][r.pin]["timing"]
                   if t["related_pin"] == r.related_pin and t["timing_sense"] == r.timing_sense)
        dn, tn = ("cell_rise", "rise_transition") if r.out_rising else ("cell_fall", "fall_transition")
        sd.append(arc["tables"][dn]["values"][r.i_slew][r.i_load] * header.time_unit)
        st.append(arc["tables"][tn]["values"][r.i_slew][r.i_load] * header.time_unit)
    g["ship_delay"], g["ship_transition"] = sd, st
    return g


def stats_of(cell: str, rows: pd.DataFrame) -> dict:
    g = shipped_values(cell, rows)
    return edge_stats(g.delay, g.ship_delay, g.transition, g.ship_transition)


def _plain_text(cell: str) -> str:
    return netlist_file(cell, "plain").read_text()


def _text(cell: str, kind: str) -> str:
    return netlist_file(cell, kind).read_text()


def run_many(jobs: list[tuple]) -> list[pd.DataFrame]:
    """run_edge over (cell, variant, out_rising, kwargs) jobs, WORKERS ngspice sessions at a time."""
    with ThreadPoolExecutor(WORKERS) as ex:
        futs = [ex.submit(run_edge, c, v, e, **kw) for c, v, e, kw in jobs]
        return [f.result() for f in futs]


def log(msg: str) -> None:
    print(msg, file=sys.stderr, flush=True)
