# tame-spread: `make` sizes, benches and reports; `make test` runs the tests.
SHELL      := bash
PDK_ROOT   ?= /opt/pdk
SHARED     ?= ../shared
export PDK_ROOT
NPROC      := $(shell nproc 2>/dev/null || echo 2)
TAME       := tclsh bin/tame
BUILD      := build

.PHONY: all deps refs tables fits size comp test check layout signoff clean bench release

all: deps refs tables fits size comp check

# ---------------------------------------------------------------- set-up
# Every program the targets and the tests call, and the kit: mk/deps.sh
# installs what Debian packages and names on one line what is still missing.
# It runs every time (well under a second): a stamp would let a changed
# PDK_ROOT or a removed tool through.
deps:
	@bash mk/deps.sh

# The user's documents, copied by command, never retyped.
refs:
	@test -d $(SHARED)/refs || { echo "$(SHARED)/refs not found" >&2; exit 1; }
	@mkdir -p docs/refs
	cp $(SHARED)/refs/* docs/refs/

# ---------------------------------------------------------------- gm/ID tables
# One sweep per corner and temperature, rebuilt only when the sweep code changes.
# The lists come from tame/pdk.tcl (their one definition).
CORNERS     := $(shell $(TAME) info corners 2>/dev/null)
TEMPS       := $(shell $(TAME) info temps 2>/dev/null)
TABLES_DIR  := tests/cases/gmid
TABLE_SRC   := tame/gmid.tcl tame/pdk.tcl tame/ngspice.tcl
TABLE_STAMPS := $(foreach c,$(CORNERS),$(foreach t,$(TEMPS),$(TABLES_DIR)/.stamp_$(c)_$(t)))

tables: deps
	@$(MAKE) --no-print-directory -j$(NPROC) $(TABLE_STAMPS)

$(TABLES_DIR)/.stamp_%: $(TABLE_SRC)
	@mkdir -p $(TABLES_DIR)
	@echo "sweep $*"
	@TAME_JOBS=1 $(TAME) tables -corner $(firstword $(subst _, ,$*)) -temp $(lastword $(subst _, ,$*)) >/dev/null
	@touch $@

fits: docs/device-fits.md
docs/device-fits.md: tame/fits.tcl $(TABLE_STAMPS)
	$(TAME) fits -o $@

# ---------------------------------------------------------------- sizing
# One `tame size` writes a block's netlist, plan and report; -sim 1 also
# simulates tt 27 C and fails loudly when prediction and simulation part.
SIZE_SRC := tame/size.tcl tame/size_miller.tcl tame/size_fc.tcl tame/netlist.tcl \
            tame/spec.tcl tame/bench.tcl bin/cmd/size.tcl
BLOCKS   := $(basename $(notdir $(filter-out specs/table%,$(wildcard specs/*.spec))))
size: $(foreach b,$(BLOCKS),blocks/$(b)/sizing.md)
blocks/%/sizing.md: specs/%.spec $(SIZE_SRC) $(TABLE_STAMPS)
	$(TAME) size specs/$*.spec -sim 1

# ---------------------------------------------------------------- the compensator
# One netlist, put together from the sized amplifiers, the reference core
# (written from the fits: R1/R2 is the formula's) and the loop.
COMP_PARTS := blocks/compensator/refcore.spice blocks/compensator/loop.spice \
              $(foreach b,ref_amp supply_amp well_buf,blocks/$(b)/$(b).spice)
comp: blocks/compensator/compensator.spice
blocks/compensator/compensator.spice: $(COMP_PARTS) tame/compensator.tcl
	$(TAME) comp

# ---------------------------------------------------------------- the check
# Short form (CI points and a short fixed-seed Monte Carlo) against the
# specification table; the long form (15 corner-temperatures, >= 100 dies)
# writes the committed reports under docs/signoff/.
check: deps tables
	$(TAME) check

signoff:: deps tables
	$(TAME) check -long

# ---------------------------------------------------------------- tests
test: deps tables cells
	tclsh tests/all.tcl

# ---------------------------------------------------------------- release
# build/release/ (bin/cmd/release.tcl); refused while specs/unmet.tcl holds a row.
release: deps
	$(TAME) release

# Wall time of the table build against the sum of ngspice's own times.
bench: deps
	bash tests/bench-tables.sh

clean:
	rm -rf $(BUILD) $(TABLES_DIR)

# Hand-drawn leaf cells (Magic Tcl) and their checks.
include cells/cells.mk

# Tiled layout, sign-off and views of the blocks.
include mk/layout.mk
