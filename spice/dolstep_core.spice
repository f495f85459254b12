* ---------------------------------------------------------------------------
* dolstep_core.spice  second-order CB-OTA delta-sigma modulator core
* ---------------------------------------------------------------------------
.subckt dolstep_core VDD VSS CLK EN_BIAS RST_INT VINP VINN VREFP VREFN VCM IBIAS BIT

* ------------------------------------------------------------------ clocks and bias
xclk      VDD VSS CLK EN_BIAS PH1 PH1D PH2 PH2D STROBE clockgen
xbias     VDD VSS IBIAS EN_BIAS VB_PRE VBP VREF_CM bias

* ------------------------------------------------------------------ reset
* RST_INT sets the reset at once and is released on the rise of PH2, so the
* first integration after release is a whole Phi2 with y = +1. The set works
* with the clock generator stopped.
xrstin    RST_INT VSS VSS VDD VDD RST_INTB sky130_fd_sc_hd__inv_1
xrsync    PH2 RST_INT RST_INTB VSS VSS VDD VDD RSTQ sky130_fd_sc_hd__dfstp_2
xrst      RSTQ VSS VSS VDD VDD RST  sky130_fd_sc_hd__buf_2
xrstb     RSTQ VSS VSS VDD VDD RSTB sky130_fd_sc_hd__inv_2

* ------------------------------------------------------------------ loop
xint1     VDD VSS VINP VINN VREFP VREFN VCM Y YB PH1 PH1D PH2 PH2D RST RSTB
+         VB_PRE VBP VREF_CM VO1P VO1N DONE1 integrator1
xint2     VDD VSS VO1P VO1N VREFP VREFN VCM Y YB PH1 PH1D PH2 PH2D RST RSTB
+         VB_PRE VBP VREF_CM VO2P VO2N DONE2 integrator2

* ------------------------------------------------------------------ quantizer
* strobe on DONE2, or on the fall of Phi1 when DONE2 has not come
xstb      DONE2 STROBE VSS VSS VDD VDD QSTROBE sky130_fd_sc_hd__or2_1
xq        VDD VSS VO2P VO2N QSTROBE RST Y YB quantizer

* ------------------------------------------------------------------ host output
* y is registered on the falling edge of CLK, the start of Phi2 that uses it
xclkb     CLK VSS VSS VDD VDD CLKB sky130_fd_sc_hd__inv_1
xbit      CLKB Y VSS VSS VDD VDD BIT sky130_fd_sc_hd__dfxtp_1
.ends dolstep_core
