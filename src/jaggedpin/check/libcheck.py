"""`jaggedpin check`: every library we wrote through OpenSTA and Yosys, judged by their output.

OpenSTA must read each file with no Warning or Error and report a path through every cell;
Yosys must map the small designs in tests/cases with abc onto the library, using only its cells.
A library with a flop also maps the registered counter (dfflibmap puts its registers onto our flop)
and OpenSTA times it from its SDC's clock, on our library and on the shipped one: every output's
path has a clock-to-Q stage, and ours is within the netlist kind's accuracy bound of the shipped.
Each run is judged by its tool's gate (tools.sta_gate, yosys_gate, register_gate,
clock_to_q_verdicts), as the tests judge theirs.
"""
from __future__ import annotations

from pathlib import Path

from . import tools
from .. import kit
from ..liberty.read import read_models
from ..model import Cell
from ..paths import library_command, merged_path, out_dir, require
from ..report import bounds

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
                     lib: str, corner: str, dont_use, log=print) -> bool:
    """One registered design on a library with a flop: dfflibmap and abc map it onto our cells (its
    registers onto our flops), OpenSTA times it from its SDC's clock on our library and on the
    shipped one, and our clock-to-Q stages are judged against the shipped ones (the netlist kind's
    accuracy bound; a file of no known kind is reported, not judged)."""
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
    rows = tools.clock_to_q_rows(ours, shipped, flops)
    for r in rows:
        log(f"  {r.port} {r.edge}: clock-to-Q {tools.fmt_ps(r.ours)} ours, {tools.fmt_ps(r.shipped)} shipped "
            f"({r.error_pct:+.1f}%); arrival {tools.fmt_ps(r.ours_arrival)} ours, "
            f"{tools.fmt_ps(r.shipped_arrival)} shipped")
    kind = netlist_kind(path, build, lib, corner)
    if kind not in bounds.ACCURACY:
        log(f"  clock-to-Q against shipped: reported, not judged ({path} is of netlist kind {kind or 'unknown'}, "
            f"bounded: {', '.join(bounds.ACCURACY)})")
        return ok
    for v in tools.clock_to_q_verdicts(label, rows, bounds.accuracy_bound(kind)):
        ok &= v.ok
        log(f"  {v.check}: {v.figure_text}, bound {v.bound.text()} ({kind}) {v.result}"
            + (f"  {v.message}" if v.message else ""))
    return ok


def check_libraries(libs: list[Path], build: Path, lib: str, corner: str, log=print) -> bool:
    for path in libs:      # all present before any tool runs
        require(path, library_command(path, lib, corner, build))
    ok = True
    for path in libs:
        models = read_models(path)
        names = {m.name for m in models}
        work = build / "check" / path.stem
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
        for name, design in DESIGNS.items():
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
            if not has_flop:
                log(f"Yosys/OpenSTA {path.name} {name}: skipped, the library has no flop (no cell with an ff group)")
                continue
            ok &= check_registered(path, models, design, work, build, lib, corner, multi, log)
    return ok
