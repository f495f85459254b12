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
| PD | input | power-down, active high, asynchronous |
| VINP, VINN | input | differential input, common mode VCM |
| VREFP, VREFN, VCM | input | 1.2 V, 0.6 V and 0.9 V references from the bench |
| IBIAS | input | 10 µA bias current from the bench |
| BIT | output | modulator output, changes after the fall of CLK |
| VALID | output | high once the integrators have left reset |

The sequencer (logic/sequencer.sv) synchronizes the release of PD in two
flip-flops, raises EN_BIAS, holds RST_INT for two full cycles after it,
and raises VALID one cycle after the release of RST_INT, 4 to 5 cycles
after the release of PD. PD drops EN_BIAS and VALID and sets RST_INT at
once. The benches of the core alone (ota1_step, offset, cm_step and the
modulator runs) drive EN_BIAS and RST_INT of `dolstep_core` directly.

## 3. Results

The figures below come from clean-clone `.ci/run`s (`signoff run
signoff/dolstep.toml`), on the schematic with junction areas and estimated
wire loads, with the first OTA's comparator drawn and simulated from its
capacitance-only extraction in every bench. pulse_driver4 is drawn and
signed off alone in signoff/pulse_driver4.toml, but the whole-core benches
still simulate its schematic, because its drawn one-shot pulse is about
twice as wide as on the schematic, so its coarse levels deliver about twice
their schematic charge (design notes 3.15). No figure comes from a fully
extracted core, and none from a model. Each deck carries its own reltol
(design notes 2.1), and the modulator decks also set device bypass (design
notes 3.19).

The results are given in the following table, from the clean-clone run
started at 13:36:12 on the day of this landing (a fresh clone in a mktemp
folder, an empty HOME, the machine otherwise idle), with the comparator
drawn with VDD shields beside its input lanes and an LVT equalizer, and
the pulse drivers' one-shots cleared by reset.

| Row | Limit | Unit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| ota1_done_time | ≤ 110 | ns | 47.1 | 87.9 | 44.5 | met |
| ota1_residual | ≤ 0.6 | mV | 0.219 | 0.356 | 0.508 | met |
| dc_reconstruction | ≤ 6 | mV | 0.22 | 0.22 | 0.004 | met |
| main_dc_every_corner | ≤ 6 | mV | 0.23 | 0.20 | 0.14 | met |
| main_sine_typical | ≤ 6 | mV | 0.37 | | | met |
| input_offset (3σ of 30 samples) | ±24 | mV | -22.5 | | | met |
| power | ≤ 0.8 | mW | 0.244 | | | met |
| power_down_current | ≤ 10 | µA | 0.087 | 0.066 | 8.14 | met |
| cm_stability | ≤ 50 | mV | 5.6 | 18.7 | 15.8 | met |
| ota1_wrong_decision | ≤ 0.1 | mV | 0.21 | 2.48 | 0.44 | missed, listed |
| ota1_done_drop | ±0.05 | mV | +0.036 | +0.032 | +0.184 | missed at ff_hot, listed |
| second_integrator_dc | ≤ 30 | mV | 6.2 | 5.8 | 4.8 | met |
| second_integrator_neg | ≤ 30 | mV | 7.4 | 5.6 | 7.2 | met |
| loop_decisions_dc | 0 | | 0 | 0 | 0 | met |
| loop_decisions_neg | 0 | | 0 | 0 | 0 | met |
| finest_step_direction | ≥ 0.1 | mV | 0.224 | 0.294 | 0.171 | met |
| finest_step_size | ≤ 0.35 | mV | 0.239 | 0.318 | 0.183 | met |
| finest_step_dumped | ≤ 10 | % | 6.4 | 7.6 | 6.4 | met |
| wake_cm_first | 0.8 to 1.0 | V | 0.879 | 0.866 | 0.914 | met |
| wake_cm_second | 0.8 to 1.0 | V | 0.860 | 0.876 | 0.849 | met |
| wake_cm_virtual_ground | 0.55 to 0.65 | V | 0.590 | 0.580 | 0.626 | met |
| wake_cm_first_preset_high | 0.8 to 1.0 | V | 0.889 | 0.871 | 0.919 | met |
| wake_cm_second_preset_high | 0.8 to 1.0 | V | 0.855 | 0.880 | 0.845 | met |
| wake_cm_virtual_ground_preset_high | 0.55 to 0.65 | V | 0.598 | 0.582 | 0.629 | met |
| comparator_offset (comparator.toml, extracted) | ±0.15 | mV | -0.089 | -0.065 | -0.128 | met |
| finest_step_extracted (pulse_driver4.toml) | ≥ 0.1 | mV | 0.161 | 0.215 | 0.145 | met |
| finest_step_vbn_shift (pulse_driver4.toml) | ≥ 0.1 | mV | 0.114 | 0.147 | 0.111 | met |
| finest_step_vbn_shift_size (pulse_driver4.toml) | ≤ 0.35 | mV | 0.259 | 0.371 | 0.214 | missed at ss_cold |

Every integration of modulator_dc and modulator_neg reaches DONE1 at every
corner, the latest at 104.3 ns at ss_cold. The input offset spread grew
with the LVT equalizer (sigma 7.1 mV against 5.0 mV), so input_offset has
1.5 mV of margin left (design notes 3.42). The
finest_step_vbn_shift rows move VBN_CM 45 mV either side of VREF_CM on the
extracted driver (review case T3, design notes 3.20), and the ss_cold miss
is listed in signoff/pending. cm_step runs without device bypass, and its
ss_cold figure was not converged against 1e-4 before the equalizer change
and was not rerun after it (design notes 3.41, signoff/pending,
cm_step_convergence). The planted circuit fault (bias
replica diode ten times too wide) is caught by finest_step_direction.

The drawn comparator has VDD shields beside its input lanes, so its enable
lines put equal charge on both inputs (+0.0036 fC against -0.22 fC before,
design notes 3.29), and its preamp equalizer is made of LVT devices with a
stronger gate drive, so the preamp is equalized between comparisons at
every corner (design notes 3.40 and 3.42). The one-shot latches of both
pulse drivers are cleared by the integrator reset (design notes 3.36).
ota1_done_drop reads the move of Vg1 from the last decision to DONE1, and
ota1_wrong_decision the decisions of the wrong sign, which remain after the
kick at the end of each driver pulse and, at ss_cold, after a large step.
A preamp hold-off with a latch wait brought the ff_hot figure to 0.110 mV
on the previous equalizer, but an analog timer in the OTA control departs
from the specification, so it is not kept (design notes 3.37, design review
section 6). The sweep of kick sizes of review case T1 (`make kick-sweep`,
outside CI, design notes 3.27) was made with the first comparator drawing
and is not rerun.

The preset_high rows start the CMFB sink bias at VDD instead of at ground
(design notes 3.24). At the crossing corners, outside CI, ota1_step with
the standard-threshold equalizer met its residual row at all three and
missed DONE1 at the slow one (design notes 3.39), and is not rerun with the
LVT equalizer. cm_step met its row at all three with the first comparator
drawing (design notes 3.22).

The analysis time of each run is given in seconds in the following table,
from the run started at 13:36:12, made with `python3 tools/run_times.py
build/signoff/dolstep` in its clone. Sharing is the mean number of
simulations in progress over the run's life, itself included.

| Bench | reltol | tt | ss_cold | ff_hot | Sharing |
|---|---|---|---|---|---|
| ota1_step | 1e-5 | 918 | 981 | 882 | 8.0 |
| offset (each of 30) | 3e-4 | 41 to 69 | | | 8.0 |
| modulator_dc | 3e-4, bypass | 573 | 678 | 565 | 8.0 |
| modulator_neg | 3e-4, bypass | 616 | 650 | 515 | 8.0 |
| modulator_sine, 18 integrations | 3e-4, bypass | 639 | | | 8.0 |
| wakeup, sink bias at ground | 1e-3 | 150 | 160 | 152 | 8.0 |
| wakeup, sink bias at VDD | 1e-3 | 166 | 200 | 192 | 5.5 to 7.0 |
| cm_step | 3e-4 | 527 | 574 | 494 | 4.7 to 5.4 |
| finest_step | 1e-5 | 13 | 12 | 13 | 8.0 |

The total over the 55 runs of signoff/dolstep.toml (the fault's reruns of
finest_step included) is 11,315 s, and the longest single run is ota1_step
at ss_cold (981 s). `.ci/run` took 29.6 minutes from start to end (13:36:12
to 14:05:49), of which the whole core's runs took 28.1 minutes and the two
drawn cells about a minute before them. At most eight simulations ran at
once. The shorter comparisons of the LVT equalizer cut every transistor
run, ota1_step at ss_cold from 2097 to 981 s. The CI machine ran about a
tenth slower than this one, so the run should take about 33 minutes there,
which leaves about 87 minutes of the 120-minute landing limit for the next
stage. The 85-minute budget is met. ota1_step stays at 1e-5 (design notes
3.42) and is the longest run. The specification aims CI at 30 minutes,
which this machine meets and the CI machine likely does not, so the run
time stays listed (signoff/pending, ci_time).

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
