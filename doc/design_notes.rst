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
the sources. Figures are from the schematic, with junction areas and estimated
wire loads, unless a note says otherwise.

1.1 Transmission gate too resistive at ss_cold
----------------------------------------------

The first tgate (NMOS 1/0.15, PMOS 2/0.15) read about 2.4 kOhm near mid-rail
in a short on-resistance run at ss_cold, against the 500 Ohm that a Phi2-path
switch may have. The PMOS side conducts little at 1.62 V and -40 C with the
source near 0.9 V. The gate was widened to NMOS 4/0.15 and PMOS 12/0.15, and
the integrators place two in parallel where a path carries Cs1 or Ci1 charge.

1.2 Comparator offset above its share
-------------------------------------

With minimum preamp loads, the comparator's input-referred offset came to
about 6.5 mV sigma in a short mismatch run at tt, above the 6 mV total of the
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

The first ota1_step run at tt took 10.7 minutes. Its ``.tran 0.1n`` line left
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

The first ota1_step at tt ended its steps 1 to 6 mV from zero (residual 6.2
mV), and the staircase took wrong-way pulses with Vg at -13 mV. The control
held the preamp equalized until the latch was enabled, so the preamp had about
0.3 ns to develop and its outputs reached only 10 mV before the latch's
kickback decided. EN_PRA now rises as soon as a decision clears, so the preamp
tracks Vg through the whole ready wait, and EN_LTC waits for the ready line.
The same bench then gave DONE at 34 ns and a worst residual of 1.6 mV.
