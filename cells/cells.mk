# cells/cells.mk -- hand-drawn leaf cells (make fragment; paths relative to
# the repo root).  Include it from the top Makefile:  include cells/cells.mk
#   make cells         redraw cells/*.mag from cells/lib.tcl (draw.tcl)
#   make cells-check   Magic drc(full), extraction, KLayout sky130A_mr deck
#                      on every leaf, a parameter sweep and a planted fault;
#                      results in build/cells/ (summary.txt)
PDK_ROOT    ?= /opt/pdk
CELLS_DIR   := cells
CELLS_OUT   := build/cells
CELLS_JOBS  ?= 2
CELLS_MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# the cell names come from their one definition, tame::cells::default_set
CELLS_NAMES := $(shell echo 'source $(CELLS_DIR)/lib.tcl; foreach {n k p} [tame::cells::default_set] {puts $$n}' | tclsh)
CELLS_MAG   := $(addprefix $(CELLS_DIR)/,$(addsuffix .mag,$(CELLS_NAMES)))
CELLS_SRC   := $(CELLS_DIR)/lib.tcl $(CELLS_DIR)/draw.tcl

.PHONY: cells cells-check

cells: $(CELLS_MAG)

# one Magic run draws them all (grouped target)
$(CELLS_MAG) &: $(CELLS_SRC)
	@mkdir -p $(CELLS_OUT)
	$(CELLS_MAGIC) $(CELLS_DIR)/draw.tcl > $(CELLS_OUT)/draw.log 2>&1
	@for f in $(CELLS_MAG); do test -s $$f || { echo "not drawn: $$f (see $(CELLS_OUT)/draw.log)" >&2; exit 1; }; done

cells-check: $(CELLS_MAG)
	PDK_ROOT=$(PDK_ROOT) tclsh $(CELLS_DIR)/check.tcl -out $(CELLS_OUT) -jobs $(CELLS_JOBS)
