# Drocal

Drocal is a biphasic current stimulator channel for a SKY130 sense-and-stimulate neural
interface chip, designed at transistor level. It drives an electrode with a cathodic
phase of programmed width and 6-bit amplitude (15.87 uA an LSB, 1 mA at code 63), waits
an interphase gap, and then drives an anodic phase that a continuous-time comparator ends
when the charge has balanced. Balance comes from dual-slope replica integration. A 1000:1
replica of the electrode current charges a 72 pF MIM integrator during the cathodic
phase, a track-and-hold returned to the integrator's own summing node stores the start
voltage, and the comparator turns the source off directly when the integrator returns
there. The output stage runs from 4.5 to 5.5 V and the rest from 1.71 to 1.89 V, over
0 to 70 C, with no trim.

## Block diagram

```
                  CODE[5:0]
                      |
 CLK, START   +-----+ |  CATH, ANOD  +------------+  SNK, SRC    +-----------------+
 ABORT, CW,   | seq |-+------------->|    ctl     |------------->|    outstage     |--> ELEC
 IPD, TMO --->|     |  CODE_Q[5:0]  | stop latch |  SRCH (5 V)  | 5 V sink/source |
 BUSY, AW <---|     |<--------------| lvl shift  |------------->| 1000:1 replicas |
 STOPPED      +-----+  latch state  +------------+              +-----------------+
                                          ^ STOP                        | SUM
                                          |                             v
                                     +----------+   VH   +----+  VX  +--------------+
                                     |   comp   |<-------| th |<-----|  integrator  |
                                     | VX < VH  |<-------+-+--+------|  OTA + MIM   |
                                     +----------+   VX     |  SUM    +--------------+
                                                           +-- hold capacitor on SUM
 bias: IREF_N, IREF_P, ICAS_N, ICAS_P, IB_OTA, IB_CMP, VREF and DUMP to the blocks
```

| Block | File | Supply | Contents |
|---|---|---|---|
| drocal_bias | spice/drocal_bias.spice | 1.8 V, 5 V outputs | Beta multiplier with start-up, PTAT plus CTAT LSB reference, 5 V current outputs, VREF, replica dump follower |
| drocal_outstage | spice/drocal_outstage.spice | 5 V | Wide-swing cascode sink and source, binary main legs switched at their cascode gates, always-on replica ladders steered between SUM and DUMP |
| drocal_integrator | spice/drocal_integrator.spice | 1.8 V | Current-mirror OTA with LVT PMOS inputs, 72.7 pF cap_mim_m3_1 array, reset switch |
| drocal_th | spice/drocal_th.spice | 1.8 V | Transmission gate with half-size dummies, 1.96 pF hold capacitor returned to SUM |
| drocal_comp | spice/drocal_comp.spice | 1.8 V | Continuous-time comparator, STOP held low outside the anodic phase |
| drocal_ctl | spice/drocal_ctl.spice | 1.8 V and 5 V | Kit-cell input buffers, stop latch, phase gating, level shifters with a VDD-absent off state, switch drivers |
| drocal_seq | rtl/drocal_seq.sv | 1.8 V logic | Phase sequencer, run in ngspice through d_cosim and Icarus |

spice/drocal_channel.spice only connects the blocks. It carries estimated wire loads on
the nets between blocks until the core is drawn.

## Results

RESULTS_TABLE

## Commands

| Command | What it does |
|---|---|
| `make pulse` | The main job: a full-scale pulse of 50 us a phase at the typical corner, from schematics, printing `imbalance_pct` |
| `make test` | The tests: known-answer cases of the imbalance and ripple measurements |
| `make sim BENCH=droop CORNER=ss` | One bench at one corner |
| `make signoff` | The whole sign-off run, as CI runs it |

CI runs `bash .ci/run`, which checks the tools, installs pytest, runs `make test`, runs
`signoff run` on each configuration in signoff/, and prints signoff/pending.

## Tools

The project needs ngspice 45 with XSPICE's d_cosim and the Icarus shim (ivlng), Icarus
Verilog 13, the sky130A kit under `$PDK_ROOT`, Python 3 with pytest, and `signoff`, the
project's sign-off command. `signoff run` ends on one verdict line, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on
signoff/pending, which lists every figure not yet met and every part not yet built.

CPU_TIME
