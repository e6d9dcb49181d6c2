# Clocking logic build and test

clocking_default_goal := $(.DEFAULT_GOAL)

CLOCKING_IVERILOG ?= iverilog
CLOCKING_VVP      ?= vvp
CLOCKING_RTL      := rtl/chop_ctrl.sv
CLOCKING_TB       := tests/chop_ctrl_reset_tb.sv
CLOCKING_TEST_DIR ?= build/test_logic
CLOCKING_TIMEOUT  ?= 60

.PHONY: test-logic

# Compile chop_ctrl alone for d_cosim
build/chop_ctrl.vvp: $(CLOCKING_RTL)
	@mkdir -p $(@D)
	$(CLOCKING_IVERILOG) -g2012 -s chop_ctrl -o $@ $(CLOCKING_RTL)

# Compile the reset test
$(CLOCKING_TEST_DIR)/chop_ctrl_reset_tb.vvp: $(CLOCKING_RTL) $(CLOCKING_TB)
	@mkdir -p $(@D)
	$(CLOCKING_IVERILOG) -g2012 -s chop_ctrl_reset_tb -o $@ $(CLOCKING_RTL) $(CLOCKING_TB)

# Run the reset test and judge its exit and summary line, then the reset table and the faults
# The summary is checked as well, because a run that stops early prints none.
test-logic: $(CLOCKING_TEST_DIR)/chop_ctrl_reset_tb.vvp
	@status=0; timeout $(CLOCKING_TIMEOUT) $(CLOCKING_VVP) -n $< > $(CLOCKING_TEST_DIR)/chop_ctrl_reset_tb.log 2>&1 \
		|| status=$$?; \
	cat $(CLOCKING_TEST_DIR)/chop_ctrl_reset_tb.log; \
	if [ $$status -ne 0 ]; then echo "test-logic: vvp ended with status $$status"; exit 1; fi; \
	tail -n 1 $(CLOCKING_TEST_DIR)/chop_ctrl_reset_tb.log | grep -Eq '^[0-9]+ passed, 0 failed$$' \
		|| { echo "test-logic: chop_ctrl reset test failed"; exit 1; }
	tclsh tests/test_chop_ctrl.tcl $(CLOCKING_TEST_DIR)/cases

# Leave the including makefile's default goal alone
.DEFAULT_GOAL := $(clocking_default_goal)
