# ---------------------------------------------------------------------------
# Makefile  nodelle characterisation flow
# ---------------------------------------------------------------------------
SHELL := /bin/bash

ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must name the folder that holds sky130A)
endif

# kit
KIT       := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
KIT_LIB   := $(KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_LEF   := $(KIT)/lef/sky130_fd_sc_hd.lef
KIT_SPICE := $(KIT)/spice/sky130_fd_sc_hd.spice
MODELS    := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice

# cells
PLAIN_CELLS     := sky130_fd_sc_hd__dlxtn_2 sky130_fd_sc_hd__sdlclkp_4
EXTRACTED_CELLS := sky130_fd_sc_hd__dlclkp_2 sky130_fd_sc_hd__sdfxtp_1
# longest first, so that their decks lead each round
CELLS           := sky130_fd_sc_hd__sdfxtp_1 sky130_fd_sc_hd__sdlclkp_4 sky130_fd_sc_hd__dlclkp_2 \
                   sky130_fd_sc_hd__dlxtn_2
DESCRIPTIONS    := $(foreach cell,$(CELLS),cells/$(cell).toml)
LIBRARY         := nodelle_tt_025C_1v80

# tools; the build folder is fixed, because nodelle's default paths and the
# sign-off configuration (signoff/nodelle.toml) both name build/
override BUILD := build
NODELLE := $(BUILD)/cmake/nodelle
TESTS   := $(BUILD)/cmake/nodelle_tests
JOBS    ?= $(shell nproc)
COMMIT  := $(shell git rev-parse --short HEAD 2>/dev/null || echo unknown)

export CCACHE_BASEDIR := $(CURDIR)
# outside the tree, so that the copies that the fault check builds share it
export CCACHE_DIR     ?= $(if $(HOME),$(HOME)/.cache/ccache,$(CURDIR)/$(BUILD)/ccache)

.PHONY: all deps nodelle corner netlists cells lib test check constraints-report check-full check-pending probes signoff commit-lib clean
.DELETE_ON_ERROR:

all: lib

# ---------------------------------------------------------------------------
# set-up and build
# ---------------------------------------------------------------------------
deps:
	scripts/install-deps

# A copied tree keeps the original's CMake cache, which names the original
# folder, so the build folder is made anew there.
nodelle: deps
	@if [ -f $(BUILD)/cmake/CMakeCache.txt ] && \
	    ! grep -qx 'CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)' $(BUILD)/cmake/CMakeCache.txt; then \
	    rm -rf $(BUILD)/cmake; fi
	cmake -S . -B $(BUILD)/cmake -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build $(BUILD)/cmake -j $(JOBS) --target nodelle

# ---------------------------------------------------------------------------
# flow
# ---------------------------------------------------------------------------
corner: nodelle
	$(NODELLE) corner --name tt --liberty $(KIT_LIB) --lef $(KIT_LEF) \
	    --out $(BUILD)/corner/tt.json $(DESCRIPTIONS)

netlists: nodelle
	@mkdir -p $(BUILD)/netlists
	for cell in $(PLAIN_CELLS); do \
	    $(NODELLE) netlist --spice $(KIT_SPICE) --cell $$cell --out $(BUILD)/netlists/$$cell.spice || exit 1; \
	done
	signoff extract signoff/nodelle.toml $(EXTRACTED_CELLS)

# The CI sample: cells named in COMMITTED_CELLS are read whole from
# lib/tt/CELL.results.json, and cells in COMMITTED_CONSTRAINTS take only
# their constraint tables from it. Grid points of committed tables
# (CELL/CONSTRAINT/TABLE/I[/J], an index may be 'last') are searched again
# in every state and history: RESEARCH writes their values into the
# library, and SEARCH_AGAIN holds them within 1 ps of the committed ones.
COMMITTED_CELLS       ?=
COMMITTED_CONSTRAINTS ?=
RESEARCH              ?=
SEARCH_AGAIN          ?=

# CI's sample (architecture, Section 13.3): the delay tables and
# capacitances of dlxtn_2 and dlclkp_2, every constraint table from lib/tt/,
# and five points searched again. A planted fault's build sets SEARCH_AGAIN
# empty, so that only its own check judges it.
ifeq ($(SAMPLE),ci)
COMMITTED_CELLS       := sky130_fd_sc_hd__sdfxtp_1 sky130_fd_sc_hd__sdlclkp_4
COMMITTED_CONSTRAINTS := sky130_fd_sc_hd__dlxtn_2 sky130_fd_sc_hd__dlclkp_2
SEARCH_AGAIN          := sky130_fd_sc_hd__dlxtn_2/d_setup/rise_constraint/0/last \
                         sky130_fd_sc_hd__dlxtn_2/d_hold/fall_constraint/0/last \
                         sky130_fd_sc_hd__dlxtn_2/gate_n_low/fall_constraint/0 \
                         sky130_fd_sc_hd__dlclkp_2/gate_setup/rise_constraint/0/last \
                         sky130_fd_sc_hd__dlclkp_2/clk_pulse/rise_constraint/0
else ifneq ($(SAMPLE),)
$(error SAMPLE must be ci or empty, not '$(SAMPLE)')
endif

cells: corner netlists
	$(NODELLE) characterise --corner $(BUILD)/corner/tt.json --models $(MODELS) --section tt \
	    --workers $(JOBS) --command "make cells" --commit $(COMMIT) --kit-liberty $(KIT_LIB) \
	    $(foreach cell,$(COMMITTED_CELLS),--committed $(cell)=lib/tt/$(cell).results.json) \
	    $(foreach cell,$(COMMITTED_CONSTRAINTS),--committed-constraints $(cell)=lib/tt/$(cell).results.json) \
	    $(foreach point,$(RESEARCH),--research $(point)) \
	    $(foreach point,$(SEARCH_AGAIN),--search-again $(point)) $(DESCRIPTIONS)

lib: cells
	$(NODELLE) merge --name $(LIBRARY) --out $(BUILD)/lib/tt/$(LIBRARY).lib \
	    --command "make lib" --commit $(COMMIT) $(foreach cell,$(CELLS),$(BUILD)/cells/$(cell)/tt.lib)
	$(NODELLE) pending --list signoff/pending $(foreach cell,$(CELLS),$(BUILD)/cells/$(cell)/tt.json)

# Committed copies that [[rebuilt]] holds to the ones CI builds, and the
# constraints report. A run that reads cells whole from lib/tt/ commits the
# others only.
commit-lib: lib constraints-report
	@if [ -n "$(strip $(COMMITTED_CONSTRAINTS)$(RESEARCH)$(SEARCH_AGAIN))" ]; then \
	    echo "commit-lib: the committed copies come from searched tables, with no research point"; \
	    exit 1; fi
	@mkdir -p lib/tt
	for cell in $(filter-out $(COMMITTED_CELLS),$(CELLS)); do \
	    cp $(BUILD)/cells/$$cell/tt.lib lib/tt/$$cell.lib && \
	    cp $(BUILD)/cells/$$cell/results.json lib/tt/$$cell.results.json || exit 1; \
	done
	cp $(BUILD)/reports/constraints.md doc/reports/constraints.md

# ---------------------------------------------------------------------------
# checks
# ---------------------------------------------------------------------------
test: nodelle
	cmake --build $(BUILD)/cmake -j $(JOBS) --target nodelle_tests
	cd $(BUILD)/cmake && ctest --output-on-failure -j $(JOBS)

# own checks on the library that make wrote; they rebuild nothing but the program
check: nodelle
	$(NODELLE) check-capacitance --corner $(BUILD)/corner/tt.json --models $(MODELS) --section tt \
	    --workers $(JOBS) --commit $(COMMIT) --out $(BUILD)/checks/capacitance.md $(DESCRIPTIONS)
	$(NODELLE) check-constraints --corner $(BUILD)/corner/tt.json --models $(MODELS) --section tt \
	    --workers $(JOBS) --commit $(COMMIT) --out $(BUILD)/checks/constraints.md $(DESCRIPTIONS)

# the constraint tables with both rechecks; the full recheck is read where
# make check-full has written one, and is said to be missing otherwise
constraints-report: check
	$(NODELLE) constraints-report --kit-liberty $(KIT_LIB) --check $(BUILD)/checks/constraints.md \
	    --check-full $(BUILD)/checks/constraints-full.md --allow-missing-check check-full \
	    --command "make constraints-report" --commit $(COMMIT) --out $(BUILD)/reports/constraints.md \
	    $(foreach cell,$(CELLS),$(BUILD)/cells/$(cell)/tt.json)

# the constraint recheck at every grid point and refinement centre
check-full: nodelle
	$(NODELLE) check-constraints --full --corner $(BUILD)/corner/tt.json --models $(MODELS) --section tt \
	    --workers $(JOBS) --commit $(COMMIT) --out $(BUILD)/checks/constraints-full.md $(DESCRIPTIONS)

# probes of the second review's cases S1 and S2
probes:
	tests/cases/review/run_probes.sh

check-pending: nodelle
	$(NODELLE) pending --list signoff/pending $(foreach cell,$(CELLS),$(BUILD)/cells/$(cell)/tt.json)

signoff:
	signoff run signoff/nodelle.toml

clean:
	rm -rf $(BUILD)
