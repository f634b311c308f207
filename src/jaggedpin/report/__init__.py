"""Reports: shared formatting, accuracy against the shipped tables, the bounds and the one gate (bounds.judge), the one list of unmet figures and what is not built yet."""
