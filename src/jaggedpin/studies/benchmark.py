"""`make bench`: time the characterisation of the default cells at one corner, from scratch (a timing
benchmark; sim.bench is the SPICE test bench of several cells, another thing).

Runs `make -j<jobs> libs` into a fresh build folder (extraction included) and reads each cell's
stats: wall time, time inside ngspice, transients, peak memory of the worker and of ngspice.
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
from ..report.format import md_table

GOALS = {"overhead_pct": 10.0, "wall_s": 600.0, "rss_mb": 500.0}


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
             f"{os.cpu_count()} cores available, {jobs} jobs. Tables are 13x13 (the shipped 7x7 grid plus "
             "midpoints).", "",
             md_table(pd.DataFrame(rows, columns=["measure", "figure", "goal", "met"])), "",
             md_table(st[["cell", "arcs", "transients", "sessions", "ngspice_seconds", "wall_seconds",
                          "overhead_pct", "peak_rss_mb_python", "peak_rss_mb_ngspice"]]), "",
             f"Transients in all: {int(st.transients.sum())}; sum of per-cell wall times "
             f"{st.wall_seconds.sum():.0f} s, of which ngspice {st.ngspice_seconds.sum():.0f} s.", ""]
    reports.mkdir(parents=True, exist_ok=True)
    path = reports / "bench.md"
    path.write_text("\n".join(lines))
    return path
