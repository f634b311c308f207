"""The one list of what jaggedpin does not yet meet: GAPS.md at the repository's root.

Two tables.  The figures not yet met (`read`): each row an id (what a check looks it up by), the
figure, its bound, the measured value, the measured reason, and the issue or test that owns it; a
figure over its bound passes only while it is no worse than the row's measured value (a ceiling,
with the margin the preamble states: report.bounds.judge).  No accuracy figure is ever such a row
(ACCURACY_KINDS): a model that misses an accuracy gate is left out of every written library instead,
and stands in the second table, "Left out of the written libraries" (`left_out`): one row per
(library, corner, netlist kind, cell) with every gate it misses, its bound, the measured figure, the
run that measured it and the measured cause.  Rows of what is not built yet, of cells a run could
not characterise and of checks that cannot run on a written library carry a status instead of a
number.  CI prints both at the end of every run, and `make release` refuses while either holds a
row.  Nothing else may be skipped, xfailed or loosened.
"""
from __future__ import annotations

import functools
import re
from dataclasses import dataclass
from pathlib import Path

from ..errors import JaggedpinError

ROOT = Path(__file__).resolve().parents[3]
# the one list every gate judges by; a test that needs another list passes its rows (or a file) itself
GAPS = ROOT / "GAPS.md"
COLUMNS = ("id", "figure", "bound", "measured", "reason", "owner")
# rows whose measured column is a status, by the first part of their id; every other row's measured
# column opens with a number and its unit ("24.2%", "7.2% = 0.87 ps", "5.6% (chain 3 fall, +5.6%)").
# notrun: a check that cannot run on a written library, because the models it needs are left out.
STATUS = {"characterise": "failed", "notbuilt": "not built", "notrun": "not run"}
# ids of accuracy figures (against the kit's tables, against direct ngspice at points no table saw,
# timed paths and a timed design's clock-to-Q): never a row of the figures table
ACCURACY_KINDS = ("accuracy", "offgrid", "ongrid", "pincap", "chains", "pincap-chains", "path", "effort", "constraint")
_CLOCK_TO_Q = re.compile(r"^tools/opensta/.*/clk-to-q-(rise|fall)$")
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


def _table(lines: list[str], first: int, columns: tuple[str, ...], path: str,
           strict: bool) -> list[tuple[int, list[str]]] | None:
    """(line number, cells) of each row of the first Markdown table in lines whose header is columns
    (None when there is none; strict: the first table must be that one, else an error)."""
    rows, found = [], False
    for n, line in enumerate(lines, first):
        s = line.strip()
        if not s.startswith("|"):
            if found:
                break
            continue
        cells = [c.strip() for c in _CELL.split(s[1:-1] if s.endswith("|") else s[1:])]
        if not found:
            if tuple(c.lower() for c in cells) == columns:
                found = True
            elif strict:
                raise GapsError(f"{path}:{n}: a table with columns {cells}, expected {', '.join(columns)}")
            continue
        if set(s) <= set("|-: "):
            continue
        if len(cells) != len(columns):
            raise GapsError(f"{path}:{n}: {len(cells)} cells, expected {len(columns)} ({', '.join(columns)})")
        rows.append((n, [c.replace("\\|", "|") for c in cells]))
    return rows if found else None


@functools.lru_cache(maxsize=8)
def _parse(text: str, path: str) -> tuple[Gap, ...]:
    rows = [Gap(*cells) for _, cells in _table(text.splitlines(), 1, COLUMNS, path, strict=False) or []]
    ids = [g.id for g in rows]
    dup = sorted({i for i in ids if ids.count(i) > 1})
    if dup:
        raise GapsError(f"{path}: duplicate ids {dup}")
    for g in rows:       # every measured value readable: a number with its unit, or the row's status
        measured_value(g, Path(path))
        if is_accuracy(g.id):
            raise GapsError(f"{path}: row {g.id}: an accuracy figure is never a figure not yet met; its model "
                            f"is left out of the written libraries and listed under '{LEFT_OUT}'")
    return tuple(rows)


def is_accuracy(gap_id: str) -> bool:
    """Whether an id names an accuracy figure (ACCURACY_KINDS, or a timed design's clock-to-Q)."""
    return gap_id.split("/", 1)[0] in ACCURACY_KINDS or bool(_CLOCK_TO_Q.match(gap_id))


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


# --- the models left out of the written libraries -------------------------------------------------

LEFT_OUT = "Left out of the written libraries"
LEFT_COLUMNS = ("model", "misses", "run", "cause")
KINDS = ("rc", "plain")          # the netlist kinds a written library is made of
# a model's gates, by the first part of the gate's name (report.bounds.judge_model)
GATE_FORMS = {"accuracy": re.compile(r"^accuracy/(rise|fall)$"),
              "offgrid": re.compile(r"^offgrid/[^/\s>]+->[^/\s]+/[a-z_]*/[a-z_]+$"),
              "ongrid": re.compile(r"^ongrid/[^/\s>]+->[^/\s]+/[a-z_]*/[a-z_]+$"),
              "pincap": re.compile(r"^pincap/[A-Za-z0-9_]+$"),
              "clk-to-q": re.compile(r"^clk-to-q/[A-Za-z0-9_]+/(rise|fall)$"),
              "chains": re.compile(r"^chains/[A-Za-z0-9_]+/chain\d+/(rise|fall)$"),
              "constraint": re.compile(r"^constraint/(setup|hold)_rising/(rise|fall)$"),
              "limits": re.compile(r"^limits/[A-Za-z0-9_]+/max_(capacitance|transition)$"),
              "entries": re.compile(r"^entries/(function|three_state|timing_sense|timing_type|max_capacitance|"
                                    r"max_transition|max_transition_ngspice)/[A-Za-z0-9_]+(/[A-Za-z0-9_]+)?$")}
_MISS = re.compile(r"^(?P<gate>\S+) (?P<value>[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)(?P<unit>%|ps|fF)"
                   r"(?: \((?P<note>[^)]*)\))? > (?P<bound>\d+(?:\.\d+)?)(?P<bunit>%|ps|fF)$")
_HEADING = re.compile(r"^##\s+" + re.escape(LEFT_OUT) + r"\s*$", re.MULTILINE)


@dataclass(frozen=True)
class Miss:
    """One gate a left-out model misses: the gate's name (GATE_FORMS), the measured figure and its
    unit, an optional note (the same figure in ps), and the bound."""
    gate: str
    value: float
    unit: str
    bound: float
    note: str = ""

    def text(self) -> str:
        note = f" ({self.note})" if self.note else ""
        return f"{self.gate} {self.value:g}{self.unit}{note} > {self.bound:g}{self.unit}"


@dataclass(frozen=True)
class LeftOut:
    """A model left out of every written library: model is <library>/<corner>/<netlist kind>/<cell
    short name>; misses every gate it misses; run the make target (or test) and date that measured
    them; cause what was measured about why."""
    model: str
    misses: tuple[Miss, ...]
    run: str
    cause: str

    @property
    def parts(self) -> tuple[str, str, str, str]:
        lib, corner, kind, cell = self.model.split("/")
        return lib, corner, kind, cell

    @property
    def cell(self) -> str:
        """The full cell name, <library>__<cell>."""
        lib, _, _, cell = self.parts
        return f"{lib}__{cell}"

    def miss(self, gate: str) -> Miss | None:
        return next((m for m in self.misses if m.gate == gate), None)


def model_id(lib: str, corner: str, kind: str, cell: str) -> str:
    """The id of a (library, corner, netlist kind, cell) model: <library>/<corner>/<kind>/<cell short name>."""
    return f"{lib}/{corner}/{kind}/{cell.split('__')[-1]}"


def left_out(path: Path = GAPS) -> list[LeftOut]:
    """Every row of GAPS.md's section "Left out of the written libraries" (its first table whose
    header is LEFT_COLUMNS).  A missing section, a row with no readable figure, a gate of no known
    form, a model id that is not <library>/<corner>/<rc|plain>/<cell>, or a library, corner or cell
    the kit does not ship is an error naming the row."""
    if not Path(path).is_file():
        raise GapsError(f"no list of unmet figures at {path}")
    rows = _parse_left(Path(path).read_text(), str(path))
    unknown = _unknown(rows)
    if unknown:
        raise GapsError(f"{path}: under '{LEFT_OUT}': " + "; ".join(unknown))
    return list(rows)


@functools.lru_cache(maxsize=8)
def _unknown(rows: tuple[LeftOut, ...]) -> tuple[str, ...]:
    return tuple(unknown_models(list(rows)))


@functools.lru_cache(maxsize=8)
def _parse_left(text: str, path: str) -> tuple[LeftOut, ...]:
    m = _HEADING.search(text)
    if not m:
        raise GapsError(f"{path}: no section '## {LEFT_OUT}'")
    section = text[m.end():].split("\n## ", 1)[0]
    table = _table(section.splitlines(), text[:m.end()].count("\n") + 1, LEFT_COLUMNS, path, strict=True)
    if table is None:
        raise GapsError(f"{path}: the section '{LEFT_OUT}' has no table ({', '.join(LEFT_COLUMNS)})")
    rows = []
    for n, (model, misses, run, cause) in table:
        rows.append(LeftOut(model, _misses(misses, f"{path}:{n}: {model}"), run, cause))
        _check_model(rows[-1], f"{path}:{n}")
    ids = [r.model for r in rows]
    dup = sorted({i for i in ids if ids.count(i) > 1})
    if dup:
        raise GapsError(f"{path}: models listed twice under '{LEFT_OUT}': {dup}")
    return tuple(rows)


def _misses(text: str, where: str) -> tuple[Miss, ...]:
    out = []
    for part in (p.strip() for p in text.split(";")):
        m = _MISS.match(part)
        if not m:
            raise GapsError(f"{where}: miss {part!r} is not '<gate> <figure><unit> > <bound><unit>'")
        if m.group("unit") != m.group("bunit"):
            raise GapsError(f"{where}: miss {part!r}: the figure's unit is not the bound's")
        gate = m.group("gate")
        form = GATE_FORMS.get(gate.split("/", 1)[0])
        if form is None or not form.match(gate):
            raise GapsError(f"{where}: gate {gate!r} is of no known form ({', '.join(GATE_FORMS)})")
        value, bound = float(m.group("value")), float(m.group("bound"))
        if not value > bound:
            raise GapsError(f"{where}: miss {part!r}: the figure does not exceed its bound")
        out.append(Miss(gate, value, m.group("unit"), bound, m.group("note") or ""))
    gates = [x.gate for x in out]
    if len(set(gates)) != len(gates):
        raise GapsError(f"{where}: a gate named twice: {gates}")
    if not out:
        raise GapsError(f"{where}: no gate missed")
    return tuple(out)


def _check_model(row: LeftOut, where: str) -> None:
    parts = row.model.split("/")
    if len(parts) != 4 or not all(parts) or parts[2] not in KINDS:
        raise GapsError(f"{where}: model {row.model!r} is not <library>/<corner>/<{'|'.join(KINDS)}>/<cell>")
    if not row.run.strip():
        raise GapsError(f"{where}: model {row.model}: no run names what measured it")


_CELL_GROUP = re.compile(r"^\s*cell\s*\(\s*\"?([^\s\")]+)\"?\s*\)", re.MULTILINE)


@functools.lru_cache(maxsize=16)
def _shipped_names(lib: str, corner: str) -> frozenset[str]:
    """The cell names of a shipped Liberty file (plain or gzipped), read from its cell groups' headers
    (no full parse: the names alone, in ~0.1 s a file against 15 s for an uncached parse)."""
    from .. import kit
    from ..liberty.read import read_text
    return frozenset(_CELL_GROUP.findall(read_text(kit.liberty_path(lib, corner))))


def unknown_models(rows: list[LeftOut]) -> list[str]:
    """Each left-out row whose library, corner or cell the kit does not ship."""
    from ..errors import JaggedpinError
    out = []
    for r in rows:
        lib, corner, _, _ = r.parts
        try:
            names = _shipped_names(lib, corner)
        except (JaggedpinError, OSError) as e:
            out.append(f"{r.model}: no shipped library {lib} {corner} ({e})")
            continue
        if r.cell not in names:
            out.append(f"{r.model}: no cell {r.cell} in the shipped {lib} {corner}")
    return out


def left_out_of(lib: str, corner: str, kind: str, left: list[LeftOut] | None = None) -> dict[str, LeftOut]:
    """The left-out rows of one (library, corner, netlist kind), by full cell name."""
    left = left_out() if left is None else left
    return {r.cell: r for r in left if r.parts[:3] == (lib, corner, kind)}


def text(path: Path = GAPS) -> str:
    """The list as CI prints it: the figures not yet met, then the models left out."""
    gaps = read(path)
    left = left_out(path)
    if not gaps:
        lines = ["Figures not yet met (GAPS.md): none."]
    else:
        w = [max(len(getattr(g, c)) for g in gaps + [Gap(*COLUMNS)]) for c in ("id", "bound", "measured")]
        lines = [f"Figures not yet met (GAPS.md): {len(gaps)}; no release while this list holds a row."]
        for g in gaps:
            lines.append(f"  {g.id:{w[0]}}  bound {g.bound:{w[1]}}  measured {g.measured:{w[2]}}  {g.reason}  [{g.owner}]")
    if not left:
        lines.append(f"{LEFT_OUT} (GAPS.md): none.")
    else:
        w = max(len(r.model) for r in left)
        lines.append(f"{LEFT_OUT} (GAPS.md): {len(left)} models; no release while this list holds a row.")
        for r in left:
            lines.append(f"  {r.model:{w}}  {'; '.join(m.text() for m in r.misses)}  [{r.run}]  {r.cause}")
    return "\n".join(lines)


def main() -> int:
    """`python -m jaggedpin.report.gaps [--release]`: print the list; with --release, exit 1 if it holds a row."""
    import sys
    print(text())
    if "--release" in sys.argv[1:] and (read() or left_out()):
        print("release refused: GAPS.md holds figures not yet met", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
