"""The characterisation loop, generic over the measurement kinds (arcs/): plan, prepare, run every
point in one ngspice session, measure, rerun what asks for it, keep what was measured on failure.

A kind supplies the stimulus and the measurement of a point; kinds that measure on another kind's
transients (`on`, e.g. input capacitance on the delay sweep) add their columns to the same rows.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

import pandas as pd

from .. import kit, paths
from ..model import Header
from ..netlist import reduce, spicefile
from ..sim import deck, models
from ..wave.measure import MeasureError
from .ports import CellPorts, CharacterizeError

ATTEMPTS = 3   # a point whose step or window was wrong runs again, refined, twice at most


def log_print(msg: str) -> None:
    print(msg, flush=True)


@dataclass
class Context:
    """One cell, one corner, one netlist: what every kind's plan, stimulus and measurement read.
    functions/tables/shipped are filled once the logic session has run (characterize.cell)."""
    ports: CellPorts
    header: Header
    netlist: Path
    netlist_kind: str
    workdir: Path
    log: Callable[[str], None] = log_print
    lib: str = kit.DEFAULT_LIB
    corner: str = kit.DEFAULT_CORNER
    tables: dict = field(default_factory=dict)       # output -> {state_key: 0/1} (DC truth table)
    functions: dict = field(default_factory=dict)    # output -> Liberty function string
    shipped: object | None = None                     # the kit's model.Cell (grids, groups), or None
    ff: object | None = None                          # a flip-flop's sequential.Behaviour (tables then empty)
    # tri-state output -> (rise, fall) F of its own pin in the Z state, None until measured: OpenSTA adds
    # it to the load it looks the output's tables up at, so each point attaches the index less it
    # outside the cell (arcs.combinational.external_load)
    own_capacitance: dict = field(default_factory=dict)

    @property
    def cell(self) -> str:
        return self.ports.cell


def session(ctx: Context, points: list[deck.Point]) -> deck.Session:
    """An ngspice session of the cell: the corner's model section (only the transistors it uses),
    temperature and supplies from the header; an R network's resistors below reduce.R_MIN shorted."""
    cp, header = ctx.ports, ctx.header
    section = kit.process_section(header.corner)
    used = {d.model for d in spicefile.devices(ctx.netlist)}
    try:
        model_lib = models.subset_library(section, used, paths.build_dir())
    except kit.KitError as e:
        raise CharacterizeError(f"{cp.cell} ({ctx.netlist_kind}): {e}") from None
    return deck.Session(
        cell=cp.cell, library=header.library, corner=header.corner, netlist_kind=ctx.netlist_kind,
        netlist_file=reduce.reduced(ctx.netlist).resolve() if ctx.netlist_kind == "rc" else Path(ctx.netlist).resolve(),
        model_lib=model_lib,
        section=section, temperature=header.temperature, ports=cp.ports,
        supplies={p: header.voltage_map[p] for p in cp.pg_pins},
        inputs=cp.inputs, outputs=cp.outputs, points=points)


@dataclass
class Stats:
    transients: int = 0
    ngspice_seconds: float = 0.0
    sessions: int = 0
    time_points: int = 0     # accepted time points over every plot (rows of the raw files)
    peak_rss_ngspice: float = 0.0   # bytes: the largest of the sessions' own ngspice peaks (sim.runner)

    def add_peak(self, peak_rss: float) -> None:
        """One more session's own ngspice peak (bytes): the figure is the largest."""
        self.peak_rss_ngspice = max(self.peak_rss_ngspice, peak_rss)


def simulate(ctx: Context, kind, specs: list, name: str, stats: Stats):
    """One ngspice session running `specs` (kind.stimulus of each); returns the runner's Result."""
    points = [kind.stimulus(ctx, s) for s in specs]

    def progress(done, total):
        ctx.log(f"{ctx.cell} ({ctx.netlist_kind}): {name}: {done}/{total} points")
    s = session(ctx, points)
    fixtures = kind.fixtures(ctx) if hasattr(kind, "fixtures") else {}
    s.pulls, s.sense = fixtures.get("pulls", {}), fixtures.get("sense", [])
    driven = fixtures.get("driven", [])    # outputs driven by a source as inputs are (a Z output's own capacitance)
    if driven:
        s.inputs, s.outputs = s.inputs + driven, [o for o in s.outputs if o not in driven]
    res = deck.run(s, ctx.workdir, name, progress=progress)
    stats.transients += len(specs)
    stats.ngspice_seconds += res.seconds
    stats.time_points += sum(p.data.shape[0] for p in res.plots)
    stats.sessions += 1
    stats.add_peak(res.peak_rss)
    return res


def _keep_partial(rows: list, workdir: Path, log) -> None:
    """Before a failure propagates, keep what was measured (workdir/partial.csv)."""
    done = [r for r in rows if r is not None]
    if done:
        pd.DataFrame(done).to_csv(workdir / "partial.csv", index=False)
        log(f"kept {len(done)} measured points in {workdir / 'partial.csv'}")


def run(ctx: Context, kind, specs: list, observers=(), record_failures: bool = False,
        stats: Stats | None = None, prepared: bool = False, name: str = "sweep") -> tuple[pd.DataFrame, Stats]:
    """Prepare (the kind's probes; not when the specs' windows are already set, `prepared`), then run
    every point but those the preparation already ran and measured (kind.known, with no observer); a
    point the kind asks to rerun (its step or window was wrong, already adjusted by kind.retry) runs
    again, ATTEMPTS times in all.  A point that still fails raises naming it, or with record_failures
    is kept with the reason in `failure` (a check of someone else's claim records; it never defaults).
    `name`: the first session's (reruns are <name>_refine1, ...)."""
    stats = stats or Stats()
    if not prepared:
        kind.prepare(ctx, specs, lambda ss, n: simulate(ctx, kind, ss, n, stats), record_failures)
    rows: list[dict | None] = [None] * len(specs)
    # a point the kind's own preparation already ran and measured (a search's final run) is kept as is
    known = getattr(kind, "known", lambda spec: None)
    todo = []
    for k, spec in enumerate(specs):
        m = None if observers else known(spec)
        if m is None:
            todo.append(k)
        else:
            rows[k] = {**kind.describe(spec), **m}
    for attempt in range(ATTEMPTS):
        if not todo:
            break
        session_name = name if attempt == 0 else f"{name}_refine{attempt}"
        res = simulate(ctx, kind, [specs[k] for k in todo], session_name, stats)
        again = []
        for k, plot in zip(todo, res.plots):
            spec = specs[k]
            m, error = None, None
            try:
                m = kind.measure(ctx, spec, plot)
                for obs in observers:
                    m.update(obs.measure(ctx, spec, plot))
            except MeasureError as e:
                error = e
            why = kind.retry(ctx, spec, m, error)
            if why is None:
                rows[k] = {**kind.describe(spec), **m}
                continue
            if attempt < ATTEMPTS - 1:
                again.append(k)
                continue
            if record_failures:
                rows[k] = {**kind.describe(spec), "failure": f"{spec.label(ctx.cell)}: {why}"}
                continue
            _keep_partial(rows, ctx.workdir, ctx.log)
            raise CharacterizeError(f"{spec.label(ctx.cell)}: {why}")
        ctx.log(f"{ctx.cell} ({ctx.netlist_kind}): {session_name}: {len(todo) - len(again)}/{len(todo)} points measured"
                f" in {res.seconds:.1f} s of ngspice")
        todo = again
    return pd.DataFrame(rows), stats
