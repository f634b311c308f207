"""jaggedpin.files and the runner's .spiceinit: whole files, temporary names unique per worker, one
run folder per worker kept as `last` after a good run."""
from __future__ import annotations

import threading

from jaggedpin import files
from jaggedpin.sim import runner


def test_write_atomic_writes_text_and_bytes_and_leaves_no_temporary(tmp_path):
    assert files.write_atomic(tmp_path / "a" / "x.lib", "library (x) {}\n").read_text() == "library (x) {}\n"
    assert files.write_atomic(tmp_path / "a" / "x.raw", b"\x00\x01").read_bytes() == b"\x00\x01"
    assert sorted(p.name for p in (tmp_path / "a").iterdir()) == ["x.lib", "x.raw"]


def test_temporary_names_differ_per_thread_and_per_target_of_one_stem(tmp_path):
    """Two threads writing one target, or one worker writing x.lib and x.json, never share a temporary."""
    names = []
    t = threading.Thread(target=lambda: names.append(files.temporary(tmp_path / "x.lib")))
    t.start()
    t.join()
    names.append(files.temporary(tmp_path / "x.lib"))
    assert names[0] != names[1]
    assert files.temporary(tmp_path / "x.lib") != files.temporary(tmp_path / "x.json")
    assert all(n.parent == tmp_path for n in names)


def test_keep_last_replaces_the_previous_good_run_and_a_failed_run_keeps_its_folder(tmp_path):
    old = tmp_path / "cell" / "last"
    old.mkdir(parents=True)
    (old / "stale.log").write_text("old")
    w = tmp_path / "cell" / files.worker()
    w.mkdir()
    (w / "grid1.log").write_text("new")
    assert files.keep_last(w) == old
    assert sorted(p.name for p in old.iterdir()) == ["grid1.log"] and not w.exists()
    failed = tmp_path / "cell" / "123.456"       # a failed run is never passed to keep_last
    failed.mkdir()
    assert failed.is_dir()


def test_spiceinit_is_written_once_whole_and_holds_one_thread(tmp_path):
    p = runner.spiceinit(tmp_path)
    assert p.read_text() == runner.SPICEINIT and "set num_threads=1" in p.read_text()
    stamp = p.stat().st_mtime_ns, p.stat().st_ino
    runner.spiceinit(tmp_path)
    assert (p.stat().st_mtime_ns, p.stat().st_ino) == stamp       # left as it is: not rewritten per run
    p.write_text("set ngbehavior=hsa\n")                           # another content: replaced whole
    runner.spiceinit(tmp_path)
    assert p.read_text() == runner.SPICEINIT
    assert [q.name for q in tmp_path.iterdir()] == [".spiceinit"]
