"""The library report's bookkeeping of cells per netlist kind (report.library), on a hand-made table:
which cells each kind's merged library holds, and which failures GAPS.md must list."""
from __future__ import annotations

import pandas as pd

from jaggedpin import kit
from jaggedpin.report import library


def test_cells_per_kind_and_failures_not_listed():
    """lpflow_lsbuf_lh_isowell_4 fails from the kit's netlist only (a row of GAPS.md): its rc model
    belongs in the rc library and its rc kind is no failure; macro_sparecell fails in both kinds,
    both rows of GAPS.md; nand2_1 was not run (no row: reported); a sequential cell is refused."""
    df = pd.DataFrame([
        {"cell": "inv_1", "status": "ok"},
        {"cell": "lpflow_lsbuf_lh_isowell_4", "status": "rc ok/plain failed"},
        {"cell": "macro_sparecell", "status": "rc failed/plain failed"},
        {"cell": "nand2_1", "status": "rc not run/plain not run"},
        {"cell": "dfrtp_1", "status": "refused: sequential (ff), a later issue"},
    ])
    assert library.characterised(df, "rc") == ["inv_1", "lpflow_lsbuf_lh_isowell_4"]
    assert library.characterised(df, "plain") == ["inv_1"]
    assert library.not_listed(df, kit.DEFAULT_LIB, kit.DEFAULT_CORNER, ["rc", "plain"]) == ["nand2_1 rc", "nand2_1 plain"]
