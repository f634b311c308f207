"""The logical-effort study: tau, p_inv, g and p per pin from ngspice chains (fit), the held-out
checks, the model file and its playback, the planted stack fault, and the reports (report)."""
from .fit import (CELLS, HOLDOUT_F, PLAYBACK_F, TOLERANCE_PCT, TRAIN_F, EffortError, bottom_nmos,
                  read_model, textbook)
from .report import CSV_COLUMNS, default_cells, run

__all__ = ["CELLS", "CSV_COLUMNS", "EffortError", "HOLDOUT_F", "PLAYBACK_F", "TOLERANCE_PCT", "TRAIN_F",
           "bottom_nmos", "default_cells", "read_model", "run", "textbook"]
