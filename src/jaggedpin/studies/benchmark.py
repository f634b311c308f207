"""`make bench`: time the characterisation of the default cells at one corner, from scratch (a timing
benchmark; sim.bench is the SPICE test bench of several cells, another thing).

Runs `make -j<jobs> libs` into a fresh build folder (extraction included) and reads each cell's
stats: wall time, time inside ngspice, transients, peak memory of the worker and of ngspice.
`library_run` reads the same stats of a whole-library run (`make -jN library`) for its own section
of bench.md: cells per hour, ngspice share, peak memory, the slowest cells.
"""
from __future__ import annotations

import json
import os
import shutil
import subprocess
import time
from pathlib import Path

import pandas as pd

from .. import paths
from ..errors import MissingInput
from ..report.format import md_table

GOALS = {"overhead_pct": 10.0, "wall_s": 600.0, "rss_mb": 500.0}
# issue 12: every cell within 10 minutes on one core; the non-sequential library, rc and plain, within
# 2 hours on 8 cores (make -j8)
LIBRARY_GOALS = {"cell_s": 600.0, "library_h": 2.0}
LIBRARY_HEADING = "## The whole library"
OVER_S = 300.0     # s: the characterisations listed one by one with what their time goes to (issue 52)


BEFORE_AFTER_HEADING = "## Transients before and after"


def _sections(path: Path) -> tuple[str, dict[str, str]]:
    """bench.md split at its `## ` headings: (the default cells' part, {heading line: its section})."""
    text = path.read_text() if path.is_file() else ""
    parts = text.split("\n## ")
    head, rest = parts[0], parts[1:]
    return head.rstrip() + "\n", {"## " + p.split("\n", 1)[0]: "## " + p.rstrip() + "\n" for p in rest}


def _write(path: Path, head: str | None, heading: str | None = None, section: str = "") -> None:
    """bench.md with its head (None: as it is) and one section (by the start of its heading) replaced
    or added; the other sections stay, in their order."""
    old_head, sections = _sections(path)
    if heading is not None:
        key = next((k for k in sections if k.startswith(heading)), heading)
        sections[key] = section.rstrip() + "\n"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([head if head is not None else old_head, *sections.values()]))


def library_stats(lib: str, corner: str, kinds: list[str], build: Path) -> pd.DataFrame:
    """One row per characterised (cell, netlist kind) of a library run: the cell's stats and when it
    started and ended (its stats file's time less its wall time)."""
    rows = []
    for kind in kinds:
        for f in sorted(paths.out_dir(build, lib, corner, kind).glob("*.stats.json")):
            st = json.loads(f.read_text())
            end = f.stat().st_mtime
            ver = f.with_name(f.name.replace(".stats.json", ".offgrid.csv"))
            rounds = st.get("refinement")
            rows.append({**st, "cell": st["cell"].split("__")[-1], "end": end, "start": end - st["wall_seconds"],
                         "verified": ver.stat().st_mtime if ver.is_file() else float("nan"),
                         "refinement": len(rounds) if isinstance(rounds, list) else rounds})
    return pd.DataFrame(rows)


def library_run(lib: str, corner: str, kinds: list[str], jobs: int, build: Path = Path("build"),
                reports: Path = Path("reports"), note: str = "") -> Path:
    """The library section of bench.md, from the stats a whole-library run left under build/."""
    st = library_stats(lib, corner, kinds, build)
    if st.empty:
        raise MissingInput(f"missing {paths.out_dir(build, lib, corner, kinds[0])}/<cell>.stats.json: no cell of {lib} "
                           f"{corner} characterised; run `{paths.make_command('library', lib, corner, build, KINDS=' '.join(kinds))}` "
                           "(with -k -jN) first")
    wall_h = (max(st.end.max(), st.verified.max()) - st.start.min()) / 3600
    runs = len(st)
    cells_both = int(st.groupby("cell").netlist.nunique().eq(len(kinds)).sum())
    share = st.ngspice_seconds.sum() / st.wall_seconds.sum() * 100
    peak_py, peak_ng = st.peak_rss_mb_python.max(), st.peak_rss_mb_ngspice.max()
    slow = st.sort_values("wall_seconds", ascending=False)
    over = slow[slow.wall_seconds > LIBRARY_GOALS["cell_s"]]
    rows = [("wall time of the run", f"{wall_h:.2f} h ({jobs} jobs)", f"<= {LIBRARY_GOALS['library_h']:.0f} h on 8 cores",
             wall_h <= LIBRARY_GOALS["library_h"]),
            ("characterisations per hour", f"{runs / wall_h:.0f} ({runs} cell x netlist runs)", "-", "-"),
            ("cells per hour (every netlist kind)", f"{cells_both / wall_h:.0f} ({cells_both} cells)", "-", "-"),
            ("ngspice share of the cells' wall time", f"{share:.1f}%", "-", "-"),
            ("peak memory, a worker / an ngspice", f"{peak_py:.0f} / {peak_ng:.0f} MB", "-", "-"),
            ("slowest cell", f"{slow.iloc[0].cell} ({slow.iloc[0].netlist}) {slow.iloc[0].wall_seconds:.0f} s",
             f"<= {LIBRARY_GOALS['cell_s']:.0f} s each", over.empty),
            ("cells over 10 minutes", str(len(over)), "0", over.empty)]
    slow["transients_per_s"] = slow.transients / slow.ngspice_seconds
    lines = [LIBRARY_HEADING + f": {lib} {corner}, {' and '.join(kinds)}", "",
             f"`make -j{jobs} library` (`jaggedpin bench --library` reads what it left under build/): every "
             f"non-sequential cell and the built flip-flops, extraction and verification included (the wall time runs "
             f"from the first characterisation's start to the last file the run wrote). {note}".rstrip(), "",
             md_table(pd.DataFrame(rows, columns=["measure", "figure", "goal", "met"])), "",
             "The 15 slowest (cell, netlist) runs:", "",
             md_table(slow.head(15)[["cell", "netlist", "arcs", "transients", "ngspice_seconds", "wall_seconds",
                                     "transients_per_s", "peak_rss_mb_python"]], "{:.1f}"), "",
             f"Transients in all: {int(st.transients.sum())}; cell wall time summed {st.wall_seconds.sum() / 3600:.1f} h, "
             f"of which ngspice {st.ngspice_seconds.sum() / 3600:.1f} h; peak memory of one ngspice process: median "
             f"{st.peak_rss_mb_ngspice.median():.0f} MB, largest {peak_ng:.0f} MB.", ""]
    long = slow[slow.wall_seconds > OVER_S].copy()
    long["points_per_transient"] = long.time_points / long.transients
    lines += [f"Every (cell, netlist) characterisation over {OVER_S / 60:.0f} minutes on one core, and what its time "
              "goes to (arcs, table-refinement records, transients, time points per transient):", "",
              md_table(long[["cell", "netlist", "wall_seconds", "ngspice_seconds", "arcs", "refinement", "transients",
                             "points_per_transient"]], "{:.1f}") if len(long) else "none", ""]
    path = reports / "bench.md"
    _write(path, None, LIBRARY_HEADING, "\n".join(lines))
    return path


def run(cells: list[str], lib: str, corner: str, kind: str = "rc", jobs: int = 2,
        build: Path = Path("build/bench"), reports: Path = Path("reports")) -> Path:
    if build.exists():
        shutil.rmtree(build)
    cache = paths.cache_dir()
    if cache.is_dir():   # the shipped header is parsed once per corner; not what is timed here
        shutil.copytree(cache, build / "cache")
    t0 = time.perf_counter()
    subprocess.run(["make", f"-j{jobs}", "libs", f"BUILD={build}", f"KINDS={kind}", f"LIB={lib}",
                    f"CORNER={corner}", f"CELLS={' '.join(cells)}"], check=True)
    wall = time.perf_counter() - t0
    st = pd.DataFrame([json.loads(p.read_text()) for p in
                       sorted(paths.out_dir(build, lib, corner, kind).glob("*.stats.json"))])
    st["cell"] = st.cell.str.split("__").str[-1]
    st["overhead_pct"] = (st.wall_seconds - st.ngspice_seconds) / st.wall_seconds * 100
    total_overhead = (st.wall_seconds.sum() - st.ngspice_seconds.sum()) / st.wall_seconds.sum() * 100
    peak = max(st.peak_rss_mb_python.max(), st.peak_rss_mb_ngspice.max())
    rows = [("wall time, all cells", f"{wall:.0f} s", f"<= {GOALS['wall_s']:.0f} s", wall <= GOALS["wall_s"]),
            ("non-ngspice overhead", f"{total_overhead:.1f}%", f"<= {GOALS['overhead_pct']:.0f}%",
             total_overhead <= GOALS["overhead_pct"]),
            ("peak memory per process", f"{peak:.0f} MB", f"< {GOALS['rss_mb']:.0f} MB", peak < GOALS["rss_mb"])]
    lines = [f"# Benchmark: {len(cells)} cells, {lib} {corner}, {kind} netlists", "",
             f"`make bench`: `make -j{jobs} libs` from an empty build folder (extraction included) on "
             f"{os.cpu_count()} cores available, {jobs} jobs. Each table's index starts from the shipped 7x7 grid "
             "and is refined where probes show interpolation needs it (characterize.refine).", "",
             md_table(pd.DataFrame(rows, columns=["measure", "figure", "goal", "met"])), "",
             md_table(st[["cell", "arcs", "transients", "sessions", "ngspice_seconds", "wall_seconds",
                          "overhead_pct", "peak_rss_mb_python", "peak_rss_mb_ngspice"]]), "",
             f"Transients in all: {int(st.transients.sum())}; sum of per-cell wall times "
             f"{st.wall_seconds.sum():.0f} s, of which ngspice {st.ngspice_seconds.sum():.0f} s.", ""]
    path = reports / "bench.md"
    _write(path, "\n".join(lines))     # the other sections, if any, stay
    return path


def run_stats(build: Path, lib: str, corner: str, kinds: list[str]) -> pd.DataFrame:
    """Every <cell>.stats.json of a build folder at one (library, corner), per netlist kind."""
    rows = []
    for kind in kinds:
        for f in sorted(paths.out_dir(build, lib, corner, kind).glob("*.stats.json")):
            st = json.loads(f.read_text())
            rows.append({"cell": st["cell"].split("__")[-1], "netlist": kind, "transients": st["transients"],
                         "ngspice_seconds": st["ngspice_seconds"], "time_points": st.get("time_points")})
    return pd.DataFrame(rows, columns=["cell", "netlist", "transients", "ngspice_seconds", "time_points"])


def before_after(before: Path, after: Path, lib: str, corner: str, kinds: list[str], note: str,
                 reports: Path = Path("reports")) -> Path:
    """bench.md's section on two build folders of the same cells (a run before a change and one after,
    named in `note` with their commits and how they ran): transients and ngspice seconds per (cell,
    netlist), their medians and totals, and the ten largest after; only (cell, netlist) both ran."""
    b, a = run_stats(Path(before), lib, corner, kinds), run_stats(Path(after), lib, corner, kinds)
    if b.empty or a.empty:
        empty = before if b.empty else after
        raise MissingInput(f"missing {paths.out_dir(Path(empty), lib, corner, kinds[0])}/<cell>.stats.json: "
                           f"no cell characterised in {empty}")
    df = b.merge(a, on=["cell", "netlist"], suffixes=("_before", "_after"))
    if df.empty:
        raise MissingInput(f"{before} and {after}: no (cell, netlist) characterised in both")
    df["transients_ratio"] = df.transients_after / df.transients_before
    df["ngspice_ratio"] = df.ngspice_seconds_after / df.ngspice_seconds_before
    summary = []
    for what in ("transients", "ngspice_seconds"):
        bb, aa = df[f"{what}_before"], df[f"{what}_after"]
        summary.append((what.replace("_", " "), f"{bb.median():.1f}", f"{aa.median():.1f}", f"{bb.sum():.0f}",
                        f"{aa.sum():.0f}", f"{aa.sum() / bb.sum():.2f}"))
    cols = ["cell", "netlist", "transients_before", "transients_after", "transients_ratio", "ngspice_seconds_before",
            "ngspice_seconds_after", "ngspice_ratio"]
    lines = [f"{BEFORE_AFTER_HEADING}: {lib} {corner}, {' and '.join(kinds)}", "", note, "",
             md_table(pd.DataFrame(summary, columns=["per (cell, netlist)", "median before", "median after",
                                                     "total before", "total after", "after / before"])), "",
             "The ten largest after (transients):", "",
             md_table(df.sort_values("transients_after", ascending=False).head(10)[cols], "{:.2f}"), "",
             "Every (cell, netlist):", "",
             md_table(df.sort_values(["netlist", "cell"])[cols], "{:.2f}"), ""]
    path = Path(reports) / "bench.md"
    _write(path, None, BEFORE_AFTER_HEADING, "\n".join(lines))
    return path
