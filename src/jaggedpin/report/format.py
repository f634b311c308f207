"""Shared formatting of the committed reports (Markdown tables, atomic CSV writes)."""
from __future__ import annotations

import time
from pathlib import Path

import pandas as pd
from ..files import write_atomic


def md_table(df: pd.DataFrame, floatfmt: str = "{:.1f}") -> str:
    cols = list(df.columns)
    lines = ["| " + " | ".join(cols) + " |", "|" + "---|" * len(cols)]
    for _, r in df.iterrows():
        lines.append("| " + " | ".join(floatfmt.format(v) if isinstance(v, float) else str(v) for v in r) + " |")
    return "\n".join(lines)


def atomic_csv(df: pd.DataFrame, path: Path, float_format: str = "%.3f") -> None:
    """Write a CSV so a concurrent reader never sees half of it."""
    write_atomic(Path(path), df.to_csv(index=False, float_format=float_format))


def short(cell: str) -> str:
    """sky130_fd_sc_hd__inv_1 -> inv_1"""
    return cell.split("__")[-1]


def run_date() -> str:
    """Today's date (UTC), for a report to name the run that made its figures."""
    return time.strftime("%Y-%m-%d", time.gmtime())
