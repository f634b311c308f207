"""Files written whole: through a temporary file in the same folder, renamed over the target, so a
concurrent reader sees the old file or the new one and never half of one.

The temporary name carries the target's full name, the process id and the thread id: two workers
(processes of `make -j`, threads of a pool) writing the same target, or two targets of one stem
(x.lib and x.json), never write the same temporary file."""
from __future__ import annotations

import os
import shutil
import threading
from pathlib import Path


def temporary(path: Path) -> Path:
    """The temporary name of path for this process and thread: <name>.<pid>.<thread id>.tmp beside it."""
    path = Path(path)
    return path.with_name(f"{path.name}.{os.getpid()}.{threading.get_ident()}.tmp")


def write_atomic(path: Path, data: str | bytes) -> Path:
    """Write text or bytes to path through temporary(path) (its folder made when missing); returns path."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = temporary(path)
    try:
        if isinstance(data, bytes):
            tmp.write_bytes(data)
        else:
            tmp.write_text(data)
        tmp.replace(path)
    finally:
        tmp.unlink(missing_ok=True)
    return path


def worker() -> str:
    """This worker's name, <pid>.<thread id>: the folder its runs write in (one run folder per worker, so
    two workers on the same cell, processes of `make -j` or threads of a pool, never write one file)."""
    return f"{os.getpid()}.{threading.get_ident()}"


def keep_last(work: Path) -> Path:
    """A worker's folder after its run succeeded, renamed to `last` beside it (the previous `last`
    removed), so one good run's decks and logs stay and the folders do not pile up; a failed run keeps
    its own folder, which its error names.  When another worker put its `last` there first, this one's
    folder is removed (theirs is as good).  Returns the folder that holds the good run."""
    work = Path(work)
    last = work.parent / "last"
    shutil.rmtree(last, ignore_errors=True)
    try:
        work.rename(last)
    except OSError:
        shutil.rmtree(work, ignore_errors=True)
    return last
