* seq_pd_current: sequencer cells in power-down at ff_hot with the clock running
* ---------------------------------------------------------------------------
* seq_pd_current.sp  sequencer supply current in power-down
* ---------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/logic/sequencer.spice
.temp 125
.option reltol=1e-4

.param vdd    = 1.98
.param period = 250n

* ------------------------------------------------------------------ supply and inputs
vdd       vdd 0 {vdd}
vclk      clk_source 0 pulse(0 {vdd} 0 0.2n 0.2n {period/2-0.2n} {period} 8)
rclk      clk_source clk 50
vpd       pd_source 0 {vdd}
rpd       pd_source pd 100

* ------------------------------------------------------------------ sequencer and loads
xseq      vdd 0 clk pd en_bias rst_int valid sequencer
cen       en_bias 0 20f
crst      rst_int 0 20f
cvalid    valid 0 20f

* The clock runs for eight cycles and then stays low, so the last
* microsecond reads the leakage alone.
.save i(vdd)
.tran 0.05n 3u
.control
set num_threads=1
run
meas tran running avg i(vdd) from=1u to=2u
meas tran stopped avg i(vdd) from=2.5u to=3u
let pd_current_ua = -running*1e6
let leakage_ua = -stopped*1e6
echo "pd_current_ua = $&pd_current_ua"
echo "leakage_ua = $&leakage_ua"
.endc
.end
