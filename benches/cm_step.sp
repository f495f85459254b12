* cm_step: first integrator, common-mode kick on Vo1, read 8 cycles later
.param en_time = 10n
.param reset_cycles = 2
.param kick_time = {(reset_cycles+3)*period + 20n}
.include $ROOT/benches/slice_fixture.sp
* cm_error_mv read 20.2, 13.2 and 15.9 mV at tt at 1e-3, 3e-4 and 1e-4.
* Device bypass moved it by up to 10 mV at ss_cold and ff_hot, so it is off.
.option reltol=3e-4

* ------------------------------------------------------------------ input and bits
vin_p     vin_p 0 {vcm}
vin_n     vin_n 0 {vcm}
vy        y_source 0 pulse(0 {vdd} {(reset_cycles+1)*period+60n} 0.2n 0.2n {period-0.2n} {2*period})
vyb       yb_source 0 pulse({vdd} 0 {(reset_cycles+1)*period+60n} 0.2n 0.2n {period-0.2n} {2*period})

* ------------------------------------------------------------------ disturbance
* equal charge into both outputs while the first OTA is idle, about 36 fC
* each, which lifts the floating outputs by 240 to 310 mV across the corners
ikick_p   0 vo1p pulse(0 7.2u {kick_time} 0.2n 0.2n 5n 1)
ikick_n   0 vo1n pulse(0 7.2u {kick_time} 0.2n 0.2n 5n 1)

* nodes the figures need, so that the run keeps no other vectors
.save v(vo1p) v(vo1n) v(vcm)
.tran 0.1n {kick_time+8*period+10n} 0 2n
.control
set num_threads=1
run
let vocm = (v(vo1p)+v(vo1n))/2
* .control sees no .param: the kick is at 1270 ns, 20 ns into Phi1 of the
* fourth integration, and the reading is 8 cycles later in the same phase
meas tran cm_before find vocm at=1270n
meas tran cm_kicked find vocm at=1280n
meas tran cm_after  find vocm at=3270n
meas tran vcm_after find v(vcm) at=3270n
let cm_kick_mv  = (cm_kicked-cm_before)*1e3
let cm_error_mv = abs(cm_after-vcm_after)*1e3
echo "cm_kick_mv = $&cm_kick_mv"
echo "cm_error_mv = $&cm_error_mv"
rusage time
.endc
.end
