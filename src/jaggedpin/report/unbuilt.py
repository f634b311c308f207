"""What the open issues ask for that is not built yet: the `notbuilt/` rows of GAPS.md, derived from
the kit's files and our code, never typed (issue 20, item 6).  tests/test_unbuilt.py holds GAPS.md to
exactly these rows, so a row goes when its thing is built and a new one appears when the kit or the
issues ask for more.

- cell: every sequential cell of the kit's hd and hdll tt Liberty outside the families characterised
  (characterize.sequential.BUILT_FAMILIES; characterize.cell refuses the others by name), one row per family;
- timing_type: every timing_type the shipped tt Liberty uses that no kind in arcs.KINDS writes
  (Kind.timing_types); a type both libraries use is one row, under hd;
- group: the power groups the shipped cells carry that no kind writes (Kind.groups);
- corner: every shipped corner of hd and hdll that the Makefile's CORNERS does not run;
- fault: every planted fault an open issue asks for (FAULTS) that no test plants.  A fault counts as
  built when a test function in tests/ is named test_fault_<check>_<fault> (found with ast; nothing
  is imported or run), e.g. test_fault_verify_table_x2; a fault caught by check.playback, which is
  not independent (CHECKS), is test_fault_playback_<fault> and builds no `verify` row.

What the issues say (owners, the faults) is in the four tables below; what is built comes from the code.
"""
from __future__ import annotations

import ast
import re
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..arcs import KINDS
from ..characterize import sequential
from ..errors import JaggedpinError
from . import gaps, library

LIBS = ("sky130_fd_sc_hd", "sky130_fd_sc_hdll")
CORNER = "tt_025C_1v80"          # the corner whose cells and timing types are listed (issue 20)
PREFIX = "notbuilt/"
BUILT, NOT_BUILT = "built", gaps.STATUS["notbuilt"]
MAKEFILE = gaps.ROOT / "Makefile"
TESTS = gaps.ROOT / "tests"
ORDER = ("cell", "timing_type", "group", "corner", "fault")

# the open issue that builds each hd sequential family, as issues 21, 30, 31 and 32 name their cells
ISSUE_OF_FAMILY = {
    **dict.fromkeys(("dfxtp", "dfxbp"), 21),
    **dict.fromkeys(("dfrtp", "dfrtn", "dfrbp", "dfstp", "dfsbp", "dfbbp", "dfbbn"), 30),
    **dict.fromkeys(("sdfxtp", "sdfxbp", "sdfrtp", "sdfrtn", "sdfrbp", "sdfstp", "sdfsbp", "sdfbbn", "sdfbbp",
                     "edfxtp", "edfxbp", "sedfxtp", "sedfxbp"), 31),
    **dict.fromkeys(("dlxtp", "dlxtn", "dlxbn", "dlxbp", "dlrtp", "dlrtn", "dlrbp", "dlrbn", "lpflow_inputisolatch",
                     "dlclkp", "sdlclkp"), 32),
}
# the open issue whose text names the timing_type it builds (non_seq_* is named by none)
TIMING_TYPE_ISSUE = {
    "rising_edge": 21, "setup_rising": 26, "hold_rising": 26,
    **dict.fromkeys(("falling_edge", "clear", "preset", "recovery_rising", "removal_rising", "recovery_falling",
                     "removal_falling", "min_pulse_width"), 30),
    "setup_falling": 32, "hold_falling": 32,
}
POWER_ISSUE = {"internal_power": 35, "leakage_power": 34, "cell_leakage_power": 34}


# the checks a planted fault must be caught by, as the issues name them.  "verify" is the verification
# stage (check.verify: its own deck, stimulus and crossing code; check.playback calls it); "playback" is
# the off-grid and on-grid gate on the grid's own points (issue 55's faults, test_fault_playback_*).
CHECKS = {
    "verify": "an independent simulation: its own deck file, its own stimulus from the file under test, "
              "its own crossing code (check.verify)",
    "patch": "a patch of tests/faults/ applied to a copy of src/ and run end to end",
    "playback": "check.playback off the grid or on its own corners and middle (the verification stage's rows)",
    "effort": "the effort study's fit",
}


@dataclass(frozen=True)
class Fault:
    check: str      # the check that must catch it: a key of CHECKS
    name: str
    issue: int
    what: str

    @property
    def test(self) -> str:
        return f"test_fault_{self.check}_{self.name}"


# every planted fault the open issues 21-45 ask for; issue 20's own (timing_type, capacitive_load_unit
# and time_unit x1000, the no-op) are planted by tests/test_release.py::test_fault against check.playback.
# Issue 45's code faults are the patches of tests/faults/ (check "patch": tests/test_patches.py).
FAULTS = (
    Fault("patch", "cell_rise_fall_swapped", 45, "the characterisation writes cell_rise and cell_fall swapped on one arc"),
    Fault("patch", "time_values_x1000", 45, "the writer writes time values 1000x against its header's time_unit"),
    Fault("patch", "timing_sense_inverted", 45, "the characterisation writes one arc's timing_sense the wrong way"),
    Fault("patch", "default_group_fastest_state", 45, "the default group takes the fastest side state (min for max)"),
    Fault("effort", "bottom_nmos_2L", 45, "nand4_1's bottom NMOS at twice its length, in a copy of its netlist"),
    Fault("verify", "rising_edge_to_falling_edge", 21, "a clock-to-output arc's rising_edge flipped to falling_edge"),
    Fault("playback", "grid_corner_value_x1_2", 55, "a single grid value x1.2 at a corner of one written table"),
    Fault("verify", "table_x2", 22, "one table x2"),
    Fault("verify", "cell_rise_fall_swapped", 22, "cell_rise and cell_fall swapped"),
    Fault("verify", "timing_sense_flipped", 22, "timing_sense flipped"),
    Fault("verify", "default_group_fastest_state", 22, "the default group replaced by the fastest state"),
    Fault("verify", "three_state_enable_disable_swapped", 22, "three_state_enable and three_state_disable swapped"),
    Fault("verify", "pin_capacitance_x2", 22, "one pin's capacitance x2"),
    Fault("verify", "rise_fall_constraint_swapped", 26, "rise_constraint and fall_constraint swapped on one table"),
    Fault("verify", "clear_timing_sense_flipped", 30, "a clear arc's timing_sense flipped"),
    Fault("verify", "min_pulse_width_high_low_swapped", 30, "min_pulse_width high and low swapped"),
    Fault("verify", "sce_setup_on_d", 31, "SCE's setup table moved onto D"),
    Fault("verify", "latch_enable_polarity_flipped", 32, "a latch's enable polarity flipped"),
    Fault("verify", "leakage_x1000_one_state", 34, "leakage x1000 on one state (a unit error)"),
    Fault("verify", "internal_power_x1000", 35, "one arc's internal power x1000"),
    Fault("verify", "rise_fall_power_swapped", 35, "rise_power and fall_power swapped"),
)


class UnbuiltError(JaggedpinError):
    """The not-built rows cannot be derived (no CORNERS line in the Makefile, a test file ast cannot parse)."""


def _short_lib(lib: str) -> str:
    return lib.rsplit("_", 1)[-1]


def _row(kind: str, key: str, figure: str, reason: str, owner: str) -> gaps.Gap:
    return gaps.Gap(f"{PREFIX}{kind}/{key}", figure, BUILT, NOT_BUILT, reason, owner)


def _cells(n: int) -> str:
    return f"{n} cell{'' if n == 1 else 's'}"


def _issues(ns) -> str:
    ns = sorted(set(ns))
    return f"issue{'s' if len(ns) > 1 else ''} {', '.join(map(str, ns))}"


# --- cells ---------------------------------------------------------------------------------------

def sequential_families(lib: str, corner: str = CORNER) -> dict[str, list[str]]:
    """Family -> short names of the library's sequential cells at the corner: those characterize.cell
    refuses (report.library.cells picks them by the same test, the shipped model's `sequential`)."""
    out = defaultdict(list)
    for name in library.cells(lib, corner, "sequential"):
        out[library.family(name)].append(name.split("__")[-1])
    return dict(out)


def cell_rows() -> list[gaps.Gap]:
    rows = []
    for lib in LIBS:
        for fam, cells in sequential_families(lib).items():
            if fam in sequential.BUILT_FAMILIES:
                continue      # characterised (arcs.clock_to_output); their figures are gated as any cell's
            groups = sorted({kit.shipped_cell(f"{lib}__{c}", lib, CORNER).sequential for c in cells})
            issue = ISSUE_OF_FAMILY.get(fam)
            if issue is None:
                owner = "no open issue yet"
            elif lib == LIBS[0]:
                owner = f"issue {issue}"
            else:
                owner = f"no open issue yet (hd's issue of the family builds the kind): issue {issue}"
            rows.append(_row("cell", f"{lib}/{fam}", f"{', '.join(cells)} characterised ({_short_lib(lib)} {CORNER})",
                             f"sequential: the shipped {CORNER} Liberty gives {'it' if len(cells) == 1 else 'each'} a "
                             f"`{'`/`'.join(groups)}` group; characterize.sequential refuses its family by name",
                             owner))
    return rows


# --- timing types and power groups: what the shipped cells carry against what the kinds write ----

def written_timing_types() -> set[str]:
    """The timing_type values our kinds write (Kind.timing_types over arcs.KINDS)."""
    return {t for k in KINDS for t in k.timing_types}


def written_groups() -> set[str]:
    return {g for k in KINDS for g in k.groups}


def timing_type_use(lib: str, corner: str = CORNER) -> dict[str, list[tuple[str, int]]]:
    """timing_type -> (short cell name, number of its timing groups of that type) in the shipped Liberty."""
    out = defaultdict(list)
    for name in kit.shipped_cell_names(lib, corner):
        n = defaultdict(int)
        for pin in kit.shipped_cell(name, lib, corner).pins.values():
            for tg in pin.timing:
                n[tg.timing_type] += 1
        for t, k in n.items():
            out[t].append((name.split("__")[-1], k))
    return dict(out)


def timing_type_rows() -> list[gaps.Gap]:
    written = written_timing_types()
    use = {lib: timing_type_use(lib) for lib in LIBS}
    rows = []
    for t in sorted(set().union(*use.values()) - written):
        lib = next(lib for lib in LIBS if t in use[lib])      # a type both use is one row, under hd
        cells = use[lib][t]
        fams = sorted({library.family(c) for c, _ in cells})
        others = "; ".join(f"{_short_lib(o)}: {_cells(len(use[o].get(t, [])))}" for o in LIBS if o != lib)
        cell_issues = {ISSUE_OF_FAMILY[library.family(c)] for o in LIBS for c, _ in use[o].get(t, [])
                       if library.family(c) in ISSUE_OF_FAMILY}
        owner = f"issue {TIMING_TYPE_ISSUE[t]}" if t in TIMING_TYPE_ISSUE else "no open issue names it yet"
        if cell_issues:
            owner += f"; its cells: {_issues(cell_issues)}"
        rows.append(_row("timing_type", f"{lib}/{t}", f"timing_type {t} written",
                         f"the shipped {CORNER} Liberty uses it in {sum(k for _, k in cells)} timing groups of "
                         f"{_cells(len(cells))} of {_short_lib(lib)} (families {', '.join(fams)}; {others}); no kind in "
                         f"arcs.KINDS writes it (they write {', '.join(sorted(written))})", owner))
    return rows


def power_use(lib: str, corner: str = CORNER) -> dict[str, int]:
    """Power group (and cell_leakage_power) -> how many shipped cells carry it."""
    out = dict.fromkeys(POWER_ISSUE, 0)
    for name in kit.shipped_cell_names(lib, corner):
        c = kit.shipped_cell(name, lib, corner)
        out["internal_power"] += any(p.internal_power for p in c.pins.values())
        out["leakage_power"] += bool(c.leakage_power)
        out["cell_leakage_power"] += c.cell_leakage_power is not None
    return out


def group_rows() -> list[gaps.Gap]:
    written = written_groups()
    use = {lib: power_use(lib) for lib in LIBS}
    total = {lib: len(kit.shipped_cell_names(lib, CORNER)) for lib in LIBS}
    rows = []
    for g in sorted(POWER_ISSUE):
        carriers = [lib for lib in LIBS if use[lib][g]]
        if g in written or not carriers:
            continue
        counts = ", ".join(f"{use[lib][g]} of {total[lib]} {_short_lib(lib)} cells" for lib in LIBS)
        rows.append(_row("group", f"{carriers[0]}/{g}", f"{g} written",
                         f"the shipped {CORNER} Liberty gives it to {counts}; no kind in arcs.KINDS writes it "
                         f"(their groups: {', '.join(sorted(written)) or 'none'})", f"issue {POWER_ISSUE[g]}"))
    return rows


# --- corners -------------------------------------------------------------------------------------

def shipped_corners(lib: str) -> dict[str, Path]:
    """Corner -> shipped Liberty file, where kit.liberty_path looks (lib/ or nldm/, .lib or .lib.gz).
    The *_ccsnoise files are the same corners with noise data, not corners of their own."""
    pat = re.compile(rf"^{re.escape(lib)}__(.+?)\.lib(\.gz)?$")
    out = {}
    for sub in ("lib", "nldm"):
        d = kit.lib_ref(lib) / sub
        for p in sorted(d.iterdir()) if d.is_dir() else []:
            m = pat.match(p.name)
            if m and not m.group(1).endswith("_ccsnoise"):
                out[m.group(1)] = kit.liberty_path(lib, m.group(1))
    return out


def noise_files(lib: str) -> list[str]:
    """The corners that also ship a *_ccsnoise Liberty file."""
    return sorted(c for c, p in shipped_corners(lib).items() if (p.parent / p.name.replace(c, c + "_ccsnoise")).is_file())


def make_corners(makefile: Path = MAKEFILE) -> tuple[str, ...]:
    """The corners `make` runs for hd and hdll: the Makefile's `CORNERS ?= ...` line."""
    m = re.search(r"^CORNERS\s*\?=([^#\n]*)", Path(makefile).read_text(), re.MULTILINE)
    if not m or not m.group(1).split():
        raise UnbuiltError(f"{makefile}: no 'CORNERS ?= ...' line naming the corners make runs")
    return tuple(m.group(1).split())


def corner_rows(run: tuple[str, ...] | None = None) -> list[gaps.Gap]:
    run = make_corners() if run is None else run
    rows = []
    for lib in LIBS:
        noisy = set(noise_files(lib))
        for corner, path in sorted(shipped_corners(lib).items()):
            if corner in run:
                continue
            note = "; its _ccsnoise file is the same corner with noise data" if corner in noisy else ""
            rows.append(_row("corner", f"{lib}/{corner}", f"{_short_lib(lib)} characterised at {corner}",
                             f"shipped ({path.relative_to(kit.pdk_root())}){note}; the Makefile's CORNERS "
                             f"({' '.join(run)}) does not run it", "issue 37"))
    return rows


# --- planted faults ------------------------------------------------------------------------------

def planted(tests: Path = TESTS) -> set[str]:
    """Names of the test functions in tests/ that plant a fault (test_fault_*), read with ast."""
    names = set()
    for path in sorted(Path(tests).rglob("test_*.py")):
        try:
            tree = ast.parse(path.read_text(), str(path))
        except SyntaxError as e:
            raise UnbuiltError(f"{path}: cannot parse ({e.msg}, line {e.lineno})") from None
        names |= {n.name for n in ast.walk(tree)
                  if isinstance(n, (ast.FunctionDef, ast.AsyncFunctionDef)) and n.name.startswith("test_fault_")}
    return names


def verify_asked(issues: tuple[int, ...], tests: Path = TESTS) -> list[dict]:
    """The planted faults of `issues` that check.verify must catch, each with the test that plants it
    (or "not built"): reports/verify.md's table."""
    done = planted(tests)
    return [{"fault": f.what, "issue": f.issue, "test": f.test if f.test in done else "not built (GAPS.md)",
             "caught by": "check.verify (the test fails if not)" if f.test in done else "-"}
            for f in FAULTS if f.issue in issues and f.check == "verify"]


def fault_rows(tests: Path = TESTS) -> list[gaps.Gap]:
    done = planted(tests)
    return [_row("fault", f"{f.check}/{f.name}", f"planted fault caught by {f.check}: {f.what}",
                 f"issue {f.issue} asks that {f.check} ({CHECKS[f.check]}) catch it where it is planted; "
                 f"no test in tests/ is named {f.test}", f"issue {f.issue}") for f in FAULTS if f.test not in done]


# --- all rows, and GAPS.md against them ---------------------------------------------------------

def rows(tests: Path = TESTS) -> list[gaps.Gap]:
    """Every not-built row, in a stable order (kind as ORDER, then id)."""
    out = cell_rows() + timing_type_rows() + group_rows() + corner_rows() + fault_rows(tests)
    return sorted(out, key=lambda g: (ORDER.index(g.id.split("/")[1]), g.id))


def line(g: gaps.Gap) -> str:
    """The row as a line of GAPS.md's table (`|` inside a cell escaped)."""
    return "| " + " | ".join(getattr(g, c).replace("|", "\\|") for c in gaps.COLUMNS) + " |"


def problems(derived: list[gaps.Gap], listed: list[gaps.Gap]) -> list[str]:
    """What GAPS.md's notbuilt/ rows (listed) lack or hold beyond the derived rows, one line each."""
    mine = [g for g in listed if g.id.startswith(PREFIX)]
    missing = [g for g in derived if g not in mine]
    stale = {g.id: g for g in mine if g not in derived}
    out = []
    for g in missing:
        if g.id in stale:
            old = stale.pop(g.id)
            cols = [c for c in gaps.COLUMNS if getattr(g, c) != getattr(old, c)]
            out.append(f"stale in GAPS.md ({', '.join(cols)} not as derived): {g.id}")
        else:
            out.append(f"missing from GAPS.md: {g.id}")
    out += [f"stale in GAPS.md (nothing derives it): {i}" for i in stale]
    if not out and mine != derived:
        out.append("GAPS.md's notbuilt/ rows are not in the derived order (report.unbuilt.rows)")
    return out
