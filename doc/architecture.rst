Architecture notes
==================

These notes record the channel as it is built, where it departs from the plan, and the
budgets that the design is held to. Figures name the run that gave them.

Signal path
-----------

The sequencer registers CODE at START and runs reset release, hold, cathodic phase,
gap and anodic phase. During the cathodic phase the sink replica pulls its copy of the
electrode current out of SUM, and the OTA ramps VX up across the 72.7 pF integrating
capacitor. During the anodic phase the source replica returns it, and the comparator
raises STOP when VX is back at the level that the hold capacitor stored. STOP sets the
stop latch in drocal_ctl, which turns every source cascode gate off through the level
shifters.

Four blocks sit in one drawn cell, drocal_core: the output stage with its replicas,
the integrator, the hold switch with its capacitor, and the comparator. drocal_bias and
drocal_ctl stay schematics, and the sequencer runs as RTL through d_cosim.

Offset storage
--------------

The comparator's offset is stored on the hold capacitor. The comparator has two
preamplifier stages with diode and cross-coupled loads (gain 33 to 41 over corners), a
small feedback transconductor tapped after them, and the former output and decision
stages. While TRK is high, the transconductor's output AZ drives VH through the hold
path, so the loop settles VH where the preamplifier balances (VH = VX0 - Vos). The hold
capacitor (7.3 pF) still sits between VH and SUM, so the OTA's offset, its finite Gm and
the reset's charge cancel as before. In the anodic phase the comparator trips at
VX = VX0, and only the transconductor's and the output stage's offsets, divided by the
preamplifier's gain, remain.

The hold path is two switches in series. In hold their middle node is tied to SUM, so
the switch on VH has only the stored few millivolts across it and does not leak, even
with AZ at a rail. The tie is a PMOS on TRK, so it closes at the end of TRK's fall,
after the VH switch has opened, because TRKB leads TRK by 50 to 70 ps from the control
block's drivers. The transconductor's halves are equal, so STOP has no lead: every
microvolt of lead is a fixed charge, which on a bit-0 pulse of 4 us is 0.14 %.

From VH at the VDD rail, the farthest a free VH can start, with SUM at VREF, the loop
slews at about 0.12 V/us at tt and 0.09 V/us at ss into the 9.1 pF hold capacitor and
settles within 0.1 mV 11.96 us after RST_N at ss, 9.52 us at tt and 6.86 us at ff
(``vh_startup`` in the clean-clone CI run of 494ea17). Without the SUM preset,
the slow_low_rc crossing and ss at 70 C had settled within 10 and 9 us of t = 0 (direct
runs of the ``pulse_fs_20us`` deck of 0f45a4d with VH preset to VDD and no START),
sooner than ss. The sequencer therefore keeps BUSY high and refuses START for 20 clocks
after RST_N, and the channel benches start from a free VH and raise START for the first
clock that the sequencer takes. Between pulses the loop corrects only a few millivolts,
well within one idle clock.

Start-up
--------

A supply ramp leaves the output stage far from its operating point. The IREF_N loop's 25
pF dominant-pole MIM charges from about 4 uA, so vbn reaches its level about 18 us after
a 1 us ramp at ss (a power-up run on the schematic core with RST_N 0.7 us after the
ramp, probed). The replica cascodes' gate vcn rises sooner, so the replica ladders' tops
and rungs charge to about 0.5 V from SUM and DUMP, and the source replica's VDD mirror
gates follow VDD up. All of them recover at the replica currents, 16 nA a unit at the
LSB, into about 7 pF of gate a mirror unit. A full-scale pulse after a 1 us ramp at ss
on the extracted core is +8.55 % with RST_N about 100 us after the ramp and reaches its
settled +0.922 % from about 170 us (direct runs of ``power_up`` of 294b80a with RST_N
moved). The power-on reset must therefore hold RST_N low for 300 us after the supplies
are in range, which the datasheet states and the ``power_up`` row runs at every corner.
The 20 clocks after RST_N cover the storage loop after any reset, and the power-on reset
covers the output stage.

Output stage switching
----------------------

Each main leg switches at its cascode gate. An off leg's mid node sits at VSS, and at
turn-on it must charge to about 0.4 V. A MIM of 10 fF a leg unit from the cascode gate
to the mid node supplies that charge from the gate line instead of from ELEC, and a
vcn_main follower four times the first size recovers the line fast enough at ss. With
VDD absent the sink cascode gates are held at VSS by a thick-oxide pull-down from NOVDD,
the VHV-domain signal of drocal_ctl, so ELEC's rise cannot lift them.

Bias reference
--------------

The LSB reference sums a PTAT and a CTAT current, each set by a resistor, so full scale
goes as 1/R. Its resistors, and VREF's, are 1 um n-diffusion rather than high-po
poly, because the kit moves the diffusion sheet by 10 % either way against about 15 %
for high-po, and the poly's width corner adds to the sheet at ss with low R. The
diffusion's larger TC (1420 ppm/K) is taken up by a larger PTAT share. VREF is the flat
current into the same diffusion, so it keeps its ratio to the core resistors and
follows their TC, from 0.565 V (ss, 0 C) to 0.641 V (ff, 70 C). ``bias_dc`` puts full
scale between 0.925 and 1.083 mA at the corners and between 0.885 and 1.132 mA at the
crossings (see the Design failures, attempt 2).

Compliance
----------

We take a leg's compliance point as the headroom at which its static current has
fallen 1 % below its value at 1 V of headroom. ``compliance`` finds it on the extracted
core from a 20 mV/us ramp of ELEC with the leg on, and prints the margin of the 50 us
full-scale pulse's closest approach to each rail over it, with VHV at 4.5 V. In the CI
run the least margin comes at ff, where full scale is 1.08 mA and the sink loses 1 % at
0.317 V, so 221 mV remain (``compliance_margin``, at least 100 mV). The source's point
is 0.275 V there. ``droop`` drives the same two pulse cores at each corner's own VHV.

Source replica
--------------

A P ladder and an N ladder do not track in this kit's model, so the source replica
copies each main leg in P units, divides the copy through an N ladder built like the
sink replica's, and reaches SUM through a cascoded mirror on VDD. Both copy ratios are
near 1206 rather than 1000, and the ladder error cancels in kp/kn.

The copy is 10:1 (4 x 2^k P units for bit k) and the chain's input diode is 4 x 2^k N
units, so the chain divides 100:1 through the same 25-stage ladder of 2^k units a stage.
The mirror on VDD uses 20/20 LVT units, in weak inversion, because the kit draws
mismatch as a Vth shift alone and the LVT model ends at l = 20.2 um. Its Vsg at ss and
0 C is 0.51 V.

Mismatch
--------

Contributors to the imbalance spread at full scale and 20 us, each from 20 fixed seeds
at tt in the CI run:

.. list-table::
   :header-rows: 1

   * - Contributor
     - Sigma of its own figure
     - Imbalance sigma
     - Run
   * - Comparator offset after storage
     - 0.331 mV
     - 0.15 %
     - ``comp_offset``, schematic
   * - kp/kn - 1
     - 0.259 %
     - 0.26 %
     - ``copy_mismatch``, schematic
   * - Sum in quadrature
     -
     - 0.30 %
     -
   * - Channel
     -
     - 0.33 % (mean +0.51 %, worst 1.065 %)
     - ``pulse_fs_20us``, extracted core

Before offset storage the comparator alone gave 5.46 mV (2.40 %) and kp/kn 0.68 %. With
the first drawn core and the 20:1 copy the channel gave a sigma of 0.52 % and a worst
of 1.334 %.

Drawn core
----------

drocal_core is drawn by ``layout/drocal_core.tcl``, which places Magic's generated
devices in rows and joins them on met2 tracks, met3 risers and met4 trunks. Each main
leg is 2^k devices of 40 fingers, each ladder stage one device of 2^k fingers, and each
bit's replica ladder sits between the halves of its main-leg rows, with a dummy at
every row end. The integrator's 40 MIM units have a ring of dummy units, and the OTA's
input pair is placed A-B-B-A. The comparator's input pair is drawn side by side, since
its offset is stored. SUM runs between two VSS guard tracks in every channel, its trunk
comes first in the trunk column with 10 um of clearance, and TRK and TRKB leave the hold
row on the side away from VH and SUM. The cell is about 1.5 mm by 3.8 mm (5.8 mm2) and
is not compacted.

``layout/extract.tcl`` extracts capacitance and coupling the way signoff does, with
parallel devices merged, and ``layout/merge_mult.py`` gives every merged device mult
equal to M. The merged netlist has 550 MOS lines, 270 MIM lines and about 3,900
capacitors. Besides its devices SUM carries 3.2 pF to VX, 1.8 pF to VSS (the guards
included), 0.41 pF to VH, and about 1 fF or less to each switch line.

Imbalance model
---------------

``model/drocal_model.py`` writes the signed imbalance (Qa - Qc) / Qc as a sum of named
terms. ``benches/model.py`` takes every parameter from block runs that it makes itself
at the corner, then runs the full-scale 20 us pulse on transistors and prints the
difference of the two signed figures as ``model_error_pp``.

.. list-table::
   :header-rows: 1

   * - Term
     - Parameter and its run
   * - Copy ratio kp/kn - 1
     - k x C_int of the sink and of the source, read late in each 6 us phase of two short
       pulses of the drawn core (bias and control schematics, ideal phase drivers), one at
       the pulse's code and one at a partner code
   * - Comparator offset left after storage
     - trip level less stored level on a slow ramp, comparator and hold schematics
   * - Stop path
     - anodic charge from VX falling through VH to the source being off, in the short
       pulses, with the drawn comparator's own offset taken out
   * - Hold pedestal and VH - SUM drift
     - VH - SUM across the hold edge and up to the crossing, short pulses
   * - Steering and main-leg edges
     - electrode charge less k x C_int times the integrator's swing, each phase
   * - Charge on SUM's own capacitance
     - C_sum from the extracted netlist's wiring capacitors, times SUM's movement
   * - Ripple coupling at the trip
     - VX - VH after a 10 mV VDD step at the end of the short pulse; zero in a run
       without ripple
   * - Noise, an estimate
     - .noise of the comparator and the integrator schematics, integrated from 1/(2 pi
       x the hold-to-trip time) to 1/(2 x the decision time), with kT/C of the hold

Terms that depend on the code are carried between the two codes of the short pulses, the
stop delay as a + b / sqrt(code). The copy ratio holds for every width, and every other
term is a fixed charge that scales with 1/(code x width). The same parameters give the
model's sweep over codes and widths, but the model is checked against transistor pulses
only at full scale for 20 us at tt, ss and ff, at code 4 for 50 us and at code 63 for
10 us. At low codes (1 to 3) and at the shortest widths the sweep does not match
whole-channel pulses on the extracted core (tt, run outside CI), so there it is the model
alone and not a prediction of the channel.

In the CI run, at code 63 and 20 us (extracted core, percent of Qc):

.. list-table::
   :header-rows: 1

   * - Term
     - tt
     - ss
     - ff
   * - Copy ratio
     - +0.173
     - +0.249
     - +0.128
   * - Offset after storage
     - +0.000
     - -0.006
     - +0.012
   * - Stop path
     - +0.542
     - +0.620
     - +0.507
   * - Pedestal and drift
     - +0.007
     - +0.008
     - +0.011
   * - Edges
     - -0.198
     - -0.080
     - -0.245
   * - Charge on SUM
     - +0.152
     - +0.155
     - +0.154
   * - Model
     - +0.677
     - +0.945
     - +0.567
   * - Transistors
     - +0.643
     - +0.921
     - +0.504
   * - Noise sigma, estimate
     - 0.098
     - 0.101
     - 0.095

The stop path is the largest term. The drawn comparator decides 70 ns after VX falls
through VH at tt (93 ns at ss, 61 ns at ff), and the electrode current is at half
101 ns after the crossing, so about 109 pC of anodic charge follows it at 1 mA. The
copy-ratio term reads +0.17 % at tt from the short pulses, against -0.02 and -0.06 %
at 0 and 70 C from the drawn core's DC bench (``core_copy_ratio``), because the sink's slow settling tail is
still moving kn by about 0.1 % at 6 us. That part is not traced further, and it moves
charge between the copy and edge terms rather than changing their sum.

Budgets
-------

Imbalance at 1 mA and 20 us, where Qc is 20 nC and 1 mV at the comparator is 0.44 %:

.. list-table::
   :header-rows: 1

   * - Term
     - Bound
     - Share
     - Held by
   * - kp/kn - 1, systematic
     - 0.15 %
     - 0.15 %
     - ``copy_ratio_error``, ``core_copy_ratio_error``
   * - Comparator offset, systematic
     - 0.3 mV
     - 0.13 %
     - ``comp_offset``
   * - Hold pedestal
     - 0.3 mV
     - 0.13 %
     - ``hold_pedestal``
   * - Hold droop and VH - SUM drift
     - 0.1 mV
     - 0.04 %
     - ``hold_drift``, ``hold_drift_channel``
   * - Steering edges, four of 5 fC at SUM
     - 20 fC
     - 0.12 %
     - ``edge_charge``
   * - Stop path, about 25 ns at 1 mA
     - 25 pC
     - 0.13 %
     - ``comp_delay``, ``stop_path_ctl``
   * - Systematic sum
     -
     - 0.70 %
     -
   * - Comparator offset, sigma
     - 0.5 mV
     - 0.22 %
     - ``comp_offset_sigma``
   * - kp/kn - 1, sigma
     - 0.4 %
     - 0.4 %
     - ``copy_ratio_sigma``
   * - Worst of 20 samples, 2.2 sigma plus the systematic sum
     -
     - about 1.7 %
     - ``imbalance_mismatch`` (4 %)

A millivolt of ripple at the trip is 0.44 pp, so the 0.5 pp ripple row leaves little
room for coupling into VX or VH.

Quiescent current, idle with the clock running:

.. list-table::
   :header-rows: 1

   * - Supply
     - Part
     - Current
     - Reason
   * - VHV
     - vbn and vbp follower loads
     - 80 and 81 uA
     - set how fast the gate lines recover from the turn-on kick
   * - VHV
     - vcn_main and vcp_main followers
     - 40 and 10 uA
     - hold the main cascode gate lines while bits switch; vcn_main recovers fast enough at ss for the leg's kick to meet the cancel charge
   * - VHV
     - source copies
     - 100 uA at full scale
     - replicas conduct at all times, so the steering moves no channel charge; the 10:1 copy halves kp/kn's mismatch from the copy
   * - VHV
     - references and cascode bias
     - 12 uA
     - IREF and ICAS, N and P
   * - VHV
     - total
     - 334 uA
     - ``idle`` at tt, extracted core
   * - VDD
     - integrator, hold and comparator
     - 35.6 to 38.2 uA
     - ``analog_block_current`` over corners
   * - VDD
     - bias, VREF, DUMP and logic
     - 17.2 uA at tt
     - ``idle`` less the blocks above
   * - VDD
     - total, idle with the clock running
     - 54.6 uA at tt
     - ``iq_vdd`` (80 uA)

The first clean-clone runs of ``.ci/run`` with the drawn core took 210 and 243
CPU-minutes, and the run before the model and the sequencer flow took 185. With the
model, the flow, ``abort_balance`` and the split of ``compliance`` from ``droop``, the
clean-clone run of commit 6ba718a took 378 CPU-minutes and 122 min on 8 cores, on a
machine where a full-scale 20 us pulse then took about 150 s. With the channel benches
at reltol 3e-4 and a 100 ns step cap (79 s a pulse), the run of commit 297124a took 328
CPU-minutes and 52 min. With the sequencer's start-up wait before every pulse and the
``power_up`` and ``vh_startup`` benches, the run of commit f1b6aca took 396
CPU-minutes and 59 min. The budget of 200 CPU-minutes is not met, and the pulse runs
(ripple, mismatch, the corners, the model) are most of it.
