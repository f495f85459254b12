# Dolstep

Dolstep is a SKY130 hard macro for phase-current and battery-sense channels.
It is a second-order, single-loop, single-bit switched-capacitor delta-sigma
modulator, clocked at 4 MHz with an oversampling ratio of 64 (31.25 kHz band)
and a full scale of ±0.6 V differential. Both integrators use dynamic
comparator-based OTAs. Each OTA fires a comparator on its virtual ground,
injects a current pulse toward zero, lowers the pulse amplitude after every
zero crossing, and raises DONE after the crossing at the finest step. The
first OTA has four amplitude steps and the second has two.

The core (`dolstep_core`) is built on transistors at schematic level. The
real-number model, the power-down sequencer, the drawn comparator and pulse
driver, and the planted faults are not built yet, and nothing here is signed
off.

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

## 2. Ports

The ports of `dolstep_core` are given in the following table.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLK | input | 4 MHz clock, Phi1 is CLK high |
| EN_BIAS | input | enables the bias and the clock generator |
| RST_INT | input | integrator reset, released on the rise of PH2 |
| VINP, VINN | input | differential input, common mode VCM |
| VREFP, VREFN, VCM | input | 1.2 V, 0.6 V and 0.9 V references from the bench |
| IBIAS | input | 10 µA bias current from the bench |
| BIT | output | modulator output, changes after the fall of CLK |

Until the sequencer exists, the benches drive EN_BIAS and RST_INT directly,
with reset held for more than two cycles after EN_BIAS.

## 3. Results

All figures below come from `signoff run signoff/dolstep.toml` of this
landing, on the schematic with junction areas and estimated wire loads on the
integrator nets. No figure comes from a layout or from the model, neither of
which exists yet. A row that misses at any corner is on the pending list.

| Row | Limit | Unit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| ota1_done_time | ≤ 110 | ns | 50.8 | 116.5 | 48.5 | missed at ss_cold |
| ota1_residual | ≤ 0.6 | mV | 3.61 | 11.1 | 1.19 | missed |
| dc_reconstruction | ≤ 6 | mV | 2.09 | 11.8 | 0.081 | missed at ss_cold |
| main_dc_every_corner | ≤ 6 | mV | 1.85 | 2.55 | 1.96 | met |
| main_sine_typical | ≤ 6 | mV | 4.25 | | | met |
| input_offset (3σ of 30 samples) | ±24 | mV | 22.3 | | | met |
| power | ≤ 0.8 | mW | 0.201 | | | met |
| power_down_current | ≤ 10 | µA | 0.089 | 0.066 | 8.71 | met |
| cm_stability | ≤ 50 | mV | 20.2 | 2.34 | 69.8 | missed at ff_hot |
| ota_control_bench, ota_control_reset | 0 | | 0, 0 | | | met |
| second_integrator_dc | ≤ 30 | mV | 11.8 | 167 | 16.3 | missed at ss_cold |
| second_integrator_neg | ≤ 30 | mV | 6.42 | 294 | 11.8 | missed at ss_cold |
| loop_decisions_dc, loop_decisions_neg | 0 | | 0, 0 | 0, 0 | 0, 0 | met |
| finest_step_direction | ≥ 0.1 | mV | 0.246 | 0.288 | 0.276 | met |
| finest_step_size | ≤ 0.35 | mV | 0.279 | 0.578 | 0.382 | missed at ss_cold and ff_hot |
| finest_step_dumped | ≤ 10 | % | 6.33 | 7.55 | 4.82 | met |
| wake_cm_first | 0.8 to 1.0 | V | 0.924 | 0.907 | 1.020 | missed at ff_hot |
| wake_cm_second | 0.8 to 1.0 | V | 0.838 | 0.809 | 0.887 | met |
| wake_cm_virtual_ground | 0.55 to 0.65 | V | 0.609 | 0.610 | 0.692 | missed at ff_hot |

power_down_current is the VDD current alone. The bench's 10 µA into IBIAS
keeps flowing in power-down and is not counted in it, while power counts it as
drawn from the supply.

The rows wake_up, model_tracking, peak_sndr and the five sequencer rows are
not measured, because the sequencer and the model are not built. The project's
own rows (second_integrator, loop_decisions, finest_step and wake_cm) are
defined in signoff/dolstep.toml.

The analysis time that each deck prints (`rusage time`, one thread, with
eight runs sharing the machine) is given in seconds in the following table.
The spec check of `signoff run` took 42 to 43 minutes on 8 cores in two
runs, and `.ci/run` about 46 minutes, above the 30 minutes aimed at. The 30
offset samples take about 40% of the CPU time, and modulator_sine at tt is the
longest single run.

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| ota1_step | 224 | 289 | 245 |
| offset (mean of 30 samples) | 240 | | |
| cm_step | 415 | 612 | 379 |
| modulator_dc | 813 | 1235 | 929 |
| modulator_neg | 676 | 1391 | 840 |
| modulator_sine | 1640 | | |
| wakeup | 248 | 355 | 268 |
| finest_step | 35 | 24 | 32 |

## 4. Set-up and use

The project needs these tools on PATH: `signoff` (the sign-off command of
this machine, which judges every row), ngspice 45, xschem, Icarus Verilog and
Python 3, with the SKY130A kit under `$PDK_ROOT`. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that
everything that failed is on the pending list.

Two commands do all the set-up on a fresh machine. The first runs the main
job, the slow-sine conversion at tt, and the second runs the tests.

    make sine
    make test

Other targets are given in the following table.

| Command | Does |
|---|---|
| `make netlists` | xschem netlists of the leaf cells and SPICE of the control Verilog, in build/ |
| `make sim BENCH=ota1_step CORNER=ss_cold` | one bench at one corner |
| `make signoff` | `signoff run signoff/dolstep.toml`, every row at every corner |
| `.ci/run` | installs, tests and runs the sign-off on every configuration |

## 5. Open items

Every row that is not met and every part not built yet is listed with its
reason in signoff/pending, which CI prints. The design failures met so far
are in doc/design_notes.rst, and the review cases in doc/design_review.rst.

The sequencer is not built. It must synchronize the PD release in two
cycles, hold RST_INT for two full cycles after EN_BIAS rises (5 to 6 cycles
from the release, at most 1.5 µs), and raise VALID one cycle after the reset
release. The wakeup bench then reads the common modes at VALID, and its rows
fail when an output common mode is more than 0.1 V from VCM or the Vg1 common
mode more than 50 mV from VREFN.
