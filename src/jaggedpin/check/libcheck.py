"""`jaggedpin check`: every written library read back and through OpenSTA and Yosys, judged by their output.

Each file is first read back against the shipped library of its corner (check.attributes): its header
field by field and every cell's, pin's and pg_pin's attributes; any drift FAILs.
A merged library holds exactly the models asked for that GAPS.md does not leave out
(liberty.merge.written_problems).  OpenSTA must read each file with no Warning or Error and report a
path through every cell; Yosys must map the small designs in tests/cases with abc onto the library,
using only its cells (a library without what abc needs is named as such: tools.abc_missing).  The
registered counter is mapped with dfflibmap onto the library's flop and timed by OpenSTA from its
SDC's clock, on our library and on the shipped one: every output's path has a clock-to-Q stage, and
ours is within the netlist kind's accuracy bound of the shipped (a gate of the flop's model).  A
library with no flop cannot run it: that FAILs unless GAPS.md lists it (notrun/counter4/<library>).
Each run is judged by its tool's gate (tools.sta_gate, yosys_gate, register_gate,
clock_to_q_verdicts), as the tests judge theirs.
"""
from __future__ import annotations

from pathlib import Path

from . import attributes, tools
from .. import kit
from ..liberty.read import read_models
from ..model import Cell
from ..liberty.merge import written_problems
from ..liberty.write import write_library
from ..model import load as load_model
from ..paths import library_command, merged_path, out_dir, require
from ..report import bounds, gaps

CASES = tools.ROOT / "tests" / "cases"
DESIGNS = {"adder4": CASES / "adder4.v",
           "compare4": CASES / "compare4.v"}
# registered designs: mapped and timed on a library with a flop only
REGISTERED = {"counter4": tools.Registered("counter4", CASES / "counter4.v", CASES / "counter4.sdc", registers=4)}


def netlist_kind(path: Path, build: Path, lib: str, corner: str) -> str | None:
    """The netlist kind a library file was characterised from, where build/ puts it (the merged
    library of a kind, or a per-cell file in a kind's folder); None for a file elsewhere."""
    path = Path(path)
    for kind in ("rc", "plain", "c"):
        if path == merged_path(lib, corner, kind, build) or path.parent == out_dir(build, lib, corner, kind):
            return kind
    return None


def check_registered(path: Path, models: list[Cell], design: tools.Registered, work: Path, build: Path,
                     lib: str, corner: str, dont_use, log=print, kind: str | None = None, left=None) -> bool:
    """One registered design on a library with a flop: dfflibmap and abc map it onto our cells (its
    registers onto our flops), OpenSTA times it from its SDC's clock on our library and on the
    shipped one, and our clock-to-Q stages are judged against the shipped ones (the netlist kind's
    accuracy bound, a gate of the flop's model; a file of no known kind cannot be judged: FAIL)."""
    names = {m.name for m in models}
    flops = tools.flops(models)
    label = f"{path.stem}/{design.name}"
    try:
        y = tools.yosys_map(path, design.verilog, design.name, work / "yosys", dont_use=dont_use)
    except tools.ToolError as e:
        log(f"Yosys {path.name} {design.name}: FAIL ({str(e).splitlines()[-1] if str(e) else e})")
        return False
    verdict = tools.yosys_gate(label, y, names, set(flops), design.registers)
    ok = verdict.ok
    counts = ", ".join(f"{k.split('__')[-1]}={v}" for k, v in sorted(y.cells.items()))
    log(f"Yosys {path.name} {design.name} (dfflibmap): {sum(y.cells.values())} cells ({counts}) "
        f"{'ok' if verdict.ok else 'FAIL'}")
    for p in tools.yosys_problems(y, names, set(flops), design.registers)[:10]:
        log(f"  {p}")
    if not verdict.ok:
        log(f"OpenSTA {path.name} {design.name}: not run, the mapping above failed")
        return False
    ours = tools.sta_registers([path], y.netlist, design.name, design.sdc, work / f"sta_{design.name}")
    shipped_lib = kit.liberty_path(lib, corner)
    shipped = tools.sta_registers([shipped_lib], y.netlist, design.name, design.sdc,
                                  work / f"sta_{design.name}_shipped")
    liberty = tools.edge_group_problems(models)
    verdict = tools.register_gate(label, ours, flops, liberty)
    ok &= verdict.ok
    log(f"OpenSTA {path.name} {design.name} ({design.sdc.name}): "
        + (f"{verdict.detail} ok" if verdict.ok else f"{verdict.figure_text.split(' (')[0]} problems FAIL"))
    for p in (liberty + tools.register_problems(ours, flops))[:10]:
        log(f"  {p}")
    reference = tools.register_problems(shipped, flops)
    if reference:       # the reference itself must time the same netlist cleanly
        ok = False
        log(f"OpenSTA {shipped_lib.name} {design.name} (the shipped reference): FAIL")
        for p in reference[:10]:
            log(f"  {p}")
    # setup and hold at the registers' data pins, from our tables and from the shipped ones
    mine, mine_problems = tools.sta_register_checks([path], y.netlist, design.name, design.sdc,
                                                    work / f"sta_{design.name}_checks")
    theirs, _ = tools.sta_register_checks([shipped_lib], y.netlist, design.name, design.sdc,
                                          work / f"sta_{design.name}_checks_shipped")
    for kind_, name in (("max", "setup"), ("min", "hold")):
        a, b = mine.get(kind_), theirs.get(kind_)
        if a is None or a.library_time is None or a.slack is None or mine_problems:
            ok = False
            log(f"  {name}: FAIL, OpenSTA reports no library {name} time or slack at a register's data pin on "
                f"{path.name}{': ' + '; '.join(mine_problems[:3]) if mine_problems else ''}")
            continue
        log(f"  {name} at {a.endpoint}: {name} time {tools.fmt_ps(a.constraint)} ours, "
            f"{tools.fmt_ps(b.constraint) if b and b.constraint is not None else 'none'} shipped; slack "
            f"{tools.fmt_ps(a.slack)} ours, {tools.fmt_ps(b.slack) if b and b.slack is not None else 'none'} shipped")
    rows = tools.clock_to_q_rows(ours, shipped, flops)
    for r in rows:
        log(f"  {r.port} {r.edge}: clock-to-Q {tools.fmt_ps(r.ours)} ours, {tools.fmt_ps(r.shipped)} shipped "
            f"({r.error_pct:+.1f}%); arrival {tools.fmt_ps(r.ours_arrival)} ours, "
            f"{tools.fmt_ps(r.shipped_arrival)} shipped")
    kind = kind or netlist_kind(path, build, lib, corner)
    if kind not in bounds.ACCURACY:
        log(f"  clock-to-Q against shipped: FAIL, cannot be judged: {path} is not a library of a bounded "
            f"netlist kind where build/ puts one ({kind or 'unknown'}; bounded: {', '.join(bounds.ACCURACY)})")
        return False
    for v in tools.clock_to_q_verdicts(label, rows, kind, lib, corner, design.name, left=left):
        ok &= v.ok
        log(f"  {v.check}: {v.figure_text}, bound {v.bound.text()} ({kind}) {v.result}"
            + (f"  {v.message}" if v.message else ""))
    return ok


def recheck_left_out_flops(path: Path, models: list[Cell], kind: str, work: Path, build: Path, lib: str,
                           corner: str, dont_use, log=print, left: list[gaps.LeftOut] | None = None,
                           cells: list[str] | None = None) -> bool:
    """Each flop GAPS.md leaves out of this written library (of `cells`, the models asked for, or listed
    with a clock-to-Q miss; whatever gate it misses), timed again every
    run on each registered design: the design mapped onto the written library's combinational models
    and that flop alone, its clock-to-Q and setup and hold printed, the clock-to-Q judged by the flop's
    row (`left out` while it misses as listed, FAIL when it is met again or worse than its row, pass
    where the row lists no clock-to-Q miss and it passes).  left: GAPS.md's rows by default."""
    ok = True
    for cell, row in gaps.left_out_of(lib, corner, kind, left).items():
        listed = {m.gate.split("/")[1] for m in row.misses if m.gate.startswith("clk-to-q/")}
        for name in sorted(listed - set(REGISTERED)):
            log(f"{row.model}: FAIL, GAPS.md lists a clock-to-Q miss on {name}, which `jaggedpin check` does not run")
            ok = False
        if not listed and cells is not None and cell not in cells:
            continue
        flop = load_model(out_dir(build, lib, corner, kind) / f"{cell}.json")
        if flop.ff is None:
            continue
        for name in sorted(REGISTERED):
            trial = put_back(models, flop, lib, corner, work)
            log(f"{row.model} (left out, GAPS.md): {name} timed again on {path.name}'s combinational models and it")
            ok &= check_registered(trial, read_models(trial), REGISTERED[name], work / f"left_out_{trial.stem}_{name}", build,
                                   lib, corner, dont_use, log, kind=kind, left=left)
    return ok


def put_back(models: list[Cell], flop: Cell, lib: str, corner: str, work: Path) -> Path:
    """A trial library of a written library's combinational models and one flop left out of it (the
    registered designs' check of a left-out flop; never a written library)."""
    short = flop.name.split("__")[-1]
    return write_library([m for m in models if m.ff is None] + [flop], kit.header(lib, corner),
                         work / f"left_out_{short}.lib", f"left_out_{short}")


def abc_run_id(path: Path) -> str:
    """The GAPS.md id of abc's mapping that cannot run on a library (notrun/abc/<library>)."""
    return f"notrun/abc/{Path(path).stem}"


def counter_run_id(path: Path, design: str) -> str:
    """The GAPS.md id of a registered design that cannot run on a library (notrun/<design>/<library>)."""
    return f"notrun/{design}/{Path(path).stem}"


def check_libraries(libs: list[Path], build: Path, lib: str, corner: str, log=print,
                    cells: list[str] | None = None) -> bool:
    """Every library through OpenSTA and Yosys (module docstring); with `cells` (full names), each
    merged library of a netlist kind must hold exactly those GAPS.md does not leave out."""
    for path in libs:      # all present before any tool runs
        require(path, library_command(path, lib, corner, build))
    ok = True
    for path in libs:
        models = read_models(path)
        names = {m.name for m in models}
        work = build / "check" / path.stem
        kind = netlist_kind(path, build, lib, corner)
        if cells is not None:
            if kind not in gaps.KINDS or path != merged_path(lib, corner, kind, build):
                ok = False
                log(f"Written library {path.name}: FAIL, not the merged library of a netlist kind ({kind or 'unknown'})")
            else:
                wrong = written_problems(path, cells, lib, corner, kind)
                ok &= not wrong
                log(f"Written library {path.name}: {len(names)} models, the {len(cells) - len(names)} left out named "
                    f"in GAPS.md {'ok' if not wrong else 'FAIL'}")
                for w in wrong:
                    log(f"  {w}")
        try:
            drift = attributes.drift(path, lib, corner)
        except (attributes.ReadBackError, kit.KitError) as e:   # cannot run: a FAIL, never a pass
            drift = [f"cannot be read back against the shipped library: {e}"]
        ok &= not drift
        log(f"Read back {path.name}: header, cells, pins and pg_pins against the shipped {lib} {corner} library: "
            f"{len(drift)} drifts {'ok' if not drift else 'FAIL'}")
        for d in drift[:20]:
            log(f"  {d}")
        sta = tools.sta_check([path], models, work / "sta", input_transition=0.1, load=0.01)
        timed = sum(1 for m in models if tools.has_timing(m))
        verdict = tools.sta_gate(path.stem, sta, timed)
        ok &= verdict.ok
        log(f"OpenSTA {path.name}: {len(sta.paths)}/{timed} cells with timing have a path ({len(models)} cells), "
            f"{len(sta.problems)} warnings/errors {'ok' if verdict.ok else 'FAIL'}")
        for p in tools.sta_problems(sta, timed)[:10]:
            log(f"  {p}")
        # abc maps onto single-output cells only and warns of the others ("Detected 5 multi-output
        # cells" with ha, fa in the library): they are left out of its mapping by name
        multi = [m.name for m in models if len(m.outputs) > 1]
        lacking = tools.abc_missing(models)
        why = f"abc cannot map onto it: the library has no {', no '.join(lacking)}" if lacking else ""
        ran = bounds.judge_run(abc_run_id(path), f"abc on {path.name}", why)
        ok &= ran.ok
        if lacking or ran.message:
            log(f"Yosys {path.name}: {ran.result}" + (f": not run, {why}" if why else "") +
                (f"  {ran.message}" if ran.message else ""))
        for name, design in DESIGNS.items():
            if lacking:
                continue
            try:
                y = tools.yosys_map(path, design, name, work / "yosys", dont_use=multi)
            except tools.ToolError as e:
                ok = False
                log(f"Yosys {path.name} {name}: FAIL ({str(e).splitlines()[-1] if str(e) else e})")
                continue
            verdict = tools.yosys_gate(f"{path.stem}/{name}", y, names)
            ok &= verdict.ok
            counts = ", ".join(f"{k.split('__')[-1]}={v}" for k, v in sorted(y.cells.items()))
            log(f"Yosys {path.name} {name}: {sum(y.cells.values())} cells ({counts}) {'ok' if verdict.ok else 'FAIL'}")
            for p in tools.yosys_problems(y, names)[:10]:
                log(f"  {p}")
        has_flop = bool(tools.flops(models))
        for name, design in REGISTERED.items():
            why = ("the library has no flop (no cell with an ff group)" if not has_flop else
                   "abc cannot map onto the library" if lacking else "")
            ran = bounds.judge_run(counter_run_id(path, name), f"{name} on {path.name}", why)
            ok &= ran.ok
            if why:
                log(f"Yosys/OpenSTA {path.name} {name}: {ran.result}: not run, {why}"
                    + (f"  {ran.message}" if ran.message else ""))
                continue
            if ran.message:
                log(f"Yosys/OpenSTA {path.name} {name}: FAIL  {ran.message}")
            ok &= check_registered(path, models, design, work, build, lib, corner, multi, log)
        if cells is not None and kind in gaps.KINDS and not lacking:
            ok &= recheck_left_out_flops(path, models, kind, work, build, lib, corner, multi, log, cells=cells)
    return ok
