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

.PHONY: run-psrr run-zin run-powerup run-mode-change run-clock-stop run-reset-release run-datasheet test-valid-time run-dead-source \
	run-dead-filter run-pulse-clock run-tone-windows run-held-phase run-edge-cost run-step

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

# Run benches on a patched copy of the last commit, where they must print no figure
# $(call patched_run,folder,patch,benches,signoff sim options)
define patched_run
	rm -rf $(1)
	mkdir -p $(1)/tree
	git archive HEAD | tar -xf - -C $(1)/tree
	patch -p1 -d $(1)/tree -i $(CURDIR)/$(2)
	$(MAKE) -C $(1)/tree build
	cd $(1)/tree && $(SIGNOFF) sim signoff/chopamp.toml $(3) $(4) --out ../sim 2>&1 | tee ../$(notdir $(1)).log
endef

# Tone and ripple at tt in both modes on a copy whose test source is dead
run-dead-source:
	$(call patched_run,build/runs/dead_source,tests/faults/dead_source.patch,tone ripple,-j 4 --corner tt --at $(RUNS_MODES))

# Gain, tone and ripple at tt in both modes on a copy whose filter has no bias
run-dead-filter:
	$(call patched_run,build/runs/dead_filter,tests/faults/dead_filter.patch,gain tone ripple,-j $(RUNS_JOBS) --corner tt --at $(RUNS_MODES))

# Gain, tone and ripple at tt in EMG on a copy whose chop clocks are PULSE sources
run-pulse-clock:
	$(call patched_run,build/runs/pulse_clock,tests/faults/pulse_clock.patch,gain tone ripple,-j $(RUNS_JOBS) --corner tt --at mode=1)

# Electrode step in ECG at the three locked corners
run-step: build
	$(SIGNOFF) sim runs/recorded.toml step -j $(RUNS_JOBS) --corner $(RUNS_CORNERS) --at mode=0 --out build/runs/step

# Held phases of the clocking path at tt on a copy whose ci2b cannot fall
run-held-phase:
	$(call patched_run,build/runs/held_phase,tests/faults/chop_drv_phase2_held.patch,blk_reset blk_clk,--corner tt -j 2)

# Time points of the clocking path alone at tt in EMG
run-edge-cost: build
	$(SIGNOFF) sim runs/recorded.toml edge_cost --corner tt --at mode=1 --out build/runs/edge_cost

# Tone over 42 ms at tt and ss_cold in EMG, read over two 100 Hz periods from
# each window start between 2 and 22 ms
TONE_WINDOWS := build/runs/tone_windows
run-tone-windows: build
	$(SIGNOFF) sim $(CONFIG) tone -j 2 --corner tt,ss_cold --at mode=1 --at tone_stop=42m --out $(TONE_WINDOWS)/sim
	for run in $(TONE_WINDOWS)/sim/spec/tone/*; do \
		for start in 2 4 6 8 10 12 14 16 18 20 22; do \
			printf '%s from %s ms: ' $$(basename $$run) $$start; \
			tclsh scripts/fourier.tcl -dir $$run -file tone.txt -freq 100 -from $${start}m -to $$((start + 20))m \
				-figure leak_pct:out:10:dist | tail -1; \
		done; \
	done | tee $(TONE_WINDOWS)/windows.log

# Test the time-to-valid script on its own waveforms
test-valid-time:
	tclsh tests/test_valid_time.tcl

# Leave the including makefile's default goal alone
.DEFAULT_GOAL := $(runs_default_goal)

endif
