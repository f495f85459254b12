* modulator_dc: whole core, 16 integrations from reset at +150 mV
.param en_time = 10n
.param reset_cycles = 2
.param vin_diff = 0.15
.include $ROOT/benches/core_fixture.sp
* 3e-4 with device bypass, for the run time: at ss_cold, where DONE1 is missed,
* recon_error_mv moved 3.2 mV from 1e-4, over a tenth of its margin, with the row met at both.
.option reltol=3e-4 bypass=1
vin_p     vin_p 0 {vcm + vin_diff/2}
vin_n     vin_n 0 {vcm - vin_diff/2}

* nodes the figures need, so that the run keeps no other vectors
.save v(clk) v(vinp) v(vinn) v(xdut.y) v(xdut.vo1p) v(xdut.vo1n) v(xdut.vo2p) v(xdut.vo2n) v(xdut.xint1.vgp) v(xdut.xint1.vgn) v(xdut.done1) v(xdut.done2) v(xdut.ph2) i(vdd) i(vbias) v(vdd_source)
.tran 0.1n 4.75u 0 2n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
run
meas tran supply_current avg i(vdd) from=625n to=4.625u
meas tran bias_current avg i(vbias) from=625n to=4.625u
* the bench's bias current counts as drawn from the supply
meas tran supply_voltage avg v(vdd_source) from=625n to=4.625u
let power_mw = -(supply_current + bias_current)*supply_voltage*1e3
echo "power_mw = $&power_mw"
linearize v(clk) v(vinp) v(vinn) v(xdut.y) v(xdut.vo1p) v(xdut.vo1n) v(xdut.vo2p) v(xdut.vo2n) v(xdut.xint1.vgp) v(xdut.xint1.vgn) v(xdut.done1) v(xdut.done2) v(xdut.ph2)
wrdata record.txt v(clk) v(vinp) v(vinn) v(xdut.y) v(xdut.vo1p) v(xdut.vo1n) v(xdut.vo2p) v(xdut.vo2n) v(xdut.xint1.vgp) v(xdut.xint1.vgn) v(xdut.done1) v(xdut.done2) v(xdut.ph2)
rusage time
.endc
.end
