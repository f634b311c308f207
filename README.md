# jaggedpin

Characterises the standard cells of the open sky130 kit (sky130_fd_sc_hd first) from their own
layouts with ngspice, writes Liberty that OpenSTA and Yosys read, and measures how far it is
from the kit's shipped tables and from direct transistor-level runs.

## Two commands

```sh
make          # the main job: creates .venv if missing, characterises the default sample, merges, compares, checks
make test     # the tests (CI runs this through .ci/run)
```

`make` characterises eleven hd cells (the ten of the brief and buf_1, which Yosys's abc needs)
from two netlists each: `rc` (Magic-extracted R and C, the default) and `plain` (the kit's
netlist, no parasitics). It writes

- `build/netlists/sky130_fd_sc_hd/<cell>.{plain,c,rc}.spice`
- `build/lib/sky130_fd_sc_hd__tt_025C_1v80/<cell>.lib` (rc) and `...tt_025C_1v80.plain/<cell>.lib`
- `build/jaggedpin_sky130_fd_sc_hd__tt_025C_1v80.lib` and `....plain.lib` (merged)
- `reports/accuracy.csv`, `reports/release1.md`, `reports/findings.md`, `reports/errors_*.png`

and checks every library with OpenSTA and Yosys. Use `make -j2` (or more) to run cells in
parallel; a rerun does only what is missing or stale. Variables: `CELLS`, `LIB`, `CORNER`,
`KINDS`, `BUILD`.

The thin CLI does the same by pieces:

```sh
.venv/bin/jaggedpin extract nand4_1                 # plain, C-only and R+C netlists
.venv/bin/jaggedpin characterize nand4_1 --netlist rc plain
.venv/bin/jaggedpin merge inv_1 nand4_1 --netlist rc
.venv/bin/jaggedpin compare inv_1 nand4_1           # reports/
.venv/bin/jaggedpin check build/jaggedpin_sky130_fd_sc_hd__tt_025C_1v80.lib
```

Any hd combinational cell name works (`jaggedpin characterize o311ai_1`): nothing is special-cased
per cell.

## What it needs

Python 3.11 (the venv installs numpy, scipy, pandas, matplotlib, liberty-parser, pytest, spicelib),
`$PDK_ROOT` pointing at the kits (sky130A), and on PATH: ngspice, magic, sta, yosys.
Found on the machine this was built on: ngspice-45, Magic 8.3.629, OpenSTA 3.1.0,
Yosys 0.69+post.

## Conditions and models

- Thresholds, slew derate, units, supply voltages (voltage_map) and temperature come from the
  shipped Liberty header of the corner (`kit.header`), cached under build/cache by the file's hash.
- Models: `libs.tech/ngspice/sky130.lib.spice` (the binned models), section from the corner name.
  Why: measured in reports/causes.md (combined models against binned, against the shipped tables).
  Loading the whole section takes 14-23 s, so each deck includes a file (build/models/) that
  follows the section line by line but leaves out the transistor model files the cell does not
  use; waveforms are bit-identical to the full section (tests/test_spice.py) and it loads in ~2 s.
- One ngspice batch session per cell and step: `logic` (DC truth table), `probe` (grid corners,
  to set each point's stop time and step), `sweep` (every point), and rarely `refine`.

## Layout

```
src/jaggedpin/
  kit.py            the kit; a corner's shipped header; shipped tables (comparison only); cell area
  netlist/          plain (the kit's), extract (Magic R+C with the cap corrections), spicefile
  spice/            templates/cell.sp, deck.py, ngspice.py (batch session), raw.py (our raw reader), models.py
  measure.py        crossings, delay, transition, charge
  cells.py          function from the truth table, arcs by Boolean difference
  characterize.py   one cell, one corner, one netlist: logic -> arcs -> probe -> sweep
  tables.py         points -> Liberty tables and pin capacitances (SI)
  liberty/          write.py (the one writer), merge.py, read.py
  compare.py, reports.py, verify.py, checks.py, tools.py (OpenSTA, Yosys)
tcl/                OpenSTA script, Yosys script template
tests/              one module per stage; tests/cases (ours)
reports/            committed short reports
samples/            the merged ten-cell Liberty sample
```
