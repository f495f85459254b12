.. ---------------------------------------------------------------------------
.. design_notes.rst  design failures met while building, with cause and fix
.. ---------------------------------------------------------------------------

====================
Dolstep design notes
====================

1. Failures and fixes
=====================

Each failure below was met in a simulation of this project's own circuits or
benches. The cause was found from the waveforms of that run, and the fix is in
the sources. The runs of 1.1 to 1.4 were short block decks that are not kept
in the project, so their figures cannot be rerun from it. Figures are from the schematic, with junction areas and estimated
wire loads, unless a note says otherwise.

1.1 Transmission gate too resistive at ss_cold
----------------------------------------------

The first tgate (NMOS 1/0.15, PMOS 2/0.15) read about 2.4 kOhm near mid-rail
in a short on-resistance run of the schematic at ss_cold, against the 500 Ohm that a Phi2-path
switch may have. The PMOS side conducts little at 1.62 V and -40 C with the
source near 0.9 V. The gate was widened to NMOS 4/0.15 and PMOS 12/0.15, and
the integrators place two in parallel where a path carries Cs1 or Ci1 charge.

1.2 Comparator offset above its share
-------------------------------------

With minimum preamp loads, the comparator's input-referred offset came to
about 6.5 mV sigma in a short mismatch run of the schematic at tt, above the 6 mV total of the
offset budget. The diode loads were enlarged to 2/2 (4 um2) and the input pair
kept at two LVT devices of 16/0.5 per side.

1.3 Comparator controller re-armed early
----------------------------------------

In the first control netlist the ready delay line was only reset at its
input, so a decision shorter than the line let a stale high travel through and
enable the next comparison before Vg had settled. Every stage of the ready line
is now cleared by the decision (dec_b), so the full wait restarts after every
pulse.

1.4 dlygate4sd3_1 fails to load at ss
-------------------------------------

ngspice stopped on a binning-parameter error of pfet_01v8_hvt inside
sky130_fd_sc_hd__dlygate4sd3_1 at the ss corner. The ready line uses
dlygate4sd1_1, clkdlybuf4s50_1 and dlygate4sd2_1 instead, which load at
every corner.

1.5 Slice bench ten times slower than estimated
-----------------------------------------------

The first ota1_step run at tt (signoff sim, schematic) took 10.7 minutes. Its ``.tran 0.1n`` line left
the largest internal step at 0.1 ns for the whole run. Every deck now gives a
2 ns largest step and keeps the 0.1 ns output grid through ``linearize``, and
sources.sp selects KLU, which ran a 680 ns slice of the same deck in 21 s of
analysis against 31 s with the default solver.

1.6 No CPU time in the run log
------------------------------

``rusage totcputime`` prints nothing in ngspice 45, so the post step stopped
with no CPU time. The decks print ``rusage time`` (the analysis time), which
for a one-thread run is the transient's CPU time, and the post step reads
that line and fails where it is missing.

1.7 Wrong decisions 13 mV from zero
-----------------------------------

The first ota1_step at tt (signoff sim, schematic) ended its steps 1 to 6 mV
from zero (residual 6.2 mV), and the staircase took wrong-way pulses with Vg
at -13 mV. The preamp voltages come from a second run of the same deck that
saved the comparator's inner nodes. The control
held the preamp equalized until the latch was enabled, so the preamp had about
0.3 ns to develop and its outputs reached only 10 mV before the latch's
kickback decided. EN_PRA now rises as soon as a decision clears, so the preamp
tracks Vg through the whole ready wait, and EN_LTC waits for the ready line.
The same bench then gave DONE at 34 ns and a worst residual of 1.6 mV in a
signoff sim run at tt. With KLU selected afterwards (1.5), the same deck reads
3.6 mV in signoff run, so the residual moves with the solver's time steps,
which points to final decisions taken near the comparator's resolution while
Vg1 still moves.

The figures of this note were taken at reltol 1e-3. In the converged runs
of section 2 the tt residual of the same deck reads 0.457 mV at 1e-4 and
0.486 mV at 1e-5, within the 0.6 mV row, so the 3.6 mV and the move with
the solver were numerical. The first fault (the preamp held equalized) was
fixed before the study and was not rerun.

1.8 Second integrator read 35 mV away from its replay
-----------------------------------------------------

The first modulator_dc run at tt (signoff sim, schematic) printed v2_track_mv = 34.8, growing by a few
millivolts every cycle. The post step read Vo1 at the end of the idle Phi1,
where Vg1 floats and the CMFB refresh shares the sense capacitors with the
outputs, which shrinks Vo1 by about a tenth without changing the charge on
Ci1. Cs2 samples Vo1 at the end of Phi2. Vo1 is now read 3 ns before the end of
Phi2, and a test with a 10% idle droop in a synthetic record holds the
figures at zero. The same record then gave v2_track_mv = 11.8 and
recon_error_mv = 2.1.

1.9 Finest-step bench rang
--------------------------

The first finest_step deck held the driver outputs on sources through 50 Ohm
and 20 fF, with a 1 ns largest step. The source currents rang from point to
point, and the integrated charge changed sign with the time of the pulse. The
outputs now sit on 0.5 pF through 1 kOhm, the largest step is 0.2 ns, and each
pulse's charge is taken over 10 ns less the 10 ns before it.

1.10 Cascode-biased steering tried and not kept
-----------------------------------------------

In the finest cells the steering gates swing between VDD and VCM, so the
steering devices stay in saturation and the cell's internal node does not
follow the output. At tt the source device sits in triode with 60 mV across
it, and the sink side carries most of the finest pulse. A local bias that set
the steering gates' low level to a cascode voltage (about 0.67 V at tt) gave
balanced source and sink charge at tt (0.35 mV steps), but 0.9 to 1.1 mV at
ss_cold, where the source side delivered four times its share, in a copy of
the same deck with the changed driver netlist. It was not
kept. The finest_step bench (signoff sim of the schematic at each corner)
with the VCM-level steering gave 0.25 to 0.28 mV
at tt, 0.29 to 0.58 mV at ss_cold and 0.28 to 0.37 mV at ff_hot, with the
step changing by 6 to 7% across the output swing.

1.11 Tails from source-switched coarse cells (open)
---------------------------------------------------

After DONE, Vg1 keeps drifting 1 to 2 mV at tt and up to 7 mV at ss_cold in
the direction of the last coarse pulses, and at ss_cold ota1_step took 116 ns
with an 11 mV residual. The coarse cells (levels 0 and 1 of pulse_driver4,
level 0 of pulse_driver2) are switched at the source, so the source node, with
about 100 fF of gate-source and junction capacitance on the twelve level-0
devices, keeps feeding the output for tens of nanoseconds after each pulse.

Moving those switches to the drain side removed the drift at tt and ff_hot
and brought the ss_cold residual to 3.8 mV, but the charge of the idle drain
node made level 0 about twice as large. ota1_step then gave DONE at 53 ns and
a 3.5 mV residual at tt (against 34 ns and 1.6 mV), and modulator_dc at tt
read 2.2 mV with 0.33 mW. Neither version met the modulator rows at ss_cold
(modulator_dc 11.8 and 6.0 mV, modulator_neg 2.5 and 8.4 mV, with v2_track_mv
between 167 and 347 mV and up to three missed DONE1), so the source-switched
cells, with which the slow sine was converted at tt, stay in this landing.
All figures are from signoff sim runs of the schematic. The coarse cells need
a redesign that keeps the drain switching and rescales level 0 for its extra
charge.

The figures of this note were taken at reltol 1e-3. Converged (section 2),
the tt residual of the landed cells is 0.49 mV, against the 1.6 and 3.5 mV
compared here, so the choice between source and drain switching rested on
numerical figures. The ss_cold failure is real: both converged runs miss
DONE in two of five steps, with Vg1 left 22 to 47 mV from zero through the
end of the full-scale negative step. The modulator figures at ss_cold move
too (modulator_dc 11.8 mV at 1e-3 and 1.95 mV at 1e-4, modulator_neg 2.55
and 9.59 mV), and the second integrator still departs from its replay by
145 to 249 mV. The drift of Vg1 after DONE at tt is not numerical. From
DONE to 1 ns before the end of Phi2 it moves by +7.3, -2.5, -5.8, -2.8 and
-4.2 mV over the five steps at 1e-5 and by +5.7, -5.5, -3.2, -6.5 and -5.5
mV at 1e-3, more than the 1 to 2 mV given above. Whether the tails cause
the missed DONE at ss_cold is not settled.

1.12 Faster preamp and a smaller level 0 tried and not kept
-----------------------------------------------------------

With the drain switches in place, a run with the preamp bias raised from 8.5
to 21 uA and the level-0 cell halved ended steps early with residuals of 7 mV
at tt, 28 mV at ss_cold and 22 mV at ff_hot (ota1_step, schematic). Both
changes were taken back.

The figures of this note were taken at reltol 1e-3 and were not rerun,
because the changed cells are not in the landing. They are of the kind
that section 2 found numerical (the landed tt residual fell from 3.6 to
0.49 mV when converged), so the two changes are not ruled out by them.

1.13 Second integrator lost at ss_cold
--------------------------------------

At ss_cold the second integrator's sampled output departs from the ideal
replay of the same bits and v1 by 167 to 347 mV rms in both DC runs, while
the first integrator still reconstructs within 2.5 to 12 mV (signoff sim
and signoff run, schematic). In the signoff run records DONE2 is missed in 2
of 16 phases at +150 mV and in 6 of 16 at -300 mV, and comes as late as 101
and 113 ns in others, so Vg2 is left away from zero. Why the second OTA is so
slow at ss_cold is not found yet. The finest_step bench shows that at ss_cold the finest PMOS
sources deliver no charge (the steering gates at VCM leave them too little
Vsg at 1.62 V and -40 C), so each finest pulse comes from the sinks alone,
and the second OTA's steered cells are built the same way.

The figures above were taken at reltol 1e-3. The converged runs at 1e-4
(section 2) confirm the failure: v2_track_mv is 145 mV at +150 mV and
249 mV at -300 mV, DONE2 is missed in 2 and 5 of 16 phases (latest 124 and
105 ns), and DONE1 in 2 and 6. The cause is in the circuit, not numerical.

1.14 Bench lines that could not work
------------------------------------

Reading the decks before their first runs showed three faults. cm_step and
wakeup used ``.param`` names (kick_time, vcm, reset_cycles) inside
``.control``, where ngspice does not see them, and modulator_dc multiplied
the supply current by ``vdd``, which there is the node vector and not the
supply value, and left out the bench's 10 uA bias current. The times are now
written as numbers with a comment, cm_step reads VCM with its own measure,
and power_mw is the sum of the VDD and IBIAS source currents times the mean
supply voltage.

1.15 Common-mode kick four times too large
------------------------------------------

The first cm_step run at tt (signoff sim, schematic) printed cm_kick_mv =
830, against the 200 mV disturbance of the row. The 30 uA, 5 ns kick was
sized for the whole output capacitance, but in the idle phase Vg1 floats and
each output carries only about 0.18 pF. The kick is now 7.2 uA for 5 ns, which
lifts the outputs by 271, 244 and 306 mV at tt, ss_cold and ff_hot (signoff
run, schematic), still more than the row asks.

1.16 First CMFB settles high at ff_hot (open)
---------------------------------------------

In signoff run (schematic) at ff_hot the first output common mode reads
0.979 V before the cm_step kick and 0.970 V eight cycles after it, and 1.020 V
in the wakeup run, against 0.90 to 0.92 V at tt. The kick is recovered, but
the loop's own settling point is 70 to 80 mV above VCM, which fails
cm_stability and wake_cm_first. The cause is not analysed yet.

1.17 Finest sources starved at ss_cold (open)
---------------------------------------------

In the finest_step run at ss_cold (signoff run, schematic) the finest cells'
PMOS sources put no measurable charge into the outputs, and the step is the
sink's alone, 0.23 fC for a CMP_P pulse and 0.41 fC for a CMP_N pulse. With
the steering gates at VCM the steering PMOS has at most 0.72 V of Vsg at
1.62 V. At tt the same device carries about 1 nA at 0.65 V of Vsg in a DC
sweep (scratch deck, not kept), so at ss_cold and -40 C it is nearly off. The CMP_N step (0.58 mV) breaks the 0.35
mV budget. The cascode bias of 1.10 was the first attempt at a fix.

The figures of this note were taken at reltol 1e-3. Converged at 1e-4 and
1e-5 (section 2.3), the finest PMOS sources at ss_cold still deliver no
charge, which is a circuit fact, but the sinks carry 0.22 fC for both
pulse signs, and the finest step is 0.28 to 0.30 mV, within the 0.35 mV
budget. The 0.41 fC CMP_N pulse and the 0.58 mV step were numerical. At
ff_hot the converged step (0.387 mV) still misses the budget.

2. Convergence
==============

ngspice's default relative tolerance (reltol 1e-3) allows about 0.6 mV of
error on a node near 0.6 V, which is the size of the 0.6 mV residual limit.
A figure is taken as converged when it moves by less than a tenth of its
margin to its limit as reltol is made ten times tighter. Every figure below
is from ``signoff sim`` of the schematic at the circuits of the landing that
this section follows, one bench at one corner per run, with reltol set
through the ``options`` key of the [spice] table in a scratch copy of the
sign-off configuration. Each run's deck carries the option on its
``.option seed=... reltol=...`` line (ngspice does not echo it in the log),
and the analysis time rises with every step of the tolerance. Five runs
shared the 8-core machine, one thread each. Figures at 1e-3 marked (s) are
from the sign-off run in the Results section of the Dolstep overview, with
eight runs sharing the machine, so their analysis times are 30 to 60%
longer than those of the study (ota1_step at tt read 224 s there and 136 s
here, with the same figures).

2.1 Choice of tolerance
-----------------------

Each deck carries its own ``.option reltol`` line. The value is the loosest
at which every figure with a limit stays within 10% of that limit of its
value in the tightest run. vntol and abstol were left at their
defaults (1 uV and 1 pA), which no run varied. KLU stays selected in
the benches' sources (it does not support .noise, which no deck runs yet).

The tolerances chosen are given in the following table.

======================  ========  ==========================================================================
Deck                    reltol    Reason
======================  ========  ==========================================================================
ota1_step               1e-5      residual at ff_hot 0.498 mV at 1e-4 and 0.896 mV at 1e-5 (3.13)
finest_step             1e-5      smallest step at tt moved 0.012 mV from 1e-4 to 1e-5
offset                  3e-4      a sample moved by at most 0.11 mV from 1e-4 to 3e-4 (2.8, 3.19)
cm_step                 3e-4 (b)  1e-3 read 4.3 mV off at tt, near the 5 mV bound, at tt alone
modulator_dc            3e-4 (b)  for the run time (3.19); at ss_cold recon_error_mv moved 3.2 mV (3.16)
modulator_neg           3e-4 (b)  for the run time (3.19); at ss_cold recon_error_mv moved 1.9 mV (3.16)
modulator_sine          3e-4 (b)  judged at tt alone, where modulator_dc agrees within 0.01 mV (3.16)
wakeup                  1e-3      not run in the study; its windows are 50 to 100 mV wide
======================  ========  ==========================================================================

(b) with ``bypass=1``: ngspice skips the evaluation of a device whose
terminal voltages and currents moved by less than the tolerance since its
last evaluation (3.19).

modulator_dc and modulator_neg ran at 1e-4 until the clean-clone run of
3.18, and moved to 3e-4 for the run time (3.19). At ss_cold, where DONE1
is missed in about half of the integrations, their recon_error_mv is not
converged in the sense of this section: it read 3.30 and 0.13 mV
(modulator_dc) and 2.12 and 0.23 mV (modulator_neg) at 3e-4 and 1e-4, and
the 6 mV row is met at both tolerances.

2.2 First-integrator step
-------------------------

The ota1_step figures at each tolerance are given in the following table.
done_ns is 125 where a step ends without DONE.

=========  ========  =======  ===========  ===========  ==========  ===========
Corner     reltol    done_ns  residual_mv  missed_done  vg_cm (V)   Analysis (s)
=========  ========  =======  ===========  ===========  ==========  ===========
tt         1e-3      50.76    3.610        0            0.6266      136
tt         1e-4      59.74    0.457        0            0.6314      365
tt         1e-5      55.43    0.486        0            0.6305      827
ss_cold    1e-3      116.5    11.09        0            0.6160      159
ss_cold    1e-4      125      0.122        2            0.6145      551
ss_cold    1e-5      125      1.159        2            0.6162      1196
ff_hot     1e-5      39.98    0.199        0            0.6408      1083 
=========  ========  =======  ===========  ===========  ==========  ===========

At tt the residual is converged at 1e-4 within 0.03 mV of 1e-5 and meets
the 0.6 mV row, while done_ns is not: the DONE time of a single step moves
by up to 20 ns between 1e-4 and 1e-5 (49.8 and 29.3 ns in the third step),
because one comparator decision more or less adds a whole pulse and wait.
Only its maximum over the five steps happens to agree within 4.3 ns.

At ss_cold both tight runs miss DONE in the full-scale negative step (the
second) and in the last step (-0.58 V). In the second step Vg1 stays 22 to
47 mV from zero from 60 ns to the end of Phi2 (25.2 mV at 1e-4 and 22.9 mV
at 1e-5 at its end), and in the last 3 to 7 mV. This is a circuit failure,
not a numerical one. At 1e-3 the same steps ended with DONE and an 11 mV
residual, so the 1e-3 run hid the missed DONE and overstated the residual.

2.3 Finest step
---------------

The finest_step figures are given in the following table, with the charge
of the CMP_P and CMP_N pulses at mid-scale split into its sink and source
parts (fC, against the 10 ns before the pulse).

=========  ======  ========  ========  ==========  ==============  ==============  ===========
Corner     reltol  min (mV)  max (mV)  spread (%)  CMP_P sink/src  CMP_N sink/src  Analysis (s)
=========  ======  ========  ========  ==========  ==============  ==============  ===========
tt         1e-3    0.246     0.279     6.33        0.162 / 0.044   0.151 / 0.042   13
tt         1e-4    0.315     0.338     5.85        0.186 / 0.061   0.188 / 0.062   14
tt         1e-5    0.326     0.347     5.79        0.193 / 0.063   0.193 / 0.064   15
ss_cold    1e-3    0.288     0.578     7.55        see 1.17        see 1.17        16
ss_cold    1e-4    0.279     0.303     7.54        0.221 / 0.000   0.222 / 0.000   19
ss_cold    1e-5    0.282     0.304     7.49        0.223 / 0.000   0.223 / 0.000   18
ff_hot     1e-3    0.276 s   0.382 s   4.82 s                                      32 s
ff_hot     1e-5    0.368     0.387     5.03        0.148 / 0.140   0.148 / 0.140   17
=========  ======  ========  ========  ==========  ==============  ==============  ===========

Converged, the finest step meets its 0.35 mV budget at tt (0.347 mV, close
to it) and at ss_cold (0.304 mV), and misses it at ff_hot (0.387 mV). The
0.578 mV at ss_cold came from the CMP_N sink pulse at Vo1 = -0.38 V, whose
charge read 0.43 fC at 1e-3 and 0.22 fC at 1e-4.

2.4 Offset
----------

Two mismatch samples (seeds 1 and 2, ``--samples 2``, the least that
``signoff sim`` runs) of the offset bench as landed (five integrations,
whole second integrator as load) give the figures in the following table.

========  ===============  ===============  ===================
reltol    seed 1 (mV)      seed 2 (mV)      Analysis (s)
========  ===============  ===============  ===================
1e-3      -3.844           8.470            137, 120
1e-4      -1.987           7.233            382, 403
1e-5      -2.013           7.479            899, 784
========  ===============  ===============  ===================

The input_offset row judges three sigma of 30 samples, 22.3 mV against
24 mV at 1e-3, so a 1.8 mV error of one sample is as large as the margin.
The 30-sample figure was not rerun converged.

2.5 Modulator and common-mode benches
-------------------------------------

The whole-core DC runs are given in the following table. Figures at 1e-3
at ss_cold are the sign-off run's (s), which printed no DONE counts.

==============  =======  ======  ==============  ===========  ============  ===============  ===========  ===========
Bench           Corner   reltol  recon_error_mv  v2_track_mv  missed_done1  latest_done1_ns  loop_errors  Analysis (s)
==============  =======  ======  ==============  ===========  ============  ===============  ===========  ===========
modulator_dc    tt       1e-3    2.09 s          11.8 s                                      0 s          813 s
modulator_dc    tt       3e-4    1.046           5.18         0             61.1             0            818
modulator_dc    ss_cold  1e-3    11.8 s          167 s        2 s           104 s            0 s          1235 s
modulator_dc    ss_cold  3e-4    1.468           149.2        4             110.4            0            1901
modulator_dc    ss_cold  1e-4    1.951           144.9        2             113.3            0            2154
modulator_neg   ss_cold  1e-3    2.55 s          294 s        6                              0 s          1391 s
modulator_neg   ss_cold  3e-4    12.25           246.8        6             93.8             0            1948
modulator_neg   ss_cold  1e-4    9.588           248.7        6             93.9             0            2275
==============  =======  ======  ==============  ===========  ============  ===============  ===========  ===========

No run tighter than 1e-4 was made of the modulator decks, and none tighter
than 1e-5 of ota1_step, so their tightest figures are not shown converged.

power_mw of modulator_dc at tt read 0.201 mW at 1e-3 (s) and 0.200 mW at
3e-4. In the runs at 1e-4 at ss_cold DONE2 is missed in 2 of 16 phases at
+150 mV (latest 124 ns) and 5 of 16 at -300 mV (latest 105 ns).

The cm_step runs at tt are given in the following table.

=======  ======  ==========  ===========  ===========
Corner   reltol  cm_kick_mv  cm_error_mv  Analysis (s)
=======  ======  ==========  ===========  ===========
tt       1e-3    271         20.2 s       415 s
tt       3e-4    270.5       13.2         492
tt       1e-4    270.5       15.93        1178
=======  ======  ==========  ===========  ===========

modulator_sine was not run at a tighter tolerance, because at 1e-4 it would
take about 50 minutes alone.

2.6 Slice fixtures
------------------

In the slice benches the whole second integrator serves only as the first
integrator's load. benches/sampling_fixture.sp loads the first integrator
with the second's sampling network alone: its Phi2 sampling tgates on the
same enables as in integrator2, Cs2 as the same four cap_mim_m3_1 units a
side, its right-plate switches to VREFN and its Phi1 left-plate switches to
VCM. The second OTA is left out, because it is idle while Cs2 samples, and
the right plates return to VREFN in Phi1, where the second OTA holds Vg2.
The offset bench also runs three integrations in place of five (bits +1 -1
+1), with the offset read from Ci1 between the first DONE and the DONE two
cycles later, across one +1 and one -1 integration.

The checks at reltol 1e-4 are given in the following table, against the
landed benches at the same tolerance.

=============================  ===========  ===================  ===================  ===========
Run                            Corner       Full slice           Sampling network     Analysis (s)
=============================  ===========  ===================  ===================  ===========
offset, seed 1 / seed 2 (mV)   tt           -1.987 / 7.233       -2.021 / 7.195       392 / 97
ota1_step residual_mv          tt           0.457                0.475                365 / 123
ota1_step done_ns              tt           59.74                41.22                365 / 123
ota1_step residual_mv          ss_cold      0.122 (1.159 1e-5)   1.198                551 / 340
ota1_step missed_done          ss_cold      2                    2                    551 / 340
cm_step cm_error_mv            tt           15.93                12.15                1178 / 483
=============================  ===========  ===================  ===================  ===========

The offset agrees within 0.04 mV at a quarter of the time, so the offset
bench uses the sampling network. ota1_step's residual agrees, but its
done_ns differs by 18.5 ns, more than a tenth of its 110 ns limit. done_ns
scatters by as much between tolerances on the full slice, yet the check
does not clear it, so ota1_step and cm_step keep the full slice
(benches/slice_fixture.sp). The difference is not analysed. Note that the
sampling network also leaves out the second OTA's gate load on the shared
bias lines.

2.7 Run time
------------

The analysis time of each bench at its chosen tolerance is given in seconds
in the following table (study runs, five at once). Values marked e are
estimated from the ratio of the same bench's times at other tolerances.

=================  =======  ==========  ==========  ==========  ==========  ===========
Bench              reltol   tt          ss_cold     ff_hot      Total       Longest run
=================  =======  ==========  ==========  ==========  ==========  ===========
ota1_step          1e-5     827         1196        1083        3106        1196
offset (30 runs)   1e-4     97 each                             2910 e      104
finest_step        1e-5     15          18          17          50          18
cm_step            3e-4     492         725 e       450 e       1667 e      725 e
modulator_dc       1e-4     1418 e      2154        1620 e      5192 e      2154
modulator_neg      1e-4     1106 e      2275        1374 e      4755 e      2275
modulator_sine     1e-4     2880 e                              2880 e      2880 e
wakeup             1e-3     248 s       355 s       268 s       871 s       355 s
=================  =======  ==========  ==========  ==========  ==========  ===========

The estimates take the ratio of the same deck's times at 1e-3 and 1e-4 at
ss_cold (1.74 for modulator_dc, 1.64 for modulator_neg) and the ratio of
the sign-off run's times to the study's (1.65) for modulator_sine. The
total is about 21,400 s of analysis, against about 17,900 s in the sign-off
run at 1e-3, with modulator_sine at 1e-4 the longest single run, about
48 minutes alone. On 8 cores the other runs take about 45 minutes at the
sign-off run's sharing, and modulator_sine ends after about 65 minutes, so
``.ci/run`` is expected to take 65 to 70 minutes. This is an estimate, and
no whole ``signoff run`` was made at these tolerances. Each bench's
``minutes`` in the sign-off configuration covers its slowest corner at the
sign-off run's sharing with some margin.

2.8 Offset tolerance
--------------------

The offset deck was run at tt with ``signoff sim`` (schematic, drawn
comparator extracted) on the first mismatch samples at three tolerances,
two or three runs sharing the machine with five others. Samples 2 and 4 at
1e-4 ended without a figure, because their ngspice processes were stopped
from outside, so three samples have all three tolerances. The figures are
given in the following table.

======  ===============  ===============  ===============  ==================
Sample  1e-4 (mV)        3e-4 (mV)        1e-3 (mV)        Analysis (s)
======  ===============  ===============  ===============  ==================
1       -2.344           -2.450           -3.025           302 / 251 / 131
2                        -2.488           -1.383           - / 264 / 191
3       0.967            0.985            0.746            408 / 265 / 156
4                        -11.479          -11.958          - / 236 / 170
5       7.546            7.634                             371 / 179 / -
======  ===============  ===============  ===============  ==================

From 1e-4 to 3e-4 a sample moves by at most 0.11 mV, against 0.85 mV, a
tenth of the margin of the last 3-sigma figure (-15.5 mV against 24 mV). At
1e-3 samples move by up to 1.1 mV. The deck runs at 3e-4, which saves about
a third of its analysis time against 1e-4.

2.9 Whole-core decks at 1e-3
----------------------------

modulator_dc was rerun at tt at reltol 1e-3 (``signoff sim``, schematic
driver, drawn comparator extracted, eight runs sharing the machine). It read
recon_error_mv = 0.301, v2_track_mv = 12.87 and one loop error in 2010 s,
against 0.344 mV, 8.95 mV and none at 1e-4 (3.16). loop_decisions_dc would
fail at 1e-3, so no whole-core deck runs that loose, modulator_sine stays at
3e-4 and the DC decks at 1e-4. A repeat of the modulator_neg run at ss_cold
at 3e-4 gave the same 2.118 mV as in 3.16.

3. Driver, common-mode reference and switches at the corners
============================================================

The figures in this section come from scratch decks run with ``signoff sim``
on the schematic at reltol 1e-4 (cell charges and leakage at 1e-5), built
from the project's leaf cells with the kit's devices. The scratch decks are
not kept in the project. Charges are per pulse into a 0.5 pF output held at
VCM through 1 kOhm, taken over 40 ns after the pulse less the 40 ns before.

3.1 Tails of the source-switched coarse cells
---------------------------------------------

In ota1_step at ss_cold, Vg1 came within 5 mV of zero 15 ns into the
full-scale step and then moved 22 mV away over the next 20 ns, after the
level-0 pulses had ended and the amplitude had stepped down. The charge
left on the source node of a source-switched cell keeps flowing into the
output once the switch opens (note 1.11). The coarse cells of both drivers
are now switched at the drain, so the current devices stay on, their drains
sit at the rail between pulses, and the drain capacitance dumps its charge
within the pulse. The source charge of level 0 grew by about a third, and the
sources were resized to match the sinks (3.2).

3.2 Sources and sinks unbalanced, fine PMOS sources dead at ss_cold
-------------------------------------------------------------------

Cell charges of the landed pulse_driver4 at tt, ss_cold and ff_hot showed
level-0 sources delivering 49 to 63% more charge than the sinks (69.7 fC
against 46.9 fC at tt), which the CMFB can only balance by lifting the sink
bias, and the steered PMOS sources of levels 2 and 3 delivering no charge at
ss_cold (0.008 fC against 0.80 fC at tt), where the kit's PMOS threshold is
about 1 V and the steering gate at VCM leaves less than 0.72 V of Vsg. The
fine cells (levels 2 and 3 of the first driver, level 1 of the second) are
now sink-only, with the level-2 sink doubled, and each fine pulse sinks from
one output. With the drain-switched coarse cells and the replica reference
(3.3), the cell charges are:

======= ============ ============ ============ ==========
Corner  level 0 src  level 0 snk  level 1 src  level 1 snk
======= ============ ============ ============ ==========
tt      56.6 fC      63.0 fC      7.26 fC      7.78 fC
ss_cold 65.3 fC      80.2 fC      8.53 fC      8.80 fC
ff_hot  55.5 fC      58.0 fC      7.07 fC      7.25 fC
======= ============ ============ ============ ==========

These were taken with the level-0 source at W = 3.0 um, which was then
widened to 3.3 um to centre the ratio. The fine charges are 1.5 to 1.7 fC
(level 2) and 0.15 to 0.23 fC (level 3).

3.3 Common-mode reference that did not track the sinks
------------------------------------------------------

VREF_CM was the gate of the bench current's long-channel (L = 1 um) NMOS
diode, while the sinks are short-channel devices, so the sink bias that
balances the sources moved differently from VREF_CM across the corners, and
the CMFB, whose static error equals that shift, settled 70 to 80 mV high at
ff_hot (note 1.16). VREF_CM is now a replica: one level-0 source finger at
VBP into a diode of the level-0 sink's geometry over seven. With the landed
reference the level-0 source-to-sink charge ratio ran from 1.49 to 1.63 over
the corners; with the replica and the drain-switched cells it stays within
0.81 to 0.96 before the final resize.

3.4 Off-state leakage of the drain switches at ff_hot
-----------------------------------------------------

The first drain-switched cells used L = 0.15 um switches. At ff_hot the idle
pulse_driver4 then pushed 262 nA into each output (OP of the idle driver
with both outputs held at 0.9 V), because each PMOS switch holds the full
VDD - Vo across it with no series device to take it. cm_step read 98.8 mV at
ff_hot and Vg1 drifted 30 mV in the 85 ns after DONE. With L = 0.5 um
switches the leakage is 0.04 nA, and the same run reads 0.002 nA at tt.

3.5 Transmission gates off at mid-rail at ss_cold
-------------------------------------------------

A kit transmission gate (NMOS 4/0.15, PMOS 12/0.15) read 197 kOhm passing
0.9 V at ss_cold (1.7 kOhm at tt, 0.41 kOhm at ff_hot), because the NMOS and
PMOS thresholds together exceed 1.62 V at -40 C. The input sampling
switches, the DAC switches, the output reset to VCM, the second integrator's
sampling of Vo1 and the CMFB's switches all work near mid-rail. They now use
tgate_lvt (LVT NMOS 4/0.15, LVT PMOS 12/0.35), which reads 2.0 kOhm at 0.9 V,
0.47 kOhm at 0.6 V and 0.64 kOhm at 1.2 V at ss_cold, and the CMFB's
switches are LVT too. The Vg-side switches at 0.6 V stay on kit devices.

3.6 Residual at ff_hot with the extracted comparator
----------------------------------------------------

In the last ``signoff run`` (schematic with the drawn comparator extracted,
ota1_step at reltol 1e-5) ota1_step read a 0.98 mV residual at ff_hot, against
0.17 mV with the schematic comparator at reltol 1e-4. Vg1 no longer drifts
after DONE (the leakage of 3.4 is gone), and the output common mode stays at
0.87 to 0.89 V, but in the finest staircase of the second step Vg1 moves by
+0.64, -0.70, +0.88, -0.33 and -0.36 mV between 0.4 and 1.3 mV above zero,
so decisions are taken about 1 mV from zero with the ready wait of about
1 ns per comparison that the delay line gives at ff_hot. The extraction adds
274 fF of wiring, part of it on the preamp outputs, so a preamp that has not
settled within the wait is suspected. Not confirmed by a run yet. At tt and
ss_cold the same deck did not finish within its 45 minutes, with eight runs
and three crossing runs sharing the 8 cores.

With the 1.8 um ramp capacitors of 3.15 in the driver's schematic, a
clean-clone ``.ci/run`` (stopped later for time, 3.18) read a 0.560 mV
residual and DONE1 at 43.6 ns at ff_hot with ota1_step at 1e-5, against
0.896 mV with the 1 um capacitors. The new one-shots make every level about
3 to 5% smaller on the schematic. The residual now meets the 0.6 mV row,
with little room, and the suspected late decision was not examined further.
The scratch changes prepared for it (a longer ready wait in ota_control4
and a 1.5 times larger preamp bias) were not run.

3.7 Second output common mode low at wake-up
---------------------------------------------

The wakeup run of the same ``signoff run`` read vo2_cm_v = 0.784 V at tt and
0.800 V at ff_hot (0.836 V at ss_cold), against the 0.8 V lower bound of
wake_cm_second, which the landed circuits met (0.838 V at tt). A wakeup run
with the level-0 sink of pulse_driver2 at W = 1.0 um (signoff sim,
schematic, reltol 1e-3, not kept) read 0.787 V at tt and 0.823 V at ff_hot,
so the level-0 balance is not the main cause.

A wakeup run at tt that recorded the second integrator's outputs and
VBN_CM showed the common mode falling from 0.88 to 0.785 V within the first
integration after the reset release, with VBN_CM following it 0.109 V lower
through the sense capacitors. The second staircase has two levels, and the
level-1 cell, which sank from one output only, walked the level-0
overshoot with ten or more pulses. A cell-charge deck (outputs held at VCM
through 1 kOhm on 0.5 pF, sink bias at VREF_CM, reltol 1e-5, scratch deck
not kept) gives the charges in the following table.

=======  =========  =========  =========  ===========  ===========  ===========  ===========
Corner   l0 sink    l0 source  l1 sink    l1 src 0.42  l1 src 0.7   l1 sink      l1 src
                                          / 0.5        / 0.5        half         0.42 / 1.5
=======  =========  =========  =========  ===========  ===========  ===========  ===========
tt       10.66 fC   10.84 fC   2.08 fC    2.17 fC      3.02 fC      1.21 fC      1.11 fC
ss_cold  12.36 fC   12.46 fC   2.02 fC    2.52 fC      3.60 fC      1.29 fC      1.33 fC
ff_hot   10.02 fC   10.71 fC   1.98 fC    2.16 fC      2.91 fC      1.14 fC      1.10 fC
=======  =========  =========  =========  ===========  ===========  ===========  ===========

A drain-switched PMOS source (W = 0.42 um) at VBP with a PMOS drain switch
of the same size was first added to the level-1 cell, into the other output.
At L = 0.5 um it matched the sink (l1 src 0.42 / 0.5 above), and a 0.7 um
source delivered 40% more, because about 0.9 fC of each pulse comes from
the drain capacitance. With it the wakeup runs (signoff sim, schematic,
reltol 1e-3) read vo2_cm_v = 0.863, 0.884 and 0.858 V at tt, ss_cold and
ff_hot. The level-1 differential step doubled, though, and modulator_dc
(reltol 3e-4) read v2_track_mv = 17.4 mV at tt and 13.8 mV at ss_cold, and
modulator_neg 26.4 mV at ss_cold, against about 5 mV before and the 30 mV
rows.

The kept cell halves the steered sink (W = 0.42, L = 1.2 um, 1.3 uA) and
lengthens the source to L = 1.5 um (the last two columns), so the
differential step returns to about 2.3 fC and the source stays within 8%
of the sink. The wakeup runs then read vo2_cm_v = 0.854, 0.875 and 0.847 V
at tt, ss_cold and ff_hot. The change was reviewed (design review, section
4).

3.8 Run time of the converged benches
-------------------------------------

In the ``.ci/run`` of the previous landing (clean clone, empty HOME) the spec
check of signoff/dolstep.toml took 6258 s, with modulator_sine at reltol
1e-4 the longest run (4700 s of analysis), and the fault reruns came after
it. ota1_step at tt and ss_cold (45 minute limit) and modulator_dc at
ss_cold (70 minutes) were stopped, the last for memory (3.12), so
loop_decisions_dc had no figure at ss_cold.

With the decks saving only their own vectors, modulator_sine at 3e-4 (3.16)
and ota1_step at 1e-4, a clean-clone ``.ci/run`` took 72 minutes from start
to end, of which 4254 s was the spec check of signoff/dolstep.toml. Its
analysis times are given in seconds in the following table, with eight runs
sharing the 8 cores.

==================  ======  ======  ========  ======
Bench               reltol  tt      ss_cold   ff_hot
==================  ======  ======  ========  ======
ota1_step           1e-4    1138    1196      793
offset (30 runs)    1e-4    5615                        
cm_step             3e-4    838     915       621
modulator_dc        1e-4    3178    3242      1806
modulator_neg       1e-4    2846    3059      1370
modulator_sine      3e-4    3050
wakeup              1e-3    260     254       182
finest_step         1e-5    13      12        12
==================  ======  ======  ========  ======

The 30 offset runs took at most 259 s each. The analysis adds up to about 34,400 s, or 72 minutes of the 8 cores, so
the run is bound by the total and not by its longest run (3242 s). ota1_step
has since gone back to 1e-5 (3.13), which adds about 3000 s. The 30 minutes
aimed at would need about a third of this analysis, so the whole-core decks
would have to be shorter than the rows' 16 cycles allow.

3.9 Offset fixture loaded with the wrong switches
-------------------------------------------------

The offset bench's sampling fixture, which stands for the second integrator's
sampling network, kept kit transmission gates on its Vo1 and VCM paths after
integrator2 moved those paths to tgate_lvt (3.5). The input_offset figure of
the last sign-off run (15.7 mV at 3 sigma of 30 samples) was taken with that
fixture. The fixture now uses tgate_lvt where integrator2 does. Its rerun (signoff sim
of the offset bench at tt, 30 fixed-seed samples, extracted comparator) reads
mean -1.3 mV, sigma 4.73 mV and a 3-sigma bound of 15.5 mV.

3.10 Drawn comparator offset from uneven wiring
-----------------------------------------------

The first drawing of the comparator read -3.79 mV of systematic offset at tt
in its own bench (signoff run of signoff/comparator.toml, extracted), against
about 0 mV for the schematic. The preamp outputs and the latch nodes had
unequal coupling (PRP carried 2.2 fF more than PRN, XN 0.7 fF more than XP).
The metal2 tracks and metal3 lanes are now mirrored about the centre line,
each paired track has the same neighbours as its twin, and nets with no twin
get a lane on each side. The extracted offset is -0.050, -0.047 and -0.057 mV
at tt, ss_cold and ff_hot, converged at reltol 1e-5 (the 1e-6 runs at tt and
ss_cold moved it by at most 0.0003 mV). The remaining margin rests on routing
detail found by trial.

3.11 Comparator offset bench undecided at ss_cold
-------------------------------------------------

With a 5 ns comparison period, 13 of 16 bisection steps of the comparator
offset bench ended undecided at ss_cold, because the latch had not finished
regenerating a small input when the output was read. The period is now 6 ns
with EN_LTC high for about 2.6 ns, and at most the last step next to the trip
point is undecided.

3.12 Runs killed for memory
---------------------------

In the last ``.ci/run`` modulator_dc at ss_cold ended with exit code -9 and
modulator_sine ran past its 80 minutes. No deck had a ``.save`` line, so
every run kept every node and branch of the core at every time point. An
ota1_step run at tt (signoff sim, reltol 1e-4) grew to 1.89 GB and took
880 s of analysis, against 0.89 GB and 778 s with a ``.save`` of the six
nodes its figures read, and the whole-core runs grow several times further,
so eight of them exhaust the 23 GB of the machine. Every deck now saves only
the nodes and currents its figures use, and the figures are unchanged
(finest_step at tt reads 0.2294 and 0.2454 mV as before).

3.13 First-integrator DONE time at ss_cold (open)
-------------------------------------------------

ota1_step on the current circuits (signoff sim, schematic with the drawn
comparator extracted, ``.save`` decks) gives the figures in the following
table.

=========  ======  =======  ===========  ===========  ============
Corner     reltol  done_ns  residual_mv  missed_done  Analysis (s)
=========  ======  =======  ===========  ===========  ============
tt         1e-4    100.15   0.480        0            778
tt         1e-5    96.76    0.456        0            1805
ss_cold    1e-4    122.31   0.276        0            825
ss_cold    1e-5    125      0.254        2            2044
ff_hot     1e-4    41.75    0.498        0            444
ff_hot     1e-5    43.67    0.896        0            1406
=========  ======  =======  ===========  ===========  ============

From 1e-4 to 1e-5 the residual moves by at most 0.024 mV and done_ns by
3.4 ns at tt, and at ss_cold both tolerances miss the 110 ns row. At ff_hot
the residual read 0.498 mV at 1e-4, and 0.896 mV at 1e-5 with the same deck
(0.98 mV in the last ``signoff run``), so the 1e-4 figure is not converged
there and would pass a row that the converged figure misses. The deck stays
at 1e-5, and ota1_residual stays open at ff_hot (3.6).

These runs were made before the change of the pulse_driver2 level-1 cell
(3.7), which loads the first integrator through the second in the slice
fixture. With the current circuits the clean-clone run of 3.8 (reltol 1e-4)
read done_ns = 81.1, 116.6 and 47.7 ns and residual_mv = 0.397, 0.290 and
0.891 mV at tt, ss_cold and ff_hot, and the last clean-clone run at 1e-5
read 88.7 ns, 125 ns (three of five steps without DONE) and 43.7 ns, and
0.399, 0.259 and 0.896 mV, so ff_hot misses the residual row at both
tolerances.

A run at ss_cold that recorded the comparator outputs and amplitude codes
(reltol 1e-4, preamp bias doubled as below) shows the cause. Each
comparison takes 3.7 to 4.0 ns. After each zero crossing the level that
crossed overshoots by one step, and the next level, eight to nine times
finer, walks back with up to nine pulses: one level-0 pulse of about 160 mV
past zero, eight level-1 pulses of 17.6 mV, ten level-2 pulses of 1.7 mV and
eight level-3 pulses of 0.21 mV, about 32 comparisons or 120 ns. A
decision of the wrong sign at Vg1 = +0.11 mV (preamp output -2.9 mV) added
the last eight. Meeting 110 ns at ss_cold needs fewer comparisons per level
(more levels at smaller ratios) or a shorter comparison, which is a change of
the staircase and its controller.

The attempts on this row are recorded as follows.

1. Drain-switched coarse cells, sink-only fine cells and the replica
   reference (3.1 to 3.3): 104.1 ns at ss_cold with the schematic
   comparator at 1e-4, 122.3 ns with the drawn comparator.
2. A faster preamp with a halved level 0 (1.12), at 1e-3 only, not kept.
3. The preamp tail bias doubled (bias cell, pre_leg W = 3.4 um for 1.7 um,
   scratch netlist, not kept): done_ns 74.8 ns at tt with a 0.563 mV
   residual (against 100.2 ns and 0.480 mV), and at ss_cold one step of five
   still without DONE (125 ns) and a 0.358 mV residual. The residual at tt
   moved toward its 0.6 mV limit, and ss_cold still missed, so the bias
   was left as it was.

3.14 Planted circuit fault moved to the bias block
--------------------------------------------------

The planted fault with minimum Vg-side switches in the first integrator was
aimed at ota1_done_time, which misses at ss_cold without the fault (3.13),
so it could not show a row that passes without it. It was removed. The
planted circuit fault is now a slip in the bias block, which stays
schematic: the replica sink diode drawn ten times too wide (W = 9.6 um for
0.96 um). VREF_CM falls, the fine sinks of pulse_driver4 starve, and
finest_step at tt reads a smallest step of 0.053 mV against the 0.1 mV row
(signoff sim with the patched netlist), in a bench of about 15 s.

3.15 Drawn pulse_driver4 (open)
-------------------------------

pulse_driver4 is drawn by layout/pulse_driver4.tcl (2761 um2, DRC clean, LVS
match in ``signoff run signoff/pulse_driver4.toml``). Extracted, with the
bias cell on its schematic, its finest step grew by 25 to 70% against the
schematic in the first drawing: 0.290 to 0.337 mV at tt, 0.413 to 0.451 mV
at ss_cold and 0.267 to 0.322 mV at ff_hot, against 0.229 to 0.245, 0.294
to 0.317 and 0.179 to 0.191 mV.

The finest step of the drawn pulse_driver4 is set by the pulse width of its
one-shots, and the pulse width follows the wiring on the ramp nodes, because
each ramp capacitor is a MIM of only 1 um2. The finest-step bench was rerun
at tt with the wiring capacitance of chosen nets removed from the extracted
driver of the first drawing, and the smallest step moved as in the table
below.

=====================================  ==================
Wiring removed                         Smallest step (mV)
=====================================  ==================
none                                   0.290
all                                    0.223
ramp_p and ramp_n                      0.057
ramp_b_p and ramp_b_n                  0.198
snk_p3 and snk_n3                      0.286
level-3 gate drivers (gsnk_*_p3/n3)    0.511
=====================================  ==================

The level-3 internal nodes hardly matter, and the steering gate nets slow
the level-3 cell and make the step smaller, so a tighter fine cell would
raise the step. Coupling from ramp to delay_in and ramp_b counts several
times over, because those nets swing against the ramp while it charges.

The drawing therefore centres each ramp capacitor over its own one-shot,
stacks the N and P halves of each one-shot, and gives the lanes of the
one-shot loops their slots first, with empty slots beside the ramp, ramp_b,
delay_in and reset lanes. No ramp strip sits beside a delay_in or ramp_b
strip. The ramp nodes now carry 7.4 and 6.7 fF (9.5 and 8.8 fF before).
The results of the sign-off run of the drawn driver, with the schematic
bias cell, are given in the next table.

=========  ==================  =================  ==========
Corner     Smallest step (mV)  Largest step (mV)  Spread (%)
=========  ==================  =================  ==========
tt         0.277               0.305              7.5
ss_cold    0.381               0.431              8.9
ff_hot     0.251               0.290              6.4
=========  ==================  =================  ==========

The largest step at ss_cold is still above the 0.35 mV bound. Scaling the
ramp wiring of the first drawing to one half gave 0.246 to 0.292 mV at
ss_cold and 0.161 to 0.188 mV at ff_hot, so about 4.5 fF on each ramp node
would meet the bound with margin at both ends. The remaining ramp wiring is
mostly inside the one-shot rows (the m3 lane through both rows and the
couplings to delay_in, ramp_b and reset), which this channel router cannot
shorten further.

With the largest step above 0.35 mV at ss_cold the drawn driver would miss
the finest_step_size row, so signoff/dolstep.toml still simulates the
driver's schematic, and the drawn cell is not yet put back into the
benches. A larger ramp capacitor in the schematic would make the pulse
width depend less on wiring.

The ramp capacitors were then enlarged, with the starve devices MPSTVP and
MPSTVN widened in proportion to keep the pulse width, and MPRMPP and MPRMPN
widened from 0.42 to 0.84 um because at 0.42 um they raised the ss_cold step
by 3%. Each size was run on the schematic (``signoff sim signoff/dolstep.toml
finest_step``, the 2 and 3 um sizes set in the netlist of the driver) and
drawn and extracted (``signoff run signoff/pulse_driver4.toml``, schematic
bias). The figures are given in the following table, as smallest to largest
step in mV, with the largest spread of the three corners and the wiring
capacitance of ramp_p and ramp_n read from the extracted netlist.

=============  ========  =========  =============  =============  =============  ==========  ===========
Ramp MIM       MPSTV W   View       tt             ss_cold        ff_hot         Spread (%)  Wiring (fF)
=============  ========  =========  =============  =============  =============  ==========  ===========
1 x 1 um       2 um      schematic  0.229 - 0.245  0.294 - 0.317  0.179 - 0.191  7.6
1 x 1 um       2 um      extracted  0.277 - 0.305  0.381 - 0.431  0.251 - 0.290  8.9         7.4 / 6.7
1.8 x 1.8 um   4.5 um    schematic  0.223 - 0.238  0.291 - 0.315  0.169 - 0.181  7.6
1.8 x 1.8 um   4.5 um    extracted  0.181 - 0.195  0.232 - 0.282  0.157 - 0.178  9.0         6.6 / 7.7
2 x 2 um       5.2 um    schematic  0.224 - 0.239  0.295 - 0.318  0.170 - 0.181  7.6
2 x 2 um       5.2 um    extracted  0.178 - 0.195  0.238 - 0.278  0.150 - 0.177  8.9         6.6 / 7.8
3 x 3 um       10 um     schematic  0.226 - 0.241  0.303 - 0.328  0.171 - 0.182  7.7
3 x 3 um       10 um     extracted  0.138 - 0.157  0.191 - 0.226  0.107 - 0.129  9.0         7.3 / 8.1
=============  ========  =========  =============  =============  =============  ==========  ===========

The 1.8 um capacitors with a 4.5 um starve device (drawn as two fingers of
2.25 um) are kept. They meet 0.15 to 0.32 mV in both views at every corner,
with the smallest extracted step at ff_hot 4% above 0.15 mV and the largest
schematic step at ss_cold 2% below 0.32 mV. The 2 um size misses 0.15 mV at
ff_hot (0.1498 mV). The drawn driver takes 2693 um2.

The larger capacitors did not make the extracted step follow the schematic.
The schematic step carries charge from the overshoot of the level-3 steering
gates (gsnk_out_p3 reaches 1.16 V against a 0.9 V VCM), which the 6 to 7 fF
of wiring on those gates removes in the drawn cell. That loss is
multiplicative, so that the extracted step of the 3 um capacitors reads 0.62
times the schematic one, and without the wiring of gsnk_out_p3 and
gsnk_out_n3 it reads 0.376 mV at tt. With the 3 um capacitors the extracted
steps span a ratio of 2.1 from ss_cold to ff_hot, so no starve current puts
both views between 0.15 and 0.32 mV. The 1.8 um size is where the ramp
wiring offsets this loss. Its pulse width still follows the ramp wiring,
because removing that wiring from the extracted driver at tt lowers the
smallest step from 0.181 to 0.063 mV. A stronger pull-up of the level-3
steering gates would let a larger ramp capacitor be used.

The driver now has a testbench of its own (benches/finest_step_driver.sp),
in which ideal sources hold VBP and VREF_CM where the bias cell settles in
finest_step at each corner. The extracted driver meets both finest-step rows
in ``signoff run signoff/pulse_driver4.toml``, with the figures given in the
following table.

=========  ==================  =================  ==========
Corner     Smallest step (mV)  Largest step (mV)  Spread (%)
=========  ==================  =================  ==========
tt         0.181               0.195              7.5
ss_cold    0.244               0.282              8.9
ff_hot     0.157               0.177              6.5
=========  ==================  =================  ==========

Every figure is within 0.5% of finest_step with the schematic bias cell,
except the smallest step at ss_cold (0.244 against 0.232 mV). In scratch
``signoff sim`` runs of both decks at ss_cold on the extracted driver, the
CMP_N pulse puts 9.9 aC (0.013 mV at Vg1) on OUTP from ideal sources and none
with the bias cell, at reltol 1e-5 and 1e-6 alike. Neither a VBP source
referred to VDD nor 20 kOhm in series with both sources removes the
difference, which therefore comes from the bias cell's own response to the
pulse.

With the drawn driver extracted in signoff/dolstep.toml as well, finest_step
met its three rows (``signoff sim``, 0.156 to 0.282 mV, spread up to 8.98%),
but ota1_step at reltol 1e-4 (``signoff sim``, comparator and driver both
extracted) read DONE1 at 111.0 ns with a 1.129 mV residual at ff_hot,
against 41.8 ns and 0.498 mV with the driver's schematic, and at ss_cold one
step ended without DONE1, so that the post step stopped and gave no figure.
The extracted finest step is about a fifth smaller than the schematic one,
and the coarse levels share the same one-shots, so more pulses are needed
per step, but that alone does not account for a DONE time nearly three
times as long.

The step of each level was then measured with a scratch copy of
benches/finest_step_driver.sp in which the three drivers fire levels 0, 1
and 2 with both outputs at VCM (``signoff sim signoff/pulse_driver4.toml``,
extracted and with ``--schematic``, reltol 1e-5). The steps referred to Vg1,
CMP_P and CMP_N pulses averaged, are given in the following table.

=========  ==========  ================  ================  ================
Corner     View        Level 0 (mV)      Level 1 (mV)      Level 2 (mV)
=========  ==========  ================  ================  ================
tt         schematic   150.4             18.28             2.03
tt         extracted   323.0             46.34             3.16
ss_cold    schematic   191.6             22.13             2.24
ss_cold    extracted   382.7             49.54             2.48
ff_hot     schematic   136.9             16.60             1.75
ff_hot     extracted   314.2             46.71             3.35
=========  ==========  ================  ================  ================

The drawn coarse cells deliver two to two and a half times their schematic
charge, while the finest level delivers about 0.8 times. The step ratio
between levels 1 and 2 grows from about 9 to 14 to 20, and between levels 2
and 3 from about 9 to 10 to 20, so after each zero crossing the next level walks
back with up to twice as many pulses, which matches the longer DONE times.
The drain-switched coarse cells leave their drain nodes at the rail between
pulses and dump that node's charge into the output with each pulse (3.1),
so wiring on the nodes between each current device and its drain switch is
the likely cause. This was not confirmed by removing that wiring from the
extracted netlist. Abutting each current device and its switch so that
they share a diffusion, or scaling the coarse cells for the drawn charge,
would be the next steps. The whole-core benches therefore keep the driver's
schematic, and the drawn driver is signed off alone.

Each level was then fired alone, one driver for each level with both
outputs held at VCM through 1 kOhm and 0.5 pF, in a scratch testbench run
with ``signoff sim signoff/pulse_driver4.toml`` at tt and reltol 1e-5. The
wiring capacitance of chosen nets was removed from a copy of the extracted
netlist, as for the ramp nodes above, and the deck was rerun in ngspice.
The steps referred to Vg1 (CMP_P and CMP_N pulses averaged) and the width
of fire_p at half supply are given in the following table for the drawing
before the change below.

================================  ========  ========  ========  ========  ===========
Netlist                           Level 0   Level 1   Level 2   Level 3   fire_p
                                  (mV)      (mV)      (mV)      (mV)      (ns)
================================  ========  ========  ========  ========  ===========
schematic                         150.4     18.28     2.02      0.230     0.76
extracted                         323.0     46.34     3.16      0.188     1.55
extracted, no wiring              142.9     17.38     1.91      0.217     0.71
no ramp_p, ramp_n (14 fF)         209.6     32.59     1.41      0.073     0.99
no other one-shot nets (79 fF)    194.1     30.78     1.11      0.055     0.92
no src and snk of levels 0, 1     311.3     37.66     3.20      0.195     1.55
no on and on_b of levels 0, 1     325.7     46.54     3.18      0.189     1.55
no fire and mid_sel nets          322.6     46.14     3.13      0.178     1.54
================================  ========  ========  ========  ========  ===========

The coarse excess comes from the pulse width. The wiring of the one-shots
doubles the width of fire_p, and a drain-switched cell delivers charge in
proportion to it. The finest level meets its rows only because this longer
pulse offsets the loss to the wiring of its steering gates, so a drawing
that brought the pulse back to its schematic width would leave level 3 near
0.07 mV. The coarse charge can follow the schematic only after a schematic
change, such as a ramp capacitor large against its wiring together with a
stronger drive of the level-3 steering gates. The schematic was left
unchanged. The switch gates and the fire and select nets hardly matter.

The internal nodes of level 1 are the part that the drawing can remove.
Their 5.3 to 6.8 fF of wiring raised level 1 by a fifth. In a second
drawing each level-1 current unit was placed in the row of its drain switch
(P units in the P current-source row, N units in the N select row), with its
switch beside it and dummies at both ends, and the node between them became
a short metal1 strap under the row. The four nodes then carried 0.5 to 0.9
fF, and the driver took 2948 um2 against 2693 um2. Level 0 kept its channel
wiring, because its units are interdigitated with those of the other side
and its nodes account for 4% of its step.

That drawing passed ``signoff run signoff/pulse_driver4.toml`` (extracted)
with the finest steps of the following table.

=========  ==================  =================  ==========
Corner     Smallest step (mV)  Largest step (mV)  Spread (%)
=========  ==================  =================  ==========
tt         0.160               0.201              7.6
ss_cold    0.227               0.294              9.0
ff_hot     0.141               0.172              6.6
=========  ==================  =================  ==========

The CMP_N step of level 3 moved with the rerouting (0.188 to 0.167 mV at tt
in the testbench above), which lowered the smallest step at tt and ff_hot.
The same testbench at every corner gave the steps of the following table
for that drawing (``signoff sim``, extracted and with ``--schematic``,
reltol 1e-5). Each driver has its own kit inverter on CMP_P and CMP_N here,
because at ss_cold one inverter driving four extracted drivers with the 0.6
ns pulse fired none of the CMP_N one-shots.

=========  ==========  ========  ========  ========  ========  ===========
Corner     View        Level 0   Level 1   Level 2   Level 3   fire_p
                       (mV)      (mV)      (mV)      (mV)      (ns)
=========  ==========  ========  ========  ========  ========  ===========
tt         schematic   150.5     18.28     2.03      0.231     0.76
tt         extracted   322.8     38.08     3.22      0.182     1.56
ss_cold    schematic   191.6     22.13     2.23      0.303     1.28
ss_cold    extracted   380.7     42.86     2.57      0.258     2.43
ff_hot     schematic   136.8     16.58     1.75      0.175     0.54
ff_hot     extracted   313.7     37.41     3.37      0.157     1.19
=========  ==========  ========  ========  ========  ========  ===========

Level 1 read 2.1, 1.9 and 2.3 times its schematic step at tt, ss_cold and
ff_hot (2.5, 2.2 and 2.8 times before), which is the ratio of the pulse
widths. Level 0 was unchanged. With VBN_CM 45 mV below VREF_CM (3.20) the
smallest finest step of that drawing read 0.102 mV at ff_hot, against 0.114
mV for the first drawing, so the second drawing was not kept. The level-1
change gains a fifth of one level's excess, while the pulse width, which
sets the rest, must be settled in the schematic first. The whole-core
benches keep the driver's schematic until then.

3.16 Tolerance of the whole-core decks
--------------------------------------

The whole-core decks were run with the current circuits at 3e-4 (signoff
sim, one bench at one corner, eight runs sharing the machine) and at 1e-4
(the clean-clone ``.ci/run`` of 3.8). The figures are given in the
following table.

=============  =======  ======  ==============  ===========  ===========  ============
Bench          Corner   reltol  recon_error_mv  v2_track_mv  loop_errors  Analysis (s)
=============  =======  ======  ==============  ===========  ===========  ============
modulator_dc   tt       3e-4    0.341           7.97         0            1868
modulator_dc   tt       1e-4    0.344           8.95         0            3178
modulator_dc   ss_cold  3e-4    3.300           7.59         0            2051
modulator_dc   ss_cold  1e-4    0.132           6.10         0            3242
modulator_neg  ss_cold  3e-4    2.118           6.97         0            1738
modulator_neg  ss_cold  1e-4    0.232           11.20        0            3059
=============  =======  ======  ==============  ===========  ===========  ============

At ss_cold, where DONE1 is missed in four of sixteen integrations at 1e-4,
recon_error_mv moves by 3.2 and 1.9 mV between the two tolerances, over a
tenth of its 6 mV limit, so modulator_dc and modulator_neg stay at 1e-4. At
tt modulator_dc agrees within 0.003 mV and 1.0 mV, within a tenth of the
margins, and modulator_sine, whose row is judged at tt alone, runs at 3e-4
(window_error_mv 0.412 mV in the run of 3.8).


3.17 Wake-up at the crossings with the final level-1 cell
---------------------------------------------------------

The wakeup bench was run at the three crossing corners of
crossings/crossings.toml (``signoff sim``, with the drawn comparator and
pulse_driver4 both extracted, three runs sharing the machine with five
others). Wake-up does not depend on the driver's pulses, because the drivers
are idle until the reset is released. The figures are given in the
following table.

========================  ============  ============  ============  ==========  ============
Crossing                  vo1_cm (V)    vo2_cm (V)    vg1_cm (V)    pd (uA)     Analysis (s)
========================  ============  ============  ============  ==========  ============
ff, 1.62 V, 125 C, low    0.882         0.863         0.623         4.63        514
ss, 1.62 V, -40 C, low    0.845         0.878         0.579         0.066       718
ff, 1.98 V, 125 C, high   0.894         0.848         0.622         8.67        538
========================  ============  ============  ============  ==========  ============

Every figure meets its row (0.8 to 1.0 V, 0.55 to 0.65 V and 10 uA). The
runs took up to 718 s with eight runs on the machine, above the 10 minute
limit that the bench had, which is now 20 minutes. ota1_step and cm_step
were not run at the crossings with the current circuits.

3.18 Run time on a slower machine
---------------------------------

On the day of this landing the machine ran the same decks about twice as
slowly as before. finest_step at tt (``signoff sim``, schematic), from the earlier landing's
netlists, took 26 s alone, against 13 to 15 s with five to eight runs sharing the
machine earlier. A clean-clone ``.ci/run`` was stopped after 55 minutes,
when ota1_step at ff_hot had taken 2508 s (939 s in the run of 3.8) and
every other first run was still going. The new one-shots of 3.15 account for
part of it, because finest_step at tt took 70 s with them against 56 s with
the earlier ones, both runs sharing the machine.

Two changes follow. ``signoff run`` starts runs in the order of the rows
and hands out as many run slots as it is given cores, so with eight slots
the slow sine, the tenth run and the longest, waited for two runs to end
before it started, and its end set the length of the whole check. ``.ci/run``
now gives the whole core ten slots, so that the sine starts at once and the
eight cores are shared among ten runs for its first hour. The bench limits
in signoff/dolstep.toml were raised, because a run stopped at its limit
gives no figure and fails its rows. The limits stop runs, and judge no
figure.

A clean-clone ``.ci/run`` with the ten slots (schematic, drawn comparator
extracted, driver schematic) was then started at 02:43 on the slow machine. The analysis times of its runs are given in seconds in the
following table, with ten runs sharing the 8 cores.

=================  =======  ======  ========  ======
Bench              reltol   tt      ss_cold   ff_hot
=================  =======  ======  ========  ======
ota1_step          1e-5     4723    5808      2862
modulator_dc       1e-4     6857    7240      3734
modulator_neg      1e-4     6310    6938      3776
modulator_sine     3e-4     7485
offset (each)      3e-4     (a)
finest_step        1e-5     75      59        63
wakeup             1e-3     831     818       551
=================  =======  ======  ========  ======

modulator_dc at ss_cold ended about two minutes before the 130 minute limit
that the deck had in that run, and ota1_step at ss_cold about two minutes
before its 100 minutes. The limits are now 180 minutes for the DC decks,
200 for the sine and 150 for ota1_step. cm_step ended last (1955, 2175
and 1293 s), and the run ended after 143 minutes, green, with SIGNOFF PASS
for both drawn cells and SIGNOFF OPEN for the whole core. On this machine
speed the whole check needs more than the two hours that CI allows.

(a) 253 to 464 s for each of the 30 samples.

3.19 Where the run time goes, and what was changed for it
---------------------------------------------------------

The clean-clone run of 3.18 took 143 minutes, and the next one did not end
within the two hours that CI allows. On the slow machine one run of
modulator_dc at ss_cold at 1e-4 took 7240 s with ten runs sharing the
cores, so no schedule fits the whole-core decks at that tolerance.

modulator_dc was cut short after the reset and three integrations
(``.tran`` to 1.35 us, tt, reltol 1e-4, schematic with the drawn comparator
extracted, ``signoff sim`` from a scratch copy, ``rusage all``). The run
alone took 879 s of analysis: 22,973 time points of which 6,867 were
rejected, 108,570 Newton iterations and 7,595 equations. Loading the
devices took 655 s, factoring 119 s and solving 29 s. The same deck cut
after the reset alone (0.56 us) took 33 s, so one integration of the whole
core costs about 270 s of one core at 1e-4. The whole core has 1,281
transistors, of which 736 are in the kit's standard cells of ota_control4
(384), ota_control2 (256) and clockgen (96), and each kit transistor brings
its body-resistor network (rbodymod = 1 in the kit's models), which adds
internal nodes.

The solver settings were compared on the same cut deck, two or three runs
sharing the machine. The figures are given in the following table.

======================  ============  ===========  ==========  ============
Setting                 Time points   Rejected     Iterations  Analysis (s)
======================  ============  ===========  ==========  ============
default (alone)         22,973        6,867        108,570     879
method=gear             35,894        11,329       153,472     1064
itl4=40                 22,973        6,867        108,570     807
bypass=1                22,687        6,788        108,519     784
bypass=1, itl4=40       22,687        6,788        108,519     680
======================  ============  ===========  ==========  ============

Gear integration takes more steps. itl4=40 changes no iteration count, so
the rejected points are rejected for their truncation error, not for a
Newton loop that failed. Device bypass saves about 16% with two runs
sharing the machine (807 s against 680 s). With bypass, Vo1 at the three
DONE1 edges moved by -0.033, +0.224 and +0.035 mV, and Vg1 at DONE1 read
-0.492, -0.009 and -0.081 mV against -0.506, -0.278 and -0.157 mV, which
is of the size of the difference between 3e-4 and 1e-4 at tt (3.16) and
two orders below the margins of the whole-core rows. ota1_step and
finest_step, whose residual and finest step have margins of tens of
microvolts, keep their decks without bypass.

finest_step at tt took 39.5 s alone and 50.1 to 57.0 s with eight copies
at once, so eight runs sharing the 8 cores go about 1.4 times slower than
one alone, and the machine does the work of about 5.8 runs alone.

The following changes were made for the run time, each within its row's
definition.

1. modulator_dc and modulator_neg run at 3e-4 with device bypass
   (2.1). At tt and ff_hot the rows have margins over ten times the moves
   measured in 3.16; at ss_cold the reconstruction is not converged (2.1).
2. modulator_sine runs 18 integrations in place of 32, with bypass. Its
   row is the worst 16-cycle window, which is now taken over three windows
   in place of seventeen. The sine starts at its zero crossing, where it
   moves fastest, so the windows kept are those of the steepest input.
3. offset and cm_step keep 3e-4 and add bypass.

The whole analysis is estimated at about 31,000 s of one core on this
machine's present speed, or 90 to 100 minutes of the 8 cores, above the 75
minutes allowed (signoff/pending, ci_time). ota1_step at ss_cold at 1e-5,
about 3,400 s alone, is the longest single run.

A clean-clone ``.ci/run`` with these changes started at 08:08 and ended
after 106 minutes. ota1_step at ss_cold ended after about 95 minutes, and
cm_step, which ``signoff run`` starts last, ended last. The whole-core
figures of that run are given in the following table, with the previous
run's figures (1e-4, no bypass, sine over 32 integrations) in parentheses.

==============  =======  ==============  ============  ===========  ============
Bench           Corner   recon_error_mv  v2_track_mv   loop_errors  Analysis (s)
==============  =======  ==============  ============  ===========  ============
modulator_dc    tt       0.393 (0.33)    9.37 (8.9)    0            3720
modulator_dc    ss_cold  2.940 (0.57)    7.55 (8.5)    0            4070
modulator_dc    ff_hot   0.323 (0.09)    5.90 (5.1)    0            2315
modulator_neg   tt       0.021 (0.03)    10.97 (11.8)  0            3363
modulator_neg   ss_cold  0.048 (1.24)    8.90 (7.5)    0            3612
modulator_neg   ff_hot   0.154 (0.34)    10.04 (5.9)   0            2164
==============  =======  ==============  ============  ===========  ============

modulator_sine read a window error of 0.313 mV (0.39 mV over 32
integrations) with no DONE1 missed, in 3987 s. Every move is within a tenth
of the margins of the 6 mV and 30 mV rows except two. recon_error_mv at
ss_cold moved by 2.4 mV, where DONE1 was missed in 7 of 16 integrations
(2.1), and v2_track_mv of modulator_neg at ff_hot moved from 5.9 to 10.0
mV, against a 30 mV limit. Both rows are met in both runs. ota1_step is unchanged and gave
the same figures as before at tt and ff_hot to the last digit (82.846 and
43.592 ns, 0.520 and 0.560 mV).

That run failed two rows, and both were mended without a change of limit.
main_dc_every_corner read 0.154 mV at most, which ``signoff run`` took for a
figure printed without its unit prefix, so modulator_neg and modulator_dc
now list recon_error_mv as printed in mV. In input_offset, sample 23 missed
DONE1 in its third integration with bypass (DONE1 after 71 and 94 ns in the
first two, and Vg1 at -1.46 mV when PH2 fell in the third), so its post
gave no figure. The offset deck is back to 3e-4 without bypass, with which
all 30 samples reached DONE1 in the run of 3.18. The miss shows that a
mismatch sample at tt can take longer than the 125 ns phase, which the
ota1_done_time row does not see, because it is judged at the nominal
corners alone.

3.20 Finest step with VBN_CM off its value (review case T3)
-----------------------------------------------------------

The fine sinks of pulse_driver4 take their gate from VBN_CM, the common-mode
loop's actuator, so the finest step follows any shift of VBN_CM. The
driver's own testbench (benches/finest_step_driver.sp) now takes a shift of
VBN_CM from VREF_CM, and two rows of signoff/pulse_driver4.toml run it 45 mV
either side. The drawn driver was run extracted (``signoff sim
signoff/pulse_driver4.toml finest_step --at vbn_shift=-0.045,0.045``,
reltol 1e-5, one run at a time beside a clean-clone ``.ci/run``). The
smallest and largest finest steps of either sign at the three output levels
are given in mV in the following table.

=========  ====================  ====================  ===============
Corner     VBN_CM - 45 mV        VBN_CM + 45 mV        Nominal (3.15)
=========  ====================  ====================  ===============
tt         0.124 to 0.137        0.240 to 0.261        0.181 to 0.195
ss_cold    0.167 to 0.190        0.325 to 0.378        0.244 to 0.282
ff_hot     0.114 to 0.134        0.203 to 0.224        0.157 to 0.177
=========  ====================  ====================  ===============

The table is for the drawing that is kept. The second drawing of 3.15 gave
0.108 to 0.139 and 0.217 to 0.270 mV at tt, 0.150 to 0.199 and 0.307 to
0.393 mV at ss_cold, and 0.102 to 0.125 and 0.184 to 0.222 mV at ff_hot.

A 45 mV shift moves the finest step by about a third either way. The
smallest step keeps above 0.1 mV, but the largest reads 0.378 mV at
ss_cold, above the 0.35 mV bound, so finest_step_vbn_shift_size is missed
there and listed in signoff/pending. Biasing the fine sinks from a static
replica in place of VBN_CM would remove the dependence. That changes the
driver and its common-mode loop, so it waits for the plan's review.

A second clean-clone ``.ci/run``, with the offset deck back to 3e-4 without
bypass and the two DC benches taking recon_error_mv as printed, started at
10:31 and ended green after 109 minutes (SIGNOFF PASS for the comparator,
SIGNOFF OPEN for the whole core and pulse_driver4 with only pending rows
open). The 30 offset samples gave a mean of -1.295 mV and a sigma of 4.798
mV, the same as in 3.18, and ota1_step at ss_cold read 125 ns with one step
without DONE1 and a 0.303 mV residual, in 5886 s. cm_step with bypass read
cm_error_mv of 18.9, 28.8 and 25.1 mV at tt, ss_cold and ff_hot, against
18.3, 18.6 and 18.7 mV without bypass in 3.18. The moves at ss_cold and
ff_hot are more than a tenth of the 50 mV row's margin, so cm_step with
bypass is not converged there, and the row is met in both runs. Taking
bypass off cm_step adds about seven minutes to the last run to end, which
would bring ``.ci/run`` near the two hours that CI allows, so it stays on
until the run time is shortened elsewhere.

3.21 One-shot pulse width against wiring
----------------------------------------

The change proposed at the end of 3.15, a ramp capacitor large against its
wiring with the starve current scaled to keep the pulse width and a stronger
drive of the level-3 steering gates, was tried on copies of the netlists
before drawing it. The sizes were set in a copy of the driver's schematic
netlist and in a copy of the extracted netlist of the present drawing, so
the extracted figures carry today's wiring and none of the wiring that the
larger devices would add. Each level was fired alone in the scratch
testbench of 3.15, with one driver for each level and its own kit inverters
on CMP_P and CMP_N, both outputs held at VCM through 1 kOhm and 0.5 pF, and
reltol 1e-5. The present driver was run with ``signoff sim`` (extracted and
with ``--schematic``) and the edited copies with the same decks in ngspice.
Steps are referred to Vg1 with the CMP_P and CMP_N pulses averaged, and
fire_p is its width at half supply.

The sets of sizes are given in the following table, with widths in um and
lengths unchanged. The loop devices are the delay-line inverter (MPDLY,
MNDLY), both squaring inverters (MPSQA, MNSQA, MPSQB, MNSQB) and the reset
side of each latch (MPRSTA, MPRSTB, MNRSTA, MNRSTB). They and the gate
drivers (MPGSNK and MNGSNK of a level) and selects (its NAND and inverter)
are given as factors on today's widths. Set E is set C with the steering,
dump and split devices of level 3 (MNSTP3, MNSDP3, MNSPP3 and those of the
N side) 4 um long instead of 0.5 um.

=====  =========  =====  =====  =====  ====  =========================  =================================
Set    Ramp MIM   MPSTV  MPRMP  MNRMP  Loop  Level-3 drivers, select    Other levels
=====  =========  =====  =====  =====  ====  =========================  =================================
Now    1.8 x 1.8  4.5    0.84   0.84   1     P 1, N 1, select 1         none
C4     4 x 4      16.2   3.02   0.84   1     P 1, N 1, select 1         none
A      5 x 5      26.1   3.36   1.68   4     P 4, N 2, select 2         none
B      6 x 6      37.8   5.04   2.52   8     P 4, N 4, select 4         level-2 drivers and select 4
C      6 x 6      37.8   5.04   2.52   8     P 8, N 2, select 4         as B, level-1 select 4
D      6 x 6      37.8   5.04   2.52   8     P 4, N 8, select 4         as C
E      6 x 6      37.8   5.04   2.52   8     as C, split and steer L 4  as C
=====  =========  =====  =====  =====  ====  =========================  =================================

The steps and pulse widths at tt are given in the following table.

=====  ==========  ========  ========  ========  ========  ========
Set    View        Level 0   Level 1   Level 2   Level 3   fire_p
                   (mV)      (mV)      (mV)      (mV)      (ns)
=====  ==========  ========  ========  ========  ========  ========
Now    schematic   150.5     18.28     2.03      0.231     0.76
Now    extracted   323.4     46.38     3.17      0.189     1.56
C4     schematic   155.6     18.90     2.09      0.233     0.78
C4     extracted   275.3     40.55     2.48      0.142     1.32
A      schematic   140.8     17.11     1.90      0.369     0.71
A      extracted   190.8     30.32     1.05      0.237     0.90
B      schematic   136.7     16.62     1.86      0.304     0.69
B      extracted   172.0     28.02     1.88      0.196     0.81
C      schematic   135.7     16.65     1.84      0.391     0.68
C      extracted   171.2     28.80     1.87      0.280     0.81
D      schematic   135.7     16.65     1.84      0.268     0.68
D      extracted   171.2     28.80     1.88      0.186     0.81
E      schematic   135.8     16.65     1.84      0.144     0.68
E      extracted   171.2     28.80     1.87      0.155     0.81
=====  ==========  ========  ========  ========  ========  ========

Sets Now, C and E were also run at the other two corners, with the figures of
the following table.

=========  ==========  ====  ========  ========  ========  ========  ========
Corner     View        Set   Level 0   Level 1   Level 2   Level 3   fire_p
                             (mV)      (mV)      (mV)      (mV)      (ns)
=========  ==========  ====  ========  ========  ========  ========  ========
ss_cold    schematic   Now   191.6     22.13     2.23      0.303     1.29
ss_cold    extracted   Now   381.0     49.34     2.46      0.261     2.44
ss_cold    schematic   C     158.0     18.46     1.94      0.417     1.06
ss_cold    extracted   C     190.3     28.27     1.63      0.296     1.24
ss_cold    schematic   E     158.0     18.46     1.94      0.187     1.06
ss_cold    extracted   E     190.3     28.27     1.63      0.197     1.24
ff_hot     schematic   Now   136.7     16.57     1.75      0.175     0.53
ff_hot     extracted   Now   314.4     46.75     3.35      0.168     1.18
ff_hot     schematic   C     131.9     16.14     1.71      0.352     0.52
ff_hot     extracted   C     173.3     30.09     1.90      0.274     0.63
ff_hot     schematic   E     132.0     16.14     1.71      0.139     0.52
ff_hot     extracted   E     173.3     30.10     1.90      0.151     0.63
=========  ==========  ====  ========  ========  ========  ========  ========

The delays around the loop of the P one-shot at tt, each between the
half-supply crossings of the nets named, are given in ps in the following
table. The ramp delay runs from the fall of delay_in to the rise of ramp.

=====  ==========  =============  =====  ==============  ==============  ===============
Set    View        pulse_p to     Ramp   ramp to ramp_b  ramp_b to       reset to
                   delay_in                              reset           pulse_p
=====  ==========  =============  =====  ==============  ==============  ===============
Now    schematic   61             505    89              56              68
Now    extracted   157            852    252             178             174
C4     schematic   82             513    88              55              68
C4     extracted   176            650    222             159             172
C      schematic   31             538    47              54              37
C      extracted   41             612    66              69              49
=====  ==========  =============  =====  ==============  ==============  ===============

The larger capacitor does what 3.15 expected of it. At 6 um the ramp takes
14% longer extracted than on the schematic, against 69% today, but the
capacitor alone (set C4) left fire_p 1.7 times as wide, because the loop
gates are of minimum size and their nets carry 5 to 10 fF of wiring with
couplings between nets that switch in opposite directions. With the loop
devices eight times wider their delays grow by 28 to 40% instead of 2.6 to
3.2 times, and fire_p of set C is 17 to 21% wider extracted at the three
corners, against 1.9 to 2.2 times today.

Level 0 follows the pulse width with a little more, at 1.20 to 1.31 times
its schematic step in set C. Level 1 stays at 1.53 to 1.86 times. Its
internal nodes (3.15) and its select chain carry wiring that the pulse width
does not account for, and the level-1 select sized four times (set C against
set B) did not change it (28.8 against 28.0 mV at tt). Level 2 comes within
16% of its schematic step once its own gate drivers and select are sized
four times. With the level-3 sizes alone (set A) it fell to 0.55 times its
schematic step, because the shorter pulse no longer covers the slow rise of
its steering gates.

Level 3 reads 0.69 to 0.78 times its schematic step in sets C and D, and its
schematic step grows with the stronger drive, from 0.231 to 0.391 mV at tt
and from 0.175 to 0.352 mV at ff_hot in set C, above the 0.35 mV bound of
finest_step_size at every corner in this testbench. With VBN_CM 0.45 V below
VREF_CM, which turns the sinks off, set B gave 0.002 mV on level 3, so its
step is carried by the sink current and not by charge injected as the gates
switch. The steering device and the eight split devices of level 3 carry
about 0.1 uA each, near weak inversion, so the share of the steering device
grows steeply with its gate voltage above VCM. At the end of each pulse on_b
rises and kicks gsnk_out up through the gate-drain capacitance of its driver
before the pull-down discharges it. gsnk_out peaks at 1.16 V today and at
1.25 V with set C on the schematic, against 0.98 and 1.11 V extracted. A
stronger pull-up therefore adds to the step's reliance on this overshoot
instead of removing it, and a stronger pull-down (set D) shortens the step
in both views alike.

Wiring was removed from copies of the extracted netlist of set C at tt, as
in 3.15, with the level-3 steps of the following table (0.391 mV on the
schematic).

================================================  =========  ============
Wiring removed                                    Removed    Level 3
                                                  (fF)       (mV)
================================================  =========  ============
none                                              0          0.280
all of the level-3 gate nets (gsnk_*_p3, n3)      20.3       0.406
between level-3 gate nets and other gate nets     10.4       0.355
to VSS, VCM and VDD only                          7.7        0.299
================================================  =========  ============

Most of the loss is the coupling between gate nets, such as gsnk_out_p3 to
gsnk_dump_p3 (2.2 fF), whose opposite kick at the end of the pulse cancels
the overshoot.

Set E takes the other way out. With its steering, dump and split devices 4
um long, level 3 works further from weak inversion and the share of the
steering device follows the overshoot much less. Level 3 then reads 1.07,
1.06 and 1.09 times its schematic step at tt, ss_cold and ff_hot, and
gsnk_out peaks at 1.13 V on the schematic at tt. The schematic step falls to
0.139 to 0.187 mV, with a spread of 1.35 across the corners against 1.73
today. A 45 mV shift of VBN_CM moved the finest step by about a third
(3.20), which would leave the smallest step near 0.1 mV, so the level-3 sink
current would have to rise by about a sixth with these sizes. This was not
run.

No set brings all four levels within 15% of the schematic. Set E comes
within 9% on level 3 and 16% on level 2 at every corner, but level 1 stays
at 1.5 times or more and level 0 at 1.2 times or more of its schematic step
in every set. The schematic and the drawing were therefore left unchanged,
and the whole-core benches keep the driver's schematic. Level 1 needs its
units beside their switches, as in the second drawing of 3.15, and a select
chain that its wiring does not slow. Level 0 follows fire_p, whose remaining
excess lies in the loop gates and the ramp wiring, so it needs wider loop
devices still or loop nets drawn further apart. No change of topology was
found to be needed. The sizes of set E, with the level-3 sink current
raised, are the starting point for the next schematic, and its drawing must
keep the level-3 gate nets apart in the channel.

3.22 First integrator and common mode at the crossings
------------------------------------------------------

ota1_step and cm_step were run once at each crossing corner of
crossings/crossings.toml (``signoff sim``, schematic with the drawn
comparator extracted, at the decks' own tolerances, nine runs sharing the
machine). The figures are given in the following table.

========================  =======  ===========  ======  ===========  ===============
Crossing                  done_ns  residual_mv  Missed  cm_error_mv  Analysis (s)
========================  =======  ===========  ======  ===========  ===============
ff, 1.62 V, 125 C, low    45.3     0.884        0       35.2         2446 / 1212
ss, 1.62 V, -40 C, low    125      0.420        1       30.5         3888 / 2005
ff, 1.98 V, 125 C, high   49.8     0.924        0       16.6         2675 / 1352
========================  =======  ===========  ======  ===========  ===============

cm_stability holds at every crossing (50 mV row). Its largest error is at ff
and 1.62 V, the fast corner for which review case T2 expected the static
common-mode error to grow. At ss and -40 C one of the five steps ends
without DONE1, as at ss_cold (3.13). At both fast crossings the residual
misses the 0.6 mV row, with every step ended by DONE1 within 50 ns. The
short ready wait of the fast corners was suspected in 3.6 of letting the
latch decide before the preamp has settled, but a longer wait made the
residual at ff_hot worse (3.25), so the cause is not known and no fix was
found. Both misses are listed in signoff/pending (corner_crossings).

3.23 First-integrator step at 3e-5, and the run time
----------------------------------------------------

ota1_step is the costliest deck per simulated nanosecond, because it runs
at 1e-5 for its residual (2.1). It was rerun at 3e-5 at each corner
(``signoff sim``, schematic with the drawn comparator extracted, nine runs
sharing the machine) and compared with the clean-clone run at 1e-5 of 3.19
in the following table.

=========  ==============  ==================  ======  ============
Corner     done_ns         residual_mv         Missed  Analysis (s)
           3e-5 / 1e-5     3e-5 / 1e-5         3e-5    3e-5
=========  ==============  ==================  ======  ============
tt         85.6 / 82.8     0.389 / 0.520       0       2795
ss_cold    125 / 125       0.315 / 0.303       1       3010
ff_hot     43.6 / 43.6     0.602 / 0.560       0       1786
=========  ==============  ==================  ======  ============

At 3e-5 the residual moves by 0.13 mV at tt, more than a tenth of its limit,
and at ff_hot it reads 0.602 mV, above the 0.6 mV row. Only ss_cold agrees
within the rule of 2.1, so the deck stays at 1e-5. The residual is likely
set by the last few decisions of the finest level, so that a small change of
the solver's steps changes which pulse is the last and moves the figure by a
fraction of the finest step. The waveforms were not compared to confirm
this.

A scratch model of the sign-off's schedule, not kept in the project, was
fitted to the clean-clone run of 3.19, in which every run's start and end
were read from its folder. It starts runs in the order of the rows, as
``signoff run`` does, and shares the eight cores among the runs in progress
with a slowdown of 1.4 at full load. It gives 99 minutes for that run (108
measured) with ten slots, and 99 to 106 minutes with 8 to 20 slots, so the
slot count does not shorten it. With ota1_step at 3e-5 at every corner it
gives 89 minutes, and with 3e-5 at ss_cold alone 95 minutes. cm_step at
ss_cold, which starts after the thirty offset samples and the wakeup runs,
ends last with ten slots and in the three cases with ota1_step at 3e-5, and
ota1_step at ss_cold ends last with twelve or more slots. The run time is
therefore bound by the sum of the work, of which ota1_step at 1e-5 takes a
quarter, and it can only come down with a residual that is far enough from
its limit to allow a looser tolerance, and with DONE1 met at ss_cold, where
the runs that miss it take the longest.

3.24 Wake-up with the sink bias started at VDD
----------------------------------------------

The wakeup bench starts VBN_CM of both integrators at VDD with
sink_start_high = 1, the start opposite to the leakage of a long
power-down, so the reset's replica preset must pull it down before the
common modes are read. It was run at each corner (``signoff sim --at
sink_start_high=1``, schematic with the drawn comparator extracted, reltol
1e-3, eight runs sharing the machine), with the figures of the following
table.

=========  ============  ============  ============  ==========
Corner     vo1_cm (V)    vo2_cm (V)    vg1_cm (V)    pd (uA)
=========  ============  ============  ============  ==========
tt         0.874         0.852         0.591         0.088
ss_cold    0.871         0.873         0.583         0.066
ff_hot     0.914         0.844         0.627         8.75
=========  ============  ============  ============  ==========

Every common mode is within its window and within 12 mV of the start at
ground. The rows wake_cm_first_preset_high, wake_cm_second_preset_high and
wake_cm_virtual_ground_preset_high now judge this start at every corner.
The power-down current at ff_hot is above 8 uA with either start (8.66 and
8.75 uA), which leaves less than 1.3 uA of the 10 uA row to the
sequencer's cells.

3.25 Ready wait longer and shorter
----------------------------------

The ready wait of ota_control4 is a line of three kit delay cells, so it
follows the logic's corner while the preamp follows its bias current. Two
scratch versions of ota_control4 were run with ota1_step (``signoff sim``,
schematic with the drawn comparator extracted, reltol 1e-5, up to nine runs
sharing the machine): a longer wait with the third delay cell
dlygate4sd3_1 in place of dlygate4sd2_1, and a shorter one with buf_2 in
place of the clkdlybuf4s50_1 of the second stage. The figures are given in
the following table, against the clean-clone run of 3.19.

=========  ==========  =======  ===========  ======  ============
Corner     Wait        done_ns  residual_mv  Missed  Analysis (s)
=========  ==========  =======  ===========  ======  ============
tt         present     82.8     0.520        0       5156
tt         longer      84.7     0.425        0       3566
tt         shorter     84.7     0.582        0       3297
ss_cold    present     125      0.303        1       5886
ss_cold    shorter     119.0    0.244        0       3935
ff_hot     present     43.6     0.560        0       3389
ff_hot     longer      47.4     0.774        0       2220
=========  ==========  =======  ===========  ======  ============

The longer wait made the ff_hot residual worse, so a decision taken before
the preamp settles is unlikely to set it, and the cause suspected in 3.6 is
not confirmed. At ss_cold the shorter wait ended every step with DONE1, in
119 ns against the 110 ns row, and at tt the DONE time moved by 1.9 ns with
either wait. Neither version was kept. cm_step now ends 10 ns after its
reading at 3270 ns instead of at 3500 ns, and read 18.856 mV at tt
(``signoff sim``), as in 3.19.

3.26 DONE1 time step by step, the second OTA and the bias lines
---------------------------------------------------------------

ota1_step was run at reltol 1e-4 in scratch copies (``signoff sim``,
schematic with the drawn comparator extracted, seven or eight runs sharing
the machine) in four forms: the full slice of the deck (A), the first
integrator loaded by the second's sampling network alone, as in
benches/sampling_fixture.sp (B), the full slice with the second integrator
on a bias cell of its own (C), and the full slice with the second
integrator on a supply of its own (D). The figures of each step, printed
by ``python3 -m dolstep.post step --per-step`` from the records, are given
in the following table as DONE1 time in ns and residual in mV. The kicks
of the five steps are +1.2, -1.2, -0.4, -0.1 and +0.02 V, taken as the
differential input minus the DAC level.

========  =======  ==============  ==============  ==============  ==============  ==============  ============
Form      Corner   Step 1          Step 2          Step 3          Step 4          Step 5          Analysis (s)
========  =======  ==============  ==============  ==============  ==============  ==============  ============
A         tt       53.9 / -0.024   83.3 / -0.358   95.3 / -0.379   44.9 / -0.366   85.7 / -0.380   1667
B         tt       79.3 / -0.058   75.2 / -0.429   64.2 / -0.475   86.0 / -0.473   77.9 / -0.470   748
C         tt       92.7 / -0.044   60.4 / -0.426   69.5 / -0.347   86.0 / -0.497   80.6 / -0.402   1844
D         tt       53.8 / -0.024   83.2 / -0.445   95.4 / -0.373   44.9 / -0.383   85.7 / -0.454   1707
A         ss_cold  117.8 / -0.248  111.5 / -0.283  107.3 / -0.116  107.6 / -0.125  87.4 / -0.081   1935
B         ss_cold  110.9 / -0.302  99.4 / -0.354   114.8 / -0.093  88.3 / -0.218   112.0 / -0.131  750
========  =======  ==============  ==============  ==============  ==============  ==============  ============

A separate supply (D) leaves every DONE1 time within 0.1 ns of A. A
separate bias cell (C) moves single steps by up to 39 ns in either
direction, and its slowest step (92.7 ns) is within 3 ns of A's (95.3 ns).
In A at tt (a scratch run that saved the bias lines) VB_PRE moved by -16
to +16 mV and VBP by -18 to +4 mV while the first OTA ran, and by -16 to
+8 mV and -3 to +1 mV in the second's phase, with the mean of each within
0.3 mV of its idle value, so the second OTA does not slow the
first through the bias lines. The time of one step is set by the count of
comparisons that its staircase needs, which changes from step to step by
up to a factor of two at tt (44.9 to 95.3 ns in A), and a small change
anywhere in the circuit changes which steps are slow. The 18.5 ns
difference between the fixtures in 2.6 is of this kind, and so is the
difference between reltol 1e-4 and 1e-5 at tt (95.3 ns here against
82.8 ns in the clean-clone run of 3.19): the largest of five steps moves
by more than a tenth of its margin between these two tolerances. ota1_step keeps
the full slice. A bound on the count over every alignment of a kick is
what review case T1 asks for (3.27).

Every residual of these runs is negative, for kicks of both signs, at
-0.02 to -0.50 mV at tt. By the amplitude registers of ota_control4 the
last decision before DONE1 has the sign of the first, which follows the
kick, so with no offset the residual would change sign with the kick, and
something in the circuit moves
Vg1 below zero at DONE1 by a few tenths of a millivolt, while the drawn
comparator alone reads -0.05 mV (signoff/comparator.toml). A shift of
the trip point alone does not fit every step either (at ss_cold the
positive first kick ends at -0.248 mV and the negative third at
-0.116 mV). The cause is not traced. It is the larger part of the worst
residual, since the largest finest step at tt is 0.238 mV (finest_step_size
in the clean-clone run of 3.19).

A scratch copy with 1.6 pF of MIM capacitance from each of VB_PRE and VBP
to VDD (E, ss_cold, same tolerance) missed DONE1 in the first step, with
the Vg1 common mode at 0.764 V at the first DONE, which points to bias
lines not settled 550 ns after EN_BIAS (they were not saved in that run); its other four steps took 106.7,
75.2, 67.4 and 83.0 ns. Decoupling of the bias lines is not kept.

3.27 Kicks of every alignment at ss_cold (review case T1)
---------------------------------------------------------

Review case T1 asked for the worst alignment of a kick against the
amplitude steps at ss_cold. benches/ota1_kick_sweep.sp is ota1_step with
its five steps replaced by kicks of alternating sign whose size, taken as
the differential input minus the DAC level, runs from 1.2 V (full scale
against the opposite DAC level) down to 0.55 V in thirty even steps.
Vg1 takes about a fifth of a kick (Cs1 against Cs1 + Ci1), so 0.65 V at
the input is about one step of level 0, the coarsest (130 mV at Vg1 in
review case T1), and the thirty kicks put the zero crossing of level 0 at
every point of that step; this is an estimate from the capacitor ratio,
not a measured step. kick_set (0 to 5) takes every sixth kick, so each run spans the whole
range. ``make kick-sweep`` ran the six sets at ss_cold, schematic with the
drawn comparator extracted, reltol 1e-5 (the deck of ota1_step), six runs
at once with up to two scratch runs sharing the machine; each took 4034
to 4582 s of analysis. The figures of each kick, printed by the bench's
post-processing with ``--per-step``, are given in the following table;
a missed DONE1 means that the comparison loop was still running when the
phase ended, 125 ns after its start.

=====  ========  ========  ====  ==========  ===========
Kick   Size (V)  kick_set  Step  DONE1 (ns)  Residual
=====  ========  ========  ====  ==========  ===========
0      +1.200    0         1     missed
1      +1.178    1         1     missed
2      +1.155    2         1     missed
3      +1.133    3         1     missed
4      +1.110    4         1     missed
5      +1.088    5         1     missed
6      -1.066    0         2     117.2       -0.301
7      -1.043    1         2     97.4        -0.357
8      -1.021    2         2     missed
9      -0.998    3         2     121.9       -0.369
10     -0.976    4         2     missed
11     -0.953    5         2     115.3       -0.244
12     +0.931    0         3     missed
13     +0.909    1         3     99.6        -0.315
14     +0.886    2         3     107.2       -0.340
15     +0.864    3         3     106.9       -0.262
16     +0.841    4         3     118.8       -0.292
17     +0.819    5         3     118.8       -0.293
18     -0.797    0         4     107.6       -0.389
19     -0.774    1         4     missed
20     -0.752    2         4     110.9       -0.251
21     -0.729    3         4     82.7        -0.329
22     -0.707    4         4     missed
23     -0.684    5         4     111.3       -0.252
24     +0.662    0         5     missed
25     +0.640    1         5     missed
26     +0.617    2         5     110.1       -0.389
27     +0.595    3         5     79.6        -0.343
28     +0.572    4         5     111.7       -0.394
29     +0.550    5         5     108.7       -0.369
=====  ========  ========  ====  ==========  ===========

13 of the 30 kicks end their phase without DONE1, among them all six of
the largest (1.09 to 1.2 V), which are also the first integration after
the reset. Of the 17 that end, 9 take more than 110 ns (up to 121.9 ns)
and 4 less than 100 ns (79.6 to 99.6 ns). The hand count of T1 (102 to
140 ns at 3 to 4 ns a comparison) is borne out: at ss_cold DONE1 within
110 ns needs fewer comparisons or shorter ones for every alignment, not
only for the five steps of ota1_step. Every residual is negative (-0.24
to -0.39 mV), as in 3.26 and for the cause in 3.28. The row stays listed
under ota1_done_time in signoff/pending.

3.28 Virtual ground at DONE1 and the comparator's enable lines
--------------------------------------------------------------

The first two steps of ota1_step were run at tt, reltol 1e-4, with the
comparator's enables and outputs saved, once with the drawn comparator
extracted (G1) and once with every cell on its schematic (G2), in scratch
copies (``signoff sim``, with ``--schematic`` for G2). Vg1 was read from
the records by a scratch script 0.3 ns before the last comparator
decision of each step, at the DONE1 edge, and 3 ns later, after the
Vg-side switches opened. The readings in mV are given in the following
table.

=====  ========================  ========================
Run    Step 1                    Step 2
=====  ========================  ========================
G1     +0.382, -0.024, +0.165    +0.050, -0.358, -0.432
G2     -0.018, -0.038, +0.203    +0.274, +0.288, +0.194
=====  ========================  ========================

With the extracted comparator Vg1 drops by 0.41 mV in both steps between
the last decision and the DONE1 edge, and on the schematic by 0.02 mV or
less. After every decision EN_PRA falls and ENPB rises to equalize the
preamp, and after the last one DONE1 keeps them there, so a differential
coupling from these two nets to the inputs stays on the floating virtual
ground. The extraction (Magic, capacitance only, from the comparator
layout script) gives 0.577 and 0.698 fF from EN_PRA, and 1.039 and 1.283
fF from ENPB, to INP and INN: with both nets swinging 1.8 V in opposite
directions, -0.22 fC of differential charge, which is -0.41 mV on about
0.5 pF of virtual-ground capacitance. This is the part of every residual
of 3.26 that has the same sign for kicks of both signs.

Scratch layouts of the comparator were extracted with the same Magic
commands, and the couplings read from the netlists, with the following
results.

==================================================  ===============  ===============  ============
Input lanes (metal3, INP left, INN right)           EN_PRA (fF)      ENPB (fF)        Charge (fC)
==================================================  ===============  ===============  ============
at 1.975 um, each spanning its own tracks (drawn)   0.577 / 0.698    1.039 / 1.283    -0.22
at 1.975 um, both spanning every input track        0.652 / 0.696    1.160 / 1.277    -0.13
at 2.370 um, both spanning every input track        0.839 / 0.902    0.952 / 1.015    0.00
at 2.500 um, both spanning every input track        0.933 / 1.014    0.903 / 0.962    +0.04
==================================================  ===============  ===============  ============

Taking either ENPB lane out (scratch) showed that each ENPB lane couples
about 1 fF to the input lane beside it and 0.13 to 0.18 fF to the other,
and that INN takes about 0.06 fF more than INP from both; the reason for
that last difference was not found. With the lanes at 2.37 and 2.5 um,
``signoff run signoff/comparator.toml`` passed DRC and LVS but
comparator_offset read -0.184 and -0.239 mV at ff_hot, outside its 0.15 mV
row, so neither was kept; why the lane position moves the static offset
at ff_hot was not traced. With equal lanes at 1.975 um it passed
(-0.059, -0.051 and -0.058 mV). ota1_step with that layout (reltol 1e-4,
scratch, all five steps) read drops of -0.25, -0.22, -0.22, -0.17 and
-0.30 mV at DONE1 at tt, against -0.41 mV in G1, with a residual of
0.395 mV and DONE1 within 96.3 ns; at ff_hot it read drops of -0.33,
-0.12, -0.23, -0.24 and -0.39 mV, a residual of 0.759 mV, and DONE1
within 41.8 ns. Its
third step shows a second cause at ff_hot: after a run of level-2 pulses
had brought Vg1 from +7.5 to +0.83 mV, the comparator decided the negative
sign, a finest pulse moved Vg1 to +0.98 mV, and the next decision, of the
positive sign with its amplitude empty, raised DONE1 there. A decision of
the wrong sign at +0.8 mV is far outside the comparator's 0.15 mV static
offset; the preamp had been released about 1.25 ns before the latch
enable rose, while Vg1 was still rising from +0.45 to +0.83 mV after the
pulse. Neither fix is in the drawn
comparator yet: a layout that cancels the enable-line charge and keeps
comparator_offset within its row, and a decision that waits for Vg1 to
settle at ff_hot, both need the ota1_step runs at every corner before they
are kept.

3.29 Enable lines shielded from the comparator inputs
-----------------------------------------------------

The enable-line charge of 3.28 came from three parts of the drawing. The
ENPB metal3 lanes ran 0.46 um from the input lanes, the INN lane was 1.4 um
longer than the INP lane (the two channels order their input tracks in
opposite ways), and the INP and INN metal2 tracks spanned different widths,
so the lanes that cross them crossed unequal lengths. The second input row,
whose outer fingers are INN, was also left without a shield.

A shielded drawing moves the ENPB lanes to x = +-4.345 um, outside the
input devices and their tracks, and the EN_PRA lanes to +-3.555 um, over the
dummy fingers. Four metal3 lanes tied to VDD at +-1.185 and +-2.765 um flank
each input lane and run from the ch1 VDD track down past the second input
row. Both input lanes span every input track, so they are equal and
mirrored, and both input tracks of a channel span the same width. The cell
keeps its size (20.40 x 73.54 um). The drawing is not kept in this landing
(3.34). The couplings extracted by
``signoff run signoff/comparator.toml`` (capacitance only) are given in the
following table.

==========  ==========================  ==========================
Net         Before, INP / INN (fF)      Shielded, INP / INN (fF)
==========  ==========================  ==========================
EN_PRA      0.577 / 0.698               0.0212 / 0.0230
ENPB        1.039 / 1.283               0.0069 / 0.0067
EN_LTC      0 / 0                       0 / 0
PRP         0.075 / 1.340               0.072 / 1.336
PRN         1.382 / 0.136               1.378 / 0.132
Total       8.235 / 8.628               9.505 / 9.626
==========  ==========================  ==========================

The differential charge of the two enable lines, 1.8 V times the difference
of their unequal couplings, fell from -0.221 fC to +0.0036 fC. The same run
passed DRC and LVS, caught the planted via fault, and read comparator_offset
at -0.092, -0.076 and -0.090 mV at tt, ss_cold and ff_hot (-0.050, -0.047
and -0.057 mV before), within the 0.15 mV row. The offset moved by about
0.035 mV, and the cause was not traced. A reason for the offset of the
lanes at 2.37 and 2.5 um in 3.28 is likely, though not shown by a run: at
x = +-2.37 um both input lanes lay over the PRN drain strips of the first
input row, which loads one preamp output more than the other.

A second drawing shortened the preamp output tracks (they spanned the whole
cell), moved their lanes in from +-7.6 to +-6.0 um and put empty tracks
between PRP and PRN, LP and LN. It cut PRP from 32.4 to 21.9 fF and PRP to
PRN from 8.93 to 2.02 fF, but its offset at ff_hot read +0.219, -0.148 and
+0.119 mV in three orderings of the same tracks whose totals agreed within
0.01 fF, so its margin rests on track order. It is not kept (3.30 gives its
whole-OTA figures).

3.30 Decisions of the wrong sign, and the settle timer
------------------------------------------------------

ota1_step now saves the first comparator's outputs and latch enable, and
its post prints wrong_decision_mv, the largest magnitude of Vg1 at a latch enable whose
decision has the wrong sign, and done_drop_mv, the largest move of Vg1 from
the last latch enable of a step to its DONE1 edge. Scratch runs that also
saved EN_PRA and the driver's one-shot outputs were read with a scratch
script, and showed decisions of the wrong sign at every corner. At ff_hot
the preamp was released 0.73 ns before the latch fired, while Vg1 came back
by about 0.6 mV over 0.5 ns from the dip of the last pulse, and the
comparator decided the sign of the dip. At tt it decided the sign of the
previous step after large steps (a P decision at -50.8 mV, after a level-0
pulse had taken Vg1 from +96 to -63 mV). The schematic comparator, run on
the first two steps at tt, made one wrong decision, at 0.087 mV, and its
comparisons took 1.97 ns against 2.54 ns extracted (latch decision 0.30
against 0.53 ns, latch reset to preamp release 0.80 against 1.10 ns). The
extracted preamp outputs carry 32 fF of wiring each, 8.9 fF of it between
PRP and PRN, so the drawn preamp follows Vg1 more slowly.

The release-to-latch time is set by logic delays, which are three times as
long at ss_cold as at ff_hot, while the driver's pulse and the preamp follow
the bias currents. A new leaf cell, settle_timer, held the latch after each
preamp release for a time set by a ramp: a PMOS (4/0.5) on VB_PRE, through
an RC filter, charges a MIM capacitor that an NMOS on the inverted EN_PRA
holds at VSS, and one inverter squares it into HOLD. With the timer,
ota_control4 raised EN_LTC only with HOLD low, besides EN_PRA, its latch
delay and the ready line. The ramp capacitor was sized so that at ss_cold the ready line
still sets the comparison time. On its own, from EN_PRA rise to EN_LTC rise,
the timer read 1.44, 1.14 and 1.04 ns at ss_cold, tt and ff_hot with a
2.8 um capacitor (ratio 1.38, against 2.1 for the logic line), and a
version with a current-starved switch in series, as in the driver's
one-shot, read 2.64, 1.65 and 1.19 ns (ratio 2.2), so the series switch was
left out.

The whole-OTA figures of each version are given in the following table
(``signoff sim`` of scratch copies at reltol 1e-4, five steps, three to
eight runs sharing the machine). A is the previous drawing without the
timer, B the shielded drawing without it, C the shielded drawing with a
2.8 um ramp capacitor, D the drawing with shorter preamp tracks of 3.29
with the same timer, and E the shielded drawing with a 2.1 um capacitor,
the last version tried (none is kept, 3.34). Each cell gives done_ns, residual_mv, wrong_decision_mv and
done_drop_mv.

=======  =================================  =================================  =================================
Version  tt                                 ss_cold                            ff_hot
=======  =================================  =================================  =================================
A        95.3 / 0.380 / 50.83 / -0.400      117.8 / 0.283 / 2.361 / -0.385     41.7 / 0.682 / 0.873 / -0.586
B        69.8 / 0.246 / 3.872 / +0.042      125 (2) / 0.037 / 5.840 / +0.045   48.2 / 0.509 / 0.634 / +0.146
C        90.3 / 0.229 / 2.929 / +0.031      120.4 / 0.124 / 1.543 / +0.029     52.3 / 0.382 / 0.209 / +0.205
D        71.4 / 0.418 / 0.650 / +0.034      109.2 / 0.120 / 2.252 / +0.043     58.0 / 0.512 / 0.630 / -0.118
E        72.6 / 0.234 / 3.941 / -0.038      122.9 / 0.110 / 2.276 / +0.041     59.5 / 0.297 / 0.331 / +0.130
=======  =================================  =================================  =================================


(2) two of the five steps ended without DONE1.

The medians of the release-to-latch time and of the comparison period are
given in the following table, in ns.

=======  ============  ============  ============
Version  tt            ss_cold       ff_hot
=======  ============  ============  ============
A        0.91 / 2.54   1.51 / 3.99   0.73 / 2.04
B        0.90 / 2.54   1.47 / 3.95   0.71 / 2.04
C        1.27 / 2.87   1.70 / 4.11   1.14 / 2.42
E        1.02 / 2.63   1.43 / 3.86   0.92 / 2.24
=======  ============  ============  ============

The 2.8 um capacitor lengthened the ss_cold comparison by 0.16 ns, so it
was cut to 2.1 um, with which ss_cold keeps its comparison time (the and4b
that now makes EN_LTC is faster than the and3 it replaced). With E every
wrong decision at ff_hot is the last decision of its step, at 0.08 to
0.33 mV with Vg1 settled, against up to 0.87 mV in A. At tt and ss_cold
wrong decisions of 1.5 to 3.9 mV after large steps remain in every
version, and the sizes move from version to version without a trend. The
rows ota1_wrong_decision (0.1 mV) and ota1_done_drop (0.05 mV) are missed
at every corner and at ff_hot respectively, after the four versions above,
and are listed in signoff/pending. Each version moved the DONE1 time of
single steps by whole comparisons, as in 3.26.

The drop at ff_hot was tried against the preamp pair's gate-drain charge on
the schematic comparator at ff_hot (scratch copies with capacitors added in
its netlist). With the extracted PRN-INP and PRP-INN wiring (1.38 and
1.34 fF) added, done_drop_mv read -0.120 and wrong_decision_mv 0.881 mV.
With cross-coupled neutralizing capacitors of 2.05 fF (PRP-INP and PRN-INN)
added as well, they read -0.152 and 1.016 mV, so neutralizing the pair does
not remove the drop, whose source at ff_hot was not found. A cascode on the
pair was not tried. The design review (case V2) gives a fix that keeps the
preamp equalized until a timer started at the end of the driver pulse
expires, which changes the phases of the comparison and is not built.

3.31 First-integrator step at 1e-4 and 1e-5 with the settle timer
-----------------------------------------------------------------

ota1_step was run with version E of 3.30 at reltol 1e-4 and
1e-5 at each corner (``signoff sim`` of scratch copies, the drawn
comparator extracted, six to eight runs sharing the machine). The figures
are given in the following table.

=========  ======  =======  ===========  ======  =================  ============  ============
Corner     reltol  done_ns  residual_mv  Missed  wrong_decision_mv  done_drop_mv  Analysis (s)
=========  ======  =======  ===========  ======  =================  ============  ============
tt         1e-4    72.6     0.234        0       3.941              -0.038        774
tt         1e-5    79.9     0.512        0       4.764              -0.207        1822
ss_cold    1e-4    122.9    0.110        0       2.276              +0.041        1000
ss_cold    1e-5    125      0.093        1       1.544              +0.041        2420
ff_hot     1e-4    59.5     0.297        0       0.331              +0.130        622
ff_hot     1e-5    49.8     0.534        0       0.431              -0.185        1278
=========  ======  =======  ===========  ======  =================  ============  ============

Only ss_cold agrees on the residual within a tenth of its margin. At tt
and ff_hot the residual moved by 0.28 and 0.24 mV, done_drop_mv by 0.17
and 0.32 mV, and at ss_cold one step more ended without DONE1 at 1e-5. The
comparator still decides the wrong sign by tenths of a millivolt to a few
millivolts (3.30), so the last decisions of a staircase, and with them the
residual, change with the solver's time steps, as in 3.23. The deck
therefore stays at 1e-5, the tightest tolerance run, and the run time keeps
its largest single cost (ci_time in signoff/pending). done_ns meets its
row at tt and ff_hot at both tolerances, and ota1_residual is met at every
corner at both, with less than 0.1 mV of margin at tt and ff_hot at 1e-5.

3.32 Common-mode step without device bypass
-------------------------------------------

cm_step now runs at 3e-4 without device bypass, which moved its figures by
up to 10 mV (3.19). It was run at 3e-4 and 1e-4 at each corner with the
settle timer and the shielded comparator of version E (``signoff sim`` of scratch
copies, the drawn comparator extracted, five to eight runs sharing the
machine), with the figures of the following table.

=========  ======  ==========  ===========  ============
Corner     reltol  cm_kick_mv  cm_error_mv  Analysis (s)
=========  ======  ==========  ===========  ============
tt         3e-4    283.4       9.60         829
tt         1e-4    283.4       11.47        1809
ss_cold    3e-4    255.6       23.93        1048
ss_cold    1e-4    255.4       26.01        1189
ff_hot     3e-4    313.3       16.29        727
ff_hot     1e-4    313.4       29.06        1189
=========  ======  ==========  ===========  ============

cm_stability (50 mV) is met at both tolerances at every corner. At tt and
ss_cold the figure moved by less than a tenth of its margin, and at ff_hot
by 12.8 mV, so it is not converged there. The output common mode eight
cycles after the kick follows the source and sink charge of every pulse of
the staircases in between, and the staircases change with the first
comparator's wrong decisions (3.30), as the residual does. The item is
listed in signoff/pending (cm_step_convergence). No run at 3e-5 was made.

3.33 First integrator at the crossings with the settle timer
------------------------------------------------------------

ota1_step was run once at each crossing corner of crossings/crossings.toml
with version E of 3.30 (``signoff sim``, the drawn comparator extracted, at
1e-4 in scratch copies and at the deck's own 1e-5, five to eight runs
sharing the machine). The figures are given in the following table as
done_ns, residual_mv, wrong_decision_mv and done_drop_mv.

=========================  ======  ===================================  ============
Crossing                   reltol  Figures                              Analysis (s)
=========================  ======  ===================================  ============
ff, 1.62 V, 125 C, low     1e-4    58.6 / 0.749 / 6.476 / -0.184        473
ff, 1.62 V, 125 C, low     1e-5    50.4 / 0.819 / 5.000 / -0.213        1218
ss, 1.62 V, -40 C, low     1e-4    125 (1) / 0.074 / 4.517 / -0.101     902
ss, 1.62 V, -40 C, low     1e-5    118.8 / 0.185 / 4.722 / +0.070       2103
ff, 1.98 V, 125 C, high    1e-4    62.5 / 0.219 / 0.191 / +0.119        545
ff, 1.98 V, 125 C, high    1e-5    70.0 / 0.424 / 0.282 / +0.154        1525
=========================  ======  ===================================  ============

(1) one step ended without DONE1.

The residual misses its row at ff and 1.62 V at both tolerances, as it did
before the change at both fast crossings (0.884 and 0.924 mV in 3.22), and
DONE1 misses 110 ns at the slow crossing. Wrong decisions of several
millivolts appear at the fast crossing at low supply, where the logic is
slower than at ff_hot while the pulses are not. The misses are listed in
signoff/pending (corner_crossings). The other blocks' crossings of 3.22
were not rerun with the new comparator drawing and the settle timer.

3.34 A one-shot held on through power-down, and what is kept
------------------------------------------------------------

The clean-clone ``.ci/run`` of version E (3.30) ended in SIGNOFF FAIL on two
rows that had been met. power_down_current read 20.66 uA at ff_hot against
8.66 uA before, and sample 11 of the offset bench missed DONE1 in its first
integration (Vg1 at -1.77 mV at the end of the phase), so the post gave no
offset. The cause of that miss was not traced beyond the longer tt
comparisons of the timer (2.63 against 2.54 ns) and the wrong decisions of
3.30, and it is not seen with the kept circuit (all 30 samples reached
DONE1 in the run of the README). Scratch wakeup runs at ff_hot cut at 3 us gave 20.66 uA with the
timer cell, with the timer replaced by a grounded HOLD, and with the
unshielded drawing and the timer, and 8.66 uA for the shielded drawing with
the previous controller and for the previous circuit. With the sink bias
started at VDD the timer's circuit also read 8.66 uA. A dump of every node
at 2.5 us showed the cause: one one-shot of each pulse driver (P in
pulse_driver4, N in pulse_driver2) came out of the initial solution set,
and fired its level-0 cell through the whole power-down. In power-down VBP
sits at VDD, so the one-shot's ramp has no current and the latch is never
reset. The controller's new gate changed the initial solution, and the
previous controller happens to come up with every one-shot clear. This is
a fault of the drivers, which the earlier reasoning of review case T4 (no
one-shot fires while the controllers are held idle) did not cover, because
it starts from a set latch rather than a firing.

A reset of the one-shot latches by the integrator reset would remove it,
but it changes both drivers and the drawn pulse_driver4, which could not be
drawn and run again in time. The settle timer and the controller's new
latch gate are therefore taken out again, and with them the shielded
comparator drawing, whose whole-OTA figures were only run at 1e-4 and whose
offset samples were not run. The landing keeps the unshielded drawing, the
previous controller, the schematic drawn with wires, the decision figures
of ota1_step and their rows, cm_step without bypass and the eight-slot
``.ci/run``. The shielded drawing, the timer and the controller change are
in the project's history. The open items are listed in signoff/pending
(pulse_driver4_one_shot_power_up, ota1_wrong_decision, ota1_done_drop).

3.35 Run time with eight simulations at once
--------------------------------------------

``.ci/run`` now runs the two drawn cells' configurations first, side by
side with four slots each, and then the whole core with eight, so at most
eight simulations run at once. The clean-clone run of that landing took 49.5
minutes, against 104 to 109 minutes with 14 simulations on the 8 cores.
Each whole-core run took a third to a half of its earlier analysis time
with the same figures (ota1_step at ff_hot 1086 s against 3107 s,
modulator_dc at tt 1076 s against 3439 s), so the sharing cost far more
than the 13% that the 1 us cut of the whole core suggested. The run-time
table of the README is made by tools/run_times.py from the run folders.

3.36 One-shot latches cleared by the integrator reset
-----------------------------------------------------

Each one-shot of both pulse drivers is a latch of two NOR gates that its
comparator output sets and its ramp resets. In power-down VBP sits at VDD
and the ramp has no current, so a latch that comes out of the initial
solution set stays set and fires its level-0 cell (3.34). The reset side of
every latch is now a three-input NOR, pulse = NOR(reset, pulse_b, RST), with
one PMOS more in series in the pull-up and one NMOS more in parallel in the
pull-down. RST is the integrator reset, which ota1 and ota2 already carry
to the CMFB. It enters pulse_driver4 after AMP_N3 and pulse_driver2 after
AMP_N1, and the finest-step benches tie it to ground. The controllers are
idle while RST is high (PHI = PH2D & RSTB), so clearing the latches then
changes nothing in normal operation.

The RST PMOS sits at the VDD end of the stack, so the two inner nodes stay
charged while RST is low. A third minimum PMOS would have slowed the set
edge by about 40%. The RST device was made 2.52 um wide and the other two
1.05 um, which keeps the series resistance close to that of the old stack.
The delay from CMP_P to the rise of pulse_p was read on the schematic
driver alone in a scratch deck (not kept, reltol 1e-4), with the figures of
the following table.

=================================  ======  =======  ======
Pull-up stack                      tt      ss_cold  ff_hot
=================================  ======  =======  ======
Before, two at 0.84 um             174 ps  273 ps   130 ps
Three at 0.84 um                   239 ps  387 ps   174 ps
RST at 1.68 um, two at 0.84 um     208 ps  331 ps   154 ps
Three at 1.26 um                   178 ps  283 ps   133 ps
RST at 2.52 um, two at 1.05 um     175 ps  275 ps   132 ps
=================================  ======  =======  ======

The last row is kept. Its fire_p pulse at tt is 767 ps against 757 ps
before. The same deck was run at ff_hot with VBP at VDD, RST high, the P
latch started set and one CMP_N pulse. The previous driver held both
latches set and drew 15.8 uA, and the new one cleared them and drew
3.5 uA.

In the drawing, MNRSTPC and MNRSTNC follow the reset devices of the NMOS
one-shot row and MPRSTPC and MPRSTNC those of the PMOS row. Both rows gain
one device of the same footprint, so the two halves of each one-shot still
stack, and the cell keeps its size. ``signoff run signoff/pulse_driver4.toml
--only drc,lvs`` passes, with 145 devices and 18 ports matched. The RST
track changed the automatic packing of the one-shot channels. In the
netlist of ``signoff extract`` the wiring of ramp_p moved from 6.61 to
6.67 fF, and that of ramp_n, ramp_b_n and delay_in_n fell from 7.71, 5.89
and 6.56 fF to 6.82, 5.02 and 4.83 fF. On that netlist the scratch deck at
tt read fire_p at 1568 ps against 1554 ps and fire_n at 1558 ps against
1673 ps, so the N one-shot, which was 8% longer, now matches the P one
within 1%. Three other places for the new devices (before the set NOR,
between the two NORs, after the buffers) were drawn in scratch copies. None
brought the N pulse back, since all left ramp_n at 6.8 to 7.0 fF, and two
of them made the P set delay 10 and 14% longer. The place beside the reset
devices was kept.

The shorter N pulse carries less level-3 charge, so the smallest finest
step fell by 3 to 12% while the largest moved by less than 7%. The figures
of ``signoff sim signoff/pulse_driver4.toml finest_step`` (extracted,
reltol 1e-5) on clean clones before and after the change are given in the
following table as the smallest and largest finest step in mV.

=========  ===============  ===============  ===============  ===============
Corner     Before, nominal  After, nominal   Before, VBN_CM   After, VBN_CM
                                             -45 / +45 mV     -45 / +45 mV
=========  ===============  ===============  ===============  ===============
tt         0.181 / 0.195    0.161 / 0.193    0.124 / 0.261    0.114 / 0.259
ss_cold    0.244 / 0.282    0.215 / 0.277    0.167 / 0.378    0.147 / 0.371
ff_hot     0.157 / 0.177    0.145 / 0.165    0.114 / 0.224    0.111 / 0.214
=========  ===============  ===============  ===============  ===============

The rows met before are still met, and finest_step_vbn_shift_size is still
missed at ss_cold (0.371 mV). ``signoff sim signoff/dolstep.toml wakeup
--corner ff_hot`` (schematic, the same clones) read power_down_current at
8.14 uA against 8.66 uA, and the common modes at 0.925, 0.845 and 0.638 V
(0.925, 0.837 and 0.634 V before), or 0.908, 0.846 and 0.619 V with the
sink bias started at VDD (0.914, 0.844 and 0.627 V). The RST device, which is off in power-down,
also cuts the leakage of each reset stack. In the scratch deck at ff_hot
with every latch clear, pulse_driver4 drew 3.46 uA against 3.72 uA. In
scratch copies of the wakeup bench that start all eight one-shot latches
set, the core drew 32.6 uA with the previous drivers and 8.14 uA with the
new ones.

3.37 Preamp hold-off and latch wait, tried and not kept
-------------------------------------------------------

Scratch ota1_step runs that saved EN_PRA and the driver's fire lines showed
where the wrong decisions of 3.30 come from. The preamp is released when the
decision clears, which falls within 0.05 ns of the end of the driver pulse
at every corner. The end of a finest pulse leaves a kick of about -0.5 mV on
Vg1 for about 0.2 ns at tt, from the switches' turn-off, and Vg1 then
settles over about 0.5 ns. The preamp follows the kick, and the latch can
decide its sign. With the preamp current doubled (the bias cell's VB_PRE
leg at 17 uA, scratch copies at reltol 1e-4, shielded drawing extracted,
driver schematic), the latch
decided faster and followed the kick more closely, and wrong decisions at
ff_hot rose to 2.80 mV (1.27 mV at tt), so that change was dropped.

A leaf cell, settle_timer, then held the preamp equalized for a
bias-tracking time after each decision. A PMOS (4/0.5) on VB_PRE, through
an RC filter, charges a ramp node that NMOS switches hold at VSS while
CMP_P or CMP_N is high, or while RST is high, and an inverter squares it
into HOLD. The node has no capacitor of its own. Standalone schematic runs
read a hold-off of 0.29 to 0.34 ns beyond the gate path at tt, ss_cold,
ff_hot, ff at -40 C, ss at 125 C and ff at 125 C and 1.62 V. The
controller released the preamp with EN_PRA = PHI & !DONE & !HOLD & no
decision (a kit and4bb). This is version F below. It left the preamp only
0.44 to 0.67 ns to develop at ff_hot and tt, and 12 mismatch samples of the
offset bench at tt spread with a sigma of 6.56 mV against 5.03 mV for the
same samples of the previous circuit (3 sigma reached -24.15 mV against the
24 mV row). A second ramp of the same cell (version G), held at VSS while
HOLD is high and loaded by a 2.8 um MIM capacitor, then made the latch wait
for 0.90, 1.08 and 0.86 ns after the preamp release at tt, ss_cold and
ff_hot (standalone), through EN_LTC = EN_PRA & latch_delay & ready3 & !WAIT.

The whole-OTA figures are given in the following table (``signoff sim`` of
scratch copies, drawn comparator with VDD shields extracted, driver
schematic, five to eight runs sharing the machine). Each cell gives
done_ns, residual_mv, wrong_decision_mv and done_drop_mv, and K is the
circuit kept in this landing (3.38).

=======  ======  =================================  =================================  =================================
Version  reltol  tt                                 ss_cold                            ff_hot
=======  ======  =================================  =================================  =================================
F        1e-4    62.8 / 0.317 / 0.745 / +0.038      (1)                                58.6 / 0.350 / 0.138 / +0.232
F        1e-5    76.9 / 0.189 / 1.016 / -0.055      not run to the end                 53.9 / 0.144 / 0.196 / +0.104
G        1e-5    86.1 / 0.206 / 1.237 / +0.033      (1)                                62.0 / 0.382 / 0.110 / +0.134
K        1e-5    68.7 / 0.250 / 5.111 / +0.050      125 (2) / 0.083 / 5.973 / +0.047   51.0 / 0.461 / 0.429 / +0.154
=======  ======  =================================  =================================  =================================

(1) The latch fired with Vg1 at -0.17 mV (F, at 1248.87 ns) or -0.13 mV (G,
at 1247.46 ns) in the fourth step and had not decided when the phase ended
1.5 to 3 ns later, so the post found a latch edge without a decision and
gave no figures.

(2) one of the five steps ended without DONE1.

The median comparison periods were 2.59 and 2.13 ns at tt and ff_hot for F,
2.75 and 2.47 ns for G, and 2.51 and 2.02 ns for K. Version G gave the
smallest wrong decisions at ff_hot (0.110 mV, against 0.429 mV for K) and a
drop within its row at tt, but neither version is kept. The review of
the change (design review section 6, case X1) found that the
specification fixes the OTA control as a gate-level netlist of kit cells
with two delay lines, and the plan gives each CB-OTA four blocks, so an
analog timer in the control path departs from the specification. The same
holds for the settle timer of 3.30. The hold-off and the wait must track
the driver's pulse and the preamp's bias current, while kit delay cells
track the logic corner, which is three times slower at ss_cold than at
ff_hot. A hold-off made of kit cells would take the development time of F
at tt and ff_hot, or lengthen the ss_cold comparison, so none was built.
The figures are kept here for a change of the specification.

3.38 Shielded comparator with the previous controller, kept
-----------------------------------------------------------

With the one-shots cleared by RST (3.36), the shielded comparator drawing of
3.29 (VDD shields beside the input lanes, enable-line charge +0.0036 fC)
returns, with the previous controller and its logic line. ota1_step was
run on it at reltol 1e-4 and 1e-5 at each corner (``signoff sim`` of
scratch copies that also saved EN_PRA and the fire lines, drawn comparator
extracted, driver schematic, six to eight runs sharing the machine). The
figures are given in the following table.

=========  ======  =======  ===========  ======  =================  ============  ============
Corner     reltol  done_ns  residual_mv  Missed  wrong_decision_mv  done_drop_mv  Analysis (s)
=========  ======  =======  ===========  ======  =================  ============  ============
tt         1e-4    76.3     0.178        0       5.007              +0.061        703
tt         1e-5    68.7     0.250        0       5.111              +0.050        1732
ss_cold    1e-4    114.9    0.090        0       4.919              +0.040        974
ss_cold    1e-5    125      0.083        1       5.973              +0.047        2492
ff_hot     1e-4    53.7     0.730        0       1.464              +0.198        514
ff_hot     1e-5    51.0     0.461        0       0.429              +0.154        1284
=========  ======  =======  ===========  ======  =================  ============  ============

The residual moved by 0.072 mV at tt and 0.27 mV at ff_hot between the two
tolerances, against a tenth of their margins of 0.035 and 0.014 mV, and at
1e-4 it misses its row at ff_hot. At ss_cold it agrees within 0.007 mV,
but one step more ends without DONE1 at 1e-5. The figures are therefore not
converged at 1e-4, and the deck stays at 1e-5. done_ns meets its row at tt
and ff_hot at both tolerances. At 1e-5, ota1_residual is met at every corner
with at least 0.139 mV of margin (ff_hot). Against the previous drawing in
the clean-clone run of the landing before (1e-5), the worst wrong decision fell
from 49.4, 6.54 and 1.11 mV to 5.11, 5.97 and 0.43 mV, and the drop from
-0.465, -0.374 and -0.551 mV to +0.050, +0.047 and +0.154 mV. The drop is
within its row at ss_cold only (tt is 0.0001 mV over), and wrong decisions
of several millivolts after large steps remain at tt and ss_cold, so both
rows stay listed. The median comparison periods at 1e-5 are 2.51, 3.97
and 2.02 ns at tt, ss_cold and ff_hot, against 2.54, 3.99 and 2.04 ns for
the previous drawing (3.30), so the ss_cold comparison is no longer.

3.39 First integrator at the crossings with the shielded drawing
----------------------------------------------------------------

ota1_step was run once at each crossing corner of crossings/crossings.toml
on the kept circuit of 3.38 (``signoff sim`` at the deck's 1e-5, drawn
comparator extracted, six to eight runs sharing the machine). The figures
are given in the following table as done_ns, residual_mv,
wrong_decision_mv and done_drop_mv.

=========================  ===================================  ============
Crossing                   Figures                              Analysis (s)
=========================  ===================================  ============
ff, 1.62 V, 125 C, low     66.0 / 0.522 / 8.470 / +0.034        1282
ss, 1.62 V, -40 C, low     125 (1) / 0.097 / 11.383 / +0.030    2147
ff, 1.98 V, 125 C, high    45.3 / 0.575 / 0.359 / +0.149        1257
=========================  ===================================  ============

(1) two of the five steps ended without DONE1.

The residual now meets its row at both fast crossings (0.884 and 0.924 mV
with the previous drawing in 3.22), with 0.078 and 0.025 mV of margin. DONE1
still misses 110 ns at the slow crossing, in two steps, and wrong
decisions of 8.5 and 11.4 mV after large steps appear at the crossings at
1.62 V, where the logic is slower against the pulses. The misses are
listed in signoff/pending (corner_crossings). The other blocks' crossings
of 3.22 were not rerun.

3.40 Slow equalizer gate in the drawn comparator
------------------------------------------------

The wrong decisions of several millivolts after large steps were traced on
the drawn comparator alone. A scratch deck drove the extracted comparator of
the ota1_step run at tt (3.38) with its own Vg1, EN_PRA and EN_LTC from that
run's record as sources, VB_PRE from an 8.5 uA PMOS diode as in
benches/comparator_offset.sp, and reltol 1e-5. It decided as the whole OTA
did, including a P at -5.11 mV after four P decisions of 12 to 81 mV. The
preamp output difference at that latch edge read +3.77 mV. While EN_PRA was
low between the two comparisons, PRP - PRN stayed between 40 and 47 mV,
because ENPB, the gate of the NMOS equalizer, rose over about 0.6 ns and
fell as slowly after EN_PRA rose. ENPB is driven by a minimum inverter
(0.84 and 0.42 um) through the lanes that the shields moved out to
+-4.3 um, and the PMOS equalizer alone is weak at a preamp common mode of
0.7 to 0.9 V. The preamp was therefore hardly equalized, and it carried the
previous decision's sign into the next comparison.

With the inverter's devices made 3.36 um (PMOS) and 1.68 um (NMOS) in a
copy of the extracted netlist, the same replays decided the sign of Vg1 at
-5.11 mV and at +3.46 mV after large steps at tt, and each decision came
about 0.1 ns sooner. The wrong last decision of a staircase at +0.27 mV at
tt stayed, and in the ff_hot replay (640 to 680 ns) a new wrong decision
appeared at +0.84 mV, next to the one at -0.13 mV that both versions made.
The replays are open loop, since a decision does not change the recorded
Vg1, so they show the comparator's own error and not the staircase that
would follow.

The replays were then run on six cases, each from the ota1_step record of
3.38 at its corner, on the extracted netlist as drawn and on copies with
the inverter's devices two (x2) and four (x4) times as wide, with or
without LVT equalizer devices (NMOS 1.68 / 0.15 um, PMOS 3.36 / 0.35 um).
The wrong decisions of each are given in the following table as the Vg1
of each wrong decision in mV. The last column is a wrong decision of the
whole OTA at -0.51 mV that the replay of the drawn netlist does not make.

=====================  ==============  ===========  ===================  ============  ============
Copy                   tt, two large   tt, last     ff_hot, 625 to       ss_cold,      ss_cold,
                       steps           decision     680 ns               large step    -0.51 mV
=====================  ==============  ===========  ===================  ============  ============
As drawn               -5.11, +3.46    +0.27        +0.42, -0.13         +5.94         none
x2                     none            +0.27        +0.42, -0.13         +5.94         none
x4                     none            +0.27        +0.42, +0.84, -0.13  +5.94         -0.51
x4, NMOS 1.68 um       none            +0.27        +0.84, -0.13         +5.94         -0.51
x2, LVT, drawn widths  none            +0.27        +0.84, -0.13         none          none
x2, LVT, wider         none            +0.27        -0.13                none          none
=====================  ==============  ===========  ===================  ============  ============

At ss_cold, 1.62 V and -40 C the preamp's common mode sits at about 0.9 V,
where the standard-threshold equalizer hardly conducts even with ENPB at
VDD. With x4 and the NMOS at 1.68 um, the preamp difference still fell only
from -66 to -35 mV over the 1.2 ns of EN_PRA low. The LVT equalizer with
x2 removed every wrong decision after a large step in these replays and the
+0.42 mV one at ff_hot, and left +0.27 mV at tt and -0.13 mV at ff_hot.
That version is drawn in 3.42.

3.41 Common-mode step convergence and run time of the kept circuit
------------------------------------------------------------------

cm_step was run at 1e-4 at ss_cold and ff_hot on the kept circuit of 3.38
(``signoff sim`` of a scratch copy, drawn comparator extracted, other
blocks schematic, five to eight runs sharing the machine), against the deck's 3e-4 in the clean-clone run of that circuit (12:24:57). The figures
are given in the following table.

=========  ======  ==========  ===========  ============
Corner     reltol  cm_kick_mv  cm_error_mv  Analysis (s)
=========  ======  ==========  ===========  ============
ss_cold    3e-4    255.6       30.33        835
ss_cold    1e-4    255.8       25.40        1768
ff_hot     3e-4    313.4       15.98        559
ff_hot     1e-4    313.4       15.13        1075
=========  ======  ==========  ===========  ============

At ff_hot the figure moved by 0.85 mV, within a tenth of its margin
(3.4 mV), so it is converged there. At ss_cold it moved by 4.9 mV against a
tenth of its margin of 2.0 mV, so it is not, and tt was not rerun at 1e-4
on this circuit (19.36 mV at 3e-4). cm_stability is met at every corner at
both tolerances. The item stays listed (cm_step_convergence).

A clean-clone ``.ci/run`` of that circuit ran from 12:24:57 to 13:09:17,
44.3 minutes, with at most eight simulations at once. The whole core's
runs took 42.6 minutes from the first start to the last end, 17,641 s of
analysis over 55 runs, and the longest run was ota1_step at ss_cold
(2097 s).

3.42 Stronger equalizer drive and LVT equalizer, drawn
------------------------------------------------------

The last version of 3.40 was drawn. The ENPB inverter's devices are twice
as wide (PMOS 1.68 um, drawn as two 0.84 um halves, NMOS 0.84 um), and the
equalizer devices are LVT, the NMOS 1.68 / 0.15 um and the PMOS
3.36 / 0.35 um (the kit's shortest LVT PMOS). ``signoff run -j 3
signoff/comparator.toml`` on a scratch clone passed DRC and LVS, caught the
planted via fault, and read comparator_offset at -0.089, -0.065 and
-0.128 mV at tt, ss_cold and ff_hot (-0.091, -0.076 and -0.090 mV before),
within the 0.15 mV row. ota1_step was run at both tolerances at each corner
(``signoff sim`` of scratch copies, drawn comparator extracted, driver
schematic, seven to eight runs sharing the machine). The figures are given
in the following table.

=========  ======  =======  ===========  ======  =================  ============  ============
Corner     reltol  done_ns  residual_mv  Missed  wrong_decision_mv  done_drop_mv  Analysis (s)
=========  ======  =======  ===========  ======  =================  ============  ============
tt         1e-4    60.6     0.754        0       0.579              -0.029        428
tt         1e-5    47.1     0.219        0       0.210              +0.036        1010
ss_cold    1e-4    93.6     0.332        0       2.532              +0.027        491
ss_cold    1e-5    87.9     0.356        0       2.483              +0.032        1115
ff_hot     1e-4    39.7     0.424        0       0.455              +0.187        367
ff_hot     1e-5    44.5     0.508        0       0.439              +0.184        929
=========  ======  =======  ===========  ======  =================  ============  ============

The preamp is now equalized within each EN_PRA low, so the comparisons are
shorter and no decision after a large step takes the previous sign at tt.
Every step reaches DONE1 within 110 ns at every corner at 1e-5, so
ota1_done_time is met, for the first time at ss_cold. The residual is
still not converged at 1e-4 (tt moved by 0.54 mV and misses its row at
1e-4), so the deck stays at 1e-5, where ota1_residual is met at every
corner, with 0.092 mV of margin at ff_hot, short of the 0.1 mV aimed at.
done_drop_mv is within its row at tt and ss_cold and not at ff_hot, and
wrong decisions of 0.21 to 2.48 mV remain, so both rows stay listed. Twelve
mismatch samples of the offset bench at tt spread with a sigma of 6.34 mV
(5.21 mV for the same samples before), and 3 sigma reached -21.35 mV
against the 24 mV row. The crossings are not run with this version.

The clean-clone ``.ci/run`` of the README (13:36:12 to 14:05:49, 29.6
minutes, at most eight simulations at once, drawn comparator extracted and
the other blocks schematic in every whole-core bench) met every row met before and
ota1_done_time. Its 30 offset samples spread with a sigma of 7.12 mV
(5.01 mV before the change), and 3 sigma reached -22.51 mV, so
input_offset keeps 1.5 mV of margin where it had 7.6 mV. The cause of the
wider spread was not traced. Every integration of modulator_dc and
modulator_neg reached DONE1 at every corner (4 and 3 of 16 missed at
ss_cold before), the latest at 104.3 ns. The shorter comparisons cut the
analysis time of every transistor run, to 11,315 s over the 55 runs
against 17,641 s (3.41), and ota1_step at ss_cold to 981 s from 2097 s.

3.43 Common-mode step convergence and crossings with the LVT equalizer
----------------------------------------------------------------------

cm_step was rerun on the circuit of 3.42 at 1e-4 and 3e-5 at every corner
(``signoff sim`` of scratch copies, drawn comparator extracted, other
blocks schematic, five to eight runs sharing the machine), against the
deck's 3e-4 in the clean-clone run of 3.42. The figures are given in the
following table, in mV of cm_error_mv.

=========  =====  =====  =====  ==============
Corner     3e-4   1e-4   3e-5   Tenth of margin
=========  =====  =====  =====  ==============
tt         5.64   15.50  4.72   4.4
ss_cold    18.74  19.11  19.09  3.1
ff_hot     15.84  14.67  12.94  3.4
=========  =====  =====  =====  ==============

Made ten times tighter, the figure moves by 0.92, 0.35 and 2.9 mV, each
within a tenth of its margin, so cm_step at 3e-4 is converged by the
project's rule and cm_stability is met at every corner. The tt run at 1e-4
reads 10 mV above both of its neighbours, so the figure is not monotonic in
the tolerance. Its cause was not traced. The figure stays well inside the
50 mV row at every tolerance. cm_step stays at 3e-4. The 1e-4 and 3e-5 runs took 790 to 907 s
and about twice that of analysis.

ota1_step was rerun at the three crossings of ``make crossings`` on the same
circuit at the deck's 1e-5. The figures are given in the following table.

=======================  =======  ===========  =================  ============
Crossing                 done_ns  residual_mv  wrong_decision_mv  done_drop_mv
=======================  =======  ===========  =================  ============
ff, 1.62 V, 125 C        56.3     0.211        0.254              +0.123
ss, 1.62 V, -40 C, low   78.7     0.551        0.404              +0.044
ff, 1.98 V, 125 C, high  45.5     0.608        0.315              -0.211
=======================  =======  ===========  =================  ============

Every step reached DONE1 within 110 ns at every crossing (the slow one
missed it with the standard-threshold equalizer, 3.39). ota1_residual is
missed by 8 uV at ff_hot with high passives. Its cause was not traced, and
the miss is listed (corner_crossings).

3.44 Drawn pulse_driver4 in the whole core (open)
-------------------------------------------------

The present drawing of pulse_driver4, extracted with capacitance only as in
signoff/pulse_driver4.toml, was put into the whole core in place of the
driver's schematic, with the extracted comparator and every other block on
its schematic. The two full-scale steps of ota1_step and the 16-cycle
reconstruction of modulator_dc were run from reset at tt, ss_cold and ff_hot
with the drawn driver. The same runs were repeated with the driver's
schematic for the steps at tt and for the reconstruction at tt and ss_cold.
These runs were made outside the project's benches and their decks are not
kept, so their figures are not given here.

With the drawn driver, ota1_done_time is missed at every corner, and
ota1_residual at tt and ss_cold, where a full-scale step ends its phase
without DONE1. At ff_hot the residuals of both full-scale steps stayed
within the row, but only at reltol 1e-4, where the residual is not converged
(3.31, 3.38), and the bench's three small steps were not run. The 16-cycle
reconstruction misses dc_reconstruction at tt and ss_cold, where many
integrations end without DONE1. With the schematic driver every step and
every integration of the repeated runs reached DONE1.

There are two causes. The first is the step ratio of the drawn levels. Their
one-shot pulse is about twice as wide as on the schematic, so levels 0 and 1
deliver about twice their schematic charge while levels 2 and 3 do not. The
ratio of level 1 to level 2 grows from about 9 to 14 to 20, and that of
level 2 to level 3 from about 9 to as much as 20 (3.15). After each zero
crossing the next level walks back with many more decisions, and at tt and
ss_cold the staircase no longer fits in Phi2. The second cause turns a late
DONE1 into a large error. When Phi2 ends before DONE1, PHI falls and presets
the amplitude registers of ota_control4 to level 0 while the one-shot of the
last decision can still be high, with the Vg-side switch already open. A
level-0 cell then puts a coarse pulse on the first integrator, and Vo1
jumps. Every whole-core bench keeps the driver's schematic, so none of them
met this.

Neither cause is fixed. The drawn driver needs level steps within about 15%
of its schematic before it returns to the benches (3.21), and a phase that
ends without DONE1 must not leave a coarse pulse on the first integrator.
dc_reconstruction, main_dc_every_corner and peak_sndr with the drawn driver
wait with it (layout_pulse_driver4).

4. Model, sequencer and top level
=================================

4.1 Block decks
---------------

``python3 -m dolstep.blocks`` runs ten short decks at a corner, one after
another, from the netlist that signoff gives the bench (the drawn
comparator extracted, the rest schematic): the clock generator's phase
windows, the comparator with each control in a loop at a fixed 5 mV input,
the comparator offset by bisection, a .noise run of the preamp, the
comparator's input capacitance, the charge of every level of both drivers
at three output levels, the charge of the DONE switch, the drift of an
isolated virtual ground, and one MIM unit. Together they took 57 to 70 s
alone at each corner. The second OTA uses the same comparator cell, so its
offset, noise and input capacitance are those of the drawn comparator.

The comparison period reads 4.05 ns at ss_cold, above the 3.3 ns that the
plan allowed, and 2.61 and 2.11 ns at tt and ff_hot. The plan's count of
29 comparisons still fits, because the first decision comes 2.4 ns after
PH2D and the window is 122 ns. The noise estimate integrates the preamp's
output noise from 1 kHz to 100 GHz and divides by its 1 kHz gain (3.3 to
3.8). The latch's noise is left out, so the figure (0.19 to 0.28 mV) is
low, and the model's SNDR keeps about 6 dB of margin at ten times this
sigma (63 dB at ss_cold, from the model with the sigma scaled).

The block results and the fit first disagreed on the order of the levels.
The decks wrote one row for each AMP bit, bit 0 the coarsest, as the
control netlists number them, and the fit read the rows finest first. The
fit now reads AMP-bit order and refuses rows that do not fall from bit 0.
Both agree that a CMP_P pulse pulls OUTP - OUTN down, so its charges are
negative.

4.2 Model and SNDR
------------------

logic/dolstep_model.sv puts each integration's charge packet on the
virtual ground and runs the staircase as ota_control4 and ota_control2 do,
one decision every fitted comparison period from the fitted first
decision. An integration whose decisions do not fit in the phase window
stops there and leaves its residual on the isolated node. With the block
results of the three corners (``signoff sim`` of the sndr bench, 2^15
samples at -3 dBFS), the model reads 69.9, 69.8 and 68.8 dB at tt, ss_cold
and ff_hot, so peak_sndr and its stretch row are met. With ideal parameters
it reads 71.1 dB, the figure of the plan's difference equations.

``make sndr-sweep SWEEP_SAMPLES=16384`` ran the sndr bench's block decks at
each corner and then the model from -80 to 0 dBFS with 2^14 samples
(build/sndr_sweep/sndr_sweep.csv, doc/sndr_sweep.png). The peaks were
70.1 dB at -3 dBFS at tt, 70.0 dB at -2 dBFS at ss_cold and 69.2 dB at
-2 dBFS at ff_hot. At -3 dBFS ff_hot read 66.5 dB with 2^14 samples against
68.8 dB with the bench's 2^15, so a single record scatters by about 2 dB.
Every corner falls to 32 to 35 dB at 0 dBFS, which was not traced further
(a single-bit loop is expected to overload there), and SNDR rises by about
10 dB per 10 dB of input from -60 dBFS
up. At -80 dBFS the tone is below the noise (-5 to -4 dB). The sweep was
repeated after the loop decks were lengthened to 90 ns (4.4) and gave the
same figures.

4.3 Tracking and the transistor run
-----------------------------------

modulator_dc is a command bench. It runs the block decks, fits the model,
runs the whole-core deck, takes the deck's figures as before, and replays
the core's 16 bits through the model at the same input. track_rms_mv
compares the model's v1 with the core's Vo1 sampled 3 ns before the end of
each Phi2. Replayed on the clean-clone records of 3.42 with each corner's
block results, it reads 0.45, 0.63 and 1.15 mV at tt, ss_cold and ff_hot,
against the 3 mV row, and the model's own quantizer agrees with every
replayed bit.

The first run of the command bench at tt (``signoff sim``, 16:40) left
power unmeasured, because the bench printed only the figures of the record,
and power_mw is echoed by the deck into its run log. The bench now takes the
deck's own figure lines from the log and fails when power_mw is missing; its
next runs read 0.244321 mW at tt, as the deck did alone.

The transistor run was checked for convergence at 3e-4 with bypass, 1e-4
without, and 3e-5 (``signoff sim`` of scratch copies). Every tolerance
gives the same bits. The sampled Vo1 is given as the rms difference
between runs in the following table, in mV.

=========  =================  ============  ============
Corner     3e-4 against 1e-4  1e-4 / 3e-5   3e-4 / 3e-5
=========  =================  ============  ============
tt         0.63               0.73          0.62
ss_cold    0.58               (not run)     (not run)
ff_hot     0.49               0.54          0.81
=========  =================  ============  ============

No pair agrees within the 0.3 mV asked, and 1e-4 agrees no better with 3e-5
than 3e-4 does. The difference is the size of the finest step on Vo1
(about 0.3 mV times 1.3), so each tolerance ends the staircases at other
points within their last step. track_rms_mv against the 3e-5 runs reads
0.48 and 0.86 mV at tt and ff_hot. The deck stays at 3e-4 with bypass,
because a tighter run costs 1400 to 2360 s of analysis and is not closer,
and the convergence of the transistor run is listed
(model_tracking_convergence). The ss_cold run at 3e-5 was not finished at
the time of this note.

4.4 Planted circuit fault
-------------------------

The circuit fault must move a figure of the model past its row. The
model, with a corner's block results scaled by hand, showed which
parameters matter at ss_cold. Ten times the comparator noise gives 63 dB,
a comparison period 1.6 times longer gives 63 dB, and every level's charge
at a quarter gives 71 dB (more, finer steps that still fit the window),
while level 1 at 0.3 and 0.2 of its charge gives 54 and 26 dB, and level 2
at 0.25 gives 56 dB. A larger noise alone therefore cannot fail the row. Slips
of single device sizes were then run through the sndr bench at every
corner:

- level-2 sinks of pulse_driver4 at L = 7.6 um for 1.9 um: 69.2, 68.3 and
  68.9 dB at tt, ss_cold and ff_hot, not caught;
- the same at L = 19 um: 68.9, 62.5 and 68.3 dB, not caught;
- level-1 drain switches at L = 2 um for 0.5 um: 68.0, 70.4 and 70.1 dB,
  not caught;
- the same at L = 3.5 um: 70.6 dB at tt, 66.7 dB at ss_cold, and at ff_hot
  level 1 fell below level 2, which the block decks refuse;
- the same at L = 5 um: 27.1 dB at ss_cold, and level 1 below level 2 at
  tt, which the block decks refuse.

The last one moved sndr_db to 27 dB at ss_cold, but at tt and ff_hot the
block decks stop the bench, and signoff counts a fault as caught only where
its row goes from pass to fail with a value, so the clean-clone run of
16:51:59 reported it as not caught. A starved preamp was then tried in the
bias block, where the diode of the preamp tail bias is a quarter of the
tail's width (W = 1 um):

- diode at W = 10 um: the loop decks at ss_cold made fewer than their nine
  decisions in 50 ns, so the bench stopped. The loop decks now run 90 ns, so
  that a loop of up to 10 ns is still measured, and then read 4.21, 5.95
  and 3.87 ns at tt, ss_cold and ff_hot (2.61, 4.05 and 2.11 ns before),
  with noise sigmas of 0.30, 0.28 and 0.33 mV, and sndr read 67.9, 66.9 and
  70.0 dB, not caught;
- diode at W = 16 um, four times the tail where it should be a quarter:
  comparison periods of 5.04, 6.82 and 4.81 ns and sndr of 68.4, 56.9 and
  69.2 dB, caught at ss_cold.

The last one is the planted fault (tests/faults/preamp_bias_diode_width.patch).
Its comparisons at ss_cold are 1.7 times longer, so the first OTA's
staircases no longer fit in the phase, as the model's cut-off predicts.

4.5 Sequencer and wake-up
-------------------------

The sequencer is five flip-flops on the rise of CLK with PD as their
asynchronous reset. The stock flow placed and routed it in 11 cells (four
dfrtp_1, one dfstp_1, three inv_1 and a clock tree of three clkbuf_1) with
no DRC violation, 122 ns of setup slack and 0.18 ns of hold slack at the
worst of its slow and fast corners with a 5% derate, in about 70 s on one
core. seq_logic ran 7534 checks over 264 wake-ups with no failure and no
unknown output, on the RTL and on the routed netlist with the kit's unit
delays. The routed netlist, converted to SPICE, draws 0.43 uA at ff_hot with
CLK running. The wakeup bench runs the top level through it: wake_ns read
1190.8, 1191.3 and 1190.6 ns at tt, ss_cold and ff_hot, and pd_current_ua
8.57 uA at ff_hot, against 8.14 uA without the sequencer (scratch runs of
``signoff sim``). Four cycles and the clock-to-output delay exceed 1 us, so
the stretch row of 1 us cannot be met by this sequence.

4.6 Clean-clone run with the model, sequencer and top level
------------------------------------------------------------

The clean-clone ``.ci/run`` started at 16:51:59, with the first model
fault of 4.4, ended in SIGNOFF FAIL for dolstep, because that fault was
not caught with a value at every corner. With the fault of the starved
preamp bias and the longer loop decks, the clean-clone run from 17:49:14 to
18:20:57 (31.7 minutes, at most eight simulations at once) ended in
SIGNOFF PASS for comparator, SIGNOFF OPEN for pulse_driver4 and dolstep,
with every fault caught and every row met before met again. The deck runs
of signoff/dolstep.toml took 11,406 s of analysis over 55 runs, the
longest ota1_step at ss_cold (1075 s), and the block decks of modulator_dc
and sndr 68 to 86 s of wall time at each corner. The README's tables are
made from this run.

