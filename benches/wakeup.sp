* wakeup: dolstep_core in power-down with the clock running, then enabled
.param en_time = 3u
.param reset_cycles = 14
.include $ROOT/benches/core_fixture.sp
* The common-mode windows are 50 to 100 mV wide, far above the default's error.
.option reltol=1e-3
vin_p     vin_p 0 {vcm}
vin_n     vin_n 0 {vcm}

* After a long power-down the CMFB sink bias may have leaked to ground, or
* sit high after a supply glitch. The run starts it at ground, or at VDD
* with sink_start_high = 1, so the reset's replica preset has to restore it.
.param sink_start_high = 0
.ic v(xdut.xint1.xota.vbn_cm)={sink_start_high*vdd} v(xdut.xint2.xota.vbn_cm)={sink_start_high*vdd}

* nodes the figures need, so that the run keeps no other vectors
.save i(vdd) v(xdut.vo1p) v(xdut.vo1n) v(xdut.vo2p) v(xdut.vo2n) v(xdut.xint1.vgp) v(xdut.xint1.vgn)
.tran 0.1n {(reset_cycles+5)*period} 0 2n
.control
set num_threads=1
run
meas tran pd_current avg i(vdd) from=1.75u to=3u
let pd_current_ua = -pd_current*1e6
echo "pd_current_ua = $&pd_current_ua"
let vo1cm = (v(xdut.vo1p)+v(xdut.vo1n))/2
let vo2cm = (v(xdut.vo2p)+v(xdut.vo2n))/2
let vg1cm = (v(xdut.xint1.vgp)+v(xdut.xint1.vgn))/2
* .control sees no .param: 4620 ns is 120 ns into the fourth cycle after
* the reset release at 3560 ns
meas tran vo1_cm find vo1cm at=4620n
meas tran vo2_cm find vo2cm at=4620n
meas tran vg1_cm find vg1cm at=4620n
echo "vo1_cm_v = $&vo1_cm"
echo "vo2_cm_v = $&vo2_cm"
echo "vg1_cm_v = $&vg1_cm"
rusage time
.endc
.end
