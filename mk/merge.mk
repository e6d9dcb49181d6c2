# Merged extraction of the drawn core

merge_default_goal := $(.DEFAULT_GOAL)

SIGNOFF        ?= signoff
MERGE_CONFIG   := signoff/chopamp.toml
MERGE_LEAVES   := chop_in fc_pair fc_sink chop_out fc_load
MERGE_NETLISTS := $(MERGE_LEAVES:%=build/merged/%.spice)

.PHONY: merged test-merge-fingers

merged: $(MERGE_NETLISTS)

# Test the merge on its own small netlists
test-merge-fingers:
	tclsh tests/test_merge_fingers.tcl

# Extract one leaf with its capacitance, in the schematic's port order
build/extracted/%.spice: build/gds/%.gds spice/%.sp
	$(SIGNOFF) extract $(MERGE_CONFIG) $*

# Merge its parallel fingers into kit devices
build/merged/%.spice: build/extracted/%.spice scripts/merge_fingers.tcl
	tclsh scripts/merge_fingers.tcl $< $@

# Leave the including makefile's default goal alone
.DEFAULT_GOAL := $(merge_default_goal)
