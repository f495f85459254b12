* ota1_step: first integrator, full-scale steps of both signs and three small steps
.param en_time = 10n
.param reset_cycles = 2
.include $ROOT/benches/slice_fixture.sp
* The figures of the staircase moved by more than a tenth of their margins
* between 1e-4 and 1e-5 at ff_hot, so the tighter tolerance stays.
.option reltol=1e-5

* ------------------------------------------------------------------ input and bits
vin_p     vin_p 0 pwl(0 {vcm} 440.0n {vcm} 440.2n {vcm+0.3} 690.0n {vcm+0.3} 690.2n {vcm-0.3} 940.0n {vcm-0.3} 940.2n {vcm+0.1} 1190.0n {vcm+0.1} 1190.2n {vcm+0.25} 1440.0n {vcm+0.25} 1440.2n {vcm-0.29})
vin_n     vin_n 0 pwl(0 {vcm} 440.0n {vcm} 440.2n {vcm-0.3} 690.0n {vcm-0.3} 690.2n {vcm+0.3} 940.0n {vcm+0.3} 940.2n {vcm-0.1} 1190.0n {vcm-0.1} 1190.2n {vcm-0.25} 1440.0n {vcm-0.25} 1440.2n {vcm+0.29})
vy        y_source 0 pwl(0 {vdd} 560.0n {vdd} 560.2n {0} 810.0n {0} 810.2n {vdd} 1060.0n {vdd} 1060.2n {vdd} 1310.0n {vdd} 1310.2n {vdd} 1560.0n {vdd} 1560.2n {0})
vyb       yb_source 0 pwl(0 0 560.0n {0} 560.2n {vdd} 810.0n {vdd} 810.2n {0} 1060.0n {0} 1060.2n {0} 1310.0n {0} 1310.2n {0} 1560.0n {0} 1560.2n {vdd})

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
