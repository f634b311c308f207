"""Liberty <-> the typed cell model: the one writer, the reader (ours and the kit's), the merge."""
