"""Characterise a cell: ports and pin roles, logic (DC states), grids, the runner generic over the
measurement kinds (arcs/), and one cell end to end (cell.characterize_cell)."""
