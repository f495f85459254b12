* ---------------------------------------------------------------------------
* core_fixture.sp  dolstep_core in its bench
* ---------------------------------------------------------------------------
.include $ROOT/benches/sources.sp
.include $ROOT/spice/ota1.spice
.include $ROOT/spice/ota2.spice
.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/integrator2.spice
.include $ROOT/spice/dolstep_core.spice

xdut      vdd 0 clk en_bias rst_int vinp vinn vrefp vrefn vcm ibias bit dolstep_core
cbit      bit 0 50f
