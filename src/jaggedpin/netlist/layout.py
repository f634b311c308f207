"""Where a cell's Magic layout lies: the kit's mag/ folder, or (for a library that ships only GDS,
such as sky130_fd_sc_hdll) .mag files made under build/ from the library GDS.

The GDS is read by Magic once (gds2mag.tcl) and every cell is saved as <cell>.mag in
build/layout/<lib>/; the port order of each cell is taken from the library CDL with Magic's
`readspice`, so ports follow the plain netlist.  A stamp file holds the hashes of the GDS, the
CDL and the script; the folder is remade when one changes.  Concurrent jobs wait on a lock.
"""
from __future__ import annotations

import fcntl
import os
import threading
import shutil
import subprocess
from pathlib import Path

from .. import guards, kit, paths
from .spicefile import NetlistError

_TCL = Path(__file__).with_name("gds2mag.tcl")


def run_magic(work: Path, script: str, guard: float) -> tuple[int, str]:
    """Magic in batch with the kit's rc file, running `script` (a file in `work`, the working folder,
    never the kit); output to work/magic.log.  Returns the exit code and the log's last lines.
    guard: the run's hang guard (guards.MAGIC_EXTRACT_S or guards.MAGIC_GDS_S; guards.HangError)."""
    cmd = ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), script]
    with open(work / "magic.log", "w") as log:
        try:
            r = guards.run("Magic", cmd, work, guard, stdout=log, stderr=subprocess.STDOUT,
                           stdin=subprocess.DEVNULL)
        except FileNotFoundError as e:
            raise NetlistError("magic is not on PATH") from e
    return r.returncode, "\n".join((work / "magic.log").read_text(errors="replace").splitlines()[-8:])


def _stamp(lib: str) -> str:
    gds, cdl, h = kit.gds_path(lib), kit.cdl_path(lib), kit.file_hash
    return f"gds {gds} {h(gds)}\ncdl {cdl} {h(cdl)}\ntcl {h(_TCL)}\n"


def gds_mag_dir(lib: str, build: Path | str | None = None) -> Path:
    """build/layout/<lib>/: every cell of the library GDS as a .mag file (made once, see module doc)."""
    base = Path(build if build is not None else paths.build_dir()) / "layout"
    out = base / lib
    stamp = _stamp(lib)
    if (out / "STAMP").is_file() and (out / "STAMP").read_text() == stamp:
        return out.resolve()
    base.mkdir(parents=True, exist_ok=True)
    with open(base / f"{lib}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (out / "STAMP").is_file() and (out / "STAMP").read_text() == stamp:
            return out.resolve()   # another job made it while this one waited for the lock
        work = base / f"{lib}.{os.getpid()}.{threading.get_ident()}.tmp"
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir()
        script = _TCL.read_text().replace("@GDS@", str(kit.gds_path(lib))).replace("@CDL@", str(kit.cdl_path(lib)))
        (work / "gds2mag.tcl").write_text(script)
        code, tail = run_magic(work, "gds2mag.tcl", guards.MAGIC_GDS_S)
        if code != 0 or not any(work.glob("*.mag")):
            raise NetlistError(f"library {lib}: Magic could not read {kit.gds_path(lib)} "
                               f"(exit {code}, see {work}/magic.log):\n{tail}")
        (work / "STAMP").write_text(stamp)
        shutil.rmtree(out, ignore_errors=True)
        work.rename(out)
    return out.resolve()


def mag_path(cell: str, lib: str = kit.DEFAULT_LIB, build: Path | str | None = None) -> Path:
    """The cell's .mag: the kit's own where the library ships mag/, else one made from its GDS."""
    if kit.has_mag(lib):
        return kit.mag_path(cell, lib)
    try:
        kit.gds_path(lib)
    except kit.KitError as e:
        raise kit.KitError(f"cell {cell}: no layout (library {lib} ships no mag/ and no GDS: {e})") from e
    p = gds_mag_dir(lib, build) / f"{cell}.mag"
    if not p.is_file():
        raise kit.KitError(f"cell {cell}: no layout (not in {kit.gds_path(lib)}; looked for {p})")
    return p
