"""The one way jaggedpin runs ngspice: a deck in a work folder, batch mode, every plot checked.

ngspice -b can exit 0 after a failed analysis, so success is judged by the plots written and
by the log, never by the exit code alone.  Every analysis of a deck is preceded by
`alter <MARKER> = k` and writes v(<MARKER_NODE>) with its vectors, so plot k is checked to
belong to analysis k; the first one that does not names where the run stopped.

ngspice's own peak memory: ngspice runs under a small launcher (LAUNCHER, a second Python with no
site packages) that forks it, waits for it (os.wait4) and writes its peak resident size to a file.
Read from this process instead (resource.RUSAGE_CHILDREN, or os.wait4 on a child it started), the
figure is not ngspice's: Linux carries the peak of the process that execs into the child's own, so a
child of this Python process reads at least this process's peak (measured: a 50 MB child of a 300 MB
parent reads 310 MB by os.wait4; stats.json read the Python worker's peak in 25 of 32 cells of a
16-cell run).  The launcher is small when it forks, so the figure it reads is ngspice's own (at
least the launcher's ~10 MB).
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
import threading
import time
from dataclasses import dataclass
from pathlib import Path

from .. import guards
from ..errors import JaggedpinError
from ..files import write_atomic
from .raw import RawFileError, read_raw

MARKER = "vjp_point"
MARKER_NODE = "jp_point"
# num_threads=1: ngspice's OpenMP device evaluation spins; measured here, two sessions with two
# threads each on two cores ran 20 transients in 116 s instead of 2 s each.  Parallelism is by
# cells (make -j, process pools), one thread per ngspice.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b.*$|^.*(timestep too small|singular matrix|no convergence).*$",
                        re.IGNORECASE | re.MULTILINE)


class SimulationError(JaggedpinError):
    """ngspice failed; the message names what ran (cell, bench) and the point it stopped at."""


@dataclass
class Result:
    plots: list
    seconds: float   # wall time inside ngspice
    log: Path
    peak_rss: float  # bytes: ngspice's own peak resident size (the launcher's os.wait4)


# argv: the file to write the peak to, the command's path, then the command.  Exits as the command
# did (128 + n for a signal n); SIGTERM (the runner's hang guard) kills the command.  _signal, not
# signal (which imports enum: 7 ms a session); the path from shutil.which, not execvp's search.
LAUNCHER = """
import os, sys, _signal
child = []
_signal.signal(_signal.SIGTERM, lambda n, f: [os.kill(c, _signal.SIGKILL) for c in child])
pid = os.fork()
if pid == 0:
    try:
        os.execv(sys.argv[2], sys.argv[3:])
    finally:
        os._exit(127)
child.append(pid)
_, status, usage = os.wait4(pid, 0)
with open(sys.argv[1], "w") as f:
    f.write(f"{usage.ru_maxrss * 1024}\\n")      # ru_maxrss is in KiB on Linux
code = os.waitstatus_to_exitcode(status)
sys.exit(code if code >= 0 else 128 - code)
"""


def measured(argv: list[str], peak_file: Path, **popen) -> subprocess.Popen:
    """Start argv under the launcher (about 12 ms more than argv alone): its own peak resident size
    goes to peak_file when it ends (read_peak reads it).  popen: subprocess.Popen's keywords."""
    exe = shutil.which(argv[0])
    if exe is None:
        raise SimulationError(f"{argv[0]} not found on PATH")
    exe = os.path.abspath(exe)
    peak_file = Path(peak_file).resolve()
    peak_file.unlink(missing_ok=True)
    return subprocess.Popen([sys.executable, "-I", "-S", "-c", LAUNCHER, str(peak_file), exe, *argv], **popen)


def read_peak(peak_file: Path, what: str) -> float:
    """The peak (bytes) the launcher wrote for a command that has ended; an error naming the file when
    there is none (the launcher itself failed)."""
    try:
        return float(int(Path(peak_file).read_text().strip()))
    except (OSError, ValueError) as e:
        raise SimulationError(f"{what}: no peak memory from the launcher in {peak_file} ({e})") from None


def spiceinit(workdir: Path) -> Path:
    """<workdir>/.spiceinit holding SPICEINIT, written once and atomically (files.write_atomic): a
    ngspice starting in the folder while another run of the same folder begins reads the whole file,
    never a half-written one without num_threads=1.  Left as it is when it already holds SPICEINIT."""
    path = Path(workdir) / ".spiceinit"
    if not (path.is_file() and path.read_text() == SPICEINIT):
        write_atomic(path, SPICEINIT)
    return path


def marker_of(plot) -> int:
    """The point index a plot was written with (-1 if it carries no marker)."""
    try:
        return int(round(float(plot[f"v({MARKER_NODE})"][0])))
    except KeyError:
        return -1


def _execute(deck: Path, workdir: Path, total: int, progress, what: str) -> tuple[str, int, float]:
    """Run ngspice, reading its output as it comes to count the points written; returns its output,
    exit code and own peak resident size (bytes).  A session still running after guards.NGSPICE_S is
    killed: SimulationError naming ngspice, its command and its folder."""
    peak_file = deck.with_suffix(".peak")
    cmd = ["ngspice", "-b", deck.name]
    proc = measured(cmd, peak_file, cwd=workdir, stdout=subprocess.PIPE,
                    stderr=subprocess.STDOUT, text=True)
    tripped = threading.Event()

    def kill():
        tripped.set()
        proc.terminate()      # the launcher kills ngspice
    guard = guards.NGSPICE_S
    timer = threading.Timer(guard, kill)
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
    if tripped.is_set():
        raise SimulationError(f"{what}: {guards.hung('ngspice', cmd, workdir, guard)} (deck {deck})")
    return "".join(lines), proc.returncode, read_peak(peak_file, what)


def run(text: str, workdir: Path, name: str, labels: list[str], what: str, progress=None) -> Result:
    """Write <workdir>/<name>.sp (text with `{raw}` standing for the raw file), run ngspice -b on it,
    read every plot; plot k belongs to labels[k].  progress(done, total) is called as points are
    written (about every tenth).  A failure names `what` and the label of the point it stopped at."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    spiceinit(workdir)
    raw, deck, log = workdir / f"{name}.raw", workdir / f"{name}.sp", workdir / f"{name}.log"
    if raw.exists():
        raw.unlink()
    deck.write_text(text.replace("{raw}", raw.name))
    t0 = time.perf_counter()
    out, code, peak = _execute(deck, workdir, len(labels), progress, what)
    seconds = time.perf_counter() - t0
    log.write_text(out)
    try:
        plots, read_error = (read_raw(raw) if raw.exists() else []), ""
    except RawFileError as e:
        plots, read_error = [], str(e)
    # a failed analysis can leave the previous plot to be written again: trust only the plots
    # whose marker holds their own index, up to the first that does not
    n = 0
    while n < len(plots) and n < len(labels) and marker_of(plots[n]) == n:
        n += 1
    errors = [m.group(0).strip() for m in ERROR_LINE.finditer(out)]
    if n != len(labels) or len(plots) != n or code != 0 or read_error or errors:
        where = labels[n] if n < len(labels) else "after the last point"
        detail = "; ".join(errors[:3]) or read_error or f"exit code {code}"
        raise SimulationError(f"{what}: ngspice failed at point {n} of {len(labels)}: {where}: {detail} "
                              f"(deck {deck}, log {log})")
    return Result(plots=plots, seconds=seconds, log=log, peak_rss=peak)
