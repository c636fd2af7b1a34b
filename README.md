# Drocal

Drocal is a biphasic current stimulator channel for a SKY130 sense-and-stimulate neural
interface chip, designed at transistor level. It drives an electrode with a cathodic
phase of programmed width and 6-bit amplitude (15.87 uA an LSB, 1 mA at code 63), waits
an interphase gap, and then drives an anodic phase that a continuous-time comparator ends
when the charge has balanced. Balance comes from dual-slope replica integration. A 1000:1
replica of the electrode current charges a 72 pF MIM integrator during the cathodic
phase, a track-and-hold returned to the integrator's own summing node stores the start
voltage less the comparator's own offset, and the comparator turns the source off
directly when the integrator returns there. The output stage runs from 4.5 to 5.5 V and the rest from 1.71 to 1.89 V, over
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
                                     +----------+   VH   +----+  SUM +--------------+
                                     |   comp   |<-------| th |<-----|  integrator  |
                                     | VX < VH  |--AZ--->|    |      |  OTA + MIM   |
                                     |          |<-------------------|              |
                                     +----------+   VX     |         +--------------+
                                                           +-- hold capacitor, VH to SUM
 bias: IREF_N, IREF_P, ICAS_N, ICAS_P, IB_OTA, IB_CMP, VREF and DUMP to the blocks
```

| Block | File | Supply | Contents |
|---|---|---|---|
| drocal_bias | spice/drocal_bias.spice | 1.8 V, 5 V outputs | Beta multiplier with start-up, PTAT plus CTAT LSB reference, 5 V current outputs, VREF, replica dump follower |
| drocal_outstage | spice/drocal_outstage.spice | 5 V | Wide-swing cascode sink and source, binary main legs switched at their cascode gates, always-on replicas steered between SUM and DUMP. The source replica copies its leg 40:1 in P units and divides it through an N ladder built like the sink replica's, then reaches SUM through a mirror on VDD, so kn and kp are both near 1206 |
| drocal_integrator | spice/drocal_integrator.spice | 1.8 V | Current-mirror OTA with LVT PMOS inputs, 72.7 pF cap_mim_m3_1 array, reset switch that settles within 0.4 us |
| drocal_th | spice/drocal_th.spice | 1.8 V | Two switches in series from the comparator's storage output AZ to VH, middle node tied to SUM in hold, half-size dummies, 3.9 pF hold capacitor returned to SUM |
| drocal_comp | spice/drocal_comp.spice | 1.8 V | Continuous-time comparator with two preamplifier stages, a storage transconductor that settles VH at its own trip point while the hold tracks, STOP held low outside the anodic phase |
| drocal_ctl | spice/drocal_ctl.spice | 1.8 V and 5 V | Kit-cell input buffers, stop latch, phase gating, level shifters with a VDD-absent off state, switch drivers |
| drocal_seq | rtl/drocal_seq.sv | 1.8 V logic | Phase sequencer, run in ngspice through d_cosim and Icarus |

The output stage, integrator, hold and comparator are drawn as one cell, drocal_core
(spice/drocal_core.spice), by the Magic script layout/drocal_core.tcl. Every channel
bench simulates its merged extraction, built in CI. spice/drocal_channel.spice only
connects the core with the bias, the control block and the sequencer.

![drocal_core layout](doc/drocal_core.png)

## Results

Every figure below is from the schematic, with estimated wire loads, and none yet from
an extracted layout. "Full run" is `signoff run signoff/drocal.toml`, as `.ci/run` ran
it on a clean clone of this tree. The corners are tt (1.8 V, 5 V, 27 C), ss (1.71 V, 4.5 V, 0 C, high
R and C) and ff (1.89 V, 5.5 V, 70 C, low R and C).

| Row | Limit | Result | Where | Run |
|---|---|---|---|---|
| Imbalance, 1 mA for 20 us, typical | at most 1 % | 0.143 % | tt | full run, pulse_fs_20us |
| Imbalance, full scale for 20 us | at most 2.5 % | 0.570 % | worst of tt, ss, ff (ss) | full run, pulse_fs_20us |
| Imbalance, worst of 20 mismatch samples | at most 4 % | 6.11 %, not met | tt | full run, pulse_fs_20us |
| Imbalance shift, 100 mVpp 1 MHz ripple on VDD | at most 0.5 pp | 0.106 pp | tt, worst of 8 phases with 25 ns steps | full run, ripple |
| Main function, full scale for 50 us, typical | at most 1 % | 0.040 % | tt | full run, pulse_fs_50us |
| Main function, full scale for 50 us | at most 2.5 % | 0.283 % | worst of tt, ss, ff (ss) | full run, pulse_fs_50us |
| Droop, full scale over 50 us | at most 2 % (1 % stretch) | 0.304 % | worst of tt, ss, ff (ff) | full run, droop |
| Integrator phase margin | at least 55 deg | 87.2 deg | worst of tt, ss, ff (ss) | full run, integrator_pm |
| Bias start-up, 1 us and 100 us ramps | started | started | tt, ss, ff | full run, bias_startup |
| VDD quiescent current | at most 80 uA | 51.3 uA | tt | full run, idle |
| VHV quiescent current | none | 229 uA | tt | full run, idle |
| Model against transistors | at most 0.5 pp | not built | | |
| Sequencer bench, reset test, flow | | not built | | |

The project's own rows check the design review's findings:

| Row | Limit | Result | Where | Run |
|---|---|---|---|---|
| kp/kn - 1 at full scale, SUM at VREF | within 0.15 % | -0.112 % to +0.095 % | tt, ss, ff, each at 0 and 70 C | full run, copy_ratio |
| Charge into SUM, worst steering edge | at most 5 fC | 4.19 fC | ff | full run, edge_charge |
| Full-scale current | 0.85 to 1.17 mA | 0.888 to 1.152 mA | tt, ss, ff, each at 0 and 70 C | full run, bias_dc |
| Comparator delay, 14 mV/us ramp | at most 25 ns | 24.7 ns | ff | full run, comp_delay |
| Comparator systematic offset | within 0.3 mV | -0.015 mV | ss | full run, comp_delay |
| Hold pedestal, hold droop over 110 us | within 0.3 mV | -0.004 mV, 0.136 mV | ff | full run, th_pedestal |
| STOP to level-shifted source switch | at most 15 ns | 1.58 ns | ss | full run, ctl_stop |
| Electrode current, VDD absent and VDD ramp | at most 1 uA | 1.77 uA, not met | tt, VHV first | full run, supply_seq |
| Electrode current while VHV ramps | at most 10 uA | 3.90 uA | tt, VHV first | full run, supply_seq |
| Highest 1.8 V net during the ramps | at most 1.95 V | 1.80 V | tt, both orders | full run, supply_seq |
| Second of two consecutive pulses | at most 2.5 % | 0.143 % | tt | full run, two_pulse |
| Each bit alone, worst imbalance | at most 10 % | 1.83 % | tt | full run, bit_weights |
| Each bit alone, main current against its weight | within 5 % | 0.086 % | tt | full run, bit_weights |

Full scale is 0.999 mA at tt, at 0 and at 70 C, and kn and kp lie between 1176 and 1230
with kp within 0.12 % of kn (schematic, full run, copy_ratio). Rows that are not met, and parts not built yet, stand
in signoff/pending with their figures and reasons. The design review and its coverage
are in doc/design_review.rst, and the failures met in design in doc/failures.rst.

## Commands

| Command | What it does |
|---|---|
| `make pulse` | The main job: a full-scale pulse of 50 us a phase at the typical corner, on the extracted core, printing `imbalance_pct` |
| `make test` | The tests: known-answer cases of the imbalance, window and ripple measurements |
| `make layout extract` | The drawn core into build/layout, and its merged extraction into build/extracted |
| `make sim BENCH=droop CORNER=ss` | One bench at one corner |
| `make signoff` | The sign-off run of the channel, as CI runs it |
| `make crossings` | Each block's shortest bench at the crossings of the ranges, outside CI |
| `make lowcode` | A 20-sample mismatch run of a code-2 pulse, outside CI |

CI runs `bash .ci/run`, which checks the tools, installs pytest, builds the sequencer, the
layout and its extraction, runs `make test`, runs `signoff run` on each configuration in
signoff/ (signoff/drocal.toml for the channel, signoff/drocal_core.toml for the drawn
core's DRC, LVS and a row on the core alone), and prints signoff/pending.

## Tools

The project needs ngspice 45 with XSPICE's d_cosim and the Icarus shim (ivlng), Icarus
Verilog, Magic, netgen and KLayout, the sky130A kit under `$PDK_ROOT`, Python 3 with
pytest, and `signoff`, the project's sign-off command. `signoff run` ends on one verdict line, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on
signoff/pending, which lists every figure not yet met and every part not yet built.

## Run time

One `pulse_fs_50us` run from schematics takes 2 min 33 s on one thread (`make pulse`,
on the 8-core machine that CI runs on), against a target of 4 minutes. The whole of
`.ci/run` on a clean clone took 23 min on 8 cores, 166 CPU-minutes, most of them in the
ripple bench (six pulses at each of eight phases) and the 20 mismatch samples.
