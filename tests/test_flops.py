"""Flip-flops (issue 21) against direct transistor-level runs: dfxtp_1's rising_edge and setup and
hold tables as `make offgrid` verified them (the verification stage's clock train and searches,
check.verify.sequential, whose own pieces and planted faults tests/test_verify_sequential.py runs).

References: ngspice on the cell's unreduced netlist under the stage's clock train (its acting edge and
data levels read from the file under test), the corner's shipped index for the constraint tables'
own points; the figures through the off-grid gate (check.playback.offgrid_verdicts).
"""
from __future__ import annotations

import numpy as np
import pandas as pd
import pytest

from jaggedpin import kit
from jaggedpin.arcs import constraint
from jaggedpin.check import playback as verify
from jaggedpin.check.verify import sequential
from jaggedpin.liberty.read import read_models
from jaggedpin.paths import out_dir

from conftest import make_libs

LIB, CORNER = kit.DEFAULT_LIB, kit.DEFAULT_CORNER
FLOP = f"{LIB}__dfxtp_1"
KINDS = ("rc", "plain")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


# --- dfxtp_1 against ngspice --------------------------------------------------------------------

@pytest.fixture(scope="session")
def flop_build():
    """dfxtp_1 (rc, plain) through make (what `make` built is reused)."""
    return make_libs(LIB, CORNER, [FLOP], KINDS).build


def _lib(build, kind):
    return out_dir(build, LIB, CORNER, kind) / f"{FLOP}.lib"


@pytest.fixture(scope="session")
def flop_offgrid(flop_build):
    """The playback of dfxtp_1's own file against its own netlist, per netlist kind, as `make offgrid`
    wrote it (check.playback.verify_cell: its edge groups and its setup and hold groups)."""
    make_libs(LIB, CORNER, [FLOP], KINDS)
    return {k: verify.read_offgrid([FLOP], LIB, CORNER, k, flop_build) for k in KINDS}


@pytest.mark.parametrize("kind", KINDS)
def test_flop_matches_spice_off_grid(flop_offgrid, gate, kind):
    """dfxtp_1's CLK->Q rising_edge tables, interpolated as OpenSTA does, against ngspice at off-grid
    (clock slew, load) points: every table's worst error within 5%, or within its GAPS.md row."""
    rows = flop_offgrid[kind]
    edge = rows[rows.timing_type == "rising_edge"]
    assert set(edge.table) == set(TABLES) and (edge.input_edge == "rise").all()
    held = rows[rows.timing_type != "rising_edge"]
    assert set(zip(held.timing_type, held.table)) == {(g, t) for g in ("setup_rising", "hold_rising")
                                                      for t in ("rise_constraint", "fall_constraint")}
    gate(verify.offgrid_verdicts(rows, CORNER, kind))


@pytest.mark.parametrize("kind", KINDS)
def test_flop_constraint_tables_on_their_own_index(flop_build, flop_offgrid, kind):
    """dfxtp_1's setup and hold tables as characterised (arcs.constraint.refine_tables): each on its own
    index, holding the corner's shipped points, at most AXIS_POINTS per axis; every probe of the
    refinement kept in the cell's points with its two push-outs; and the verification stage
    (check.verify.sequential) judged each table at geometric midpoints of that table's own index,
    CONSTRAINT_POINTS of them with the first and last interval among them, never an index value nor a
    value its probes ran at on that axis."""
    model = read_models(_lib(flop_build, kind))[0]
    shipped = kit.shipped_cell(FLOP, LIB, CORNER)
    rows = flop_offgrid[kind]
    points = pd.read_csv(out_dir(flop_build, LIB, CORNER, kind) / f"{FLOP}.points.csv", low_memory=False)
    probes = points[(points.measurement == "constraint") & (points.role == "probe")]
    assert len(probes) and probes.push_minus.notna().all() and probes.push_plus.notna().all()
    groups = [(p, tg) for p, pin in model.pins.items() for tg in pin.timing if tg.timing_type in sequential.CONSTRAINT_TYPES]
    assert sorted(tg.timing_type for _, tg in groups) == ["hold_rising", "setup_rising"]
    for pin, tg in groups:
        ship = next(t for t in shipped.pins[pin].timing if t.timing_type == tg.timing_type)
        for name, tab in tg.tables.items():
            what = f"{kind} {tg.timing_type} {name}"
            for ours, theirs in ((tab.index_1, ship.tables[name].index_1), (tab.index_2, ship.tables[name].index_2)):
                assert all(np.isclose(ours, x, rtol=1e-6, atol=0).any() for x in theirs), (what, ours, theirs)
                assert len(ours) <= constraint.AXIS_POINTS, what
            held = rows[(rows.timing_type == tg.timing_type) & (rows.table == name)]
            mine = probes[(probes.timing_type == tg.timing_type) & (probes.table == name)]
            for col, index, probe_col, axis_name in (("slew", tab.index_1, "slew", constraint.AXES[0]),
                                                    ("load", tab.index_2, "data_slew", constraint.AXES[1])):
                judged = sequential.judged(index)
                assert np.allclose(sorted(set(held[col])), judged, rtol=1e-6, atol=0), (what, col, judged)
                ran = mine[mine.probe.str.startswith(axis_name)][probe_col]
                seen = np.concatenate([np.asarray(index, float), ran.to_numpy(float)])
                assert not any(np.isclose(seen, v, rtol=1e-6, atol=0).any() for v in judged), (what, col)
