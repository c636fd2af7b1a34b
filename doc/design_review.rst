Design review
=============

The plan was reviewed twice before design work, by reviewers who had only the
requirements and the plan, working concrete cases by hand. We keep each finding here
with the fix taken and the bench or run that covers it. Benches are in ``benches/`` and
run through ``signoff sim signoff/drocal.toml BENCH --corner C``. A finding whose
covering run is not built yet says so, and the part stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - An untrimmed beta multiplier goes as T/R or 1/(uCox R^2), so full scale spreads
       from about 0.7 to 2.0 mA over corners and temperature.
     - serious
     - A PTAT and a CTAT current are summed into the LSB reference so that it is flat
       from 0 to 70 C. Only the sheet spread is left, bounding full scale to 0.85 to
       1.17 mA. Every headroom budget is taken at 1.17 mA.
     - ``bias_dc`` (``fullscale_ma``) at tt, ss and ff and at 0 and 70 C
   * - 2
     - Compliance checked at the slow corner and without the 100 Ohm bench source, where
       the current is lowest. At ff, 70 C, 4.5 V the electrode ends 0.17 V from the rail.
     - serious
     - 0.4 V compliance at 1.17 mA for main legs and replicas, with the bench source in
       the headroom count.
     - ``droop`` (``droop_pct``, ``compliance_v``) at every corner on the drawn core,
       and ``compliance_margin`` with VHV at 4.5 V at every corner
   * - 3
     - A 50 to 60 pF capacitor swings 1.2 to 1.5 V at ff for 50 us, VX clips, the sink
       replica drops out and charge goes unrecorded.
     - serious
     - VX runs from 0.6 V to VDD - 0.2 V on a 72 pF MIM array sized at 1.17 uA and the
       low MIM corner. Comparator offset sigma tightened to 1.5 mV.
     - ``pulse_fs_50us`` (``vx_peak_v``) at every corner, ``th_pedestal`` (``vx_peak_v``
       at 1.17 uA for 50 us)
   * - 4
     - The sink replica drains into SUM at 0.5 V with the main leg's compliance and is
       in triode at ff, so kn falls and the anodic phase ends early.
     - serious
     - Replicas on their own cascode bias with 0.4 V compliance, SUM at a flat 0.6 V
       VREF.
     - ``copy_ratio`` (``kn``, ``kp``, ``kp_kn_err_pct``) with SUM at 0.6 V
   * - 5
     - Replicas switched at their cascode gate release 150 to 350 pC (at the electrode)
       into SUM at every edge, 0.8 to 1.7 % of a 1 mA, 20 us pulse.
     - serious
     - Replica ladders always conduct and are steered above their cascode between SUM
       and a dump node near VREF, on the same edge as the main cascode switch.
     - ``edge_charge`` (``edge_charge_fc``), and the edge term of ``model`` at every
       corner
   * - 6
     - Finite OTA Gm leaves C Ia/Gm at the trip when VH is referred to VSS, 0.9 to
       1.8 % at 20 us.
     - serious
     - The hold capacitor is returned to SUM, so the comparator sees the integrating
       capacitor's own voltage. Only SUM's own capacitance is left.
     - ``pulse_fs_20us`` at tt, and the SUM-charge term of ``model`` at every corner
   * - 7
     - A short unit and a 25-unit string differ in velocity saturation, so kp/kn - 1 is
       near 0.8 % at 2.2 um.
     - serious
     - Units at least 4 um long, the P unit about half the N length, kn and kp proven
       on a DC bench over corners and temperature.
     - ``copy_ratio`` at tt, ss, ff and at 0 and 70 C
   * - 8
     - RST_N in mid-pulse returns to idle and leaves up to the whole cathodic charge on
       the electrode.
     - serious
     - ABORT ends the cathodic phase and still balances. RST_N is the power-on reset,
       and the datasheet says that it abandons a pulse.
     - ``sequencer_sim`` (ABORT in each phase), and ``abort_balance``, a full-scale
       channel run aborted after 10 of its 20 cathodic clocks, at every corner
   * - 9
     - CODE is live during the pulse. Written in the gap or the anodic phase, it leaves
       most of the charge.
     - serious
     - CODE is registered at START and held until idle.
     - ``bit_weights`` changes CODE at every pulse boundary, and ``sequencer_sim``
       writes CODE in every phase
   * - 10
     - The device sinking IREF_P and the source cascode bias sit up to 4.5 V, and would
       be 1.8 V devices in a 1.8 V bias block.
     - serious
     - Every device that can reach VHV is a g5v0d10v5 device. Bias currents into the
       5 V domain stop when VDD is absent.
     - ``supply_seq`` (``elec_current_max_ua``, ``lv_voltage_max_v``), both ramp
       orders and VDD absent
   * - 11
     - The longest run is about 110 us and the drawn stage holds about 13,000 units.
     - minor
     - Ladder replicas, parallel units merged into one device each, runs end soon after
       STOPPED, a 5-clock gap.
     - CPU time of ``pulse_fs_50us`` and of CI in the README
   * - 12
     - At code 0 the sign of VX - VH at the anodic start is the comparator offset, so
       half the parts run to timeout.
     - minor
     - Code 0 or CW 0 skips the pulse and reports AW = 0. The stop latch is cleared
       while ANOD is low and armed by its rising edge.
     - ``sequencer_sim``
   * - 13
     - In idle VX equals VH, so STOP can rest at mid-rail and the next gate draws
       crowbar current.
     - minor
     - The comparator holds STOP low while EN is low.
     - ``idle`` (``stop_max_v``, ``iq_vdd_ua``), ``comp_delay``
   * - 14
     - CODE x CW can exceed what the integrator holds, and TMO below CW cuts the anodic
       phase short.
     - minor
     - Pulses over 63 x 50 LSB-us are refused and flagged. The anodic phase ends at
       the latest W + min(TMO, floor(W/4) + 2) clocks after it starts, where W is the
       cathodic width delivered.
     - ``sequencer_sim``
   * - 15
     - STOP within the synchronizer delay of the timeout is reported as a timeout.
     - minor
     - The sequencer reads the stop latch state, not STOP.
     - ``sequencer_sim``

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A stale STOPPED from the previous pulse ends the next anodic phase after one
       clock, because the latch has no reset.
     - serious
     - The latch state that the sequencer reads is ANOD and the latch, so it is low
       whenever ANOD is low, and the latch is held clear while ANOD is low.
     - ``two_pulse`` (``imbalance2_pct``), ``ctl_stop`` (``stopped_early_max``)
   * - 2
     - Only code 63 runs on transistors, so a bit wired to the wrong weight in one
       replica passes every row.
     - serious
     - Each bit alone is run through CODE, and its balance and main current are checked
       against its weight.
     - ``bit_weights`` (``bit_imbalance_max_pct``, ``bit_weight_error_max_pct``)
   * - 3
     - The 125 ns ripple phase grid is coarser than the 100 ns that 0.5 pp is at 20 us,
       so a disturbance can fall between grid points.
     - serious
     - Each of the eight phase points also runs four steps of 25 ns after it, and the
       worst shift is printed.
     - ``ripple``, and the known-answer case ``tests/cases/ripple_known.sp``
   * - 4
     - The blocks are drawn and extracted apart, so SUM, VX and VH would run between
       them with no wire capacitance or coupling.
     - serious
     - Estimated loads and couplings stay on the nets between blocks in the channel
       netlist. The core is to be drawn and extracted as one cell.
     - drocal_core, drawn and extracted as one cell, whose merged extraction every
       channel bench simulates
   * - 5
     - Subtracting imbalance magnitudes hides a change of sign.
     - minor
     - The ripple shift and the model error are computed from signed (Qa - Qc) / Qc.
     - ``tests/cases/ripple_known.sp`` (a +0.3 % to -0.3 % change reads 0.6 pp), and
       ``model``, whose error is taken between signed figures

Review of the changed source replica
------------------------------------

The source replica was changed in design from a P ladder to a 40:1 P copy, the same N
ladder as the sink replica and a 1:1 LVT mirror on VDD into SUM, so that the ladder's
error cancels in kp/kn. A reviewer with no part in the change worked cases on it by hand
from the kit's model cards, with no simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Mismatch of the added chain, mostly the LVT mirror on VDD (matching constant
       10.9 mV um over 32 um2), is 6.5 % sigma at bit 0 and 0.82 % at full scale,
       against 0.3 % a side in the plan.
     - serious
     - Not fixed yet. Suggested: pfet_01v8 mirrors of 55 um2 or more with a wide-swing
       cascode bias, and a 10:1 copy with four diode units.
     - ``pulse_fs_20us`` mismatch row, pending. The measured spread is larger than the
       chain explains, see the comparator below.
   * - 2
     - The bit 5 source steering switch (w = 0.5 um, gate at VDD, source at SUM) has
       about 66 mV of overdrive at ss, 0 C, 1.71 V and saturates near 0.45 to 0.5 uA,
       against 0.36 to 0.49 uA needed. The estimate is uncertain by 50 mV of Vth.
     - serious if confirmed
     - Not fixed yet. Suggested: scale the steering pair with the bit and recheck the
       edge charge.
     - ``copy_ratio`` at ss and ``pulse_fs_20us`` at ss. Not run at the ss crossing with
       low-resistance passives.
   * - 3
     - The plan turns comparator volts into charge at kp = 1000 (72 pC/mV). At 1206 it is
       87 pC/mV, so every comparator and hold term in the budget grows by a fifth.
     - minor
     - The budget is to be redone at kp = 1206 with the model.
     - ``ripple``, and the model once it is built

Review of the first channel
---------------------------

The first channel on transistors was reviewed from a clean-clone CI run (326
CPU-minutes, 22 of 30 items passed), its netlists and benches, and short probes at one
corner. Each repair and what covers it:

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Worst imbalance over 20 mismatch samples 6.11 % against 4 %, from a comparator
       offset sigma of 5.46 mV and a kp/kn sigma of 0.68 %.
     - serious
     - Offset storage on the hold capacitor, a doubled source copy and larger VDD
       mirror units, reviewed below.
     - ``imbalance_mismatch``, ``comp_offset_sigma``, ``copy_ratio_sigma``
   * - 2
     - The integrator reset had a 1 to 2 us time constant, so VX began the cathodic
       phase at 0.84 V (tt) and 1.10 V (ss) and peaked 145 mV from VDD at ss.
     - serious
     - Wider reset switches (0.15 to 0.36 us), and every pulse starts from a settled
       integrator.
     - ``integrator_reset``, ``pulse_fs_50us`` (``vx_cath_start_v``,
       ``integrator_peak``)
   * - 3
     - copy_ratio judged only at 1.0 mA with an ideal bias.
     - serious
     - The bench also runs at 0.85 and 1.17 mA, the ends of the bias spread.
     - ``copy_ratio_error``
   * - 4
     - The droop bench started 2 us after the edge and hid a 12.5 % turn-on overshoot.
     - serious
     - Larger cancel MIMs (3.1 to 7.6 %, not met at ff), then a MIM of 10 fF a leg unit
       from each sink cascode gate to its mid node and a vcn_main follower four times the
       size, 1.9 to 3.4 % over corners on the schematic.
     - ``turn_on_overshoot`` (``droop.overshoot_pct``)
   * - 5
     - 1.77 uA at the electrode during the VDD ramp with VHV up.
     - minor
     - Traced to the floating sink cascode gates. A thick-oxide pull-down from NOVDD
       holds every sink gate low while VDD is absent (new NOVDD port on the output stage
       and the core).
     - ``supply_sequence_current``
   * - 6
     - bias_dc took full scale as 0.252 x IREF_N into a stand-in diode.
     - serious
     - bias_dc drives the core from drocal_bias and measures the sink and source
       currents into ELEC.
     - ``fullscale_range``, ``fullscale_range_high``
   * - 7
     - imbalance_1ma_extracted passed on the schematic.
     - serious
     - The core is drawn and every channel bench runs on its merged extraction, as do
       ``droop`` and ``integrator_pm``.
     - ``imbalance_1ma_extracted`` on the extracted core, ``droop``, ``integrator_pm``
   * - 8
     - The output stage idles at 229 uA from VHV with no budget.
     - minor
     - Budgeted in the architecture notes. Nothing was cut, because the two 80 uA
       follower loads set how fast the gate lines recover from the turn-on kick.
     - ``idle`` (``iq_vhv_ua``)
   * - 9
     - VH - SUM moved by 0.38 mV (tt) and 0.57 mV (ss) between the hold and the trip.
     - serious
     - Doubled OTA Gm, then a 9.1 pF hold capacitor with VH kept off the switch lines in
       the layout. The drift is read where VX falls through VH, before SUM steps at the
       stop.
     - ``hold_drift``, ``hold_drift_channel``
   * - 10
     - About 20 pF on ELEC still moves 34 to 46 pC after the stop.
     - minor
     - The anodic window runs 4 us past the nominal end, and the charge of its last
       microsecond is printed.
     - ``window_tail``
   * - 11
     - At ff, 70 C and 4.5 V the electrode ends 30 mV inside the compliance point.
     - serious
     - The compliance point is measured instead of assumed: the headroom at which a leg
       has lost 1 % of its static current, found on the drawn core from a slow ramp of
       ELEC. The sink's is 0.32 V at ff and 4.5 V, so the 50 us pulse keeps more than
       100 mV of margin there. The output stage was not changed.
     - ``compliance_margin`` (``droop.compliance_margin_v``) at every corner with VHV at
       4.5 V, and ``make crossings``
   * - 12
     - CI took 326 CPU-minutes against 200.
     - serious
     - Pin buffers removed from the channel, a coarser time-step cap in ``ctl_stop``.
       The drawn core's DRC and the later pulse start added back, and the first clean
       run took 210 CPU-minutes. The copy ratio's mismatch samples then moved to a light
       bench and the channel benches start from a preset VH 4 us sooner (121
       CPU-minutes). With droop and the phase margin on the drawn core the last
       clean-clone run took 185 CPU-minutes.
     - CI time in the README

Review of offset storage and the wider source copy
--------------------------------------------------

The first channel missed the mismatch row, so the plan was changed: the comparator
stores its own trip point on the hold capacitor while the hold tracks, the source
replica copies each leg 20:1 into an N chain with a two-unit input diode, the VDD mirror
runs in moderate inversion, and the integrator reset settles within one clock. A
reviewer with no part in the change read the specification and the changed plan and
worked cases by hand, with one simulation of an off PMOS's leakage. Its findings and
what covers them:

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - While the hold is open, VX stays above VH and the storage loop drives its output
       to a rail. The open switch then leaks into VH, 7.4 nA for a 1 um PMOS at ff and
       70 C, which is 143 fC over 46 us and moves the trip by 42 mV (14 %).
     - serious
     - The storage output reaches VH through two switches in series, and in hold their middle node is tied to SUM, so the switch on VH sees no voltage across it.
     - ``th_pedestal`` (``droop_mv``, ``drift_mv``) at every corner, ``pulse_fs_20us`` (``vh_sum_drift_mv``)
   * - 2
     - With the loop tapped after a first stage of gain 2.3, the later stages still
       leave 3.9 to 5.5 mV of input offset. A gain of at least 25 is needed ahead of
       the tap for 0.5 mV.
     - serious
     - Two preamplifier stages with diode and cross-coupled loads give 33 to 41 ahead of the tap over corners, and the loop closes there.
     - ``comp_offset`` over 20 seeds (``comp_offset_sigma``), ``comp_loop`` (``loop_pm_deg``)
   * - 3
     - A VDD mirror in moderate inversion needs 1.2 to 1.3 V of Vsg at ss, 0 C, so its
       input node falls to 0.39 to 0.51 V at VDD = 1.71 V and can starve the N ladder's
       cascode.
     - serious
     - The mirror stays in weak inversion with 20/20 units, because the LVT model ends at l = 20.2 um and the kit draws mismatch as Vth alone. Its Vsg at ss and 0 C is 0.51 V, below the old 0.54 V.
     - ``copy_ratio`` at ss, 0 C, and at 0.85 and 1.17 mA (``copy_ratio_error``), ``copy_ratio_sigma``
   * - 4
     - The budget table does not add up. The systematic terms sum to 0.71 %, so the
       worst of 20 is about 1.7 %, the kp/kn contributors give 0.74 % in quadrature,
       and 1 mV of ripple at the trip is 0.44 pp rather than 0.36 pp.
     - minor
     - The budget is corrected in the project's architecture notes (Budgets), with the
       systematic terms and a mirror term of its own.
     - ``pulse_fs_20us`` over 20 samples, against the corrected table
   * - 5
     - A hold capacitor with its met3 plate on VH adds about 34 fF to VH whatever its
       size.
     - minor
     - The met3 plate stays on SUM, as it was.
     - ``pulse_fs_20us`` (``vh_sum_drift_mv``) on the extracted core
   * - 6
     - The drift of VH against SUM depends on SUM at the trip against SUM at the hold,
       not on its excursion near the top of the swing, so a larger hold capacitor only
       helps if the cause is capacitive.
     - minor
     - The OTA's output mirror is doubled, so SUM moves half as far, and the hold capacitor is now 9.1 pF. The drift is printed from the pulse benches.
     - ``pulse_fs_20us`` and ``pulse_fs_50us`` (``vh_sum_drift_mv``) at every corner

Mismatch run
------------

The first mismatch run of ``pulse_fs_20us`` gave a sigma near 2.9 % and a worst of
-6.1 % over 20 samples at tt. A 20-seed run of ``comp_delay`` shows why. The
comparator's offset lies outside the bench's window of +-4.4 mV in 9 samples, and its
delay moves by up to 1.3 us on the 14 mV/us ramp, so its offset sigma is several mV
against the 1.5 mV in the plan. Its stages are diode loaded, with a gain of about 2.3
each, so the second and third stages add to the first stage's offset. This is open and
stands in ``signoff/pending``.

Review of the sequencer
-----------------------

Five faults of the first sequencer RTL came from a review of the channel, and the
sixth came up while its bench was written. Each is now a directed case of
``sequencer_sim``, which compares the RTL clock by clock with a behavioural reference
model written apart from it, over 38 directed cases and 400 constrained-random pulses
from a fixed seed.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The anodic phase runs to CW + TMO clocks on a timeout, so CW = 20 and TMO = 255
       at code 63 leave 255 nC of anodic charge on the electrode, 12.8 times the
       cathodic charge.
     - serious
     - The anodic phase ends at the latest W + min(TMO, floor(W/4) + 2) clocks after it
       starts, W being the cathodic width delivered (fewer than CW after ABORT).
     - ``sequencer_sim``, TMO = 255 and ABORT cases
   * - 2
     - A stop latched 23.5 clocks into a 24-clock limit is reported as a timeout, since
       the latch clears when ANOD falls and the two-register synchronizer loses it.
       Finding 15 of the first review was marked fixed without a case.
     - serious
     - The source still turns off at the limit. BUSY stays high for two more clocks
       while the synchronizer drains, and a stop seen then is reported as a stop.
     - ``sequencer_sim``, stop within the synchronizer delay of the limit
   * - 3
     - AW includes the synchronizer's two clocks, so a balanced 20-clock pulse reports 22.
     - minor
     - AW is the number of whole anodic clocks before the stop.
     - ``sequencer_sim``
   * - 4
     - START is level-sensitive. Held high, it starts a second pulse one idle clock after
       the first.
     - serious
     - A pulse starts on START's rising edge only, with the same latency to the
       cathodic edge. A START held high through reset starts nothing.
     - ``sequencer_sim``, START held high and back-to-back pulses
   * - 5
     - An unknown CODE at START makes STOPPED and REFUSED unknown.
     - minor
     - Inputs reach registers through conditions on constants, so no input leaves an
       output unknown after reset. Unknown settings load as 0.
     - ``sequencer_sim`` reset test (``x_after_reset``)
   * - 6
     - A stop latch state that is high when the anodic phase starts (stuck, or left from
       the last pulse) ends that phase after one clock with AW = 0.
     - minor
     - A stop counts only after the latch has been seen clear in the anodic phase.
     - ``sequencer_sim``, stop latch left high

Review of the drawn core
------------------------

A clean-clone CI run of the first drawn core, its layout script, and full-scale pulses
of the channel on the merged extraction, started from power-up with no preset of VH.
The third finding is fixed; the first two are open and stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The drawn comparator stops 78 ns after VX falls through VH (22.6 ns on its
       schematic bench), and the electrode current is at half 107 ns after it. About
       114 pC of anodic excess follows, 0.61 % of a 20 us full-scale pulse. The
       comparator delay row judges the schematic only.
     - serious
     - Open: the comparator drawn as one compact group whose internal nets stay inside
       it, and a stop-delay row of 30 ns on the drawn core.
     - not built; ``stop_path_drawn`` in ``signoff/pending``
   * - 2
     - The core is 1.52 mm by 3.79 mm, 5.77 mm2, for one channel of a multichannel chip,
       with under a tenth of it in gates and MIM.
     - serious
     - Open: compaction to at most 1.2 mm2, neither side over 1.5 mm, keeping the
       matching.
     - not built; ``core_area`` in ``signoff/pending``
   * - 3
     - A START 2.2 us after power-up, before the storage loop has pulled VH to its
       level, is accepted: the full-scale 20 us pulse ends its anodic phase after 10.9
       us (-45.6 % at tt, -45.1 % at ss), leaves -85 mV on CE, and the status reports a
       normal stop.
     - serious
     - The sequencer keeps BUSY high for 20 clocks after RST_N, and a START edge in
       them runs nothing and sets REFUSED. The count is set from VH's settling from the
       VDD rail at ss, 11.96 us. The power-up run with a supply ramp then showed that the
       output stage's replicas need 170 us at ss, so the datasheet asks for RST_N low
       300 us after the supplies are in range.
     - ``sequencer_sim`` start-up cases; ``power_up_balance`` and ``startup_busy``
       (``power_up``: 1 us supply ramp, 300 us power-on reset, VH free, START on the
       first clock taken) and ``storage_startup`` (``vh_startup``) at every corner

Review of the documents
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 44 8 26 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The model's sweep was claimed for every code and width but misses transistor
       pulses at codes 1 to 3 and the shortest widths. Input timing and supply-ramp
       times were unstated.
     - moderate
     - Claims narrowed, timing and ramps stated.
     - documents only
