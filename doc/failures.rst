Design failures
===============

Each failure met in design, with its cause and the fix taken. Figures are from the
schematic at the corner named, run with ``signoff sim``.

Bias
----

- **CTAT follower in triode.** pfet_01v8 mirrors at 1 uA (8/4) needed 1.18 V of Vsg at
  ss, which left the CTAT follower with 6 mV of Vds. Fixed with pfet_01v8_lvt mirrors and
  LVT NMOS followers.
- **Start-up pull-up too strong.** One 0.42/20 PMOS outran a 4/1 sense device, so the
  start node stayed at 0.7 V and added 1.45 uA to the core. Fixed with a sense device at
  the core diode's density (20/1) and three stacked long pull-ups, about 0.2 uA.
- **DUMP step too large.** A 3 uA follower tail with 8/1 inputs moved DUMP by 56 mV for a
  1.2 uA step. Fixed with a 6 uA tail and a 48/1 pair in weak inversion, 21 to 28 mV.
- **Ammeter reading picked up solver ringing.** A ``find ... at=`` on a bench ammeter read
  point-to-point trapezoidal ringing of 0.1 uA, about 0.8 % high. Fixed by averaging the
  current over 1 us windows.
- **IREF_P rose with its drain voltage.** With L = 1 um NMOS cascodes it rose 2.9 % at a
  4.8 V node at ff. Fixed with L = 4 um cascodes, 1.6 %.
- **Full scale over 1.17 mA at the slow, low-resistance crossing (attempt 1).** It reads
  1.184 mA there. Besides the sheet (+17.3 % at low R, -12.1 % at high R against tt, on
  the bias block alone), the 0.35 um high-po resistors move 3.4 % with poly CD, which
  the kit ties to the MOS corner (ss makes them lower), the K = 8 device's DIBL and the
  PMOS mirrors' unequal drains add 2 % from VDD, and the MOS corner about 1 %. At the
  corners ss comes with high R, so the CD term partly cancels the sheet, and at that
  crossing it adds to it. A trial with 1.41 um resistors, an LVT cascode on the K = 8
  device, 16/8 mirrors and a cascoded 5 V diode cut the process term to 0.5 % and VDD to
  0.5 %, and gave 0.869 to 1.168 mA over corners and crossings, but tt fell to 0.992 mA
  and ff rose from 1.153 to 1.165 mA, which by hand estimate takes about 19 mV from the
  compliance margin at ff and 4.5 V (110 mV). It was not kept. The sheet alone puts a 1.000 mA tt at 1.173
  to 1.176 mA at low R, so the bound needs a lower tt target or a reference that rises
  less than 1/R.
- **Full scale over 1.17 mA at the slow, low-resistance crossing (attempt 2, kept).**
  The three bias resistors are now 1 um n-diffusion (res_generic_nd) in place of 0.35 um
  high-po. The kit moves the diffusion sheet by 10 % either way, against -14.8 and
  +13.8 % for high-po, and its active CD follows the MOS corner as poly CD does, about
  4 % at 1 um. On the bias alone 1/R at ss with low R rises 16.0 % from tt instead of
  21.2 %. The diffusion's TC is 1420 ppm/K against 510, so the PTAT share grew: the beta
  resistor is 54 kOhm (l = 455 um) and the CTAT resistor 1.13 MOhm (l = 9600 um), tuned
  in a bias-only deck for 3.967 uA on IREF_P at tt and equal currents at 0 and 70 C.
  VREF's resistor is the same diffusion, so VREF keeps its ratio to the core resistors
  and follows their TC (0.565 to 0.641 V over corners and temperature). A series mix of
  60 % diffusion and 40 % high-po read 1.151 mA at slow_low_rc and was not kept. With the
  extracted core, ``bias_dc`` reads 0.925 to 1.083 mA at tt, ss and ff at 0 and 70 C and
  0.885 to 1.132 mA at the four crossings (1.131 mA at slow_low_rc), ``compliance``
  reads 0.221 V at ff and 4.5 V (0.110 V before), ``bias_startup`` starts at every
  corner, and ``idle`` reads 57.4 uA on VDD at tt (54.7 uA before). The diffusion takes
  about 12,600 um2 against 380 um2 of poly, and the kit models neither its voltage
  coefficient nor its mismatch. Its end diodes put about 4.8 pF on the CTAT source
  node, which start-up tolerates. At slow_low_rc the electrode now ends 0.455 V from
  the rail, and the turn-on overshoot there reads 11.3 %, which stays open.

Integrator, hold and comparator
-------------------------------

- **Comparator offset moved with corner.** It was +0.23 mV at ss and -0.17 mV at ff, with
  37 ns of delay at ff, because a logic gate's threshold set the trip point and did not
  follow the output stage's balance point. Fixed with a decision stage made of half
  copies of the output stage's devices, within 0.015 mV at every corner.
- **1 us STOP edge on the slow ramp.** A gain of about 6,500 was not enough for a ramp
  63 times slower. Fixed with a regeneration PMOS that is off while EN is low.
- **Miller capacitance set the comparator delay.** The drain capacitance of the
  fourth-stage load, multiplied by about 700, added 36 ns. Fixed with twice the
  stage-four current and half the output mirror ratio.
- **Gain-limiting resistor moved the trip point.** A resistor added to cut that gain
  brought the total gain to about 1,800 and moved the trip point, so it was removed.
- **Comparator over its current budget.** It drew 21.7 uA before the fixes above because
  a 2 uA tail unit was taken for 1 uA. Fixed by resizing the tails.
- **Measure window from another measure.** ngspice rejects ``.meas ... at=<measure>`` at
  parse time. The comparator bench uses ``find ... when`` instead.

- **Switch lines beside SUM (bit balance, attempt 2).** TRKB's track ran beside SUM's in
  the hold channel (11 fF) and SUM's trunk crossed every ELEC track (9 fF), so bit 0
  alone stopped at once. SUM now runs between two VSS guard tracks in every channel, its
  trunk is first in the column with 10 um clear of the next, and TRK and TRKB are routed
  to the channel below the hold row (TRKB to SUM 0.58 fF, ELEC to SUM 0.76 fF, VDD to SUM
  from 43.6 to 4.4 fF). ``bit_weights`` at tt on the extracted core went from 100.02 to
  39.8 %, and a code-2 pulse from 11.6 to -3.7 %.
- **Unequal TRK and TRKB coupling into VH.** A net 0.54 fF gave about 0.24 mV on the hold
  edge. VH's track left the switch lines' channel, VH sits on the switches' drains, and
  the switches are reordered (0.10 fF left).
- **Slow stop path on the extracted core.** A2P and A2N carried about 100 fF of wiring
  across the trunk column, so the stop came about 90 ns after the crossing against 7 ns
  on the schematic. With the fourth stage placed over the preamplifier and the
  comparator's trunks nearest the rows it is about 55 ns, still some 48 pC at 1 mA.
- **Moving SUM's track moved other tracks.** The first guard put SUM lowest in every
  channel, which left SRC5 beside mirror_cas5 (23 fF), and the slow recovery after each
  anodic edge cost +0.5 % at full scale. The guards now sit around SUM in its own slot.
- **SUM's trunk beside DUMP's.** Freeing the comparator's trunks left the SUM and DUMP
  trunks side by side over the full height (167 fF). Fixed with the 10 um clearance.
- **Comparator lead as fixed charge.** The 7 % XMF2 skew is a lead of 0.1 to 0.2 mV,
  which is 14 % or more of a 1-LSB, 4 us pulse. It is now 4 %. Without skew the delay
  reads 27 to 32 ns against the 25 ns row, and 1.03 gives 23.4 ns.
- **Bit balance needs a comparator without lead.** After attempt 2 a bit-0 pulse stops
  25 pC short on the extracted core: the hold edge moves VX - VH by -0.15 mV and the
  trip point sits +0.10 mV off, and the layout's own share is about 7 pC. Meeting 10 %
  at bit 0 needs less than 0.072 mV of fixed error in all, so a comparator that meets
  the delay row with no lead and a hold edge below about 0.03 mV.
- **Hold edge and comparator lead (bit balance, attempt 3).** TRKB leads TRK by 50 to
  70 ps out of the control block's inv_2 and buf_2, so the NMOS tie from the hold path's
  middle node to SUM, gated by TRKB, closed while the VH switch was still on and drew
  its channel charge from VH. The tie is now a 0.42/0.35 LVT PMOS on TRK, which closes
  after the VH switch has opened, the PMOS halves are at minimum width, and the VH switch
  and its NMOS dummy are both 0.42/0.15 (a half-size dummy would be under the minimum
  width). XMF1 and XMF2 are equal at 0.5/2 (a quarter of the gate area on A2), the
  mirror is 1.4/2, and BELOW drives minimum-width gate devices with a 0.42/0.5
  regeneration device. ``comp_delay`` reads 22.6, 21.9 and 24.4 ns at tt, ss and ff with
  no lead. On the extracted core the hold edge moves VX - VH by -0.058 mV instead of
  -0.127 mV, and ``bit_weights`` reads 6.41 % at tt instead of 35.6 %, so the row is met.
  ``comp_offset_sigma`` rose from 0.331 to 0.465 mV with the smaller pair. An NMOS-only
  hold path gave -19 uV on the schematic channel but 25.8 ns at ff, because the block
  bench's 3 ns edges and the channel's kit drivers split the switch charge differently.

Output stage
------------

- **P and N ladders did not track.** The kit model smooths Vds (delta of 0.0246 for N and
  0.01 for P), so a 25-stage ladder carries 10 to 20 % less than 1/25 of a unit, and a P
  ladder drifts 2 to 4 % against an N ladder from 0 to 70 C. No P and N geometry with
  usable compliance brought kp/kn within about 2.4 %. Fixed by copying each source leg
  40:1 in P units and dividing it through an N ladder built like the sink replica, then
  through a 1:1 mirror on VDD into SUM, so the ladder error cancels in kp/kn. kn and kp
  are near 1206 instead of 1000 as a result.
- **Impact ionization in the chain's N cascode.** With 3.5 V across it, it cost 0.5 to
  1 % of kp. Fixed by moving the mirror to VDD.
- **P copy cascode with 4 V across it.** Impact ionization and GIDL added 0.18 % at ff.
  Fixed with a second P device, gate on VDD, that splits the drop.
- **DIBL in the VDD mirror.** LVT devices at L = 2 um added 1.5 % at ff. Fixed with
  L = 8 um and 4 um.
- **Standard 1.8 V PMOS stack starved the ladder cascode at ss.** It needed about 0.9 V
  a device. Fixed with LVT devices.
- **Gate-line kick on main turn-on.** Turning a main leg on at its cascode gate kicked
  the shared bottom gate line by about 60 mV, which doubled the current and took over
  20 us to recover. Fixed with a follower loop on each reference and a MIM capacitor a
  bit, driven from an inverter on that bit's control, that kicks the line back.
- **Slow recovery of the switched cascode-gate bias.** The follower's gate was pulled
  down through its Cgs. Fixed with MIM capacitors on the ICAS_N and ICAS_P nodes and
  stronger followers.
- **Short cascodes on small units.** L = 0.65 um cost up to 0.6 % of kp/kn at the
  compliance limit. Fixed with L = 1 um and wider units.
- **Copy-ratio bench took 3.5 minutes.** The unbiased off-state copies converged badly.
  Fixed with 1 GOhm bench ties on their bias pins, 35 s.

Channel
-------

- **The sequencer ran once per ngspice process.** Icarus under d_cosim prints "This VVP
  simulation has already run and can not be reused" for a second analysis in the same
  process. ngspice in batch mode also runs the netlist's analysis again after a control
  block, so every control block that runs its own analysis ends in ``quit``, and
  benches that need several runs (``ripple``) start one ngspice process a run from
  ``benches/ripple.py``. ``supply_seq`` takes its ramp order as a parameter instead of
  a second run.
- **VX peak read the supply.** The operating point starts VX at VDD before the reset
  switch closes, so ``vx_peak_v`` read 1.8 V at 1 ns. The peak is now taken after 1 us.
- **A control-section measure took no expression.** ``meas tran max abs(i(vamm))`` found
  no vector. The magnitude is taken into a vector first.
- **Simulation time.** A 20 us pulse took 3 minutes from schematics with the output stage
  of 502 devices. KLU in the channel benches cut it by about a quarter with the same
  result to ten digits. It is set in the channel harness only, since it breaks .noise.

Control and sequencer
---------------------

- **Sequencer saw no clock in ngspice.** ngspice's Icarus shim passes at most 32 bits of
  a Verilog port, and a single 35-bit input vector lost clock, reset and START. Fixed by
  splitting the inputs into a 5-bit strobe vector and a 30-bit settings vector. d_cosim
  still takes one input list, which the shim spreads over the ports in order.
- **Control block shorted its own inputs.** Internal nets named ``anod``, ``cath``,
  ``irst``, ``itrk`` and ``stopped`` are the same nets as the ports ``ANOD``, ``CATH``,
  ``IRST``, ``ITRK`` and ``STOPPED``, since SPICE names are not case sensitive, so each
  input buffer drove its own input and STOPPED read 0.09 V after a stop. Found by
  ``ctl_stop``. Fixed by renaming the internal nets.

- **Sequencer faults found in review.** The anodic phase ran to CW + TMO clocks on a
  timeout, a stop latched within the synchronizer's delay of the limit read as a
  timeout, AW counted the synchronizer's two clocks, START was level-sensitive, and an
  unknown CODE left STOPPED and REFUSED unknown. Each is fixed and is a directed case of
  ``sequencer_sim`` (see the Design review). The first RTL gave 9,324 failures on that
  bench and 613 unknown output bits after reset.
- **Stuck stop latch ended the anodic phase at once.** Found while the bench was written:
  a latch state already high at the anodic edge ended the phase after one clock with
  AW = 0. A stop now counts only after the latch has been seen clear in the phase.
- **START taken before the channel was ready.** A full-scale 20 us pulse started 2.2 us
  after power-up on the extracted core, with no preset of VH, delivered 19.92 nC
  cathodic and 10.83 nC anodic at tt (-45.6 %, -45.1 % at ss), left -85 mV on CE, and
  reported a normal stop. The sequencer now keeps BUSY high for 20 clocks after RST_N
  and a START edge in them sets REFUSED and runs nothing; ``sequencer_sim`` has the
  start-up cases and ``tests/cases/seq_short_startup.patch`` shows that a two-clock
  count fails it. The channel benches no longer preset VH and raise START at 21.2 us,
  for the first clock taken; ``pulse_fs_20us`` at ss read +0.9217 % that way against
  +0.921 % with the preset.
- **Cold start took 170 us at ss.** The first ``power_up`` run ramped both supplies in
  1 us and released RST_N 0.7 us later. At ss on the extracted core the pulse read
  -100 % with START 31 us after the ramp (the integrator saw no replica current, so the
  comparator stopped the anodic phase at once) and +20 % (a timeout) with START 41 to
  71 us after it. On the schematic core vbn reached its level only about 18 us after
  the ramp, the replica ladders' tops sat at 0.59 V against 0.26 V until about 50 us,
  and the source replica's VDD mirror gates were still moving at 100 us. With RST_N
  moved, the pulse read +8.55 % with RST_N about 100 us after the ramp, +1.04 % at 130
  us, +0.80 % at 150 us and its settled +0.922 % from 170 us. Fixed by the power-on
  reset: RST_N low for 300 us after the supplies are in range, stated in the datasheet
  and run by ``power_up`` at every corner. Pre-biasing the replica mirrors during reset
  would shorten it and is not built.
- **Storage start-up bench at ff read 0.16 us.** ``vh_startup`` preset VH to VDD only,
  and at ff the operating point carried SUM up with it through the hold capacitor, so
  VH fell with SUM once the OTA pulled SUM back, and the CI run of f1b6aca read
  0.16 us at ff (12.75 us at ss, 5.85 us at tt). The bench now presets SUM to 0.6 V as
  well, near VREF where the OTA holds it: 11.96 us at ss, 9.52 us at tt and 6.86 us at
  ff (direct runs on that run's extraction, and the same in the clean-clone CI run of
  494ea17).

Benches
-------

- **Ripple sweep printed a zero shift when every run failed.** The worst shift started at
  zero and was printed even when no measure had found its event. Found by the missing-edge
  case in ``tests/test_measures.py``. Fixed by counting the runs whose measures all
  completed and printing the figure only when all six did.
- **Control delays printed in seconds.** ``ctl_stop`` printed ``trig``/``targ`` results in
  seconds under names ending in ``_ns``, and signoff refused the figure. Fixed with
  ``param`` measures that scale to ns.
- **Supply ramp read as conduction.** ``supply_seq`` read 2.1 to 3.9 uA at the electrode
  while VHV ramped. The electrode returns to vhv/2, so the ramp charges the electrode
  node's capacitance. The ramp window is now judged apart against less than one LSB,
  and the 1 uA conduction limit holds everywhere else.

Offset storage and the drawn core
---------------------------------

- **Storage residual of 1.1 mV.** The first preamplifier had two stages of gain 3.7 and
  4, with cross-coupled loads of another length than the diodes and a short input pair.
  Fixed with cross-coupled loads at 3/4 width and the same length, and 0.75 um inputs,
  so the gain ahead of the loop's tap is 33 to 41 over corners.
- **Preamplifier gain halved at ff.** The 0.5 um input pair's output conductance near
  0.3 V of Vsd. Fixed with the longer inputs above.
- **Comparator delay of 27 to 43 ns.** Slow poles of the high-gain stages, and node
  ABOVE swinging 0.8 V. Fixed with three-unit tails, a clamp on ABOVE, and a 7 % wider
  XMF2, which makes STOP lead the crossing by about 0.1 mV. That lead is a systematic
  offset of +0.11 to +0.14 mV, inside the 0.3 mV row.
- **Comparator delay moved with the time step.** A 1 ns step moved the stop edge by up to
  3 ns. The comparator benches now cap the step at 0.2 ns.
- **Storage loop margin of 48 to 56 degrees.** A low pole in the transconductor's large
  mirror. Fixed with a smaller mirror and a lower tail current.
- **Integrator reset took 0.65 to 1.2 us.** The reset NMOS saturated near 100 uA with
  0.9 V across it. Fixed with a 6/0.15 NMOS and a 6/0.5 PMOS, 0.15 to 0.36 us.
- **Leakage through the open hold switch.** The review showed that the storage loop
  drives its output to a rail while the hold is open, so a single switch leaks into VH.
  The hold path is two switches in series whose middle node is tied to SUM in hold.
- **First pulse stopped early.** At the operating point VH starts about 0.6 V from VX, and
  the storage loop slews 0.17 V/us into 3.9 pF, so a pulse started 2.2 us after power-up
  stopped 49 mV early (22 % on the extracted core at tt, 1.35 % on the schematic). The
  benches started the pulse 8.2 us after power-up, which gave 0.36 % at tt on the
  extracted core. The channel therefore needs about 6 us after power-up before its first
  START. A switch from VH to SUM during reset would remove that wait, and is not drawn.
  The channel benches then set VH to 0.6 V at the operating point and started the pulse
  at 4.2 us, which gave the same imbalance to five digits at tt and ss (0.3635 % and
  0.6266 %) for 7 % less CPU time a run; the sequencer now enforces the wait (see
  Control and sequencer), and the preset is gone.
- **Layout DRC.** Via1 pads lacked the extra 30 nm of metal on one axis (8,370 Magic
  errors), a MIM top-plate via3 sat within 1.34 um of the capacitor, met3 pads at the
  trunk stacks were under the minimum area, and met3 did not enclose via2 by 25 nm. Each
  was fixed in the layout script's via procedures.
- **Devices placed inside a device.** Loading a generated device to read its geometry
  made it Magic's edit cell, so later copies landed inside it. Every device cell is now
  generated before the top cell is loaded.
- **Ideal capacitors in the drawn blocks.** The schematics' wire estimates fail LVS. They
  were removed from the four drawn blocks once the core was drawn, and the pad's 1 pF on
  ELEC moved to the channel netlist.

Output stage
------------

- **Mirror mismatch.** The kit draws mismatch as a Vth shift alone and its LVT model ends
  at l = 20.2 um, so moderate inversion could not lower the mirror's gm/I at 13 nA a unit.
  The units gained area instead (20/20 from 4/8). kp/kn sigma fell from 0.68 % to
  0.431 % against the project's 0.4 % row, which stays open (attempt 1 of that row).
- **Turn-on overshoot.** The low devices' drains go from 0 to about 0.3 V when the
  cascode gates switch, which lifts vbn by about 10 mV and vbp by about 14 mV, and the
  cancel MIMs were short of that charge. Larger MIMs (1.6 x sink, 2 x source) brought
  the overshoot from 9.7 to 19.2 % down to 3.1 to 7.6 %, but their charge lands before
  the leg's kick and raises droop at ss to 1.39 %. Attempt 1 of the overshoot row. The
  cause, sink_mid and source_mid collapsing while a leg is off, is not removed yet.
- **Mid-node charge at turn-on (overshoot, attempt 2).** An off sink leg's mid node sits
  at VSS, and charging it to about 0.39 V (some 10 fF a unit) through the cascode put a
  spike of 7.9 % on ELEC 50 ns after the edge at ff. A MIM of 10 fF a unit from each
  cascode gate to its mid node now supplies most of that charge from the gate line.
  The vcn_main follower was too slow at ss (0.4 us to recover from a 0.28 V dip, so the
  leg's kick landed after the cancel charge and wound the loop into a 5.4 % hump). It is
  now four times the size at four times the current. Overshoot is 2.78, 3.40 and 1.92 %
  at tt, ss and ff, droop 0.90, 1.26 and 0.47 % (``droop``, schematic). Rejected on the
  way: a faster vbn loop (no droop tail, but 5.3 to 8.6 % at ss, because the loop
  corrected the cancel dip before the kick came), cancel MIMs at 0.65 x (19.6 % at ss),
  a slower cancel inverter (droop 1.74 % at ss), and holding the mid node up while the
  leg is off, which costs the leg's full current. Droop at ss is mostly the vbn loop
  still settling (about 1 mV high at 3 us), so overshoot and droop trade against each
  other through the loop. The second crossing run found 8.68 % at ss with low-resistance passives,
  where full scale is 1.18 mA, so the row holds at the corners and not at that crossing.
- **Cancel charge timed by the control, kick timed by the gate (overshoot, attempt 3).**
  At slow_low_rc the overshoot is on the sink side (8.68 %, the source gives 2.0 %). Every
  cancel inverter is the same 0.42/0.15 pair, so bits 0 to 4 discharge their smaller MIMs
  within 10 to 80 ns of SNK, while bits 2 to 5 kick only once their cascode gates pass
  about 0.85 V on the slow rise of vcn_main, 50 to 200 ns after the edge. vbn dips by
  37 mV for about 80 ns and winds IREF_N up by 5.7 mV. With low-resistance passives the
  legs reach full current 0.15 us after the edge, at the top of that windup, and the vbn
  loop (more current, smaller MIMs) has settled by 2 us, so the whole windup reads as
  overshoot. At ss the windup is 7.2 mV, but the legs rise more slowly and the loop is
  still settling at 2 us, so it reads as droop (1.26 %) instead.
- **Cancel charge against kick charge over corners.** With vbn held by an ideal source
  the legs kick 23.1 to 27.8 pC into vbn (ss lowest, ff highest) and the sink cancel MIMs
  take out 32.9 to 46.5 pC, because the MIM corner and VDD scale them and not the kick.
  The excess (19.0 pC at ss, 20.5 pC at fast_high_rc) is what the loop still carries at
  2 us, which sets the droop there.
- **Attempt 3 rejected.** Cancel ramps made equal for every bit (longer pull-downs on bits
  0 to 4) gave 5.19 % at slow_low_rc but 9.3 % at ff and 7.1 % at fast_hot_low, where the
  gates rise within 40 ns. Pull-downs driven from each cascode gate instead of SNK
  (nfet_01v8, 0.8 x cancel MIMs) cut droop at ss and fast_high_rc to 0.71 to 1.11 %, but
  left the fast corners at 11 to 42 %, or slow_low_rc at 9 %, depending on width. A
  thick-oxide pull-down on the gate turned on too late at ss and slow_low_rc. The kick's
  timing spans about four times over the corners, because it follows the gate line's
  rise, so a cancel must be timed by the leg itself, or the gate line must rise at the
  same rate at every corner. The row stays open at that crossing.
- **Sink cascode gates floated with VDD absent.** ELEC's rise lifted them to 0.31 V, and
  they dumped 1.77 uA back into ELEC as VDD rose. A thick-oxide pull-down from NOVDD on
  every sink gate holds them low (0.046 and 0.045 uA in the two orders on the schematic
  channel).
- **Copy ratio sigma (attempt 2).** The P copy and its N diode doubled again (4 x 2^k
  units, 10:1 from the leg, the chain dividing 100:1), with the same unit densities, so
  kp/kn is unchanged to seven digits without mismatch. Over 20 samples of
  ``copy_mismatch`` the sigma went from 0.304 to 0.259 % with the default draw, and from
  0.489 to 0.359 % with seed 2 (schematic). The 0.431 % of the first CI run came from the
  full ``copy_ratio`` bench, whose draw differs.

Benches
-------

- **Hold drift measure found no vector.** ``meas ... find par(...)`` builds an internal
  node that ``.save`` leaves out, so the pulse benches failed. The drift is now taken from
  separate finds of VH and SUM.
- **ctl_stop took 14 CPU-minutes.** A 0.1 ns print step over 8 us also capped the time
  step. A 0.25 ns cap agrees within 0.07 ns and takes a quarter of the time.
- **Ripple base runs disagree by 0.036 pp.** With the ripple amplitude at zero, the
  base run of phase 0.5 read 0.327 % and the others 0.363 %, because the square
  source's delay still moves the solver's breakpoints. The waveforms agree to the
  microvolt up to the trip, and the stop then lands 7.4 ns earlier or later (7.4 pC at
  1 mA). The cause is the solver's tolerance: at ngspice's default reltol of 1e-3 a
  node near 0.6 V is converged only to about 0.6 mV, while at 14 mV/us one nanosecond of
  the trip is 0.014 mV. In the CI run of 6ba718a the eight base runs read 0.589 or
  0.642 %. Fixed in the channel benches with reltol = 3e-4, which also lets the step cap
  rise from 10 to 100 ns. Direct ngspice runs of that run's tt deck of
  ``pulse_fs_20us`` (extracted core, one thread, three to eight runs at once, so the
  times compare only roughly):

  ======  ========  ===========  ===========  ======
  reltol  step cap  imbalance %  stop (us)    CPU s
  ======  ========  ===========  ===========  ======
  1e-3    10 ns     0.6421       51.6295      138
  1e-3    20 ns     0.5507       51.6130      91
  1e-3    40 ns     0.6209       51.6251      83
  1e-4    10 ns     0.6427       51.6296      166
  1e-4    20 ns     0.6434       51.6298      128
  1e-4    40 ns     0.6435       51.6298      109
  1e-4    100 ns    0.6434       51.6298      93
  1e-4    250 ns    0.6433       51.6298      95
  3e-4    40 ns     0.6426       51.6296      90
  3e-4    100 ns    0.6426       51.6296      79
  ======  ========  ===========  ===========  ======

  At 3e-4 and 100 ns the base run of ripple phase 0.25 reads 0.6428 % against 0.6426 %
  at phase 0. At ss and ff the 20 us pulse moved from 0.873 to 0.921 % and from 0.455
  to 0.507 %, and runs at 1e-4 with a 20 ns cap read 0.9215 and 0.5075 %, so the old
  figures were low by about 0.05 pp. Gear integration took a quarter more time for the
  same figures, and ngspice's device bypass ended every pulse at once (-100 %); neither
  was kept. The comparator and control benches keep their 0.2 and 0.25 ns caps: at
  reltol 3e-4 a 1 ns cap moved the slow-ramp stop of ``comp_delay`` by 38 ns and the
  STOP-to-switch delay of ``ctl_stop`` from 0.43 to 0.04 ns at tt.
- **Hold drift read on the stop latch's edge.** ``vh_sum_drift_mv`` took VH and SUM
  where the stop latch crossed 0.9 V, while SUM was already stepping by Ia/Gm as the
  source turned off. The figure then followed the 7.4 ns above and read -0.046 or
  -0.150 mV at tt from the same circuit. Read where VX falls through VH it gave -0.171 mV
  in both cases, but 12 of 20 mismatch samples in the next CI run never crossed (VX
  stopped short of VH), which voided the mismatch row. Both are now read 0.5 us before
  the anodic phase's nominal end, short of every trip.
- **Copy ratio mismatch samples ran the whole bench.** The 20 samples of the copy ratio
  ran six output stages through three operating points each (60 s a sample with gmin
  stepping), about 20 CPU-minutes of CI. The sigma row now reads ``copy_mismatch``, the
  mid-swing sink and source at 1.00 mA alone, 5 s a sample, with the same figure.
- **Droop and phase margin ran on schematics.** ``droop`` and ``integrator_pm`` still
  simulated drocal_outstage and the integrator, hold and comparator schematics after the
  core was drawn. Both now instantiate drocal_core, so signoff simulates its merged
  extraction. A DC sweep for the compliance point took about 8 s a point on the core
  (gmin stepping at every point), so ``droop`` ramps ELEC at 20 mV/us in the transient
  on two more cores instead. Neither VX nor SUM is a port of the core, so the
  integrating loops get their DC path from the reset switch itself, held in weak
  inversion by a bench diode of the same size: the NMOS at 10 nA at the start of the
  swing, and at the top the PMOS carrying bit 0's sink replica current (VX at 1.599 V
  at tt). A fixed 0.9 V on the NMOS's gate left VX at 1.27 V at ss.
- **Channel runs spent time in pin buffers.** The 46 kit buffers on the sequencer's pins
  and status outputs fed no analog block. Without them a 20 us pulse takes 38 s on one
  thread instead of about 100 s.
- **Compliance cores ran in every droop run.** ``droop`` carried two ramp cores for the
  compliance point in all six of its runs (three corners, and again with VHV at 4.5 V),
  5.2 CPU-minutes a run at tt against 1.6 without them. The compliance margin now has
  its own bench, ``compliance``, run only at 4.5 V, and ``droop`` drives the two pulse
  cores alone, with the same figures to 0.1 mV. A DC sweep of the ramp cores after the
  transient, tried in its place, took 8.1 CPU-minutes and was not kept.
- **Copy ratio of the model read -1.7 % from 2 us phases.** The sink legs' turn-on
  overshoot, which the replica does not copy, was still dying away. The model's short
  pulses now run 6 us phases and read the ratio late in each phase, and the rest of the
  transient counts as uncopied edge charge.
- **Integrated comparator noise grew without bound.** Past the preamplifier's bandwidth
  the input-referred density rises as the gain falls. The noise is now integrated from
  1/(2 pi x the hold-to-trip time) to 1/(2 x the decision time).
- **Sequencer flow took 7.5 CPU-minutes.** At 35 % utilization the detailed router
  needed extra passes, and pin access, which runs in both global and detailed routing,
  spent about 40 % of its time in glibc's allocator. At 25 % utilization, with
  libjemalloc preloaded where it is installed, a run takes 6.1 CPU-minutes, over the
  5 we aimed at.
- **CI over its CPU budget and time limit (attempt 1).** The clean-clone run of commit
  6ba718a, after the cuts above (copy-ratio samples, ``ctl_stop`` step, pin buffers,
  ``compliance`` apart from ``droop``, flow utilization), took 378 CPU-minutes and
  122 min on 8 cores, against 200 CPU-minutes and 120 min. signoff ran four jobs at a
  time: eight ngspice runs at once take about a third more CPU time each than one alone
  (63 to 72 s against 53 s for a 20 us run), but four cost more wall time than they
  saved.
- **CI time limit (attempt 2).** ``.ci/run`` runs the two configurations side by side
  with every core, so the core's single-threaded DRC overlaps the channel's
  simulations. The CI run of commit bd9d3b2, which has it, landed in 63 min. This
  attempt was at the time limit; the CPU time was not measured.
- **CI CPU budget (attempt 3).** The channel benches at reltol 3e-4 with a 100 ns step
  cap (see above), and KLU in ``droop``, ``compliance``, ``bias_dc``,
  ``integrator_pm``, ``core_copy_ratio``, ``copy_ratio`` and ``copy_mismatch``. One
  unrippled 20 us pulse went from 138 to 79 s on one thread, ``compliance`` from about
  5 to 1.2 min a corner and ``bias_dc`` from 1.8 to 0.6 min. The clean-clone run of
  commit 297124a took 328 CPU-minutes and 52 min on 8 cores. The rippled pulses gained
  least: each ripple edge costs about 23 time points and the run has 5,356 against
  2,778 unrippled, so a rippled pulse takes 123 s. After the solver options moved into
  one include, the clean-clone run of commit 0f45a4d took 321 CPU-minutes and 50 min
  with the same figures. Gear integration and device bypass
  were tried and not kept (see above), and a run that ends soon after STOPPED would
  save about 4 % a pulse but would no longer measure a missed stop whole.

  The sequencer's start-up then moved every channel pulse's START from 4.2 to 21.2 us,
  and ``power_up`` and ``vh_startup`` came in: the clean-clone run of commit f1b6aca
  took 396 CPU-minutes and 59 min, that of 494ea17 380 and 57 min, and that of 987d1d8 399 and 60 min. An unrippled pulse costs 3 s more, a rippled one
  30 s more (153 s), since the ripple on VDD runs through the wait.

  What stays: the ripple bench's 40 rippled and 8 unrippled pulses (about 113 CPU-minutes
  alone at f1b6aca, more with eight runs at once), the 23 pulses of ``pulse_fs_20us``
  (about 31),
  the model's pulses and block runs (about 10), and the drawn core's DRC, LVS and
  extraction (32, 8.5 and 7.7 min of wall time in that run) already come to about 200
  before the other benches, the flow and the build. The rows and their phases and
  samples are the specification's and the review's, so the budget stays open. The
  merged extraction of the drawn core simulates 550 MOSFET lines, 906 in the channel,
  where the schematics of the same blocks have about 330, because the ladders are split
  at every row wrap and interleave; a compact core with each ladder stage in one row is
  the next lever on both the pulse runs and the DRC.

Open
----

- **Mismatch imbalance.** The first 20-sample run of ``pulse_fs_20us`` at tt reached
  -6.1 % against 4 %, with a sigma near 2.9 %, from a comparator offset sigma of 5.46 mV
  and a kp/kn sigma of 0.68 %. Attempt 1 stored the comparator's trip point on the hold
  capacitor (0.257 mV sigma at tt over 20 seeds), doubled the source copy and grew the
  VDD mirror (kp/kn 0.431 %). The clean-clone CI run on the extracted core then gave a
  worst of 1.334 % over the 20 samples (sigma 0.52 %, mean +0.37 %), so the row is met and this
  entry is closed.
- **Electrode current during the VDD ramp.** With VHV up, the electrode carries a 1.77 uA
  peak at 43.9 us while VDD ramps from 40 to 50 us, against the project's own 1 uA row.
  With VDD absent SNKB is low, so the sink cascode gates float, and ELEC's rise couples
  them up to about 0.31 V through the 2520 cascode units. Near VDD = 0.65 V xsink_off
  turns on, the gates fall within 0.4 us and couple 1.77 uA back into ELEC. The fix, a
  pull-down from NOVDD on every sink gate, is now built and drawn (see Output stage), and
  the row reads 0.996 uA on the extracted core, so this entry is closed. Most of what is
  left is 1 us after the VHV ramp in the VDD-first order.
- **Fixed charge at low codes on the extracted core.** ``bit_weights`` reads 100 % for
  bit 0 alone (it stops at once) and 56 to 72 pC short for bits 1 to 4, against 1.83 %
  worst on the first schematic. ``make lowcode`` (a code-2 pulse of 20 us at tt, 20
  samples on the extracted core) gave 11.6 % without mismatch, a worst of 19.4 % and a
  sigma of 7.1 %. The full-scale pulse carries the same charge of about 70 pC (0.36 % at
  20 us, against 0.14 % on the schematic). About 0.7 mV reaches the comparator after the
  hold opens. The drawn core couples TRKB into SUM with 11 fF, which is about 0.27 mV on
  the hold edge, and the rest is not traced. SUM must be shielded from the switch lines
  in the layout. Attempt 2 (see Offset storage and the drawn core) did that and brought
  bit 0 alone to 35.6 % at tt and a code-2 pulse to -3.7 %, and attempt 3 (the hold
  tie on TRK and a comparator without lead) brought bit 0 alone to 6.41 %, so the row
  is met. ``make lowcode`` after attempt 3 gave -0.33 % without mismatch, and over 20
  samples a mean of +1.28 %, a sigma of 7.54 % and a worst of 18.4 %. At code 2 and
  20 us, 1 mV at the comparator is 13.8 % of the charge, so the comparator's 0.465 mV
  sigma alone gives about 6.4 %. The specification's mismatch row is taken at full
  scale, and a code-2 pulse has no row of its own. These figures come from before the
  bias resistors changed to n-diffusion (see Bias). ``make lowcode`` has not been run
  since, so no code-2 mismatch figure of the present design is on record.
- **VH - SUM drift on the extracted core.** -0.199 mV at ff on the 20 us pulse and
  -0.127 mV on the 50 us pulse at ff with high-resistance passives, against 0.1 mV,
  read on the stop latch's edge. Read before the trip, the first drawn core gave -0.171
  mV at tt and -0.227 mV at ff. Attempt 2 kept VH off the switch lines, raised the hold
  capacitor to 7.3 pF and the loop's transconductor to 0.65 uA (-0.104 mV at ff), and
  attempt 3 raised the capacitor to 9.1 pF (-0.083 mV at ff, -0.069 mV at tt), so the
  row is met. The second crossing run gave -0.047 to -0.075 mV on the 50 us pulse.

