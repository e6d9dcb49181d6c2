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
