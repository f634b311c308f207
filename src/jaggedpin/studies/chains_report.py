"""Where OpenSTA errs on the committed chains, stage by stage, and how much of it the receiver pins make
(issue 54): reports/chains.md, chains.csv and chains_receivers.csv; `jaggedpin chains-report`.

Every committed chain list (tests/cases, LISTS) is read; the chains whose every cell the written rc
library holds are timed on it ("written"), the others on a trial library of the written models and the
models GAPS.md leaves out that they need ("put back", as check.libcheck puts a left-out flop back):
both groups reported, marked.  Each is timed by OpenSTA and by whole-path ngspice (check.chains); per
(chain, launched edge, stage) the stage's error is OpenSTA's increment at the stage output less
ngspice's threshold-to-threshold delay on its input and output nets.

The receiver experiment, for the stages of largest |error| in ps: the driver alone on its rc netlist,
its side inputs as in the chain, driven by an ideal ramp of the Liberty transition ngspice measured at
its input in the chain run, (a) into capacitors of its receivers' Liberty pin capacitances (their sum is
the net's Liberty load), (b) into the real receiver pins (rc netlists, side inputs held as in the
chain; a side load's outputs open as in the chain, the next path stage's output into a capacitor of its
own net's Liberty load), and each receiver alone real beside the others' capacitors; one more run of
(a) with the load 10% larger gives the slope that turns each receiver's extra delay into the
capacitance it shows the driver under that edge.  The decks are check.chains' (sim/templates/chain.sp).
"""
from __future__ import annotations

import json
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import pandas as pd

from .. import kit
from ..check import chains
from ..check.chains import Chain, ChainError, Load
from ..check.tools import ROOT
from ..liberty.read import read_models
from ..liberty.write import write_library
from ..model import Cell
from ..model import function as fn
from ..model import load as load_model
from ..model.lookup import interpolate
from ..netlist import netlist_path
from ..paths import library_command, merged_path, out_dir, require
from ..report import gaps
from ..report.format import atomic_csv, md_table, run_date, short
from ..sim import bench
from ..wave import measure
from ..wave.stimulus import ramp_for

CASES = ROOT / "tests" / "cases"
# the committed chain lists of a (library, corner), those tests/test_release.py times (CHAIN_LISTS): drawn
# once each (the seed is in the file's note)
LISTS = ("chains_{lib}__{corner}.json", "chains_seed54_{lib}__{corner}.json", "chains_seed55_{lib}__{corner}.json")
WRITTEN, PUT_BACK = "written", "put back"
WORST = 5           # stages in the receiver experiment
SLOPE = 0.10        # the slope run: the capacitors' load this much larger


# --- the chain lists and the two groups --------------------------------------------------------------

def list_paths(lib: str, corner: str, cases: Path = CASES) -> list[Path]:
    """The committed chain lists of a library and corner (LISTS), each of which must exist."""
    return [Path(cases) / name.format(lib=lib, corner=corner) for name in LISTS]


def label(path: Path, lib: str, corner: str) -> str:
    """A list's short name: its file name without the library, corner and suffix (chains_seed54)."""
    return Path(path).name.removesuffix(".json").removesuffix(f"_{lib}__{corner}")


def seed_of(note: str) -> str:
    """The seed a list's note names (`--seed N`), or "" when it names none."""
    m = re.search(r"--seed (\d+)", note or "")
    return m.group(1) if m else ""


def load_lists(paths: list[Path]) -> dict[Path, list[Chain]]:
    """Every list, by path; a missing or garbled file is a ChainError naming it (chains.load)."""
    return {Path(p): chains.load(Path(p)) for p in paths}


@dataclass
class Run:
    """Chains of one list timed together on one library: `group` WRITTEN (the written rc library) or
    PUT_BACK (the written models and the left-out ones `needs` names, per chain)."""
    list: str
    group: str
    chains: list[Chain]
    needs: dict[int, list[str]] = field(default_factory=dict)


def split(lists: dict[str, list[Chain]], held: set[str], left_out: set[str]) -> list[Run]:
    """Each list's chains in two runs: those of written models only, and those that need models GAPS.md
    leaves out (left_out).  A chain with a cell neither written nor left out cannot be timed: ChainError
    naming it (never a silent skip).  A run with no chain is not made."""
    runs = []
    for name, chain_list in lists.items():
        ok, needs = [], {}
        for c in chain_list:
            missing = [x for x in chains.cells_of([c]) if x not in held]
            lost = [x for x in missing if x not in left_out]
            if lost:
                raise ChainError(f"{name} {c.label}: {', '.join(lost)} neither in the written library nor left out "
                                 "of it (GAPS.md): the chain cannot be timed")
            if missing:
                needs[c.index] = missing
            else:
                ok.append(c)
        if ok:
            runs.append(Run(name, WRITTEN, ok))
        if needs:
            runs.append(Run(name, PUT_BACK, [c for c in chain_list if c.index in needs], needs))
    return runs


def put_back_library(lib_file: Path, models_: list[Cell], lib: str, corner: str, path: Path) -> Path:
    """A trial library (never a written one): the written library's models and the left-out `models_`."""
    held = read_models(lib_file)
    names = {m.name for m in held}
    extra = [m for m in models_ if m.name not in names]
    return write_library(held + extra, kit.header(lib, corner), path, f"put_back_{lib}__{corner}",
                         notes=(f"trial library: {Path(lib_file).name} and the left-out "
                                f"{', '.join(short(m.name) for m in extra)} put back (studies.chains_report)",))


# --- per-stage bookkeeping -------------------------------------------------------------------------

@dataclass
class Receiver:
    """An input pin on a stage's output net: the next path stage's (role "path", its output `output`)
    or a side load's (role "side")."""
    name: str
    cell: str
    pin: str
    ties: dict
    role: str
    output: str | None = None


def receivers(chain: Chain, i: int) -> list[Receiver]:
    """The receiver pins on stage i's output net: the next stage's path pin (its side inputs held as in
    the chain), then the side loads."""
    out = []
    if i + 1 < len(chain.stages):
        s = chain.stages[i + 1]
        out.append(Receiver(s.name, s.cell, s.pin, dict(s.side), "path", s.output))
    out += [Receiver(ld.name, ld.cell, ld.pin, dict(ld.ties), "side") for ld in chain.loads[i]]
    return out


def pin_cap(model: Cell, pin: str, rising: bool) -> float:
    """A pin's Liberty capacitance for an edge at it (rise_capacitance for a rising input)."""
    p = model.pins[pin]
    c = p.rise_capacitance if rising else p.fall_capacitance
    if c is None:
        raise ChainError(f"{model.name} {pin}: no {'rise' if rising else 'fall'}_capacitance in its model")
    return c


def net_load(chain: Chain, i: int, rising: bool, models_: dict[str, Cell]) -> float:
    """Stage i's output net's Liberty load (F): its receivers' pin capacitances for the net's edge."""
    return sum(pin_cap(models_[r.cell], r.pin, rising) for r in receivers(chain, i))


def receivers_text(chain: Chain, i: int) -> str:
    """e.g. "and2_1.A (path); nand4_1.B; clkinv_4.A" ("none" for an open net)."""
    return "; ".join(f"{short(r.cell)}.{r.pin}" + (" (path)" if r.role == "path" else "")
                     for r in receivers(chain, i)) or "none"


def stage_table(list_name: str, group: str, chain_list: list[Chain], spice: dict[int, dict],
                timed: dict, models_: dict[str, Cell]) -> pd.DataFrame:
    """chains.stage_errors' rows with the list and group, each stage's input slew (OpenSTA's at its path
    pin, ngspice's transition at its input net), the net's Liberty load, our table at OpenSTA's slew and
    that load (OpenSTA's increment when the load and the arc are those it used) and the receiver pins.  A chain
    or edge that ngspice or OpenSTA did not time is a ChainError naming it."""
    for c in chain_list:
        if c.index not in spice:
            raise ChainError(f"{list_name} {c.label}: no ngspice result")
        for edge in ("rise", "fall"):
            if (c.index, edge) not in timed:
                raise ChainError(f"{list_name} {c.label}: no OpenSTA {edge} path")
    rows = chains.stage_errors(chain_list, spice, timed)
    by = {c.index: c for c in chain_list}
    extra = []
    for r in rows.itertuples():
        c = by[r.chain]
        s = c.stages[r.stage]
        pts = {p[0]: p for p in timed[(c.index, r.edge)].points}
        p_in = pts.get(f"c{c.index}_{s.name}/{s.pin}")
        if p_in is None:
            raise ChainError(f"{list_name} {c.label}: OpenSTA's {r.edge} path has no point at {s.name}/{s.pin}")
        ed = chains.edges(c, r.edge == "rise")
        load = net_load(c, r.stage, ed[r.stage + 1], models_)
        extra.append({"list": list_name, "group": group, "in_edge": "rise" if ed[r.stage] else "fall",
                      "slew_sta": p_in[3], "slew_spice": spice[c.index][r.edge]["transition"][r.stage],
                      "load": load, "table_sta": table_delay(models_[s.cell], s.pin, s.output, s.side,
                                                             ed[r.stage + 1], p_in[3], load),
                      "receivers": receivers_text(c, r.stage), "n_receivers": len(receivers(c, r.stage))})
    return pd.concat([pd.DataFrame(extra, index=rows.index), rows], axis=1)


def worst_stages(stages: pd.DataFrame) -> pd.DataFrame:
    """Per (list, chain, launched edge) the stage of largest |error| (err_s), in the frame's order of
    (list, chain, edge) first seen."""
    keys = ["list", "chain", "edge"]
    if stages.empty:
        raise ChainError("no stage to pick a worst one from")
    k = stages.err_s.abs().groupby([stages[c] for c in keys], sort=False).idxmax()
    return stages.loc[k.to_numpy()].reset_index(drop=True)


def largest(stages: pd.DataFrame, n: int = WORST) -> pd.DataFrame:
    """The n stages of largest |error| over all lists, chains and edges, largest first."""
    if len(stages) < n:
        raise ChainError(f"{n} stages asked for, {len(stages)} timed")
    order = stages.err_s.abs().sort_values(ascending=False, kind="stable").index[:n]
    return stages.loc[order].reset_index(drop=True)


# --- timing the runs -------------------------------------------------------------------------------

def chain_models(chain_list: list[Chain], build: Path, lib: str, corner: str) -> dict[str, Cell]:
    """The rc models (build/lib/<lib>__<corner>/<cell>.json) of every cell the chains use."""
    folder = out_dir(build, lib, corner, "rc")
    out = {}
    for c in chains.cells_of(chain_list):
        f = folder / f"{c}.json"
        if not f.is_file():
            raise ChainError(f"no rc model of {c} at {f}: the chains cannot be timed")
        out[c] = load_model(f)
    return out


def time_run(run: Run, lib_file: Path, models_: dict[str, Cell], header, netlists: dict[str, Path],
             work: Path, jobs: int, log) -> dict:
    """OpenSTA and whole-path ngspice on one run's chains: path rows, stage rows, and both raw results."""
    where = work / run.list / run.group.replace(" ", "_")
    timed = chains.sta([lib_file], run.chains, models_, header, where / "sta")
    for c in run.chains:
        for e in ("rise", "fall"):
            if (c.index, e) not in timed:
                raise ChainError(f"{run.list} {c.label}: no OpenSTA {e} path ({Path(lib_file).name})")
    expect = {c.index: max(timed[(c.index, e)].arrival for e in ("rise", "fall")) for c in run.chains}
    spice = chains.run_spice(run.chains, header, netlists, work, where / "spice", expect, jobs=jobs,
                             log=lambda m: log(f"{run.list} ({run.group}) {m}"))
    for c in run.chains:
        if c.index not in spice:
            raise ChainError(f"{run.list} {c.label}: no ngspice result")
    paths_ = chains.errors(run.chains, spice, timed)
    paths_.insert(0, "group", run.group)
    paths_.insert(0, "list", run.list)
    paths_["library"] = Path(lib_file).name
    return {"paths": paths_, "stages": stage_table(run.list, run.group, run.chains, spice, timed, models_),
            "spice": spice, "timed": timed}


# --- the receiver experiment ------------------------------------------------------------------------

def arc_group(model: Cell, pin: str, output: str, side: dict):
    """The timing group OpenSTA uses for pin -> output under the side state: the `when` group the state
    makes true, else the default group whose side states hold it."""
    groups = [tg for o, tg in model.timing_groups() if o == output and tg.related_pin == pin
              and tg.timing_type == "combinational"]
    full = {**side, pin: 0}
    when = [tg for tg in groups if tg.when and fn.eval_function(tg.when, full) and
            fn.eval_function(tg.when, {**side, pin: 1})]
    if when:
        return when[0]
    default = [tg for tg in groups if tg.when is None and any(st == side for st in tg.side_states)]
    if len(default) != 1:
        raise ChainError(f"{model.name} {pin}->{output} under {side}: {len(default)} default timing groups "
                         "hold the state")
    return default[0]


def table_delay(model: Cell, pin: str, output: str, side: dict, out_rising: bool, slew: float, load: float) -> float:
    """The Liberty delay (cell_rise or cell_fall) of the arc at (slew, load), read as OpenSTA reads it."""
    tg = arc_group(model, pin, output, side)
    t = tg.tables["cell_rise" if out_rising else "cell_fall"]
    return interpolate(t.index_1, t.index_2, t.values, slew, load)


@dataclass
class Variant:
    """One deck of the experiment: the driver into `real` receivers (the others as capacitors), plus
    `extra` F on the driver's output."""
    name: str
    real: list[str]
    extra: float = 0.0


def variants(rec: list[Receiver], load: float) -> list[Variant]:
    """(a) every receiver a capacitor, (b) every receiver real, each receiver alone real, and (a) with
    SLOPE more load."""
    return ([Variant("cap", []), Variant("pins", [r.name for r in rec])]
            + [Variant(f"only_{r.name}", [r.name]) for r in rec] + [Variant("slope", [], SLOPE * load)])


def driver_chain(chain: Chain, i: int, slew: float, rec: list[Receiver]) -> Chain:
    """Stage i alone as a one-stage chain: its receivers as side loads (the next path stage's side state
    as its ties), its input an ideal ramp of `slew`."""
    return Chain(chain.index, slew, [chain.stages[i]],
                 [[Load(f"r_{r.name}", r.cell, r.pin, dict(r.ties)) for r in rec]])


def run_variant(chain: Chain, i: int, rising_in: bool, slew: float, v: Variant, models_: dict[str, Cell],
                header, netlists: dict[str, Path], work: Path, workdir: Path, expect: float) -> dict:
    """The driver of stage i (input edge rising_in, a ramp of Liberty transition `slew`) into one
    variant's load, one ngspice transient: the delay between the 50% crossings of its input and output
    nets, and its output's transition.  work: where the model subset is written (sim.models); workdir:
    the run's own folder (its deck, raw, log), written by no other run."""
    s = chain.stages[i]
    net_rising = rising_in != s.inverting
    rec = receivers(chain, i)
    one = driver_chain(chain, i, slew, rec)
    caps = {f"r_{r.name}": (pin_cap(models_[r.cell], r.pin, net_rising),) * 2 for r in rec if r.name not in v.real}
    fields = chains.deck_fields(one, header, netlists, work, caps)
    lines = [fields["instances"]]
    for r in rec:
        if r.role == "path" and r.name in v.real:    # its output into its own net's Liberty load
            out_rising = net_rising != chain.stages[i + 1].inverting
            lines.append(f"cout_{r.name} r_{r.name}_{r.output.lower()} 0 "
                         f"{bench.num(net_load(chain, i + 1, out_rising, models_))}")
    if v.extra:
        lines.append(f"cslope {chains.nodes(one)[1]} 0 {bench.num(v.extra)}")
    fields["instances"] = "\n".join(lines)
    tstop = chains.T0 + ramp_for(header, slew, rising_in) + 2 * expect + 0.5e-9
    tag = f"{chain.label} stage {i} input {'rise' if rising_in else 'fall'} {v.name}"
    for attempt in range(3):
        an = bench.Analysis(tag, f"tran {bench.num(chains.TMAX)} {bench.num(tstop)} 0 {bench.num(chains.TMAX)}",
                            [f"v({n})" for n in chains.nodes(one)],
                            [f"alter @vin[pwl] = [ {bench.pwl(chains.input_pwl(header, slew, rising_in))} ]"])
        plots, seconds = bench.run(chains.TEMPLATE, fields, [an], workdir, v.name, tag)
        try:
            m = chains.measure_chain(plots[0], one, header, rising_in)
        except measure.MeasureError as e:
            if attempt == 2:
                raise ChainError(f"{tag}: {e}") from None
            tstop *= 3
            continue
        return {"delay": m["cross"][1] - m["cross"][0], "transition": m["transition"][1], "seconds": seconds}
    raise AssertionError("unreachable")


def receiver_experiment(top: pd.DataFrame, by_key: dict, results: dict, models_: dict[str, Cell], header,
                        netlists: dict[str, Path], work: Path, jobs: int, log) -> tuple[pd.DataFrame, pd.DataFrame]:
    """The experiment on the stages of `top` (stage rows): per stage (a), (b), their ratio and the table
    at the same slew and load; per receiver its delay alone real against (a) and the capacitance it shows
    the driver.  by_key: (list, chain index) -> Chain; results: (list, chain index) -> ngspice result."""
    todo, plans = [], []
    for k, row in enumerate(top.itertuples()):
        chain = by_key[(row.list, row.chain)]
        i = int(row.stage)
        ed = chains.edges(chain, row.edge == "rise")
        slew = results[(row.list, row.chain)][row.edge]["transition"][i]
        rec = receivers(chain, i)
        load = net_load(chain, i, ed[i + 1], models_)
        s = chain.stages[i]
        table = table_delay(models_[s.cell], s.pin, s.output, s.side, ed[i + 1], slew, load)
        workdir = work / "receivers" / f"{row.list}_chain{row.chain}_{row.edge}_stage{i}"
        plans.append({"row": row, "chain": chain, "i": i, "rising_in": ed[i], "net_rising": ed[i + 1],
                      "slew": slew, "rec": rec, "load": load, "table": table})
        for v in variants(rec, load):    # a folder per run: the runs of one stage go side by side
            todo.append((k, v, workdir / v.name, max(table, row.spice)))

    def one(item):
        k, v, workdir, expect = item
        p = plans[k]
        r = run_variant(p["chain"], p["i"], p["rising_in"], p["slew"], v, models_, header, netlists, work,
                        workdir, expect)
        log(f"receivers: {p['row'].list} {p['chain'].label} {p['row'].edge} stage {p['i']} {v.name}: "
            f"{r['delay'] * 1e12:.1f} ps ({r['seconds']:.1f} s)")
        return (k, v.name), r
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        got = dict(ex.map(one, todo))
    stages_, recs = [], []
    for k, p in enumerate(plans):
        row, s = p["row"], p["chain"].stages[p["i"]]
        cap, pins, slope_run = (got[(k, n)]["delay"] for n in ("cap", "pins", "slope"))
        slope = (slope_run - cap) / (SLOPE * p["load"])
        if slope <= 0:
            raise ChainError(f"{row.list} chain {row.chain} stage {p['i']}: {SLOPE:.0%} more load made the driver "
                             f"no slower ({cap * 1e12:.2f} -> {slope_run * 1e12:.2f} ps)")
        alone = {r.name: got[(k, f"only_{r.name}")]["delay"] for r in p["rec"]}
        stages_.append({"list": row.list, "group": row.group, "chain": row.chain, "edge": row.edge,
                        "stage": p["i"], "driver": f"{short(s.cell)}.{s.pin}", "in_edge": row.in_edge,
                        "out_edge": row.out_edge, "slew_ps": p["slew"] * 1e12, "load_ff": p["load"] * 1e15,
                        "receivers": receivers_text(p["chain"], p["i"]), "err_ps": row.err_s * 1e12,
                        "chain_spice_ps": row.spice * 1e12, "sta_ps": row.sta * 1e12,
                        "table_ps": p["table"] * 1e12, "cap_ps": cap * 1e12, "pins_ps": pins * 1e12,
                        "net_slew_cap_ps": got[(k, "cap")]["transition"] * 1e12,
                        "net_slew_pins_ps": got[(k, "pins")]["transition"] * 1e12,
                        "pins_over_cap": pins / cap,
                        "sum_alone_ps": (cap + sum(d - cap for d in alone.values())) * 1e12,
                        "slope_ps_per_ff": slope * 1e12 / 1e15})
        for r in p["rec"]:
            c = pin_cap(models_[r.cell], r.pin, p["net_rising"])
            d = alone[r.name]
            recs.append({"list": row.list, "chain": row.chain, "edge": row.edge, "stage": p["i"],
                         "driver": f"{short(s.cell)}.{s.pin}", "receiver": f"{short(r.cell)}.{r.pin}", "role": r.role,
                         "ties": ",".join(f"{a}={b}" for a, b in r.ties.items()),
                         "pin_edge": "rise" if p["net_rising"] else "fall", "slew_ps": p["slew"] * 1e12,
                         "pin_slew_ps": got[(k, f"only_{r.name}")]["transition"] * 1e12,
                         "liberty_ff": c * 1e15, "cap_ps": cap * 1e12, "alone_ps": d * 1e12,
                         "alone_over_cap": d / cap, "shown_ff": (c + (d - cap) / slope) * 1e15,
                         "shown_over_liberty": (c + (d - cap) / slope) / c})
    return pd.DataFrame(stages_), pd.DataFrame(recs)


def by_kind(recs: pd.DataFrame) -> pd.DataFrame:
    """Per receiver kind (cell.pin) and edge at the pin: how many, the range of the transition at the pin,
    the capacitance shown over the Liberty one (mean, least, greatest) and the delay alone real over all
    capacitors (mean)."""
    g = recs.groupby(["receiver", "pin_edge"], sort=True)
    return pd.DataFrame({"n": g.size(), "pin_slew_least_ps": g.pin_slew_ps.min(),
                         "pin_slew_greatest_ps": g.pin_slew_ps.max(), "shown_over_liberty": g.shown_over_liberty.mean(),
                         "least": g.shown_over_liberty.min(), "greatest": g.shown_over_liberty.max(),
                         "alone_over_cap": g.alone_over_cap.mean()}).reset_index()


# --- the study -------------------------------------------------------------------------------------

def run(lib: str, corner: str, build: Path, work: Path, lists: list[Path] | None = None, jobs: int = 2,
        worst: int = WORST, log=print) -> dict:
    """Every committed list timed (both groups), the per-stage table, each chain's worst stage and the
    receiver experiment on the `worst` stages of largest |error|.  Reads build/ only; writes under work."""
    build, work = Path(build), Path(work)
    paths_ = [Path(p) for p in (lists or list_paths(lib, corner))]
    read = load_lists(paths_)
    lib_file = require(merged_path(lib, corner, "rc", build), library_command(merged_path(lib, corner, "rc", build),
                                                                             lib, corner, build))
    named = {label(p, lib, corner): c for p, c in read.items()}
    seeds = {label(p, lib, corner): seed_of(json.loads(p.read_text()).get("note", "")) for p in read}
    held = {m.name for m in read_models(lib_file)}
    left = set(gaps.left_out_of(lib, corner, "rc"))
    runs = split(named, held, left)
    header = kit.header(lib, corner)
    every = [c for cl in named.values() for c in cl]
    models_ = chain_models(every, build, lib, corner)
    netlists = {c: netlist_path(c, "rc", build, lib) for c in models_}
    missing = [str(p) for p in netlists.values() if not p.is_file()]
    if missing:
        raise ChainError(f"no rc netlist at {', '.join(missing)}: the chains cannot be timed")
    work.mkdir(parents=True, exist_ok=True)
    needed = sorted({x for r in runs for v in r.needs.values() for x in v})
    trial = put_back_library(lib_file, [models_[x] for x in needed], lib, corner, work / "put_back.lib") if needed else None
    done = [time_run(r, trial if r.group == PUT_BACK else lib_file, models_, header, netlists, work, jobs, log)
            for r in runs]
    paths_rows = pd.concat([d["paths"] for d in done], ignore_index=True)
    stages = pd.concat([d["stages"] for d in done], ignore_index=True)
    results = {(r.list, c.index): d["spice"][c.index] for r, d in zip(runs, done) for c in r.chains}
    by_key = {(r.list, c.index): c for r in runs for c in r.chains}
    top = largest(stages, worst)
    exp_stages, exp_recs = receiver_experiment(top, by_key, results, models_, header, netlists, work, jobs, log)
    return {"lib": lib, "corner": corner, "build": build, "lib_file": lib_file, "trial": trial, "runs": runs,
            "lists": {label(p, lib, corner): p for p in read}, "seeds": seeds, "paths": paths_rows,
            "stages": stages, "worst": worst_stages(stages), "experiment": exp_stages, "receivers": exp_recs,
            "kinds": by_kind(exp_recs)}


# --- the report ------------------------------------------------------------------------------------

def stage_csv(res: dict) -> pd.DataFrame:
    """reports/chains.csv: every (list, chain, launched edge, stage), ps and fF, the path's error beside
    it and the chain's worst stage marked."""
    st = res["stages"]
    worst = set(map(tuple, res["worst"][["list", "chain", "edge", "stage"]].to_numpy().tolist()))
    path_err = {(r.list, r.chain, r.edge): r.err_pct for r in res["paths"].itertuples()}
    return pd.DataFrame({
        "list": st.list, "group": st.group, "chain": st.chain, "edge": st.edge, "stage": st.stage,
        "cell": st.cell.map(short), "pin": st.pin, "side": st.side, "in_edge": st.in_edge, "out_edge": st.out_edge,
        "slew_sta_ps": st.slew_sta * 1e12, "slew_spice_ps": st.slew_spice * 1e12, "load_ff": st.load * 1e15,
        "n_receivers": st.n_receivers, "receivers": st.receivers, "spice_ps": st.spice * 1e12,
        "sta_ps": st.sta * 1e12, "table_at_sta_ps": st.table_sta * 1e12, "err_ps": st.err_s * 1e12, "err_pct": (st.sta / st.spice - 1) * 100,
        "path_err_pct": [path_err[(a, b, c)] for a, b, c in zip(st.list, st.chain, st.edge)],
        "worst_of_path": [(a, b, c, d) in worst for a, b, c, d in zip(st.list, st.chain, st.edge, st.stage)]})


def receivers_csv(res: dict) -> pd.DataFrame:
    """reports/chains_receivers.csv: per receiver of the experiment's stages, its figures beside its
    stage's."""
    keep = ["list", "chain", "edge", "stage", "in_edge", "load_ff", "table_ps", "pins_ps", "pins_over_cap",
            "chain_spice_ps", "sta_ps", "slope_ps_per_ff"]
    return res["receivers"].merge(res["experiment"][keep], on=["list", "chain", "edge", "stage"], how="left")


def chain_lines(res: dict) -> list[str]:
    out = []
    w = res["worst"].set_index(["list", "chain", "edge"])
    for (lst, idx), g in res["paths"].groupby(["list", "chain"], sort=False):
        r = g.iloc[0]
        errs = ", ".join(f"{e.edge} {e.err_pct:+.2f}%" for e in g.itertuples())
        worst = [w.loc[(lst, idx, e)] for e in g.edge]
        ws = max(worst, key=lambda x: abs(x.err_s))
        out.append(f"- {lst} chain {idx} ({r.group}, {r.stages} stages): {errs}; worst stage {ws.name[2]} "
                   f"u{int(ws.stage)} {short(ws.cell)}.{ws.pin} {ws.err_s * 1e12:+.1f} ps of ngspice's "
                   f"{ws.spice * 1e12:.1f} ps")
    return out


def markdown(res: dict, note: str) -> str:
    lib_file, trial = res["lib_file"], res["trial"]
    st = stage_csv(res)
    worst = st[st.worst_of_path]
    lists = "; ".join(f"{k}: {p.relative_to(ROOT) if p.is_relative_to(ROOT) else p} (seed {res['seeds'][k] or 'not named'}, "
                      f"{sum(len(r.chains) for r in res['runs'] if r.list == k)} chains)" for k, p in res["lists"].items())
    put = [r for r in res["runs"] if r.group == PUT_BACK]
    put_text = "; ".join(f"{r.list} chain{'s' if len(r.chains) > 1 else ''} "
                         f"{', '.join(str(c.index) for c in r.chains)} need{'' if len(r.chains) > 1 else 's'} "
                         f"{', '.join(sorted({short(x) for v in r.needs.values() for x in v}))}" for r in put)
    s_all = chains.summary(res["paths"])
    written_rows = res["paths"][res["paths"].group == WRITTEN]
    s_w = chains.summary(written_rows)
    lines = [
        "# Chains: the stage that errs",
        "",
        f"`jaggedpin chains-report`, run {run_date()} on {res['build']} ({note}): OpenSTA on the written rc "
        f"library {lib_file.name} against whole-path ngspice on the rc netlists, every committed chain list "
        f"({lists}), both launched edges. A score and a diagnosis, not a gate (the gate is in tests/test_release.py).",
        "",
        f"Groups: **{WRITTEN}**, chains whose every cell the written library holds, timed on it; **{PUT_BACK}**, "
        + (f"chains with a model GAPS.md leaves out of the written library ({put_text}), timed on a trial library "
           f"of the written models with those put back beside them (as `jaggedpin check` times a left-out flop); "
           f"their figures are not the written library's." if put else "none: every chain's cells are written."),
        "",
        f"Path error, OpenSTA over ngspice: {WRITTEN} {s_w['n']} (chain, edge) pairs, worst {s_w['worst_pct']:+.2f}%, "
        f"median |error| {s_w['median_abs_pct']:.2f}%, mean {s_w['mean_pct']:+.2f}%; with {PUT_BACK}, {s_all['n']} pairs, "
        f"worst {s_all['worst_pct']:+.2f}%, median |error| {s_all['median_abs_pct']:.2f}%.",
        "",
        "Stage error: OpenSTA's increment at the stage's output less ngspice's delay between the 50% crossings of "
        "the stage's input and output nets in the same whole-path run. Every stage of every chain and edge: "
        "chains.csv (worst_of_path marks each path's stage of largest |error|). Our table read at OpenSTA's input "
        "slew and the net's Liberty load gives OpenSTA's increment within "
        f"{(st.table_at_sta_ps - st.sta_ps).abs().max():.3f} ps on every stage (chains.csv, table_at_sta_ps): the "
        "loads and arcs below are the ones OpenSTA used.",
        "",
        "## Per chain",
        "",
        *chain_lines(res),
        "",
        "## The worst stage of each chain and edge",
        "",
        "Input slew: the Liberty transition at the stage's path pin, OpenSTA's (its path report) and ngspice's "
        "(measured in the chain run). Load: the Liberty pin capacitances on the stage's output net for its edge "
        "(rise_capacitance for a rising net). Receivers: the next stage's path pin (path), then the side loads.",
        "",
        md_table(pd.DataFrame({
            "list": worst.list, "group": worst.group, "chain": worst.chain, "edge": worst.edge,
            "path err %": worst.path_err_pct.map(lambda x: f"{x:+.2f}"), "stage": worst.stage,
            "driver": worst.cell + "." + worst.pin, "out": worst.out_edge, "slew OpenSTA ps": worst.slew_sta_ps,
            "slew ngspice ps": worst.slew_spice_ps, "load fF": worst.load_ff, "receivers": worst.receivers,
            "ngspice ps": worst.spice_ps, "OpenSTA ps": worst.sta_ps, "error ps": worst.err_ps}), "{:.1f}"),
        "",
        *experiment_text(res),
    ]
    return "\n".join(lines) + "\n"


def experiment_text(res: dict) -> list[str]:
    ex, kinds = res["experiment"], res["kinds"]
    ratios = ex.pins_over_cap
    return [
        f"## Receiver pins against a capacitor: the {len(ex)} stages of largest |error|",
        "",
        "The driver alone on its rc netlist, its side inputs as in the chain, its input an ideal ramp of the Liberty "
        "transition ngspice measured at that net in the chain run (slew below): (a) into capacitors of its receivers' "
        "Liberty pin capacitances for the net's edge (their sum is the load below), (b) into the real receiver pins "
        "(rc netlists, side inputs held as in the chain; a side load's outputs open as in the chain, the next path "
        "stage's output into a capacitor of its own net's Liberty load). Table: our Liberty's cell_rise or cell_fall "
        "of the arc at the same slew and load (model.lookup.interpolate). In chain: the stage's ngspice delay in the "
        "whole-path run; OpenSTA: its increment there (at OpenSTA's own input slew).",
        "",
        md_table(pd.DataFrame({
            "list": ex.list, "chain": ex.chain, "edge": ex.edge, "stage": ex.stage, "driver": ex.driver,
            "in/out": ex.in_edge + "/" + ex.out_edge, "slew ps": ex.slew_ps, "load fF": ex.load_ff,
            "out slew (a)/(b) ps": [f"{a:.0f}/{b:.0f}" for a, b in zip(ex.net_slew_cap_ps, ex.net_slew_pins_ps)],
            "receivers": ex.receivers, "table ps": ex.table_ps, "(a) capacitor ps": ex.cap_ps,
            "(b) pins ps": ex.pins_ps, "(b)/(a)": ex.pins_over_cap.map(lambda x: f"{x:.3f}"),
            "in chain ps": ex.chain_spice_ps, "OpenSTA ps": ex.sta_ps, "error ps": ex.err_ps}), "{:.1f}"),
        "",
        f"(b)/(a) over these stages: {ratios.min():.3f} to {ratios.max():.3f}. Each receiver alone real, the others "
        "capacitors: the sum of the receivers' extra delays, added to (a), gives "
        + ", ".join(f"{a:.1f}" for a in ex.sum_alone_ps) + " ps against (b) "
        + ", ".join(f"{b:.1f}" for b in ex.pins_ps) + " ps.",
        "",
        f"Per receiver kind and edge at its pin: the capacitance it shows the driver (its Liberty one plus its extra "
        f"delay alone real over the driver's slope, from one more run of (a) with {SLOPE:.0%} more load) over its "
        "Liberty capacitance, and its delay alone real over (a); slew at pin: the transition of the driver's "
        "output with that receiver alone real. Every receiver: chains_receivers.csv.",
        "",
        md_table(pd.DataFrame({"receiver": kinds.receiver, "edge at pin": kinds.pin_edge, "n": kinds.n,
                               "slew at pin ps": [f"{a:.0f}-{b:.0f}" for a, b in zip(kinds.pin_slew_least_ps,
                                                                                  kinds.pin_slew_greatest_ps)],
                               "shown/Liberty": kinds.shown_over_liberty, "least": kinds.least,
                               "greatest": kinds.greatest, "alone/(a)": kinds.alone_over_cap}), "{:.3f}"),
    ]


def write(res: dict, reports: Path, note: str) -> Path:
    """reports/chains.md, chains.csv and chains_receivers.csv."""
    reports = Path(reports)
    reports.mkdir(parents=True, exist_ok=True)
    atomic_csv(stage_csv(res), reports / "chains.csv", float_format="%.4g")
    atomic_csv(receivers_csv(res), reports / "chains_receivers.csv", float_format="%.4g")
    out = reports / "chains.md"
    out.write_text(markdown(res, note))
    return out
