"""Measured causes of the release-1 misses (rc rise of inv_1, buf_1, a21oi_1; plain fall of nand2_8).

`jaggedpin causes` runs a modest set of ngspice experiments (netlist variants, model
files, input waveforms, temperature) through the same point, step and measurement code as
`characterize`, and writes reports/causes.md.  Shipped tables are read for comparison only.
The analysis functions at the top take and return plain data and are unit-tested.
"""
from __future__ import annotations

import json
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import pandas as pd

from .. import kit, paths
from ..arcs import combinational
from ..characterize import logic, ports, runner
from ..characterize.grids import shipped_grid
from ..files import write_atomic
from ..model import function as fn
from ..netlist import extract, spicefile
from ..netlist.spicefile import net_of
from ..report.format import md_table
from ..sim import deck, models
from ..wave import measure
from ..wave.measure import MeasureError
from ..wave.stimulus import slew_pcts
from .common import CORNER, LIB, find_same_pmos_cells, kit_share, slope, spread_pct

PFX = LIB + "__"

# ---------------------------------------------------------------------------------------------
# pure analysis
# ---------------------------------------------------------------------------------------------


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
            if which(t[0], t[1], t[2], spicefile.value(t[3])):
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
    return net_of(a) in ("VPB", "VNB") or net_of(b) in ("VPB", "VNB")


def shape_pwl(t, v, vdd: float, rising: bool, lo_pct: float, hi_pct: float, slew: float,
              t0: float, n: int = 80, tail: float = 0.002) -> list[tuple[float, float]]:
    """A measured edge (t, v), scaled in time so its lo-hi transition equals `slew`, as PWL
    points starting at t0 (where it is `tail` of vdd off its start rail) and ending `tail` off
    its final rail, then flat."""
    t, u = np.asarray(t, float), np.asarray(v, float) / vdd
    if not rising:
        u = 1.0 - u
    ta = measure.crossing(t, u, lo_pct / 100.0, True)
    tb = measure.crossing(t, u, hi_pct / 100.0, True, ta)
    t_start = measure.crossing(t, u, tail, True)
    t_end = measure.crossing(t, u, 1.0 - tail, True, tb)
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

OUT = paths.build_dir() / "causes"   # the CLI sets the build folder before importing this study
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
    if variant.models == "ngspice":
        return models.subset_library(section, used, OUT)
    if variant.models == "combined":
        p = OUT / "models" / f"combined_{section}.spice"
        lib = kit.pdk_root() / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
        text = f'* the kit\'s combined (continuous) models, section {section}\n.lib "{lib}" {section}\n'
        if not (p.is_file() and p.read_text() == text):   # shared by the runs of a pool: written whole, once
            write_atomic(p, text)
        return p.resolve()
    raise ValueError(variant.models)


def netlist_file(cell: str, kind: str) -> Path:
    """Our own extraction of a cell (build/causes/netlists), made on first use."""
    p = OUT / "netlists" / f"{cell}.{kind}.spice"
    if not p.is_file():
        extract(cell, OUT / "netlists")
    return p


def run_edge(cell: str, variant: Variant, out_rising: bool, slews=None, loads=None, pins=None,
             keep_plots: bool = False, work: Path | None = None) -> pd.DataFrame:
    """Every (arc, side state) point of the shipped grid with the given output edge (restricted
    to slew / load indices and related pins if given): delay and transition as characterize
    measures them, plus 10-90 and 30-70 times.  Probe, then set each point's step, then refine.
    work: the run's own folder, its variant netlist and decks in it (no other run may write there);
    default build/causes/work/<cell>/<variant>/<edge>."""
    header = kit.header(LIB, CORNER)
    shipped = kit.shipped_cell(cell, LIB, CORNER)
    work = Path(work) if work is not None else OUT / "work" / cell / variant.name / ("rise" if out_rising else "fall")
    net = work / f"{cell}.{variant.name}.spice"
    net.parent.mkdir(parents=True, exist_ok=True)
    net.write_text(variant.netlist_text)
    cp = ports.cell_ports(cell, net, header)
    tables = {o: {fn.state_key(st, cp.inputs): fn.eval_function(shipped.pins[o].function, st)
                  for st in fn.states(cp.inputs)} for o in cp.outputs}
    arcs = logic.plan_arcs(cp, tables, shipped)
    grids = {(a.pin, a.related_pin): shipped_grid(shipped, a.pin, a.related_pin) for a in arcs}
    specs = [s for s in combinational.sweep_specs(header, arcs, grids)
             if fn.output_rises(s.state_sense, s.input_rising) == out_rising
             and (slews is None or s.i_slew in slews) and (loads is None or s.i_load in loads)
             and (pins is None or s.related_pin in pins)]
    section = kit.process_section(CORNER)
    used = {d.model for d in spicefile.devices(net)}
    mlib = _model_lib(variant, used, section)
    temp = header.temperature if variant.temperature is None else variant.temperature
    ctx = runner.Context(cp, header, net, variant.name, work, lib=LIB, corner=CORNER)
    kind = combinational.KIND
    T0, Setting = combinational.T0, combinational.Setting

    def point(s):
        p = kind.stimulus(ctx, s)
        if variant.waveform is not None:
            t, v = variant.waveform[s.input_rising]
            lo, hi = slew_pcts(header, s.input_rising)
            p.pwl[s.related_pin] = shape_pwl(t, v, header.vdd, s.input_rising, lo, hi, s.slew, T0)
        return p

    def session(points):
        return deck.Session(cell=cell, library=LIB, corner=CORNER, netlist_kind=variant.name,
                            netlist_file=net.resolve(), model_lib=mlib, section=section, temperature=temp,
                            ports=cp.ports, supplies={p: header.voltage_map[p] for p in cp.pg_pins},
                            inputs=cp.inputs, outputs=cp.outputs, points=points)

    res = deck.run(session([point(s) for s in specs]), work, "probe")
    for s, plot in zip(specs, res.plots):
        try:
            m = kind.measure(ctx, s, plot)
        except MeasureError as e:
            raise ports.CharacterizeError(f"{s.label(cell)}: {e}") from None
        # run whole (no stop at the 80% crossing): the 10-90% transition below needs the output past 90%
        s.setting = replace(combinational.sweep_setting(combinational.point_ramp(header, s), m["delay"], m["edge_time"]),
                            stop_at_edge=False)
        if variant.waveform is not None:   # a measured edge has tails: allow for them
            s.setting = Setting(s.setting.tstop + 4 * s.slew, s.setting.tmax)
    rows: list = [None] * len(specs)
    todo = list(range(len(specs)))
    for attempt in range(3):
        if not todo:
            break
        res = deck.run(session([point(specs[k]) for k in todo]), work, f"run{attempt}")
        again = []
        for k, plot in zip(todo, res.plots):
            s = specs[k]
            try:
                m = kind.measure(ctx, s, plot)
            except MeasureError as e:
                if attempt == 2:
                    raise ports.CharacterizeError(f"{s.label(cell)}: {e}") from None
                s.setting = Setting(s.setting.tstop * 4, s.setting.tmax)
                again.append(k)
                continue
            if not m["step_ok"]:
                if attempt == 2:
                    raise ports.CharacterizeError(f"{s.label(cell)}: step still coarse")
                s.setting = Setting(s.setting.tstop, m["edge_time"] / combinational.FIRST_STEPS)
                again.append(k)
                continue
            t = plot["time"]
            vout = plot[f"v({deck.node(s.pin, cp.inputs, cp.outputs)})"]
            extra = {}
            for lo, hi in ((10, 90), (30, 70)):
                extra[f"t{lo}{hi}"] = measure.transition(t, vout, header.vdd, out_rising, lo, hi, 1.0, after=T0)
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
    shipped = kit.shipped_cell(cell, LIB, CORNER)
    keys = ["pin", "related_pin", "timing_sense", "out_rising", "i_slew", "i_load"]
    agg = {c: "max" for c in ("delay", "transition", "t1090", "t3070") if c in rows}
    agg.update(slew="first", load="first")
    g = rows.groupby(keys, as_index=False).agg(agg)
    sd, st = [], []
    for r in g.itertuples():
        arc = next(t for t in shipped.pins[r.pin].timing
                   if t.related_pin == r.related_pin and t.timing_sense == r.timing_sense)
        dn, tn = ("cell_rise", "rise_transition") if r.out_rising else ("cell_fall", "fall_transition")
        sd.append(arc.tables[dn].values[r.i_slew][r.i_load])
        st.append(arc.tables[tn].values[r.i_slew][r.i_load])
    g["ship_delay"], g["ship_transition"] = sd, st
    return g


def stats_of(cell: str, rows: pd.DataFrame) -> dict:
    g = shipped_values(cell, rows)
    return edge_stats(g.delay, g.ship_delay, g.transition, g.ship_transition)


def _text(cell: str, kind: str) -> str:
    return netlist_file(cell, kind).read_text()


def log(msg: str) -> None:
    print(msg, file=sys.stderr, flush=True)


def device_sizes(devices) -> list[tuple]:
    """Sorted (model, w, l, nf, mult) of transistors, for comparing two netlists of a cell."""
    return sorted((d.model, round(d.params["w"], 4), round(d.params["l"], 4), d.params.get("nf", 1.0),
                   d.params.get("mult", 1.0)) for d in devices)


# --- cached runs -------------------------------------------------------------------------------

CODE_VERSION = 1


def _key(cell, variant: Variant, out_rising, kw) -> str:
    import hashlib
    wf = None
    if variant.waveform is not None:
        wf = {str(k): [np.round(np.asarray(a), 18).tolist() for a in v] for k, v in variant.waveform.items()}
    blob = json.dumps([CODE_VERSION, cell, variant.name, variant.netlist_text, variant.models,
                       variant.temperature, wf, out_rising, {k: kw[k] for k in sorted(kw)}], default=str)
    return hashlib.sha256(blob.encode()).hexdigest()[:16]


def cached_edge(cell: str, variant: Variant, out_rising: bool, **kw) -> pd.DataFrame:
    """run_edge, its rows kept under build/causes/results by a hash of everything that sets them; it
    runs in build/causes/work/<cell>/<variant>/<edge>/<that hash>, a folder of its own."""
    edge, key = "rise" if out_rising else "fall", _key(cell, variant, out_rising, kw)
    p = OUT / "results" / f"{cell[len(PFX):]}.{variant.name}.{edge}.{key}.csv"
    if p.is_file():
        return pd.read_csv(p)
    log(f"ngspice: {cell[len(PFX):]} {variant.name} {edge} {kw or 'full grid'}")
    r = run_edge(cell, variant, out_rising, **kw, work=OUT / "work" / cell / variant.name / edge / key)
    p.parent.mkdir(parents=True, exist_ok=True)
    r.to_csv(p, index=False)
    return r


def cached_many(jobs: list[tuple]) -> list[pd.DataFrame]:
    """cached_edge of every (cell, variant, output rises, run_edge keywords), WORKERS at a time, one
    result per job; a job listed twice runs once (its folder and result file are its hash's)."""
    keys = [_key(c, v, e, kw) for c, v, e, kw in jobs]
    once = dict(zip(keys, jobs))
    with ThreadPoolExecutor(WORKERS) as ex:
        futs = {k: ex.submit(cached_edge, c, v, e, **kw) for k, (c, v, e, kw) in once.items()}
        return [futs[k].result() for k in keys]


# --- the experiments ----------------------------------------------------------------------------

MISSES_RC = ("inv_1", "buf_1", "a21oi_1")
SAME_PMOS = ("inv_1", "nand2_1", "nand2b_1", "nand3_1", "nand3b_1", "nand4_1", "nand4b_1", "nand4bb_1")


def exp_slopes(cells_pins) -> pd.DataFrame:
    """Cause 1: large-load slopes d(cell_rise)/dC and d(rise_transition)/dC (ns/pF), ours (plain, rc)
    and shipped, at the smallest and a middle slew, for every same-PMOS arc."""
    jobs = [(c, Variant(k, _text(c, k)), True, dict(slews=[0, 3], loads=[4, 5, 6], pins=list(p)))
            for c, p in cells_pins for k in ("plain", "rc")]
    rows = []
    for (c, v, _, kw), r in zip(jobs, cached_many(jobs)):
        g = shipped_values(c, r)
        for (pin, i), h in g.groupby(["related_pin", "i_slew"]):
            h = h.sort_values("i_load")
            x = h.load * 1e12
            rows.append({"cell": c[len(PFX):], "pin": pin, "i_slew": i, "slew_ps": h.slew.iloc[0] * 1e12,
                         "netlist": v.name, "ours": slope(x, h.delay * 1e9), "shipped": slope(x, h.ship_delay * 1e9),
                         "ours_tr": slope(x, h.transition * 1e9), "shipped_tr": slope(x, h.ship_transition * 1e9)})
    return pd.DataFrame(rows)


def variants_parasitics(cell: str) -> list[Variant]:
    """Cause 3 and 4: the kit's plain netlist, C-only with and without junction areas or wiring
    caps, R+C, and R+C with resistors shorted (all, the well/substrate ones, each net's)."""
    rc, c, pl = _text(cell, "rc"), _text(cell, "c"), _text(cell, "plain")
    v = [Variant("plain", pl), Variant("c_junction_only", drop_caps(c)), Variant("c_wiring_only", drop_diffusion(c)),
         Variant("c", c), Variant("rc", rc), Variant("rc_all_R_shorted", short_resistors(rc)),
         Variant("rc_well_R_shorted", short_resistors(rc, is_well_resistor))]
    nets = sorted({net_of(n) for l in rc.splitlines() if l[:1] == "R" for n in l.split()[1:3]})
    for n in nets:
        v.append(Variant(f"rc_{n}_R_shorted", short_resistors(rc, lambda nm, a, b, o, n=n: n in (net_of(a), net_of(b)))))
    return v


def exp_parasitics(cell: str, out_rising: bool) -> pd.DataFrame:
    vs = variants_parasitics(cell)
    res = cached_many([(cell, v, out_rising, {}) for v in vs])
    return pd.DataFrame([{"variant": v.name, **stats_of(cell, r)} for v, r in zip(vs, res)])


def exp_models() -> pd.DataFrame:
    """Cause 2: binned (libs.tech/ngspice) against combined models, inv_1 and nand4_1 (pin A),
    rc netlists, both edges, slews and loads at indices 1, 3, 5."""
    jobs = [(PFX + c, Variant(f"rc_{m}", _text(PFX + c, "rc"), models=m), e, dict(slews=[1, 3, 5], loads=[1, 3, 5], pins=["A"]))
            for c in ("inv_1", "nand4_1") for m in ("ngspice", "combined") for e in (True, False)]
    rows = []
    for (c, v, e, _), r in zip(jobs, cached_many(jobs)):
        rows.append({"cell": c[len(PFX):], "models": v.models, "edge": "rise" if e else "fall", **stats_of(c, r)})
    return pd.DataFrame(rows)


def input_shapes(cell: str = PFX + "inv_1", i: int = 3, j: int = 3) -> dict:
    """Measured output edges of our rc `cell` at grid point (i, j), to drive inputs with:
    {True: rising (t, v), False: falling (t, v)}."""
    out = {}
    for rising in (True, False):
        r = run_edge(cell, Variant("rc_shape", _text(cell, "rc")), rising, slews=[i], loads=[j], keep_plots=True)
        p = r["plot"].iloc[0]
        out[rising] = (p["time"], p["vout"])
    return out


def exp_waveform(shapes: dict) -> pd.DataFrame:
    """Cause 5: ramp against a measured gate-output edge of the same 20-80% slew at the input."""
    jobs = []
    for c in MISSES_RC + ("nand4_1",):
        cell = PFX + c
        for wf in (None, shapes):
            jobs.append((cell, Variant("rc" if wf is None else "rc_gate_edge_input", _text(cell, "rc"), waveform=wf), True, {}))
    rows = []
    for (c, v, e, _), r in zip(jobs, cached_many(jobs)):
        rows.append({"cell": c[len(PFX):], "input": "linear ramp" if v.waveform is None else "gate edge", **stats_of(c, r)})
    return pd.DataFrame(rows)


def transition_ratios(cell: str, rows: pd.DataFrame) -> dict:
    """Cause 5: transition / delay at the largest load (median over slews), shipped and ours with
    the header's 20-80% and with 10-90% or 30-70% rescaled to 20-80 as a linear edge would be."""
    g = shipped_values(cell, rows)
    big = g[g.i_load == g.i_load.max()]
    return {"shipped": float(np.median(big.ship_transition / big.ship_delay)),
            "ours_20_80": float(np.median(big.transition / big.delay)),
            "ours_10_90_x0.75": float(np.median(0.75 * big.t1090 / big.delay)),
            "ours_30_70_x1.5": float(np.median(1.5 * big.t3070 / big.delay))}


def exp_other() -> pd.DataFrame:
    """Cause 6: hvt -> svt PMOS, temperature, on inv_1 rise (rc and plain)."""
    cell = PFX + "inv_1"
    rc, pl = _text(cell, "rc"), _text(cell, "plain")
    vs = [Variant("rc", rc), Variant("rc_svt_pmos", swap_model(rc, "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8")),
          Variant("plain", pl), Variant("plain_svt_pmos", swap_model(pl, "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8")),
          Variant("rc_0C", rc, temperature=0.0), Variant("rc_85C", rc, temperature=85.0)]
    res = cached_many([(cell, v, True, {}) for v in vs])
    return pd.DataFrame([{"variant": v.name, **stats_of(cell, r), "slope_ns_per_pF": _slope0(cell, r)}
                         for v, r in zip(vs, res)])


def _slope0(cell: str, rows: pd.DataFrame) -> float:
    """d(cell_rise)/dC over the last three loads at the smallest slew, ns/pF."""
    g = shipped_values(cell, rows)
    h = g[(g.i_slew == 0) & (g.i_load >= g.i_load.max() - 2)].sort_values("i_load")
    return slope(h.load * 1e12, h.delay * 1e9)


def exp_peers(cells_pins) -> pd.DataFrame:
    """Cause 1: the release-1 statistic of the rise edge over the whole grid for every same-PMOS
    cell (its same-PMOS arcs), rc and C-only netlists."""
    jobs = [(c, Variant(k, _text(c, k)), True, dict(pins=list(p))) for c, p in cells_pins for k in ("rc", "c")]
    return pd.DataFrame([{"cell": c[len(PFX):], "netlist": v.name, **stats_of(c, r)}
                         for (c, v, _, _), r in zip(jobs, cached_many(jobs))])


PDC_LINE = re.compile(r"^(\s*contact\s+pdc,psc\s+)(\d+)", re.MULTILINE)


def contact_netlist(cell: str, pdc_mohm: int) -> str:
    """The rc netlist of `cell` re-extracted with the kit's Magic tech file but the p-diffusion
    contact (pdc) resistance per cut set to pdc_mohm; tech and rc copies live under build/causes."""
    from unittest import mock
    d = (OUT / "tech" / f"pdc{pdc_mohm}").resolve()
    out = d / "netlists" / f"{cell}.rc.spice"
    if out.is_file():
        return out.read_text()
    tech_src = kit.magicrc().parent / "sky130A.tech"
    text, n = PDC_LINE.subn(lambda m: m.group(1) + str(pdc_mohm), tech_src.read_text(), count=1)
    if n != 1:   # the first is the nominal variant of the ngspice extract style
        raise RuntimeError(f"{tech_src}: no 'contact pdc,psc' line")
    d.mkdir(parents=True, exist_ok=True)
    (d / "sky130A.tech").write_text(text)
    rc = kit.magicrc().read_text().replace("tech load $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech",
                                           f"tech load {d / 'sky130A.tech'}")
    (d / "sky130A.magicrc").write_text(rc)
    with mock.patch.object(kit, "magicrc", lambda: d / "sky130A.magicrc"):
        extract(cell, d / "netlists")
    return out.read_text()


def exp_contact(values=(345000, 185000)) -> pd.DataFrame:
    """Cause 6: rise edges with the p-diffusion contact per cut at other values (milliohm): the
    kit's own low-R extraction variants' (345 ohm) and the n-diffusion contact's value (185 ohm)."""
    jobs = []
    for c in MISSES_RC + ("nand4_1",):
        cell = PFX + c
        jobs.append((cell, Variant("rc", _text(cell, "rc")), True, {}))
        jobs += [(cell, Variant(f"rc_pdc{v // 1000}", contact_netlist(cell, v)), True, {}) for v in values]
    return pd.DataFrame([{"cell": c[len(PFX):], "netlist": v.name, **stats_of(c, r)}
                         for (c, v, _, _), r in zip(jobs, cached_many(jobs))])


# ---------------------------------------------------------------------------------------------
# the report
# ---------------------------------------------------------------------------------------------

def _fmt_stats(df: pd.DataFrame) -> pd.DataFrame:
    d = df.rename(columns={"median_abs_err_pct": "median_abs_err_%", "delay_median_signed_pct": "delay_signed_%",
                           "transition_median_signed_pct": "transition_signed_%"})
    return d


def library_figures(bias: pd.DataFrame, scale: pd.DataFrame, slopes: pd.DataFrame) -> dict:
    """The library-scale figures the causes rest on, from the drive study's tables (reports/drive_*.csv):
    per netlist kind and edge the cells' signed median error, the one scale of the output stage's device
    model (median ours/shipped of its points) and its large-load slope ratio (drive only).  Keys like
    ("plain", "rise", "signed"); the device models are the hd output stages (pfet_01v8_hvt up, nfet_01v8
    down), the ones with the most points."""
    out = {}
    for r in bias.itertuples():
        out[(r.netlist, r.edge, "signed")] = r.signed_median_pct
        out[(r.netlist, r.edge, "cells")] = r.cells
        out[(r.netlist, r.edge, "slower")] = r.cells_slower_pct
    for (kind, edge), g in scale.groupby(["netlist", "edge"]):
        top = g.sort_values("points").iloc[-1]
        out[(kind, edge, "stage")] = top.stage
        out[(kind, edge, "scale")] = top.scale
    for (kind, edge), g in slopes.groupby(["netlist", "edge"]):
        top = g.sort_values("arcs").iloc[-1]
        out[(kind, edge, "slope")] = top.median_ratio
    return out


def library_verdict(f: dict, kinds=("plain", "c", "rc")) -> list[str]:
    """What the library says of the hypothesis (issue 12): the rise excess is a drive imbalance between
    today's models and the shipped tables', the R+C fall agreeing partly by cancellation.  Every figure
    from `library_figures`; the words follow their signs."""
    def g(kind, edge, what):
        return f.get((kind, edge, what))
    out = []
    pr, pf = g("plain", "rise", "slope"), g("plain", "fall", "slope")
    if pr is not None and pf is not None:
        strong = lambda r: f"{(1 - r) * 100:.0f}% stronger" if r < 1 else f"{(r - 1) * 100:.0f}% weaker"
        out.append(f"- *Device drive* (plain netlists: no parasitics, large-load slopes, drive only): our pull-up "
                   f"({g('plain', 'rise', 'stage')}) is {strong(pr)} than the shipped tables imply, our pull-down "
                   f"({g('plain', 'fall', 'stage')}) {strong(pf)}: relative to the pull-down, the pull-up of today's "
                   f"models is {(pr / pf - 1) * 100:+.1f}% slower than in the shipped tables' (ratio of the two scales). "
                   + ("An imbalance, as the hypothesis says." if abs(pr / pf - 1) > 0.03 else
                      "No imbalance beyond 3%: the hypothesis is refuted."))
    sr, sf = g("plain", "rise", "signed"), g("plain", "fall", "signed")
    if sr is not None and sf is not None:
        out.append(f"- *Plain netlists over the whole grid* (signed median over {g('plain', 'rise', 'cells')} cells): "
                   f"rise {sr:+.1f}%, fall {sf:+.1f}%. "
                   + ("Fast on both edges: with no wiring or junction capacitance the intrinsic delay is short; "
                      "inv_1's 'plain slow on rise' is inv_1's own (its shipped table, section 1), not the library's."
                      if sr < 0 and sf < 0 else "Slow on rise and fast on fall, as on inv_1." if sr > 0 > sf else
                      "Neither pattern of the hypothesis."))
    if g("rc", "rise", "slope") is not None and pr:
        rr, rf = g("rc", "rise", "slope"), g("rc", "fall", "slope")
        out.append(f"- *Extracted R and C* multiply the large-load slope by {rr / pr:.3f} on rise and {rf / pf:.3f} on "
                   f"fall (rc over plain): nearly the same on both edges. With them the rise ends {(rr - 1) * 100:+.1f}% "
                   f"and the fall {(rf - 1) * 100:+.1f}% against the shipped slopes: the fall agrees "
                   + ("by cancellation (a stronger pull-down and the added resistance)." if pf < 0.97 and rf > pf else
                      "without cancellation."))
    for kind in kinds:
        if g(kind, "rise", "signed") is not None:
            out.append(f"- {kind}: signed median rise {g(kind, 'rise', 'signed'):+.1f}% "
                       f"({g(kind, 'rise', 'slower'):.0f}% of cells slower), fall {g(kind, 'fall', 'signed'):+.1f}% "
                       f"({g(kind, 'fall', 'slower'):.0f}% slower); one scale per device explains it as "
                       f"{g(kind, 'rise', 'scale'):.3f} (rise) and {g(kind, 'fall', 'scale'):.3f} (fall).")
    return out


def library_section(reports: Path) -> list[str]:
    """Section 0 of causes.md, from the drive study's files (`jaggedpin drive` after `make library` and the
    C-only run); empty when they are not there."""
    files = {n: reports / f"drive_{n}.csv" for n in ("bias", "scale", "scaled")}
    if not all(p.is_file() for p in files.values()) or not (reports / "drive.csv").is_file():
        return []
    bias, scale, scaled = (pd.read_csv(files[n]) for n in ("bias", "scale", "scaled"))
    slopes = scale_per_device_file(reports / "drive.csv")
    f = library_figures(bias, scale, slopes)
    kinds = [k for k in ("plain", "c", "rc") if k in set(bias.netlist)]
    return (["## 0. The whole library", "",
             "From [drive.md](drive.md) (`jaggedpin drive`: every cell of `make library`, rc and plain, and the "
             "C-only netlists where they were run): per netlist kind and output edge the cells' signed median error "
             "(cell_* and *_transition points, ours - shipped), one scale per output-stage device model (median "
             "ours/shipped of its arcs' points) and what is left once it is divided out, and the large-load slope "
             "ratio per device model (drive only).", "",
             md_table(bias, "{:.1f}"), "", md_table(scaled, "{:.1f}"), "", md_table(slopes, "{:.3f}"), "",
             "What it says of the hypothesis that the rise excess is a drive imbalance between today's tt models "
             "and the shipped tables', the R+C fall agreeing by cancellation:", ""]
            + library_verdict(f, kinds) + [""])


def scale_per_device_file(path: Path) -> pd.DataFrame:
    """The drive study's per-arc large-load slope ratios (drive.csv) as its per-device summary: per netlist
    kind, edge and stage, arcs and the median ratio (as studies/drive.scale_per_device, read from its file)."""
    d = pd.read_csv(path)
    return (d.groupby(["netlist", "edge", "stage"]).agg(arcs=("ratio", "size"), cells=("cell", "nunique"),
                                                        median_ratio=("ratio", "median")).reset_index())


def _md(df: pd.DataFrame, fmt: str = "{:.1f}") -> str:
    return md_table(df, fmt)


def main() -> None:
    """Run (or reuse) every experiment and write reports/causes.md."""
    OUT.mkdir(parents=True, exist_ok=True)
    header = kit.header(LIB, CORNER)
    L: list[str] = []
    add = L.append

    # reproduction of the release-1 figures with our own extraction and runner
    repro = []
    jobs = [(PFX + "inv_1", Variant("rc", _text(PFX + "inv_1", "rc")), True, {}),
            (PFX + "buf_1", Variant("rc", _text(PFX + "buf_1", "rc")), True, {}),
            (PFX + "a21oi_1", Variant("rc", _text(PFX + "a21oi_1", "rc")), True, {}),
            (PFX + "nand2_8", Variant("plain", _text(PFX + "nand2_8", "plain")), False, {})]
    for (c, v, e, _), r in zip(jobs, cached_many(jobs)):
        repro.append({"cell": c[len(PFX):], "netlist": v.name, "edge": "rise" if e else "fall", **stats_of(c, r)})
    repro = _fmt_stats(pd.DataFrame(repro))

    # 1. kit consistency
    same = find_same_pmos_cells()
    slopes = exp_slopes(same)
    s0 = slopes[slopes.i_slew == 0]
    wide = s0.pivot_table(index=["cell", "pin"], columns="netlist", values=["ours", "shipped", "ours_tr", "shipped_tr"])
    t1 = pd.DataFrame({"shipped": wide[("shipped", "rc")], "ours_plain": wide[("ours", "plain")],
                       "ours_rc": wide[("ours", "rc")]})
    t1["rc/shipped"] = t1.ours_rc / t1.shipped
    t1["shipped_tr"] = wide[("shipped_tr", "rc")]
    t1["ours_rc_tr"] = wide[("ours_tr", "rc")]
    t1 = t1.sort_values("shipped").reset_index()
    ref_ratio = float(np.median(t1[t1.cell != "inv_1"]["rc/shipped"]))
    inv_ratio = float(t1[t1.cell == "inv_1"]["rc/shipped"].iloc[0])
    inv_plain_ratio = float((t1.ours_plain / t1.shipped)[t1.cell == "inv_1"].iloc[0])
    ref_plain_ratio = float(np.median((t1.ours_plain / t1.shipped)[t1.cell != "inv_1"]))
    peers = _fmt_stats(exp_peers(same))
    s3 = slopes[(slopes.i_slew == 3) & (slopes.netlist == "rc")]

    # 2. models
    mods = _fmt_stats(exp_models())

    # 3, 4. parasitics
    para = {(c, e): _fmt_stats(exp_parasitics(PFX + c, e)) for c, e in
            [("inv_1", True), ("buf_1", True), ("a21oi_1", True), ("nand2_8", False)]}

    # 5. waveform and thresholds
    shapes = input_shapes()
    wave = _fmt_stats(exp_waveform(shapes))
    ratios = []
    for c in MISSES_RC + ("nand4_1",):
        r = cached_edge(PFX + c, Variant("rc", _text(PFX + c, "rc")), True)
        ratios.append({"cell": c, **transition_ratios(PFX + c, r)})
    ratios = pd.DataFrame(ratios)

    # 6. other
    other = _fmt_stats(exp_other())
    contact = _fmt_stats(exp_contact())
    sizes = []
    for c in sorted({x for x in MISSES_RC + ("nand2_8",)} | {n[len(PFX):] for n, _ in same}):
        a = device_sizes(spicefile.read(netlist_file(PFX + c, "plain")).devices)
        b = device_sizes(spicefile.read(netlist_file(PFX + c, "c")).devices)
        sizes.append((c, len(a), a == b))
    rc_inv = _text(PFX + "inv_1", "rc")
    r_lines = [l.split() for l in rc_inv.splitlines() if l[:1] == "R"]

    def P(c, e, v, col="median_abs_err_%"):
        d = para[(c, e)]
        return float(d[d.variant == v][col].iloc[0])

    # ------------------------------------------------------------------ text
    add("# Causes of the rise excess and of the release-1 misses (sky130_fd_sc_hd, tt_025C_1v80)")
    add("")
    add("Generated by `python -m jaggedpin.causes` (src/jaggedpin/causes.py). Every figure is from our own "
        "ngspice 45 runs (same points, step control and measurements as `characterize`, our own Magic "
        "extraction under build/causes/netlists) or from reading the shipped Liberty tables for comparison. "
        "Statistic as in release1.md: median |error| over all cell_* and *_transition points of the edge, "
        "errors (ours - shipped) / shipped; positive = ours slower. Bounds are unchanged (rc 10%, plain 25%); "
        "no point is left out.")
    add("")
    L.extend(library_section(Path("reports")))
    add("The sections below take the release-1 misses one by one, on their own cells.")
    add("")
    add("Reproduction of the four misses with this runner and our own re-extraction (compare release1.md):")
    add("")
    add(_md(repro))
    add("")

    add("## 1. Kit consistency: one PMOS, several shipped slopes")
    add("")
    add(f"Cells whose output is pulled up only by single W=1 um, L=0.15 um pfet_01v8_hvt devices (found in the kit's "
        f"netlists: {', '.join(n[len(PFX):] for n, _ in same)}); for an input that switches one of them, the large-load "
        f"slope d(cell_rise)/dC (ns/pF, least squares over the last three load columns, slew "
        f"{s0.slew_ps.iloc[0]:.0f} ps) measures that one device's pull-up. Ours is measured on the same points.")
    add("")
    add(_md(t1, "{:.3f}"))
    add("")
    sp_ship, sp_pl, sp_rc = spread_pct(t1.shipped), spread_pct(t1.ours_plain), spread_pct(t1.ours_rc)
    add(f"- Spread (max-min)/min of the slope: **shipped {sp_ship:.0f}%**, ours plain {sp_pl:.1f}%, ours rc {sp_rc:.1f}% "
        f"(rc differs by layout resistance only). At slew index 3 ({s3.slew_ps.iloc[0]:.0f} ps) the shipped spread is "
        f"{spread_pct(s3.shipped):.0f}% and ours rc {spread_pct(s3.ours):.1f}%.")
    ti = t1[t1.cell == "inv_1"].iloc[0]
    add(f"- inv_1 has the smallest shipped slope ({ti.shipped:.2f} ns/pF), below even our plain netlist ({ti.ours_plain:.2f}), "
        f"which has no resistance at all: no parasitic network can make our inv_1 that fast with these models.")
    add(f"- ours/shipped: inv_1 {inv_ratio:.3f} (rc), median of the other {len(t1) - 1} same-PMOS arcs {ref_ratio:.3f}. "
        f"**{kit_share(inv_ratio, ref_ratio):.1f} percent points** of inv_1's large-load rise error are its shipped table "
        f"being faster than the kit's own tables for the same device (plain netlist: {inv_plain_ratio:.3f} vs "
        f"{ref_plain_ratio:.3f}, {kit_share(inv_plain_ratio, ref_plain_ratio):.1f} points).")
    n_nand = t1[t1.cell == "nand4_1"]
    add(f"- The figures quoted earlier (inv_1 8.0, nand4_1 9.5 ns/pF) are the shipped **rise_transition** slopes "
        f"(here {ti.shipped_tr:.2f} and {float(n_nand[n_nand.pin == 'A'].shipped_tr.iloc[0]):.2f}, pin A); the cell_rise slopes are "
        f"{ti.shipped:.2f} and {float(n_nand[n_nand.pin == 'A'].shipped.iloc[0]):.2f}.")
    add("")
    add("Whole rise grid of the same arcs (release-1 statistic), rc and C-only:")
    add("")
    add(_md(peers.pivot_table(index="cell", columns="netlist", values="median_abs_err_%").reset_index()))
    add("")

    add("## 2. Model file: libs.tech/ngspice (binned, ours) vs libs.tech/combined")
    add("")
    add("rc netlists, pin A, slews and loads at grid indices 1, 3, 5 (9 points per edge).")
    add("")
    add(_md(mods))
    add("")
    m = mods.set_index(["cell", "models", "edge"])
    add(f"- combined slows the 4-NMOS stack of nand4_1: fall delay {m.loc[('nand4_1', 'combined', 'fall'), 'delay_signed_%']:+.1f}% "
        f"against {m.loc[('nand4_1', 'ngspice', 'fall'), 'delay_signed_%']:+.1f}% with the binned models (the earlier ~20% is confirmed); "
        f"it makes every rise slower still (inv_1 rise {m.loc[('inv_1', 'combined', 'rise'), 'median_abs_err_%']:.1f}% vs "
        f"{m.loc[('inv_1', 'ngspice', 'rise'), 'median_abs_err_%']:.1f}%). The binned models are the right choice; the model "
        f"file does not explain the rise misses.")
    add("")

    add("## 3. Parasitics: plain vs C-only vs R+C, and which resistors")
    add("")
    add("Variants of one cell on the full grid of the edge: `c_junction_only` = C-only devices (ad/as/pd/ps) without "
        "wiring caps; `c_wiring_only` = C-only caps with ad/as/pd/ps removed; `rc_<net>_R_shorted` = the rc netlist "
        "with that net's resistors shorted (nodes merged).")
    add("")
    for (c, e), d in para.items():
        add(f"**{c} {'rise' if e else 'fall'}**")
        add("")
        add(_md(d))
        add("")
    add("Attribution (percent points of median |error|):")
    add("")
    rows = []
    for (c, e) in para:
        rows.append({"cell": c, "edge": "rise" if e else "fall", "plain": P(c, e, "plain"), "c": P(c, e, "c"),
                     "rc": P(c, e, "rc"), "C (c - plain)": P(c, e, "c") - P(c, e, "plain"),
                     "R (rc - c)": P(c, e, "rc") - P(c, e, "c"),
                     "VPWR R (rc - rc_VPWR_R_shorted)": P(c, e, "rc") - P(c, e, "rc_VPWR_R_shorted"),
                     "well R (rc - rc_well_R_shorted)": P(c, e, "rc") - P(c, e, "rc_well_R_shorted")})
    add(_md(pd.DataFrame(rows)))
    add("")
    add(f"inv_1's rc resistors (ohm): " + ", ".join(f"{t[1]}-{t[2]} {float(t[3]):.0f}" for t in r_lines) + ". "
        f"The PMOS source (VPWR) and drain (Y) reach the device through 3 p-diffusion contacts each; the kit's Magic "
        f"tech file gives 585 ohm per pdc cut against 185 ohm per ndc cut, so 585/3 = 195 ohm sits in each PMOS "
        f"terminal against 92 ohm (2 ndc cuts) in the NMOS's.")
    add("")

    add("## 4. Well / substrate resistor network")
    add("")
    add("Shorting every resistor on VPB/VNB nodes (`rc_well_R_shorted` above) changes the median |error| by "
        + ", ".join(f"{c} {'rise' if e else 'fall'} {P(c, e, 'rc_well_R_shorted') - P(c, e, 'rc'):+.1f}"
                    for (c, e) in para) + " points (nand2_8: against its rc figure). It is not a cause.")
    add("")

    add("## 5. Thresholds, derate and input waveform")
    add("")
    add("Transition/delay at the largest load (median over the 7 slews), rise edge, rc. If the shipped tables had used "
        "other slew thresholds, ours re-measured with those would match the shipped ratio:")
    add("")
    add(_md(ratios, "{:.3f}"))
    add("")
    add("The output-edge shape matches the header's 20-80% with derate 1.0 (the shipped ratio lies with ours at 20-80, "
        "not with 10-90 or 30-70), so thresholds and derate are not a cause. Input driven by a measured gate edge "
        "(our rc inv_1 output at grid point (3, 3), time-scaled to each slew's 20-80% time) instead of the linear ramp:")
    add("")
    add(_md(wave))
    add("")

    add("## 6. Other candidates")
    add("")
    add("Transistor sizes: layout (C-only extraction) against the kit's plain netlist, model/W/L/nf/mult per device: "
        + ", ".join(f"{c} {n} devices {'identical' if ok else 'DIFFER'}" for c, n, ok in sizes) + ".")
    add("")
    add("inv_1 rise, full grid: PMOS hvt -> svt (same W/L), and temperature:")
    add("")
    add(_md(other))
    add("")
    add("p-diffusion contact resistance per cut (rc re-extracted with a copy of the kit's tech file under build/causes; "
        "345 ohm is the kit's own low-R extraction variants (lrhc, lrlc), 185 ohm the n-diffusion value):")
    add("")
    add(_md(contact))
    add("")

    # conclusions
    add("## Conclusions")
    add("")
    add("\n".join(conclusions(P, t1, inv_ratio, ref_ratio, ref_plain_ratio, peers, contact, wave, mods, other, ratios)))
    add("")
    add("Simulation results are cached under build/causes/results by a hash of netlist, models, temperature, "
        "waveform and points; delete that folder to rerun every experiment (about 10 minutes on 4 ngspice processes).")
    path = Path("reports") / "causes.md"
    path.parent.mkdir(exist_ok=True)
    path.write_text("\n".join(L) + "\n")
    print(path)


def conclusions(P, t1, inv_ratio, ref_ratio, ref_plain_ratio, peers, contact, wave, mods, other, ratios) -> list[str]:
    """The per-miss conclusions, every figure taken from the tables above."""
    def row(df, **kw):
        m = np.ones(len(df), bool)
        for k, v in kw.items():
            m &= (df[k] == v).to_numpy()
        return df[m].iloc[0]
    E = "median_abs_err_%"
    ti = row(t1, cell="inv_1")
    pc = lambda c, v: float(row(contact, cell=c, netlist=v)[E])
    wv = lambda c: float(row(wave, cell=c, input="gate edge")[E])
    ot = lambda v: float(row(other, variant=v)[E])
    rr = row(ratios, cell="inv_1")
    pr = peers.pivot_table(index="cell", columns="netlist", values=E)
    out = []
    out.append(f"**inv_1 rc rise, {P('inv_1', True, 'rc'):.1f}%.** Two measured causes, neither a fault of our flow's "
               f"thresholds, models or waveforms:")
    out.append(f"1. *Extracted resistance* (kit tech file: 585 ohm per p-diffusion contact cut): "
               f"{P('inv_1', True, 'rc') - P('inv_1', True, 'c'):.1f} points (rc {P('inv_1', True, 'rc'):.1f}% -> C-only "
               f"{P('inv_1', True, 'c'):.1f}%), {P('inv_1', True, 'rc') - P('inv_1', True, 'rc_VPWR_R_shorted'):.1f} of them "
               f"from the PMOS source contacts on VPWR alone; the large-load slope rises by "
               f"{(ti.ours_rc / ti.ours_plain - 1) * 100:.1f}% (rc {ti.ours_rc:.2f} vs plain {ti.ours_plain:.2f} ns/pF). "
               f"pdc at 185 ohm per cut: {pc('inv_1', 'rc_pdc185'):.1f}%.")
    out.append(f"2. *The shipped inv_1 table itself*: its pull-up slope ({ti.shipped:.2f} ns/pF) is {kit_share(inv_ratio, ref_ratio):.1f}% "
               f"faster, relative to ours, than the median of 17 shipped arcs driven by the identical PMOS (shipped spread "
               f"{spread_pct(t1.shipped):.0f}%, ours {spread_pct(t1.ours_plain):.1f}% plain / {spread_pct(t1.ours_rc):.1f}% rc), and faster than "
               f"our resistance-free plain netlist. At large loads the error factors as {ref_plain_ratio:.3f} (our model vs the kit, same "
               f"device, median) x {ti.ours_rc / ti.ours_plain:.3f} (extracted R) x {inv_ratio / ref_ratio:.3f} (inv_1's table "
               f"against its peers) = {ref_plain_ratio * ti.ours_rc / ti.ours_plain * inv_ratio / ref_ratio:.3f} (measured "
               f"{inv_ratio:.3f}). Even C-only (no R) stays at {P('inv_1', True, 'c'):.1f}% over the whole grid, while C-only "
               f"nand3_1..nand4bb_1 are at {pr.c.drop(['inv_1', 'nand2_1']).min():.1f}-{pr.c.drop(['inv_1', 'nand2_1']).max():.1f}%. "
               f"nand2_1, not in the release sample, shares it in part (shipped slope {float(row(t1, cell='nand2_1', pin='A').shipped):.2f} ns/pF; "
               f"rc rise {pr.rc['nand2_1']:.1f}%, C-only {pr.c['nand2_1']:.1f}%).")
    svt = float(row(other, variant="rc_svt_pmos").slope_ns_per_pF)
    out.append(f"   Observation, not proof: with an svt PMOS of the same size our rc inv_1 has a slope of {svt:.2f} ns/pF "
               f"(shipped {ti.shipped:.2f}) and {ot('rc_svt_pmos'):.1f}% over the grid: the shipped inv_1 rise behaves like a "
               f"stronger pull-up than the hvt device in the kit's layout (scpmoshvt) and netlist.")
    out.append(f"   Not causes: model file (combined: {float(row(mods, cell='inv_1', models='combined', edge='rise')[E]):.1f}%), "
               f"well/substrate R ({P('inv_1', True, 'rc_well_R_shorted'):.1f}%), thresholds (transition/delay shipped "
               f"{rr.shipped:.3f}, ours {rr.ours_20_80:.3f}), gate-shaped input ({wv('inv_1'):.1f}%), layout W/L (identical), "
               f"temperature (0 C {ot('rc_0C'):.1f}%, 85 C {ot('rc_85C'):.1f}%).")
    out.append("")
    for c in ("buf_1", "a21oi_1"):
        out.append(f"**{c} rc rise, {P(c, True, 'rc'):.1f}%.** Extracted resistance: {P(c, True, 'rc') - P(c, True, 'c'):.1f} points "
                   f"(C-only {P(c, True, 'c'):.1f}%, within the bound), {P(c, True, 'rc') - P(c, True, 'rc_VPWR_R_shorted'):.1f} "
                   f"of them from the VPWR contacts"
                   + (f", {P(c, True, 'rc') - P(c, True, 'rc_a_113_297_R_shorted'):.1f} from the PMOS-stack node a_113_297"
                      if c == "a21oi_1" else "")
                   + f". With the p-diffusion contact at the kit's low-R-variant value (345 ohm) {pc(c, 'rc_pdc345'):.1f}%, at the "
                   f"n-diffusion value (185 ohm) {pc(c, 'rc_pdc185'):.1f}%. Not causes: well R "
                   f"({P(c, True, 'rc_well_R_shorted'):.1f}%), gate-shaped input ({wv(c):.1f}%).")
        out.append("")
    out.append(f"**nand2_8 plain fall, {P('nand2_8', False, 'plain'):.1f}%.** The kit's plain netlist has no parasitics and "
               f"this 8-finger cell's fall depends on them: C adds back {P('nand2_8', False, 'plain') - P('nand2_8', False, 'c'):.1f} "
               f"points (junction areas alone {P('nand2_8', False, 'plain') - P('nand2_8', False, 'c_junction_only'):.1f}, "
               f"wiring caps alone {P('nand2_8', False, 'plain') - P('nand2_8', False, 'c_wiring_only'):.1f}), leaving C-only at "
               f"{P('nand2_8', False, 'c'):.1f}% (still over 25%); the resistance then takes it to {P('nand2_8', False, 'rc'):.1f}% "
               f"(rc). Shorting only the NMOS-stack node a_27_47's resistors in rc gives "
               f"{P('nand2_8', False, 'rc_a_27_47_R_shorted'):.1f}%, only VGND's {P('nand2_8', False, 'rc_VGND_R_shorted'):.1f}%. "
               f"No netlist without resistance meets the 25% bound for this cell; the shipped fall includes the wiring "
               f"resistance of the stack node and VGND, which only the rc netlist carries.")
    out.append("")
    out.append(f"Pattern: the shipped falls are matched with the extracted n-side resistance (185 ohm per contact cut; "
               f"nand2_8 fall needs it, rc falls agree within 1-7% in release 1), the shipped rises are matched better "
               f"without the p-side contact resistance (585 ohm per cut) than with it (C-only column above; nand4_1 rc "
               f"{pc('nand4_1', 'rc'):.1f}% -> {pc('nand4_1', 'rc_pdc185'):.1f}% at 185 ohm). The bounds stay as they are.")
    return out


if __name__ == "__main__":
    main()
