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
| drocal_outstage | spice/drocal_outstage.spice | 5 V | Wide-swing cascode sink and source, binary main legs switched at their cascode gates, always-on replicas steered between SUM and DUMP. The source replica copies its leg 10:1 in P units and divides it through an N ladder built like the sink replica's, then reaches SUM through a mirror on VDD, so kn and kp are both near 1206. Gate-to-mid MIMs carry each leg's turn-on charge, and NOVDD holds the sink gates low while VDD is absent |
| drocal_integrator | spice/drocal_integrator.spice | 1.8 V | Current-mirror OTA with LVT PMOS inputs, 72.7 pF cap_mim_m3_1 array, reset switch that settles within 0.4 us |
| drocal_th | spice/drocal_th.spice | 1.8 V | Two switches in series from the comparator's storage output AZ to VH, middle node tied to SUM in hold, half-size dummies, 9.1 pF hold capacitor returned to SUM |
| drocal_comp | spice/drocal_comp.spice | 1.8 V | Continuous-time comparator with two preamplifier stages, a storage transconductor that settles VH at its own trip point while the hold tracks, STOP held low outside the anodic phase |
| drocal_ctl | spice/drocal_ctl.spice | 1.8 V and 5 V | Kit-cell input buffers, stop latch, phase gating, a VDD-absent detector (NOVDD) that forces the level shifters and the sink gates off, switch drivers |
| drocal_seq | rtl/drocal_seq.sv | 1.8 V logic | Phase sequencer, run in ngspice through d_cosim and Icarus, with a self-checking Icarus bench (benches/seq) and the stock OpenROAD flow (flow/) |
| Imbalance model | model/drocal_model.py | | Signed imbalance as a sum of named terms, each from block runs of the drawn core at the corner (benches/model.py) |

The output stage, integrator, hold and comparator are drawn as one cell, drocal_core
(spice/drocal_core.spice), by the Magic script layout/drocal_core.tcl. Every channel
bench simulates its merged extraction, built in CI. spice/drocal_channel.spice only
connects the core with the bias, the control block and the sequencer.

![drocal_core layout](doc/drocal_core.png)

## Results

The figures below come from one run of `.ci/run` on a clean clone of commit f1b6aca (the
"CI run"), where `signoff run signoff/drocal.toml` simulated every channel bench with the
merged extraction of the drawn core (drocal_core) and the schematics of drocal_bias and
drocal_ctl. Block benches of the output stage, integrator, hold and comparator simulate
their schematics, and say so in the column "From". `droop`, `compliance` and
`integrator_pm` drive the extracted core directly. The corners are tt (1.8 V, 5 V,
27 C), ss (1.71 V, 4.5 V, 0 C, high R and C) and ff (1.89 V, 5.5 V, 70 C, low R and C).
The datasheet (doc/datasheet.rst) gives minimum, typical and maximum over the corners.

| Row | Limit | Result | Where | From |
|---|---|---|---|---|
| Imbalance, 1 mA for 20 us, typical | at most 1 % | 0.643 % | tt | extracted core, pulse_fs_20us |
| Imbalance, full scale for 20 us | at most 2.5 % | 0.921 % | worst of tt, ss, ff (ss) | extracted core, pulse_fs_20us |
| Imbalance, worst of 20 mismatch samples | at most 4 % | 1.354 % (mean +0.62 %, sigma 0.47 %) | tt | extracted core, pulse_fs_20us |
| Imbalance shift, 100 mVpp 1 MHz ripple on VDD | at most 0.5 pp | 0.245 pp | tt, worst of 8 phases with 25 ns steps (0.0) | extracted core, ripple |
| Main function, full scale for 50 us, typical | at most 1 % | 0.258 % | tt | extracted core, pulse_fs_50us |
| Main function, full scale for 50 us | at most 2.5 % | 0.431 % | worst of tt, ss, ff (ss) | extracted core, pulse_fs_50us |
| Imbalance at every corner, stretch | at most 1 % | 0.921 % | worst of tt, ss, ff (ss) | extracted core, pulse_fs_20us |
| Droop, full scale over 50 us | at most 2 % | 1.148 % | worst of tt, ss, ff (ss) | extracted core, droop |
| Droop, stretch | at most 1 % | 1.148 %, not met | ss | extracted core, droop |
| Integrator phase margin | at least 55 deg | 78.1 deg | worst of tt, ss, ff (tt) | extracted core, integrator_pm |
| Bias start-up, 1 us and 100 us ramps | started | started | tt, ss, ff | schematic, bias_startup |
| VDD quiescent current | at most 80 uA | 57.4 uA | tt | extracted core, idle |
| VHV quiescent current | none | 334 uA | tt | extracted core, idle |
| Model against transistors, full scale for 20 us | at most 0.5 pp | 0.063 pp (0.034 at tt, 0.024 at ss) | worst of tt, ss, ff (ff) | extracted core, model |
| Sequencer self-checking bench, failures | 0 | 0 of 463 cases | one run | Icarus RTL, sequencer_sim |
| Sequencer outputs unknown after reset | 0 | 0 | one run | Icarus RTL, sequencer_sim |
| Sequencer setup and hold slack, slow and fast Liberty, 5 % derate | at least 0 ns | 19.38 ns, 0.145 ns | one run | routed sky130hd block, sequencer_flow |
| Sequencer routing and antenna violations | 0 | 0 | one run | routed sky130hd block, sequencer_flow |

The project's own rows check the design review's findings:

| Row | Limit | Result | Where | From |
|---|---|---|---|---|
| kp/kn - 1, SUM at VREF, full scale | within 0.15 % | -0.122 % to +0.110 % | tt, ss, ff, each at 0 and 70 C | schematic, copy_ratio |
| kp/kn - 1, mismatch sigma | at most 0.4 % | 0.259 % | tt, 20 samples | schematic, copy_mismatch |
| kp/kn - 1 of the drawn core alone | within 0.15 % | -0.110 % to +0.056 % | tt, ss, ff, each at 0 and 70 C | extracted core, core_copy_ratio (signoff/drocal_core.toml) |
| Turn-on overshoot | at most 5 % | 5.17 %, not met | worst of tt, ss, ff (ss) | extracted core, droop |
| Compliance margin, VHV at 4.5 V | at least 0.1 V | 0.221 V | worst of tt, ss, ff (ff) | extracted core, compliance |
| Charge into SUM, worst steering edge | at most 5 fC | 4.28 fC | ff | schematic, edge_charge |
| Full-scale current, smaller and larger of sink and source | 0.85 to 1.17 mA | 0.925 to 1.083 mA | tt, ss, ff, each at 0 and 70 C | extracted core, bias_dc |
| VX peak, 50 us full scale | at most 1.51 V | 1.327 V | ff | extracted core, pulse_fs_50us |
| Charge in the last microsecond of the window | at most 2 pC | 0.038 pC | ff | extracted core, pulse_fs_20us |
| Comparator delay, 14 mV/us ramp | at most 25 ns | 24.4 ns | worst of tt, ss, ff (ff) | schematic, comp_delay |
| Comparator systematic offset | within 0.3 mV | -0.030 mV | worst of tt, ss, ff (ff) | schematic, comp_delay |
| Comparator offset after storage, mismatch sigma | at most 0.5 mV | 0.465 mV | tt, 20 samples | schematic, comp_offset |
| Storage loop settling, phase margin | within 0.05 mV, at least 55 deg | 0.0007 mV, 67.6 deg | ss, tt | schematic, comp_offset, comp_loop |
| Integrator reset | at most 0.5 us | 0.32 us | ss | schematic, th_pedestal |
| VH - SUM drift, block bench | within 0.1 mV | 0.022 mV | ff | schematic, th_pedestal |
| VH - SUM drift, 20 us pulse | within 0.1 mV | -0.080 mV | ff (-0.065 mV at tt) | extracted core, pulse_fs_20us |
| Integrator, hold and comparator current | at most 40 uA | 38.5 uA | ff | schematic, th_pedestal |
| Hold pedestal, hold droop over 110 us | within 0.3 mV | -0.020 mV, 0.029 mV | ff | schematic, th_pedestal |
| STOP to level-shifted source switch | at most 15 ns | 1.64 ns | ss | schematic, ctl_stop |
| Electrode current, VDD absent and a 10 us VDD ramp | at most 1 uA | 0.995 uA | tt, VDD first | extracted core, supply_seq |
| Electrode current while VHV ramps in 10 us | at most 10 uA | 5.28 uA | tt, VHV first | extracted core, supply_seq |
| Highest 1.8 V net during the 10 us ramps | at most 1.95 V | 1.80 V | tt, both orders | extracted core, supply_seq |
| Second of two consecutive pulses | at most 2.5 % | 0.664 % | tt | extracted core, two_pulse |
| Pulse aborted after 10 of 20 cathodic clocks | at most 2.5 % | 1.700 % (1.240 % at tt) | worst of tt, ss, ff (ss) | extracted core, abort_balance |
| Each bit alone, worst imbalance | at most 10 % | 7.54 % (bit 0) | tt | extracted core, bit_weights |
| Each bit alone, main current against its weight | within 5 % | 0.82 % | tt | extracted core, bit_weights |
| Power-up: 1 us supply ramp, RST_N low 300 us, VH free, START on the first clock taken | at most 2.5 % | 0.922 % (0.643 % at tt) | worst of tt, ss, ff (ss) | extracted core, power_up |
| BUSY high after RST_N, on transistors | 19 to 21 us | 19.81 us | tt, ss, ff | extracted core, power_up |
| VH settling within 0.1 mV from the VDD rail, after RST_N | at most 16 us | 11.96 us (9.52 at tt, 6.86 at ff) | ss | extracted core, vh_startup (CI runs of 494ea17 and 987d1d8) |

The drawn core passes the kit's KLayout DRC deck and Magic's full rules with no error,
and matches its schematic in LVS, in signoff/drocal_core.toml, which also catches the
planted layout fault (a sink ladder stage's gate moved from vbn to vcn). The planted
faults of signoff/drocal.toml are caught too: the bias start-up kick gate
(bias_startup), ABORT that skips the anodic phase in the sequencer (sequencer_bench),
and a comparator preamplifier tail of two units in place of three, in the schematic and
the layout alike (comp_delay, and the model's stop-path parameter with it).

Rows that are not met, and parts not built yet, stand in signoff/pending with their
figures and reasons. The turn-on overshoot reads 5.17 % at ss on the extracted core
against 3.40 % on the schematic, and is not met after three attempts. An aborted pulse
keeps the fixed charge of the stop path over half the cathodic charge, so it reads about
twice the full 20 us pulse (1.24 % at tt, against the typical limit of 1 % that a 20 us
pulse meets). A bit-0 pulse of 4 us is the most sensitive to fixed error at the
comparator, since 10 % of it is 0.072 mV at VX.

The imbalance model (model/drocal_model.py) sums named terms whose parameters come from
block runs of the drawn core at the corner. At tt in the CI run the stop path gives
+0.542 %, the copy ratio +0.173 %, the charge on SUM +0.152 %, the steering and leg edges
-0.198 % and the rest under 0.04 % each, +0.677 % against +0.643 % on transistors. The
noise of the comparator and the integrator, from .noise, is an estimated sigma of 0.098 %.
Outside CI the model agreed with transistors within 0.246 pp at code 4 and 50 us and
0.059 pp at code 63 and 10 us (runs of `benches/model.py` at tt on the CI run's
extraction), and it is checked at no other point. doc/model_sweep.csv holds the model
alone over every code and width, from the CI run's model parameters at tt (`make sweep`
makes it from a fresh model run). At low codes (1 to 3) and at the shortest widths the
sweep does not match whole-channel pulses on the extracted core (tt, run outside CI), so
it is no prediction of the channel there.

The channel benches run ngspice at reltol 3e-4 with the time step capped at 100 ns. At
the default reltol of 1e-3 the stop moved by up to 16 ns with the time-step grid, and the
imbalance by up to 0.09 pp; at 3e-4 the same pulse agrees within 0.001 pp for step caps
from 10 to 250 ns (Design failures, Benches). The notes in doc/ hold the Architecture notes, the Design
review with its coverage, the Design failures, the Crossings and the datasheet.

Start-up: RST_N must stay low for 300 us after both supplies are in range, while the
output stage's bias and replicas settle (170 us at ss after a 1 us ramp, from direct
runs of `power_up` of 294b80a with RST_N moved, extracted core of the 0f45a4d CI run).
After RST_N rises the sequencer keeps BUSY high for 20 clocks, 20 us at 1 MHz, while the
comparator's storage loop brings VH to its stored level (11.96 us from the VDD rail at
ss, 9.52 at tt and 6.86 at ff, with SUM at VREF; direct runs of `vh_startup` with the
SUM preset on the extraction of the CI run); a START edge in those clocks runs nothing
and sets REFUSED. The channel benches start from a free VH and raise START for the first
clock that the sequencer takes, and `power_up` runs the whole start-up, supply ramp
included, at every corner.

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
| `make sweep` | The imbalance model alone over every code and width, from a fresh model run at tt, into doc/model_sweep.csv |
| `make flow` | The stock OpenROAD flow on the sequencer, into build/flow |
| `make plots SAMPLES=...` | The datasheet's plots, from a fresh pulse at tt, the model sweep, the layout, and the mismatch samples of a sign-off run |

CI runs `bash .ci/run`, which checks the tools, installs pytest (and libjemalloc2 for the
flow, where it is missing), builds the sequencer, the layout and its extraction, runs
`make test`, runs `signoff run` side by side on each configuration in signoff/
(signoff/drocal.toml for the channel, the model, the sequencer's bench and flow,
signoff/drocal_core.toml for the drawn core's DRC, LVS and a row on the core alone), and
prints signoff/pending.

## Tools

The project needs ngspice 45 with XSPICE's d_cosim and the Icarus shim (ivlng), Icarus
Verilog, Magic, netgen and KLayout, Yosys and OpenROAD-flow-scripts under `$FLOW_HOME`,
the sky130A kit under `$PDK_ROOT`, Python 3 with pytest (and matplotlib and KLayout's
Python module for `make plots`), and `signoff`, the project's sign-off command. `signoff run` ends on one verdict line, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on
signoff/pending, which lists every figure not yet met and every part not yet built.

## Run time

`.ci/run` on a clean clone of commit bb457ca, with `../shared` beside it, an empty HOME
and nothing else on the machine, took 34 min and 224 CPU-minutes (user 221.3 plus sys
3.1, measured with `time`) on 8 cores of an AMD EPYC (as `lscpu` names it), against the
budget of 200 CPU-minutes and the 120-minute limit. It exited 0, SIGNOFF OPEN on the
channel with every miss on signoff/pending and the three planted faults caught, and
SIGNOFF PASS on the drawn core, and its figures agree with those of the run of f1b6aca
behind the results above to the digits printed here. Its circuits and benches are those
of commit 987d1d8, whose run took 399 CPU-minutes (user 394.9 plus sys 4.0) and 60 min
on 8 cores of another machine, whose processor was not recorded, so the difference is
the machine's (earlier runs, machines not recorded: 396 CPU-minutes for f1b6aca, 380
for 494ea17, and 321 for 0f45a4d before every channel pulse waited for the sequencer's
start-up). The time limit is met and the CPU budget is not; it stays on signoff/pending
after three attempts (Design failures, Benches).

| Part | Runs | One run, one thread |
|---|---|---|
| `ripple` | 8 unrippled and 40 rippled 20 us pulses | 82 s and 153 s |
| `pulse_fs_20us` | 3 corners and 20 mismatch samples | 82 s |
| `power_up` | 3 corners, 300 us of power-on reset with the clock stopped | 145 s at ss |
| `model` | a 20 us pulse and block runs, 3 corners | 201 CPU-s at tt, as printed |
| drocal_core DRC, LVS, extraction | one each | 22.3, 5.2 and 4.6 min of wall time in the run of bb457ca |

The pulse times are direct ngspice runs of the CI run's decks at tt (ss for `power_up`),
three at once, made before the run of bb457ca and not measured again on its machine;
with eight runs at once each takes about a third more CPU time. The ripple on VDD runs through the 21 us before START as well, so the start-up wait
costs a rippled pulse 30 s and an unrippled one 3 s. The ripple bench's 48 pulses are a third or more
of the whole. A run ends at the anodic bound (CW + TMO clocks), so a pulse whose
comparator misses its stop is still measured whole.
