"""Shared formatting of the committed reports (Markdown tables, atomic CSV writes)."""
from __future__ import annotations

import os
import time
from pathlib import Path

import pandas as pd


def md_table(df: pd.DataFrame, floatfmt: str = "{:.1f}") -> str:
    cols = list(df.columns)
    lines = ["| " + " | ".join(cols) + " |", "|" + "---|" * len(cols)]
    for _, r in df.iterrows():
        lines.append("| " + " | ".join(floatfmt.format(v) if isinstance(v, float) else str(v) for v in r) + " |")
    return "\n".join(lines)


def atomic_csv(df: pd.DataFrame, path: Path, float_format: str = "%.3f") -> None:
    """Write a CSV so a concurrent reader never sees half of it."""
    path = Path(path)
    tmp = path.with_suffix(f".{os.getpid()}.tmp")
    df.to_csv(tmp, index=False, float_format=float_format)
    tmp.replace(path)


def short(cell: str) -> str:
    """sky130_fd_sc_hd__inv_1 -> inv_1"""
    return cell.split("__")[-1]


def run_date() -> str:
    """Today's date (UTC), for a report to name the run that made its figures."""
    return time.strftime("%Y-%m-%d", time.gmtime())
