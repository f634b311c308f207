"""Run one ngspice batch session and return its plots; a failure names the point it stopped at.

ngspice -b can exit 0 after a failed analysis, so success is judged by the plots written and
by the log, never by the exit code alone.
"""
from __future__ import annotations

import re
import subprocess
import threading
import time
from dataclasses import dataclass
from pathlib import Path

from .deck import MARKER_NODE, Session, render
from .raw import RawFileError, read_raw

# num_threads=1: ngspice's OpenMP device evaluation spins; measured here, two sessions with two
# threads each on two cores ran 20 transients in 116 s instead of 2 s each.  Parallelism is by
# cells (make -j, process pools), one thread per ngspice.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
_ERROR = re.compile(r"^\s*(error|fatal)\b.*$|^.*(timestep too small|singular matrix|no convergence).*$",
                    re.IGNORECASE | re.MULTILINE)


@dataclass
class _Output:
    text: str
    returncode: int


def _execute(deck: Path, workdir: Path, timeout: float, total: int, progress, cell: str) -> _Output:
    """Run ngspice, reading its output as it comes to count the points written."""
    try:
        proc = subprocess.Popen(["ngspice", "-b", deck.name], cwd=workdir, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError as e:
        raise SimulationError("ngspice not found on PATH") from e
    timed_out = threading.Event()

    def kill():
        timed_out.set()
        proc.kill()
    timer = threading.Timer(timeout, kill)
    timer.start()
    lines, done, every = [], 0, max(1, total // 10)
    try:
        for line in proc.stdout:
            lines.append(line)
            if progress and line.startswith("binary raw file"):
                done += 1
                if done % every == 0 or done == total:
                    progress(done, total)
        proc.wait()
    finally:
        timer.cancel()
    if timed_out.is_set():
        raise SimulationError(f"{cell}: ngspice did not finish in {timeout} s ({deck})")
    return _Output("".join(lines), proc.returncode)


def _marker(plot) -> int:
    try:
        return int(round(float(plot[f"v({MARKER_NODE})"][0])))
    except KeyError:
        return -1


class SimulationError(Exception):
    """ngspice failed; the message names the cell and the point (arc, slew, load)."""


@dataclass
class Result:
    plots: list
    seconds: float   # wall time inside ngspice
    log: Path


def run(session: Session, workdir: Path, name: str = "session", timeout: float = 3600,
        progress=None) -> Result:
    """Write the deck into workdir, run ngspice -b on it, read every plot of the raw file.
    progress(done, total) is called as points are written (about every tenth)."""
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    raw = workdir / f"{name}.raw"
    deck = workdir / f"{name}.sp"
    log = workdir / f"{name}.log"
    if raw.exists():
        raw.unlink()
    deck.write_text(render(session).replace("{raw}", raw.name))
    t0 = time.perf_counter()
    out = _execute(deck, workdir, timeout, len(session.points), progress, session.cell)
    seconds = time.perf_counter() - t0
    log.write_text(out.text)
    try:
        plots = read_raw(raw) if raw.exists() else []
    except RawFileError as e:
        plots = []
        read_error = str(e)
    else:
        read_error = ""
    # a failed analysis can leave the previous plot to be written again: trust only the plots
    # whose marker holds their own index, up to the first that does not
    n = 0
    while n < len(plots) and n < len(session.points) and _marker(plots[n]) == n:
        n += 1
    errors = [m.group(0).strip() for m in _ERROR.finditer(out.text)]
    if n != len(session.points) or len(plots) != n or out.returncode != 0 or read_error or errors:
        where = session.points[n].label if n < len(session.points) else "after the last point"
        detail = "; ".join(errors[:3]) or read_error or f"exit code {out.returncode}"
        raise SimulationError(f"{session.cell} ({session.netlist_kind}, {session.corner}): ngspice failed at "
                              f"point {n} of {len(session.points)}: {where}: {detail} (deck {deck}, log {log})")
    return Result(plots=plots, seconds=seconds, log=log)
