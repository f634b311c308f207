# jaggedpin jobs.  `make` characterises the default sample and writes the merged libraries and
# reports; `make test` runs the tests.  Both create .venv and install the package when missing.
# Cells run in parallel with -j (one ngspice session at a time per cell).

PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV   := .venv
STAMP  := $(VENV)/.installed
JP     := $(VENV)/bin/jaggedpin
BUILD  ?= build
LIB    ?= sky130_fd_sc_hd
CORNER ?= tt_025C_1v80
CELLS  ?= inv_1 inv_4 nand2_8 nand4_1 nor3_2 a21oi_1 o21ai_2 mux2i_1 xnor2_1 a2111oi_0 buf_1
KINDS  ?= rc plain

export JAGGEDPIN_BUILD := $(BUILD)
export TMPDIR := /tmp

# what a cell's netlists and Liberty depend on (a change to reports or checks reruns no ngspice)
SRC    := $(addprefix src/jaggedpin/,kit.py cells.py measure.py characterize.py tables.py liberty/write.py) \
          $(wildcard src/jaggedpin/spice/*.py src/jaggedpin/spice/templates/cell.sp src/jaggedpin/netlist/*) pyproject.toml
LIBDIR  = $(BUILD)/lib/$(LIB)__$(CORNER)$(if $(filter rc,$(1)),,.$(1))
CELLLIBS = $(foreach c,$(CELLS),$(call LIBDIR,$(1))/$(LIB)__$(c).lib)
MERGED  = $(BUILD)/jaggedpin_$(LIB)__$(CORNER)$(if $(filter rc,$(1)),,.$(1)).lib

.PHONY: all libs merge test compare bench check clean venv sample netlists
.DELETE_ON_ERROR:
.SECONDARY:

all: merge compare netlists check

venv: $(STAMP)
$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@

# netlists: plain, C-only and R+C (Magic) of one cell
$(BUILD)/netlists/$(LIB)/$(LIB)__%.rc.spice: $(STAMP) $(SRC)
	$(JP) --lib $(LIB) extract $*

# one Liberty file per cell and netlist kind
$(call LIBDIR,rc)/$(LIB)__%.lib: $(BUILD)/netlists/$(LIB)/$(LIB)__%.rc.spice
	$(JP) --lib $(LIB) --corner $(CORNER) characterize $* --netlist rc
$(call LIBDIR,plain)/$(LIB)__%.lib: $(BUILD)/netlists/$(LIB)/$(LIB)__%.rc.spice
	$(JP) --lib $(LIB) --corner $(CORNER) characterize $* --netlist plain

libs: $(foreach k,$(KINDS),$(call CELLLIBS,$(k)))

# merged library per netlist kind
$(call MERGED,rc): $(call CELLLIBS,rc)
	$(JP) --lib $(LIB) --corner $(CORNER) merge $(CELLS) --netlist rc
$(call MERGED,plain): $(call CELLLIBS,plain)
	$(JP) --lib $(LIB) --corner $(CORNER) merge $(CELLS) --netlist plain
merge: $(foreach k,$(KINDS),$(call MERGED,$(k)))

compare: merge
	$(JP) --lib $(LIB) --corner $(CORNER) compare $(CELLS) --netlist $(KINDS)

netlists: $(foreach c,$(CELLS),$(BUILD)/netlists/$(LIB)/$(LIB)__$(c).rc.spice)
	$(JP) --lib $(LIB) --corner $(CORNER) netlists $(CELLS)

check: merge
	$(JP) --lib $(LIB) --corner $(CORNER) check $(foreach k,$(KINDS),$(call MERGED,$(k)))

test: $(STAMP)
	$(VENV)/bin/pytest -q

clean:
	rm -rf $(BUILD)

bench: $(STAMP)
	$(JP) --lib $(LIB) --corner $(CORNER) bench $(CELLS) --jobs 2

# the merged library of the default cells, committed as a small sample
sample: $(call MERGED,rc)
	mkdir -p samples && cp $< samples/
