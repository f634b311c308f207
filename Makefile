# jaggedpin jobs.  `make` is the main job: the default sample characterised at hd tt, merged, compared
# with the shipped tables, checked in OpenSTA and Yosys, with the effort, path and Elmore studies;
# `make everything` adds the hdll twins and the ss/ff corners; `make test` runs the tests, reusing
# what `make` built.  Each creates .venv and installs the package when missing.  Cells run in
# parallel, a job per core (one ngspice session at a time per cell).

PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV   := .venv
STAMP  := $(VENV)/.installed
JP     := $(VENV)/bin/jaggedpin
BUILD  ?= build
LIB    ?= sky130_fd_sc_hd
CORNER ?= tt_025C_1v80
# the ten cells of the specification, buf_1 and dfxtp_1 (issue 21), nand2_1 (in the CI sample before make's cells and it merged); and
# an inverter, a buffer, a two-input gate and a flop that met every accuracy gate, which Yosys's abc and
# the counter need once inv_1, buf_1 and dfxtp_1 are left out of the written libraries (GAPS.md):
# clkinvlp_4, buf_2, and2_1, dfxtp_2 at tt; clkinv_4 and buf_6 for ss rc, and2_2 for ff plain (measured
# 2026-12-17 among the hd drive strengths).  Since setup and hold (issue 26) no flop meets them: dfxtp_2
# is left out too, timed on the counter beside the written models all the same (GAPS.md's notrun rows)
CELLS  ?= inv_1 inv_4 nand2_8 nand4_1 nor3_2 a21oi_1 o21ai_2 mux2i_1 xnor2_1 a2111oi_0 buf_1 dfxtp_1 nand2_1 \
          clkinvlp_4 buf_2 and2_1 dfxtp_2 clkinv_4 buf_6 and2_2
KINDS  ?= rc plain

export JAGGEDPIN_BUILD := $(BUILD)
export TMPDIR := /tmp

# `make` alone runs a job per core (one ngspice run per job); `make -jN` sets its own
JOBS ?= $(shell nproc)
ifeq ($(filter -j%,$(MAKEFLAGS)),)
MAKEFLAGS += -j$(JOBS)
endif

# what a cell's netlists and Liberty depend on: the core folders of the flow (a change to checks,
# reports or a study reruns no ngspice)
CORE    = $(addprefix src/jaggedpin/,kit.py paths.py errors.py) pyproject.toml
files   = $(wildcard $(foreach d,$(1),src/jaggedpin/$(d)/*.py src/jaggedpin/$(d)/*.sp src/jaggedpin/$(d)/*.tcl))
NETSRC := $(CORE) $(call files,netlist)
SRC    := $(NETSRC) $(call files,model liberty wave sim sim/templates characterize arcs)
LIBDIR  = $(BUILD)/lib/$(LIB)__$(CORNER)$(if $(filter rc,$(1)),,.$(1))
CELLLIBS = $(foreach c,$(CELLS),$(call LIBDIR,$(1))/$(LIB)__$(c).lib)
OFFGRIDS = $(foreach c,$(CELLS),$(call LIBDIR,$(1))/$(LIB)__$(c).offgrid.csv)
# what a cell's off-grid playback depends on beside its Liberty (which depends on SRC)
PLAYSRC := src/jaggedpin/check/playback.py $(wildcard src/jaggedpin/check/verify/*.py src/jaggedpin/check/verify/*.sp)
MERGED  = $(BUILD)/jaggedpin_$(LIB)__$(CORNER)$(if $(filter rc,$(1)),,.$(1)).lib
# the studies of the main job leave a stamp under build/done when they are done (their reports are
# committed, so a fresh clone's copies must not count as made); EFFORT_JOBS: its worker processes
EFFORT_JOBS ?= 2
DONE        := $(BUILD)/done
EFFORT_DONE := $(DONE)/effort__$(LIB)__$(CORNER)
PATH_DONE   := $(DONE)/path__$(LIB)__$(CORNER)
ELMORE_DONE := $(DONE)/elmore__$(LIB)__$(CORNER)
ELMORE_CELLS := nand4_1 a2111oi_0

.PHONY: all everything libs offgrid merge test compare bench check clean venv sample netlists netlist-files corners flops \
        corner-libs twins effort path elmore effort-corners path-corners corners-report gaps release library constraints \
        netlists-sky130_fd_sc_hdll print-cells
.DELETE_ON_ERROR:
.SECONDARY:

# the main job (`make`): the default sample at hd tt, characterised, merged, compared, checked, with the
# effort, path and Elmore studies.  The corners and twins are the long target, `make everything`.
all: merge compare netlists check effort path elmore

# --- the long target: the hdll twins and the ss/ff corners (issue 7) --------------------------
# `make everything` = the main job, then these.  hdll has no a2111oi: a211oi_1 stands in
# (kit.STAND_IN says why); hd a211oi_1 is run too, as the stand-in's own twin.  Each (library,
# corner) is a recursive make of the per-cell targets above.  Every netlist is extracted once, before
# any (library, corner) uses it: the netlists are per library, shared by its corners.
HD       := sky130_fd_sc_hd
HDLL     := sky130_fd_sc_hdll
# the twins of the hd cells, and (as for hd) an inverter, a buffer and a two-input gate that meet every
# accuracy gate at each corner: clkinv_2, buf_2, and2_1; clkinv_4 and buf_8 for ss rc; clkinv_1 for ff rc
HDLL_CELLS ?= inv_1 inv_4 nand2_8 nand4_1 nor3_2 a21oi_1 o21ai_2 mux2i_1 xnor2_1 a211oi_1 buf_1 \
              clkinv_1 clkinv_2 clkinv_4 buf_2 buf_8 and2_1
CORNERS  ?= tt_025C_1v80 ss_n40C_1v44 ff_100C_1v95
OTHER    := $(filter-out tt_025C_1v80,$(CORNERS))
COMBOS   := $(foreach c,$(OTHER),$(HD)/$(c)) $(foreach c,$(CORNERS),$(HDLL)/$(c))
combo_lib    = $(word 1,$(subst /, ,$(1)))
combo_corner = $(word 2,$(subst /, ,$(1)))
combo_cells  = $(if $(filter $(HDLL),$(call combo_lib,$(1))),$(HDLL_CELLS),$(CELLS))
# a library's netlists, extracted once: hd's by the rules above, hdll's by one recursive make
HD_NETS   = $(foreach c,$(CELLS) a211oi_1,$(BUILD)/netlists/$(HD)/$(HD)__$(c).rc.spice)

netlists-$(HDLL): $(STAMP)
	$(MAKE) LIB=$(HDLL) CELLS="$(HDLL_CELLS)" netlist-files
netlist-files: $(foreach c,$(CELLS),$(BUILD)/netlists/$(LIB)/$(LIB)__$(c).rc.spice)

corner-libs: $(addprefix combo/,$(COMBOS)) $(foreach c,$(CORNERS),twin/$(c))
combo/%: $(STAMP) | netlists-$(HDLL) $(HD_NETS)
	$(MAKE) LIB=$(call combo_lib,$*) CORNER=$(call combo_corner,$*) CELLS="$(call combo_cells,$*)" merge compare check
twin/%: $(STAMP) | $(HD_NETS)
	$(MAKE) LIB=$(HD) CORNER=$* CELLS=a211oi_1 KINDS=rc libs

# effort parameters per (library, corner) other than hd tt (that one is the main job's)
EFFORT_CORNERS := $(foreach x,$(COMBOS),$(DONE)/effort__$(subst /,__,$(x)))
effort-corners: $(EFFORT_CORNERS)
$(DONE)/effort__%: $(STAMP) $(SRC) $(call files,studies/effort) | netlists-$(HDLL) $(HD_NETS)
	$(JP) --lib $(word 1,$(subst __, ,$*)) --corner $(word 2,$(subst __, ,$*)) effort --jobs $(EFFORT_JOBS)
	@mkdir -p $(@D) && touch $@

print-cells:
	@echo $(CELLS)

# the studies across corners read the main job's hd tt libraries and every (library, corner)'s
twins: merge corner-libs
	$(JP) twins --corners $(CORNERS)

path-corners: corner-libs $(PATH_DONE)
	$(JP) path-corners --corners $(CORNERS)

corners-report: merge compare corner-libs effort-corners twins path-corners $(EFFORT_DONE)
	$(JP) corners --corners $(CORNERS)

corners: corner-libs twins path-corners effort-corners corners-report

# the constraints study's make of the five flops runs after the rest: two makes building the same
# cell at once would both run it
everything: all corners
	$(MAKE) constraints

venv: $(STAMP)
$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@

# netlists: plain, C-only and R+C (Magic) of one cell; the plain one alone by a rule of its own, so a
# cell Magic cannot extract is still characterised from its plain netlist.  A failed extraction fails
# its target (and every rc and c target of the cell) and leaves <cell>.extract_all.error.json, which
# `make -k library` lists with its reason
$(BUILD)/netlists/$(LIB)/$(LIB)__%.rc.spice: $(NETSRC) | $(STAMP)
	$(JP) --lib $(LIB) extract $*
$(BUILD)/netlists/$(LIB)/$(LIB)__%.plain.spice: $(NETSRC) | $(STAMP)
	$(JP) --lib $(LIB) extract $* --netlist plain

# one Liberty file per cell and netlist kind
$(call LIBDIR,rc)/$(LIB)__%.lib: $(BUILD)/netlists/$(LIB)/$(LIB)__%.rc.spice $(SRC) | $(STAMP)
	$(JP) --lib $(LIB) --corner $(CORNER) characterize $* --netlist rc
$(call LIBDIR,plain)/$(LIB)__%.lib: $(BUILD)/netlists/$(LIB)/$(LIB)__%.plain.spice $(SRC) | $(STAMP)
	$(JP) --lib $(LIB) --corner $(CORNER) characterize $* --netlist plain
$(call LIBDIR,c)/$(LIB)__%.lib: $(BUILD)/netlists/$(LIB)/$(LIB)__%.rc.spice $(SRC) | $(STAMP)
	$(JP) --lib $(LIB) --corner $(CORNER) characterize $* --netlist c

libs: $(foreach k,$(KINDS),$(call CELLLIBS,$(k)))

# each cell's Liberty played back against ngspice at off-grid points and at each table's corners and
# middle (check.playback), per netlist kind
$(call LIBDIR,rc)/$(LIB)__%.offgrid.csv: $(call LIBDIR,rc)/$(LIB)__%.lib $(PLAYSRC) | $(STAMP)
	$(JP) --lib $(LIB) --corner $(CORNER) verify $* --netlist rc
$(call LIBDIR,plain)/$(LIB)__%.offgrid.csv: $(call LIBDIR,plain)/$(LIB)__%.lib $(PLAYSRC) | $(STAMP)
	$(JP) --lib $(LIB) --corner $(CORNER) verify $* --netlist plain

offgrid: $(foreach k,$(KINDS),$(call OFFGRIDS,$(k)))

# merged library per netlist kind: the written library, without the models GAPS.md leaves out
$(call MERGED,rc): $(call CELLLIBS,rc) GAPS.md
	$(JP) --lib $(LIB) --corner $(CORNER) merge $(CELLS) --netlist rc
$(call MERGED,plain): $(call CELLLIBS,plain) GAPS.md
	$(JP) --lib $(LIB) --corner $(CORNER) merge $(CELLS) --netlist plain
merge: $(foreach k,$(KINDS),$(call MERGED,$(k)))

# every accuracy gate of every model; a model that misses one must be left out (GAPS.md), or this fails
# beside the sample, in no written library: a tri-state cell through the verification stage, so that
# reports/verify.md has its three_state_enable and _disable groups (hd tt only; tests/test_three_state.py
# and tests/test_verify.py judge it)
VERIFY_EXTRA ?= $(if $(and $(filter sky130_fd_sc_hd,$(LIB)),$(filter tt_025C_1v80,$(CORNER))),einvp_1,)
compare: merge offgrid $(foreach c,$(VERIFY_EXTRA),$(call LIBDIR,rc)/$(LIB)__$(c).offgrid.csv)
	$(JP) --lib $(LIB) --corner $(CORNER) compare $(CELLS) --netlist $(KINDS) $(if $(VERIFY_EXTRA),--verify-extra $(VERIFY_EXTRA))

netlists: $(foreach c,$(CELLS),$(BUILD)/netlists/$(LIB)/$(LIB)__$(c).rc.spice)
	$(JP) --lib $(LIB) --corner $(CORNER) netlists $(CELLS)

check: merge
	$(JP) --lib $(LIB) --corner $(CORNER) check $(foreach k,$(KINDS),$(call MERGED,$(k))) --cells $(CELLS)

# the studies of the main job, each run again when its sources change
effort: $(EFFORT_DONE)
path: $(PATH_DONE)
elmore: $(ELMORE_DONE)
# the effort fits run their own benches on the rc netlists (extracted here first, once)
$(EFFORT_DONE): $(STAMP) $(SRC) $(call files,studies/effort) | $(foreach c,$(CELLS),$(BUILD)/netlists/$(LIB)/$(LIB)__$(c).rc.spice)
	$(JP) --lib $(LIB) --corner $(CORNER) effort --jobs $(EFFORT_JOBS)
	@mkdir -p $(@D) && touch $@
# the path reads the effort fits and our Liberty of its driver (inv_1, a cell of the sample); cells
# of the path outside the sample it characterises itself
$(PATH_DONE): $(EFFORT_DONE) $(call CELLLIBS,rc) $(call files,studies/path)
	$(JP) --lib $(LIB) --corner $(CORNER) path
	@mkdir -p $(@D) && touch $@
$(ELMORE_DONE): $(STAMP) $(SRC) $(call files,studies/elmore) $(foreach c,$(ELMORE_CELLS),$(BUILD)/netlists/$(LIB)/$(LIB)__$(c).rc.spice)
	$(JP) --lib $(LIB) --corner $(CORNER) elmore
	@mkdir -p $(@D) && touch $@

# the tests reuse what `make` built (the sample's per-cell results, netlists, fits): run `make` first
test: $(STAMP)
	$(VENV)/bin/pytest -q --durations=15

# every non-sequential cell of the shipped Liberty and the flip-flops built so far (FLOPS), characterised
# and verified (make -k: a failed cell leaves <cell>.error.json and the others go on), then
# reports/library.md, every model judged, and the merged library (without the models GAPS.md leaves out)
# checked; `make -j8 library`
library: $(STAMP)
	-$(MAKE) -k CELLS="$$($(JP) --lib $(LIB) --corner $(CORNER) cells | tr '\n' ' ') $(FLOPS)" libs offgrid
	$(JP) --lib $(LIB) --corner $(CORNER) library --netlist $(KINDS)

# the figures not yet met (GAPS.md); pytest prints them at the end of every run too
gaps: $(STAMP)
	$(JP) gaps

# a release is refused while GAPS.md holds a row
release: $(STAMP)
	$(JP) gaps --release

clean:
	rm -rf $(BUILD)

bench: $(STAMP)
	$(JP) --lib $(LIB) --corner $(CORNER) bench $(CELLS) --jobs 2

# the flip-flops built so far (issue 21), rc and plain, against the shipped tables: reports/flops/
FLOPS := dfxtp_1 dfxtp_2 dfxtp_4 dfxbp_1 dfxbp_2
flops: $(STAMP)
	$(MAKE) CELLS="$(FLOPS)" libs offgrid
	$(JP) --lib $(LIB) --corner $(CORNER) compare $(FLOPS) --reports reports/flops --models-only

# setup and hold under 5, 10 and 20% push-out on the five flops' shipped grid points: reports/constraints.md
constraints: $(STAMP)
	$(MAKE) CELLS="$(FLOPS)" KINDS=rc libs
	$(JP) --lib $(LIB) --corner $(CORNER) constraints $(FLOPS)

# a small merged rc library committed as a sample: a cell of each kind in the default cells (the
# default cells' merged library is over 512 KB, bulk that stays in build/); the models GAPS.md leaves
# out (inv_1, buf_1, dfxtp_1, dfxtp_2) are left out of it too, named in its header
SAMPLE_CELLS ?= inv_1 nand4_1 xnor2_1 a2111oi_0 buf_1 dfxtp_1 clkinvlp_4 buf_2 and2_1 dfxtp_2
sample: $(call MERGED,rc) GAPS.md
	mkdir -p samples && $(JP) --lib $(LIB) --corner $(CORNER) merge $(SAMPLE_CELLS) --netlist rc \
	  -o samples/$(notdir $<)
