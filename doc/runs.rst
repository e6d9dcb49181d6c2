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
