"""studies/drive: the output stage read from the kit's netlist, and the per-device scale.

References: the kit's inv_1 and nand2_1 netlists as their text reads (an hvt pfet pulls Y up, an nfet
pulls it down), and a small frame whose medians and percentiles each test's docstring works out.
"""
from __future__ import annotations

import pandas as pd
import pytest

from jaggedpin.netlist import plain_netlist
from jaggedpin.studies import drive


@pytest.mark.parametrize("cell", ["inv_1", "nand2_1"])
def test_output_stage_from_the_netlist(tmp_path, cell):
    p = tmp_path / f"{cell}.spice"
    p.write_text(plain_netlist(f"sky130_fd_sc_hd__{cell}"))
    assert drive.output_stage(p, "Y", "rise") == "pfet_01v8_hvt"
    assert drive.output_stage(p, "Y", "fall") == "nfet_01v8"
    assert drive.output_stage(p, "A", "rise") == "none"


def test_scale_per_device_is_the_median_ratio():
    df = pd.DataFrame({"netlist": ["rc"] * 5, "edge": ["rise"] * 5, "stage": ["pfet_01v8_hvt"] * 5,
                       "cell": ["a", "a", "b", "c", "d"], "ratio": [1.0, 1.1, 1.2, 1.3, 1.4]})
    s = drive.scale_per_device(df).iloc[0]
    assert (s.arcs, s.cells) == (5, 4)
    assert s.median_ratio == pytest.approx(1.2)
    assert s.p10 == pytest.approx(1.04) and s.p90 == pytest.approx(1.36)


def _points():
    """Two cells, one stage: cell a's points are 1.2x the shipped, cell b's 1.1x and 1.3x."""
    return pd.DataFrame({"netlist": ["rc"] * 4, "edge": ["rise"] * 4, "stage": ["pfet_01v8_hvt"] * 4,
                         "cell": ["a", "a", "b", "b"], "ours": [1.2, 2.4, 1.1, 2.6],
                         "shipped": [1.0, 2.0, 1.0, 2.0], "err_pct": [20.0, 20.0, 10.0, 30.0]})


def test_edge_bias_of_two_cells():
    """Cell medians: a +20, b +20 -> library signed median 20, every cell slower."""
    b = drive.edge_bias(_points()).iloc[0]
    assert (b.cells, b.signed_median_pct, b.abs_median_pct, b.cells_slower_pct) == (2, 20.0, 20.0, 100.0)


def test_one_scale_per_device_of_two_cells():
    """Ratios 1.2, 1.2, 1.1, 1.3: the scale is their median, 1.2; divided by it, cell a is exact and
    cell b is off by -8.33% and +8.33% (median |error| 8.33%); the library median of (0, 8.33) 4.17%."""
    sc = drive.device_scale(_points())
    assert sc.iloc[0].scale == pytest.approx(1.2)
    e = drive.scaled_errors(_points(), sc).iloc[0]
    assert e.median_abs_measured_pct == pytest.approx(20.0)
    assert e.median_abs_scaled_pct == pytest.approx(100 / 24)
    assert (e.within_bound_measured, e.within_bound_scaled) == (0, 2)
