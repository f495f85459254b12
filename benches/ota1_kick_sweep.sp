* ota1_kick_sweep: first integrator, five kicks of alternating sign whose size sweeps the alignment
.param en_time = 10n
.param reset_cycles = 2
.include $ROOT/benches/slice_fixture.sp
* the tolerance of ota1_step, whose rows this sweep extends
.option reltol=1e-5

* ------------------------------------------------------------------ kick sizes
* Thirty kicks between 1.2 V (full-scale input against the opposite DAC level)
* and 0.55 V, seen as the differential input minus the DAC level. Vg1 takes
* about a fifth of a kick (Cs1 against Cs1 + Ci1), so 0.65 V at the input is
* about one level-0 step (the coarsest, 130 mV at Vg1 by review case T1), and
* the thirty kicks place the zero crossing of level 0 at every point of that
* step. kick_set (0 to 5) picks every sixth kick, so each run spans the range.
.param kick_set = 0
.param kset = {kick_set}
.param kick_span = 0.65
.param m1 = {1.2 - kick_span*(kset + 0)/29}
.param m2 = {1.2 - kick_span*(kset + 6)/29}
.param m3 = {1.2 - kick_span*(kset + 12)/29}
.param m4 = {1.2 - kick_span*(kset + 18)/29}
.param m5 = {1.2 - kick_span*(kset + 24)/29}
* odd kicks positive (bit -1, input m - 0.6), even kicks negative (bit +1,
* input 0.6 - m), so Vo1 stays within the swing
.param d1 = {m1 - 0.6}
.param d2 = {0.6 - m2}
.param d3 = {m3 - 0.6}
.param d4 = {0.6 - m4}
.param d5 = {m5 - 0.6}

* ------------------------------------------------------------------ input and bits
vin_p     vin_p 0 pwl(0 {vcm} 440.0n {vcm} 440.2n {vcm+d1/2} 690.0n {vcm+d1/2} 690.2n {vcm+d2/2} 940.0n {vcm+d2/2} 940.2n {vcm+d3/2} 1190.0n {vcm+d3/2} 1190.2n {vcm+d4/2} 1440.0n {vcm+d4/2} 1440.2n {vcm+d5/2})
vin_n     vin_n 0 pwl(0 {vcm} 440.0n {vcm} 440.2n {vcm-d1/2} 690.0n {vcm-d1/2} 690.2n {vcm-d2/2} 940.0n {vcm-d2/2} 940.2n {vcm-d3/2} 1190.0n {vcm-d3/2} 1190.2n {vcm-d4/2} 1440.0n {vcm-d4/2} 1440.2n {vcm-d5/2})
vy        y_source 0 pwl(0 {vdd} 560.0n {vdd} 560.2n {0} 810.0n {0} 810.2n {vdd} 1060.0n {vdd} 1060.2n {0} 1310.0n {0} 1310.2n {vdd} 1560.0n {vdd} 1560.2n {0})
vyb       yb_source 0 pwl(0 0 560.0n {0} 560.2n {vdd} 810.0n {vdd} 810.2n {0} 1060.0n {0} 1060.2n {vdd} 1310.0n {vdd} 1310.2n {0} 1560.0n {0} 1560.2n {vdd})

* nodes the figures need, so that the run keeps no other vectors
.save v(ph2) v(done1) v(xint1.vgp) v(xint1.vgn) v(vo1p) v(vo1n) v(xint1.xota.cmp_p) v(xint1.xota.cmp_n) v(xint1.xota.en_ltc)
.tran 0.1n 1760n 0 2n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
run
linearize v(ph2) v(done1) v(xint1.vgp) v(xint1.vgn) v(vo1p) v(vo1n) v(xint1.xota.cmp_p) v(xint1.xota.cmp_n) v(xint1.xota.en_ltc)
wrdata record.txt v(ph2) v(done1) v(xint1.vgp) v(xint1.vgn) v(vo1p) v(vo1n) v(xint1.xota.cmp_p) v(xint1.xota.cmp_n) v(xint1.xota.en_ltc)
rusage time
.endc
.end
