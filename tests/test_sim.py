"""sim: model subset vs the kit's whole model section, failure reporting, and deck conditions.

References: direct ngspice runs of the kit's own `.lib sky130.lib.spice tt` (bit-identical waveforms
expected), ngspice's own failure on an invalid analysis, and the shipped Liberty header text
(operating_conditions temperature / voltage_map) for the deck's .temp and supplies.
"""
from __future__ import annotations

import os
import re
import resource
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from jaggedpin import kit
from jaggedpin.characterize.ports import cell_ports
from jaggedpin.characterize import runner as crunner
from jaggedpin.characterize.runner import Context, session
from jaggedpin.netlist import plain_netlist
from jaggedpin.sim import deck, models, runner

CELL = "sky130_fd_sc_hd__inv_1"
USED = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"}
PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
PG = ["VGND", "VNB", "VPB", "VPWR"]
SAVE = ["v(in_a)", "v(out_y)", "i(va)"]


@pytest.fixture(scope="module")
def inv_netlist(tmp_path_factory) -> Path:
    p = tmp_path_factory.mktemp("inv") / f"{CELL}.plain.spice"
    p.write_text(plain_netlist(CELL))
    return p.resolve()


def _edge(rise: bool, t0=20e-12, ramp=100e-12, vdd=1.8):
    a, b = (0.0, vdd) if rise else (vdd, 0.0)
    return [(0.0, a), (t0, a), (t0 + ramp, b), (1.0, b)]


def _points(tmax=2e-12):
    return [deck.Point("inv rise 5fF", {"A": _edge(True)}, {"Y": 5e-15}, "tran", 0.6e-9, tmax, SAVE),
            deck.Point("inv fall 20fF", {"A": _edge(False, ramp=300e-12)}, {"Y": 20e-15}, "tran", 1.0e-9, tmax, SAVE),
            deck.Point("inv rise 1fF", {"A": _edge(True, ramp=30e-12)}, {"Y": 1e-15}, "tran", 0.4e-9, tmax, SAVE)]


def _session(netlist, model_lib, points, header=None) -> deck.Session:
    h = header or kit.header()
    return deck.Session(CELL, h.library, h.corner, "plain", netlist, model_lib, "tt", h.temperature, PORTS,
                        {p: h.voltage_map[p] for p in PG}, ["A"], ["Y"], points)


def _model_bytes(lines: list[str], base: Path) -> int:
    """Bytes of model text ngspice parses for these lines: each `.include`d file, followed into the
    files it includes in turn (the load work, counted, not timed)."""
    total = 0
    for line in lines:
        m = re.match(r'^\s*\.include\s+"?([^"\s]+)"?', line, re.IGNORECASE)
        if m:
            path = (base / m.group(1)).resolve()
            text = path.read_text()
            total += len(text.encode()) + _model_bytes(text.splitlines(), path.parent)
    return total


def test_subset_models_bit_identical_and_smaller(inv_netlist, tmp_path):
    """Three transients (with alters between) through the model subset and through
    `.lib <kit model_lib> tt` give np.array_equal plots; the subset has ngspice parse less model
    text (bytes of every file it includes, counted)."""
    subset = models.subset_library("tt", USED, tmp_path / "build")
    full = tmp_path / "full_tt.spice"
    full.write_text(f'.lib "{kit.model_lib()}" tt\n')
    r_sub = deck.run(_session(inv_netlist, subset, _points()), tmp_path / "sub")
    r_full = deck.run(_session(inv_netlist, full.resolve(), _points()), tmp_path / "full")
    assert len(r_sub.plots) == len(r_full.plots) == 3
    for a, b in zip(r_sub.plots, r_full.plots):
        assert a.names == b.names
        assert a.data.shape == b.data.shape
        assert np.array_equal(a.data, b.data)
    # the output really switched (not two identical flat lines): rail to rail in each plot
    for p in r_sub.plots:
        y = p["v(out_y)"]
        assert abs(y[0] - y[-1]) > 1.7
    print(f"model load+run: subset {r_sub.seconds:.1f} s, full section {r_full.seconds:.1f} s")
    lib = kit.model_lib()
    sub_bytes = _model_bytes(subset.read_text().splitlines(), subset.parent)
    full_bytes = _model_bytes(models.section_lines(lib, "tt"), lib.parent)
    print(f"model text parsed: subset {sub_bytes} bytes, full section {full_bytes} bytes")
    assert 0 < sub_bytes < full_bytes


def test_rc_models_only_where_used(tmp_path):
    """The R and C models and their 8909-parameter file stay in the subset only for a cell using one
    of their devices (conb_1's poly resistor); the bit-identical test above runs without them."""
    fets = models.subset_library("tt", USED, tmp_path).read_text()
    res = models.subset_library("tt", USED | {"sky130_fd_pr__res_generic_po"}, tmp_path).read_text()
    assert "parameters/typical.spice" not in fets and "r+c.model.spice" not in fets
    assert "parameters/typical.spice" in res and "sky130_fd_pr__model__r+c.model.spice" in res


def test_good_session_returns_one_plot_per_point(inv_netlist, tmp_path):
    subset = models.subset_library("tt", USED, tmp_path / "build")
    pts = _points()
    res = deck.run(_session(inv_netlist, subset, pts), tmp_path)
    assert len(res.plots) == len(pts)
    # plot k belongs to point k: its stop time is that point's tstop
    for p, pt in zip(res.plots, pts):
        assert p["time"][-1] == pytest.approx(pt.tstop, rel=1e-9)


def _broken_points():
    pts = _points()
    pts[1].tmax = 0.0   # 'tran 0 ...': ngspice: "TSTEP is invalid, must be greater than zero"
    return pts


def test_failing_point_raises(inv_netlist, tmp_path):
    """ngspice rejects the 2nd point's analysis; run() must raise, not return plots."""
    subset = models.subset_library("tt", USED, tmp_path / "build")
    with pytest.raises(runner.SimulationError) as e:
        deck.run(_session(inv_netlist, subset, _broken_points()), tmp_path)
    assert CELL in str(e.value)
    assert "TSTEP" in str(e.value)


def test_failing_point_is_named(inv_netlist, tmp_path):
    subset = models.subset_library("tt", USED, tmp_path / "build")
    pts = _broken_points()
    with pytest.raises(runner.SimulationError) as e:
        deck.run(_session(inv_netlist, subset, pts), tmp_path)
    assert "point 1 of 3" in str(e.value)
    assert pts[1].label in str(e.value)


def _raw_oc(corner):
    text = kit.liberty_path(kit.DEFAULT_LIB, corner).read_text()[:20000]
    temp = float(re.search(r"operating_conditions\s*\(\"%s\"\)\s*\{[^}]*temperature\s*:\s*([-0-9.]+)" % corner,
                           text).group(1))
    vmap = {k: float(v) for k, v in re.findall(r'voltage_map\("(\w+)",\s*([-0-9.]+)\)', text)}
    return temp, vmap


@pytest.mark.parametrize("corner,temp,vdd", [("tt_025C_1v80", 25, 1.8), ("ss_n40C_1v44", -40, 1.44)])
def test_render_conditions_from_header(inv_netlist, corner, temp, vdd):
    """The deck built by characterize from a corner's header carries that corner's .temp and supplies
    (reference: values read from the raw .lib text)."""
    h = kit.header(kit.DEFAULT_LIB, corner)
    raw_temp, raw_vmap = _raw_oc(corner)
    assert raw_temp == temp
    cp = cell_ports(CELL, inv_netlist, h)
    assert cp.inputs == ["A"] and cp.outputs == ["Y"] and sorted(cp.pg_pins) == PG
    s = session(Context(cp, h, inv_netlist, "plain", Path(".")), _points())
    text = deck.render(s)
    assert re.search(rf"^\.temp {temp}\s*$", text, re.MULTILINE), text[:600]
    assert s.section == corner[:2]
    for pin in PG:
        m = re.search(rf"^v{pin.lower()} {pin.lower()} 0 (\S+)\s*$", text, re.MULTILINE)
        assert m, pin
        assert float(m.group(1)) == raw_vmap[pin]
    assert float(re.search(r"^vvpwr vpwr 0 (\S+)", text, re.MULTILINE).group(1)) == vdd
    assert float(re.search(r"^vvgnd vgnd 0 (\S+)", text, re.MULTILINE).group(1)) == 0.0
    # the alter lines for each point, and one tran + write per point
    assert text.count("\ntran ") == 3 and text.count("write {raw}") == 3


# --- a tran halted at its last crossing (ngspice `stop when`, sim.deck.Point.stop) -------------------

def _stopped_points():
    """Point 0 and 2 halt once the input ramp is over and the output is past 20% (falling) or 80%
    (rising) of 1.8 V; point 1 between them runs to its tstop."""
    pts = _points()
    pts[0].stop = [("time", "gt", 20e-12 + 100e-12), ("v(out_y)", "lt", 0.36)]
    pts[2].pwl = {"A": _edge(False, ramp=30e-12)}
    pts[2].stop = [("time", "gt", 20e-12 + 30e-12), ("v(out_y)", "gt", 1.44)]
    return pts


def _first_held(plot, stop) -> int:
    """Index of the first time point of a plot where every condition holds."""
    ops = {"gt": np.greater, "lt": np.less}
    held = np.all([ops[op](plot[vec], value) for vec, op, value in stop], axis=0)
    return int(np.flatnonzero(held)[0])


def test_stopped_tran_is_written_whole_and_the_next_runs_to_tstop(inv_netlist, tmp_path):
    """The runner takes a deck with halted trans (no error line, the plot count right): each halted
    plot ends at the first accepted time point where both conditions hold, and holds every time point
    of the full run up to there (reference: the same points without stop conditions); the point
    between them runs to its tstop as in the full run, so `delete all` cleared the breakpoint."""
    subset = models.subset_library("tt", USED, tmp_path / "build")
    pts = _stopped_points()
    text = deck.render(_session(inv_netlist, subset, pts))
    assert text.count("\nstop when ") == 2 and text.count("\ndelete all") == 2
    res = deck.run(_session(inv_netlist, subset, pts), tmp_path / "stopped")
    full_pts = _stopped_points()
    for p in full_pts:
        p.stop = []
    full = deck.run(_session(inv_netlist, subset, full_pts), tmp_path / "full")
    assert len(res.plots) == len(full.plots) == 3
    assert res.log.read_text().count("tran simulation interrupted") == 2
    for k in (0, 2):
        halted, whole = res.plots[k], full.plots[k]
        n = _first_held(whole, pts[k].stop) + 1
        assert halted.data.shape[0] == n < whole.data.shape[0]
        assert _first_held(halted, pts[k].stop) == n - 1
        # the same waveform up to the halt, bit for bit here: ngspice makes the time condition a breakpoint
        # (sim.deck.stop_command), which at other ramp ends moves that time point by an ulp
        # (tests/test_timestep.py)
        assert np.array_equal(halted.data, whole.data[:n])
    assert res.plots[1]["time"][-1] == pytest.approx(pts[1].tstop, rel=1e-9)
    assert np.array_equal(res.plots[1].data, full.plots[1].data)


def test_failing_point_after_a_halt_is_named(inv_netlist, tmp_path):
    """A halted tran does not hide a later failure: ngspice rejects point 1, the runner names it."""
    subset = models.subset_library("tt", USED, tmp_path / "build")
    pts = _stopped_points()
    pts[1].tmax = 0.0
    with pytest.raises(runner.SimulationError) as e:
        deck.run(_session(inv_netlist, subset, pts), tmp_path)
    assert "point 1 of 3" in str(e.value) and pts[1].label in str(e.value) and "TSTEP" in str(e.value)


def test_breakpoint_carried_to_the_next_point_is_an_error(inv_netlist, tmp_path):
    """Without `delete all` (removed from a copy of the deck) the first point's breakpoint halts the
    second, which has no stop of its own: deck.check_ends names that point; the runner alone, which
    sees the right number of plots, would not."""
    subset = models.subset_library("tt", USED, tmp_path / "build")
    pts = _stopped_points()
    s = _session(inv_netlist, subset, pts)
    text = deck.render(s).replace("\ndelete all", "")
    res = runner.run(text, tmp_path, "carried", [p.label for p in pts], CELL)
    assert len(res.plots) == 3
    with pytest.raises(runner.SimulationError, match="point 1: inv fall 20fF"):
        deck.check_ends(pts, res.plots, CELL, res.log)
    deck.check_ends(pts, deck.run(s, tmp_path / "kept").plots, CELL, res.log)


# --- ngspice's own peak memory (sim.runner.measured, the launcher) ----------------------------------

MB = 2**20
ALLOC = "b = bytearray({n} * 2**20)\nfor i in range(0, len(b), 4096):\n    b[i] = 1\n"   # every page touched


def _launched_peak(code: str, tmp_path: Path) -> float:
    """The launcher's figure for `python -c code` (bytes)."""
    peak = tmp_path / "child.peak"
    proc = runner.measured([sys.executable, "-c", code], peak)
    assert proc.wait() == 0
    return runner.read_peak(peak, "a test child")


def test_peak_is_the_childs_own_not_this_processs(tmp_path):
    """This process holds 200 MB; a child (python -c) allocates 40 MB.  The launcher's figure less a
    bare python -c's (measured the same way) is the child's 40 MB (within 10%), far below this
    process's peak.  Read from here as stats.json read it before (os.wait4 on a direct child, which
    RUSAGE_CHILDREN also holds), the same child reads at least this process's 200 MB."""
    parent = bytearray(200 * MB)
    for i in range(0, len(parent), 4096):
        parent[i] = 1
    own = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss * 1024
    base = _launched_peak("pass", tmp_path)
    child = _launched_peak(ALLOC.format(n=40), tmp_path)
    assert 0.9 * 40 * MB <= child - base <= 1.1 * 40 * MB, (child / MB, base / MB)
    assert child < own / 2
    direct = subprocess.Popen([sys.executable, "-c", ALLOC.format(n=40)])
    _, status, usage = os.wait4(direct.pid, 0)
    direct.returncode = os.waitstatus_to_exitcode(status)
    assert usage.ru_maxrss * 1024 >= 200 * MB, "os.wait4 from this process no longer reads the parent's peak"
    del parent


@pytest.mark.parametrize("small, large", [(10, 50), (50, 10)], ids=["larger-second", "larger-first"])
def test_launcher_figures_follow_the_child(tmp_path, small, large):
    """Two children of unequal size, in both orders: each figure is its own child's (the larger reads
    the larger), not the largest so far."""
    a, b = _launched_peak(ALLOC.format(n=small), tmp_path), _launched_peak(ALLOC.format(n=large), tmp_path)
    assert (a < b) == (small < large) and abs(abs(b - a) - abs(large - small) * MB) < 0.1 * abs(large - small) * MB


def test_launcher_passes_the_exit_code_and_kills_on_terminate(tmp_path):
    """The launcher exits as its command did; terminate() (the runner's hang guard) kills the command
    (SIGKILL: 128 + 9) and the peak is still written."""
    peak = tmp_path / "p.peak"
    assert runner.measured([sys.executable, "-c", "raise SystemExit(3)"], peak).wait() == 3
    proc = runner.measured([sys.executable, "-c", "import time; print('ready', flush=True); time.sleep(60)"],
                           peak, stdout=subprocess.PIPE, text=True)
    assert proc.stdout.readline() == "ready\n"
    proc.terminate()
    assert proc.wait() == 128 + 9
    assert runner.read_peak(peak, "a test child") > 0


def test_launcher_refusals_name_what_is_missing(tmp_path):
    """A command not on PATH, and a peak file the launcher did not write: errors naming each."""
    with pytest.raises(runner.SimulationError, match="nosuch-ngspice not found on PATH"):
        runner.measured(["nosuch-ngspice", "-b", "x.sp"], tmp_path / "x.peak")
    with pytest.raises(runner.SimulationError, match=re.escape(str(tmp_path / "none.peak"))):
        runner.read_peak(tmp_path / "none.peak", "a test child")
    (tmp_path / "bad.peak").write_text("12 MB\n")
    with pytest.raises(runner.SimulationError, match="bad.peak"):
        runner.read_peak(tmp_path / "bad.peak", "a test child")


@pytest.mark.parametrize("peaks", [(3e8, 1e8), (1e8, 3e8)], ids=["larger-first", "larger-second"])
def test_session_peaks_keep_the_largest(monkeypatch, tmp_path, peaks):
    """characterize.runner.simulate over two sessions of unequal own ngspice peaks, both orders: Stats
    holds the larger (the smaller, or the last, in its place fails an order)."""
    runs = iter(peaks)
    monkeypatch.setattr(crunner, "session", lambda ctx, points: SimpleNamespace())
    monkeypatch.setattr(deck, "run", lambda s, workdir, name, progress=None:
                        SimpleNamespace(plots=[], seconds=0.0, peak_rss=next(runs)))
    kind = SimpleNamespace(stimulus=lambda ctx, spec: spec)
    ctx = SimpleNamespace(workdir=tmp_path, log=lambda m: None, cell="c", netlist_kind="rc")
    stats = crunner.Stats()
    for name in ("one", "two"):
        crunner.simulate(ctx, kind, [], name, stats)
    assert stats.peak_rss_ngspice == 3e8 and stats.sessions == 2


def test_a_deck_run_reports_ngspice_s_own_peak(inv_netlist, tmp_path):
    """A real session: the Result's peak is ngspice's (at least a bare process's few MB, below this
    test process's peak: the pytest process with the kit's Liberty read is far larger than ngspice
    on one inverter)."""
    subset = models.subset_library("tt", USED, tmp_path / "build")
    res = deck.run(_session(inv_netlist, subset, _stopped_points()), tmp_path)
    own = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss * 1024
    assert 5 * MB < res.peak_rss < own, (res.peak_rss / MB, own / MB)
