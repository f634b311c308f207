"""Hang guards: the one place a wall-clock limit lives.  Work is bounded by counts, never by seconds;
a guard only stops an external tool that hangs, and no outcome and no test depends on one tripping.

Each guard is 10 x the slowest run of that tool measured here (one core, `taskset -c 0`), so a run
that trips it is not slow but stuck.  When a guard trips, the tool's whole process group is killed
and HangError names the tool, its command line and its folder.  Nothing (no flag, no environment
variable) lowers a guard; `run` takes one explicitly so that its own tests can use a small one.
"""
from __future__ import annotations

import os
import shlex
import signal
import subprocess
from pathlib import Path

from .errors import JaggedpinError

# One ngspice session (sim.runner: characterisation, verification, benches, studies).
# basis: 588 s, the slowest of 8278 sessions of `make library` of 2026-12-20 (84ecebd, every hd cell at tt
#   characterised from its rc netlist and verified, 152 from its plain netlist; 7-8 workers on 8 cores;
#   a session's time: its deck's write to its log's): sky130_fd_sc_hd__mux4_4's off-grid verification
#   session (its rc characterisation sweep: 578 s)
NGSPICE_S = 10 * 588
# Magic extracting one cell (netlist/extract.py, extract.tcl; a C-only and an R+C run per cell).
# basis: 2.05 s, the slowest of 1524 runs (2026-12-20, Magic 8.3.629, one core): every cell of
#   sky130_fd_sc_hd (437 cells, 874 runs; slowest nor3b_1's C-only run, on a loaded machine: the
#   large cells fa_4, dfbbp_1, sedfxbp_2 took 0.5-0.6 s a run) and of sky130_fd_sc_hdll (334 cells,
#   650 runs; slowest muxb16to1_4's R+C run, 0.92 s), through netlist.extract.extract.
MAGIC_EXTRACT_S = 10 * 2.05
# Magic reading a library GDS and saving every cell as .mag (netlist/layout.py, gds2mag.tcl).
# basis: 4.3 s, the slowest of six runs (2026-12-20, Magic 8.3.629, one core): gds_mag_dir into a
#   fresh folder for sky130_fd_sc_hd (4.2 MB GDS, 446 cells: 3.3, 4.3, 3.8 s) and sky130_fd_sc_hdll
#   (334 cells: 3.1, 3.5, 3.5 s).
MAGIC_GDS_S = 10 * 4.3
# One OpenSTA run (check/tools.run_sta and everything that calls it).
# basis: 1.72 s, the slowest run (2026-12-20, OpenSTA 3.1.0, one core): a three-corner session
#   reading the kit's sky130_fd_sc_hd tt, ss and ff Liberty files with one instance of each of its 428
#   cells, report_checks per corner (1.72, 1.60 s); the largest run the project does, check.tools.sta_check
#   of that library (a path through each cell), took 1.22 and 1.13 s; counter4's register runs 0.66 s.
OPENSTA_S = 10 * 1.72
# One Yosys run (check/tools.yosys_map: synth, dfflibmap, abc; a Liberty read).
# basis: 1.01 s, the slowest run (2026-12-20, Yosys 0.69, one core): check.tools.yosys_map of
#   tests/cases/adder4.v onto the kit's sky130_fd_sc_hd tt Liberty (synth, dfflibmap, abc; the first
#   run; then 0.42 s); compare4 0.59 and 0.51 s, counter4 0.56 and 0.47 s; read_liberty -lib of that
#   library 0.19 s.
YOSYS_S = 10 * 1.01


class HangError(JaggedpinError):
    """An external tool outlived its hang guard and was killed; the message names the tool, its
    command line and its folder."""


def hung(tool: str, cmd: list[str], folder: Path | str, guard: float) -> str:
    """The message for a tool killed by its guard (HangError's, and sim.runner's SimulationError's)."""
    return (f"{tool} hung: killed after its hang guard of {guard:g} s (jaggedpin.guards, 10 x its slowest "
            f"measured run); command: {shlex.join(str(c) for c in cmd)}; folder: {Path(folder).resolve()}")


def _kill_group(proc: subprocess.Popen) -> None:
    try:
        os.killpg(proc.pid, signal.SIGKILL)     # the tool and its children (Yosys runs abc)
    except ProcessLookupError:
        pass


def run(tool: str, cmd: list[str], folder: Path | str, guard: float, *, capture_output: bool = False,
        **popen) -> subprocess.CompletedProcess:
    """Run cmd in folder as subprocess.run would (popen: Popen's keywords, e.g. text, stdout, env), in
    its own process group; past `guard` seconds kill the group and raise HangError.  The exit code is
    the caller's to judge.  A command not on PATH raises FileNotFoundError, as subprocess.run does."""
    if capture_output:
        popen["stdout"] = popen["stderr"] = subprocess.PIPE
    with subprocess.Popen(cmd, cwd=folder, start_new_session=True, **popen) as proc:
        try:
            out, err = proc.communicate(timeout=guard)
        except subprocess.TimeoutExpired:
            _kill_group(proc)
            proc.communicate()
            raise HangError(hung(tool, cmd, folder, guard)) from None
        except BaseException:       # interrupted (Ctrl-C): leave nothing running
            _kill_group(proc)
            raise
    return subprocess.CompletedProcess(cmd, proc.returncode, out, err)
