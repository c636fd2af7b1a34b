Drocal datasheet
================

Drocal is one biphasic current stimulator channel for a SKY130 neural interface chip.
It drives an electrode with a cathodic phase of programmed width and 6-bit amplitude,
waits an interphase gap, and then drives an anodic phase that ends when the charge has
balanced. A copy of the electrode current, about 1/1206 of it, is integrated on a 72.7 pF
MIM capacitor during the cathodic phase and returned during the anodic phase. A
continuous-time comparator turns the source off, without waiting for a clock edge, when
the integrator is back at the level that the hold stored before the pulse. The output
stage runs from 4.5 to 5.5 V, the rest from 1.71 to 1.89 V, and there is no trim.

Every figure below names the run that made it and says whether it comes from the
extracted layout of the drawn core, the schematic, or the model. Unless a row says
otherwise it comes from one clean-clone run of ``.ci/run`` on commit f1b6aca (the CI
run) and its ``signoff run signoff/drocal.toml``, where the channel benches simulate the merged
extraction of drocal_core with the schematics of drocal_bias and drocal_ctl and the
sequencer RTL. Minimum, typical and maximum are taken over the corners tt (1.8 V, 5.0 V,
27 C), ss (1.71 V, 4.5 V, 0 C, high R and C) and ff (1.89 V, 5.5 V, 70 C, low R and C).

Block diagram
-------------

::

                  CODE[5:0]
                      |
 CLK, START   +-----+ |  CATH, ANOD  +------------+  SNK, SRC    +-----------------+
 ABORT, CW,   | seq |-+------------->|    ctl     |------------->|    outstage     |--> ELEC
 IPD, TMO --->|     |  CODE_Q[5:0]  | stop latch |  SRCH (5 V)  | 5 V sink/source |
 BUSY, AW <---|     |<--------------| lvl shift  |------------->| replicas        |
 STOPPED      +-----+  latch state  +------------+              +-----------------+
                                          ^ STOP                        | SUM
                                          |                             v
                                     +----------+   VH   +----+  SUM +--------------+
                                     |   comp   |<-------| th |<-----|  integrator  |
                                     | VX < VH  |--AZ--->|    |      |  OTA + MIM   |
                                     |          |<-------------------|              |
                                     +----------+   VX               +--------------+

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
     - 1.71 to 1.89 V
     - Core supply and ground
   * - VHV
     - supply
     - 4.5 to 5.5 V
     - Output-stage supply
   * - ELEC
     - output
     - VSS to VHV
     - Electrode
   * - CLK
     - input
     - 1.8 V
     - 1 MHz clock
   * - RST_N
     - input
     - 1.8 V
     - Power-on reset, active low; low for at least 300 us after both supplies are in range
   * - START
     - input, synchronous to CLK
     - 1.8 V
     - Sampled on the rising edge of CLK. A rise sampled in idle starts a pulse
   * - ABORT
     - input, synchronous to CLK
     - 1.8 V
     - Sampled on the rising edge of CLK. Ends the cathodic phase early, and the pulse still balances
   * - CODE[5:0]
     - input, synchronous to CLK
     - 1.8 V
     - Amplitude, registered on the rising edge of CLK that samples START
   * - CW[7:0], IPD[7:0], TMO[7:0]
     - input, synchronous to CLK
     - 1.8 V
     - Cathodic width, gap, and anodic margin, in clocks, registered on the rising edge of CLK that samples START
   * - BUSY
     - output
     - 1.8 V
     - High while RST_N is low and for 20 clocks after it rises, and from the accepted START to the end of the pulse
   * - STOPPED, TIMEOUT, REFUSED
     - output
     - 1.8 V
     - Status of the last pulse: balanced stop (or skipped), anodic limit reached, charge over range or START before the channel was ready
   * - AW[7:0]
     - output
     - 1.8 V
     - Anodic width in whole clocks before the stop, or the limit after a timeout

START, ABORT, CODE, CW, IPD and TMO reach the sequencer's next-state logic and registers
with no synchronizer, and a change near the rising edge of CLK can leave the state and
the registered settings split. A source in another clock domain therefore needs its own
synchronizer ahead of the pins, and CODE, CW, IPD and TMO must be stable at the edge
that samples START.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - VDD
     - 1.71
     - 1.80
     - 1.89
     - V
   * - VHV
     - 4.5
     - 5.0
     - 5.5
     - V
   * - Temperature
     - 0
     - 27
     - 70
     - C
   * - Clock
     -
     - 1
     -
     - MHz
   * - CODE
     - 1
     -
     - 63
     -
   * - CW
     - 1
     -
     - 255, and CODE x CW at most 3150
     - clocks
   * - Electrode load (bench model)
     -
     - 1 kOhm in series with 10 kOhm parallel to 100 nF, returned to VHV/2 through 100 Ohm
     -
     -

Pulse sequence
--------------

The clock edge that samples START's rise in idle registers CODE, CW, IPD and TMO and
raises BUSY. The sequencer then releases the integrator's reset, opens the hold one
clock later, and drives the cathodic phase for CW clocks from the next edge, the gap for
IPD clocks, and the anodic phase until the comparator stops it. A pulse
with CODE or CW of 0 is skipped and reported as STOPPED with AW = 0. A pulse whose charge
CODE x CW exceeds 63 x 50 LSB-us is refused and flagged with REFUSED, because the
integrator holds no more.

The anodic phase ends at the latest W + min(TMO, floor(W/4) + 2) clocks after it starts,
where W is the cathodic width delivered in clocks. No TMO setting can therefore drive
the source for more than 1.25 W + 2 clocks. The source turns off at that limit, and
BUSY stays high two more clocks so that a stop latched just before the limit is still
reported as a stop. Otherwise TIMEOUT is set and AW holds the limit.

ABORT ends the cathodic phase at the next clock edge, and the gap and the balancing
anodic phase follow. ABORT during the reset release or the hold ends the pulse with no
current and STOPPED set, and ABORT in the gap or the anodic phase changes nothing.
RST_N is the power-on reset. Low during a pulse, it returns the sequencer to idle at
once and turns both legs off, and whatever charge the pulse has delivered stays on the
electrode. START is ignored while a pulse runs, a START edge in the 20 clocks after
RST_N sets REFUSED (see Start-up), and a START held high through reset starts nothing.

Start-up
--------

After both supplies are in range, RST_N must stay low for at least 300 us. The output
stage's replica branches run at about 1/1000 of the legs, 16 nA a unit at the LSB, and a
supply ramp leaves their ladders and the source replica's VDD mirror far from their
operating points; they recover at that current. In reset the integrator is reset and the
hold tracks. After RST_N rises the sequencer keeps BUSY high for 20 clocks (20 us at
1 MHz) while the comparator's storage loop brings VH to its stored level, since a free VH
can start anywhere between the rails. A START edge in those clocks runs no pulse and sets
REFUSED, with STOPPED, TIMEOUT and AW at 0. The first START taken is the one sampled at
the 21st rising clock edge after RST_N, the first after BUSY falls.

.. list-table::
   :header-rows: 1
   :widths: 40 10 8 42

   * - Parameter
     - Value
     - Unit
     - Run, and where it comes from
   * - BUSY high after RST_N, before the first START is taken
     - 20
     - clocks
     - sequencer RTL; ``sequencer_sim`` start-up cases
   * - VH settling from the VDD rail to within 0.1 mV with SUM at VREF, from RST_N, ss (9.52 at tt, 6.86 at ff)
     - 11.96
     - us
     - ``vh_startup``, extracted core, clean-clone CI run of 494ea17
   * - BUSY high after RST_N on transistors, every corner
     - 19.81
     - us
     - ``power_up``, extracted core
   * - Power-on reset after a 1 us supply ramp: at ss a full-scale 20 us pulse started 20.5 us after RST_N reads +8.55 % with RST_N about 100 us after the ramp, +1.04 % at 130 us, +0.80 % at 150 us, and +0.922 %, its settled value, from 170 us on
     - 300
     - us
     - ``power_up`` of 294b80a at ss with RST_N moved, run directly in ngspice on the extraction of the 0f45a4d CI run

Electrical characteristics
--------------------------

Signed imbalance is (Qa - Qc) / Qc, integrated from the electrode current, and the
specification's rows hold its magnitude.

.. list-table::
   :header-rows: 1
   :widths: 30 8 8 8 6 40

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Run, and where it comes from
   * - Full-scale current, code 63, sink and source, 0 and 70 C
     - 0.925
     - 0.997
     - 1.083
     - mA
     - ``bias_dc``, extracted core with the bias schematic
   * - LSB current, code 1
     -
     - 15.83
     -
     - uA
     - ``bit_weights`` at tt, extracted core
   * - Imbalance, full scale, 20 us a phase (signed)
     - +0.504
     - +0.643
     - +0.921
     - %
     - ``pulse_fs_20us``, extracted core
   * - Imbalance, full scale, 50 us a phase (signed)
     - +0.161
     - +0.258
     - +0.431
     - %
     - ``pulse_fs_50us``, extracted core
   * - Imbalance, 20 fixed-seed mismatch samples at tt, 20 us (signed)
     - -0.387
     - +0.624 mean, 0.475 sigma
     - +1.354
     - %
     - ``pulse_fs_20us``, extracted core
   * - Imbalance, aborted after 10 of 20 cathodic clocks (signed)
     - +1.023
     - +1.240
     - +1.700
     - %
     - ``abort_balance``, extracted core
   * - Imbalance, second of two consecutive 20 us pulses, tt
     -
     - 0.664
     -
     - %
     - ``two_pulse``, extracted core
   * - Imbalance, full scale, 20 us, after a 1 us supply ramp and a 300 us power-on reset, VH free, START on the first clock taken (signed)
     - +0.504
     - +0.643
     - +0.922
     - %
     - ``power_up``, extracted core
   * - Imbalance, each bit alone for 4 us, worst bit, tt
     -
     - 7.54
     -
     - %
     - ``bit_weights``, extracted core
   * - Imbalance shift, 100 mVpp 1 MHz square ripple on VDD, worst of 40 phases, tt
     -
     - 0.245
     -
     - pp
     - ``ripple``, extracted core
   * - Imbalance noise, sigma, 20 us full scale (estimate from .noise)
     - 0.095
     - 0.098
     - 0.101
     - %
     - ``model``, comparator and integrator schematics
   * - Model against transistors, 20 us full scale
     - 0.024
     - 0.034
     - 0.063
     - pp
     - ``model``, extracted core
   * - Droop over 50 us, full scale
     - 0.61
     - 0.95
     - 1.15
     - %
     - ``droop``, extracted core
   * - Turn-on overshoot in the first 2 us
     - 2.25
     - 2.61
     - 5.17
     - %
     - ``droop``, extracted core
   * - Compliance margin at VHV = 4.5 V, 50 us full scale from a discharged electrode
     - 0.221
     - 0.385
     - 0.522
     - V
     - ``compliance``, extracted core
   * - VX peak, 50 us full scale
     - 1.020
     - 1.150
     - 1.327
     - V
     - ``pulse_fs_50us``, extracted core
   * - Stop delay, VX falling through VH to STOP at VDD/2, full scale
     - 61.4
     - 70.5
     - 92.8
     - ns
     - ``model`` short pulses, extracted core
   * - VX falling through VH to half the electrode current, full scale
     - 92.4
     - 101.5
     - 119.3
     - ns
     - ``model`` short pulses, extracted core
   * - Integrator phase margin
     - 78.1
     - 78.1
     - 79.5
     - deg
     - ``integrator_pm``, extracted core
   * - VDD quiescent current, idle with the clock running, tt
     -
     - 57.4
     -
     - uA
     - ``idle``, extracted core
   * - VHV quiescent current, idle, tt
     -
     - 334
     -
     - uA
     - ``idle``, extracted core
   * - Electrode current with VDD absent, through a 10 us VDD ramp and with both supplies up, both orders, tt
     -
     -
     - 0.995
     - uA
     - ``supply_seq``, extracted core
   * - Electrode current while VHV ramps in 10 us, both orders, tt, mostly the charging of the electrode node, which grows with a faster ramp
     -
     -
     - 5.28
     - uA
     - ``supply_seq``, extracted core
   * - Bias start-up, 1 us and 100 us VDD ramps
     -
     - starts
     -
     -
     - ``bias_startup``, schematic, tt, ss, ff
   * - Sequencer setup and hold slack, slow and fast Liberty, 5 % derate
     - 0.145 (hold)
     -
     - 19.38 (setup)
     - ns
     - ``sequencer_flow``, routed sky130hd block


Compliance
----------

A leg's compliance point is the headroom at which its static current has fallen 1 %
below its value at 1 V of headroom. With VHV at 4.5 V it is 0.26 to 0.32 V for the sink and 0.23 to 0.28 V for the source over the corners (``compliance``, extracted core), and the full-scale 50 us pulse keeps at least 0.221 V of margin over it (ff). In regulation the electrode can
therefore swing from about 0.32 V to VHV - 0.28 V at full scale. Past it the main
leg's current falls while its replica keeps copying the programmed current, so the
integrator records more charge than the electrode received. The anodic phase then
returns the recorded charge and the imbalance grows in the positive direction. A
full-scale 50 us pulse from a discharged electrode needs 1.86 V from mid-rail at
1.17 mA, which fits with margin at every corner, including VHV of 4.5 V.

Imbalance model
---------------

The model in ``model/drocal_model.py`` writes the signed imbalance as a sum of terms,
each taken from block runs of the drawn core at the corner (see the Architecture notes).
At code 63 and 20 us the terms in the CI run were:

.. list-table::
   :header-rows: 1

   * - Term (% of Qc)
     - tt
     - ss
     - ff
   * - Copy ratio kp/kn - 1
     - +0.173
     - +0.249
     - +0.128
   * - Comparator offset after storage
     - +0.000
     - -0.006
     - +0.012
   * - Stop path
     - +0.542
     - +0.620
     - +0.507
   * - Hold pedestal
     - -0.027
     - -0.027
     - -0.024
   * - VH - SUM drift
     - +0.034
     - +0.035
     - +0.035
   * - Steering and main-leg edges
     - -0.198
     - -0.080
     - -0.245
   * - Charge on SUM
     - +0.152
     - +0.155
     - +0.154
   * - Model, signed sum
     - +0.677
     - +0.945
     - +0.567
   * - Transistors, signed
     - +0.643
     - +0.921
     - +0.504
   * - Model error (pp)
     - 0.034
     - 0.024
     - 0.063
   * - Noise sigma, estimate
     - 0.098
     - 0.101
     - 0.095

Outside CI the model was checked against transistor pulses at two more points at tt:

.. list-table::
   :header-rows: 1

   * - Point
     - Model
     - Transistors
     - Error
   * - Code 4, 50 us
     - +0.294 %
     - +0.048 %
     - 0.246 pp
   * - Code 63, 10 us
     - +1.181 %
     - +1.240 %
     - 0.059 pp

Both ran from ``benches/model.py --code N --cw W`` at tt, outside CI, with the CI run's
corner header and merged extraction of the drawn core (commit 297124a).

The model is checked against transistor pulses at these two points and at full scale for
20 us at tt, ss and ff, and nowhere else. Figure 2 and Figure 3 plot its sweep over
every code and width (``doc/model_sweep.csv``, written by ``model/sweep.py`` from the CI
run's model parameters at tt; ``make sweep`` writes it from a fresh model run). At low
codes (1 to 3) and at the shortest widths the sweep does not match whole-channel pulses
on the extracted core (tt, run outside CI), in size and at some points in sign, so
there the figures show the model alone and must not be read as the channel's
imbalance. In the model the fixed charges (the stop path and the edges) dominate short,
weak pulses, and its imbalance rises as 1/(CODE x CW) below code 4 or 5 us.

Plots
-----

.. figure:: pulse_fs_20us.png

   Figure 1. Full-scale pulse of 20 us a phase at tt: electrode current, VX and VH, and
   STOP. Extracted core, from ``doc/plots.py pulse`` rerunning the CI run's tt deck of
   ``pulse_fs_20us`` with the waves saved.

.. figure:: imbalance_code.png

   Figure 2. Model imbalance against CODE at four cathodic widths, tt, the model alone.
   It is checked against transistors only at code 63 for 10 and 20 us and code 4 for
   50 us, and at codes 1 to 3 it does not match transistor pulses. From
   ``doc/plots.py sweep`` on ``doc/model_sweep.csv``.

.. figure:: imbalance_width.png

   Figure 3. Model imbalance against cathodic width at four codes, tt, the model alone.
   It is checked against transistors only at code 63 for 10 and 20 us and code 4 for
   50 us, and at the shortest widths it does not match transistor pulses. From
   ``doc/plots.py sweep``.

.. figure:: mismatch.png

   Figure 4. Signed imbalance of the 20 fixed-seed mismatch samples of the full-scale
   20 us pulse at tt, extracted core, from the CI run (``doc/plots.py mismatch``).

.. figure:: drocal_core.png

   Figure 5. drocal_core as drawn by ``layout/drocal_core.tcl``, with a 100 um scale bar
   (``layout/snapshot.py``).
