# chopamp

chopamp is a chopper-stabilized biopotential amplifier, delivered as hard IP
for a wearable ECG and EMG patch on IHP SG13G2. It amplifies the electrode
signal by 10 with an untrimmed input noise target of 80 nV/rtHz at 10 Hz,
removes the chopping ripple in a gm-C biquad, and runs from 3.0 to 3.6 V over
-10 to 70 C. It uses sg13_hv MOS devices, rhigh resistors and cap_cmim
capacitors only.

A CMOS input chopper feeds a PMOS folded-cascode first stage. The output
chopper sits at the low-impedance folding nodes, between the pair with its
sinks and the cascodes, so the single-ended class-AB output needs no separate
demodulator. A cascode bias generator with start-up feeds every block, rhigh
feedback sets the gain, and a small SystemVerilog block selects a 4 kHz chop
with a 350 Hz filter corner (ECG) or a 10 kHz chop with a 1 kHz corner (EMG).

```
 electrode -10k- INP -> chop_in -> fc_pair -> chop_out -> fc_load -> out_ab --+--> AOUT -> gmc_lpf -> FOUT
                  FB  ->  (CMOS TG)  (PMOS,     (NMOS at    (cascodes,  (class AB, |     (biquad,
                   ^                  fc_sink)   folding)    mirror)     Rc, Cc)    |      two 40 pF)
                   +--------- fb_net: Rf = 72k, Rin = 8k (rhigh) <-----------------+
                                          Rin -> ref_buf -> REF -10k- reference electrode
 CLK4K CLK10K MODE RSTN -> chop_ctrl (SV) -> sg13g2_buf_1 -> lvl_up -> chop_drv -> chop phases
 bias_gen (constant gm, rhigh, cascoded mirrors, start-up) -> every analog block
```

## Results

The datasheet, `doc/datasheet.rst`, is the user guide for integration: pins,
operating conditions, integration rules, every figure at every corner and
mode with its run, the curves and the model. The headline rows are below.
They come from `signoff run signoff/chopamp.toml` in a whole CI run on a
clean clone of commit fdcf498, in which the five
first-stage leaves (chop_in, fc_pair, fc_sink, chop_out, fc_load) are
simulated as extracted from `layout/core.tcl` with their capacitance, inside
the rest of the schematic. Noise is an estimate from .noise with the
choppers held in one phase, since ngspice has no periodic noise analysis.

| Row | Limit | Worst over tt, ss_cold and ff_hot, both modes | Bench |
|---|---|---|---|
| Input noise at 10 Hz ahead of the filter (nV/rtHz, estimate) | at most 80 | 38.7 (ff_hot, ECG) | noise |
| 100 Hz tone leak at FOUT at 50 % clock duty, against the source's own amplitude (%) | at most 1 | 0.0048 (ss_cold, EMG) | tone |
| Chopping ripple at FOUT, on the simulator's own points (mVpp) | at most 1 | 0.278 (ff_hot, ECG) | ripple |
| Closed-loop gain error at AOUT (%) | at most 2 | 0.005 | gain |
| Residual offset, mean +- 3 sigma of 30 samples at tt (uV) | at most 100 | 65.7 | offset |
| Loop phase margin into 20 pF (deg) | at least 55 | 61.9 (ff_hot) | loop |
| Supply current at tt (uA) | at most 230 | 123.7 | supply |
| Model against transistors on ripple at FOUT (dB) | at most 3 | 1.59 (tt, EMG) | model |
| Model's fitted ECG filter frequency at tt (Hz), a row of the project | 300 to 400 | 327.4 | model |
| Logic bench failures, unknown outputs | 0, 0 | 0, 0 | logic |
| Logic bench pair-source failures, a row of the project | 0 | 0 | logic |
| chop_drv's held phases with RSTN low, rows of the project | right in each phase and mode | right at every corner | blk_reset, blk_clk |
| Break-before-make gap (ns), a row of the project | at least 6.3 | 9.03 (ff_hot) | blk_clk |
| Flow violations, setup and hold slack (ns) | 0, at least 0 | 0, 9.19, 0.116 | flow |

The five drawn leaves pass DRC with 0 errors and LVS in their own
configurations, and the project's rule script finds 0 violations on them.
Figures outside the specification's limits, and every part not built yet,
stand in `signoff/pending`, which CI prints.

## Ports

The pins, their levels, the load range of REF and the rules for the clocks,
MODE and RSTN are given in the datasheet under Pins and Integration rules.

## Getting started

You need ngspice 45 with its XSPICE code models and d_cosim, Icarus Verilog
13, Tcl 8.6, GNU make, Magic, netgen, KLayout with its Python module (found
through `PYTHON_EXE`), Yosys and OpenROAD with OpenROAD-flow-scripts under
`FLOW_HOME`, and the IHP SG13G2 PDK under `PDK_ROOT`. `make plots` also needs
gnuplot (Debian's gnuplot-nox), which CI does not use. The sign-off
tool `signoff` is required as well: it runs the benches at the corners,
checks the drawn leaves in DRC and LVS, and holds each figure to the
specification. Its last line is its verdict, and only SIGNOFF PASS is signed
off.

| Command | What it does |
|---|---|
| `make` | builds the logic for co-simulation, the disturbed first stage and the drawn core, then runs every bench at tt and prints its figures |
| `make layout` | draws the five first-stage leaves from `layout/core.tcl` into `build/gds/` |
| `make rules` | measures LU.b and the wide-line space on the drawn core with `scripts/kit_rules.py` |
| `make test` | what CI runs: the build, the tests of the measurement scripts, of the finger merge, of the flow script's parsing and of the rule script with its seven mutations, the Icarus reset test of chop_ctrl with its reset-table comparison, the rule script on the core, then `signoff run` on each configuration in `signoff/` |
| `make run-model-records` | the model and noise benches at tt, then the long records on the model (`doc/runs.rst`) |
| `make plots` | redraws the datasheet's curves in `doc/img/` from those runs with gnuplot |
| `make run-datasheet` | the supply rejection, input impedance, power-up, MODE change, stopped clock and reset release runs of `runs/datasheet.toml` at the three corners (`doc/runs.rst`) |
| `make run-crossings`, `make run-input-range`, `make run-offset-duty`, `make run-electrode`, `make run-duty` | runs recorded outside CI in `doc/runs.rst` |
| `make run-dead-source` | the tone and ripple benches at tt on a copy whose test source is dead, which must print no figure (`doc/runs.rst`) |
| `make run-dead-filter`, `make run-pulse-clock`, `make run-held-phase` | gain, tone and ripple on a copy whose filter OTAs have no tail current, the same in EMG on a copy with PULSE clocks, and the clocking bench on a copy whose ci2b cannot fall, each of which must print no figure or fail its rows (`doc/runs.rst`) |
| `make run-tone-windows`, `make run-edge-cost`, `make run-step` | the tone leak over windows from 2 to 22 ms, the time points of each chop edge, and the electrode step at the three corners (`runs/recorded.toml`, `doc/runs.rst`) |
| `make merged` | the drawn leaves extracted and their parallel fingers merged into kit devices, for the recorded comparison in `doc/runs.rst`; sign-off keeps the finger-by-finger extraction |
| `make layout-png` | redraws `doc/img/core.png` from the drawn core |

`.ci/run` installs the Debian packages that the build uses, runs `make test`
and prints `signoff/pending`. A whole CI run on a clean clone of f0706eb with
an empty HOME, on 8 cores with nothing else running, took 1551 s (26 minutes)
and 160 CPU-minutes (user and system time of `.ci/run`), and ended with
SIGNOFF PASS for the five drawn leaves and for chopamp (25 of 25 rows, five
faults caught). The rows still open, run time, CPU budget (80 CPU-minutes)
and the electrode-step recovery, stand in `signoff/pending`.

| Bench | Run time of one run at tt, ECG and EMG (s, in that CI run, eight runs sharing 8 cores) |
|---|---|
| gain | 173, 363 |
| tone (two 100 Hz periods from 2 ms) | 324, 728 |
| corner | 169, 165 |
| model (block runs, transistor ripple run and Icarus) | 107, 178 |
| ripple | 78, 138 |
| supply | 17, 36 |
| offset | 20 to 30 a sample, 60 samples (1495 s in all) |
| noise | 32, 38 (.noise) |
| loop | 78 (.ac, all cases) |
| blk_clk, blk_reset | 71, 1 (one run each a corner) |
| logic, flow | 83, 60 (one run each) |

The EMG gain and tone runs (351 to 365 s and 713 to 733 s at the three
corners) miss the 3 minutes that a transient is allowed; see
`signoff/pending`.

## Design

| Block | Contents | Design current at tt |
|---|---|---|
| bias_gen | weak-inversion constant-gm reference on rhigh, cascoded mirrors, start-up; 5 uA per unit device | 14 uA |
| ref_buf | rhigh divider with a 40 kHz filter and a two-stage Miller buffer; force and sense pins | 22 uA |
| chop_in | four hv CMOS transmission gates | 0 |
| fc_pair | PMOS pair at W/L = 400 with a cascoded 40 uA tail | 40 uA |
| fc_sink | NMOS sinks of 25 uA each, from the same reference as the tail | (in tail) |
| chop_out | four NMOS switches at the folding nodes | 0 |
| fc_load | NMOS cascodes and a self-biased cascode PMOS mirror, Ic = 5 uA a branch | 10 uA |
| out_ab | floating class-AB control, common-source output, Miller Rc and Cc of 48 pF | 35 uA |
| fb_net | ten 8 kOhm rhigh units: Rin and nine in series for Rf | 0 |
| gmc_ota, gmc_lpf | rhigh-degenerated OTAs in weak inversion, two 40 pF MIM capacitors | 1.2 uA |
| lvl_up, chop_drv | level shifters to VDD (CHOP, FSEL, RSTN), break-before-make phase driver | dynamic |
| chop_ctrl | glitch-free clock select, FSEL synchronised to the selected clock | < 1 uA |

Each leaf is one SPICE file in `spice/`, with the reason for each size beside
the device. The parents `fc_stage`, `amp`, `clocking`, `gmc_lpf` and
`chopamp` only connect leaves. `chopamp` instantiates `chop_ctrl` as the
digital macro, with its ports (clk4k, clk10k, mode, rstn, chop, fsel, vddd,
vss), and the product netlist holds nothing else: no wire load, no XSPICE
element and no simulator option. The kit's sg13_hv subcircuit computes the
junction areas from w and ng, because the schematic leaves as, ad, ps and pd
unset.

While RSTN is low, chop_drv's non-overlap loop is opened, so the phases
follow CHOP through plain inverter chains and can overlap by a few
nanoseconds at each edge. The break-before-make gap of about 9 ns holds once
RSTN is high.

## Layout

The first stage and both choppers are drawn by `layout/core.tcl`, one Magic
script that places the kit's device generators and wires them, and writes
one GDS for each leaf. Each leaf has its own configuration in `signoff/`
(kind analog) with one row measured on that leaf alone, and the benches of
`signoff/chopamp.toml` simulate the five leaves as extracted (capacitance)
inside the rest of the schematic.

The input pair is placed as four units a device in ABBA over BAAB, with
dummies at each row end and an N-well of its own on the tail. The sinks are
interdigitated finger by finger with end dummies, the mirror in AB AB over
BA BA with dummies, and the chopper switches are mirrored about the leaf's
centre with straight and crossed straps of equal length.

![Drawn core](doc/img/core.png)

`scripts/kit_rules.py` measures LU.b (every part of an N+ area outside an
N-well within 20 um of a substrate tie) and the space beside a wide line on
Metal1 to Metal5 and TopMetal2 on every leaf, and counts a P+ area as a tie
only where it holds a contact. Its tests in `tests/test_kit_rules.tcl` run it
on small layouts that `tests/cases/make_rule_cases.py` writes into
`build/rule_cases/`. The picture is drawn by `make layout-png`.

## Simulation notes

The benches are plain ngspice decks in `benches/`. Every deck that holds
chopamp includes the bench-side wrapper `benches/chopamp_wrapper.inc` and
sets `.param cosim`. The wrapper holds what the product netlist leaves out:

- `chop_ctrl` as its RTL in Icarus through ngspice's d_cosim, with its
  bridges. d_cosim holds its outputs at 0 through an operating point and runs
  Icarus once in an ngspice process, so the wrapper repeats chop_ctrl's reset
  pass-through in two XSPICE tables, and benches with more than one analysis
  (noise, loop) set `cosim=0`, which ties the RTL outputs low and keeps the
  pass-through. `tests/test_chop_ctrl.tcl` compares those tables with the
  RTL's own outputs in reset, for every MODE and clock level.
- The wire-load estimates of the nets between blocks (0.1 fF/um on each
  net's length: 30 fF on each chopper phase line, 10 to 20 fF on the folding
  and cascode nodes, 50 fF on AOUT and REF, 100 fF on each bias line), as the
  subcircuits `wires_chopamp` and `wires_fc_stage`. `scripts/bench_copy.tcl`
  writes bench copies of those two parents into `build/bench/` with their
  loads placed, and the tone and ripple benches include a copy of the first
  stage with a test source in series with one pair gate
  (`build/bench/fc_stage_disturbed.sp`).

Every bench starts from ngspice's operating point with RSTN low, which opens
chop_drv's latch loop (see Design). The solver also needs `rshunt` of
1 TOhm, because the filter's tails of tens of nA leave nodes it cannot
steer, and a starting guess (`benches/start_guess.inc`) with the signal
nodes at VDD/2, the phase latches in the held phase and the bias generator
at its powered point. Each chopping bench prints no figure unless all of
the following hold:

- REF sits within 10 mV of VDD/2 at t = 0, and AOUT - REF and FOUT - REF
  within 5 mV of their intended values (50 mV in the offset bench, whose
  held phase puts each sample's own offset on them ten times over).
- FOUT - REF drifts by less than 0.1 mV across the window once a tone, its
  harmonics and the chop ripple are fitted out (AOUT - REF in the offset
  bench).
- Every edge of the input and output chopper phases in the window lies
  10 +- 50 ns after its clock edge, every clock edge has its phase edge, and
  no clock edge was stepped over by the solver.
- The filter's bias line ilpf lies between 0.2 and 0.9 V at t = 0 and at
  the end of the run, and where FOUT is read, the mean of FOUT - REF over
  the window lies within 5 mV of the mean of AOUT - REF.
- In the supply, ripple and offset benches the phase line makes two edges a
  chop period, with one more or fewer allowed in the window for a boundary
  that splits an edge.
- In the tone and ripple benches the test source, measured across its own
  terminals, is there: ripple needs its window mean at 1 mV within 1 %, and
  tone divides the 100 Hz amplitude at FOUT by ten times the source's own
  amplitude. The tone leak read over each of its two 100 Hz periods must
  agree with the next within 10 % or 0.01 percentage points (1 % of the
  row's limit), whichever is larger.

Every figure is read on the simulator's own points, with the window start
interpolated between them, so no spike is lost to a resampling grid.

The chop clocks are written out edge by edge as PWL sources
(`benches/clocks.inc`, written by `scripts/clocks.tcl`), because ngspice
steps over the end of a PULSE source's rise in some periods, and CHOP then
changes a microsecond late there.

The gain bench starts the filter on its 100 Hz orbit: its operating point
holds FOUT and the biquad's first integrator where the steady response has
them at t = 0, from the biquad's natural frequency at the corner, and the
ripple bench holds both at REF, where chopping will keep them. The drift
check is the guard: a wrong start only rings longer and prints no figure.
The transients run at `xtrtol = 20` with ngspice's default solver. KLU
saved only 5 to 7 % of a run's time and stopped on "timestep too small" in
more of the electrode-step runs than the default solver (doc/runs.rst).

The loop bench breaks the loop at AOUT, between out_ab and fb_net, where
every feedback path leaves, and `scripts/loop_margin.tcl` forms the loop gain
from Tian's two injections. The other measurement scripts are Tcl as well:
`noise_split.tcl` refers each device's output noise to the input at its own
frequency, `chop_average.tcl` averages over whole chop periods (or takes the
peak-to-peak span of the window, or the mean span of each chop period),
`fourier.tcl` takes one Fourier coefficient over whole periods and
`model_fit.tcl` turns the model's block runs into its parameters. Their tests
are in `tests/test_scripts.tcl`, `tests/test_waves.tcl` and
`tests/test_records.tcl`, with inputs in `tests/cases/` made by
`tests/cases/make_cases.tcl` and, at test time, by
`tests/cases/make_wave_cases.tcl`. The noise split fails when a chopped
instance it is given matches no device, so a renamed or flattened first stage
cannot be counted at 10 Hz unnoticed.

The design review's findings and where each is covered are in
`doc/design_review.rst`; the design failures met so far are in
`doc/failures.rst`.

## Model, logic and flow

`model/chopamp.sv` is a real-number SystemVerilog model with chopamp's pins,
real-valued for the analog ones, around the product's `rtl/chop_ctrl.sv`. It
follows the circuit's equations: the input chopper, the pair with its
offset behind that chopper, the output chopper, a two-pole amplifier closed
by the feedback factor, and the biquad of each mode with the OTA mirrors'
third pole and their input feedthrough to FOUT. `scripts/model_bench.tcl` fits
its parameters to block runs (`benches/model_blocks.sp`) at each corner and
mode, runs the transistor ripple case and the model with 1 mV DC at the pair,
and prints the difference between the two ripples (model bench, model_ripple
row). The records too long for CI, a 10 s ECG-shaped input, the output noise
over 0.05 to 150 Hz and the gain from 0.05 Hz to 5 kHz, run on the model
(`make run-model-records`, results in `doc/runs.rst`).

`model/logic_tb.sv` is the logic's self-checking testbench around chop_ctrl
and the model, run by `scripts/logic_bench.tcl` with the model fitted at tt.
It checks the reset pass-through, that CHOP runs at the selected clock and
FSEL names it, that FSEL changes on a rising edge of its clock, that no CHOP
pulse is shorter than half a 10 kHz period, that FOUT returns to its steady
100 Hz amplitude after a MODE change each way with both clocks running, and
that chopping resumes once RSTN is pulsed after the old clock has stopped.
Since CHOP cancels out of the model's signal path when both choppers share
its sign, the bench also puts 1 mV DC on the model's pair test source and
requires FOUT's mean over a whole 100 Hz period to stay within 0.1 mV of the
period before (a CHOP that stops moves it by about 10 mV), and checks FSEL by
the gain of a 600 Hz tone, where the modes differ about threefold. The bench
prints its failed checks as logic.failures and the failed pair-source checks
on their own as logic.pair_failures, and a copy whose CHOP stops must fail the
logic_pair_failures row. The Icarus reset test in
`tests/chop_ctrl_reset_tb.sv` samples the outputs every 1 us and fails at
once on an unknown one, bounds every edge wait in clock cycles, has a
watchdog that ends the run with a failing summary, and runs under `timeout`.
`tests/test_chop_ctrl.tcl` requires a copy with CHOP and FSEL unknown from
1 ms to count unknown samples, and a copy of the test whose clocks never
start to end on the watchdog's failing line.

`scripts/flow.tcl` runs the PDK's stock OpenROAD flow on chop_ctrl with the
sg13g2 standard cells (`flow/config.mk`, `flow/chop_ctrl.sdc`) into
`build/flow/`, at the slow and fast corners with a 5 % derate, and prints the
routing and antenna violations and the worst setup and hold slack. The SDC
defines both input clocks and the clocks that the select makes. Two parts of
chop_ctrl are not timed by it: the MODE latch, whose enable is RSTN and
carries no clock, and the glitch-free condition of the clock gate, which
synthesis folds into one AND-OR cell on which OpenSTA infers no gating
check. The logic bench flags any short CHOP pulse, so the clock gate is
checked in simulation, and the MODE latch only through the reset and MODE
sequences that it runs. The SDC finds the mux and
gate cells by walking back from the registers, so a change in how synthesis
maps them stops the flow with an error rather than timing a wrong path.

## References

- Eritha and Tanno, Design of Low 1/f Noise Folded Cascode Operational
  Amplifier by Using Chopper Stabilization Technique, Section 3: the output
  chopper at the folding nodes.
- Design of Low 1/f Noise Operational Amplifier Cell Using Chopper
  Stabilization Technique, master thesis, University of Miyazaki, 2017,
  Chapter III: the folded cascode with a class-AB common-source output, level
  shifter and Miller RC compensation. This IP keeps the topology and none of
  the sizing.
