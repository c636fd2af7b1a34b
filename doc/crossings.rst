Crossings
=========

Each block's shortest bench was run once at the crossings that the specification's
ranges allow, outside CI, by ``make crossings`` (the configuration in
``crossings/drocal_crossings.toml``). The channel bench ``pulse_fs_50us`` ran on the
extracted core, and the block benches on the schematics. The run took 25 CPU-minutes.

The table below is the second run, after the NOVDD pull-downs, the gate-to-mid MIMs,
the 10:1 source copy, the 9.1 pF hold capacitor and the guarded SUM routing. It took
22 CPU-minutes (5.7 min on 8 cores). The drift is read 0.5 us before the anodic
phase's nominal end, as in CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD
     - VHV
     - Temperature
     - R and C
   * - slow_cold
     - ss
     - 1.71 V
     - 4.5 V
     - 0 C
     - high
   * - fast_hot_low
     - ff
     - 1.71 V
     - 4.5 V
     - 70 C
     - low
   * - slow_low_rc
     - ss
     - 1.71 V
     - 4.5 V
     - 0 C
     - low
   * - fast_high_rc
     - ff
     - 1.89 V
     - 5.5 V
     - 70 C
     - high

Results, with the limit of the row that each figure feeds:

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - Limit
     - slow_cold
     - fast_hot_low
     - slow_low_rc
     - fast_high_rc
   * - bias_dc, full scale (mA)
     - 0.85 to 1.17
     - 0.886 to 0.887
     - 1.127 to 1.128
     - **1.184**
     - 0.862
   * - bias_startup, started
     - 1
     - 1
     - 1
     - 1
     - 1
   * - copy_ratio, kp/kn - 1 (%)
     - within 0.15
     - +0.110
     - -0.081
     - +0.110
     - -0.122
   * - droop, droop (%)
     - at most 2
     - 1.26
     - 0.40
     - 0.29
     - 1.995
   * - droop, ELEC to the nearer rail (V)
     - 0.4, the legs' compliance
     - 0.843
     - 0.462
     - **0.373**
     - 1.381
   * - droop, turn-on overshoot (%)
     - at most 5
     - 3.40
     - 2.64
     - **8.68**
     - 2.45
   * - edge_charge, worst edge (fC)
     - at most 5
     - 3.07
     - 3.33
     - 2.65
     - 4.06
   * - integrator_pm, phase margin (deg)
     - at least 55
     - 76.1
     - 76.5
     - 75.8
     - 76.7
   * - th_pedestal, pedestal (mV)
     - within 0.3
     - -0.022
     - -0.021
     - -0.028
     - -0.050
   * - th_pedestal, hold droop (mV)
     - at most 0.3
     - 0.017
     - 0.022
     - 0.022
     - 0.024
   * - th_pedestal, integrator reset (us)
     - at most 0.5
     - 0.32
     - 0.19
     - 0.25
     - 0.17
   * - comp_delay, delay (ns)
     - at most 25
     - 19.3
     - 18.5
     - 19.6
     - 19.3
   * - comp_offset, offset after storage (mV)
     - (systematic, no mismatch)
     - -0.272
     - -0.264
     - -0.277
     - -0.276
   * - ctl_stop, STOP to source switch (ns)
     - at most 15
     - 1.64
     - 0.89
     - 1.64
     - 0.71
   * - pulse_fs_50us, imbalance (%)
     - at most 2.5
     - 0.397
     - 0.130
     - 0.340
     - 0.143
   * - pulse_fs_50us, VX peak (V)
     - at most 1.51
     - 1.022
     - 1.323
     - 1.297
     - 1.070
   * - pulse_fs_50us, VH - SUM drift (mV)
     - within 0.1
     - -0.047
     - -0.075
     - -0.062
     - -0.053

Figures in bold miss their limit at that crossing. Every block kept working at every
crossing. The misses stand in ``signoff/pending``:

- Full scale reaches 1.184 mA at ss with low-resistance passives, because the bias
  reference's PTAT and CTAT currents both scale with the sheet resistance, and the ss
  transistors add to it. The electrode then ends 0.373 V from the 4.5 V rail.
- The turn-on overshoot reaches 8.68 % at the same crossing (3.40 % at the ss corner
  with high-resistance passives). The full-scale current is 18 % higher there than at
  the ss corner, and the cause is not traced yet.
- Droop is 1.995 % at ff with high-resistance passives, inside 2 % by 5 parts in 1000.

In the first run, before these changes, the drift was -0.103 mV (slow_cold) and
-0.127 mV (fast_high_rc) read on the stop latch's edge, and the overshoot 6.45 % at
fast_hot_low.

After ``droop`` moved to the drawn core, it was run once more at the two crossings with
VHV at 4.5 V and low-resistance passives (``signoff sim crossings/drocal_crossings.toml
droop --corner fast_hot_low,slow_low_rc``, extracted core, 10.8 CPU-minutes):

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - fast_hot_low
     - slow_low_rc
   * - Full scale at 2 us, sink (mA)
     - 0.85 to 1.17
     - 1.131
     - **1.185**
   * - Droop (%)
     - at most 2
     - 0.43
     - 0.28
   * - Turn-on overshoot (%)
     - at most 5
     - 2.69
     - **10.82**
   * - ELEC to the nearer rail (V)
     -
     - 0.462
     - 0.373
   * - Compliance point, sink and source (V)
     -
     - 0.320, 0.279
     - 0.276, 0.245
   * - Compliance margin (V)
     - at least 0.1
     - 0.143
     - **0.099**

The fast, hot, low-supply crossing keeps 143 mV of compliance margin. At the slow
crossing with low-resistance passives the margin is 1 mV short, because full scale is
above its own bound there, and the sink's overshoot is 10.8 % on the drawn core against
8.68 % on the schematic. Both stand in ``signoff/pending``.


With the bias resistors in n-diffusion (attempt 2 in the Design failures), ``bias_dc``
was run again at the four crossings (``signoff sim crossings/drocal_crossings.toml bias_dc
--corner slow_cold,fast_hot_low,slow_low_rc,fast_high_rc``, extracted core with the bias
schematic), and ``droop`` once at slow_low_rc:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - slow_cold
     - fast_hot_low
     - slow_low_rc
     - fast_high_rc
   * - Full scale, smaller of sink and source (mA)
     - 0.85 to 1.17
     - 0.925
     - 1.059
     - 1.131
     - 0.885
   * - VREF (V)
     -
     - 0.565
     - 0.631
     - 0.566
     - 0.641

Full scale now stays inside its bound at every crossing, and at slow_low_rc the
electrode ends 0.455 V from the rail (0.373 V before). The sink's turn-on overshoot
there reads 11.3 % at 1.13 mA, so that miss stays in ``signoff/pending``.
