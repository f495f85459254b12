* finest_step_driver: drawn pulse_driver4 alone, finest pulses of both signs at Vo1 = -0.38, 0 and +0.38 V
.param en_time = 10n
.param reset_cycles = 0
.include $ROOT/benches/sources.sp
* In finest_step the smallest step moved by 0.012 mV, over a tenth of its 0.1 mV limit, from 1e-4 to 1e-5.
.option reltol=1e-5

vin_p     vin_p 0 {vcm}
vin_n     vin_n 0 {vcm}

* ------------------------------------------------------------------ bias
* VBP and VREF_CM come from ideal sources at the bias cell's operating point
* for the corner. IBIAS from sources.sp has no load here and sits at
* VDD + 100 V on its 10 Mohm, which touches nothing. The drivers' VBN_CM
* sits at VREF_CM, where the common-mode loop settles, and vbn_shift moves
* it as the loop does under a common-mode error.
.param vbn_shift = 0
vbp_src   vbp 0 {vbp_bias}
vcm_ref   vref_cm 0 {vref_cm_bias + vbn_shift}

* ------------------------------------------------------------------ comparator outputs
* kit inverters stand where the comparator's output buffers are
vcp       cmp_p_source 0 pulse({vdd} 0 1000n 0.1n 0.1n 0.6n 1)
rcp       cmp_p_source cmp_p_in 100
xcpi      cmp_p_in 0 0 vdd vdd cmp_p sky130_fd_sc_hd__inv_1
vcn       cmp_n_source 0 pulse({vdd} 0 1100n 0.1n 0.1n 0.6n 1)
rcn       cmp_n_source cmp_n_in 100
xcni      cmp_n_in 0 0 vdd vdd cmp_n sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------ amplitude code: finest step only
vamp_on   amp_on_source 0 {vdd}
ramp_on   amp_on_source amp_on 100
vamp_off  amp_off_source 0 0
ramp_off  amp_off_source amp_off 100

* ------------------------------------------------------------------ drivers at three output levels
.param swing = 0.19
* RST of the one-shot latches tied low
xlow      vdd 0 cmp_p cmp_n amp_off amp_off amp_off amp_on amp_off amp_off amp_off amp_on
+         0 vbp vref_cm vcm op_low on_low pulse_driver4
xmid      vdd 0 cmp_p cmp_n amp_off amp_off amp_off amp_on amp_off amp_off amp_off amp_on
+         0 vbp vref_cm vcm op_mid on_mid pulse_driver4
xhigh     vdd 0 cmp_p cmp_n amp_off amp_off amp_off amp_on amp_off amp_off amp_off amp_on
+         0 vbp vref_cm vcm op_high on_high pulse_driver4

* Each output sits on 0.5 pF, about its real load, returned to its source
* through 1 kOhm. The source current then carries the charge of a pulse
* within a few nanoseconds, with a time constant the time step resolves.
vop_low  op_low_source 0 {vcm - swing}
von_low  on_low_source 0 {vcm + swing}
vop_mid  op_mid_source 0 {vcm}
von_mid  on_mid_source 0 {vcm}
vop_high op_high_source 0 {vcm + swing}
von_high on_high_source 0 {vcm - swing}
rop_low  op_low_source op_low 1k
ron_low  on_low_source on_low 1k
rop_mid  op_mid_source op_mid 1k
ron_mid  on_mid_source on_mid 1k
rop_high op_high_source op_high 1k
ron_high on_high_source on_high 1k
cop_low  op_low 0 0.5p
con_low  on_low 0 0.5p
cop_mid  op_mid 0 0.5p
con_mid  on_mid 0 0.5p
cop_high op_high 0 0.5p
con_high on_high 0 0.5p

* nodes the figures need, so that the run keeps no other vectors
.save i(von_high) i(von_low) i(von_mid) i(vop_high) i(vop_low) i(vop_mid)
.tran 0.1n 1200n 0 0.2n
.control
set num_threads=1
run

* charge into each output in 10 ns from each pulse, less the charge of the
* 10 ns before it, which carries the same leakage
meas tran q_p_op_low integ i(vop_low) from=998n to=1008n
meas tran q_bp_op_low integ i(vop_low) from=988n to=998n
meas tran q_p_on_low integ i(von_low) from=998n to=1008n
meas tran q_bp_on_low integ i(von_low) from=988n to=998n
meas tran q_n_op_low integ i(vop_low) from=1098n to=1108n
meas tran q_bn_op_low integ i(vop_low) from=1088n to=1098n
meas tran q_n_on_low integ i(von_low) from=1098n to=1108n
meas tran q_bn_on_low integ i(von_low) from=1088n to=1098n
meas tran q_p_op_mid integ i(vop_mid) from=998n to=1008n
meas tran q_bp_op_mid integ i(vop_mid) from=988n to=998n
meas tran q_p_on_mid integ i(von_mid) from=998n to=1008n
meas tran q_bp_on_mid integ i(von_mid) from=988n to=998n
meas tran q_n_op_mid integ i(vop_mid) from=1098n to=1108n
meas tran q_bn_op_mid integ i(vop_mid) from=1088n to=1098n
meas tran q_n_on_mid integ i(von_mid) from=1098n to=1108n
meas tran q_bn_on_mid integ i(von_mid) from=1088n to=1098n
meas tran q_p_op_high integ i(vop_high) from=998n to=1008n
meas tran q_bp_op_high integ i(vop_high) from=988n to=998n
meas tran q_p_on_high integ i(von_high) from=998n to=1008n
meas tran q_bp_on_high integ i(von_high) from=988n to=998n
meas tran q_n_op_high integ i(vop_high) from=1098n to=1108n
meas tran q_bn_op_high integ i(vop_high) from=1088n to=1098n
meas tran q_n_on_high integ i(von_high) from=1098n to=1108n
meas tran q_bn_on_high integ i(von_high) from=1088n to=1098n

* Vg-referred step Sn = (q(OUTP) - q(OUTN)) / Ceff1, Ceff1 = 0.76 pF. A CMP_P
* pulse must move Vo1 negative and a CMP_N pulse positive, so both print
* positive when they go the right way. Charge pushed into an output enters
* its source at the + node, so i() is positive.
let ceff = 0.76e-12
let step_p_low = -((q_p_op_low - q_p_on_low) - (q_bp_op_low - q_bp_on_low)) / ceff * 1e3
let step_n_low = ((q_n_op_low - q_n_on_low) - (q_bn_op_low - q_bn_on_low)) / ceff * 1e3
echo "step_p_low_mv = $&step_p_low"
echo "step_n_low_mv = $&step_n_low"
let step_p_mid = -((q_p_op_mid - q_p_on_mid) - (q_bp_op_mid - q_bp_on_mid)) / ceff * 1e3
let step_n_mid = ((q_n_op_mid - q_n_on_mid) - (q_bn_op_mid - q_bn_on_mid)) / ceff * 1e3
echo "step_p_mid_mv = $&step_p_mid"
echo "step_n_mid_mv = $&step_n_mid"
let step_p_high = -((q_p_op_high - q_p_on_high) - (q_bp_op_high - q_bp_on_high)) / ceff * 1e3
let step_n_high = ((q_n_op_high - q_n_on_high) - (q_bn_op_high - q_bn_on_high)) / ceff * 1e3
echo "step_p_high_mv = $&step_p_high"
echo "step_n_high_mv = $&step_n_high"
let finest_min = min(min(min(step_p_low, step_n_low), min(step_p_mid, step_n_mid)), min(step_p_high, step_n_high))
let finest_max = max(max(max(step_p_low, step_n_low), max(step_p_mid, step_n_mid)), max(step_p_high, step_n_high))
echo "finest_step_min_mv = $&finest_min"
echo "finest_step_max_mv = $&finest_max"

* change of each sign's step across the three output levels, in percent of
* its step at mid-scale; charge that a cell dumps as it switches shows here
let spread_p = (max(max(step_p_low, step_p_mid), step_p_high) - min(min(step_p_low, step_p_mid), step_p_high)) / step_p_mid * 100
let spread_n = (max(max(step_n_low, step_n_mid), step_n_high) - min(min(step_n_low, step_n_mid), step_n_high)) / step_n_mid * 100
let spread = max(spread_p, spread_n)
echo "finest_spread_pct = $&spread"
rusage time
.endc
.end
