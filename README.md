# Dolstep

Dolstep is a SKY130 hard macro for phase-current and battery-sense channels.
It is a second-order, single-loop, single-bit switched-capacitor delta-sigma
modulator, clocked at 4 MHz with an oversampling ratio of 64 (31.25 kHz band)
and a full scale of ±0.6 V differential. Both integrators use dynamic
comparator-based OTAs. Each OTA fires a comparator on its virtual ground,
injects a current pulse toward zero, lowers the pulse amplitude after every
zero crossing, and raises DONE after the crossing at the finest step. The
first OTA has four amplitude steps and the second has two.

The macro (`dolstep`) is the core (`dolstep_core`) on transistors with a
power-down sequencer of sky130_fd_sc_hd cells, placed and routed by the
kit's stock OpenROAD flow. The first OTA's comparator is drawn in Magic and
every bench simulates its capacitance-only extraction; the other blocks,
pulse_driver4 among them, are schematics. A real-number SystemVerilog model
(logic/dolstep_model.sv), fitted at each corner from short block decks,
carries the SNDR rows. The datasheet is doc/datasheet.rst. Nothing here is
signed off: the last `signoff run` of signoff/dolstep.toml ends in
SIGNOFF OPEN.

## 1. Block diagram

The core contains the following blocks.

```
             PH1/PH1D/PH2/PH2D         STROBE
  CLK ──► clockgen ─────────────┬──────────────────────────┐
  EN_BIAS ─┬─────────────────── │ ─────────────┐           │
           ▼                    ▼              ▼           ▼
  IBIAS ─► bias ── VB_PRE, VBP, VREF_CM ──► ota1, ota2     quantizer ──► y ──► BIT
                                                            ▲   (dfxtp on CLK fall)
  VINP/VINN ─► integrator1 ── Vo1 ──► integrator2 ── Vo2 ───┘
  VREFP/VREFN   (Cs1 0.25 pF, Ci1 1 pF,  (Cs2 0.2 pF, Cd2 0.05 pF,
  VCM            ota1: comparator,        Ci2 0.4 pF, ota2: comparator,
                 ota_control4,            ota_control2, pulse_driver2,
                 pulse_driver4, cmfb)     cmfb)
        ▲                     ▲
        └──── y (DAC) ────────┘          RST_INT ─► reset synchronizer (dfstp on PH2)
```

Each OTA is a comparator (LVT PMOS preamp before a StrongARM latch), a
control netlist of sky130_fd_sc_hd cells, a pulse driver with binary-weighted
current cells, and a switched-capacitor CMFB. The quantizer strobes on DONE2,
or on STROBE when DONE2 has not come, and the first OTA's controller starts
from PH2D.

### 1.1 Pulse drivers and common mode

A comparator decision fires a one-shot whose width comes from a ramp
capacitor charged by a PMOS mirror of IBIAS, so the charge of a pulse tracks
the bias currents across corners. The amplitude code selects one current cell.

| Cell | Kind | Charge per pulse (tt) | Vg1 step |
|---|---|---|---|
| pulse_driver4 level 0 | drain-switched source and sink | about 120 fC | about 160 mV |
| pulse_driver4 level 1 | drain-switched source and sink | about 15 fC | about 20 mV |
| pulse_driver4 level 2 | steered sink only | about 1.6 fC | about 2.1 mV |
| pulse_driver4 level 3 | steered sink only, 1 in 9 | about 0.17 fC | 0.18 to 0.32 mV |
| pulse_driver2 level 0 | drain-switched source and sink | about 23 fC | |
| pulse_driver2 level 1 | steered sink and drain-switched source | about 2.3 fC | |

In a coarse cell the PMOS source (gate at VBP) and the NMOS sink (gate at
VBN_CM) stay on, and L = 0.5 um switches at their drains connect them to the
outputs, so no charge is left behind to trickle out after the pulse. A P
pulse sources into OUTN and sinks from OUTP. The fine cells steer a long
NMOS sink between one output and a dump node at VCM, with the steering gates
between VSS and VCM, so a fine pulse of pulse_driver4 removes charge from one
output only. Its fine charges are small enough for the CMFB to absorb. The
second integrator's staircase has only two levels and walked the level-0
overshoot with ten or more sink-only level-1 pulses, which pulled its output
common mode about 100 mV down in one integration. Its level-1 cell therefore
adds a drain-switched PMOS source (W = 0.42, L = 1.5 um, gate at VBP, PMOS
switch) into the other output, and its steered sink is halved to 1.3 uA, so
the level-1 differential step stays at about 2.3 fC. The source delivers
8% less than the sink at tt, 3% more at ss_cold and 3% less at ff_hot.

The CMFB's sense capacitors set VBN_CM at VREF_CM plus the output
common-mode error. VREF_CM is a replica of one level-0 source finger at VBP
driving a diode of the sink's geometry, so the sink bias that balances the
sources follows process, supply and temperature, and the coarse source and
sink charges are sized to match within about 10% at every corner.

Switches that pass signals near mid-rail (input sampling, DAC, output reset
to VCM, the second integrator's sampling of Vo1, the CMFB) are tgate_lvt
cells with LVT devices, because the kit's standard NMOS and PMOS thresholds
add up to more than 1.62 V at -40 C. The Vg-side switches at 0.6 V use
standard devices.

## 2. Ports

The ports of the macro `dolstep` (spice/dolstep.spice, symbol
xschem/dolstep.sym) are given in the following table.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLK | input | 4 MHz clock, Phi1 is CLK high; runs in power-down too |
| PD | input | power-down, active high, asynchronous. PD must be held high while VDD ramps up, because the sequencer has no power-on reset. |
| VINP, VINN | input | differential input, common mode VCM |
| VREFP, VREFN, VCM | input | 1.2 V, 0.6 V and 0.9 V references from the bench |
| IBIAS | input | 10 µA bias current from the bench. IBIAS is not gated by PD. It keeps sinking the bias current in power-down unless the host turns it off, and power_down_current counts the VDD pin alone. |
| BIT | output | modulator output, changes after the fall of CLK |
| VALID | output | high once the integrators have left reset |

The sequencer (logic/sequencer.sv) synchronizes the release of PD in two
flip-flops, raises EN_BIAS, holds RST_INT for two full cycles after it,
and raises VALID one cycle after the release of RST_INT, 4 to 5 cycles
after the release of PD. PD drops EN_BIAS and VALID and sets RST_INT at
once. The benches of the core alone (ota1_step, offset, cm_step and the
modulator runs) drive EN_BIAS and RST_INT of `dolstep_core` directly.

## 3. Results

The figures below come from the clean-clone `.ci/run` started at 17:49:14
on 2026-12-25 (a fresh clone in a mktemp folder, an empty HOME, the machine
otherwise idle), through `signoff run` of each configuration in signoff/.
The whole-core benches run the schematic with junction areas and estimated
wire loads, with the first OTA's comparator drawn and simulated from its
capacitance-only extraction. pulse_driver4 is drawn and signed off alone in
signoff/pulse_driver4.toml, but the whole-core benches still simulate its
schematic, because its drawn one-shot pulse is about twice as wide as on
the schematic (design notes 3.15 and 3.44). The sndr rows come from the
real-number model, with parameters fitted at each corner from block decks
of the same netlists (design notes 4.1 and 4.2), and model_tracking
compares the model with the transistors. No figure comes from a fully
extracted core. Each deck carries its own reltol (design notes 2.1), and
the modulator decks also set device bypass (design notes 3.19). The
datasheet's tables (doc/datasheet_tables.rst) are generated from the same
run.

The results are given in the following table.

| Row | Limit | Unit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|---|
| ota1_done_time | ≤ 110 | ns | 47.1 | 87.9 | 44.5 | transistors | met with the schematic pulse_driver4, not met on the extracted core (pending) |
| ota1_residual | ≤ 0.6 | mV | 0.219 | 0.356 | 0.508 | transistors | met with the schematic pulse_driver4, not met on the extracted core (pending) |
| dc_reconstruction | ≤ 6 | mV | 0.22 | 0.22 | 0.004 | transistors | met |
| main_dc_every_corner | ≤ 6 | mV | 0.23 | 0.20 | 0.14 | transistors | met |
| main_sine_typical | ≤ 6 | mV | 0.37 | | | transistors | met |
| input_offset (3σ of 30 samples) | ±24 | mV | -22.5 | | | transistors | met |
| power | ≤ 0.8 | mW | 0.244 | | | transistors | met |
| wake_up | ≤ 2000 | ns | 1190.8 | 1191.4 | 1190.6 | transistors, routed sequencer | met |
| wake_up_stretch | ≤ 1000 | ns | 1190.8 | 1191.4 | 1190.6 | transistors | missed (stretch) |
| power_down_current | ≤ 10 | µA | 0.415 | 0.341 | 8.57 | transistors, routed sequencer | met |
| cm_stability | ≤ 50 | mV | 5.6 | 18.7 | 15.8 | transistors | met |
| model_tracking | ≤ 3 | mV | 0.45 | 0.63 | 1.15 | model against transistors | met |
| peak_sndr | ≥ 60 | dB | 69.9 | 69.8 | 68.8 | model | met |
| peak_sndr_stretch | ≥ 66 | dB | 69.9 | 69.8 | 68.8 | model | met (stretch) |
| ota_control_bench, ota_control_reset | 0 | | 0, 0 | | | Icarus | met |
| sequencer_bench, sequencer_reset | 0 | | 0, 0 | | | Icarus, RTL around the model | met |
| sequencer_routing | 0 | | 0 | | | stock flow | met |
| sequencer_setup_slack, sequencer_hold_slack | ≥ 0 | ns | 122.2, 0.18 | | | stock flow, worst of slow and fast | met |
| ota1_wrong_decision | ≤ 0.1 | mV | 0.21 | 2.48 | 0.44 | transistors | missed, listed |
| ota1_done_drop | ±0.05 | mV | +0.036 | +0.032 | +0.184 | transistors | missed at ff_hot, listed |
| second_integrator_dc | ≤ 30 | mV | 6.2 | 5.8 | 4.8 | transistors | met |
| second_integrator_neg | ≤ 30 | mV | 7.4 | 5.6 | 7.2 | transistors | met |
| loop_decisions_dc, loop_decisions_neg | 0 | | 0 | 0 | 0 | transistors | met |
| finest_step_direction | ≥ 0.1 | mV | 0.224 | 0.294 | 0.171 | transistors | met |
| finest_step_size | ≤ 0.35 | mV | 0.239 | 0.318 | 0.183 | transistors | met |
| finest_step_dumped | ≤ 10 | % | 6.4 | 7.6 | 6.4 | transistors | met |
| wake_cm_first | 0.8 to 1.0 | V | 0.866 | 0.871 | 0.873 | transistors | met |
| wake_cm_second | 0.8 to 1.0 | V | 0.905 | 0.894 | 0.953 | transistors | met |
| wake_cm_virtual_ground | 0.55 to 0.65 | V | 0.571 | 0.574 | 0.578 | transistors | met |
| wake_cm_first_preset_high | 0.8 to 1.0 | V | 0.866 | 0.870 | 0.878 | transistors | met |
| wake_cm_second_preset_high | 0.8 to 1.0 | V | 0.905 | 0.894 | 0.953 | transistors | met |
| wake_cm_virtual_ground_preset_high | 0.55 to 0.65 | V | 0.571 | 0.574 | 0.582 | transistors | met |
| comparator_offset (comparator.toml) | ±0.15 | mV | -0.089 | -0.065 | -0.128 | extracted comparator | met |
| finest_step_extracted (pulse_driver4.toml) | ≥ 0.1 | mV | 0.161 | 0.215 | 0.145 | extracted driver | met |
| finest_step_vbn_shift (pulse_driver4.toml) | ≥ 0.1 | mV | 0.114 | 0.147 | 0.111 | extracted driver | met |
| finest_step_vbn_shift_size (pulse_driver4.toml) | ≤ 0.35 | mV | 0.259 | 0.371 | 0.214 | extracted driver | missed at ss_cold, listed |

With the schematic pulse_driver4, every integration of modulator_dc and
modulator_neg reaches DONE1 at every corner, the latest at 104.3 ns at
ss_cold. The wakeup bench runs the macro `dolstep` through its sequencer,
converted to SPICE from the stock flow's routed netlist, and reads the
common modes at the rise of VALID. The wake-up takes 4 to 5 cycles by
design, so the 1 µs stretch row cannot be met. The model's own quantizer
agrees with every bit that modulator_dc replays into it. model_tracking is
met, but the transistor run it compares with moves by 0.5 to 0.8 mV rms of
sampled Vo1 between tolerances, above the 0.3 mV asked, at every tolerance
tried (design notes 4.3, listed as model_tracking_convergence). cm_step at
its 3e-4 is converged against 3e-5 at every corner (design notes 3.43).

The planted faults are all caught: the bias replica diode ten times too
wide by finest_step_direction, the comparator's missing gate via by LVS in
comparator.toml, the sequencer's VALID one cycle early by sequencer_bench,
and the preamp tail bias diode sixteen times too wide by peak_sndr, which
the model reads at 56.9 dB at ss_cold (design notes 4.4).

At the crossing corners, outside CI, ota1_step with the present comparator
met ota1_done_time at all three and missed ota1_residual by 8 µV at ff_hot
with high passives (design notes 3.43). `make sndr-sweep` gives a peak SNDR
of 69 to 70 dB at -3 to -2 dBFS at every corner on the model (design notes
4.2). The sweep of kick sizes of review case T1 (`make kick-sweep`, design
notes 3.27) was made with the first comparator drawing and is not rerun.

The analysis time of each run is given in seconds in the following table,
made with `python3 tools/run_times.py build/signoff/dolstep` in the clone
of that run. Sharing is the mean number of simulations in progress over
the run's life, itself included. The command benches' block decks and model
runs are not in it, and their times are given below it.

| Bench | reltol | tt | ss_cold | ff_hot | Sharing |
|---|---|---|---|---|---|
| ota1_step | 1e-5 | 936 | 1075 | 811 | 7.7 to 7.8 |
| offset (each of 30) | 3e-4 | 42 to 86 | | | 8.0 |
| modulator_dc, whole core | 3e-4, bypass | 515 | 616 | 542 | 8.0 |
| modulator_neg | 3e-4, bypass | 567 | 637 | 612 | 7.6 to 8.0 |
| modulator_sine, 18 integrations | 3e-4, bypass | 672 | | | 7.9 |
| wakeup, sink bias at ground | 1e-3 | 207 | 211 | 231 | 6.8 to 7.4 |
| wakeup, sink bias at VDD | 1e-3 | 179 | 185 | 178 | 5.9 to 6.0 |
| cm_step | 3e-4 | 456 | 489 | 422 | 5.6 to 6.1 |
| finest_step | 1e-5 | 13 | 13 | 12 | 5.0 |

The block decks took 78, 68 and 85 s of wall time at tt, ss_cold and
ff_hot in each of modulator_dc and sndr, the model's 2^15-sample run about
9 s, and the stock flow of seq_flow 55 s. The total over the 55 deck runs
of signoff/dolstep.toml (the reruns of finest_step for its fault included)
is 11,406 s, and the longest single run is ota1_step at ss_cold (1075 s).
`.ci/run` took 31.7 minutes from start to end (17:49:14 to 18:20:57), with
at most eight simulations at once. The CI machine ran about a tenth slower
than this one, so the run should take about 35 minutes there, which leaves
about 85 minutes of the 120-minute landing limit. The specification aims
CI at 30 minutes, so the run time stays listed (signoff/pending, ci_time).

The clean-clone `.ci/run` of the commit that adds the drawn driver's
results in the core, PD at power-up and IBIAS in power-down to these
documents ran on 2026-12-26 from 06:30:55 to 07:51:30 (80.6 minutes, at
most eight simulations at once) on a 2.0 GHz Xeon. It
ended in SIGNOFF PASS for comparator and SIGNOFF OPEN for pulse_driver4 and
dolstep, with every fault caught. tools/datasheet_tables.py makes the same
datasheet tables from its spec/values.csv and sndr logs as from the run
above. Its deck runs took 29,363 s of analysis, 2.6 times the 11,406 s
above and 2.2 to 3.4 times run by run, and the longest was ota1_step at
ss_cold (2412 s). That leaves 39 minutes of the 120-minute landing limit on
such a machine.

## 4. Set-up and use

The project needs these tools on PATH: `signoff` (the sign-off command of
this machine, which judges every row), ngspice 45, xschem, Icarus Verilog,
Magic, Yosys, OpenROAD with the stock flow under `$FLOW_HOME`, KLayout and
Python 3 (numpy, pytest, matplotlib), with the SKY130A kit under
`$PDK_ROOT`. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that
everything that failed is on the pending list.

Two commands do all the set-up on a fresh machine. The first runs the main
job, the slow-sine conversion at tt, and the second runs the tests.

    make sine
    make test

Other targets are given in the following table.

| Command | Does |
|---|---|
| `make netlists` | xschem netlists of the leaf cells, SPICE of the control Verilog, the drawn cells' GDS, and the routed sequencer from the stock flow converted to SPICE, in build/ |
| `make sim BENCH=ota1_step CORNER=ss_cold` | one bench at one corner |
| `make sndr-sweep` | SNDR against input amplitude on the model at each corner, after that corner's block decks, outside CI |
| `make seq-pd-current` | supply current of the routed sequencer alone in power-down at ff_hot, outside CI |
| `make layout` | GDS of the drawn cells from layout/*.tcl, in build/layout (also part of `make netlists`) |
| `make signoff` | `signoff run signoff/dolstep.toml`, every row at every corner |
| `make crossings` | each block's shortest bench at the three crossing corners of crossings/, outside CI |
| `make kick-sweep` | thirty first-OTA kicks of every alignment at ss_cold (review case T1), sweeps/kick_sweep.toml, outside CI |
| `python3 tools/run_times.py build/signoff/dolstep` | run-time table of a sign-off run, from its run folders |
| `.ci/run` | installs, tests and runs the sign-off on every configuration |

## 5. Open items

Every row that is not met and every part not built yet is listed with its
reason in signoff/pending, which CI prints. The design failures met so far
are in doc/design_notes.rst, and the review cases in doc/design_review.rst.

The datasheet is doc/datasheet.rst. Its tables are generated by
tools/datasheet_tables.py from a sign-off run, and its curves by
tools/plots.py.
