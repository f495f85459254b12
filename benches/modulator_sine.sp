* modulator_sine: whole core, 18 integrations of a 15.6 kHz sine at -3 dBFS
.param en_time = 10n
.param reset_cycles = 2
.param vin_peak = 0.42
.param fin = 15.625k
.include $ROOT/benches/core_fixture.sp
* The row is judged at tt alone, where modulator_dc reads the same recon_error_mv
* within 0.01 mV at 3e-4 and 1e-4; device bypass moved Vo1 at DONE1 by 0.22 mV at most.
.option reltol=3e-4 bypass=1
vin_p     vin_p 0 sin({vcm} {vin_peak/2} {fin} 0 0 0)
vin_n     vin_n 0 sin({vcm} {-vin_peak/2} {fin} 0 0 0)

* nodes the figures need, so that the run keeps no other vectors
.save v(clk) v(vinp) v(vinn) v(xdut.y) v(xdut.vo1p) v(xdut.vo1n) v(xdut.vo2p) v(xdut.vo2n) v(xdut.xint1.vgp) v(xdut.xint1.vgn) v(xdut.done1) v(xdut.done2) v(xdut.ph2)
.tran 0.1n 5.25u 0 2n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
run
linearize v(clk) v(vinp) v(vinn) v(xdut.y) v(xdut.vo1p) v(xdut.vo1n) v(xdut.vo2p) v(xdut.vo2n) v(xdut.xint1.vgp) v(xdut.xint1.vgn) v(xdut.done1) v(xdut.done2) v(xdut.ph2)
wrdata record.txt v(clk) v(vinp) v(vinn) v(xdut.y) v(xdut.vo1p) v(xdut.vo1n) v(xdut.vo2p) v(xdut.vo2n) v(xdut.xint1.vgp) v(xdut.xint1.vgn) v(xdut.done1) v(xdut.done2) v(xdut.ph2)
rusage time
.endc
.end
