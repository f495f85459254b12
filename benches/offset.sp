* offset: first integrator, three integrations at VIN = 0 with bits +1 -1 +1
.param en_time = 10n
.param reset_cycles = 2
.include $ROOT/benches/sampling_fixture.sp
* At 1e-3 a sample moved by up to 1.1 mV, at 3e-4 by 0.11 mV against 1e-4. With device
* bypass one sample missed DONE1 in its last integration, so bypass stays off here.
.option reltol=3e-4

* ------------------------------------------------------------------ input and bits
* the offset is read from Ci1 between the first DONE and the DONE two cycles
* later, across one +1 and one -1 DAC integration
vin_p     vin_p 0 {vcm}
vin_n     vin_n 0 {vcm}
vy        y_source 0 pwl(0 {vdd} 810.0n {vdd} 810.2n {0} 1060.0n {0} 1060.2n {vdd})
vyb       yb_source 0 pwl(0 0 810.0n {0} 810.2n {vdd} 1060.0n {vdd} 1060.2n {0})

* nodes the figures need, so that the run keeps no other vectors
.save v(ph2) v(done1) v(xint1.vgp) v(xint1.vgn) v(vo1p) v(vo1n)
.tran 0.1n 1260n 0 2n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
run
linearize v(ph2) v(done1) v(xint1.vgp) v(xint1.vgn) v(vo1p) v(vo1n)
wrdata record.txt v(ph2) v(done1) v(xint1.vgp) v(xint1.vgn) v(vo1p) v(vo1n)
rusage time
.endc
.end
