chopamp datasheet
=================

chopamp is a chopper-stabilized biopotential amplifier for a wearable ECG
and EMG patch, delivered as hard IP on IHP SG13G2. It amplifies the signal
between two skin electrodes by 10 with an untrimmed input noise of 33 to
39 nV/rtHz at 10 Hz, filters the result in a gm-C biquad whose corner is
350 Hz for ECG or 1 kHz for EMG, and drives the reference electrode from
its own buffer at VDD/2. It runs from 3.0 to 3.6 V over -10 to 70 C and
draws 124 uA at 3.3 V.

Block diagram
-------------

::

   electrode -10k- INP -> chop_in -> fc_pair -> chop_out -> fc_load -> out_ab --+--> AOUT -> gmc_lpf -> FOUT
                    FB  ->  (CMOS TG)  (PMOS,     (NMOS at    (cascodes,  (class AB, |     (biquad)
                     ^                  fc_sink)   folding)    mirror)     Rc, Cc)    |
                     +--------- fb_net: Rf = 72k, Rin = 8k (rhigh) <-----------------+
                                            Rin -> ref_buf -> REF -10k- reference electrode
   CLK4K CLK10K MODE RSTN -> chop_ctrl -> buffer -> level shifters -> phase driver -> chopper phases
   bias_gen (constant gm, start-up) -> every analog block

The input chopper modulates the electrode signal up to the chop frequency
ahead of the PMOS folded-cascode pair. The output chopper sits at the
folding nodes and demodulates it back, so the pair's offset and flicker
noise leave at the chop frequency and are removed by the biquad. The mirror
load above the output chopper is not chopped and is sized so that its share
of the input noise stays small. rhigh feedback sets the gain to 10, and the
class-AB output drives AOUT directly.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 3.0 to 3.6 V
     - analog supply and ground
   * - VDDD
     - supply
     - 1.08 to 1.32 V
     - supply of chop_ctrl and of the level shifter inputs
   * - INP
     - input
     - REF +- 20 mV, signal and DC together
     - signal electrode, through its own electrode resistance
   * - REF
     - output
     - VDD/2
     - drives the reference electrode, and is the reference of AOUT and FOUT
   * - AOUT
     - output
     - REF + 10 (INP - REF)
     - amplifier output, up to 20 pF
   * - FOUT
     - output
     - AOUT filtered
     - biquad capacitor node, at most 2 pF and no DC load
   * - CLK4K, CLK10K
     - input
     - VDDD logic
     - chop clocks of 4 kHz and 10 kHz, duty 50 % +- 0.15 %
   * - MODE
     - input
     - VDDD logic
     - 0 for ECG (4 kHz chop, 350 Hz corner), 1 for EMG (10 kHz, 1 kHz)
   * - RSTN
     - input
     - VDDD logic
     - reset of chop_ctrl, active low

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - VDD
     - 3.0 to 3.6 V
   * - VDDD
     - 1.08 to 1.32 V
   * - Temperature
     - -10 to 70 C
   * - Reference electrode
     - 0 to 100 kOhm to a body of 200 pF, with up to 20 pF on REF
   * - Signal electrode
     - 10 kOhm as characterized
   * - AOUT load
     - up to 20 pF
   * - FOUT load
     - up to 2 pF, no DC load

No feedback current flows in either electrode, so the gain does not follow
the skin contact.

Integration rules
-----------------

Remove the electrode's DC offset ahead of INP. INP must stay within 20 mV
of REF, signal and DC together: that is the range that the recorded runs
(``make run-input-range``) hold every row over, and 20 mV already puts
AOUT 200 mV away from REF.

Keep the duty of both clocks within 50 % +- 0.15 %. The choppers take the
selected clock's duty, and a duty error D leaks a disturbance at the pair to
the output as abs(2D - 1) of its amplified value.

Keep both clocks running through a change of MODE. chop_ctrl releases the
old clock on its own falling edge before it enables the new one, so a
stopped old clock would hold CHOP at one level. If the SoC must stop the
old clock, pulse RSTN low after the change: chopping resumes on the new
clock at once. While RSTN is low, CHOP follows the selected clock directly,
FSEL follows MODE, and the chopper phases lose their break-before-make gap
of about 9 ns.

Allow FOUT to settle after power-up and after a MODE change before you
use it (see the table below).

Characterization
----------------

The figures below come from three kinds of run:

- CI: ``signoff run signoff/chopamp.toml`` in a whole CI run on a clean
  clone, in which the five first-stage leaves (chop_in, fc_pair, fc_sink,
  chop_out, fc_load) are simulated as extracted from the drawn core with
  their capacitance, inside the rest of the schematic. This is the
  extracted core in the tables. The transient rows (gain, tone, ripple,
  corner, supply and the model's ripple) come from the CI run of fdcf498,
  with the chop clocks written out edge by edge, and the other rows from the
  CI run of b0eeb9f, whose held-phase benches the later changes did not
  touch.
- Recorded runs outside CI, made by the make targets that
  ``doc/runs.rst`` names, on the same netlists.
- The real-number model in ``model/chopamp.sv``, whose parameters the model
  bench fits to block runs of the same netlists at each corner.

The corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -10 C, passives wcs) and
ff_hot (3.6 V, 70 C, passives bcs). ECG is mode 0 and EMG mode 1. Noise is
an estimate from .noise with the choppers held in one phase, because
ngspice has no periodic noise analysis: devices ahead of the output chopper
count at the chop frequency, and the others at 10 Hz.

.. list-table:: Figures at each corner and mode (the loop, refloop and startup benches run in ECG mode)
   :header-rows: 1

   * - Figure
     - Limit
     - tt, ECG
     - tt, EMG
     - ss_cold, ECG
     - ss_cold, EMG
     - ff_hot, ECG
     - ff_hot, EMG
     - Run and netlist
   * - Input noise at 10 Hz ahead of the filter (nV/rtHz, estimate from .noise)
     - at most 80
     - 35.9
     - 34.4
     - 34.5
     - 33.0
     - 38.7
     - 37.2
     - noise, CI, extracted core
   * - Filter's own noise at 10 Hz, referred to INP (nV/rtHz, estimate from .noise)
     - reported
     - 133
     - 88
     - 145
     - 91
     - 120
     - 84
     - noise, CI, extracted core
   * - Noise over 0.05 to 150 Hz, referred to INP (uVpp, 6.6 x rms, estimate)
     - reported
     - 11.2
     - 7.9
     - 
     - 
     - 
     - 
     - model records at tt (make run-model-records), model
   * - Closed-loop gain at AOUT, 5 mV at 100 Hz (V/V)
     - 9.8 to 10.2
     - 9.9999
     - 9.9999
     - 10.000
     - 10.000
     - 9.9995
     - 9.9995
     - gain, CI of fdcf498, extracted core
   * - Gain to FOUT at 100 Hz (V/V)
     - 9.5 to 10.5
     - 10.093
     - 10.020
     - 10.027
     - 10.039
     - 10.055
     - 10.007
     - gain, CI of fdcf498, extracted core
   * - 100 Hz tone leak at FOUT at 50 % clock duty, 1 mV at the pair (%)
     - at most 1
     - 0.0018
     - 0.0040
     - 0.0027
     - 0.0048
     - 0.0024
     - 0.0038
     - tone, CI of fdcf498, extracted core
   * - Chopping ripple at FOUT over the window, 1 mV DC at the pair (mVpp)
     - at most 1
     - 0.131
     - 0.098
     - 0.107
     - 0.095
     - 0.278
     - 0.255
     - ripple, CI of fdcf498, extracted core
   * - Chopping ripple in each chop period, transistors (mVpp)
     - 
     - 0.108
     - 0.096
     - 0.080
     - 0.089
     - 0.276
     - 0.250
     - model, CI of fdcf498, extracted core
   * - Chopping ripple in each chop period, model (mVpp)
     - 
     - 0.090
     - 0.080
     - 0.086
     - 0.092
     - 0.285
     - 0.256
     - model, CI of fdcf498, model fitted to the extracted core
   * - Model against transistors on ripple (dB)
     - at most 3
     - 1.56
     - 1.59
     - 0.58
     - 0.29
     - 0.28
     - 0.21
     - model, CI of fdcf498
   * - Filter -3 dB frequency (Hz)
     - 
     - 351
     - 1009
     - 227
     - 649
     - 596
     - 1726
     - model bench's block runs, CI, extracted core
   * - Gain at the mode's corner frequency, 350 Hz or 1 kHz (V/V)
     - 6.31 to 7.94, tt only
     - 7.09
     - 7.15
     - 
     - 
     - 
     - 
     - corner, CI of fdcf498, extracted core
   * - Loop phase margin, worst of both phases and a 1 Ohm to 100 kOhm reference electrode (deg)
     - at least 55
     - 68.6
     - 
     - 73.2
     - 
     - 61.9
     - 
     - loop, CI, extracted core
   * - Loop crossover at that worst case (kHz)
     - 
     - 168
     - 
     - 115
     - 
     - 262
     - 
     - loop, CI, extracted core
   * - Closed-loop peaking, signal electrode to AOUT - REF (dB)
     - 
     - 0.39
     - 
     - 0.36
     - 
     - 0.57
     - 
     - loop, CI, extracted core
   * - REF buffer phase margin with Rin returned to a fixed VDD/2, worst electrode (deg)
     - at least 55
     - 73.0
     - 
     - 77.1
     - 
     - 67.3
     - 
     - refloop, CI, schematic
   * - Supply current, both supplies (uA)
     - at most 230, tt only
     - 123.5
     - 123.7
     - 
     - 
     - 
     - 
     - supply, CI of fdcf498, extracted core
   * - Bias settling after VDD reaches 90 % of a 1 ms ramp (us)
     - at most 100
     - 0
     - 
     - 0
     - 
     - 0
     - 
     - startup, CI, schematic
   * - Supply rejection at 100 Hz, 30 mV on VDD, at FOUT referred to INP (dB)
     - 
     - 57.1
     - 61.1
     - 54.7
     - 60.1
     - 59.1
     - 62.0
     - psrr (make run-psrr), extracted core
   * - Supply rejection at 1 kHz, the same (dB)
     - 
     - 46.2
     - 43.1
     - 47.1
     - 45.8
     - 44.7
     - 41.8
     - psrr (make run-psrr), extracted core
   * - Input impedance at 10 Hz (GOhm)
     - 
     - 53.5
     - 29.5
     - 70.6
     - 21.5
     - 26.5
     - not resolved
     - zin (make run-zin), extracted core
   * - INP current with INP at REF (pA)
     - 
     - 59.7
     - 42.9
     - 60.3
     - 54.0
     - 56.9
     - 30.0
     - zin (make run-zin), extracted core
   * - Time to a valid FOUT after a 5 ms VDD ramp (ms)
     - 
     - 1.75
     - 0.1
     - failed
     - 0.1
     - 0.75
     - 0
     - powerup (make run-powerup), extracted core
   * - Time to a valid FOUT after a MODE change from this mode, both clocks running (ms)
     - 
     - 1.3
     - 2.75
     - 1.7
     - 3.75
     - 1.1
     - 2.0
     - mode_change (make run-mode-change), extracted core
   * - Time to a valid FOUT after a stopped clock and an RSTN pulse (ms)
     - 
     - 0.7
     - 2.25
     - 1.1
     - 3.25
     - 0.4
     - 1.5
     - clock_stop (make run-clock-stop), extracted core

In chopamp, Rin returns to FB, which the amplifier holds at INP, so REF also
drives the body capacitance through Rin and the buffer's phase margin is
lower than the REF buffer row above.

To the tone leak row, a duty error D adds abs(2D - 1) of the amplified
disturbance, 0.3 % at the 50.15 % limit (see Integration rules).

Time to a valid FOUT counts from the end of the ramp, the MODE change or the
end of the RSTN pulse to the start of the first 10 ms window after which
every window holds the 100 Hz amplitude within 2 % and the mean within
0.1 mV. The power-up run at ss_cold in ECG stopped on "timestep too small"
in ngspice and gives no figure. At ff_hot in EMG the input impedance run did
not resolve the change of the INP current. ``doc/runs.rst`` gives each
method and its limits.

The residual offset is taken at tt over 30 mismatch samples in each mode
(offset bench, CI, extracted core): its mean is -16.7 uV in ECG and
-16.6 uV in EMG and its sigma 16.3 and 16.4 uV, so mean +- 3 sigma spans
-65.7 to +32.6 uV, against the specification's 100 uV. The filter's own offset over
the same samples, referred to INP, has a sigma of 74 uV in ECG and 79 uV in
EMG. It is not part of the offset row, and you should take it into account
if you use FOUT at DC.

Curves
------

The curves are drawn by ``make plots`` from the runs of
``make run-model-records`` at tt, with the drawn core extracted.

.. image:: img/noise.png

The noise estimate ahead of the filter (AOUT) and at FOUT, referred to
INP, up to half the chop frequency. The chopped devices are taken at the
chop frequency, so the rise below 10 Hz at AOUT comes from the devices
after the output chopper and the feedback resistors. At FOUT the filter's
OTAs add their own noise, and above the corner the curve rises because the
filter's noise is referred to INP through the filter's falling gain.

.. image:: img/filter.png

The filter's response from AOUT to FOUT in both modes. Above 10 kHz it
flattens near -46 dB, because the OTA inputs feed AOUT through to FOUT.

.. image:: img/ripple.png

FOUT - REF with 1 mV of DC in series with one gate of the input pair, in
ECG: the transistors and the model, which the model bench compares at every
corner.

.. image:: img/loop.png

The loop gain broken at AOUT by Tian's method, ECG phase 0, with a 10 kOhm
reference electrode.

.. image:: img/core.png

The drawn first stage and choppers, from ``layout/core.tcl``.

Real-number model
-----------------

``model/chopamp.sv`` has chopamp's pins one to one, with real-valued analog
pins (the REF pin is ``ref_out``, because ``ref`` is a keyword) and logic
pins as logic. It instantiates the product's ``rtl/chop_ctrl.sv``, so CHOP
and FSEL are exactly those of the logic. Its equations follow the circuit:

- the input chopper multiplies INP - FB by CHOP (+-1);
- the pair adds its offset and any test disturbance behind that chopper;
- the output chopper multiplies by CHOP again, and the mirror's offset adds
  after it;
- the first stage and the class-AB stage each have a gain and a pole, with
  the feedback factor closing the loop, solved implicitly at each step;
- the biquad has its corner, Q and gain in each mode, selected by FSEL,
  with the third pole of the OTA mirrors and the feedthrough of the OTA
  inputs to FOUT.

.. list-table:: Model parameters and the block run each comes from
   :header-rows: 1

   * - Parameter
     - Block run (``benches/model_blocks.sp``)
   * - STAGE_GAIN, OUTPUT_GAIN
     - first stage output against the pair's input, and the loop gain over
       the feedback factor, below the dominant pole
   * - POLE1_HZ, POLE2_HZ
     - two poles fitted to the loop gain's DC value, crossover and margin
       (Tian's method at AOUT)
   * - BETA
     - (FB - REF) / (AOUT - REF) in the closed loop
   * - PAIR_SIGN, VOS_PAIR, VOS_OUT
     - AOUT in each held chop phase and the sign of the transfer from one
       pair gate to AOUT
   * - REF_RATIO
     - REF over VDD at the operating point
   * - FILTER_GAIN, FILTER_HZ, FILTER_Q (each mode)
     - FOUT / AOUT at low frequency and at its -90 degree point, with the
       third pole taken out
   * - FILTER_POLE_HZ, FEED_HZ, FEED (each mode)
     - a search over the filter's sweep above twice its corner
   * - FILTER_OFFSET
     - FOUT - AOUT at the operating point
   * - NOISE_INPUT, NOISE_FILTER
     - the noise bench's in_nv and filter_nv, taken as white (records only)

The model bench (``scripts/model_bench.tcl``) fits these at each corner and
mode, runs the transistor ripple case and the model with 1 mV DC at the
pair, and prints the difference between the two ripples. The parameters of
each run stand in its ``model_parameters.txt`` and as notes in its log.
