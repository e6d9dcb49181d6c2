# Datasheet runs outside CI

# Read this file once, also when it is named with -f beside the Makefile that includes it
ifndef runs_included
runs_included := 1

runs_default_goal := $(.DEFAULT_GOAL)

SIGNOFF      ?= signoff
RUNS_CONFIG  := runs/datasheet.toml
RUNS_CORNERS := tt,ss_cold,ff_hot
RUNS_MODES   := mode=0,1
RUNS_JOBS    ?= 3

.PHONY: run-psrr run-zin run-powerup run-mode-change run-clock-stop run-reset-release run-datasheet test-valid-time run-dead-source

# Each run simulates both modes at the three locked corners, at most RUNS_JOBS at once
run-psrr: build/chop_ctrl.vvp layout
	$(SIGNOFF) sim $(RUNS_CONFIG) psrr -j $(RUNS_JOBS) --corner $(RUNS_CORNERS) --at $(RUNS_MODES) \
		--at supply_freq=100,1000 --out build/runs/psrr

run-zin: build/chop_ctrl.vvp layout
	$(SIGNOFF) sim $(RUNS_CONFIG) zin -j $(RUNS_JOBS) --corner $(RUNS_CORNERS) --at $(RUNS_MODES) --out build/runs/zin

run-powerup: build/chop_ctrl.vvp layout
	$(SIGNOFF) sim $(RUNS_CONFIG) powerup -j $(RUNS_JOBS) --corner $(RUNS_CORNERS) --at $(RUNS_MODES) --out build/runs/powerup

# Mode 0 changes from ECG to EMG, and mode 1 from EMG to ECG
run-mode-change: build/chop_ctrl.vvp layout
	$(SIGNOFF) sim $(RUNS_CONFIG) mode_change -j $(RUNS_JOBS) --corner $(RUNS_CORNERS) --at $(RUNS_MODES) \
		--out build/runs/mode_change

run-clock-stop: build/chop_ctrl.vvp layout
	$(SIGNOFF) sim $(RUNS_CONFIG) clock_stop -j $(RUNS_JOBS) --corner $(RUNS_CORNERS) --at $(RUNS_MODES) \
		--out build/runs/clock_stop

run-reset-release: build/chop_ctrl.vvp layout
	$(SIGNOFF) sim $(RUNS_CONFIG) reset_release -j $(RUNS_JOBS) --corner $(RUNS_CORNERS) --at $(RUNS_MODES) \
		--out build/runs/reset_release

run-datasheet: run-psrr run-zin run-powerup run-mode-change run-clock-stop run-reset-release

# Tone and ripple at tt in both modes on a copy whose test source is dead
# Both benches must print no figure. The copy holds the committed files only.
DEAD_SOURCE := build/runs/dead_source
run-dead-source:
	rm -rf $(DEAD_SOURCE)
	mkdir -p $(DEAD_SOURCE)/tree
	git ls-files | tar -cf - -T - | tar -xf - -C $(DEAD_SOURCE)/tree
	patch -p1 -d $(DEAD_SOURCE)/tree -i $(CURDIR)/tests/faults/dead_source.patch
	$(MAKE) -C $(DEAD_SOURCE)/tree build
	cd $(DEAD_SOURCE)/tree && $(SIGNOFF) sim signoff/chopamp.toml tone ripple -j 4 --corner tt --at $(RUNS_MODES) \
		--out ../sim 2>&1 | tee ../dead_source.log

# Test the time-to-valid script on its own waveforms
test-valid-time:
	tclsh tests/test_valid_time.tcl

# Leave the including makefile's default goal alone
.DEFAULT_GOAL := $(runs_default_goal)

endif
