"""jaggedpin command line: thin; parses arguments and calls the stages."""
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

from . import kit


def _cells(names: list[str], lib: str) -> list[str]:
    return [n if n.startswith(lib + "__") else f"{lib}__{n}" for n in names]


def cmd_extract(a) -> None:
    from .netlist import extract
    for cell in _cells(a.cells, a.lib):
        paths = extract(cell, Path(a.build) / "netlists" / a.lib, a.lib)
        print(f"{cell}: " + ", ".join(str(p) for p in paths.values()))


def cmd_characterize(a) -> None:
    from .characterize import characterize_cell
    for cell in _cells(a.cells, a.lib):
        for kind in a.netlist:
            characterize_cell(cell, a.lib, a.corner, kind, a.build)


def cmd_merge(a) -> None:
    from .liberty.merge import merge
    out = merge(a.cells and _cells(a.cells, a.lib), a.lib, a.corner, a.netlist[0], a.build, a.output)
    print(out)


def cmd_compare(a) -> None:
    from . import reports
    cells = _cells(a.cells, a.lib)
    build, out = Path(a.build), Path(a.reports)
    acc = reports.write_accuracy(cells, a.lib, a.corner, a.netlist, build, out)
    reports.write_findings(cells, a.lib, a.corner, build, out, a.netlist[0])
    print(reports.write_release1(acc, cells, a.lib, a.corner, a.netlist, build, out))
    e = acc["edges"]
    for r in e.itertuples():
        print(f"{r.cell:28s} {r.netlist:6s} {r.edge:5s} median |err| {r.median_abs_err_pct:5.1f}% "
              f"(bound {r.bound_pct:.0f}%) {'ok' if r.within_bound else 'OVER'}")


def cmd_check(a) -> None:
    from . import checks
    ok = checks.check_libraries([Path(p) for p in a.libs], Path(a.build), a.lib, a.corner)
    if not ok:
        raise SystemExit(1)


def cmd_bench(a) -> None:
    from . import bench
    print(bench.run([c.split("__")[-1] for c in _cells(a.cells, a.lib)], a.lib, a.corner, a.netlist, a.jobs))


def cmd_netlists(a) -> None:
    from . import reports
    print(reports.write_netlists(_cells(a.cells, a.lib), a.lib, a.corner, Path(a.build), Path(a.reports)))


def cmd_effort(a) -> None:
    """Release 2: logical effort (tau, p_inv, g, p), held-out checks, model file, planted fault."""
    from . import effort_report
    names = [c.split("__")[-1] for c in _cells(a.cells, a.lib)] if a.cells else None
    from .reports import report_dir
    reports = report_dir(Path(a.reports), a.lib, a.corner)
    res = effort_report.run(names or effort_report.default_cells(a.lib), a.lib, a.corner, Path(a.build),
                            reports=reports, jobs=a.jobs, fault=not a.no_fault,
                            plots=(a.lib, a.corner) == (kit.DEFAULT_LIB, kit.DEFAULT_CORNER))   # a few PNGs: hd tt only
    inv, fits = res["inverter"]["capacitive"]["avg"], res["fits"]
    print(f"tau {inv['tau'] * 1e12:.2f} ps, p_inv {inv['p_inv']:.3f}; held-out worst "
          f"{fits.holdout_max_err_pct.max():.2f}%; reports in {reports}")


def cmd_path(a) -> None:
    """Release 3: the four-stage path (sizing, effort / OpenSTA / ngspice delays, SDF, SPEF wire)."""
    from . import path, spef
    try:
        res = path.run(a.lib, a.corner, Path(a.build), Path(a.reports))
    except (path.PathError, spef.SpefError) as e:
        print(f"jaggedpin: error: {e}", file=sys.stderr)
        raise SystemExit(2)
    sp = res["spice"]
    for e in ("rise", "fall"):
        print(f"{e}: ngspice {sp[e]['delay'] * 1e12:.1f} ps, OpenSTA {res['sta'].delay[e] * 1e12:.1f} ps")
    print(res["report"])


def cmd_path_corners(a) -> None:
    """The Release-3 path at three corners: ngspice and one multi-corner OpenSTA session."""
    from . import path, pathcorners
    try:
        res = pathcorners.run(a.lib, tuple(a.corners), Path(a.build), Path(a.reports))
    except path.PathError as e:
        print(f"jaggedpin: error: {e}", file=sys.stderr)
        raise SystemExit(2)
    print(res["table"].to_string(index=False))
    print(res["report"])


def cmd_twins(a) -> None:
    """hd against hdll per pin and corner (reports/twins.md)."""
    from . import twins
    print(twins.write_report(tuple(a.corners), Path(a.build), Path(a.reports)))


def cmd_corners(a) -> None:
    """How accuracy, effort parameters and pin ranking move with corner (reports/corners.md)."""
    from . import corners
    print(corners.write_report(tuple(a.libs), tuple(a.corners), Path(a.build), Path(a.reports)))


def cmd_elmore(a) -> None:
    """Release 3: Elmore estimates of series stacks against ngspice, per input position."""
    from . import elmore
    names = [c.split("__")[-1] for c in _cells(a.cells, a.lib)] if a.cells else elmore.CELLS
    try:
        print(elmore.run(names, a.lib, a.corner, Path(a.build), Path(a.reports))["report"])
    except elmore.ElmoreError as e:
        print(f"jaggedpin: error: {e}", file=sys.stderr)
        raise SystemExit(2)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="jaggedpin", description=__doc__)
    ap.add_argument("--lib", default=kit.DEFAULT_LIB)
    ap.add_argument("--corner", default=kit.DEFAULT_CORNER)
    ap.add_argument("--build", default=os.environ.get("JAGGEDPIN_BUILD", "build"))
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("extract", help="write plain, C-only and R+C netlists of cells")
    p.add_argument("cells", nargs="+")
    p.set_defaults(func=cmd_extract)
    p = sub.add_parser("characterize", help="characterise cells into per-cell Liberty files")
    p.add_argument("cells", nargs="+")
    p.add_argument("--netlist", nargs="+", default=["rc"], choices=["rc", "plain", "c"])
    p.set_defaults(func=cmd_characterize)
    p = sub.add_parser("merge", help="merge per-cell Liberty files into one library")
    p.add_argument("cells", nargs="*")
    p.add_argument("--netlist", nargs=1, default=["rc"], choices=["rc", "plain", "c"])
    p.add_argument("-o", "--output")
    p.set_defaults(func=cmd_merge)
    p = sub.add_parser("compare", help="accuracy against the shipped tables; findings; release report")
    p.add_argument("cells", nargs="+")
    p.add_argument("--netlist", nargs="+", default=["rc", "plain"], choices=["rc", "plain", "c"])
    p.add_argument("--reports", default="reports")
    p.set_defaults(func=cmd_compare)
    p = sub.add_parser("check", help="OpenSTA and Yosys read our libraries with no warning")
    p.add_argument("libs", nargs="+")
    p.set_defaults(func=cmd_check)
    p = sub.add_parser("bench", help="time the characterisation of cells from scratch (reports/bench.md)")
    p.add_argument("cells", nargs="+")
    p.add_argument("--netlist", default="rc", choices=["rc", "plain"])
    p.add_argument("--jobs", type=int, default=2)
    p.set_defaults(func=cmd_bench)
    p = sub.add_parser("netlists", help="reports/netlists.md: the three netlist kinds side by side")
    p.add_argument("cells", nargs="+")
    p.add_argument("--reports", default="reports")
    p.set_defaults(func=cmd_netlists)
    p = sub.add_parser("effort", help="logical effort from ngspice: reports/effort.csv, effort.md, PNGs")
    p.add_argument("cells", nargs="*", help="default: the ten cells of the release")
    p.add_argument("--reports", default="reports")
    p.add_argument("--jobs", type=int, default=2)
    p.add_argument("--no-fault", action="store_true", help="skip the planted nand4_1 stack fault")
    p.set_defaults(func=cmd_effort)
    p = sub.add_parser("path", help="the four-stage path: sizing, delays three ways, SDF, SPEF (reports/path.md)")
    p.add_argument("--reports", default="reports")
    p.set_defaults(func=cmd_path)
    p = sub.add_parser("elmore", help="Elmore estimates of series stacks against ngspice (reports/elmore.md)")
    p.add_argument("cells", nargs="*", help="default: nand4_1 a2111oi_0")
    p.add_argument("--reports", default="reports")
    p.set_defaults(func=cmd_elmore)
    from .corners import CORNERS
    p = sub.add_parser("path-corners", help="the path at three corners, multi-corner OpenSTA (reports/path_corners.md)")
    p.add_argument("--corners", nargs="+", default=list(CORNERS))
    p.add_argument("--reports", default="reports")
    p.set_defaults(func=cmd_path_corners)
    p = sub.add_parser("twins", help="hd against hdll, pin by pin and corner by corner (reports/twins.md)")
    p.add_argument("--corners", nargs="+", default=list(CORNERS))
    p.add_argument("--reports", default="reports")
    p.set_defaults(func=cmd_twins)
    p = sub.add_parser("corners", help="accuracy, effort and pin ranking across corners (reports/corners.md)")
    p.add_argument("--libs", nargs="+", default=["sky130_fd_sc_hd", "sky130_fd_sc_hdll"])
    p.add_argument("--corners", nargs="+", default=list(CORNERS))
    p.add_argument("--reports", default="reports")
    p.set_defaults(func=cmd_corners)
    a = ap.parse_args(argv)
    os.environ["JAGGEDPIN_BUILD"] = a.build
    try:
        a.func(a)
    except Exception as e:  # every stage raises its own error naming what is wrong
        from .cells import CellError
        from .characterize import CharacterizeError
        from .compare import CompareError
        from .liberty.merge import MergeError
        from .netlist import NetlistError
        from .spice.ngspice import SimulationError
        from .tables import TableError
        from .tools import ToolError
        if isinstance(e, (kit.KitError, CharacterizeError, NetlistError, SimulationError, CellError, TableError,
                          CompareError, MergeError, ToolError)):
            print(f"jaggedpin: error: {e}", file=sys.stderr)
            return 2
        raise
    return 0


if __name__ == "__main__":
    sys.exit(main())
