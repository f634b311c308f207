"""Two workers on the same cell at once, against a serial run, bit for bit (issue 27): one run folder
per worker, temporary names unique per thread, .spiceinit written once.

The serial run is make's (the Makefile's own `libs` target, one process per cell); the two workers are
threads of this process characterising the same cell into one fresh build folder at the same time, so
they share that folder's plain netlist, model subsets and kit cache.  Each worker's model, and the files
left in the shared folder, must equal the serial run's byte for byte."""
from __future__ import annotations

import json
import shutil
import threading
from pathlib import Path

from conftest import make_libs

from jaggedpin import kit, paths
from jaggedpin.characterize.cell import characterize_cell
from jaggedpin.model import cell_from_dict, cell_to_dict

LIB, CORNER, KIND = kit.DEFAULT_LIB, kit.DEFAULT_CORNER, "plain"
CELL = f"{LIB}__inv_1"      # a cell of make's sample; the plain kind needs no Magic run
FILES = (".lib", ".json", ".points.csv")


def differences(serial: Path, models: dict, shared: Path) -> list[str]:
    """Each worker's model (its JSON text) and each file the workers left in `shared` against the serial
    run's files in `serial`: one line per difference or missing file."""
    out = []
    want = (serial / f"{CELL}.json").read_text()
    for k, m in sorted(models.items()):
        if json.dumps(cell_to_dict(m), indent=1) != want:
            out.append(f"worker {k}'s model differs from the serial run")
    for suffix in FILES:
        mine = shared / f"{CELL}{suffix}"
        if not mine.is_file():
            out.append(f"{mine.name}: not written")
        elif mine.read_bytes() != (serial / f"{CELL}{suffix}").read_bytes():
            out.append(f"{mine.name}: differs from the serial run")
    return out


def serial_dir() -> Path:
    return paths.out_dir(make_libs(LIB, CORNER, [CELL], (KIND,)).build, LIB, CORNER, KIND)


def test_two_workers_on_one_cell_at_once_equal_the_serial_run_bit_for_bit(tmp_path):
    serial = serial_dir()
    build = tmp_path / "build"
    models, errors = {}, []
    start = threading.Barrier(2)

    def worker(k: int) -> None:
        try:
            start.wait()
            models[k] = characterize_cell(CELL, LIB, CORNER, KIND, build, log=lambda *a: None)
        except Exception as e:       # reported below with the worker's number
            errors.append(f"worker {k}: {type(e).__name__}: {e}")
    threads = [threading.Thread(target=worker, args=(k,)) for k in (0, 1)]
    for t in threads:
        t.start()
    for t in threads:
        t.join()
    assert not errors, errors
    assert sorted(models) == [0, 1]
    shared = paths.out_dir(build, LIB, CORNER, KIND)
    assert differences(serial, models, shared) == []
    work = paths.work_dir(build, LIB, CORNER, KIND, CELL)
    assert [p.name for p in work.iterdir()] == ["last"]          # both workers' folders gone, one kept as last
    assert not list(shared.glob("*.tmp"))


def test_the_comparison_fails_on_one_moved_value_or_one_missing_file(tmp_path):
    """The comparison bites: the serial run against itself is clean; one worker's model with one table
    value moved past the 7th digit, or a file the workers did not leave, is named."""
    serial = serial_dir()
    same = cell_from_dict(json.loads((serial / f"{CELL}.json").read_text()))
    assert differences(serial, {0: same, 1: same}, serial) == []
    moved = cell_to_dict(same)
    tab = next(t for p in moved["pins"].values() for g in p.get("timing", []) for t in g["tables"].values())
    tab["values"][0][0] *= 1 + 1e-9
    assert differences(serial, {0: same, 1: cell_from_dict(moved)}, serial) == ["worker 1's model differs from the serial run"]
    shared = tmp_path / "shared"
    shutil.copytree(serial, shared, ignore=lambda d, names: [n for n in names if not n.startswith(CELL + ".")])
    (shared / f"{CELL}.points.csv").unlink()
    assert differences(serial, {0: same}, shared) == [f"{CELL}.points.csv: not written"]
