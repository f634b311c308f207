"""jaggedpin command line: thin; parses arguments and calls the stages and studies.

Every error jaggedpin raises derives from errors.JaggedpinError and names what is wrong; it is
printed and the exit code is 2.
"""
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

from . import kit
from .errors import JaggedpinError, error_text
from .paths import report_dir

CORNERS = ("tt_025C_1v80", "ss_n40C_1v44", "ff_100C_1v95")   # the corners the studies set side by side


def _cells(names: list[str], lib: str) -> list[str]:
    return [n if n.startswith(lib + "__") else f"{lib}__{n}" for n in names]


def _short(names: list[str], lib: str) -> list[str]:
    return [c.split("__")[-1] for c in _cells(names, lib)]


def cmd_extract(a) -> None:
    """The plain netlist alone (--netlist plain) or all three (Magic's C and R+C beside it).  A cell that
    fails leaves <cell>.extract_<all|plain>.error.json beside its netlists (the library report reads it)
    and the command fails."""
    import json
    from .netlist import extract, write_plain
    folder = Path(a.build) / "netlists" / a.lib
    for cell in _cells(a.cells, a.lib):
        record = folder / f"{cell}.extract_{a.netlist}.error.json"
        try:
            paths = ({"plain": write_plain(cell, folder, a.lib)} if a.netlist == "plain"
                     else extract(cell, folder, a.lib))
        except Exception as e:      # recorded whatever it is, then raised unchanged
            folder.mkdir(parents=True, exist_ok=True)
            record.write_text(json.dumps({"cell": cell, "library": a.lib, "netlist": a.netlist,
                                          "error": f"extraction: {e}"}, indent=1))
            raise
        record.unlink(missing_ok=True)
        print(f"{cell}: " + ", ".join(str(p) for p in paths.values()))


def cmd_characterize(a) -> None:
    from .characterize.cell import characterize_cell
    for cell in _cells(a.cells, a.lib):
        for kind in a.netlist:
            characterize_cell(cell, a.lib, a.corner, kind, a.build)


def cmd_merge(a) -> None:
    from .liberty import merge
    cells = a.cells and _cells(a.cells, a.lib)
    path = merge.merge(cells, a.lib, a.corner, a.netlist[0], a.build, a.output)
    print(path)
    if cells:      # beside the file: what GAPS.md left out of it, and why
        note = merge.left_out_note(merge.written(cells, a.lib, a.corner, a.netlist[0])[1])
        print(f"{path.name}: {note}" if note else f"{path.name}: every model asked for is written")


def cmd_verify(a) -> None:
    """Each cell's Liberty through the verification stage (check.verify): <cell>.offgrid.csv, <cell>.entries.csv."""
    import json

    from . import paths
    from .check import playback
    from .files import write_atomic
    for cell in _cells(a.cells, a.lib):
        for kind in a.netlist:
            record = paths.out_dir(Path(a.build), a.lib, a.corner, kind) / f"{cell}.verify.error.json"
            try:
                print(playback.verify_cell(cell, a.lib, a.corner, kind, Path(a.build)))
            except Exception as e:   # recorded for the library report (report.library.table), then raised unchanged
                write_atomic(record, json.dumps({"cell": cell, "library": a.lib, "corner": a.corner, "netlist": kind,
                                                 "error": error_text(e)}, indent=1))
                raise
            record.unlink(missing_ok=True)


def cmd_compare(a) -> None:
    from . import paths
    from .check import limits
    from .report import accuracy, bounds, findings, written
    cells = _cells(a.cells, a.lib)
    build, out = Path(a.build), Path(a.reports)
    bounded = [k for k in a.netlist if k in bounds.ACCURACY]
    for kind in a.netlist:      # every input checked before any report is written: the models, then their playback
        paths.require_results(cells, a.lib, a.corner, kind, build, (".json", ".points.csv", ".stats.json"))
    offgrid = written.read_offgrid(cells, a.lib, a.corner, bounded, build)
    entries = written.read_entries(cells, a.lib, a.corner, bounded, build)
    acc = accuracy.write_accuracy(cells, a.lib, a.corner, a.netlist, build, out)
    # every accuracy gate of every model (report.written): a FAIL exits 1, once the reports are written
    points = acc["points"][acc["points"].netlist.isin(bounded)]
    verdicts = written.model_verdicts(points, offgrid, a.corner, median=not a.models_only, entries=entries)
    verdicts += limits.model_verdicts(cells, a.lib, a.corner, bounded, build)   # each file's pin limits
    verdicts += written.unjudged(verdicts, cells, a.lib, a.corner, bounded)
    kind = a.netlist[0]
    if kind not in offgrid:
        raise bounds.GateError(f"findings on {kind} netlists need their off-grid playback (a bounded kind)")
    findings.write_findings(cells, a.lib, a.corner, build, out, kind, offgrid[kind],
                            written.cell_status(verdicts, cells, a.lib, a.corner, bounded), Path(a.repeat))
    print(accuracy.write_release1(acc, cells, a.lib, a.corner, a.netlist, build, out, verdicts))
    from .report import verify as verify_report
    print(verify_report.write(cells, a.lib, a.corner, bounded, build, report_dir(out, a.lib, a.corner) / "verify.md",
                              extra=_cells(a.verify_extra, a.lib) if a.verify_extra else []))
    print("\n".join(written.summary_lines(verdicts)))
    if a.left_out_rows:
        print("\n".join(written.left_out_rows(verdicts, a.left_out_rows)))
    for k in sorted(set(a.netlist) - set(bounds.ACCURACY)):
        print(f"netlist {k}: a diagnostic, written into no library: reported only (accuracy.csv)")
    failed = [v for v in verdicts if not v.ok]
    if failed:
        print(f"jaggedpin: {len(failed)} accuracy figures FAIL: a model that misses a gate is left out of the "
              "written libraries and listed in GAPS.md", file=sys.stderr)
        raise SystemExit(1)


def cmd_check(a) -> None:
    from .check import libcheck
    cells = _cells(a.cells, a.lib) if a.cells else None
    if not libcheck.check_libraries([Path(p) for p in a.libs], Path(a.build), a.lib, a.corner, cells=cells):
        raise SystemExit(1)


def cmd_readback(a) -> None:
    """Each file read back against the shipped library of its corner (check.attributes): one line per
    drift, exit 1 if any."""
    from .check import attributes
    bad = 0
    for f in a.files:
        drift = attributes.drift(Path(f), a.lib if a.named else None, a.corner if a.named else None)
        print(f"{f}: {len(drift)} drifts {'ok' if not drift else 'FAIL'}")
        for d in drift:
            print(f"  {d}")
        bad += bool(drift)
    if bad:
        raise SystemExit(1)


def cmd_cells(a) -> None:
    """The shipped cells of the corner, one short name a line (make library reads them)."""
    from .report import library
    print("\n".join(c.split("__")[-1] for c in library.cells(a.lib, a.corner, a.select)))


def cmd_library(a) -> None:
    """reports/library.md and .csv; every characterised model judged by its accuracy gates (report.written:
    its off-grid playback, `make library` runs it, and the shipped tables); the written libraries merged
    (without the models GAPS.md leaves out) and checked in OpenSTA and Yosys.  Exit 1 when a cell failed
    with no row in GAPS.md, or a model misses a gate and is not left out."""
    from .check import libcheck
    from .liberty.merge import merge
    from .report import bounds, library, written
    build = Path(a.build)
    library.require_run(a.lib, a.corner, a.netlist, build)
    done = library.table(a.lib, a.corner, a.netlist, build)
    bounded = [k for k in a.netlist if k in bounds.ACCURACY]
    verdicts = []
    for kind in bounded:      # each kind's characterised models, judged before anything is written
        ok = [f"{a.lib}__{c}" for c in library.characterised(done, kind)]
        verdicts += written.judge_cells(ok, a.lib, a.corner, [kind], build)
    notes = []
    for kind in a.netlist:   # each kind's library holds the cells characterised from that kind, not left out
        ok = [f"{a.lib}__{c}" for c in library.characterised(done, kind)]
        path = merge(ok, a.lib, a.corner, kind, build)
        good = libcheck.check_libraries([path], build, a.lib, a.corner, log=notes.append,
                                        cells=ok if kind in bounded else None)
        notes.append(f"{path.name}: {len(ok)} cells characterised, {'clean' if good else 'PROBLEMS (above)'}")
    res = library.write(a.lib, a.corner, a.netlist, build, Path(a.reports), notes, verdicts)
    print("\n".join(notes))
    failed = [v for v in verdicts if not v.ok]
    print("\n".join(f"{v.check}: {v.figure_text} (bound {v.bound.text()}) {v.result}  {v.message}" for v in failed))
    if a.gap_rows:
        print("\n".join(library.gap_rows(res["table"], a.lib, a.corner, a.netlist)))
        print("\n".join(written.left_out_rows(verdicts, f"make library, {a.corner}")))
    if res["unlisted"] or failed:
        print(f"jaggedpin: cells failed with no row in GAPS.md: {', '.join(res['unlisted']) or 'none'}; models that "
              f"miss a gate and are not left out: {len({v.model for v in failed})}", file=sys.stderr)
        raise SystemExit(1)


def cmd_gaps(a) -> None:
    from .report import gaps
    if a.derive:     # the notbuilt/ rows derived from the kit and our code, against GAPS.md's
        from .report import unbuilt
        derived = unbuilt.rows()
        print("\n".join(unbuilt.line(g) for g in derived))
        wrong = unbuilt.problems(derived, gaps.read())
        if wrong:
            print("\n".join(f"jaggedpin: {w}" for w in wrong), file=sys.stderr)
            raise SystemExit(1)
        return
    print(gaps.text())
    if a.release and (gaps.read() or gaps.left_out()):
        print("jaggedpin: release refused: GAPS.md holds figures not yet met or models left out", file=sys.stderr)
        raise SystemExit(1)


def cmd_bench(a) -> None:
    from .studies import benchmark
    if a.library:
        print(benchmark.library_run(a.lib, a.corner, a.library, a.jobs, Path(a.build), note=a.note))
        return
    if a.before:
        before, after = a.before
        print(benchmark.before_after(Path(before), Path(after), a.lib, a.corner, ["rc", "plain"], a.note))
        return
    if not a.cells:
        raise SystemExit("jaggedpin bench: name the cells to time, or --library")
    print(benchmark.run(_short(a.cells, a.lib), a.lib, a.corner, a.netlist, a.jobs))


def cmd_repeat(a) -> None:
    """reports/repeat.csv and .md: two builds of the same cells compared value by value (check.repeat)."""
    from .check import repeat
    from .report.format import atomic_csv, md_table
    df = repeat.compare_builds(Path(a.builds[0]), Path(a.builds[1]), a.note)
    out = Path(a.reports)
    out.mkdir(parents=True, exist_ok=True)
    df = repeat.merge(repeat.read(out / "repeat.csv") if (out / "repeat.csv").is_file() else None, df)
    atomic_csv(df, out / "repeat.csv", float_format="%.6g")
    (out / "repeat.md").write_text(
        "# Run to run\n\n`jaggedpin repeat` wrote this file from pairs of builds of the same cells, each made from "
        "nothing by `make`: every timing-table value both hold, compared. The findings take the worst |difference| "
        "as a term of their tie margin. Each row names its two builds.\n\n" + md_table(df, "{:.3g}") + "\n")
    print(out / "repeat.csv")


def cmd_netlists(a) -> None:
    from .studies import netlists
    print(netlists.write_netlists(_cells(a.cells, a.lib), a.lib, a.corner, Path(a.build), Path(a.reports)))


def cmd_constraints(a) -> None:
    """Setup and hold at 5, 10 and 20% push-out on the flops' shipped grid points: reports/constraints.md."""
    from .studies import constraints
    cells = _short(a.cells, a.lib) if a.cells else list(constraints.CELLS)
    print(constraints.run(cells, a.lib, a.corner, Path(a.build), report_dir(Path(a.reports), a.lib, a.corner)))


def cmd_effort(a) -> None:
    """Logical effort (tau, p_inv, g, p), held-out checks, model file and its playback."""
    from .studies import effort
    names = _short(a.cells, a.lib) if a.cells else None
    reports = Path(a.out) / "reports" if a.out else report_dir(Path(a.reports), a.lib, a.corner)
    res = effort.run(names or effort.default_cells(a.lib), a.lib, a.corner, Path(a.build),
                     out=Path(a.out) if a.out else None, reports=reports, jobs=a.jobs,
                     plots=(a.lib, a.corner) == (kit.DEFAULT_LIB, kit.DEFAULT_CORNER) and not a.out)
    inv, fits = res["inverter"]["capacitive"]["avg"], res["fits"]
    print(f"tau {inv['tau'] * 1e12:.2f} ps, p_inv {inv['p_inv']:.3f}; held-out worst "
          f"{fits.holdout_max_err_pct.max():.2f}%; reports in {reports}")


def run_path(lib: str, corner: str, build: Path, reports: Path, log=print) -> dict:
    """The path study, after fitting g, p for the path's cells that reports/effort.csv lacks (the effort
    study's own run into build/path/effort, which the path study reads)."""
    from .studies import effort, path
    missing, out = path.effort_needed(lib, corner, build, log)
    if missing:
        log(f"path: fitting g, p for {missing} with the effort study into {out}")
        effort.run(missing, lib, corner, build, out=out, reports=out / "reports", plots=False, log=log)
    return path.run(lib, corner, build, reports, log=log)


def cmd_path(a) -> None:
    """The four-stage path (sizing, effort / OpenSTA / ngspice delays, SDF, SPEF wire), OpenSTA on the
    written library's models only.  Exit 1 on a FAIL: a model's gate, OpenSTA's run, a path figure."""
    from .report import written
    from .studies import path
    res = run_path(a.lib, a.corner, Path(a.build), Path(a.reports))
    sp = res["spice"]
    print("\n".join(written.summary_lines(res["model_verdicts"])))

    def ps(x):
        return "no figure" if x is None else f"{x * 1e12:.1f} ps"
    for e in ("rise", "fall"):
        sta = "not run" if res["sta"] is None else ps(res["sta"].delay.get(e))
        print(f"{e}: ngspice {ps(sp[e]['delay'])}, effort {ps(res['pred_fit'][e]['delay'])}, OpenSTA {sta}")
    print("\n".join(path.gates.lines(res["verdicts"])))
    print(res["report"])
    failed = [v for v in res["model_verdicts"] + res["verdicts"] if not v.ok]
    if failed:
        print(f"jaggedpin: {len(failed)} verdicts FAIL (above): a model that misses a gate is left out of the "
              "written libraries and listed in GAPS.md; OpenSTA times the path on the written library only",
              file=sys.stderr)
        raise SystemExit(1)


def cmd_path_corners(a) -> None:
    """The path at several corners: the stage models gated per corner, ngspice, and one multi-corner
    OpenSTA session over the corners whose stage models are all written.  Exit 1 on a FAIL."""
    from .report import written
    from .studies import path
    res = path.run_corners(a.lib, tuple(a.corners), Path(a.build), Path(a.reports))
    print(res["table"].to_string(index=False))
    models = [v for v in res["verdicts"] if v.model]
    print("\n".join(written.summary_lines(models)))
    print("\n".join(path.gates.lines([v for v in res["verdicts"] if not v.model])))
    print(res["report"])
    failed = [v for v in res["verdicts"] if not v.ok]
    if failed:
        print(f"jaggedpin: {len(failed)} verdicts FAIL (above): a model that misses a gate is left out of the "
              "written libraries and listed in GAPS.md; OpenSTA times the path on the written library only",
              file=sys.stderr)
        raise SystemExit(1)


def cmd_twins(a) -> None:
    """hd against hdll per pin and corner (reports/twins.md)."""
    from .studies import twins
    print(twins.write_report(tuple(a.corners), Path(a.build), Path(a.reports)))


def cmd_corners(a) -> None:
    """How accuracy, effort parameters and pin ranking move with corner (reports/corners.md)."""
    from .studies import corners
    print(corners.write_report(tuple(a.libs), tuple(a.corners), Path(a.build), Path(a.reports)))


def cmd_elmore(a) -> None:
    """Elmore estimates of series stacks against ngspice, per input position."""
    from .studies import elmore
    names = _short(a.cells, a.lib) if a.cells else elmore.CELLS
    print(elmore.run(names, a.lib, a.corner, Path(a.build), Path(a.reports))["report"])


def cmd_drive(a) -> None:
    """reports/drive.md: output-stage drive, ours against the shipped tables, per device model."""
    from .studies import drive
    print(drive.run(a.lib, a.corner, a.netlist, Path(a.build), Path(a.reports)))


def cmd_pincap(a) -> None:
    """reports/pincap.md: each pin-capacitance window against the shipped values and, through OpenSTA
    on random chains, against whole-path ngspice: a study and its score, not a gate."""
    from .arcs import capacitance
    from .check import chains
    from .studies import pincap
    res = pincap.run(a.cells or list(pincap.CELLS), a.lib, a.corner, Path(a.build), a.chains, a.seed, a.jobs)
    print(res["table"].to_string(index=False))
    print(pincap.write(res, report_dir(Path(a.reports), a.lib, a.corner)))
    # chains drawn with a seed: a score, never a gate (the gate runs the committed chains, tests/test_release.py)
    s = chains.summary(res["errors"][capacitance.WINDOW])
    print(f"score of window {capacitance.WINDOW} (seed {a.seed}, {a.chains} chains x rise/fall, not a gate): worst "
          f"|error| {s['worst_abs_pct']:.2f}% ({s['worst_pct']:+.2f}%), median {s['median_abs_pct']:.2f}%")


def cmd_chains(a) -> None:
    """Chains drawn at random (--seed) from the written rc library's models, timed by OpenSTA and by
    whole-path ngspice: a score, never a gate (the gate runs the committed list, tests/cases)."""
    from .check import chains
    from .liberty.read import read_models
    from .model import load as load_model
    from .paths import library_command, merged_path, out_dir, require
    build = Path(a.build)
    lib_file = require(merged_path(a.lib, a.corner, "rc", build), library_command(merged_path(a.lib, a.corner, "rc", build),
                                                                               a.lib, a.corner, build))
    models = [load_model(out_dir(build, a.lib, a.corner, "rc") / f"{m.name}.json") for m in read_models(lib_file)]
    drawn, over = chains.generate(models, a.chains, a.seed)
    for k, why in over.items():     # left out, never redrawn: the other chains keep their indices
        print(f"chain {k} left out (a stage output over its max_capacitance): {'; '.join(why)}")
    if a.save:
        gone = f"; chains {sorted(over)} left out (over a max_capacitance)" if over else ""
        print(chains.save(drawn, Path(a.save), f"drawn by `jaggedpin chains --seed {a.seed} --chains {a.chains}` from "
                          f"the written {lib_file.name}{gone}"))
    rows = chains.time_chains(drawn, lib_file, a.lib, a.corner, build, build / "chains" / f"seed{a.seed}", a.jobs)
    print(rows.assign(spice_ps=rows.spice * 1e12, sta_ps=rows.sta * 1e12)[
        ["chain", "edge", "stages", "path", "spice_ps", "sta_ps", "err_pct"]].to_string(index=False, float_format="%.2f"))
    s = chains.summary(rows)
    print(f"score (seed {a.seed}, {a.chains} chains x rise/fall, not a gate): worst |error| {s['worst_abs_pct']:.2f}% "
          f"({s['worst_pct']:+.2f}%), median {s['median_abs_pct']:.2f}%, mean {s['mean_pct']:+.2f}%")


def cmd_chains_report(a) -> None:
    """reports/chains.md, chains.csv, chains_receivers.csv: every committed chain list timed by OpenSTA and
    whole-path ngspice, the stage that errs, and the receiver pins against a capacitor (studies.chains_report)."""
    from .studies import chains_report
    build = Path(a.build)
    res = chains_report.run(a.lib, a.corner, build, Path(a.work) if a.work else build / "chains_report",
                            [Path(p) for p in a.lists] if a.lists else None, a.jobs, a.worst)
    print(chains_report.write(res, report_dir(Path(a.reports), a.lib, a.corner), a.note))


def cmd_limits(a) -> None:
    """reports/limits.md, limits.csv, limits_fit.csv: the kit's limit rule fitted over its shipped Liberty,
    ours against the shipped limits per model and pin, and the gate on every per-cell file (exit 1 on a FAIL)."""
    from .check import limits
    cells = _cells(a.cells, a.lib) if a.cells else None
    verdicts = limits.model_verdicts(cells, a.lib, a.corner, a.netlist, Path(a.build))
    path = limits.write_report(limits.kit_rows(), limits.ours(cells, a.lib, a.corner, a.netlist, Path(a.build)),
                               report_dir(Path(a.reports), a.lib, a.corner), a.note, verdicts)
    print(path)
    failed = [v for v in verdicts if not v.ok]
    for v in failed:
        print(f"{v.check}: {v.figure_text} (bound {v.bound.text()}) {v.result}  {v.message}")
    if failed:
        raise SystemExit(1)


def cmd_causes(a) -> None:
    """reports/causes.md: measured causes of the rows that miss the bound (hd, tt)."""
    from .studies import causes
    causes.main()


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="jaggedpin", description=__doc__)
    ap.add_argument("--lib", default=kit.DEFAULT_LIB)
    ap.add_argument("--corner", default=kit.DEFAULT_CORNER)
    ap.add_argument("--build", default=os.environ.get("JAGGEDPIN_BUILD", "build"))
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("extract", help="write plain, C-only and R+C netlists of cells")
    p.add_argument("cells", nargs="+")
    p.add_argument("--netlist", default="all", choices=["all", "plain"], help="plain: the kit's netlist only "
                   "(no Magic run)")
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
    p = sub.add_parser("verify", help="characterised cells through the verification stage: timing off and on the grid, entries")
    p.add_argument("cells", nargs="+")
    p.add_argument("--netlist", nargs="+", default=["rc"], choices=["rc", "plain", "c"])
    p.set_defaults(func=cmd_verify)
    p = sub.add_parser("compare", help="accuracy against the shipped tables; findings; release report")
    p.add_argument("cells", nargs="+")
    p.add_argument("--netlist", nargs="+", default=["rc", "plain"], choices=["rc", "plain", "c"])
    p.add_argument("--reports", default="reports")
    p.add_argument("--repeat", default="reports/repeat.csv", help="the run-to-run figure (`jaggedpin repeat`) the "
                   "findings' tie margin takes")
    p.add_argument("--models-only", action="store_true", help="judge each model's own gates only: the cells are "
                   "not a written library (make flops merges none), so the written models' pin-capacitance median, a "
                   "figure of a written library, is not judged")
    p.add_argument("--verify-extra", nargs="+", metavar="CELL", help="cells beside the sample, in no written library, "
                   "whose rc verification rows reports/verify.md shows too (make's: a tri-state cell)")
    p.add_argument("--left-out-rows", metavar="RUN", help="print GAPS.md's left-out rows for every model that "
                   "misses a gate, with this run's figures and RUN (the make target and date) as their run")
    p.set_defaults(func=cmd_compare)
    p = sub.add_parser("check", help="OpenSTA and Yosys read our libraries with no warning")
    p.add_argument("libs", nargs="+")
    p.add_argument("--cells", nargs="+", help="the cells the merged libraries were made of: each must hold "
                   "exactly those GAPS.md does not leave out")
    p.set_defaults(func=cmd_check)
    p = sub.add_parser("readback", help="our Liberty files read back against the shipped library of their corner: "
                       "header, cells, pins, pg_pins (check.attributes)")
    p.add_argument("files", nargs="+")
    p.add_argument("--named", action="store_true", help="against --lib and --corner, not the library its file names")
    p.set_defaults(func=cmd_readback)
    p = sub.add_parser("cells", help="the shipped cells of the corner (make library reads them)")
    p.add_argument("--select", default="nonsequential", choices=["nonsequential", "sequential", "all"])
    p.set_defaults(func=cmd_cells)
    p = sub.add_parser("library", help="reports/library.md: every cell's status and accuracy; the merged library checked")
    p.add_argument("--netlist", nargs="+", default=["rc", "plain"], choices=["rc", "plain", "c"])
    p.add_argument("--reports", default="reports")
    p.add_argument("--gap-rows", action="store_true", help="print the GAPS.md rows the run shows missing")
    p.set_defaults(func=cmd_library)
    p = sub.add_parser("gaps", help="print the figures not yet met (GAPS.md); --release: fail if any")
    p.add_argument("--release", action="store_true")
    p.add_argument("--derive", action="store_true", help="print the notbuilt/ rows derived from the kit and our code "
                   "(report.unbuilt); on stderr, those GAPS.md lacks or holds stale; exit 1 if any")
    p.set_defaults(func=cmd_gaps)
    p = sub.add_parser("repeat", help="two builds of the same cells compared value by value (reports/repeat.csv)")
    p.add_argument("builds", nargs=2, metavar=("BUILD_A", "BUILD_B"))
    p.add_argument("--note", required=True, help="the two builds: their commits and how each was made")
    p.add_argument("--reports", default="reports")
    p.set_defaults(func=cmd_repeat)
    p = sub.add_parser("bench", help="time the characterisation of cells from scratch (reports/bench.md)")
    p.add_argument("cells", nargs="*")
    p.add_argument("--netlist", default="rc", choices=["rc", "plain"])
    p.add_argument("--jobs", type=int, default=2)
    p.add_argument("--library", nargs="+", choices=["rc", "plain", "c"],
                   help="instead: the section of a whole-library run already made (these netlist kinds)")
    p.add_argument("--note", default="", help="with --library: what else ran on the machine meanwhile; with "
                   "--before: the two runs' commits and how they ran")
    p.add_argument("--before", nargs=2, metavar=("BEFORE_BUILD", "AFTER_BUILD"),
                   help="instead: bench.md's section of two build folders of the same cells (transients and ngspice "
                        "seconds per cell, before and after a change)")
    p.set_defaults(func=cmd_bench)
    p = sub.add_parser("netlists", help="reports/netlists.md: the three netlist kinds side by side")
    p.add_argument("cells", nargs="+")
    p.add_argument("--reports", default="reports")
    p.set_defaults(func=cmd_netlists)
    p = sub.add_parser("effort", help="logical effort from ngspice: reports/effort.csv, effort.md, PNGs")
    p.add_argument("cells", nargs="*", help="default: the ten cells of the release")
    p.add_argument("--reports", default="reports")
    p.add_argument("--out", help="write the fits under this folder (reports in <out>/reports) instead")
    p.add_argument("--jobs", type=int, default=2)
    p.set_defaults(func=cmd_effort)
    p = sub.add_parser("constraints", help="setup and hold under 5, 10 and 20%% push-out: reports/constraints.md")
    p.add_argument("cells", nargs="*", help="default: the five flops (studies.constraints.CELLS)")
    p.add_argument("--reports", default="reports")
    p.set_defaults(func=cmd_constraints)
    p = sub.add_parser("path", help="the four-stage path: sizing, delays three ways, SDF, SPEF (reports/path.md)")
    p.add_argument("--reports", default="reports")
    p.set_defaults(func=cmd_path)
    p = sub.add_parser("elmore", help="Elmore estimates of series stacks against ngspice (reports/elmore.md)")
    p.add_argument("cells", nargs="*", help="default: nand4_1 a2111oi_0")
    p.add_argument("--reports", default="reports")
    p.set_defaults(func=cmd_elmore)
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
    p = sub.add_parser("drive", help="output-stage drive vs the shipped tables per device model (reports/drive.md)")
    p.add_argument("--netlist", nargs="+", default=["rc", "plain"], choices=["rc", "plain", "c"])
    p.add_argument("--reports", default="reports")
    p.set_defaults(func=cmd_drive)
    p = sub.add_parser("pincap", help="pin-capacitance windows vs shipped and vs ngspice on random chains (reports/pincap.md)")
    p.add_argument("cells", nargs="*", help="default: the eleven cells of the release")
    p.add_argument("--chains", type=int, default=40, help="default 40 (studies.pincap.N_CHAINS)")
    p.add_argument("--seed", type=int, default=12, help="default 12 (studies.pincap.SEED)")
    p.add_argument("--jobs", type=int, default=3)
    p.add_argument("--reports", default="reports")
    p.set_defaults(func=cmd_pincap)
    p = sub.add_parser("chains", help="a score: chains drawn with a seed from the written rc library, OpenSTA "
                       "against whole-path ngspice (the gate runs the committed list)")
    p.add_argument("--seed", type=int, default=7)
    p.add_argument("--chains", type=int, default=4)
    p.add_argument("--jobs", type=int, default=2)
    p.add_argument("--save", help="write the drawn list as JSON (check.chains.load reads it)")
    p.set_defaults(func=cmd_chains)
    p = sub.add_parser("chains-report", help="the committed chains: the stage that errs and the receiver pins "
                       "against a capacitor (reports/chains.md)")
    p.add_argument("--lists", nargs="+", help="chain lists (default: the committed ones, tests/cases)")
    p.add_argument("--work", help="where the runs are written (default: <build>/chains_report)")
    p.add_argument("--worst", type=int, default=5, help="stages in the receiver experiment (default 5)")
    p.add_argument("--jobs", type=int, default=2)
    p.add_argument("--reports", default="reports")
    p.add_argument("--note", required=True, help="the build read: its run and date (named at the top of the report)")
    p.set_defaults(func=cmd_chains_report)
    p = sub.add_parser("limits", help="pin limits: the kit's rule fitted over its Liberty, ours against shipped "
                       "(reports/limits.md), the gate on every per-cell file")
    p.add_argument("cells", nargs="*", help="default: every per-cell Liberty of the build's (library, corner)")
    p.add_argument("--netlist", nargs="+", default=["rc", "plain"], choices=["rc", "plain", "c"])
    p.add_argument("--reports", default="reports")
    p.add_argument("--note", required=True, help="the build read: its run and date (named at the top of the report)")
    p.set_defaults(func=cmd_limits)
    p = sub.add_parser("causes", help="measured causes of the rows over the bound (reports/causes.md)")
    p.set_defaults(func=cmd_causes)
    a = ap.parse_args(argv)
    os.environ["JAGGEDPIN_BUILD"] = a.build
    try:
        kit.lib_ref(a.lib)        # a --lib the kit does not ship is refused by name before anything reads build/
        a.func(a)
    except JaggedpinError as e:   # every stage raises its own error naming what is wrong
        print(f"jaggedpin: error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
