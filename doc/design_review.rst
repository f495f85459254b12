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
               has leaked away and the outputs lose their   down and reset, the clock runs in reset, and   release); CMFB RST preset
               common mode within a few integrations.       reset is held two cycles after the bias.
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
