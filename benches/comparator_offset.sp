* comparator_offset: systematic input offset of the comparator by bisection
* ---------------------------------------------------------------------------
* comparator_offset.sp  trip point of the comparator at a 0.6 V common mode
* ---------------------------------------------------------------------------
.option klu
.option reltol=1e-5

.param vcm_in = 0.6
.param vd     = 0
.param period = 6n

* ------------------------------------------------------------------ supply
vdd       vdd_source 0 {vdd}
rdd       vdd_source vdd 0.5
cdd       vdd 0 100p

* ------------------------------------------------------------------ preamp tail bias
* 8.5 uA into a PMOS diode, as the bias cell's VB_PRE leg
ivb       vb 0 8.5u
rvb       vb 0 10meg
xpd       vb vb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+         nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
cvb       vb 0 1p

* ------------------------------------------------------------------ inputs
* virtual-ground common mode, 1 kOhm and 0.5 pF on each side
vinp      inp_source 0 {vcm_in + vd / 2}
vinn      inn_source 0 {vcm_in - vd / 2}
rinp      inp_source inp 1k
rinn      inn_source inn 1k
cinp      inp 0 0.5p
cinn      inn 0 0.5p

* ------------------------------------------------------------------ clocks through kit inverters
* EN_PRA drops for 0.5 ns to equalize the preamp, and EN_LTC is high from 3 ns
* to 5.7 ns, which leaves a small input time to regenerate at ss_cold
vpra      pra_source 0 pulse(0 {vdd} 0.2n 0.1n 0.1n 0.5n {period})
rpra      pra_source pra_in 100
xpra      pra_in 0 0 vdd vdd en_pra sky130_fd_sc_hd__inv_1
vltc      ltc_source 0 pulse({vdd} 0 3.0n 0.1n 0.1n 2.6n {period})
rltc      ltc_source ltc_in 100
xltc      ltc_in 0 0 vdd vdd en_ltc sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------ comparator and output loads
xdut      vdd 0 inp inn en_pra en_ltc vb outp outn comparator
xlp       outp 0 0 vdd vdd load_p sky130_fd_sc_hd__inv_1
xln       outn 0 0 vdd vdd load_n sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------ bisection
* Each trial runs three comparisons at one input and reads the third. OUTP
* high means INP above INN, so the trip point is the offset.
.control
set num_threads=1
let lo = -5e-3
let hi = 5e-3
let trials = 0
while trials < 16
  let mid = (lo + hi) / 2
  alterparam vd = $&mid
  reset
  tran 5p 18n 0 20p
  meas tran vp find v(outp) at=17.6n
  meas tran vn find v(outn) at=17.6n
  if abs(vp - vn) < 0.5
    echo "undecided trial at vd = $&mid"
  end
  if vp > vn
    let hi = mid
  else
    let lo = mid
  end
  let trials = trials + 1
end
let offset = 500 * (lo + hi)
let step = 1000 * (hi - lo)
echo "offset_mv = $&offset"
echo "resolution_mv = $&step"
rusage time
.endc
.end
