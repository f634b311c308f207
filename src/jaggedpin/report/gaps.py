"""The one list of figures jaggedpin does not yet meet: GAPS.md at the repository's root.

Each row: an id (what a check looks it up by), the figure, its bound, the measured value, the
measured reason, and the issue or test that owns it.  A check that finds a figure over its bound
passes only if the figure has a row here, and only while the figure is no worse than the row's
measured value (a ceiling, with the margin the preamble states: report.bounds.judge); a row whose
figure is met again must be removed (the check that measures it says so).  Rows of what is not built
yet (cells, timing types, groups, corners, planted faults) and of cells a run could not characterise
carry a status instead of a number.  CI prints the list at the end of every run, and `make release`
refuses while it holds a row.  Nothing else may be skipped, xfailed or loosened.
"""
from __future__ import annotations

import functools
import os
import re
from dataclasses import dataclass
from pathlib import Path

from ..errors import JaggedpinError

ROOT = Path(__file__).resolve().parents[3]
# JAGGEDPIN_GAPS: another copy of the list to judge by (the check: every measured value
# lowered by one point, `jaggedpin gaps --lowered 1`, must fail every gapped figure)
GAPS = Path(os.environ.get("JAGGEDPIN_GAPS") or ROOT / "GAPS.md")
COLUMNS = ("id", "figure", "bound", "measured", "reason", "owner")
# rows whose measured column is a status, by the first part of their id; every other row's measured
# column opens with a number and its unit ("24.2%", "7.2% = 0.87 ps", "5.6% (chain 3 fall, +5.6%)")
STATUS = {"characterise": "failed", "notbuilt": "not built"}
UNITS = ("%", "ps", "fF")
_NUMBER = re.compile(r"^\s*([-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)\s*(" + "|".join(map(re.escape, UNITS)) + r")(?=\W|$)")
_CELL = re.compile(r"(?<!\\)\|")      # a table cell's border: a | not escaped as \|
_MARGIN = re.compile(r"^Margin:\s*([0-9.]+) points?\b", re.MULTILINE)


class GapsError(JaggedpinError):
    """GAPS.md cannot be read (a row with the wrong number of cells, a duplicate id)."""


@dataclass(frozen=True)
class Gap:
    id: str
    figure: str
    bound: str
    measured: str
    reason: str
    owner: str


def read(path: Path = GAPS) -> list[Gap]:
    """Every row of the table in GAPS.md (the first Markdown table whose header is COLUMNS).  Every
    gate reads the list, so a text already parsed is not parsed again."""
    if not Path(path).is_file():
        raise GapsError(f"no list of unmet figures at {path}")
    return list(_parse(Path(path).read_text(), str(path)))


@functools.lru_cache(maxsize=8)
def _parse(text: str, path: str) -> tuple[Gap, ...]:
    rows, in_table = [], False
    for n, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if not s.startswith("|"):
            if in_table:
                break
            continue
        cells = [c.strip() for c in _CELL.split(s[1:-1] if s.endswith("|") else s[1:])]
        if not in_table:
            if tuple(c.lower() for c in cells) == COLUMNS:
                in_table = True
            continue
        if set(s) <= set("|-: "):
            continue
        if len(cells) != len(COLUMNS):
            raise GapsError(f"{path}:{n}: {len(cells)} cells, expected {len(COLUMNS)} ({', '.join(COLUMNS)})")
        rows.append(Gap(*(c.replace("\\|", "|") for c in cells)))
    ids = [g.id for g in rows]
    dup = sorted({i for i in ids if ids.count(i) > 1})
    if dup:
        raise GapsError(f"{path}: duplicate ids {dup}")
    for g in rows:       # every measured value readable: a number with its unit, or the row's status
        measured_value(g, Path(path))
    return tuple(rows)


def status_of(gap: Gap) -> str | None:
    """The status a row of that kind must carry (characterise: failed, notbuilt: not built), or None
    for a figure row."""
    return STATUS.get(gap.id.split("/", 1)[0])


def measured_value(gap: Gap, path: Path = GAPS) -> tuple[float, str] | None:
    """A figure row's measured value and unit (its ceiling); None for a status row.  A value that
    cannot be read is an error naming the row."""
    status = status_of(gap)
    if status is not None:
        if gap.measured != status:
            raise GapsError(f"{path}: row {gap.id}: measured {gap.measured!r}, expected the status {status!r}")
        return None
    m = _NUMBER.match(gap.measured)
    if not m:
        raise GapsError(f"{path}: row {gap.id}: measured {gap.measured!r} does not open with a number and "
                        f"a unit ({', '.join(UNITS)})")
    return float(m.group(1)), m.group(2)


def margin(path: Path = GAPS) -> float:
    """How far a figure may exceed its row's measured value before it fails, in the rows' units
    (points of percent): the preamble's `Margin: X points` line."""
    if not Path(path).is_file():
        raise GapsError(f"no list of unmet figures at {path}")
    m = _MARGIN.search(Path(path).read_text().split("\n|", 1)[0])
    if not m:
        raise GapsError(f"{path}: the preamble states no margin (a line 'Margin: X points ...')")
    return float(m.group(1))


def find(gap_id: str, path: Path = GAPS) -> Gap | None:
    return next((g for g in read(path) if g.id == gap_id), None)


def lowered(points: float, path: Path = GAPS) -> str:
    """GAPS.md's text with every figure row's measured value lowered by `points` (status rows as they
    are): judged by it, every figure that sits on its row must fail."""
    out = []
    for line in Path(path).read_text().splitlines():
        cells = _CELL.split(line)
        if line.startswith("|") and len(cells) == len(COLUMNS) + 2:
            g = Gap(*(c.strip() for c in cells[1:-1]))
            m = _NUMBER.match(g.measured) if g.id != "id" and status_of(g) is None else None
            if m:
                cells[4] = f" {float(m.group(1)) - points:g}{g.measured[m.end(1):]} "
                line = "|".join(cells)
        out.append(line)
    return "\n".join(out) + "\n"


def text(path: Path = GAPS) -> str:
    """The list as CI prints it."""
    gaps = read(path)
    if not gaps:
        return "Figures not yet met (GAPS.md): none."
    w = [max(len(getattr(g, c)) for g in gaps + [Gap(*COLUMNS)]) for c in ("id", "bound", "measured")]
    lines = [f"Figures not yet met (GAPS.md): {len(gaps)}; no release while this list holds a row."]
    for g in gaps:
        lines.append(f"  {g.id:{w[0]}}  bound {g.bound:{w[1]}}  measured {g.measured:{w[2]}}  {g.reason}  [{g.owner}]")
    return "\n".join(lines)


def main() -> int:
    """`python -m jaggedpin.report.gaps [--release]`: print the list; with --release, exit 1 if it holds a row."""
    import sys
    print(text())
    if "--release" in sys.argv[1:] and read():
        print("release refused: GAPS.md holds figures not yet met", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
