"""studies/drive: the output stage read from the kit's netlist, and the per-device scale.

References: the kit's inv_1 and nand2_1 netlists read by hand (an hvt pfet pulls Y up, an nfet
pulls it down), and a small frame whose medians and percentiles are computed by hand.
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
