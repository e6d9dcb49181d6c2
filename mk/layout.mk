# First-stage layout build

layout_default_goal := $(.DEFAULT_GOAL)

LAYOUT_MAGIC   ?= magic
LAYOUT_MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_SCRIPT  := layout/core.tcl
LAYOUT_LEAVES  := chop_in chop_out fc_pair fc_sink fc_load
LAYOUT_GDS     := $(LAYOUT_LEAVES:%=build/gds/%.gds)

LAYOUT_PYTHON  ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout rules test-rules layout-png

layout: $(LAYOUT_GDS)

# Measure LU.b and the wide-line space on the drawn core
rules: $(LAYOUT_GDS)
	$(LAYOUT_PYTHON) scripts/kit_rules.py $(LAYOUT_GDS)

# Draw the picture of the core for the documents
layout-png: $(LAYOUT_GDS)
	$(LAYOUT_PYTHON) scripts/layout_png.py doc/img/core.png

# Test the rule script on its own small layouts
test-rules:
	PYTHON_EXE=$(LAYOUT_PYTHON) tclsh tests/test_kit_rules.tcl

# Draw every leaf in one Magic run
# Old files are removed first, so a run that stops early leaves no stale GDS
# behind, and each file is checked afterwards.
$(LAYOUT_GDS) &: $(LAYOUT_SCRIPT)
	@mkdir -p build/gds
	rm -f $(LAYOUT_GDS)
	$(LAYOUT_MAGIC) -dnull -noconsole -rcfile $(LAYOUT_MAGICRC) $(LAYOUT_SCRIPT) </dev/null
	@for gds in $(LAYOUT_GDS); do \
		test -s $$gds || { echo "layout: $$gds was not written"; exit 1; }; \
	done

# Leave the including makefile's default goal alone
.DEFAULT_GOAL := $(layout_default_goal)
