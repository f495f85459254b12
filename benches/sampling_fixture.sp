* ---------------------------------------------------------------------------
* sampling_fixture.sp  first integrator loaded by the second's sampling
* ---------------------------------------------------------------------------
* The deck drives vin_p, vin_n, y_source and yb_source.
.include $ROOT/benches/sources.sp
.include $ROOT/spice/ota1.spice
.include $ROOT/spice/integrator1.spice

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

* ------------------------------------------------------------------ second integrator's sampling network
* Cs2 and its switches as in integrator2, without the second OTA. The OTA
* is idle while Cs2 samples Vo1, and in Phi1 it holds Vg2 near VREFN with no
* differential left at DONE2, so the right plates return to VREFN in Phi1.
xs2_d     ph2d 0 0 vdd vdd ph2db sky130_fd_sc_hd__inv_2
xs2_2     ph2  0 0 vdd vdd ph2b  sky130_fd_sc_hd__inv_2
xs2_1     ph1  0 0 vdd vdd ph1b  sky130_fd_sc_hd__inv_2

xsin_p    vdd 0 vo1p cs2lp ph2d ph2db tgate_lvt
xsin_n    vdd 0 vo1n cs2ln ph2d ph2db tgate_lvt
xsrp_p    vdd 0 cs2rp vrefn ph2 ph2b tgate
xsrp_n    vdd 0 cs2rn vrefn ph2 ph2b tgate
xscm_p    vdd 0 cs2lp vcm ph1 ph1b tgate_lvt
xscm_n    vdd 0 cs2ln vcm ph1 ph1b tgate_lvt
xsg_p     vdd 0 cs2rp vrefn ph1 ph1b tgate
xsg_n     vdd 0 cs2rn vrefn ph1 ph1b tgate

xcs2p_00  cs2lp cs2rp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs2p_01  cs2lp cs2rp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs2p_02  cs2lp cs2rp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs2p_03  cs2lp cs2rp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs2n_00  cs2ln cs2rn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs2n_01  cs2ln cs2rn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs2n_02  cs2ln cs2rn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs2n_03  cs2ln cs2rn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
