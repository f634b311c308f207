"""`jaggedpin check`: every library we wrote through OpenSTA and Yosys, judged by their output.

OpenSTA must read each file with no Warning or Error and report a path through every cell;
Yosys must map the small designs in tests/cases with abc onto the library, using only its cells.
Each run is judged by its tool's gate (tools.sta_gate, tools.yosys_gate), as the tests judge theirs.
"""
from __future__ import annotations

from pathlib import Path

from . import tools
from ..liberty.read import read_models
from ..paths import library_command, require

DESIGNS = {"adder4": tools.ROOT / "tests" / "cases" / "adder4.v",
           "compare4": tools.ROOT / "tests" / "cases" / "compare4.v"}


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
    return ok
