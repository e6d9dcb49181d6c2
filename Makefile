# chopamp build, typical run and test

SIGNOFF  ?= signoff
CONFIG   := signoff/chopamp.toml
BENCHES  := noise loop refloop gain tone ripple corner offset supply startup
BENCH_COPIES := build/bench/chopamp.sp build/bench/fc_stage.sp build/bench/fc_stage_disturbed.sp \
                build/bench/fc_stage_probed.sp
GENERATED := build/chop_ctrl.vvp $(BENCH_COPIES)

.PHONY: all build typical test test-scripts test-flow signoff clean run-model-records plots run-electrode run-duty run-crossings run-input-range run-offset-duty

all: typical

include mk/clocking.mk
include mk/layout.mk
include mk/runs.mk
include mk/merge.mk

build: $(GENERATED) layout

# Bench copies of the parents, with their wire loads and test sources
build/bench/%.sp: spice/%.sp scripts/bench_copy.tcl benches/chopamp_wrapper.inc
	tclsh scripts/bench_copy.tcl $< $@ loaded

build/bench/fc_stage_disturbed.sp: spice/fc_stage.sp scripts/bench_copy.tcl benches/chopamp_wrapper.inc
	tclsh scripts/bench_copy.tcl $< $@ disturb

build/bench/fc_stage_probed.sp: spice/fc_stage.sp scripts/bench_copy.tcl benches/chopamp_wrapper.inc
	tclsh scripts/bench_copy.tcl $< $@ probe

# Run every bench at the typical corner and print its figures
typical: build
	@for bench in $(BENCHES); do \
		echo "== $$bench at tt"; \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

# Recorded runs outside CI
# Long records on the model, fitted at tt, with the noise bench's densities
run-model-records: build
	$(SIGNOFF) sim $(CONFIG) model noise --corner tt --at mode=0,1 --out build/runs/model_records/sim
	tclsh scripts/model_records.tcl build/runs/model_records | tee build/runs/model_records/records.log

# Datasheet plots from those runs, drawn by gnuplot (Debian's gnuplot-nox)
plots:
	tclsh scripts/datasheet_plots.tcl build/runs/model_records

run-electrode: build
	$(SIGNOFF) sim $(CONFIG) gain --corner tt --at mode=0,1 --at ref_electrode=100k

run-duty: build
	$(SIGNOFF) sim $(CONFIG) tone --corner tt --at mode=0,1 --at duty=0.4985,0.5015

run-offset-duty: build
	$(SIGNOFF) sim $(CONFIG) offset --corner tt --samples 10 --at duty=0.4985,0.5015 --out build/runs/offset_duty

# Each block's shortest bench at the crossings of the specification's ranges
CROSSINGS := ss_hot,ff_hot_low,ss_cold_bcs,ff_hot_wcs
run-crossings: build
	$(SIGNOFF) sim runs/crossings.toml blk_bias blk_lpf blk_clk refloop startup loop \
		leaf_chop_in leaf_fc_pair leaf_fc_sink leaf_chop_out leaf_fc_load \
		--corner $(CROSSINGS) --out build/runs/crossings
	$(SIGNOFF) sim runs/crossings.toml ripple --corner $(CROSSINGS) --at mode=0,1 --out build/runs/crossings_ripple

# 20 mV of DC on INP at the slow and fast corners
run-input-range: build
	$(SIGNOFF) sim $(CONFIG) gain ripple --corner ss_cold,ff_hot --at mode=0,1 --at sig_dc=20m \
		--out build/runs/input_range

test-scripts:
	tclsh tests/test_scripts.tcl
	tclsh tests/test_waves.tcl
	tclsh tests/test_records.tcl
	tclsh tests/test_logic_bench.tcl
	tclsh tests/test_recovery.tcl

test-flow:
	tclsh tests/test_flow.tcl

# Sign off every configuration, then list what is still open
signoff: build
	@status=0; for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || status=1; \
	done; exit $$status

test: build test-scripts test-merge-fingers test-valid-time test-flow test-logic test-rules test-rule-mutations rules signoff

clean:
	rm -rf build
