"""Liberty out: the writer and the merge."""
