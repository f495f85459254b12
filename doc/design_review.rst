.. ---------------------------------------------------------------------------
.. design_review.rst  failing cases found in the plan, and their fixes
.. ---------------------------------------------------------------------------

=====================
Dolstep design review
=====================

1. Review of the plan
=====================

The plan was reviewed before any circuit was designed, by reading and
calculation only (difference equations, staircase counts, Liberty tables and
matching constants). Each failing case below was worked through the plan, and
the plan was changed as the fix column says. No limit was eased. The last
column names the bench, row or test that shows the fix.

The first review gave the following cases.

==== ========= ============================================ ============================================== ============================================
Case Severity  Failing case                                 Fix                                            Covered by
==== ========= ============================================ ============================================== ============================================
R1   serious   Offset read from Vo1 from reset at VIN = 0   Offset taken from the charge across Ci1        ``offset`` bench (offset_mv); test
               counts the first move of Vg1 from 0 to the   between the first DONE and the DONE four       ``test_offset_from_ci_charge_reads_trip_point``
               trip point and nearly doubles the offset.    integrations later.
R2   serious   Quantizer strobed at the fall of Phi1 left y Strobe on DONE2 (fall of Phi1 as fallback),    ``modulator_dc`` and ``modulator_neg`` print
               changing as Phi2 began, so the first OTA     DONE2 isolates Vg2 first, and the first OTA's  latest_done1_ns of all 16 integrations
               fired its first pulse the wrong way and      controller starts from PH2D.
               missed DONE at ss_cold.
R3   serious   Reset shorting Ci while Vg and Vo were       Reset ties Vg to VREFN and Vo to VCM with      ``ota1_step`` and ``modulator_dc`` print
               forced to different levels left Vg1 near     nothing across Ci. The input common mode must  vg_cm_first_done_v
               0.9 V and lost the first decisions.          stay within 50 mV of VCM.
R4   serious   A finest step set at tt grows 1.8 to 2.1     Finest step at most 0.35 mV at ss_cold,        ``ota1_step`` residual_mv, worst of five
               times at ss_cold and, with dumped charge and dumped charge at most 10% of a step, and a     steps of both signs; test
               comparator offset, breaks 0.6 mV.            current-starved pulse width preferred.         ``test_step_figures_pick_the_worst``
R5   serious   After a long power-down the CMFB sink bias   Replica bias presets the sink bias in power-   ``wakeup`` bench (common modes after the
               has leaked away and the outputs lose their   down and reset, the clock runs in reset, and   release, CMFB RST preset), rows wake_cm_*
               common mode within a few integrations.       reset is held two cycles after the bias.       with the sink bias started at ground and
                                                                                                           at VDD
R6   serious   Offset row from 30 samples fails for most    Total sigma budget 6 mV, LVT preamp pair of    ``offset`` bench, 30 fixed-seed samples
               seed sets at a true sigma of 8 mV.           at least 16 um2 per device in two instances.
R7   minor     Cell leakage at ff_hot, 125 C, exceeds the   6 uA for cells, smallest drive cells, cells    ``wakeup`` pd_current_ua at ff_hot
               power-down allowance.                        counted from the netlist.
R8   minor     CPU estimate charged eight times too many    Table recomputed; each bench prints its own    cpu_s printed by every deck's post step
               transistors and left out ss_cold and faults. CPU time.
==== ========= ============================================ ============================================== ============================================

2. Second review
================

A second reading of the plan gave three more cases.

==== ========= ============================================ ============================================== ============================================
Case Severity  Failing case                                 Fix                                            Covered by
==== ========= ============================================ ============================================== ============================================
S1   serious   A second integrator whose Cd2 never reaches  Both DC benches replay the measured bits and   rows second_integrator_dc and
               Vg2 passes every row, because the            v1 through the ideal second integrator and     second_integrator_neg (v2_track_mv), and
               reconstruction holds for any bits and the    compare v2, and check each next bit against    loop_decisions_dc and loop_decisions_neg;
               model replays the transistors' bits.         the sign of v2.                                test ``test_missing_second_feedback_is_visible_in_v2``
S2   serious   A sequencer that releases reset one cycle    The sequencer holds reset two full cycles      rows wake_cm_first, wake_cm_second and
               after EN_BIAS raises VALID on an unsettled   after EN_BIAS. The wakeup bench starts with    wake_cm_virtual_ground (common modes where
               CMFB.                                        the sink bias at ground and fails when a       VALID will rise); the sequencer and wake_ns
                                                            common mode is outside 0.1 V of VCM (Vg1: 50   are pending until it is built
                                                            mV of VREFN).
S3   serious   A finest cell steered by a switch in triode  The finest cells' steering gates swing         ``finest_step`` bench at Vo1 = -0.38, 0 and
               moves its internal node between VCM and the  between VDD and VCM, so the steering devices   +0.38 V, rows finest_step_direction,
               output, which can reverse or double the      stay in saturation and the internal node does  finest_step_dumped and finest_step_size;
               finest pulse at Vo1 = +-0.38 V.              not follow the output.                         the extracted driver is pending
==== ========= ============================================ ============================================== ============================================

3. Review of the pulse driver and common-mode loop
==================================================

The pulse drivers and the common-mode reference were changed after the
schematic corners were run: drain-switched coarse cells, sink-only steered
fine cells, and a replica of the level-0 source and sink for VREF_CM
(README, section 1). The changed description was reviewed against the
specification alone, by reading and hand calculation with no simulation, and
gave the following cases. The switches of the coarse cells were lengthened to
0.5 um and the mid-rail transmission gates were given LVT devices after this
review, for the leakage and ss_cold reasons in the design notes (3.4 and
3.5).

==== ========= ============================================ ============================================== ============================================
Case Severity  Failing case                                 Fix or reason for none                         Covered by
==== ========= ============================================ ============================================== ============================================
T1   serious   Worst-case alignment of a full-scale kick    Step ratios held at 8 to 10 (130, 17, 2.1 and  ``ota1_step`` done_ns at ss_cold, and
               at ss_cold needs up to 35 comparisons, or    0.25 mV). The comparison loop at ss_cold is    ``make kick-sweep`` (design notes 3.27):
               102 to 140 ns at 3 to 4 ns each, against     not shortened yet, so the case stays open      13 of 30 kicks at ss_cold miss DONE1 and 9
               DONE within 100 ns.                          while ota1_done_time misses at ss_cold.        of the other 17 take over 110 ns, so
                                                                                                           ota1_done_time stays pending
T2   serious   At ff_hot the replica sink sits at its gate  Coarse source and sink charges matched within  ``cm_step`` cm_error_mv at every corner;
               voltage, not at VCM, and the sink-only fine  about 10% at every corner (cell charge runs    rows wake_cm_first and wake_cm_second. The
               pulses pull the common mode down, so the     in the design notes). Biasing the replica at   replica at the operating drain voltage is
               static error can reach 23 to 45 mV.          the outputs' drain voltage is not done.        not built
T3   serious   The fine sinks hang on VBN_CM, the CMFB's    Not fixed. With VBN_CM 45 mV above VREF_CM     rows finest_step_vbn_shift and
               actuator, so the finest step moves with the  the extracted driver's largest finest step     finest_step_vbn_shift_size of
               common-mode loop and may leave 0.1 to 0.35   reads 0.378 mV at ss_cold, above 0.35 mV, and  signoff/pulse_driver4.toml (VBN_CM 45 mV
               mV under a 45 mV shift of VBN_CM.            45 mV below it the smallest reads 0.114 mV at  either side of VREF_CM); the size row is
                                                            ff_hot. A static replica tap for the fine      missed at ss_cold and listed in
                                                            sinks would remove the dependence.             signoff/pending
T4   serious   The fine sinks conduct in power-down, and a  In power-down VBP is pulled to VDD, so the     ``wakeup`` pd_current_ua at ff_hot
               one-shot fired with no ramp current never    replica drops VREF_CM to 0 V, and RST_INT
               ends.                                        (held through power-down) ties VBN_CM to it.
                                                            The controllers are held idle by the reset,
                                                            so no one-shot fires.
T5   minor     Reset presetting only VBN_CM leaves the      Already in the design: the reset ties Vo to    rows wake_cm_first and wake_cm_second
               sense capacitors charged to Vo - VREF_CM     VCM as well as VBN_CM to VREF_CM.
               when the outputs drifted in power-down.
==== ========= ============================================ ============================================== ============================================

4. Review of the second driver's level-1 cell
=============================================

The level-1 cell of pulse_driver2 was given a drain-switched PMOS source
beside its steered sink (README, section 1.1, and design notes 3.7). The
changed description and its cell-charge and wake-up figures were reviewed
against the specification alone, by hand calculation with no simulation,
with each output's load taken as Ci2 in series with Cs2 + Cd2. The review
found the following cases. It worked through the headroom at 1.62 V and
-40 C, the common-mode charge per integration at ff_hot and ss_cold, and the
leakage in power-down, and found them to hold.

==== ========= ============================================ ============================================== ============================================
Case Severity  Failing case                                 Fix or reason for none                         Covered by
==== ========= ============================================ ============================================== ============================================
U1   medium    The level-1 differential charge doubles      Fixed. The modulator runs showed it too        rows second_integrator_dc and
               (2.08 to 4.25 fC at tt), so the second       (v2_track_mv 17.4 mV at tt). The sink was      second_integrator_neg at every corner
               integrator's residual doubles and the level  halved and the source lengthened to L = 1.5
               walks the overshoot in at most six pulses,   um, so the step is about 2.3 fC again (design
               not ten.                                     notes 3.7).
U2   low       The source exceeds the sink by 4.3% at tt,   The kept sizes match within 8% (design notes   ``wakeup`` wake_cm_second at every corner;
               25% at ss_cold and 9.1% at ff_hot, and no    3.7). No mismatch run of the level-1 cell      a mismatch run of the cell is not run
               mismatch case of the minimum PMOS is run.    charge is made.
U3   low       The cell charges predict a common mode       Not traced. The per-contributor charge of an   ``wakeup`` and ``cm_step``; the charge
               above VCM, while the output sits 16 to 42    integration is not measured.                   budget of one integration is not run
               mV below it, so about 10 fC per integration
               is unaccounted for.
U4   low       The charge bench holds the outputs at VCM    Not run. The crossing at ff, 1.62 V, 125 C     ``make crossings`` does not run ``wakeup``
               on 0.5 pF, not at the ends of the swing on   and the loaded bench are left for the
               the next stage's load, and the ff crossing   crossing runs.
               at 1.62 V is not run.
==== ========= ============================================ ============================================== ============================================

5. Review of the quiet comparator and the latch hold-off
========================================================

The drawn comparator was redrawn with shields beside its input lanes, and a
settle timer (a ramp on the preamp tail bias) was added to the first OTA,
which then fired its latch only when both the ready line and the timer
allowed it (design notes 3.29 and 3.30). The shielded drawing is kept
(design notes 3.38), once the one-shot latches were cleared by the
integrator reset (3.36). The settle timer is not kept (3.34, and section 6,
case X1). The cases that led to the change came from whole-OTA and
clean-clone runs, and are given in the following table.

==== ========= ============================================ ============================================== ============================================
Case Severity  Failing case                                 Fix or reason for none                         Covered by
==== ========= ============================================ ============================================== ============================================
Q1   serious   The drawn enable lines put -0.22 fC on the   Drawn and kept. VDD shields, moved enable      ``comparator_offset`` in
               floating virtual ground at every DONE1,      lanes, equal input lanes and tracks: +0.0036   signoff/comparator.toml at every corner;
               -0.41 mV against a 0.16 to 0.3 mV finest     fC (design notes 3.29). The drop reads         row ota1_done_drop, missed at ff_hot and
               step.                                        +0.036, +0.032 and +0.184 mV (3.42).           listed
Q2   serious   At ff_hot the latch fires 0.73 ns after the  Tried, not kept. The settle timer, and later   row ota1_wrong_decision, missed at every
               preamp release while Vg1 recovers from a     a preamp hold-off with a latch wait, cut the   corner and listed
               pulse, and decides the wrong sign at up to   ff_hot figure to 0.33 and 0.110 mV, but an
               0.87 mV; at tt decisions of the wrong sign   analog timer in the OTA control departs from
               follow large steps.                          the specification (section 6, X1). With the
                                                            LVT equalizer the kept circuit reads 0.21,
                                                            2.48 and 0.44 mV (design notes 3.30, 3.37,
                                                            3.40, 3.42).
Q3   serious   CI past its landing limit (104 to 119        ``.ci/run`` keeps 8 simulations at once (the   clean-clone ``.ci/run`` time in the README;
               minutes) through 14 simulations on 8 cores   drawn cells first, then the whole core).       ci_time stays listed against the
               and the 1e-5 deck of ota1_step.              ota1_step stays at 1e-5, because its figures   30 minutes that the specification aims at
                                                            are not converged at 1e-4 (design notes 3.31).
Q4   medium    cm_step met on figures that moved by up to   Device bypass removed from the deck, 3e-4      row cm_stability at every corner
               10 mV with device bypass, which is not       kept (design notes 3.32).
               converged.
Q5   serious   DONE1 came at 105 ns at tt and at 118 and    Fixed at the nominal corners. With the LVT     row ota1_done_time; DONE1 counts of
               123 ns at points beyond ss_cold in 16-cycle  equalizer every step and every modulator       modulator_dc and modulator_neg; the
               modulator runs, so the first OTA is short    integration reaches DONE1, at 87.9 ns and      crossings are not rerun
               of 110 ns beyond ss_cold.                    104.3 ns at ss_cold (design notes 3.42).
Q6   serious   A one-shot latch of each pulse driver came   Fixed. Every one-shot latch of both drivers    ``wakeup`` pd_current_ua at ff_hot; DRC, LVS
               out of the initial solution set and stayed   is cleared by the integrator reset, in the     and finest_step of signoff/pulse_driver4.toml
               on through power-down at ff_hot, 20.7 uA     schematics and the drawn pulse_driver4
               against a 10 uA row, because VBP at VDD      (design notes 3.36).
               leaves its ramp without current.
==== ========= ============================================ ============================================== ============================================

The changed description (the shielded drawing with its couplings and
offsets, the settle timer with its sizes and hold-off figures, and the
controller's new latch enable) was then reviewed against the specification
alone, by reading and hand calculation with no simulation. The review gave
the following cases. It worked through the ramp source's headroom at 1.62 V
and -40 C and at 1.98 V and 125 C, the ramp reset against the shortest
EN_PRA low time, glitches of HOLD at both EN_PRA edges, reset, DONE1, the
phase end, power-down and wake-up, the kickback into VB_PRE, and the
shields' new input capacitance and load balance, and found them to hold.

==== ========= ============================================ ============================================== ============================================
Case Severity  Failing case                                 Fix or reason for none                         Covered by
==== ========= ============================================ ============================================== ============================================
V1   serious   A full-scale step needs at least 28          Fixed by a shorter comparison. The LVT         ota1_done_time at ss_cold, met
               comparisons, 112 ns or more at 4.0 ns each   equalizer clears the preamp in each EN_PRA
               at ss_cold, before any wrong decision adds   low, and the full-scale step ends at 87.9 ns
               ten more.                                    at ss_cold (design notes 3.42).
V2   serious   A single-pole preamp that saw a dip keeps a  Not fixed. The reviewed fix keeps the preamp   row ota1_wrong_decision at ff_hot, listed
               term that decays as e^(-t/tau), so the       equalized until a timer started at the end of
               wrong-sign band only falls as                the driver pulse expires, and lets the logic
               1/(e^(t/tau) - 1): 0.63 mV at 0.91 ns and    line time the latch. It changes the phases of
               0.44 mV at 1.14 ns. About 1.8 ns is needed   the comparison and needs its own review and
               at ff_hot, which a ramp with a 1.5 ratio     runs.
               cannot give without 2.7 ns at ss_cold.
V3   medium    The ramp node carries about 10 fF besides    Checked at the nominal corners in the whole    ota1_step at ss_cold (comparison period in
               the 2.1 um MIM, so the hold-off at ss_cold   OTA: the ss_cold comparison took 3.86 ns       design notes 3.30); a mismatch run of the
               may reach the logic line (1.51 ns) and a     against 3.95 to 3.99 ns before (design notes   timer is not run
               mismatch draw can pass it.                   3.30). No mismatch run of the timer was made.
V4   medium    The ramp source draws about 30 uA on average Not fixed. The power row keeps its margin      row power at tt
               into its reset device, 52 to 56 uW that the  (0.8 mW against about 0.4 mW); a series switch
               power budget does not carry.                 would bring back the ss_cold headroom loss of
                                                            the driver's one-shot.
==== ========= ============================================ ============================================== ============================================

The settle timer that this review worked through is not kept (design
notes 3.34), and section 6 (case X1) found that an analog timer in the OTA
control departs from the specification, so V3 and V4 apply only to a
timer that the specification admits. The one-shot reset of Q6 is built
(design notes 3.36), and the phase change of V2 was built as versions F and
G of design notes 3.37, which are not kept for the same reason.

6. Review of the preamp hold-off and the one-shot reset
=======================================================

Two changes were described for review against the specification alone, by
reading with no simulation: a settle_timer cell that held the first OTA's
preamp equalized for about 0.3 ns after each decision (version F of design
notes 3.37), and a third input on the reset NOR of every one-shot of both
pulse drivers, the integrator reset RST (3.36). The review gave the
following cases.

==== ========= ============================================ ============================================== ============================================
Case Severity  Failing case                                 Fix or reason for none                         Covered by
==== ========= ============================================ ============================================== ============================================
W1   serious   In power-down the ramp node floats, and the  RST holds the ramp at VSS (3.37). Not kept.    ``wakeup`` pd_current_ua at ff_hot
               squaring inverter can rest mid-rail and draw
               crowbar current, near the 10 uA row.
W2   serious   The development time is the ready line       Seen in the whole OTA: 0.44 ns at ff_hot and   ota1_step, the offset samples (3.37);
               minus a bias-tracking hold-off, which do     12 offset samples spread wider (6.56 against   version F not kept
               not track, and it is shortest at ff and      5.03 mV sigma). A wait ramp was added (G).
               -40 C.
W3   serious   The hold-off is not shown to cover the kick  The kick and its settling read on the whole    ota1_step wrong_decision_mv (3.37)
               after coarse and finest pulses at every      OTA at tt and ff_hot; version G brought the
               corner.                                      ff_hot figure to 0.110 mV. Not kept.
W4   medium    The first comparison of a phase gets no      As before the change; not changed.             ota1_step wrong_decision_mv
               hold-off.
W5   medium    Shorter development raises the input-        Seen: 6.56 against 5.03 mV sigma in 12         row input_offset (30 samples in CI)
               referred latch offset.                       samples at tt (3.37).
W6   medium    DONE time and comparison count not given.    Read for F, G and the kept circuit (3.37,      row ota1_done_time
                                                            3.38).
W7   medium    Three PMOS in series slow the one-shot's set The RST PMOS is 2.52 um and the others 1.05    finest_step rows, signoff/pulse_driver4.toml
               edge and change the charge per level.        um: CMP_P to pulse_p 175, 275 and 132 ps
                                                            against 174, 273 and 130 ps (3.36).
W8   medium    A comparator output high while RST is high   Holds by design: RST sets PHI low, which       ``wakeup`` rows
               fires a pulse when RST falls.                holds EN_LTC low, so the latch outputs are
                                                            low through reset.
W9   medium    Power-up states rest on one initial          Scratch wakeup runs with all eight one-shots   ``wakeup`` pd_current_ua; the forced start is
               solution.                                    started set read 8.14 uA with the reset and    not a CI bench
                                                            32.6 uA without (3.36).
W10  low       The timer's current in the power row.        Not measured; not kept.                        row power
W11  low       An analog timer in the OTA control is a      Same as X1.                                    
               deviation from the specification.
W12  low       Points the description left unclear (gate    Answered in the second description.
               count, the measure of the hold-off, drawing,
               the second OTA, the level-0 current in
               power-down).
==== ========= ============================================ ============================================== ============================================

A second description added the wait ramp (version G) and the figures of F,
and was reviewed the same way. The review gave the following cases.

==== ========= ============================================ ============================================== ============================================
Case Severity  Failing case                                 Fix or reason for none                         Covered by
==== ========= ============================================ ============================================== ============================================
X1   blocking  The specification makes the OTA control a    Accepted. F and G are not kept, and the        the specification's block list; design notes
               gate-level netlist of kit cells with two     settle timer of 3.30 falls under the same      3.37 keeps the figures
               delay lines, and the plan gives each CB-OTA  case. Kit delay cells track the logic corner,
               four blocks, so an analog timer in the       so no hold-off of kit cells was built.
               control path departs from it.
X2   serious   The hold-off starts at the decision, not at  Not kept (X1).                                 ota1_step wrong_decision_mv
               the pulse end, and extracted wiring moves
               it.
X3   serious   The wait ramp was not run at ss and 125 C,   Not kept (X1).                                 ``make crossings``
               ff and 1.62 V, or against the passives.
X4   medium    Preamp development at ss_cold shrinks from   G at ss_cold ended a step with an undecided    ota1_step at ss_cold (3.37)
               1.51 to about 1.2 ns.                        latch at -0.13 mV. Not kept.
X5   serious   DONE time not shown at every corner.         Read for G and the kept circuit (3.37, 3.38).  row ota1_done_time
X6   medium    Twelve samples cannot separate the two       Accepted; the kept circuit runs its 30         row input_offset
               offset spreads.                              samples in CI.
X7   medium    HOLD and WAIT could glitch on a slow ramp    Not kept (X1).
               without hysteresis.
X8   medium    The first comparison after reset waits for   Not kept (X1).
               both ramps.
X9   medium    A set input high through reset fires a       As W8: the latch outputs are low while RST     ``wakeup`` rows
               pulse at the release of RST.                 is high.
X10  medium    The slower set edge moves the step sizes.    As W7; the smallest finest step fell by 3 to   finest_step rows of both configurations
                                                            12% from the N one-shot's shorter wiring.
X11  low       Power-down margin (8.7 uA against 10 uA).    Read at ff_hot: 8.14 uA with the reset.        row power_down_current
X12  low       Points left unclear (drawing, standalone     Not kept (X1).
               loads, ramp kickback into VB_PRE).
==== ========= ============================================ ============================================== ============================================
