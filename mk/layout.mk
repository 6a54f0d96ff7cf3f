# mk/layout.mk -- tiled layout, sign-off and views of the amplifier blocks
# (make fragment; paths relative to the repo root; included by the Makefile).
#   make layout    tile every block that has blocks/NAME/NAME.plan into
#                  build/layout/NAME/NAME.mag (area printed against the budget)
#   make signoff   LVS, Magic and KLayout DRC, C and R+C extraction and the
#                  benches on schematic and extracted netlists at every
#                  corner and temperature (long form); reports in
#                  build/layout/NAME/
#   make layoutcheck  guard rings around every transistor group and the vss
#                  shield of the shielded nets (well_buf: out, the n-well
#                  bias), read back from each drawn layout; also part of
#                  `make signoff` (tame signoff runs the same check)
#   make views     blocks/NAME/{NAME.lef,NAME.sym,NAME.va,datasheet.md,*.png}
# The targets are double-colon rules so that other fragments may add their
# own recipes to `signoff` (the bench writer's long form).
LAYOUT_BLOCKS ?= $(sort $(patsubst blocks/%/,%,$(dir $(wildcard blocks/*/*.plan))))
LAYOUT_POINTS ?= all

.PHONY: layout signoff views layoutcheck

layout:: deps cells
	@test -n "$(LAYOUT_BLOCKS)" || { echo "layout: no blocks/NAME/NAME.plan yet (tame size writes them)" >&2; exit 1; }
	@for b in $(LAYOUT_BLOCKS); do $(TAME) layout $$b || exit 1; done

signoff:: layout
	@fail=0; for b in $(LAYOUT_BLOCKS); do $(TAME) signoff $$b -points $(LAYOUT_POINTS) || fail=1; done; exit $$fail

layoutcheck:: layout
	@fail=0; for b in $(LAYOUT_BLOCKS); do $(TAME) layoutcheck $$b -mag build/layout/$$b/$$b.mag || fail=1; done; exit $$fail

views:: layout
	@fail=0; for b in $(LAYOUT_BLOCKS); do $(TAME) views $$b || fail=1; done; exit $$fail
