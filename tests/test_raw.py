"""Tests for jaggedpin.sim.raw against ngspice output, with spicelib as reference."""
import math
import shutil
from pathlib import Path

import numpy as np
import pytest
from spicelib import RawRead

from jaggedpin import guards
from jaggedpin.sim.raw import Plot, RawFileError, read_raw
from jaggedpin.sim.runner import spiceinit

CASES = Path(__file__).parent / "cases"



def run_deck(name: str, tmp_path: Path) -> Path:
    """Run tests/cases/<name>.sp with ngspice -b in tmp_path; return the raw file it writes."""
    deck = tmp_path / f"{name}.sp"
    shutil.copy(CASES / f"{name}.sp", deck)
    spiceinit(tmp_path)     # the product's .spiceinit: one thread, as every ngspice run of the project
    proc = guards.run("ngspice", ["ngspice", "-b", deck.name], tmp_path, guards.NGSPICE_S,
                      capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    # ngspice exits 0 even when strict_errorhandling aborts the control block, so check the log too.
    assert proc.returncode == 0 and "error" not in log.lower(), log
    raw = tmp_path / f"{name}.raw"
    assert raw.is_file(), log
    return raw


def assert_matches_spicelib(raw: Path, plots: list[Plot]) -> None:
    """Every plot, name and value equals what spicelib reads."""
    ref = RawRead(raw, dialect="ngspice", verbose=False)
    assert ref.get_nr_plots() == len(plots)
    for mine, theirs in zip(plots, ref.plots):
        assert mine.plotname == theirs.get_plot_name()
        assert mine.names == theirs.get_trace_names()
        assert mine.data.shape == (int(theirs.get_raw_property("No. Points")), len(mine.names))
        for name in mine.names:
            assert np.array_equal(mine[name], theirs.get_wave(name)), name


def test_tran_several_variables(tmp_path):
    raw = run_deck("raw_tran", tmp_path)
    plots = read_raw(raw)
    assert len(plots) == 1
    p = plots[0]
    assert p.plotname == "Transient Analysis" and p.flags == "real"
    assert p.variables == [("time", "time"), ("v(a)", "voltage"), ("v(b)", "voltage"),
                           ("v(in)", "voltage"), ("i(v1)", "current")]
    assert p.data.dtype == np.float64
    assert p.title.startswith("* raw_tran")
    assert np.array_equal(p["V(A)"], p["v(a)"])
    assert_matches_spicelib(raw, plots)


def test_ac_complex(tmp_path):
    raw = run_deck("raw_ac", tmp_path)
    plots = read_raw(raw)
    p = plots[0]
    assert p.plotname == "AC Analysis" and p.flags == "complex"
    assert p.data.dtype == np.complex128 and p.data.shape == (51, 5)
    assert p["frequency"][0].real == pytest.approx(1e3)
    # Low frequency: nearly unity gain; 2nd-order RC falls off at high frequency.
    assert abs(p["v(b)"][0]) == pytest.approx(1.0, rel=1e-2)
    assert abs(p["v(b)"][-1]) < 1e-3
    assert_matches_spicelib(raw, plots)


def test_op(tmp_path):
    raw = run_deck("raw_op", tmp_path)
    plots = read_raw(raw)
    p = plots[0]
    assert p.plotname == "Operating Point" and p.data.shape == (1, 3)
    assert p["v(a)"][0] == pytest.approx(2.0, rel=1e-9)  # 3 V * 2k / (1k + 2k)
    assert p["i(v1)"][0] == pytest.approx(-1e-3, rel=1e-9)
    assert_matches_spicelib(raw, plots)


def test_multiple_plots_appendwrite(tmp_path):
    raw = run_deck("raw_multi", tmp_path)
    plots = read_raw(raw)
    assert [p.plotname for p in plots] == ["Transient Analysis"] * 3
    assert plots[2].names == ["time", "v(a)", "i(v1)"]
    # Appended plots have no "Title:" line; the title is carried over.
    assert all(p.title.startswith("* raw_multi") for p in plots)
    assert_matches_spicelib(raw, plots)
    # Closed form of the RC step at t = 1 us: V * (1 - exp(-t / RC)).
    for p, vstep, rc in [(plots[0], 1.0, 1e3 * 1e-9), (plots[1], 1.0, 1e3 * 2e-9),
                         (plots[2], 2.0, 1e3 * 2e-9)]:
        t = 1e-6
        v = np.interp(t, p["time"], p["v(a)"])
        assert v == pytest.approx(vstep * (1 - math.exp(-t / rc)), rel=5e-3)


def test_truncated_file(tmp_path):
    raw = run_deck("raw_multi", tmp_path)
    cut = tmp_path / "cut.raw"
    cut.write_bytes(raw.read_bytes()[:-100])
    with pytest.raises(RawFileError, match=r"cut\.raw.*plot 2.*expected 4248 .*4148 available"):
        read_raw(cut)


def test_text_file(tmp_path):
    txt = tmp_path / "notes.txt"
    txt.write_text("This is not a raw file.\nJust some text.\n")
    with pytest.raises(RawFileError, match="notes.txt"):
        read_raw(txt)
    with pytest.raises(RawFileError, match=r"raw_tran\.sp: not an ngspice raw file"):
        read_raw(CASES / "raw_tran.sp")
