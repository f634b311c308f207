"""The logical-effort study: tau, p_inv, g and p per pin from ngspice chains (fit), the held-out
checks, the model file and its playback, the reports (report), and the gate the tests judge them by
(gates)."""
from .fit import (CELLS, HOLDOUT_F, PLAYBACK_F, TOLERANCE_PCT, TRAIN_F, EffortError, bottom_nmos,
                  read_model, textbook)
from .gates import holdout_id, holdout_verdicts
from .report import CSV_COLUMNS, default_cells, run

__all__ = ["CELLS", "CSV_COLUMNS", "EffortError", "HOLDOUT_F", "PLAYBACK_F", "TOLERANCE_PCT", "TRAIN_F",
           "bottom_nmos", "default_cells", "holdout_id", "holdout_verdicts", "read_model", "run", "textbook"]
