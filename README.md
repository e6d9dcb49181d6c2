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

Every figure below comes from `signoff run signoff/chopamp.toml` on the
committed design, with the five first-stage leaves (chop_in, fc_pair,
fc_sink, chop_out, fc_load) extracted from `layout/core.tcl` with their
capacitance and simulated inside the rest of the schematic. Each figure's run
is named by its bench and corner. ECG is mode 0 and EMG is mode 1. The noise
of a clocked circuit is an estimate from .noise with the choppers held in one
phase, since ngspice has no periodic noise analysis.

| Figure | Limit | tt, ECG | tt, EMG | ss_cold, ECG | ss_cold, EMG | ff_hot, ECG | ff_hot, EMG | Bench |
|---|---|---|---|---|---|---|---|---|
| Input noise at 10 Hz ahead of the filter (nV/rtHz, estimate from .noise) | at most 80 | 35.9 | 34.4 | 34.5 | 33.0 | 38.7 | 37.2 | noise |
| Noise at FOUT at 10 Hz, referred to INP (nV/rtHz, estimate from .noise) | reported | 133 | 88 | 145 | 91 | 120 | 84 | noise |
| Filter offset, referred to INP (uV, nominal) | reported | 23.7 | 13.5 | 16.7 | 9.4 | 29.3 | 13.9 | noise |
| Closed-loop gain at AOUT, 5 mV at 100 Hz (V/V) | 9.8 to 10.2 | 10.000 | 10.000 | 10.000 | 10.000 | 9.9995 | 9.9995 | gain |
| Gain to FOUT at 100 Hz (V/V) | 9.5 to 10.5 | 10.095 | 10.020 | 10.030 | 10.039 | 10.055 | 10.007 | gain |
| 100 Hz tone leak at FOUT (%) | at most 1 | 0.0006 | 0.37 | 0.0023 | 0.41 | 0.0003 | 0.35 | tone |
| Chopping ripple at FOUT - REF (mVpp) | at most 1 | 0.089 | 0.197 | 0.102 | 0.180 | 0.268 | 0.379 | ripple |
| Gain at the filter corner (V/V) | 6.31 to 7.94, tt only | 7.09 | 7.15 | | | | | corner |
| Supply current (uA) | at most 230, tt only | 123.5 | 123.6 | | | | | supply |
| Loop phase margin, worst of both phases and a 1 Ohm to 100 kOhm reference electrode (deg) | at least 55 | 68.6 | | 73.2 | | 61.9 | | loop |
| Loop crossover at that worst case (kHz) | | 168 | | 115 | | 262 | | loop |
| Closed-loop peaking, signal electrode to AOUT - REF (dB) | | 0.39 | | 0.36 | | 0.57 | | loop |
| REF buffer phase margin, worst electrode (deg) | at least 55 | 73.0 | | 77.1 | | 67.3 | | refloop |
| Bias settling after VDD reaches 90 % (us) | at most 100 | 0 | | 0 | | 0 | | startup |

The loop is broken at AOUT by Tian's method. The loop, refloop and startup
benches run in ECG mode. The bias is already within 5 % of its powered value
when VDD reaches 90 % of its ramp, so the start-up figure is 0 at every
corner.

The residual offset (offset bench, 30 mismatch samples in each mode at tt,
every sample finished) has a mean of -16.5 uV and a sigma of 16.2 uV (ECG)
and 16.4 uV (EMG), so mean +- 3 sigma spans -65.7 to +32.9 uV against the
limit of 100 uV (signoff's 3-sigma figure is 31.9 uV in ECG and 32.9 uV in
EMG). The cascode current Ic stays between 4.65 and 5.32 uA over
the samples. The filter's own offset over the same samples, referred to the
input, has a sigma of 74 uV (ECG) and 79 uV (EMG); it is reported and is not
part of the row.

| Drawn leaf | Area (um2) | DRC errors | LVS | Own row, worst of three corners |
|---|---|---|---|---|
| chop_in | 119 | 0 | match | on-resistance 1.26 kOhm (at most 2) |
| fc_pair | 8,294 | 0 | match | tail 39.95 to 40.00 uA (38 to 42) |
| fc_sink | 806 | 0 | match | sink 24.92 to 24.95 uA (23.75 to 26.25) |
| chop_out | 45 | 0 | match | on-resistance 0.55 kOhm (at most 2) |
| fc_load | 5,487 | 0 | match | mirror error 0.59 nA (at most 5) |
| own rules, LU.b and wide-line space (`make rules`) | | 0 violations on every leaf | | |

Runs recorded outside CI (the crossings of the ranges, 20 mV of DC on INP,
the clock duty at both ends, a 100 kOhm reference electrode) are in
`doc/runs.rst`. Figures outside the specification's limits, and every part
not built yet, stand in `signoff/pending`, which CI prints.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V | analog supply and ground |
| VDDD | supply | 1.08 to 1.32 V | supply of chop_ctrl and of the level shifter inputs |
| INP | input | REF +- 20 mV, DC and signal together | signal electrode; electrode DC offset must be removed ahead of it |
| REF | output | VDD/2 | drives the reference electrode and is the reference of AOUT and FOUT |
| AOUT | output | REF + 10 (INP - REF) | amplifier output, up to 20 pF |
| FOUT | output | AOUT filtered | biquad capacitor node, at most 2 pF and no DC load |
| CLK4K, CLK10K | input | VDDD logic | chop clocks of 4 kHz and 10 kHz, duty 50 % +- 0.15 % |
| MODE | input | VDDD logic | 0 for ECG (4 kHz chop, 350 Hz corner), 1 for EMG (10 kHz, 1 kHz) |
| RSTN | input | VDDD logic | reset of chop_ctrl, active low |

The choppers take the selected clock's duty, and a duty error leaks a
disturbance at the pair to the output as |2D - 1| of its amplified value, so
the clock duty must stay within 50 % +- 0.15 %.

Both clocks must keep running through a change of MODE. The old clock is
released on its own edge before the new one is enabled, so a stopped old
clock would hold CHOP at one level. If the SoC stops the old clock, RSTN must
be pulsed low after the change. While RSTN is low, CHOP follows the selected
clock directly, FSEL follows MODE, and the chopper phases lose their
break-before-make gap (see Design).

REF is specified for a reference electrode of 0 to 100 kOhm to a body of
200 pF, with up to 20 pF on the pin itself. No feedback current flows in
either electrode.

## Getting started

You need ngspice 45 with its XSPICE code models and d_cosim, Icarus Verilog
13, Tcl 8.6, GNU make, Magic, netgen, KLayout with its Python module (found
through `PYTHON_EXE`) and the IHP SG13G2 PDK under `PDK_ROOT`. The sign-off
tool `signoff` is required as well: it runs the benches at the corners,
checks the drawn leaves in DRC and LVS, and holds each figure to the
specification. Its last line is its verdict, and only SIGNOFF PASS is signed
off.

| Command | What it does |
|---|---|
| `make` | builds the logic for co-simulation, the disturbed first stage and the drawn core, then runs every bench at tt and prints its figures |
| `make layout` | draws the five first-stage leaves from `layout/core.tcl` into `build/gds/` |
| `make rules` | measures LU.b and the wide-line space on the drawn core with `scripts/kit_rules.py` |
| `make test` | what CI runs: the build, the tests of the measurement scripts and of the rule script, the Icarus reset test of chop_ctrl, the rule script on the core, then `signoff run` on each configuration in `signoff/` |
| `make run-crossings`, `make run-input-range`, `make run-offset-duty`, `make run-electrode`, `make run-duty` | runs recorded outside CI in `doc/runs.rst` |
| `make layout-png` | redraws `doc/img/core.png` from the drawn core |

`.ci/run` installs the Debian packages that the build uses, runs `make test`
and prints `signoff/pending`. A whole CI run on a clean clone with an empty
HOME took 1423 s (24 minutes) on 8 cores and 162 CPU-minutes of simulation,
and ended with SIGNOFF PASS for the five drawn leaves and SIGNOFF OPEN for
chopamp, whose open rows all stand in `signoff/pending`.

| Bench | Run time of one transient at tt, ECG and EMG (s, eight runs sharing 8 cores) |
|---|---|
| gain | 348, 595 |
| tone | 318, 575 |
| ripple | 161, 186 |
| corner | 226, 233 |
| offset | 32 a sample |
| supply | 24, 53 |
| noise, loop | 17 (.noise), 90 (.ac, all cases) |

The gain and tone runs miss the 3 minutes that a transient is allowed; see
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
`chopamp` only connect leaves, and `wires.sp` holds the estimated wire loads
of the nets between blocks (0.1 fF/um on each net's length: 30 fF on each
chopper phase line, 10 to 20 fF on the folding and cascode nodes, 50 fF on
AOUT and REF, 100 fF on each bias line). The kit's sg13_hv subcircuit
computes the junction areas from w and ng, because the schematic leaves as,
ad, ps and pd unset.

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

The benches are plain ngspice decks in `benches/`. The tone and ripple
benches include `build/fc_stage_disturbed.sp`, which `scripts/disturb.tcl`
writes from the first-stage parent with a test source in series with one
pair gate. The product netlist holds no test source.

chop_ctrl runs as its RTL in Icarus through ngspice's d_cosim. d_cosim holds
its outputs at 0 through an operating point and runs Icarus once in an
ngspice process, so `clocking.sp` repeats chop_ctrl's reset pass-through in
two XSPICE tables, and benches with more than one analysis (noise, loop) set
`cosim=0`, which ties the RTL outputs low and keeps the pass-through.

Every bench starts from ngspice's operating point with RSTN low, which opens
chop_drv's latch loop (see Design). The solver also needs `rshunt` of
1 TOhm, because the filter's tails of tens of nA leave nodes it cannot
steer, and a starting guess (`benches/start_guess.inc`) with the signal
nodes at VDD/2, the phase latches in the held phase and the bias generator
at its powered point. Each chopping bench checks that REF sits within 10 mV
of VDD/2 and AOUT - REF and FOUT - REF within 5 mV at t = 0, and that FOUT -
REF drifts by less than 0.1 mV across its window once a tone, its harmonics
and the chop ripple are fitted out; it prints no figure otherwise.

The loop bench breaks the loop at AOUT, between out_ab and fb_net, where
every feedback path leaves, and `scripts/loop_margin.tcl` forms the loop gain
from Tian's two injections. The other measurement scripts are Tcl as well:
`noise_split.tcl` refers each device's output noise to the input at its own
frequency, `chop_average.tcl` averages over whole chop periods (or takes the
peak-to-peak span) and `fourier.tcl` takes one Fourier coefficient over whole
periods. Their tests are in `tests/test_scripts.tcl`, with inputs in
`tests/cases/` made by `tests/cases/make_cases.tcl`.

The design review's findings and where each is covered are in
`doc/design_review.rst`; the design failures met so far are in
`doc/failures.rst`.

## References

- Eritha and Tanno, Design of Low 1/f Noise Folded Cascode Operational
  Amplifier by Using Chopper Stabilization Technique, Section 3: the output
  chopper at the folding nodes.
- Design of Low 1/f Noise Operational Amplifier Cell Using Chopper
  Stabilization Technique, master thesis, University of Miyazaki, 2017,
  Chapter III: the folded cascode with a class-AB common-source output, level
  shifter and Miller RC compensation. This IP keeps the topology and none of
  the sizing.
