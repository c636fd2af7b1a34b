Crossings
=========

Each block's shortest bench was run once at the crossings that the specification's
ranges allow, outside CI, by ``make crossings`` (the configuration in
``crossings/drocal_crossings.toml``). The channel bench ``pulse_fs_50us`` ran on the
extracted core, and the block benches on the schematics. The run took 25 CPU-minutes.

These runs predate the NOVDD pull-downs, the gate-to-mid MIMs, the 10:1 source copy,
the 9.1 pF hold capacitor and the guarded SUM routing, and were not repeated after them.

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
     - 0.886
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
     - -0.083
     - +0.110
     - -0.123
   * - droop, droop (%)
     - at most 2
     - 1.39
     - 0.39
     - 0.32
     - 1.96
   * - droop, ELEC to the nearer rail (V)
     - 0.4, the legs' compliance
     - 0.843
     - 0.462
     - **0.373**
     - 1.381
   * - droop, turn-on overshoot (%)
     - at most 5
     - 3.76
     - **6.45**
     - 4.58
     - 3.60
   * - edge_charge, worst edge (fC)
     - at most 5
     - 2.45
     - 3.23
     - 2.47
     - 4.09
   * - integrator_pm, phase margin (deg)
     - at least 55
     - 76.0
     - 76.3
     - 75.6
     - 76.7
   * - th_pedestal, pedestal (mV)
     - within 0.3
     - -0.051
     - -0.049
     - -0.065
     - -0.115
   * - th_pedestal, hold droop (mV)
     - at most 0.3
     - 0.039
     - 0.052
     - 0.050
     - 0.055
   * - th_pedestal, integrator reset (us)
     - at most 0.5
     - 0.32
     - 0.19
     - 0.25
     - 0.17
   * - comp_delay, delay (ns)
     - at most 25
     - 17.4
     - 15.9
     - 18.2
     - 17.8
   * - comp_offset, offset after storage (mV)
     - (systematic, no mismatch)
     - -0.245
     - -0.227
     - -0.257
     - -0.255
   * - ctl_stop, STOP to source switch (ns)
     - at most 15
     - 1.64
     - 0.89
     - 1.64
     - 0.71
   * - pulse_fs_50us, imbalance (%)
     - at most 2.5
     - 0.300
     - 0.095
     - 0.287
     - 0.044
   * - pulse_fs_50us, VX peak (V)
     - at most 1.51
     - 1.022
     - 1.324
     - 1.298
     - 1.070
   * - pulse_fs_50us, VH - SUM drift (mV)
     - within 0.1
     - **-0.103**
     - -0.087
     - -0.006
     - **-0.127**

Figures in bold miss their limit at that crossing. Every block kept working at every
crossing. The misses stand in ``signoff/pending``:

- Full scale reaches 1.184 mA at ss with low-resistance passives, because the bias
  reference's PTAT and CTAT currents both scale with the sheet resistance, and the ss
  transistors add to it. The electrode then ends 0.373 V from the 4.5 V rail.
- The turn-on overshoot misses 5 % at ff and 70 C, as at the ff corner.
- On a 50 us pulse, VH - SUM drifts by just over 0.1 mV at the slow and cold crossing and
  at ff with high-resistance passives, where SUM moves furthest between the hold and the
  trip.
