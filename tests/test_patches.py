"""Code faults: each patch of tests/faults/ applied to a copy of src/, which then characterises
mux2i_1 (rc, hd tt) afresh and plays its own Liberty back at the off-grid points, as make's per-cell
targets do (`jaggedpin characterize`, `jaggedpin verify`, run from the copy).  The gates judge what
the copy wrote: the off-grid playback per arc and table (direct ngspice at points no table saw) and
the median per output edge against the kit's tables (report.written.judge_cells).

Each fault must fail the gate of the arc and table it names, by a figure outside the bound (an
error past 5%, or a point where ngspice shows the other output edge than the file claims), with
both of the copy's runs exiting 0 (a crash or a simulator error is no catch), and leave every
off-grid gate it does not name passing.  One it does not catch FAILs unless GAPS.md lists it under
fault/patch/<name>/<gate> with its measured move (plant.listed).  The control is the
same run on a copy with no patch, which every gate must pass; and every patch, applied and then
reversed, gives back that same tree, so what moves a gate is the patch.  The list of faults is the
fixed set of files in tests/faults/ (FAULTS below names each with what it must fail).

mux2i_1: its A0->Y default group has cell_rise 1.9 to 6.4 times cell_fall over the whole grid
(measured, make at 2026-12-17), so rise and fall swapped moves every point; A0 and A1 each have two
side states whose delays differ (the group `when (A1&!S)` is the default's slowest state, `when
(!A1&!S)` up to 37% faster on cell_rise), so the fastest state in the default group shows.
"""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from jaggedpin import kit
from jaggedpin.check import playback
from jaggedpin.errors import JaggedpinError
from jaggedpin.netlist import netlist_path
from jaggedpin.report import bounds, written

import plant
from conftest import make_libs

LIB, CORNER, KIND = kit.DEFAULT_LIB, kit.DEFAULT_CORNER, "rc"
CELL = f"{LIB}__mux2i_1"
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
ARCS = ("A0->Y/negative_unate", "A1->Y/negative_unate", "S->Y/negative_unate", "S->Y/positive_unate")


def _same(*gates: str) -> dict[str, str]:
    return {g: g for g in gates}


# name: the off-grid gates (report.gaps.GATE_FORMS, "offgrid/<arc>/<sense>/<table>") it must fail, each
# with the control's gate that must pass on the same arc and table
FAULTS = {
    "cell_rise_fall_swapped": _same("offgrid/A0->Y/negative_unate/cell_rise", "offgrid/A0->Y/negative_unate/cell_fall"),
    "time_values_x1000": _same(*(f"offgrid/{a}/{t}" for a in ARCS for t in TABLES)),
    "timing_sense_inverted": {f"offgrid/A0->Y/positive_unate/{t}": f"offgrid/A0->Y/negative_unate/{t}" for t in TABLES},
    # the two groups of two side states each; S's groups (one state each) are not moved
    "default_group_fastest_state": _same(*(f"offgrid/{a}/{t}" for a in ARCS[:2] for t in TABLES)),
}
CONTROL = "no patch"
# runs the copy's CLI, first saying which jaggedpin it imported
SCRIPT = ("import sys, jaggedpin; print('jaggedpin from', jaggedpin.__file__, flush=True); "
          "from jaggedpin.cli import main; sys.exit(main(sys.argv[1:]))")


def _run(name: str, work: Path, netlist: Path) -> dict:
    """One copy of src/ (patched unless name is CONTROL) characterising and playing back the cell in a
    build folder of its own (the cell's netlist copied in: extraction is not under test)."""
    dest = plant.copy_src(work / name.replace(" ", "_"))
    touched = [] if name == CONTROL else plant.apply_patch(plant.patch_files()[name], dest)
    build = dest / "build"
    net = netlist_path(CELL, KIND, build, LIB)
    net.parent.mkdir(parents=True)
    shutil.copy(netlist, net)
    env = {**os.environ, "PYTHONPATH": str(dest / "src"), "JAGGEDPIN_BUILD": str(build), "TMPDIR": "/tmp"}
    steps = {}
    for step in ("characterize", "verify"):
        res = subprocess.run([sys.executable, "-c", SCRIPT, "--build", str(build), step, CELL, "--netlist", KIND],
                             cwd=dest, env=env, capture_output=True, text=True)
        (dest / f"{step}.log").write_text(res.stdout + res.stderr)
        steps[step] = (res.returncode, res.stdout.splitlines()[:1], (res.stdout + res.stderr).strip().splitlines()[-3:])
        if res.returncode:
            break
    return {"name": name, "dest": dest, "build": build, "touched": touched, "steps": steps}


@pytest.fixture(scope="session")
def runs(tmp_path_factory):
    """The control and every patched copy, run side by side (one worker per core, at most one per run)."""
    made = make_libs(LIB, CORNER, [CELL], (KIND,))
    netlist = netlist_path(CELL, KIND, made.build, LIB)
    work = tmp_path_factory.mktemp("patches")
    names = [CONTROL, *FAULTS]
    with ThreadPoolExecutor(max_workers=max(1, min(len(names), len(os.sched_getaffinity(0))))) as pool:
        done = list(pool.map(lambda n: _run(n, work, netlist), names))
    return {r["name"]: r for r in done}


def _ran(run: dict) -> None:
    """Both steps of the copy exited 0, and it ran the copy's own code."""
    for step, (code, first, tail) in run["steps"].items():
        assert code == 0, f"{run['name']}: jaggedpin {step} exited {code}: {tail}"
        assert first and Path(first[0].split()[-1]).resolve().is_relative_to(run["dest"].resolve()), \
            f"{run['name']}: {step} did not run the copy's code ({first})"
    assert set(run["steps"]) == {"characterize", "verify"}, run["steps"]


def _verdicts(run: dict) -> tuple[dict[str, bounds.Verdict], str]:
    """The copy's model judged by every gate (report.written.judge_cells), by gate name; where the
    comparison with the kit's tables refuses the model (a group the kit has no counterpart for), the
    off-grid gates alone and the comparison's message."""
    try:
        vs, refused = written.judge_cells([CELL], LIB, CORNER, [KIND], run["build"], median=False), ""
    except JaggedpinError as e:
        rows = playback.read_offgrid([CELL], LIB, CORNER, KIND, run["build"])
        vs, refused = playback.offgrid_verdicts(rows, CORNER, KIND), str(e)
    return {v.gate: v for v in vs}, refused


@pytest.fixture(scope="session")
def control(runs):
    run = runs[CONTROL]
    _ran(run)
    vs, refused = _verdicts(run)
    return vs, refused


def test_control_passes_every_gate(control, summary):
    """The copy with no patch: every gate of mux2i_1 rc passes (or its model is left out, GAPS.md), and
    the comparison with the kit's tables runs."""
    vs, refused = control
    bad = [f"{g}: {v.status} {v.figure_text}" for g, v in vs.items() if not v.ok]
    summary("code faults: the control (a copy of src/ with no patch), mux2i_1 rc", f"{len(vs)} gates, "
            f"{len(bad)} FAIL", "0 FAIL", not bad and not refused)
    assert not refused and not bad, (refused, bad)
    assert any(g.startswith("accuracy/") for g in vs) and any(g.startswith("offgrid/") for g in vs)


def test_patches_reverse_to_the_same_tree(tmp_path):
    """Each patch applies to a copy of src/ and, reversed, gives back the same files; it touches only
    the characterisation and the writer, never a gate (check/, report/), so the gates that judge it are
    the product's own."""
    assert sorted(plant.patch_files()) == sorted(FAULTS)
    for name, patch in plant.patch_files().items():
        dest = plant.copy_src(tmp_path / name)
        touched = plant.apply_patch(patch, dest)
        assert touched and plant.same_tree(dest / "src", plant.ROOT / "src") == touched
        assert all(not t.startswith(("src/jaggedpin/check/", "src/jaggedpin/report/")) for t in touched), touched
        plant.apply_patch(patch, dest, reverse=True)
        assert plant.same_tree(dest / "src", plant.ROOT / "src") == []


def test_a_patch_must_declare_itself(tmp_path):
    """A patch file that does not open by saying it is a deliberate test bug is refused, as is one that
    does not apply; neither is a pass."""
    body = plant.patch_files()["cell_rise_fall_swapped"].read_text().split("\n\n", 1)[1]
    (tmp_path / "quiet.patch").write_text(body)
    with pytest.raises(plant.FaultError, match="does not open with"):
        plant.apply_patch(tmp_path / "quiet.patch", plant.copy_src(tmp_path / "a"))
    (tmp_path / "stale.patch").write_text(plant.DECLARATION + "\n\n" + body.replace("side_states=a.side_states)",
                                                                                   "side_states=a.elsewhere)"))
    with pytest.raises(plant.FaultError, match="does not apply"):
        plant.apply_patch(tmp_path / "stale.patch", plant.copy_src(tmp_path / "b"))


def _caught_by_value(v: bounds.Verdict) -> bool:
    """Failed by a figure past its bound: a finite error, or (infinite) a point where ngspice shows the
    other output edge than the file claims; not a failed measurement or simulation."""
    if not v.ok and np.isfinite(v.figure):
        return v.figure > v.bound.value
    return not v.ok and "ngspice: the output" in v.detail and "says it" in v.detail


def _judge_patch(name: str, runs, control, gate, summary) -> None:
    run = runs[name]
    _ran(run)
    good, _ = control
    vs, refused = _verdicts(run)
    named = FAULTS[name]
    missing = sorted(set(named) - set(vs))
    assert not missing, f"{name}: the run judged no gate {missing} (judged: {sorted(vs)})"
    out = []
    for g in sorted(named):
        v, before = vs[g], good.get(named[g])
        ok = _caught_by_value(v) and before is not None and before.ok
        control_text = (f"{named[g] if named[g] != g else ''} {before.figure_text}".strip() if before is not None
                        else f"no gate {named[g]} in the control")
        out.append(plant.listed(bounds.Verdict(f"fault/patch/{name}/{g}", f"code fault {name}: mux2i_1 rc {g}", v.figure,
                                  bounds.Bound(v.bound.value, v.bound.unit, below=False), "pass" if ok else "FAIL",
                                  message="" if ok else f"{name}: {g} not caught by a figure past its bound "
                                                        f"({v.status} {v.figure_text}; control {control_text})",
                                  detail=f"{v.detail or v.status}; control {control_text}")))
    # the off-grid gates it does not name pass (the fault moves its own arcs); the accuracy gates (a
    # median over the whole cell) and the comparison are reported
    stray = sorted(g for g, v in vs.items() if not v.ok and g not in named and g.startswith("offgrid/"))
    others = sorted(g for g, v in vs.items() if not v.ok and g not in named and not g.startswith("offgrid/"))
    summary(f"code fault {name}: off-grid gates it does not name", f"{len(stray)} FAIL", "0 FAIL", not stray)
    summary(f"code fault {name}: other gates", ", ".join(f"{g} FAIL {vs[g].figure_text}" for g in others) or "none failed",
            "reported", True)
    if refused:
        summary(f"code fault {name}: the comparison with the kit's tables", refused, "reported", True)
    assert not stray, f"{name}: off-grid gates it does not name fail: {stray}"
    gate(out)


def test_fault_patch_cell_rise_fall_swapped(runs, control, gate, summary):
    """cell_rise and cell_fall written swapped on mux2i_1's A0->Y default group: its off-grid gates of
    cell_rise and cell_fall fail (the two differ 1.9x to 6.4x over the grid)."""
    _judge_patch("cell_rise_fall_swapped", runs, control, gate, summary)


def test_fault_patch_time_values_x1000(runs, control, gate, summary):
    """Every time value written 1000x against the header's time_unit: every off-grid gate of every arc
    and table fails."""
    _judge_patch("time_values_x1000", runs, control, gate, summary)


def test_fault_patch_timing_sense_inverted(runs, control, gate, summary):
    """A0->Y's default group written positive_unate: at each of its points ngspice shows the output
    falling where the file says it rises (and the other way round), on all four tables."""
    _judge_patch("timing_sense_inverted", runs, control, gate, summary)


def test_fault_patch_default_group_fastest_state(runs, control, gate, summary):
    """The default groups of A0 and A1 hold their fastest side state: each of their four tables falls
    short of ngspice's slowest state at the off-grid points by more than 5%; S's groups, one state
    each, are not moved."""
    _judge_patch("default_group_fastest_state", runs, control, gate, summary)
