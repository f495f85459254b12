# Dolstep

Dolstep is a SKY130 hard macro for phase-current and battery-sense channels.
It is a second-order, single-loop, single-bit switched-capacitor delta-sigma
modulator, clocked at 4 MHz with an oversampling ratio of 64 (31.25 kHz band)
and a full scale of ±0.6 V differential. Both integrators use dynamic
comparator-based OTAs. Each OTA fires a comparator on its virtual ground,
injects a current pulse toward zero, lowers the pulse amplitude after every
zero crossing, and raises DONE after the crossing at the finest step. The
first OTA has four amplitude steps and the second has two.

The core (`dolstep_core`) is built on transistors. The first OTA's
comparator is drawn in Magic and every bench simulates its capacitance-only
extraction; the other blocks, pulse_driver4 among them, are schematics. The
real-number model, the power-down sequencer and the datasheet are not built
yet, and nothing here is signed off.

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

The figures below come from the last `.ci/run` of this landing (clean clone,
`signoff run signoff/dolstep.toml`), on the schematic with junction areas and
estimated wire loads, with the first OTA's comparator drawn and simulated from
its capacitance-only extraction in every bench. pulse_driver4 is not drawn, so
no figure comes from a fully extracted core, and none from a model. That run
took 6258 s for its spec check alone (104 minutes, before the fault
reruns), and the benches marked "time-out" were stopped by their limits. Each deck
carries its own reltol (design notes 2.1).

| Row | Limit | Unit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| ota1_done_time | ≤ 110 | ns | time-out | time-out | 41.4 | open |
| ota1_residual | ≤ 0.6 | mV | time-out | time-out | 0.98 | missed at ff_hot |
| dc_reconstruction | ≤ 6 | mV | 0.34 | time-out | 0.06 | open |
| main_dc_every_corner | ≤ 6 | mV | 0.02 | 1.12 | 0.38 | met |
| main_sine_typical | ≤ 6 | mV | 0.312 | | | met |
| input_offset (3σ of 30 samples) | ±24 | mV | 15.5 | | | met (rerun, see below) |
| power | ≤ 0.8 | mW | 0.336 | | | met |
| power_down_current | ≤ 10 | µA | 0.088 | 0.066 | 8.66 | met |
| cm_stability | ≤ 50 | mV | 13.2 | 23.1 | 18.1 | met |
| second_integrator_dc | ≤ 30 | mV | 4.7 | time-out | 4.8 | open |
| second_integrator_neg | ≤ 30 | mV | 5.6 | 4.6 | 4.0 | met |
| loop_decisions_dc | 0 | | 0 | time-out | 0 | missed at ss_cold |
| loop_decisions_neg | 0 | | 0 | 0 | 0 | met |
| finest_step_direction | ≥ 0.1 | mV | 0.229 | 0.294 | 0.179 | met |
| finest_step_size | ≤ 0.35 | mV | 0.245 | 0.317 | 0.191 | met |
| finest_step_dumped | ≤ 10 | % | 6.5 | 7.6 | 6.4 | met |
| wake_cm_first | 0.8 to 1.0 | V | 0.878 | 0.870 | 0.906 | met |
| wake_cm_second | 0.8 to 1.0 | V | 0.784 | 0.836 | 0.800 | missed at tt and ff_hot |
| wake_cm_virtual_ground | 0.55 to 0.65 | V | 0.590 | 0.584 | 0.620 | met |
| comparator_offset (comparator.toml) | ±0.15 | mV | -0.050 | -0.047 | -0.057 | met, extracted |

The input_offset figure is from a rerun of the offset bench alone (`signoff sim
signoff/dolstep.toml offset --corner tt`, 30 fixed-seed samples) after its
sampling fixture was given the same tgate_lvt switches as integrator2. The
sign-off run read 15.7 mV with the old fixture.

The comparator configuration (signoff/comparator.toml) ends in SIGNOFF PASS
with zero DRC markers, an LVS match and its planted layout fault caught. Its
area is 1500 µm². The layout is drawn by layout/comparator.tcl and its plot,
doc/comparator_layout.png, by tools/layout_png.py.

The crossing runs (`make crossings`) gave these figures. ota1_step did not
finish within 45 minutes at any crossing on the loaded machine, and cm_step
was not run.

| Bench | ff, 1.62 V, 125 C, passives low | ss, 1.62 V, -40 C, passives low | ff, 1.98 V, 125 C, passives high |
|---|---|---|---|
| comparator_offset | -0.102 mV | -0.046 mV | -0.057 mV |
| finest_step (min / max) | 0.182 / 0.194 mV | 0.250 / 0.269 mV | 0.216 / 0.231 mV |

The analysis time of each run in the last sign-off run is given in seconds in
the following table, with eight runs sharing the machine.

| Bench | reltol | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| ota1_step | 1e-5 | over 2700 | over 2700 | 1067 |
| offset (each of 30) | 1e-4 | about 200 | | |
| cm_step | 3e-4 | 1049 | 1276 | 610 |
| modulator_dc | 1e-4 | 2938 | over 4200 | 1615 |
| modulator_neg | 1e-4 | 2670 | 2809 | 1549 |
| modulator_sine | 1e-4 | 4700 | | |
| wakeup | 1e-3 | 329 | 302 | 260 |
| finest_step | 1e-5 | 15 | 13 | 17 |

The specification aims CI at 30 minutes. At these tolerances the modulator
decks alone take 45 to 75 minutes, so `.ci/run` cannot meet that aim, and the
last run took over 104 minutes, beyond the 75 minutes allowed (signoff/pending,
ci_time).

## 4. Set-up and use

The project needs these tools on PATH: `signoff` (the sign-off command of
this machine, which judges every row), ngspice 45, xschem, Icarus Verilog and
Python 3 and Magic, with the SKY130A kit under `$PDK_ROOT`. Only a last line of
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
| `make layout` | GDS of the drawn cells from layout/*.tcl, in build/layout (also part of `make netlists`) |
| `make signoff` | `signoff run signoff/dolstep.toml`, every row at every corner |
| `make crossings` | each block's shortest bench at the three crossing corners of crossings/, outside CI |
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
