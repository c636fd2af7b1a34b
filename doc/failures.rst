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

Benches
-------

- **Ripple sweep printed a zero shift when every run failed.** The worst shift started at
  zero and was printed even when no measure had found its event. Found by the missing-edge
  case in ``tests/test_measures.py``. Fixed by counting the runs whose measures all
  completed and printing the figure only when all six did.
