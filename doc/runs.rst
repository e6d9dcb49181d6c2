Recorded runs
=============

These runs are made outside CI by make targets, and their results are kept
here. The electrode and duty runs below the crossings were made on the
schematic at tt before the first stage was drawn. The crossing, input-range
and offset-duty runs simulate the five first-stage leaves extracted
(capacitance) inside the rest of the schematic.

Crossings of the ranges
-----------------------

``make run-crossings`` runs each block's shortest bench once at the
crossings of the specification's ranges, from ``runs/crossings.toml``:

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - VDD
     - Temperature
     - rhigh, cap_cmim
   * - ss_hot
     - ss
     - 3.0 V
     - 70 C
     - typical
   * - ff_hot_low
     - ff
     - 3.0 V
     - 70 C
     - bcs
   * - ss_cold_bcs
     - ss
     - 3.0 V
     - -10 C
     - bcs
   * - ff_hot_wcs
     - ff
     - 3.6 V
     - 70 C
     - wcs

Every block works there, and every row that the benches carry is met, so no
crossing is kept as a row of its own.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - ff_hot_low
     - ss_cold_bcs
     - ff_hot_wcs
   * - bias unit current, blk_bias (uA)
     - 6.44
     - 8.85
     - 5.63
     - 4.99
   * - start-up, settle_us
     - 0
     - 0
     - 0
     - 0
   * - REF buffer margin, worst electrode (deg)
     - 72.8
     - 67.7
     - 69.7
     - 75.1
   * - loop margin, worst case (deg)
     - 67.1
     - 61.6
     - 63.4
     - 71.9
   * - filter corner, ECG and EMG, blk_lpf (Hz)
     - 368, 1063
     - 540, 1567
     - 470, 1358
     - 283, 812
   * - chop_in on-resistance (kOhm)
     - 1.60
     - 1.09
     - 1.26
     - 0.80
   * - chop_out on-resistance (kOhm)
     - 0.76
     - 0.64
     - 0.55
     - 0.51
   * - fc_pair tail (uA)
     - 39.9
     - 39.9
     - 39.9
     - 39.9
   * - fc_sink, each sink (uA)
     - 24.9
     - 25.0
     - 24.9
     - 25.0
   * - fc_load mirror error (nA)
     - 0.02
     - 0.02
     - 0.02
     - 0.64
   * - ripple at FOUT, ECG and EMG (mVpp)
     - 0.106, 0.216
     - 0.258, 0.371
     - 0.169, 0.286
     - 0.068, 0.191

The filter corner moves from -19 % to +54 % across these crossings, inside
the -35 % to +65 % that the passives allow.

100 kOhm reference electrode
----------------------------

``make run-electrode`` runs the gain bench with the reference electrode at
100 kOhm in place of 10 kOhm. The gain does not follow the electrode,
because Rin returns to ref_buf and no feedback current flows in the
electrode.

.. list-table::
   :header-rows: 1

   * - Mode
     - gain.amp (V/V)
     - gain.out (V/V)
   * - 0 (ECG)
     - 10.000
     - 10.096
   * - 1 (EMG)
     - 10.000
     - 10.021

Clock duty at the ends of its range
-----------------------------------

``make run-duty`` runs the tone bench with both clocks at 49.85 % and
50.15 % duty. The leak stays under the specification's 1 % at both ends.
The EMG leak differs between the two ends because the level shifter's
rising and falling delays differ by about 2 ns, which adds to the duty error
at one end and takes from it at the other.

.. list-table::
   :header-rows: 1

   * - Duty
     - Mode
     - tone.leak_pct (%)
   * - 49.85 %
     - 0 (ECG)
     - 0.303
   * - 50.15 %
     - 0 (ECG)
     - 0.303
   * - 49.85 %
     - 1 (EMG)
     - 0.647
   * - 50.15 %
     - 1 (EMG)
     - 0.069

Offset at the ends of the duty range
------------------------------------

``make run-offset-duty`` runs the offset bench with both clocks at 49.85 %
and 50.15 % duty, on the first 10 of the offset row's mismatch samples in
each mode (the same seeds as the row's samples 1 to 10). Every sample
finished. The duty error does not move the residual offset, because the
offset bench has no disturbance at the pair for the duty to leak.

.. list-table::
   :header-rows: 1

   * - Duty
     - Mode
     - Mean (uV)
     - Sigma (uV)
     - Span (uV)
   * - 50 % (row's samples 1 to 10)
     - 0 (ECG)
     - -19.2
     -
     -
   * - 49.85 %
     - 0 (ECG)
     - -19.2
     - 12.7
     - -38.8 to -1.9
   * - 50.15 %
     - 0 (ECG)
     - -19.4
     - 11.7
     - -35.9 to -3.0
   * - 50 % (row's samples 1 to 10)
     - 1 (EMG)
     - -19.0
     -
     -
   * - 49.85 %
     - 1 (EMG)
     - -19.0
     - 12.8
     - -38.8 to -1.4
   * - 50.15 %
     - 1 (EMG)
     - -19.0
     - 11.8
     - -35.5 to -2.2

20 mV of DC on INP
------------------

``make run-input-range`` runs the gain and ripple benches with 20 mV of DC
between the body and INP at ss_cold and ff_hot in both modes. Each bench
prints the DC it measured at INP - REF beside its figure.

.. list-table::
   :header-rows: 1

   * - Corner, mode
     - INP - REF (mV)
     - gain.amp (V/V)
     - gain.out (V/V)
     - ripple.pp_mv (mVpp)
   * - ss_cold, ECG
     - 20.0
     - 10.000
     - 10.034
     - 0.094
   * - ss_cold, EMG
     - 20.0
     - 10.000
     - 10.038
     - 0.172
   * - ff_hot, ECG
     - 20.0
     - 9.9995
     - 10.054
     - 0.273
   * - ff_hot, EMG
     - 20.0
     - 9.9994
     - 10.006
     - 0.380

The gain holds within 0.01 % of its figure without the DC. The first run of
the gain bench with this DC printed no figure, because its start check
expected AOUT - REF at 0 V where the intended state is 200 mV. The check now
holds AOUT - REF and FOUT - REF against ten times INP - REF, and the gain
figures above come from the run after that change.

Datasheet runs at the three corners
-----------------------------------

These runs are made by the targets in ``mk/runs.mk`` (``make run-datasheet``
runs them all) from the benches of ``runs/datasheet.toml``, at tt, ss_cold
and ff_hot in both modes. They simulate the five first-stage leaves
extracted (capacitance) inside the rest of the schematic, as
``signoff/chopamp.toml`` does. Each bench checks its state at t = 0 and its
drift as the CI benches do, and prints no figure otherwise. The runs shared
8 cores with up to ten other runs, so their wall times (up to 80 minutes a
target) say little about a run's own cost.

These runs were made with the PULSE clocks and the KLU solver that the
fixture had before the clocks were written out edge by edge, and they were
not made again. Their benches do not check the chop edges or the filter's
bias, so an EMG figure below may carry the late edges that the PULSE clock
left (see "Chop clocks written out edge by edge").

Supply rejection (``make run-psrr``) puts 30 mV on VDD at 100 Hz or 1 kHz and
takes FOUT - REF's component at that frequency over whole periods once the
filter has settled. The rejection is referred to the input, 20 log10(10 x
30 mV / output). The AOUT figure takes AOUT - REF in the same way.

.. list-table::
   :header-rows: 1

   * - Rejection (dB)
     - tt, ECG
     - tt, EMG
     - ss_cold, ECG
     - ss_cold, EMG
     - ff_hot, ECG
     - ff_hot, EMG
   * - FOUT, 100 Hz
     - 57.1
     - 61.1
     - 54.7
     - 60.1
     - 59.1
     - 62.0
   * - FOUT, 1 kHz
     - 46.2
     - 43.1
     - 47.1
     - 45.8
     - 44.7
     - 41.8
   * - AOUT, 100 Hz
     - 64.0
     - 64.1
     - 64.1
     - 64.1
     - 64.0
     - 64.0
   * - AOUT, 1 kHz
     - 44.0
     - 44.0
     - 44.1
     - 44.1
     - 44.0
     - 44.0

At AOUT the supply's share rises tenfold from 100 Hz to 1 kHz and barely
moves with the corner, as a capacitive path from VDD would.

Input impedance (``make run-zin``) steps the DC on INP from +10 mV to
-10 mV against REF, takes the mean INP current over whole chop periods at
each level for the resistance and the charge of the step for the
capacitance, and combines them at 10 Hz. The run is made at reltol = 1e-5,
because at 1e-4 the mean current moves by tenths of a pA either way.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, ECG
     - tt, EMG
     - ss_cold, ECG
     - ss_cold, EMG
     - ff_hot, ECG
     - ff_hot, EMG
   * - Input impedance at 10 Hz (GOhm)
     - 53.5
     - 29.5
     - 70.6
     - 21.5
     - 26.5
     - not resolved
   * - Input capacitance (pF)
     - 0.193
     - 0.180
     - 0.190
     - 0.120
     - 0.193
     - not resolved
   * - INP current at REF (pA)
     - 59.7
     - 42.9
     - 60.3
     - 54.0
     - 56.9
     - 30.0

At ff_hot in EMG the 20 mV step moved the INP current by 0.36 pA against a
floor of 0.48 pA from the run's own variation, so no impedance is printed.
In three cases the resistive part reads negative (the current falls as INP
rises) and is at the limit of what the run resolves; the impedance is then
set by the capacitance. Every resolved impedance is above 21 GOhm, about a
thousand times 1/(2 fchop Cin) for the pair's gate capacitance, because FB
follows INP in the closed loop and the chopper switches little charge. The
INP current includes 1.65 pA that flows through the solver's 1 TOhm
``rshunt``.

Time to a valid FOUT (``make run-powerup``, ``run-mode-change``,
``run-clock-stop``, ``run-reset-release``) is measured with 5 mV at 100 Hz
on INP. ``scripts/valid_time.tcl`` slides a window of one 100 Hz period from
the event by whole chop periods, and FOUT counts as valid from the start of
the first window after which every window holds a 100 Hz amplitude within
2 % of 50 mV and a mean within 0.1 mV of the run's settled mean. The events
are: the end of a 5 ms ramp of VDD (with VDDD already up, and RSTN released
at the end of the ramp); a change of MODE with both clocks running (mode 0
goes from ECG to EMG, mode 1 from EMG to ECG); a change of MODE as the old
clock stops, followed 1 ms later by a 5 us RSTN pulse, timed from the end of
the pulse; and the release of a 1 ms RSTN pulse while both clocks run.

.. list-table::
   :header-rows: 1

   * - Time to a valid FOUT (ms)
     - tt, mode 0
     - tt, mode 1
     - ss_cold, mode 0
     - ss_cold, mode 1
     - ff_hot, mode 0
     - ff_hot, mode 1
   * - after power-up
     - 1.75
     - 0.1
     - failed
     - 0.1
     - 0.75
     - 0
   * - after a MODE change
     - 1.3
     - 2.75
     - 1.7
     - 3.75
     - 1.1
     - 2.0
   * - after a stopped clock and an RSTN pulse
     - 0.7
     - 2.25
     - 1.1
     - 3.25
     - 0.4
     - 1.5
   * - after an RSTN pulse while chopping
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

The power-up run at ss_cold in ECG stopped on "timestep too small" at REF
1.8 ms into the ramp, so it gives no figure. With VDDD ramped as well,
every power-up run stopped the same way, which is why VDDD is already up in
these runs. In the stopped-clock runs CHOP made no edge between the change
and the RSTN pulse, and ran at the new clock's rate after it, as the
integration rules say. After a change to EMG, CHOP counts 9.99 kHz over its
first edges and 4 kHz after a change to ECG.

Long records on the model
-------------------------

``make run-model-records`` runs the model and noise benches at tt in both
modes, then ``scripts/model_records.tcl`` runs the real-number model with the
parameters that the model bench fitted to the block runs at tt in mode 0 (the
five first-stage leaves extracted, capacitance). Every figure in this section
comes from the model, not from the transistors. The figures referred to INP
are divided by the DC gain from INP to FOUT of those block runs, the
closed-loop gain times the filter's DC gain, which is 9.9958 in both modes.

The ECG-shaped record is 10 s of beats at 72 a minute with 1 mV R waves, in
ECG mode. The shape is a sum of Gaussian waves on the phase of each beat,
with the angles, widths and weights of Table 1 of McSharry et al., "A
dynamical model for generating synthetic electrocardiogram signals" (IEEE
Transactions on Biomedical Engineering, 2003). From 1 s on, the R waves
reach 9.956 mV at FOUT - REF, and the rms difference between FOUT - REF and
the input times 9.9958 is 1.221 % of the R wave times that gain.

The output noise was taken over 60 s with no input, the amplifier's and the
filter's noise densities from the noise bench (estimates from .noise) taken
as white, then filtered by a second-order high-pass at 0.05 Hz and a
fourth-order Butterworth low-pass at 150 Hz, and referred to INP by the gain
of 9.9958. The first 20 s were left out. The white densities leave out the
flicker noise of the filter's OTAs below 10 Hz, so these figures are low by
that share.

.. list-table::
   :header-rows: 1

   * - Mode
     - Amplifier, filter density at 10 Hz (nV/rtHz)
     - rms, 0.05 to 150 Hz (uV)
     - 6.6 x rms (uVpp)
     - Observed peak-to-peak over 40 s (uVpp)
   * - ECG
     - 35.91, 132.7
     - 1.696
     - 11.19
     - 14.39
   * - EMG
     - 34.35, 87.53
     - 1.204
     - 7.945
     - 10.47

The gain from INP to FOUT - REF was taken with 5 mV sines after 20 ms of
settling, over whole periods (at least 10 ms).

.. list-table::
   :header-rows: 1

   * - Frequency (Hz)
     - ECG (V/V)
     - EMG (V/V)
   * - 0.05
     - 9.996
     - 9.996
   * - 0.1
     - 9.996
     - 9.996
   * - 0.5
     - 9.996
     - 9.996
   * - 1
     - 9.996
     - 9.996
   * - 5
     - 9.992
     - 9.995
   * - 10
     - 9.997
     - 9.996
   * - 50
     - 10.023
     - 10.000
   * - 100
     - 10.116
     - 10.021
   * - 200
     - 9.839
     - 10.071
   * - 350
     - 6.948
     - 10.116
   * - 500
     - 4.018
     - 10.026
   * - 1000
     - 0.992
     - 6.949
   * - 2000
     - 0.206
     - 1.919
   * - 5000
     - 0.0144
     - 0.207

The amplifier has no high-pass, so the gain holds to 0.05 Hz. Against the
transistors at 100 Hz (``signoff sim signoff/chopamp.toml gain --corner tt
--at mode=0,1``, the five first-stage leaves extracted, clocks written out
edge by edge: 10.093 in ECG and 10.020 in EMG), the model reads 0.22 % high
in ECG and 0.01 % high in EMG.

Run times and attempts of the datasheet runs
--------------------------------------------

Each transient of the datasheet runs ran on one thread, on 8 cores shared
with up to about 15 other simulations, so the wall times below are upper
bounds on a run's own cost. Mode 0 is the run that starts in ECG. The
ff_hot runs of ``run-psrr`` and ``run-reset-release`` come from the same
benches run at ff_hot alone (``build/runs/psrr_ff_hot`` and
``build/runs/reset_release_ff_hot``), because the targets' own runs were
stopped before their ff_hot points.

.. list-table::
   :header-rows: 1

   * - Wall time of one run (s)
     - tt, mode 0
     - tt, mode 1
     - ss_cold, mode 0
     - ss_cold, mode 1
     - ff_hot, mode 0
     - ff_hot, mode 1
   * - psrr, 100 Hz
     - 765
     - 1024
     - 1044
     - 644
     - 562
     - 1068
   * - psrr, 1 kHz
     - 393
     - 1303
     - 829
     - 688
     - 522
     - 1059
   * - zin
     - 295
     - 728
     - 311
     - 696
     - 321
     - 691
   * - powerup
     - 765
     - 1145
     - 20, stopped
     - 1158
     - 839
     - 1482
   * - mode_change
     - 1314
     - 774
     - 1291
     - 775
     - 1884
     - 972
   * - clock_stop
     - 1323
     - 744
     - 1318
     - 766
     - 1871
     - 904
   * - reset_release
     - 737
     - 2060
     - 819
     - 3313
     - 1145
     - 2051

The power-up bench was tried in other ways before the recorded run. With
VDD and VDDD ramping together from 0, the run at tt in ECG stopped on
"timestep too small" at REF between 0.65 and 2.6 ms into the ramp with each
of these settings: itl4 = 100, a maximum step of 2 us, gmin = 1e-10,
method = trap, maxord = 1, reltol = 1e-5, abstol = 1e-10 with
vntol = 1e-4, and both clocks held low until the end of the ramp. With VDDD
ramped over 5 ms first and VDD after it, the run stopped 0.71 ms into the
VDD ramp. Both supplies ramping from 30 % of their values ran through. With
VDDD up and a maximum step of 5 us in place of 10 us, the run at ss_cold in
ECG finished and read 3.25 ms (``build/runs/powerup_step5u``), but the run
at tt in EMG then stopped 0.78 ms into the ramp. The bench keeps 10 us, so
ss_cold in ECG has no figure from it.

The input impedance bench first stepped INP once, by 10 mV, at the usual
reltol = 1e-4. At tt in ECG it read -39 GOhm for a step of +10 mV and
+23 GOhm for -10 mV, and +141 and +47 GOhm at reltol = 1e-5. The bench now
steps from +10 to -10 mV within one run at reltol = 1e-5, and prints no
impedance when the change of current is under three times its own floor.

Where the transient time goes
-----------------------------

A 1 ms stretch of the EMG ripple run at tt (schematic options of the CI
before this change: reltol = 1e-4, xtrtol = 7) took 49 s for 6,552 accepted
and 2,456 rejected time points. 85 % of the accepted points lie within 50 ns
after an edge of the 10 kHz clock, about 280 an edge, where the 1 ns edge of
chop_ctrl's output passes the kit buffer, the level shifter and chop_drv's
non-overlap chain; an edge of the unused 4 kHz clock costs about 10 points.
Each of the 9,008 points, accepted or rejected, costs about 5.4 ms on one
thread, most of it in the PSP devices.
The same stretch was run with other options (``build/work`` decks made from
the bench, not kept):

.. list-table::
   :header-rows: 1

   * - Options
     - Accepted points
     - Time (s)
     - Result against the committed options
   * - xtrtol = 7 (before)
     - 6552
     - 49.0
     - 
   * - KLU
     - 6552
     - 44.0
     - the same waveform within 0.1 uV
   * - xtrtol = 20
     - 4675
     - 38.7
     - FOUT within 6 uV, AOUT's mean within 3.4 uV
   * - xtrtol = 20, KLU
     - 4675
     - 34.3
     - as above
   * - xtrtol = 50, KLU
     - 3240
     - 28.9
     - FOUT within 7 uV, but stopped the ECG gain run at tt (see doc/failures.rst)
   * - xtrtol = 100, KLU
     - 2366
     - 27.0
     - FOUT within 7 uV, AOUT's mean within 2.3 uV; not tried on whole runs
   * - xtrtol = 20, KLU, trapezoidal
     - 3235
     - 28.5
     - stopped at xtrtol = 50; at 100 FOUT off by 0.72 mV
   * - reltol = 3e-4, xtrtol = 20, KLU
     - 
     - 
     - stopped on "timestep too small" at REF at 0.475 ms
   * - abstol = 1e-10, xtrtol = 20, KLU
     - 4643
     - 36.2
     - no gain
   * - itl4 = 25 or 50, or itl3 = 8, xtrtol = 20, KLU
     - 4675
     - 33.7 to 36.0
     - no change: no point was rejected for want of iterations
   * - chgtol = 1e-13, xtrtol = 7, KLU
     - 3655
     - 33.0
     - FOUT within 4 uV, AOUT's mean within 2.7 uV
   * - chgtol = 1e-13, xtrtol = 20, KLU
     - 2560
     - 23.9
     - FOUT within 8 uV, AOUT's mean within 1.1 uV, but a whole CI run lost 9 runs on "timestep too small"
   * - chgtol = 3e-13, xtrtol = 20, KLU
     - 1742
     - 19.7
     - FOUT within 8 uV, AOUT's mean within 0.1 uV; not tried on whole runs
   * - chgtol = 1e-12, xtrtol = 20, KLU
     - 
     - 
     - stopped on "timestep too small" at 0.525 ms, and the ECG gain deck at REF at 0.19 ms

The charge tolerance (default 1e-14 C) bounds the truncation error of every
capacitor charge from below, and the small charges of the logic nodes in the
clocking path set the time step at each chop edge, so raising it to
1e-13 C cut the points without moving the amplifier's nodes, whose charges
are far larger. The ECG gain deck at tt that stopped at xtrtol = 50 ran
through 4 ms at chgtol = 1e-13 with 5,294 points against 8,686. A whole CI
run at chgtol = 1e-13 (commit 2919ea5, on a clean clone) then lost the EMG
gain, tone, ripple and model runs at tt, the EMG gain run at one more corner
and two offset samples, each on "timestep too small", mostly at REF about
20 ns after a chop edge. The benches run at xtrtol = 20 with the default
charge tolerance, and KLU in the chopping transients; two whole CI runs at
those settings finished every run.
The tone leak is the figure most sensitive to these options: over the same
window of the EMG tone run at tt it read 0.373 % at xtrtol = 20 and 50 and
0.343 % at xtrtol = 30, against 0.37 % at xtrtol = 7 in the earlier CI.

The filter's ringing from the operating point set the other half of the
cost. The gain bench now starts the biquad on its 100 Hz orbit (see the
README's simulation notes), which brings the ringing from 22 mV to 0.6 mV
at tt in ECG and from 33 mV to 0.6 mV at ss_cold, so the window starts at
2 ms (3.5 ms at ss_cold) in ECG and 1 ms in EMG in place of 6, 9 and 2 ms.
On the same corners the orbit start and the long wait read FOUT's gain
within 0.02 %: 10.0934 against 10.0951 at tt in ECG, 10.0271 against
10.0295 at ss_cold in ECG and 10.007 against 10.007 at ff_hot in EMG, with
drifts of -0.005, 0.035 and -0.006 mV. The ripple bench holds FOUT and the
first integrator at REF in its operating point, so its ECG window moves
from 6 to 8 ms to 3 to 5 ms; in EMG it stays at 2 to 4 ms, because FOUT
wanders by about 0.1 mV over a millisecond there, the same on every netlist
and option set tried, and a window of 1.5 to 3 ms read that as a drift of
0.12 mV at ff_hot.

Merged extraction
-----------------

``make merged`` joins the parallel fingers of each drawn leaf into one kit
device with summed w, ng and junction areas (``scripts/merge_fingers.tcl``,
tests in ``tests/test_merge_fingers.tcl``). It takes the first stage from
146 MOS devices to 26 and the whole netlist from 257 to 137, and signoff's
match accepts it for every leaf (``extracted`` beside ``layout`` in copies
of the leaf configurations, ``--only pex``). At tt it agrees with the
finger-by-finger extraction on every figure that was compared:

.. list-table::
   :header-rows: 1

   * - Bench
     - Finger by finger
     - Merged
     - Time (s), finger by finger and merged
   * - noise, ECG and EMG (nV/rtHz)
     - 35.91, 34.35
     - 35.93, 34.38
     - 14.0 and 11.4, 20.4 and 15.1
   * - loop (deg)
     - 68.59
     - 68.59
     - 85.4 and 66.4
   * - ripple, ECG and EMG (mVpp)
     - 0.10923, 0.22144
     - 0.10931, 0.22190
     - 146 and 91, 174 and 107
   * - offset, 30 seeds in ECG (uV, sigma)
     - 16.30 (30 samples)
     - 14.60 (28 samples)
     - 27.7 and 16.8 a sample

Two findings keep it out of sign-off. The kit draws its dl and dw mismatch
once for each instance, so one merged device has the relative length spread
of one finger, not of N: over 200 seeds a diode-connected pair device at
20 uA gave a Vsg sigma of 154.0 uV merged against 103.6 uV as 40 fingers,
and 116.8 against 106.5 uV with dl and dw mismatch set to 0. Its flicker
noise scales with the area (within 0.3 % up to 1 kHz). With mismatch, the
operating point also failed or started in a wrong state for 15 of 90 seeds
on the merged netlist, for 3 of 60 with only fc_pair and fc_sink merged, and
for 7 of 30 with schematic leaves, but for none of 90 on the finger-by-finger
extraction, so the offset row would lose samples. The CI keeps the
finger-by-finger extraction, and ``ci_budget`` stays open.

Rule-script tests and mutations
-------------------------------

The rule script's tests place a case just inside and just outside every
limit it measures, on each of Metal1 to Metal5 and on TopMetal2, and at
20 um for LU.b, with an IND-covered case, uncontacted P+, N+ inside an
N-well, two top cells and a grid too coarse for the limits; a layout with
more than one top cell or such a grid is refused with an error. ``make
test-rule-mutations`` (in CI) applies seven deliberate bugs from
``tests/rule_faults`` to copies of the script, and each fails at least one of
the 101 tests:

.. list-table::
   :header-rows: 1

   * - Mutation
     - Caught by
   * - parallel run ignored
     - eleven cases: the 1 um and 10 um runs on Metal1 to Metal5, the 50 um run on TopMetal2
   * - Metal1 width limit at 0.2 um
     - a 0.3 um Metal1 line at 0.215 um passes
   * - Metal1 space at 0.24 um
     - Metal1 at 0.22 um beside 0.5 um passes
   * - Metal1's 10 um tier deleted
     - the three Metal1 cases of that tier that must fail M1.f
   * - TopMetal2 run limit at 10 um
     - TopMetal2 at 4.995 um over a 50 um run passes
   * - inductor exemption dropped
     - TopMetal2 at 4.5 um beside 6 um inside IND passes
   * - uncontacted P+ counted as a tie
     - a P+ island without a contact is no tie

Logic checks
------------

The logic bench (``signoff sim signoff/chopamp.toml logic``, the model fitted
to block runs at tt with the five first-stage leaves extracted) puts 1 mV DC
on the model's pair test source once each phase has settled and requires
FOUT's mean over a whole 100 Hz period within 0.1 mV of the period before.
These pair-source checks are counted on their own as logic.pair_failures as
well as among logic.failures. On the product the mean moved by 1.4 uV in ECG
and 0.0 uV in EMG, and the bench printed 0 failures, 0 pair failures and 0
unknown outputs in 83 s. The gain of a 600 Hz tone read 0.2896 in ECG and
0.9936 in EMG against 0.2896 and 0.9937 from the fitted filter.

On a copy whose chop_ctrl holds CHOP
(``tests/faults/chop_gate_without_clocks.patch``) the mean moved by -9.996 mV
in each of the four cases, and the bench printed 12 failures, 4 of them pair
failures, so the copy missed both logic_failures and logic_pair_failures. With
every other check of the testbench turned off in that copy as well (the CHOP
period, FSEL, FSEL edge, pulse width, amplitude, filter and reset checks and
the count of unknown outputs), the bench printed 0 failures and still 4 pair
failures.

The Icarus reset test (``make test-logic``) passes 28 checks on the product
with no unknown sample. Its copy with CHOP and FSEL unknown from 1 ms ends by
itself with 10,391 failures and 10,375 unknown samples, and the test requires
that count above 0. With the 1 us sampler removed from the testbench and the
watchdog moved to 50 s, that copy still ends with 15 failures from the
period, FSEL and reset checks, but the test now fails on its count of 0
unknown samples. A copy of the test whose clocks are never enabled
(``tests/faults/reset_clocks_never_start.patch``) ends on the watchdog's
failing line at 50 ms with one failure. With the watchdog removed, the same
copy runs into the 60 s ``timeout`` and the test fails.

Model with one sign on the pair
-------------------------------

With PAIR_SIGN applied to the pair's offset and its test source together,
the model bench printed at tt ``model.ripple_error_db`` 1.41 dB in ECG and
1.88 dB in EMG, 0.94 dB at ss_cold and 0.28 dB at ff_hot in ECG, and
``model.ecg_filter_hz`` 327.4, 215.1 and 544 Hz. A copy with
``tests/faults/lpf_half_c1.patch`` read 449.9 Hz at tt in ECG, outside the
300 to 400 Hz of the project row, with the ripple agreement at 0.10 dB. The
model records divide by the DC gain from INP to FOUT of the block runs
(9.9958 in both modes at tt), not by 10, and the records above were made
with that gain. These runs were made on the transistor ripple read on the
simulator's own points, which raised the transistor ripple at tt in ECG from
0.0855 to 0.106 mV, and before the ripple window and options of the CI
changed again; the CI's own figures are in the table below.

Disturbance rows with a dead source
-----------------------------------

``make run-dead-source`` copies the committed files, applies
``tests/faults/dead_source.patch`` (the disturbed first stage keeps its test
source at 0 V) and runs the tone and ripple benches at tt in both modes on
the extracted core. Every one of the four runs printed no figure, each
stopping on "dist reads 0 mV, not 1 mV within 1 %: the injected source is
not there as intended", so both rows read "not measured". Read as before,
without the source check and against the nominal 1 mV, the same data would
have passed: 0.050 mVpp (ECG) and 0.041 mVpp (EMG) of ripple and a leak of
0.0002 % and 0.00001 %.

Ripple on the simulator's own points
------------------------------------

The ripple row is now read on the simulator's own points, with 1 mV at the
pair measured across the source, where it was read on a 5 us grid after
``linearize``. The earlier figures are those of the CI run before this
change (datasheet of that commit), the new ones those of the CI run of
b0eeb9f, both on the extracted core (mVpp):

.. list-table::
   :header-rows: 1

   * - Reading
     - tt, ECG
     - tt, EMG
     - ss_cold, ECG
     - ss_cold, EMG
     - ff_hot, ECG
     - ff_hot, EMG
   * - 5 us grid, window 6 to 8 ms (ECG) or 2 to 4 ms (EMG)
     - 0.089
     - 0.197
     - 0.102
     - 0.180
     - 0.268
     - 0.379
   * - own points, window 3 to 5 ms (ECG) or 2 to 4 ms (EMG)
     - 0.131
     - 0.221
     - 0.107
     - 0.197
     - 0.278
     - 0.396

The spike after each chop edge is now inside the figure in both modes: 47 %
more at tt in ECG, where the grid had missed most of it too, and 12 % in EMG.
The largest, 0.396 mVpp at ff_hot in EMG, is within the 0.7 mVpp that the
plan set there and the specification's 1 mVpp.

Run time before and after
-------------------------

Wall time of each run in a whole CI run on a clean clone, with eight runs
sharing 8 cores and nothing else on the machine: before is the CI run that
the earlier README names (commit ec72ede), after the CI run of b0eeb9f.
Neither was made on one thread with nothing else running, so a run alone
takes less.

.. list-table::
   :header-rows: 1

   * - Bench
     - Before, tt ECG and EMG (s)
     - After, tt ECG and EMG (s)
     - After, every corner and mode (s)
   * - gain
     - 296, 538
     - 156, 329
     - 154 to 170 (ECG), 317 to 342 (EMG)
   * - tone
     - 311, 539
     - 156, 348
     - 149 to 156 (ECG), 348 to 362 (EMG)
   * - corner (tt only)
     - 243, 249
     - 149, 143
     - 
   * - model
     - 204, 228
     - 101, 162
     - 94 to 101 (ECG), 157 to 168 (EMG)
   * - ripple
     - 164, 183
     - 67, 120
     - 65 to 67 (ECG), 117 to 121 (EMG)
   * - offset, a sample
     - 24 to 48
     - 18 to 32
     - 1423 s for all 60
   * - supply (tt only)
     - 34, 65
     - 16, 32
     - 
   * - noise
     - 12, 18
     - 14, 20
     - 11 to 20
   * - loop
     - 102
     - 79
     - 73 to 85

The whole CI run took 187 CPU-minutes and 1657 s before, and 124 CPU-minutes
(7,421 s of user and system time of ``.ci/run``) and 1271 s after. The EMG
gain and tone runs still miss the 3 minutes that a transient is allowed, and
the run misses the 80 CPU-minutes of ``ci_budget``; both stay open.

Chop clocks written out edge by edge
------------------------------------

The fixture's clocks are PWL sources written out edge by edge by
``scripts/clocks.tcl`` into ``benches/clocks.inc``, with 10 ns edges, the
bench's duty and its clock stop, for 50 ms. Every chopping bench checks
each edge of the input and output chopper phases (ci1 and co1) in its window
against its clock edge. With these clocks every phase edge lay 6.7 to
13.0 ns after its clock edge at tt in EMG (ripple, gain and tone runs below).

``make run-pulse-clock`` copies the last commit, applies
``tests/faults/pulse_clock.patch`` (the PULSE clocks of before) and runs the
gain, tone and ripple benches at tt in EMG. Each printed no figure: the
solver stepped over the 10 kHz clock's rise at 17 of 180 clock edges in the
gain window, 41 of 400 in the tone window and 5 of 40 in the ripple window,
and each of those clock edges had its phase edge about 0.5 us after the
clock's interpolated crossing (worst 511 ns), where every other phase edge
lay within 13 ns. These figures come from the target on commit 30f6586
(default solver); an earlier run with KLU gave the same counts.

``make run-tone-windows`` runs the tone bench for 42 ms at tt and ss_cold
in EMG and reads the leak over two 100 Hz periods from every window start
between 2 and 22 ms. The readings below come from that target on commit
6c04a64 (the default solver, the clocks written out).

.. list-table::
   :header-rows: 1

   * - Window start (ms)
     - tt, EMG (%)
     - ss_cold, EMG (%)
   * - 2
     - 0.004034
     - 0.004763
   * - 6
     - 0.004038
     - 0.004762
   * - 10
     - 0.004037
     - 0.004765
   * - 14
     - 0.004035
     - 0.004767
   * - 18
     - 0.004035
     - 0.004769
   * - 22
     - 0.004036
     - 0.004762

Over the eleven starts (2 to 22 ms in steps of 2 ms) the leak moved between
0.004033 and 0.004038 % at tt and between 0.004759 and 0.004770 % at
ss_cold, less than 0.3 % of its value. The same commands on 42 ms runs of
commit 7efcb18 (KLU) read 0.004024 to 0.004037 % and 0.004738 to
0.004761 %. With the PULSE clocks, the design review's 32 ms run at tt in
EMG read 0.21 to 0.48 % over one-period windows. The tone bench reads two periods from 2 ms in both modes and prints no figure unless
the leak over each agrees with the next within 10 % or 0.01 percentage
points (1 % of the row's limit), whichever is larger.

In ECG the leak lies near 0.001 %, where the first period still carries the
settling from the held phase. A 22 ms tone run at tt in ECG (commit 9944fbc,
default solver) read 0.00271 % over the period from 2 ms and 0.00100 % over
the next, and 0.00096 to 0.00102 % over one-period windows from 4 to 12 ms.
The two readings differ by 0.0017 percentage points, so the floor of 0.01
percentage points, not 0.001, is what lets the ECG row print, at a
thousandth of its limit.

Ripple, tone and gain before and after the clock change
-------------------------------------------------------

Before: the CI run of b0eeb9f (PULSE clocks, KLU, the tone leak over one
100 Hz period from 2 ms). After: the CI run of a clean clone of fdcf498 (the
clocks written out edge by edge, the default solver, the tone leak over two
periods from 2 ms). Both simulate the five first-stage leaves extracted
inside the rest of the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, ECG
     - tt, EMG
     - ss_cold, ECG
     - ss_cold, EMG
     - ff_hot, ECG
     - ff_hot, EMG
   * - tone.leak_pct before (%)
     - 0.0026
     - 0.373
     - 0.0037
     - 0.385
     - 0.0024
     - 0.364
   * - tone.leak_pct after (%)
     - 0.0018
     - 0.0040
     - 0.0027
     - 0.0048
     - 0.0024
     - 0.0038
   * - ripple.pp_mv before (mVpp)
     - 0.131
     - 0.221
     - 0.107
     - 0.197
     - 0.278
     - 0.396
   * - ripple.pp_mv after (mVpp)
     - 0.131
     - 0.098
     - 0.107
     - 0.095
     - 0.278
     - 0.255
   * - gain.amp before (V/V)
     - 10.000
     - 10.000
     - 10.000
     - 10.000
     - 9.9995
     - 9.9995
   * - gain.amp after (V/V)
     - 9.9999
     - 9.9999
     - 10.000
     - 10.000
     - 9.9995
     - 9.9995
   * - gain.out before (V/V)
     - 10.093
     - 10.020
     - 10.027
     - 10.039
     - 10.055
     - 10.007
   * - gain.out after (V/V)
     - 10.093
     - 10.020
     - 10.027
     - 10.039
     - 10.055
     - 10.007

The EMG tone leak falls about a hundredfold and the EMG ripple by 36 to
56 %, because the late edges are gone. The 4 kHz clock lost no edge, so the
ECG ripple and both gains are unchanged to the digits shown. The ECG tone
leak moves within its noise near 0.002 %, because it is now read over two
periods.

Filter alive in every chopping bench
------------------------------------

Every chopping bench checks the filter's bias line ilpf (0.2 to 0.9 V) and
the Vsg of the mirrors of the filter's first two OTAs (0.8 to 2.2 V), which
carry their tail currents, at t = 0 and at the end of the run, and, where
FOUT is read, that FOUT - REF's mean over the window lies within 5 mV of
AOUT - REF's. At tt in EMG ilpf sat at 0.489 V and each mirror's Vsg at
1.31 V.

``make run-dead-filter`` copies the last commit, applies
``tests/faults/dead_filter.patch`` (the filter OTAs take their tail bias
from vss, while ilpf stays biased) and runs the gain, tone and ripple
benches at tt in both modes. Each printed no figure. The checks that failed
first were the older ones: FOUT's start in tone (7.3 to 7.9 mV off) and
FOUT's drift in gain (2.5 to 3.1 mV) and ripple (0.38 mV), because the dead
OTAs let FOUT wander. Read again with only the new checks, every one of the
six runs failed on OTA1's Vsg (0.52 to 0.53 V at t = 0), and the gain runs
also on the follow check (FOUT's mean 19.7 mV from AOUT's in ECG and 6.3 mV
in EMG, where the orbit start holds FOUT). The ripple runs kept FOUT's mean on AOUT's, because
the ripple bench holds FOUT at REF, where AOUT's mean also sits, so only the
bias check sees a dead filter there. A first patch that cut ilpf at bias_gen
left a node with no DC path, and the operating point failed in every run
(REF 0.85 V off VDD/2), so it showed nothing of the new checks and was
replaced. These figures come from the target on commit 30f6586 (default
solver); an earlier run with KLU gave the same.

Clocking path in reset
----------------------

While RSTN is low, chop_drv's non-overlap loop is opened and the phase lines
follow CHOP directly, so every operating point holds one chopper phase. The
bench ``blk_reset`` checks that state in one operating point on four copies
of the clocking path behind the wrapper's reset table for chop_ctrl, one for
each phase in each mode. Each held-phase figure is 1 when every phase line
and FSEL lies within 10 % of its rail, and 0 when one does not. The
clocking bench ``blk_clk`` checks the same on the copy wired to chop_ctrl's
RTL in Icarus, at the first point of its transient. Note that d_cosim holds
the RTL's outputs at 0 through the operating point, so the reset table sets
that copy's state as well. ``blk_clk`` then runs the clocks in ECG and EMG
and times the gap between one phase turning off and the other turning on
over five chop periods, with 1 pF on each input-chopper line and 0.5 pF on
each output-chopper line.

The gap is set in chop_drv, mostly by the two long-L inverters (L = 6 um)
that report the end of each phase, and is designed as about 9 ns. lvl_up
only delays CHOP. The nonoverlap row holds the gap to at least 6.3 ns, the
design's 9 ns less 30 %.

These figures come from ``signoff sim signoff/chopamp.toml blk_reset blk_clk
--corner tt,ss_cold,ff_hot`` on the schematic (the benches hold no extracted
cell):

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - reset_phase1_ecg
     - blk_reset.op_phase1_ok
     - at least 1
     - 1
     - 1
     - 1
   * - reset_phase2_ecg
     - blk_reset.op_phase2_ok
     - at least 1
     - 1
     - 1
     - 1
   * - reset_phase1_emg
     - blk_reset.op_phase1_mode1_ok
     - at least 1
     - 1
     - 1
     - 1
   * - reset_phase2_emg
     - blk_reset.op_phase2_mode1_ok
     - at least 1
     - 1
     - 1
     - 1
   * - reset_phase_rtl
     - blk_clk.op_cosim_phase1_ok
     - at least 1
     - 1
     - 1
     - 1
   * - nonoverlap
     - blk_clk.nonoverlap_ns
     - at least 6.3 ns
     - 9.18
     - 9.68
     - 9.03

The skew between the lines of one phase was 0.28, 0.26 and 0.30 ns.

ngspice's default operating-point sequence (``optran 1 1 1 100n 10u 0``)
skips the plain Newton iteration. At ff_hot, gmin stepping, source stepping
and the transient operating point then all failed in the clocking bench
with the four held copies, and it printed no figure. Both benches now try a
plain Newton iteration first (``optran 0 1 1 0 10u 0``), which turns the
transient operating point off. The operating point then converges at every
corner, and a lost operating point stops the run, so no held phase is read
from a transient start. The held copies first ran inside ``blk_clk``'s
1.7 ms transient, which took 376 to 382 s a corner in the CI run of
fdcf498; in their own operating-point bench they take about 2 s for the
three corners, and ``blk_clk`` alone about 70 s a corner.

Every measure of the bench starts from a value that it cannot return, and the
gap is printed only when all five periods were timed. The measures are listed
in the bench's ``may_fail``, so a missing edge leaves the held-phase figures
standing. On a copy of chop_drv with the change of
``tests/faults/chop_drv_phase2_held.patch`` (the pull-down of ci2b with its
source on VDD, which ``make run-held-phase`` applies), the bench at tt
printed ``op_phase2_ok = 0`` and ``op_phase2_mode1_ok = 0``, the phase 1
figures at 1 and no gap, because ci2b never fell through VDD/2. The make
target on the split benches (commit bd52bfb) printed the same.
reset_phase2_ecg and reset_phase2_emg failed and nonoverlap read no value.

Cost of a chop edge
-------------------

Every chop edge of a chopping transient costs about 200 accepted time points,
and the clocking path makes nearly all of them. Three runs were compared over
the EMG ripple window at tt (4 ms, ``tran 5u 4m 0 10u``, with the KLU
solver that the fixture then had and the clocks written out edge by edge in
``benches/clocks.inc``):

- the whole circuit, ``signoff sim signoff/chopamp.toml ripple --corner tt
  --at mode=1`` (the five first-stage leaves extracted, the rest schematic);
- the clocking path alone, ``make run-edge-cost`` (``benches/edge_cost.sp``
  in ``runs/recorded.toml``), loaded by the extracted chop_in and chop_out with
  their channels on quiet nodes and by the wire loads of ``wires_chopamp``;
- the whole circuit with the clocking path replaced by ideal phase sources
  that follow chop_ctrl's output, from a copy of the ripple deck.

The counts and times come from ``rusage all`` after the transient.
``make run-edge-cost`` on the default solver, after KLU left the benches,
printed the same 18,081 accepted points (commit 6c04a64). For the
whole circuit they come from a copy of the ripple deck with that line added,
which accepted the same 18,701 points. Edge counts are taken over the 60
edges of ci1 from 1 to 4 ms. An edge's points lie from 1 us before the phase
line crosses VDD/2 to 4 us after it, and the medians are given.

.. list-table::
   :header-rows: 1

   * - Run
     - Accepted points
     - Rejected points
     - Iterations
     - Analysis time (s)
     - Points at a rising, falling edge
     - Points between edges
   * - whole circuit
     - 18,701
     - 6,806
     - 94,465
     - 124.5
     - 208, 230
     - 8
   * - clocking path alone
     - 18,081
     - 6,921
     - 93,348
     - 37.1
     - 204, 223
     - 5
   * - whole circuit, ideal phases
     - 8,489
     - 2,333
     - 35,250
     - 33.9
     - 93, 89
     - 8

Between edges, an edge of the unused 4 kHz clock adds up to about 17 points.
In the clocking path alone, 93 % of an edge's points lie within 20 ns of the
phase crossing. Of the 198 points from 5 ns before a rising clock edge to
200 ns after it, about 64 fall before phase 2 is off (chop_ctrl's output, the kit buffer,
lvl_up and chop_drv's gates), 43 in the long-L inverters before phase 1 turns
on, 29 while it turns on, 38 in the other long-L chain once the edge is
complete and 24 in the rest. A falling edge takes about 17 more in lvl_up's
latch.

The analog circuit adds only 4 to 7 points to an edge, so the clocking path
sets the time step at each edge. With ideal phases the same window needs
45 % of the points and 27 % of the time, because each point also costs less
without the clocking path's devices. This bounds what a leaner chop_drv and
lvl_up, with fewer stages in the non-overlap chain, can gain: at most about
half of a chopping transient's points, and somewhat more of its time. Note
that the ideal phases switch faster than chop_drv's lines, so this bound is
an estimate.

Electrode step with the default solver
--------------------------------------

The step bench (``benches/step.sp``) steps the electrode between body and
INP by 300 mV at 0.2 ms, holds it 1 ms, removes it in 1 us from 1.2 ms and
runs to 2.2 ms in ECG. ``scripts/recovery.tcl`` takes the final value of
AOUT - REF as its mean over the last two chop periods and prints the time
from the release after which AOUT - REF, on the simulator's own points,
stays within 1 mV of it (``step.aout_recovery_ms``). It prints no figure
unless the run reaches its end and the step reached AOUT, and none if AOUT
leaves the band within the last chop period. Every run below uses the
sign-off options of ``signoff/chopamp.toml`` (reltol = 1e-4, xtrtol = 20)
and the default solver, and the committed netlists unless the row says
otherwise. You can repeat the first row with ``make run-step`` (``runs/recorded.toml``).

.. list-table::
   :header-rows: 1

   * - Netlist
     - tt
     - ss_cold
     - ff_hot
   * - committed, drawn core extracted
     - stopped at 1.2003 ms
     - 0.0711 ms
     - stopped at 1.2002 ms
   * - committed, every block a schematic
     - stopped at 1.2008 ms
     - not run
     - not run
   * - out_ab with an NMOS clamp from VDD to outp (2 um by 1 um, gate on vbp), extracted core
     - 0.0699 ms
     - stopped at 1.2133 ms
     - ran through, no figure
   * - the same, REF buffer output stage at three times its current and nulling rhigh at 2 um by 16 um
     - stopped at 0.2001 ms
     - 0.0531 ms
     - ran through, no figure
   * - PMOS clamp from each folding node to VSS (2 um by 1 um) in a schematic fc_sink
     - 0.0696 ms
     - 0.0639 ms
     - ran through, no figure

No ff_hot run prints a figure. AOUT carries the residual chop square wave of
the first stage, and at ff_hot it spans -0.87 to +1.29 mV over the last
0.5 ms of the run with the out_ab clamp, against -0.37 to +0.65 mV at tt.
No point lies 1 mV from the final value at tt or ss_cold once AOUT has
settled, but at ff_hot AOUT leaves the band at every chop edge, so a 1 mV
band on the raw waveform cannot be met there while the ripple exceeds 2 mVpp.

Schematic copies of the first stage with the sinks twice as wide, or with
the tail half as wide, also ran through at all three corners, but both
moved the operating point (AOUT - REF 0.67 V at t = 0 at tt with the wider
sinks, and 90 mV at ff_hot with the narrower tail), so they printed no
figure. The folding-node clamp raised the input noise at tt in ECG from
35.93 to 39.16 nV/rtHz (both from every block as a schematic).

The stops are not tied to the node order or to a tolerance alone. A 1 POhm
resistor from outp to ground, which only renumbers the nodes, left the
ss_cold stop of the out_ab clamp at 1.2133 ms. With ``xtrtol = 7`` the same
deck ran to 1.26 ms, where that run ended. The REF buffer's output stage at twice its current,
with the out_ab clamp, stopped at ss_cold at 1.2155 ms, and an ideal 100 Ohm
source in place of the REF buffer, with the out_ab clamp, ran to 1.26 ms.

Electrode step with each solver
-------------------------------

Before the fixture left KLU, the step deck (held 1 ms, as above) was run
with KLU and with the default solver on the committed netlists, drawn core
extracted: at tt both stopped at 1.2003 ms, at ss_cold KLU stopped at
1.2187 ms and the default solver read 0.0354 ms, and at ff_hot KLU read
0.0170 ms and the default solver stopped at 1.2002 ms. These figures were
read on one-chop-period means, before ``scripts/recovery.tcl`` moved to the
simulator's own points.

Over twelve pairs of runs of the same deck (the committed buffer and seven
variants at tt, with the output stage at two, three and four times its
current and the nulling rhigh at 2 x 8, 1 x 16 and 2 x 16 um, and the two
rows above at ss_cold and ff_hot), KLU ran through 2 and the default solver
6. No variant ran through every corner with both solvers, so the committed
buffer is unchanged. A stop depends on small changes that do not touch the
circuit: a 1 POhm resistor from body, or from the first stage's outn, to
ground (which only renumbers the nodes) carried the committed deck at tt
past the release (to 1.21 ms, where those runs ended) with KLU, and one on
the REF buffer's n1 and cz did not. With a 100 Ohm ideal source in place of
the REF buffer the deck ran through with KLU at tt with either node order.

Run time on one thread each, the two runs of a row side by side on the same
host:

.. list-table::
   :header-rows: 1

   * - Run
     - KLU (s)
     - Default solver (s)
   * - step at tt, variant above (ngspice alone, full run)
     - 39.4
     - 41.3
   * - ripple at tt in EMG, committed buffer (``signoff sim signoff/chopamp.toml ripple --corner tt --at mode=1``, whole command)
     - 130.5
     - 140.4

Both ripple runs read 0.0979 mVpp. KLU saved 5 to 7 % of the time and ran
through fewer step runs, so ``.options klu`` left ``benches/fixture.inc``,
and every chopping transient now runs on the default solver.

Run time as it stands
---------------------

A whole CI run on a clean clone of f0706eb with an empty HOME, on an
otherwise idle 8-core host, exited 0 in 1551 s with 160 CPU-minutes (9,618 s
of user and system time of ``.ci/run``), against 125.5 CPU-minutes and
1364 s for the clean clone of b81c445 before these changes. The run times
of its benches are in the README. The new and changed rows cost, in that
run:

.. list-table::
   :header-rows: 1

   * - Row or change
     - Runs
     - CPU-seconds in the CI run
   * - tone_leak read over two 100 Hz periods from 2 ms (22 ms runs, where ECG ran 12 ms and EMG 12 to 19 ms)
     - 6
     - 3,124 in all, against about 1,520 before
   * - the default solver in place of KLU (gain, ripple, corner, supply, offset, model)
     - all chopping runs
     - about 5 to 7 % of each (gain: 1,612 in all, against about 1,480)
   * - reset_phase1_ecg, reset_phase2_ecg, reset_phase1_emg, reset_phase2_emg (blk_reset, an operating point)
     - 3
     - about 3
   * - reset_phase_rtl, nonoverlap (blk_clk, which ran in no CI run before)
     - 3
     - 212
   * - logic_pair_failures (read from the logic run that was already there)
     - 0
     - 0
   * - the edge, bias and follow checks (post-processing of each chopping run)
     - all chopping runs
     - a few seconds each

With nothing else running, one thread each, the EMG gain run at tt took
365 s and the EMG tone run at tt 774 s (``signoff sim signoff/chopamp.toml
gain`` and ``tone --corner tt --at mode=1``, commit a111087, whole command).
A chop edge costs about 200 accepted time points, nearly all of them from
the clocking path (see "Cost of a chop edge"), so a leaner chop_drv and
lvl_up could take at most about half of a chopping transient's points.
Both run-time rows stay open in ``signoff/pending``.
