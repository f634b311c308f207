"""Reports: shared formatting, accuracy against the shipped tables, the one list of unmet figures."""
