* wakeup: dolstep in power-down with the clock running, then PD released
* ---------------------------------------------------------------------------
* wakeup.sp  wake-up of the macro through its sequencer
* ---------------------------------------------------------------------------
.param pd_release   = 3.06u
.param valid_cycles = 5
.param en_time      = 10n
.param reset_cycles = 0
* The sequencer makes EN_BIAS and RST_INT inside the macro, so the control
* drives of sources.sp load only their own resistors here.
.include $ROOT/benches/sources.sp
.include $ROOT/spice/ota1.spice
.include $ROOT/spice/ota2.spice
.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/integrator2.spice
.include $ROOT/spice/dolstep_core.spice
.include $ROOT/spice/dolstep.spice
* The common-mode windows are 50 to 100 mV wide, far above the default's error.
.option reltol=1e-3

* ------------------------------------------------------------------ macro
* PD is released 60 ns after a rise of CLK, clear of the sequencer's
* sampling edge.
vpd       pd_source 0 pwl(0 {vdd} {pd_release} {vdd} {pd_release+0.2n} 0)
rpd       pd_source pd 100
vin_p     vin_p 0 {vcm}
vin_n     vin_n 0 {vcm}
xdut      vdd 0 clk pd vinp vinn vrefp vrefn vcm ibias bit valid dolstep
cbit      bit 0 50f
cvalid    valid 0 50f

* After a long power-down the CMFB sink bias may have leaked to ground, or
* sit high after a supply glitch. The run starts it at ground, or at VDD
* with sink_start_high = 1, so the reset's replica preset has to restore it.
.param sink_start_high = 0
.ic v(xdut.xcore.xint1.xota.vbn_cm)={sink_start_high*vdd} v(xdut.xcore.xint2.xota.vbn_cm)={sink_start_high*vdd}

* nodes the figures need, so that the run keeps no other vectors
.save i(vdd) v(vdd) v(pd) v(valid) v(xdut.en_bias) v(xdut.rst_int)
+     v(xdut.xcore.vo1p) v(xdut.xcore.vo1n) v(xdut.xcore.vo2p) v(xdut.xcore.vo2n)
+     v(xdut.xcore.xint1.vgp) v(xdut.xcore.xint1.vgn)

* VALID is due about five cycles after the release, and the run goes on
* four cycles past it.
.tran 0.1n {pd_release+(valid_cycles+4)*period} 0 2n
.control
set num_threads=1
run

* ------------------------------------------------------------------ power-down
* .control sees no .param: the window ends at 3 us, before the release
meas tran pd_current avg i(vdd) from=1.75u to=3u
let pd_current_ua = -pd_current*1e6
echo "pd_current_ua = $&pd_current_ua"

* ------------------------------------------------------------------ wake-up
meas tran supply find v(vdd) at=2u
let half = supply/2
meas tran pd_fall when v(pd)=$&half fall=1
meas tran valid_rise when v(valid)=$&half rise=1 from=$&pd_fall
let wake_ns = (valid_rise-pd_fall)*1e9
echo "wake_ns = $&wake_ns"

* ------------------------------------------------------------------ common modes at VALID
let vo1cm = (v(xdut.xcore.vo1p)+v(xdut.xcore.vo1n))/2
let vo2cm = (v(xdut.xcore.vo2p)+v(xdut.xcore.vo2n))/2
let vg1cm = (v(xdut.xcore.xint1.vgp)+v(xdut.xcore.xint1.vgn))/2
meas tran vo1_cm find vo1cm at=$&valid_rise
meas tran vo2_cm find vo2cm at=$&valid_rise
meas tran vg1_cm find vg1cm at=$&valid_rise
echo "vo1_cm_v = $&vo1_cm"
echo "vo2_cm_v = $&vo2_cm"
echo "vg1_cm_v = $&vg1_cm"
rusage time
.endc
.end
