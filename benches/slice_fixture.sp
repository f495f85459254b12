* ---------------------------------------------------------------------------
* slice_fixture.sp  first integrator with its clocks, bias and load
* ---------------------------------------------------------------------------
* The deck drives vin_p, vin_n, y_source and yb_source. The second
* integrator is the real load of the first.
.include $ROOT/benches/sources.sp
.include $ROOT/spice/ota1.spice
.include $ROOT/spice/ota2.spice
.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/integrator2.spice

* ------------------------------------------------------------------ clocks, bias, reset
xclk      vdd 0 clk en_bias ph1 ph1d ph2 ph2d strobe clockgen
xbias     vdd 0 ibias en_bias vb_pre vbp vref_cm bias
xrstin    rst_int 0 0 vdd vdd rst_intb sky130_fd_sc_hd__inv_1
xrsync    ph2 rst_int rst_intb 0 0 vdd vdd rstq sky130_fd_sc_hd__dfstp_2
xrst      rstq 0 0 vdd vdd rst  sky130_fd_sc_hd__buf_2
xrstb     rstq 0 0 vdd vdd rstb sky130_fd_sc_hd__inv_2

* ------------------------------------------------------------------ DAC bit from the bench
ry        y_source y 100
ryb       yb_source yb 100

* ------------------------------------------------------------------ integrators
xint1     vdd 0 vinp vinn vrefp vrefn vcm y yb ph1 ph1d ph2 ph2d rst rstb vb_pre vbp vref_cm vo1p vo1n done1 integrator1
xint2     vdd 0 vo1p vo1n vrefp vrefn vcm y yb ph1 ph1d ph2 ph2d rst rstb vb_pre vbp vref_cm vo2p vo2n done2 integrator2
