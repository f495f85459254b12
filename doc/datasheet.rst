.. ---------------------------------------------------------------------------
.. datasheet.rst  Dolstep second-order delta-sigma modulator datasheet
.. ---------------------------------------------------------------------------

=======================================================
Dolstep: second-order CB-OTA delta-sigma modulator
=======================================================

1. Description
==============

Dolstep is a SKY130 hard macro for phase-current and battery-sense channels.
It is a second-order, single-loop, single-bit switched-capacitor delta-sigma
modulator, clocked at 4 MHz with an oversampling ratio of 64, which gives a
31.25 kHz band. Full scale is ±0.6 V differential, set by the reference
levels VREFP and VREFN. Both integrators use dynamic comparator-based OTAs
(CB-OTAs). Each OTA fires a comparator on its virtual ground, injects a
current pulse toward zero, lowers the pulse amplitude after every zero
crossing, and raises DONE after the crossing at the finest step. The first
OTA has four amplitude steps and the second has two. There is no output
precharge and no static amplifier current.

A power-down sequencer of sky130_fd_sc_hd cells enables the bias, holds the
integrators in reset for two cycles and raises VALID. The macro runs from
1.62 to 1.98 V and from -40 to 125 C.

1.1 Block diagram
-----------------

The macro contains the following blocks. The xschem symbol of the top level
is xschem/dolstep.sym.

::

                      PD ──► sequencer ──► EN_BIAS, RST_INT ──┐       VALID ◄──┘
                                 ▲                             ▼
   CLK ──────────────────────────┴──► clockgen ── PH1, PH1D, PH2, PH2D, STROBE
                                                   │
   IBIAS ─► bias ── VB_PRE, VBP, VREF_CM ──► ota1, ota2, cmfb
                                                   │
   VINP/VINN ─► integrator1 ── Vo1 ──► integrator2 ── Vo2 ──► quantizer ──► BIT
   VREFP/VREFN   Cs1 0.25 pF, Ci1 1 pF    Cs2 0.2 pF, Cd2 0.05 pF,
   VCM           ota1 (4 steps)           Ci2 0.4 pF, ota2 (2 steps)
         ▲                      ▲
         └────── y (DAC) ───────┘

Each OTA is a comparator (LVT PMOS preamp before a StrongARM latch), a
control netlist of sky130_fd_sc_hd cells with two delay lines, a pulse driver
with binary-weighted current cells, and a switched-capacitor CMFB. The loop
is a CIFB structure with non-delaying integrators and one cycle of delay in
the quantizer:

::

   v1[n]   = v1[n-1] + g1 (u[n] - Vr y[n])
   v2[n]   = v2[n-1] + g2 (v1[n] - g1 Vr y[n])
   y[n+1]  = sgn(v2[n])

with g1 = Cs1/Ci1 = 0.25, g2 = Cs2/Ci2 = 0.5 and Vr = 0.6 V.

2. Pins
=======

The pins of the top level ``dolstep`` are given in the following table.

========== ========= ==========================================================
Pin        Direction Function
========== ========= ==========================================================
VDD, VSS   supply    1.62 to 1.98 V
CLK        input     4 MHz clock, Phi1 is CLK high; runs in power-down too
PD         input     power-down, active high; asynchronous. PD must be held
                     high while VDD ramps up, because the sequencer has no
                     power-on reset.
VINP, VINN input     differential input, common mode VCM
VREFP      input     1.2 V reference (DAC high level)
VREFN      input     0.6 V reference (DAC low level and virtual-ground common mode)
VCM        input     0.9 V common-mode reference
IBIAS      input     10 µA bias current into the macro. IBIAS is not gated by
                     PD. It keeps sinking the bias current in power-down
                     unless the host turns it off, and power_down_current
                     counts the VDD pin alone.
BIT        output    modulator output, changes about 2 ns after the fall of CLK
VALID      output    high once the integrators have left reset
========== ========= ==========================================================

3. Operating conditions
=======================

The conditions under which every figure of section 4 holds are given in the
following table. The three corners of sign-off are the combinations named in
the last column.

=================== ============== ======= =========================================
Condition           Range          Unit    Sign-off corners
=================== ============== ======= =========================================
Supply VDD          1.62 to 1.98   V       tt 1.8, ss_cold 1.62, ff_hot 1.98
Temperature         -40 to 125     C       tt 27, ss_cold -40, ff_hot 125
Process             ss, tt, ff             ss_cold with resistors and MIM high, ff_hot low
Clock               4              MHz     duty cycle 50%, edges 0.2 ns
Input common mode   VCM ± 0.05     V       VCM = 0.9 V
Bias current        10             µA      from a source of 10 MΩ or more
=================== ============== ======= =========================================

4. Electrical characteristics
=============================

Every row of the specification is judged by ``signoff run
signoff/dolstep.toml`` at the three corners of section 3. The whole-core
benches run on transistors: every block is its schematic with junction areas
and estimated wire loads, except the first OTA's comparator, which is drawn
and simulated from its capacitance-only extraction. The SNDR rows run on the
real-number model with parameters fitted at that corner from short block
decks of the same netlists (section 4.2). The drawn cells are judged alone
in signoff/comparator.toml and signoff/pulse_driver4.toml. ota1_done_time
and ota1_residual are specified on the extracted core, where they are not
met (section 9.4).

4.1 Sign-off tables
-------------------

The tables below give the minimum, the typical (tt) and the maximum of each
row over the corners, with its limit and the source of the figure. They are
generated by tools/datasheet_tables.py from the spec/values.csv of the
sign-off run named in their last column (the clean-clone run started at
17:49:14), and are not edited by hand. The Met column judges the figure of
that run on the source named beside it, so a row reads no where that figure
misses its limit at a corner, and stretch rows gate nothing.

.. include:: datasheet_tables.rst

4.2 Model parameters
--------------------

The model's parameters are fitted at each corner from the block decks of
``python3 -m dolstep.blocks``, which the ``sndr`` and ``modulator_dc``
benches run before their own work. The comparator noise is an
input-referred white source whose sigma is an estimate from .noise of the
preamp (its output noise integrated over frequency, divided by its gain),
with the latch noise left out. The figures are given in the following
table, from the ``sndr`` runs of the sign-off run started at 17:49:14.

.. include:: datasheet_model.rst

5. Timing and sequencing
========================

One conversion cycle is one period of CLK. The first integrator integrates
in Phi2 (CLK low) and the second in Phi1 (CLK high). The quantizer strobes
on DONE2, and BIT changes about 2 ns after the fall of CLK, so the host
samples it on the rise of CLK. BIT is +1 while the integrators are in reset.

The sequencer is five flip-flops of sky130_fd_sc_hd cells clocked on the
rise of CLK, with PD as their asynchronous reset. PD must be held high while
VDD ramps up, because the sequencer has no power-on reset. Its sequence
after the release of PD is given in the following table, in rising CLK edges
counted from the release.

===== ================================================================
Edge  Event
===== ================================================================
1     first synchronizer stage takes the release
2     EN_BIAS rises (second synchronizer stage); bias and clock generator start
4     RST_INT falls, two full cycles after EN_BIAS; the core leaves reset at the next rise of PH2
5     VALID rises
===== ================================================================

The wake-up time from the release of PD to VALID is therefore 4 to 5 clock
cycles (1.0 to 1.25 µs at 4 MHz), depending on where the release falls in
its cycle. The core's reset synchronizer samples RST_INT on the rise of PH2,
half a cycle away from the edge on which RST_INT changes. The 1 µs stretch
row cannot be met with this sequence, because four cycles plus the
clock-to-output delay exceed 1 µs.

6. Power-down
=============

While PD is high, EN_BIAS is low, so the bias, the preamp tails and the
clock generator are off, the integrators are held in reset and VALID is low.
CLK keeps running. The CMFB's sink bias is held by the replica bias, so the
output common modes are restored before VALID. The power-down current at
ff_hot is given in table 4.1 (row power_down_current), with the sequencer's
cells leaking and clocked. The sequencer alone draws about 0.43 µA at ff_hot
with CLK running (``make seq-pd-current``, a schematic run outside CI).
IBIAS is not gated by PD. It keeps sinking the bias current in power-down
unless the host turns it off, and power_down_current counts the VDD pin
alone.

7. Typical performance curves
=============================

The curves below are made by committed scripts. The output spectrum of the
model at -3 dBFS with the ss_cold parameters is drawn by tools/plots.py
from the bitstream of the sndr bench in the sign-off run started at
17:49:14.

.. image:: model_spectrum.png

SNDR against input amplitude on the model at each corner comes from ``make
sndr-sweep`` with 2^14 samples a point (design notes 4.2), drawn by
``python3 -m dolstep.model sweep``. The peak lies between -3 and -2 dBFS at
every corner.

.. image:: sndr_sweep.png

A first-OTA staircase on transistors is drawn by tools/plots.py from the
ota1_step record at ss_cold of the same sign-off run (schematic core with
the extracted comparator). The dashed line is DONE1.

.. image:: ota1_staircase.png

8. Layout
=========

The first OTA's comparator and pulse_driver4 are drawn in Magic Tcl
(layout/comparator.tcl and layout/pulse_driver4.tcl). Both pass DRC and LVS
in their own sign-off configurations, and both are extracted with
capacitance only. The comparator's extraction is simulated in every
whole-core bench. pulse_driver4's extraction is judged alone, because its
drawn one-shot pulse is about twice as wide as on the schematic, and the
whole-core benches keep its schematic. Put back into the core, the present
drawing fails ota1_done_time at every corner, and ota1_residual and the
16-cycle reconstruction at tt and ss_cold. The sequencer is placed and
routed by the kit's stock OpenROAD flow (``seq_flow`` bench). The rest of
the macro is not drawn.

.. image:: comparator_layout.png

.. image:: pulse_driver4_layout.png

9. Verification
===============

9.1 Corners and mismatch
------------------------

Every row is run at the three corners of section 3 by ``signoff run
signoff/dolstep.toml``. The input offset is taken from 30 fixed-seed
mismatch samples of the schematic at tt. The drawn comparator and
pulse_driver4 pass DRC and LVS and their own rows in signoff/comparator.toml
and signoff/pulse_driver4.toml. The sequencer's logic bench runs on its RTL
in Icarus around the model, and the stock flow reports its routing and its
slack at its own slow and fast corners.

9.2 Crossings
-------------

Each block's shortest bench was run outside CI at the crossings of the
ranges (``make crossings``: ff at 1.62 V and 125 C, ss at -40 C with low
passives, ff at 1.98 V and 125 C with high passives). ota1_step, with the
present comparator, met ota1_done_time at all three and ota1_residual at
two, and missed it at the third by 8 µV (0.608 mV, design notes 3.43). The
other benches met their rows there with an earlier comparator drawing
(design notes 3.22) and were not rerun.

9.3 Planted faults
------------------

Each fault is a patch applied to a copy, and ``signoff run`` reruns its row
at every corner. The faults are given in the following table.

========================================== ======================================== ==========================
Patch                                      Slip                                     Caught by
========================================== ======================================== ==========================
tests/faults/bias_replica_width.patch      bias replica diode ten times too wide    finest_step_direction
tests/faults/comparator_gate_via.patch     missing gate via in the drawn comparator LVS (comparator.toml)
tests/faults/preamp_bias_diode_width.patch preamp tail bias diode 16 times too wide peak_sndr (model, ss_cold)
tests/faults/sequencer_valid_early.patch   VALID one cycle early                    sequencer_bench
========================================== ======================================== ==========================

9.4 Not run or not met
----------------------

The following are not covered, or not met, and are listed in
signoff/pending where they are rows.

- The whole-core benches simulate pulse_driver4's schematic, not its
  extraction (layout_pulse_driver4). Put back into the core, the present
  drawing fails ota1_done_time at every corner, and ota1_residual and the
  16-cycle reconstruction at tt and ss_cold.
- ota1_wrong_decision and ota1_done_drop are missed (decisions of the wrong
  sign after the kick at the end of each pulse, and a move of Vg1 after the
  last decision at ff_hot).
- finest_step_vbn_shift_size is missed at ss_cold on the extracted driver.
- The modulator_dc transistor run agrees with tighter tolerances within
  0.5 to 0.8 mV rms of sampled Vo1, not the 0.3 mV asked
  (model_tracking_convergence).
- The comparator noise in the model leaves out the latch's noise, and the
  model has no CMFB charge sharing, quantizer offset or decision time that
  depends on overdrive.
- The sequencer's SPICE has no routing parasitics, and the logic bench of
  its routed netlist (unit delays, no SDF) is run outside CI.
- The 1 µs wake-up stretch row is missed (section 5).
