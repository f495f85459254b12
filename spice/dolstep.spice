* ---------------------------------------------------------------------------
* dolstep.spice  Dolstep macro, sequencer and modulator core
* ---------------------------------------------------------------------------
* The deck includes the core's levels and build/logic/sequencer.spice, the
* routed sequencer netlist.
.subckt dolstep VDD VSS CLK PD VINP VINN VREFP VREFN VCM IBIAS BIT VALID

* ------------------------------------------------------------------ sequencer
xseq      VDD VSS CLK PD EN_BIAS RST_INT VALID sequencer

* ------------------------------------------------------------------ wire loads
xw_en     EN_BIAS VSS sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xw_rst    RST_INT VSS sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1

* ------------------------------------------------------------------ core
xcore     VDD VSS CLK EN_BIAS RST_INT VINP VINN VREFP VREFN VCM IBIAS BIT dolstep_core
.ends dolstep
