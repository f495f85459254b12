* ---------------------------------------------------------------------------
* sources.sp  bench supply, references, bias current, clock and controls
* ---------------------------------------------------------------------------
* The deck sets en_time and reset_cycles and drives the nodes vin_p and vin_n.
* KLU runs these decks about a third faster than the default sparse solver
.option klu

.param period = 250n
.param vcm    = 0.9
.param vrefp  = 1.2
.param vrefn  = 0.6

* ------------------------------------------------------------------ supply
vdd       vdd_source 0 {vdd}
rdd       vdd_source vdd 0.5
cdd       vdd 0 100p

* ------------------------------------------------------------------ references
* board buffers with decoupling, 20 ohm each
vrefp_src refp_source 0 {vrefp}
rrefp     refp_source vrefp 20
crefp     vrefp 0 1n
vrefn_src refn_source 0 {vrefn}
rrefn     refn_source vrefn 20
crefn     vrefn 0 1n
vcm_src   cm_source 0 {vcm}
rcm       cm_source vcm 20
ccm       vcm 0 1n

* ------------------------------------------------------------------ bias current
* 10 uA pushed into IBIAS, with a 10 Mohm source resistance
ibias     vdd_bias ibias 10u
rbias     vdd_bias ibias 10meg
vbias     vdd_bias 0 {vdd}

* ------------------------------------------------------------------ clock and controls
vclk      clk_source 0 pulse(0 {vdd} 0 0.2n 0.2n {period/2-0.2n} {period})
rclk      clk_source clk 50
ven       en_source 0 pwl(0 0 {en_time} 0 {en_time+0.2n} {vdd})
ren       en_source en_bias 100
vrst      rst_source 0 pwl(0 {vdd} {reset_cycles*period+60n} {vdd} {reset_cycles*period+60.2n} 0)
rrst      rst_source rst_int 100

* ------------------------------------------------------------------ input
rinp      vin_p vinp 100
rinn      vin_n vinn 100
cinp      vinp 0 1p
cinn      vinn 0 1p

