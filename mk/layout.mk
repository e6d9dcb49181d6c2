# First-stage layout build

layout_default_goal := $(.DEFAULT_GOAL)

LAYOUT_MAGIC   ?= magic
LAYOUT_MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_SCRIPT  := layout/core.tcl
LAYOUT_LEAVES  := chop_in chop_out fc_pair fc_sink fc_load
LAYOUT_GDS     := $(LAYOUT_LEAVES:%=build/gds/%.gds)

LAYOUT_PYTHON  ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout rules test-rules test-rule-mutations layout-png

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

# Plant each bug of tests/rule_faults in a copy of the rule script and check that the tests catch it
test-rule-mutations:
	PYTHON_EXE=$(LAYOUT_PYTHON) tclsh tests/rule_mutations.tcl build/rule_mutations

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
