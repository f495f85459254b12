# ---------------------------------------------------------------------------
# blocks.py  block decks and figures for the model fit
# ---------------------------------------------------------------------------
import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .records import RecordError, column, falling_edges, read_wrdata, rising_edges, sample

PERIOD         = 250e-9
VCM            = 0.9
VO_LEVELS      = (-0.38, 0.0, 0.38)
LEVEL_TAGS     = ("lo", "mid", "hi")

# loop decks (s, V)
LOOP_INPUT     = 5e-3
LOOP_DECISIONS = 9          # fewest decisions, so at least 8 periods
PHI_RISE       = 2e-9
LOOP_STOP      = 90e-9       # still nine decisions at a 10 ns loop

# input-capacitance deck: bench clocks of COMPARE_PERIOD, windows of whole
# periods that start where the latch has just decided
COMPARE_PERIOD = 6e-9
COMPARE_PHASE  = 3.5e-9
CAP_STEP       = 10e-3      # V, differential
CAP_STEP_TIME  = 24e-9
CAP_BASE       = (1, 3)     # periods of the window before the step
CAP_WINDOW     = (3, 6)     # periods of the window around the step
CAP_STOP       = 40e-9

# charge decks, one slot per amplitude level (s)
SLOT_START     = 5e-9
SLOT           = 40e-9
BASE_P         = (6e-9, 14e-9)
PULSE_P        = (14e-9, 22e-9)
BASE_N         = (22e-9, 30e-9)
PULSE_N        = (30e-9, 38e-9)

# virtual-ground deck (s)
LEAK_WINDOW    = (100e-9, 1050e-9)
DONE_RISE      = 1100e-9
DONE_BASE      = (1060e-9, 1095e-9)
DONE_WINDOW    = (1095e-9, 1130e-9)
VG_STOP        = 1140e-9

# offset and noise decks
OFFSET_SPAN    = 5e-3       # V, the bracket starts at +-OFFSET_SPAN
OFFSET_TRIALS  = 16
NOISE_START    = 1e3        # Hz
NOISE_STOP     = 100e9      # Hz

FIGURE_LINE = re.compile(r"^figure\s+([a-z][a-z0-9_]*)\s*=\s*(\S*)\s*$")
TRIAL_LINE  = re.compile(r"^trial\s+(\S+)\s+vd\s+(\S+)\s+vp\s+(\S+)\s+vn\s+(\S+)\s*$")
TIME_LINE   = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")
ERROR_LINE  = re.compile(r"\berror\b|\bfailed\b|\baborted\b|timestep too small|singular matrix|"
                         r"no such vector|not available or has zero length", re.IGNORECASE)


class BlockError(RuntimeError):
    """A block deck failed, or one of its figures is missing or implausible."""


# ---------------------------------------------------------------- deck fragments

def _title_and_models(name, description, header, netlist, options):
    lines = [f"* blocks {name}: {description}",
             f'.include "{header}"',
             f'.include "{netlist}"']
    lines += [f".option {option}" for option in options]
    return "\n".join(lines) + "\n"


SUPPLY = """
* ------------------------------------------------------------------ supply
vdd       vdd_source 0 {vdd}
rdd       vdd_source vdd 0.5
cdd       vdd 0 100p
"""

REFERENCES = """
* ------------------------------------------------------------------ references
vrefp_src refp_source 0 1.2
rrefp     refp_source vrefp 20
crefp     vrefp 0 1n
vrefn_src refn_source 0 0.6
rrefn     refn_source vrefn 20
crefn     vrefn 0 1n
vcm_src   cm_source 0 0.9
rcm       cm_source vcm 20
ccm       vcm 0 1n
"""



def _enable(noisy=True):
    quiet = "" if noisy else " noisy=0"
    return f"""
* ------------------------------------------------------------------ bias enable
ven       en_source 0 {{vdd}}
ren       en_source en_bias 100{quiet}
"""


def _bias(tag="", noisy=True):
    """Bias cell fed with 10 uA through 10 Mohm, enabled from the start."""
    quiet = "" if noisy else " noisy=0"
    return f"""
* ------------------------------------------------------------------ bias{(' ' + tag) if tag else ''}
ibias{tag}    vdd_bias{tag} ibias{tag} 10u
rbias{tag}    vdd_bias{tag} ibias{tag} 10meg{quiet}
vbias{tag}    vdd_bias{tag} 0 {{vdd}}
xbias{tag}    vdd 0 ibias{tag} en_bias vb_pre{tag} vbp{tag} vref_cm{tag} bias
"""


WRITE_SETUP = """set wr_singlescale
set wr_vecnames
"""


def _control(body):
    return f"""
.control
set num_threads=1
{body.strip()}
rusage time
.endc
.end
"""


def _amp_ports(order, node):
    """AMP_P<k> and AMP_N<k> ports of a driver or controller, in port order."""
    return " ".join([f"{node}_p{k}" for k in range(order)] + [f"{node}_n{k}" for k in range(order)])


# ---------------------------------------------------------------- decks

def clock_deck(header, netlist):
    text = _title_and_models("clock", "clock generator phase windows at 4 MHz", header, netlist,
                             ["klu", "reltol=1e-4"])
    text += SUPPLY + """
* ------------------------------------------------------------------ clock and enable
vclk      clk_source 0 pulse(0 {vdd} 0 0.2n 0.2n 124.8n 250n)
rclk      clk_source clk 50
ven       en_source 0 {vdd}
ren       en_source en 100
xclkb     clk 0 0 vdd vdd clkb sky130_fd_sc_hd__inv_1

xclk      vdd 0 clk en ph1 ph1d ph2 ph2d strobe clockgen

* ------------------------------------------------------------------ phase loads
* The first gates and switch enables that each phase drives in the core,
* with the switches' terminals on a quiet node.
xl1_s1d   ph1d 0 0 vdd vdd ph1db1 sky130_fd_sc_hd__inv_2
xl1_sin1  vdd 0 quiet quiet ph1d ph1db1 tgate_lvt
xl1_sin2  vdd 0 quiet quiet ph1d ph1db1 tgate_lvt
xl1_sin3  vdd 0 quiet quiet ph1d ph1db1 tgate_lvt
xl1_sin4  vdd 0 quiet quiet ph1d ph1db1 tgate_lvt
xl1_s1    ph1 0 0 vdd vdd ph1b1 sky130_fd_sc_hd__inv_2
xl1_srp1  vdd 0 quiet quiet ph1 ph1b1 tgate
xl1_srp2  vdd 0 quiet quiet ph1 ph1b1 tgate
xl1_dp    ph2 vdd 0 0 vdd vdd dpb1 sky130_fd_sc_hd__nand2_2
xl1_dn    ph2 vdd 0 0 vdd vdd dnb1 sky130_fd_sc_hd__nand2_2
xl1_g     ph2 vdd vdd 0 0 vdd vdd gb1 sky130_fd_sc_hd__nand3_1
xl1_phi   ph2d vdd 0 0 vdd vdd phi1 sky130_fd_sc_hd__and2_1
xl1_cmfb  vdd 0 quiet quiet quiet quiet ph1 ph2 vdd cm1 cmfb

xl2_s2d   ph2d 0 0 vdd vdd ph2db2 sky130_fd_sc_hd__inv_2
xl2_sin1  vdd 0 quiet quiet ph2d ph2db2 tgate_lvt
xl2_sin2  vdd 0 quiet quiet ph2d ph2db2 tgate_lvt
xl2_sdl1  vdd 0 quiet quiet ph2d ph2db2 tgate_lvt
xl2_sdl2  vdd 0 quiet quiet ph2d ph2db2 tgate_lvt
xl2_s2    ph2 0 0 vdd vdd ph2b2 sky130_fd_sc_hd__inv_2
xl2_srp1  vdd 0 quiet quiet ph2 ph2b2 tgate
xl2_srp2  vdd 0 quiet quiet ph2 ph2b2 tgate
xl2_sdr1  vdd 0 quiet quiet ph2 ph2b2 tgate
xl2_sdr2  vdd 0 quiet quiet ph2 ph2b2 tgate
xl2_s1    ph1 0 0 vdd vdd ph1b2 sky130_fd_sc_hd__inv_2
xl2_scm1  vdd 0 quiet quiet ph1 ph1b2 tgate_lvt
xl2_scm2  vdd 0 quiet quiet ph1 ph1b2 tgate_lvt
xl2_dp    ph1 vdd 0 0 vdd vdd dpb2 sky130_fd_sc_hd__nand2_1
xl2_dn    ph1 vdd 0 0 vdd vdd dnb2 sky130_fd_sc_hd__nand2_1
xl2_g     ph1 vdd vdd 0 0 vdd vdd gb2 sky130_fd_sc_hd__nand3_1
xl2_phi   ph1d vdd 0 0 vdd vdd phi2 sky130_fd_sc_hd__and2_1
xl2_cmfb  vdd 0 quiet quiet quiet quiet ph2 ph1 vdd cm2 cmfb

xl_stb    0 strobe 0 0 vdd vdd qstrobe sky130_fd_sc_hd__or2_1
xl_rsync  ph2 0 vdd 0 0 vdd vdd rstq sky130_fd_sc_hd__dfstp_2
vquiet    quiet_source 0 0.9
rquiet    quiet_source quiet 20

.save v(ph1) v(ph1d) v(ph2) v(ph2d)
.tran 0.5n 515n
"""
    text += _control(WRITE_SETUP + "run\nwrdata clock.txt v(ph1) v(ph1d) v(ph2) v(ph2d)")
    return text


def loop_deck(header, netlist, order):
    name = f"loop{order}"
    text = _title_and_models(name, f"comparator and ota_control{order} deciding on a fixed input",
                             header, netlist, ["klu", "reltol=1e-4"])
    text += SUPPLY + REFERENCES + _enable() + _bias() + f"""
* ------------------------------------------------------------------ inputs
* Vg-like sources, 1 kOhm and 0.5 pF on each side
vinp_src  inp_source 0 {0.6 + LOOP_INPUT / 2:.6g}
rinp      inp_source inp 1k
cinp      inp 0 0.5p
vinn_src  inn_source 0 {0.6 - LOOP_INPUT / 2:.6g}
rinn      inn_source inn 1k
cinn      inn 0 0.5p

* ------------------------------------------------------------------ controller start
* PHI is driven by a kit and2, as in the integrator
vphi      phi_source 0 pulse(0 {{vdd}} {PHI_RISE:.6g} 0.2n 0.2n 1 2)
rphi      phi_source phi_in 100
xphi      phi_in vdd 0 0 vdd vdd phi sky130_fd_sc_hd__and2_1

* ------------------------------------------------------------------ comparator and control
xcmp      vdd 0 inp inn en_pra en_ltc vb_pre cmp_p cmp_n comparator
xctl      vdd 0 phi cmp_p cmp_n en_pra en_ltc {_amp_ports(order, 'amp')} done ota_control{order}
xdone     done 0 0 vdd vdd doneb sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------ driver as the load
* outputs held at VCM, one-shot reset low
xdrv      vdd 0 cmp_p cmp_n {_amp_ports(order, 'amp')} 0 vbp vref_cm vcm outp outn pulse_driver{order}
vop       op_source 0 0.9
rop       op_source outp 50
von       on_source 0 0.9
ron       on_source outn 50

.save v(phi) v(cmp_p) v(cmp_n)
.tran 0.1n {LOOP_STOP:.6g}
"""
    text += _control(WRITE_SETUP + f"run\nwrdata {name}.txt v(phi) v(cmp_p) v(cmp_n)")
    return text


def _comparator_fixture(inputs):
    """Comparator with bench enables through kit inverters, as its offset bench drives it."""
    return SUPPLY + f"""
* ------------------------------------------------------------------ preamp tail bias
* 8.5 uA into a PMOS diode, as the bias cell's VB_PRE leg
ivb       vb 0 8.5u
rvb       vb 0 10meg
xpd       vb vb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+         nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
cvb       vb 0 1p
{inputs}
* ------------------------------------------------------------------ clocks through kit inverters
* EN_PRA drops for 0.5 ns to equalize the preamp, and EN_LTC is high from 3 ns
* to 5.7 ns of every period
vpra      pra_source 0 pulse(0 {{vdd}} 0.2n 0.1n 0.1n 0.5n {COMPARE_PERIOD:.6g})
rpra      pra_source pra_in 100
xpra      pra_in 0 0 vdd vdd en_pra sky130_fd_sc_hd__inv_1
vltc      ltc_source 0 pulse({{vdd}} 0 3.0n 0.1n 0.1n 2.6n {COMPARE_PERIOD:.6g})
rltc      ltc_source ltc_in 100
xltc      ltc_in 0 0 vdd vdd en_ltc sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------ comparator and output loads
xdut      vdd 0 inp_pin inn_pin en_pra en_ltc vb outp outn comparator
xlp       outp 0 0 vdd vdd load_p sky130_fd_sc_hd__inv_1
xln       outn 0 0 vdd vdd load_n sky130_fd_sc_hd__inv_1
"""


def input_cap_deck(header, netlist):
    text = _title_and_models("input_cap", "comparator input capacitance while it compares",
                             header, netlist, ["klu", "reltol=1e-5"])
    high = 0.6 + LOOP_INPUT / 2
    low = 0.6 - LOOP_INPUT / 2
    edge = CAP_STEP_TIME + 0.2e-9
    text += _comparator_fixture(f"""
* ------------------------------------------------------------------ inputs
* Vg-like sources, 1 kOhm and 0.5 pF on each side. The input steps by
* {CAP_STEP * 1e3:g} mV differentially, and 0 V sources at the pins read the
* comparator's own input currents.
vinp      inp_source 0 pwl(0 {high:.6g} {CAP_STEP_TIME:.6g} {high:.6g} {edge:.6g} {high + CAP_STEP / 2:.6g})
vinn      inn_source 0 pwl(0 {low:.6g} {CAP_STEP_TIME:.6g} {low:.6g} {edge:.6g} {low - CAP_STEP / 2:.6g})
rinp      inp_source inp 1k
rinn      inn_source inn 1k
cinp      inp 0 0.5p
cinn      inn 0 0.5p
vprobe_p  inp inp_pin 0
vprobe_n  inn inn_pin 0
""")
    saves = "v(inp_pin) v(inn_pin) i(vprobe_p) i(vprobe_n) v(outp) v(outn)"
    text += f"\n.save {saves}\n.tran 0.1n {CAP_STOP:.6g}\n"
    text += _control(WRITE_SETUP + f"run\nwrdata input_cap.txt {saves}")
    return text


def offset_deck(header, netlist):
    text = _title_and_models("offset", "comparator trip point at a 0.6 V common mode by bisection",
                             header, netlist, ["klu", "reltol=1e-5"])
    text += "\n.param vd = 0\n" + _comparator_fixture("""
* ------------------------------------------------------------------ inputs
vinp      inp_source 0 {0.6 + vd / 2}
vinn      inn_source 0 {0.6 - vd / 2}
rinp      inp_source inp_pin 1k
rinn      inn_source inn_pin 1k
cinp      inp_pin 0 0.5p
cinn      inn_pin 0 0.5p
""")
    # Each trial runs three comparisons at one input and reads the third.
    # The sentinels show a measure that failed, which would keep its value.
    text += _control(f"""
let lo = {-OFFSET_SPAN:g}
let hi = {OFFSET_SPAN:g}
let trials = 0
while trials < {OFFSET_TRIALS}
  let mid = (lo + hi) / 2
  alterparam vd = $&mid
  reset
  tran 5p 18n 0 20p
  let vp = -100
  let vn = -100
  meas tran vp find v(outp) at=17.6n
  meas tran vn find v(outn) at=17.6n
  echo "trial $&trials vd $&mid vp $&vp vn $&vn"
  if vp > vn
    let hi = mid
  else
    let lo = mid
  end
  let trials = trials + 1
end
""")
    return text


def noise_deck(header, netlist):
    # No KLU here: it breaks .noise. Bench resistors are noiseless, so the
    # spectrum holds the comparator and bias cell alone.
    text = _title_and_models("noise", "comparator preamp noise, preamp enabled and latch reset",
                             header, netlist, [])
    text += """
* ------------------------------------------------------------------ supply
vdd       vdd_source 0 {vdd}
rdd       vdd_source vdd 0.5 noisy=0
cdd       vdd 0 100p
""" + _enable(noisy=False) + _bias(noisy=False) + """
* ------------------------------------------------------------------ inputs
vinp_src  inp_source 0 dc 0.6 ac 1
rinp      inp_source inp 1k noisy=0
cinp      inp 0 0.5p
vinn_src  inn_source 0 dc 0.6
rinn      inn_source inn 1k noisy=0
cinn      inn 0 0.5p

* ------------------------------------------------------------------ enables held through kit inverters
* EN_PRA high enables the preamp, EN_LTC low holds the latch in reset
vpra      pra_source 0 0
rpra      pra_source pra_in 100 noisy=0
xpra      pra_in 0 0 vdd vdd en_pra sky130_fd_sc_hd__inv_1
vltc      ltc_source 0 {vdd}
rltc      ltc_source ltc_in 100 noisy=0
xltc      ltc_in 0 0 vdd vdd en_ltc sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------ comparator and output loads
xdut      vdd 0 inp inn en_pra en_ltc vb_pre outp outn comparator
xlp       outp 0 0 vdd vdd load_p sky130_fd_sc_hd__inv_1
xln       outn 0 0 vdd vdd load_n sky130_fd_sc_hd__inv_1
"""
    text += _control(WRITE_SETUP + f"""
op
let en_pra_v = v(en_pra)
let en_ltc_v = v(en_ltc)
let latch_v = (v(xdut.lp) + v(xdut.ln)) / 2
let preamp_v = v(xdut.prp) - v(xdut.prn)
echo "figure noise_en_pra_v = $&en_pra_v"
echo "figure noise_en_ltc_v = $&en_ltc_v"
echo "figure noise_latch_v = $&latch_v"
echo "figure noise_preamp_out_v = $&preamp_v"
ac lin 1 {NOISE_START:g} {NOISE_START:g}
let gain = real(v(xdut.prp) - v(xdut.prn))
echo "figure noise_gain = $&gain"
noise v(xdut.prp, xdut.prn) vinp_src dec 20 {NOISE_START:g} {NOISE_STOP:g}
setplot noise1
wrdata noise.txt onoise_spectrum inoise_spectrum
setplot noise2
let total = onoise_total
echo "figure noise_onoise_total = $&total"
""")
    return text


def charge_deck(header, netlist, order):
    name = f"charge{order}"
    text = _title_and_models(name, f"pulse_driver{order} charge per pulse of each level",
                             header, netlist, ["klu", "reltol=1e-5"])
    stop = SLOT_START + order * SLOT
    first_p = SLOT_START + PULSE_P[0]
    first_n = SLOT_START + PULSE_N[0]
    text += SUPPLY + REFERENCES + _enable()
    for tag in LEVEL_TAGS:
        text += _bias(f"_{tag}")
    text += f"""
* ------------------------------------------------------------------ comparator outputs
* kit inverters stand where the comparator's output buffers are; one CMP_P
* and one CMP_N pulse in every slot
vcp       cmp_p_source 0 pulse({{vdd}} 0 {first_p:.6g} 0.1n 0.1n 0.6n {SLOT:.6g})
rcp       cmp_p_source cmp_p_in 100
xcpi      cmp_p_in 0 0 vdd vdd cmp_p sky130_fd_sc_hd__inv_1
vcn       cmp_n_source 0 pulse({{vdd}} 0 {first_n:.6g} 0.1n 0.1n 0.6n {SLOT:.6g})
rcn       cmp_n_source cmp_n_in 100
xcni      cmp_n_in 0 0 vdd vdd cmp_n sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------ amplitude code, level k in slot k
"""
    for level in range(order):
        start = SLOT_START + level * SLOT
        end = start + SLOT
        if level == 0:
            wave = f"pwl(0 {{vdd}} {end:.6g} {{vdd}} {end + 0.2e-9:.6g} 0)"
        else:
            wave = (f"pwl(0 0 {start:.6g} 0 {start + 0.2e-9:.6g} {{vdd}} "
                    f"{end:.6g} {{vdd}} {end + 0.2e-9:.6g} 0)")
        text += f"vamp{level}     amp{level}_source 0 {wave}\n"
        text += f"ramp{level}     amp{level}_source amp{level} 100\n"

    codes = " ".join([f"amp{k}" for k in range(order)] * 2)
    text += """
* ------------------------------------------------------------------ drivers at three output levels
* Each driver has its own bias cell, so that no driver's pulses kick the VBP
* of another. VBN_CM sits at VREF_CM, RST is low, and each output is held
* at VCM plus or minus half the level through 50 ohm.
"""
    saves = []
    for tag, level in zip(LEVEL_TAGS, VO_LEVELS):
        text += (f"xdrv_{tag}   vdd 0 cmp_p cmp_n {codes} 0 vbp_{tag} vref_cm_{tag} vcm "
                 f"op_{tag} on_{tag} pulse_driver{order}\n")
        text += f"vop_{tag}    op_{tag}_source 0 {VCM + level / 2:.6g}\n"
        text += f"von_{tag}    on_{tag}_source 0 {VCM - level / 2:.6g}\n"
        text += f"rop_{tag}    op_{tag}_source op_{tag} 50\n"
        text += f"ron_{tag}    on_{tag}_source on_{tag} 50\n"
        saves += [f"i(vop_{tag})", f"i(von_{tag})"]
    saves += ["v(cmp_p)", "v(cmp_n)", "v(vbp_mid)", "v(vref_cm_mid)"]
    text += f"\n.save {' '.join(saves)}\n.tran 0.1n {stop:.6g}\n"
    text += _control(WRITE_SETUP + f"run\nwrdata {name}.txt {' '.join(saves)}")
    return text


def _integrator1_vg(side, csl):
    units_s = "\n".join(f"xcs1{side}_{k}  {csl} csr1{side} sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85"
                        for k in range(5))
    units_i = "\n".join(f"xci1{side}_{k:02d} vcm vg1{side} sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85"
                        for k in range(20))
    return f"""
{units_s}
xsrp1{side}   vdd 0 csr1{side} vrefn idle idleb1 tgate
xsg1{side}_1  vdd 0 csr1{side} vg1{side}_sw g1 gb1 tgate
xsg1{side}_2  vdd 0 csr1{side} vg1{side}_sw g1 gb1 tgate
vprobe1{side} vg1{side}_sw vg1{side} 0
xrst1{side}   vdd 0 vg1{side} vrefn rst rstb tgate
{units_i}
xw1{side}     vg1{side} 0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
"""


def _integrator2_vg(side, cdl):
    units_s = "\n".join(f"xcs2{side}_{k}  vcm csr2{side} sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85"
                        for k in range(4))
    units_i = "\n".join(f"xci2{side}_{k}  vcm vg2{side} sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85"
                        for k in range(8))
    return f"""
{units_s}
xcd2{side}    {cdl} cdr2{side} sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsrp2{side}   vdd 0 csr2{side} vrefn idle idleb2 tgate
xsdr2{side}   vdd 0 cdr2{side} vrefn idle idleb2 tgate
xsg2{side}    vdd 0 csr2{side} vg2{side}_sw g2 gb2 tgate
xsgd2{side}   vdd 0 cdr2{side} vg2{side}_sw g2 gb2 tgate
vprobe2{side} vg2{side}_sw vg2{side} 0
xrst2{side}   vdd 0 vg2{side} vrefn rst rstb tgate
{units_i}
xw2{side}     vg2{side} 0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
"""


def virtual_ground_deck(header, netlist):
    text = _title_and_models("virtual_ground",
                             "virtual-ground drift through off switches and the charge of DONE",
                             header, netlist, ["klu", "reltol=1e-6", "abstol=1e-16", "vntol=1e-9"])
    text += SUPPLY + REFERENCES + f"""
* ------------------------------------------------------------------ phases, reset and DONE
* The reset ties Vg and the sampling plates to VREFN, then the integrating
* phase closes the Vg-side switches, which leaves Vg with Cs and Ci on it and
* every other switch off. DONE later opens the Vg-side switches. Each
* integrator takes the shared signals as its own idle and active phase.
vrstq     rstq_source 0 pwl(0 {{vdd}} 10n {{vdd}} 10.2n 0)
rrstq     rstq_source rstq 100
xrst      rstq 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
xrstb     rstq 0 0 vdd vdd rstb sky130_fd_sc_hd__inv_2
vidle     idle_source 0 pwl(0 {{vdd}} 12n {{vdd}} 12.2n 0)
ridle     idle_source idle_in 100
xidle     idle_in 0 0 vdd vdd idle sky130_fd_sc_hd__buf_4
vact      act_source 0 pwl(0 0 15n 0 15.2n {{vdd}})
ract      act_source act_in 100
xact      act_in 0 0 vdd vdd act sky130_fd_sc_hd__buf_4
vdone     done_source 0 pwl(0 {{vdd}} {DONE_RISE:.6g} {{vdd}} {DONE_RISE + 0.2e-9:.6g} 0)
rdone     done_source done_in 100
xdone     done_in 0 0 vdd vdd done sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------ first integrator, as integrator1
xinv_done1 done 0 0 vdd vdd doneb1 sky130_fd_sc_hd__inv_1
xnd_g1    act doneb1 rstb 0 0 vdd vdd gb1 sky130_fd_sc_hd__nand3_1
xinv_g1   gb1 0 0 vdd vdd g1 sky130_fd_sc_hd__inv_2
xinv_s11  idle 0 0 vdd vdd idleb1 sky130_fd_sc_hd__inv_2
""" + _integrator1_vg("p", "vrefp") + _integrator1_vg("n", "vrefn") + """
* ------------------------------------------------------------------ second integrator, as integrator2
xinv_done2 done 0 0 vdd vdd doneb2 sky130_fd_sc_hd__inv_1
xnd_g2    act doneb2 rstb 0 0 vdd vdd gb2 sky130_fd_sc_hd__nand3_1
xinv_g2   gb2 0 0 vdd vdd g2 sky130_fd_sc_hd__inv_2
xinv_s22  idle 0 0 vdd vdd idleb2 sky130_fd_sc_hd__inv_2
""" + _integrator2_vg("p", "vrefp") + _integrator2_vg("n", "vrefn")
    saves = ["v(vg1p)", "v(vg1n)", "v(vg2p)", "v(vg2n)", "i(vprobe1p)", "i(vprobe1n)",
             "i(vprobe2p)", "i(vprobe2n)", "v(g1)", "v(g2)"]
    text += f"\n.save {' '.join(saves)}\n.tran 1n {VG_STOP:.6g} 0 20n\n"
    text += _control(WRITE_SETUP + f"run\nwrdata virtual_ground.txt {' '.join(saves)}")
    return text


def mim_deck(header, netlist):
    text = _title_and_models("mim", "one 50 fF cap_mim_m3_1 unit", header, netlist, [])
    text += """
* ------------------------------------------------------------------ one unit, as the integrators draw it
vdrive    top 0 dc 0.9 ac 1
xunit     top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
vmeter    bottom 0 dc 0.6
"""
    text += _control("""
ac lin 1 1meg 1meg
let unit = imag(i(vmeter)) / (2 * pi * 1e6)
echo "figure mim_unit_f = $&unit"
""")
    return text


# ---------------------------------------------------------------- log reading

def read_log(path):
    """Figure lines, trial lines and analysis time of one ngspice log."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path}: no run log")
    text = path.read_text(errors="replace")
    problems = [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]
    if problems:
        raise BlockError(f"{path}: ngspice reported: {problems[0]}")

    figures = {}
    trials = []
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            name, value = match.groups()
            if name in figures:
                raise BlockError(f"{path}: figure {name} printed twice")
            figures[name] = _number(value, f"{path}: figure {name}")
            continue
        match = TRIAL_LINE.match(line.strip())
        if match:
            trials.append(tuple(_number(value, f"{path}: trial line {line.strip()!r}")
                                for value in match.groups()))
    times = TIME_LINE.findall(text)
    if not times:
        raise BlockError(f"{path}: ngspice printed no analysis time, so the run did not finish")
    return {"figures": figures, "trials": trials, "seconds": float(times[-1])}


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise BlockError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise BlockError(f"{where}: {text!r} is not finite")
    return value


def need(figures, name, where):
    if name not in figures:
        raise BlockError(f"{where}: figure {name} is missing")
    return figures[name]


def load_record(path, scale="time"):
    try:
        return read_wrdata(path, scale=scale)
    except RecordError as error:
        raise BlockError(str(error)) from None


def vector(record, name):
    try:
        return column(record, name)
    except RecordError as error:
        raise BlockError(str(error)) from None


# ---------------------------------------------------------------- figures

def _trapezoid(values, points):
    values = np.asarray(values, dtype=float)
    points = np.asarray(points, dtype=float)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2)


def integrate(record, name, start, stop):
    """Trapezoidal integral of one vector over [start, stop], ends interpolated."""
    time = record["time"]
    if start < time[0] or stop > time[-1] or stop <= start:
        raise BlockError(f"integral of {name} over {start:g} to {stop:g} s lies outside the record")
    values = vector(record, name)
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    levels = np.concatenate((np.interp([start], time, values), values[inside],
                             np.interp([stop], time, values)))
    return _trapezoid(levels, points)


def clock_figures(record, vdd):
    """Windows from each delayed phase's rise to its phase's fall, second cycle."""
    threshold = vdd / 2
    figures = {}
    for phase, start in (("ph1", PERIOD), ("ph2", 1.5 * PERIOD)):
        rises = rising_edges(record, f"v({phase}d)", threshold)
        falls = falling_edges(record, f"v({phase})", threshold)
        rise = rises[(rises >= start) & (rises < start + PERIOD / 2)]
        if rise.size != 1:
            raise BlockError(f"{phase}d: {rise.size} rising edges in its half cycle, expected 1")
        fall = falls[(falls > rise[0]) & (falls < rise[0] + PERIOD / 2)]
        if fall.size != 1:
            raise BlockError(f"{phase}: {fall.size} falling edges after {phase}d rose, expected 1")
        window = fall[0] - rise[0]
        figures[f"{phase}_window_ns"] = window * 1e9
    return figures


def loop_figures(record, vdd):
    threshold = vdd / 2
    phi = rising_edges(record, "v(phi)", threshold)
    if phi.size != 1:
        raise BlockError(f"PHI rose {phi.size} times, expected once")
    positive = rising_edges(record, "v(cmp_p)", threshold)
    negative = rising_edges(record, "v(cmp_n)", threshold)
    if negative.size:
        raise BlockError(f"{negative.size} CMP_N decisions on a positive input")
    if positive.size and positive[0] < phi[0]:
        raise BlockError("CMP_P rose before PHI")
    if positive.size < LOOP_DECISIONS:
        raise BlockError(f"{positive.size} decisions, expected at least {LOOP_DECISIONS}")

    gaps = np.diff(positive)
    if gaps.max() > 1.5 * np.median(gaps):
        raise BlockError(f"a comparison took {gaps.max() * 1e9:.3g} ns against a median of "
                         f"{np.median(gaps) * 1e9:.3g} ns")
    return {
        "first_decision_ns": (positive[0] - phi[0]) * 1e9,
        "comparison_ns": (positive[-1] - positive[0]) / (positive.size - 1) * 1e9,
        "decisions": float(positive.size),
    }


def input_cap_figures(record, vdd):
    """Input capacitance from the charge of a differential step.

    The bench clocks make every period alike, so the kickback carries no
    charge into a pin over whole periods. The window before the step shows
    how nearly, and is taken off the window around it, whose charge over the
    pin's swing is the capacitance. Both windows start just after a decision.
    """
    threshold = vdd / 2
    decisions = rising_edges(record, "v(outp)", threshold)
    expected = int(CAP_STOP // COMPARE_PERIOD)
    if decisions.size < expected - 1:
        raise BlockError(f"{decisions.size} decisions in {expected} periods")
    if rising_edges(record, "v(outn)", threshold).size:
        raise BlockError("OUTN decided on a positive input")

    def edges(periods):
        return [COMPARE_PHASE + count * COMPARE_PERIOD for count in periods]

    base = edges(CAP_BASE)
    window = edges(CAP_WINDOW)
    if not window[0] < CAP_STEP_TIME < window[1] - 5e-9:
        raise BlockError("the step does not lie inside its window")
    figures = {}
    values = []
    for side, pin in (("p", "v(inp_pin)"), ("n", "v(inn_pin)")):
        current = f"i(vprobe_{side})"
        swing = sample(record, pin, window)
        moved = float(swing[1] - swing[0])
        if abs(moved) < 0.4 * CAP_STEP:
            raise BlockError(f"{pin} moved {moved * 1e3:.3g} mV across the step")
        step = integrate(record, current, *window)
        rest = integrate(record, current, *base) * (window[1] - window[0]) / (base[1] - base[0])
        values.append((step - rest) / moved)
        figures[f"input_cap_{side}_ff"] = values[-1] * 1e15
        figures[f"input_cap_rest_{side}_fc"] = rest * 1e15
    figures["input_cap_ff"] = float(np.mean(values)) * 1e15
    return figures


def offset_figures(trials, vdd):
    """Replays the bisection from its trial lines; the offset is the final midpoint."""
    if len(trials) != OFFSET_TRIALS:
        raise BlockError(f"{len(trials)} bisection trials, expected {OFFSET_TRIALS}")
    low, high = -OFFSET_SPAN, OFFSET_SPAN
    for number, (index, vd, vp, vn) in enumerate(trials):
        middle = (low + high) / 2
        if int(index) != number or abs(vd - middle) > 1e-5 * OFFSET_SPAN:
            raise BlockError(f"trial {number}: input {vd:g} V, expected {middle:g} V")
        if vp == -100 or vn == -100:
            raise BlockError(f"trial {number}: the output measure failed")
        if abs(vp - vn) < vdd / 2:
            raise BlockError(f"trial {number}: undecided at {vd * 1e3:.4g} mV "
                             f"(OUTP {vp:.3g} V, OUTN {vn:.3g} V)")
        if vp > vn:
            high = middle
        else:
            low = middle
    if high >= OFFSET_SPAN or low <= -OFFSET_SPAN:
        raise BlockError("the trip point lies outside the bisection bracket")
    return {"offset_mv": (low + high) / 2 * 1e3, "offset_resolution_mv": (high - low) * 1e3}


def noise_figures(spectrum, figures, vdd):
    """Input-referred rms noise per decision, an estimate from .noise.

    The latch resolves the preamp output at the instant it fires, so the
    preamp's output noise integrated over the whole band, divided by its
    low-frequency gain, is taken as the spread of one decision. The latch's
    own noise, which enters divided by the preamp gain, is left out.
    """
    where = "noise"
    gain = need(figures, "noise_gain", where)
    if gain <= 0:
        raise BlockError(f"{where}: preamp gain {gain:g} is not positive")
    if need(figures, "noise_en_pra_v", where) < 0.9 * vdd:
        raise BlockError(f"{where}: EN_PRA is not high at the operating point")
    if need(figures, "noise_en_ltc_v", where) > 0.1 * vdd:
        raise BlockError(f"{where}: EN_LTC is not low at the operating point")
    if need(figures, "noise_latch_v", where) < 0.9 * vdd:
        raise BlockError(f"{where}: the latch is not in reset at the operating point")

    frequency = spectrum["frequency"]
    density = vector(spectrum, "onoise_spectrum")
    if frequency[0] > 1.01 * NOISE_START or frequency[-1] < 0.99 * NOISE_STOP:
        raise BlockError(f"{where}: spectrum covers {frequency[0]:g} to {frequency[-1]:g} Hz")
    if np.any(density <= 0):
        raise BlockError(f"{where}: output noise is zero or negative")
    output = math.sqrt(_trapezoid(density ** 2, frequency))
    total = need(figures, "noise_onoise_total", where)
    if abs(output - total) > 0.02 * total:
        raise BlockError(f"{where}: integrated output noise {output:g} V against ngspice's {total:g} V")
    referred = vector(spectrum, "inoise_spectrum")
    spectrum_gain = float(density[0] / referred[0])
    if abs(spectrum_gain - gain) > 0.01 * gain:
        raise BlockError(f"{where}: .noise gain {spectrum_gain:g} against .ac gain {gain:g}")
    return {"noise_mv": output / gain * 1e3, "noise_output_mv": output * 1e3}


def charge_figures(record, order, vdd):
    """Differential charge (OUTP minus OUTN) of each pulse, less an equal window before it."""
    threshold = vdd / 2
    for name in ("v(cmp_p)", "v(cmp_n)"):
        if rising_edges(record, name, threshold).size != order:
            raise BlockError(f"{name} did not pulse once in each of {order} slots")
    # the pulses kick the bias, so it is read where every slot is quiet
    quiet = SLOT_START + np.arange(order) * SLOT + BASE_P[0]
    for name in ("v(vbp_mid)", "v(vref_cm_mid)"):
        values = sample(record, name, quiet)
        if np.ptp(values) > 1e-3:
            raise BlockError(f"{name} moved {np.ptp(values) * 1e3:.3g} mV between slots, "
                             "so the bias had not settled")

    def differential(tag, window, slot):
        start = slot + window[0]
        stop = slot + window[1]
        into_p = integrate(record, f"i(vop_{tag})", start, stop)
        into_n = integrate(record, f"i(von_{tag})", start, stop)
        return into_p - into_n

    positive = []
    negative = []
    for level in range(order):
        slot = SLOT_START + level * SLOT
        positive.append([(differential(tag, PULSE_P, slot) - differential(tag, BASE_P, slot)) * 1e15
                         for tag in LEVEL_TAGS])
        negative.append([(differential(tag, PULSE_N, slot) - differential(tag, BASE_N, slot)) * 1e15
                         for tag in LEVEL_TAGS])
    return {"level_charge_fc": positive, "level_charge_n_fc": negative}


def virtual_ground_figures(record, vdd):
    threshold = vdd / 2
    figures = {}
    start, stop = LEAK_WINDOW
    for stage in (1, 2):
        gate = f"v(g{stage})"
        if np.min(sample(record, gate, np.linspace(start, stop, 20))) < threshold:
            raise BlockError(f"{gate} fell during the drift window")
        falls = falling_edges(record, gate, threshold)
        falls = falls[falls > DONE_RISE]
        if falls.size != 1 or falls[0] > DONE_WINDOW[1] - 10e-9:
            raise BlockError(f"{gate} did not fall once soon after DONE")

        positive = sample(record, f"v(vg{stage}p)", [start, stop])
        negative = sample(record, f"v(vg{stage}n)", [start, stop])
        span_us = (stop - start) * 1e6
        figures[f"vg{stage}_leak_mv_per_us"] = ((positive[1] - negative[1]) - (positive[0] - negative[0])) \
            * 1e3 / span_us
        figures[f"vg{stage}_leak_cm_mv_per_us"] = ((positive[1] + negative[1]) - (positive[0] + negative[0])) \
            / 2 * 1e3 / span_us

        charges = {}
        for side in ("p", "n"):
            name = f"i(vprobe{stage}{side})"
            charges[side] = (integrate(record, name, *DONE_WINDOW) - integrate(record, name, *DONE_BASE)) * 1e15
            figures[f"vg{stage}_done_charge_{side}_fc"] = charges[side]
        figures[f"vg{stage}_done_charge_fc"] = charges["p"] - charges["n"]
    return figures


# ---------------------------------------------------------------- checks

def check_signs(results):
    """Plausibility of every figure the fit reads; returns a list of problems."""
    problems = []

    def every_number(value, path):
        if isinstance(value, list):
            for index, item in enumerate(value):
                every_number(item, f"{path}[{index}]")
        elif isinstance(value, dict):
            for key, item in value.items():
                every_number(item, f"{path}.{key}")
        elif isinstance(value, str):
            return
        elif not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            problems.append(f"{path} is not a number: {value!r}")

    every_number(results, "blocks")
    if problems:
        return problems

    for name in ("ph1_window_ns", "ph2_window_ns"):
        window = results["clock"][name]
        if not 0 < window < PERIOD / 2 * 1e9:
            problems.append(f"clock.{name} = {window:g} ns lies outside its half cycle")
    if results["mim_unit_ff"] <= 0:
        problems.append(f"mim_unit_ff = {results['mim_unit_ff']:g} is not positive")

    for ota, order in (("ota1", 4), ("ota2", 2)):
        block = results[ota]
        for name in ("first_decision_ns", "comparison_ns", "noise_mv", "input_cap_ff"):
            if block[name] <= 0:
                problems.append(f"{ota}.{name} = {block[name]:g} is not positive")
        if abs(block["offset_mv"]) >= OFFSET_SPAN * 1e3:
            problems.append(f"{ota}.offset_mv = {block['offset_mv']:g} lies on the bisection bracket")
        for key in ("level_charge_fc", "level_charge_n_fc"):
            rows = block[key]
            if len(rows) != order or any(len(row) != len(VO_LEVELS) for row in rows):
                problems.append(f"{ota}.{key} is not {order} rows of {len(VO_LEVELS)}")
                continue
            # a CMP_P pulse sinks from OUTP and sources into OUTN
            wrong = [value for row in rows for value in row
                     if (value >= 0 if key == "level_charge_fc" else value <= 0)]
            if wrong:
                problems.append(f"{ota}.{key} holds charges of the wrong sign: {wrong}")
            middle = [abs(row[1]) for row in rows]
            if any(finer >= coarser for coarser, finer in zip(middle, middle[1:])):
                problems.append(f"{ota}.{key} does not fall from level 0 to level {order - 1}: {middle}")
    return problems


# ---------------------------------------------------------------- runs

@dataclass
class Deck:
    name: str
    build: object
    record: str = ""
    scale: str = "time"


def deck_list():
    return [
        Deck("clock", clock_deck, "clock.txt"),
        Deck("loop4", lambda header, netlist: loop_deck(header, netlist, 4), "loop4.txt"),
        Deck("loop2", lambda header, netlist: loop_deck(header, netlist, 2), "loop2.txt"),
        Deck("input_cap", input_cap_deck, "input_cap.txt"),
        Deck("offset", offset_deck),
        Deck("noise", noise_deck, "noise.txt", "frequency"),
        Deck("charge4", lambda header, netlist: charge_deck(header, netlist, 4), "charge4.txt"),
        Deck("charge2", lambda header, netlist: charge_deck(header, netlist, 2), "charge2.txt"),
        Deck("virtual_ground", virtual_ground_deck, "virtual_ground.txt"),
        Deck("mim", mim_deck),
    ]


def deck_figures(deck, folder, vdd):
    """Figures of one finished deck, from its log and its record."""
    log = read_log(folder / "run.log")
    record = load_record(folder / deck.record, deck.scale) if deck.record else None
    if deck.name == "clock":
        figures = clock_figures(record, vdd)
    elif deck.name.startswith("loop"):
        figures = loop_figures(record, vdd)
    elif deck.name == "input_cap":
        figures = input_cap_figures(record, vdd)
    elif deck.name == "offset":
        figures = offset_figures(log["trials"], vdd)
    elif deck.name == "noise":
        figures = noise_figures(record, log["figures"], vdd)
        figures.update(log["figures"])
    elif deck.name.startswith("charge"):
        figures = charge_figures(record, int(deck.name[-1]), vdd)
    elif deck.name == "virtual_ground":
        figures = virtual_ground_figures(record, vdd)
    elif deck.name == "mim":
        figures = {"mim_unit_ff": need(log["figures"], "mim_unit_f", "mim") * 1e15}
    else:
        raise BlockError(f"no reader for deck {deck.name}")
    return figures, log["seconds"]


def run_deck(deck, root, header, netlist):
    folder = root / deck.name
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.iterdir():
        if stale.is_file():
            stale.unlink()
    (folder / "deck.sp").write_text(deck.build(header, netlist))
    started = time.monotonic()
    try:
        done = subprocess.run(["ngspice", "-b", "-o", "run.log", "deck.sp"], cwd=folder,
                              stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise BlockError("ngspice is not on PATH") from None
    wall = time.monotonic() - started
    (folder / "ngspice.out").write_text(done.stdout)
    if done.returncode != 0:
        raise BlockError(f"{deck.name}: ngspice exited with {done.returncode}")
    return folder, wall


def assemble(figures, corner, vdd, temp):
    def ota(loop, charge, stage):
        return {
            "first_decision_ns": figures[loop]["first_decision_ns"],
            "comparison_ns": figures[loop]["comparison_ns"],
            "offset_mv": figures["offset"]["offset_mv"],
            "noise_mv": figures["noise"]["noise_mv"],
            "input_cap_ff": figures["input_cap"]["input_cap_ff"],
            "vo_levels_v": list(VO_LEVELS),
            "level_charge_fc": figures[charge]["level_charge_fc"],
            "level_charge_n_fc": figures[charge]["level_charge_n_fc"],
            "done_charge_fc": figures["virtual_ground"][f"vg{stage}_done_charge_fc"],
            "leak_mv_per_us": figures["virtual_ground"][f"vg{stage}_leak_mv_per_us"],
        }

    return {
        "corner": corner,
        "vdd": vdd,
        "temp": temp,
        "clock": {
            "ph2_window_ns": figures["clock"]["ph2_window_ns"],
            "ph1_window_ns": figures["clock"]["ph1_window_ns"],
        },
        "mim_unit_ff": figures["mim"]["mim_unit_ff"],
        "ota1": ota("loop4", "charge4", 1),
        "ota2": ota("loop2", "charge2", 2),
    }


def print_figures(deck, figures):
    for name, value in figures.items():
        label = name if name.startswith(deck) else f"{deck}_{name}"
        if isinstance(value, list):
            for level, row in enumerate(value):
                for tag, item in zip(LEVEL_TAGS, row):
                    print(f"{label}_{level}_{tag} = {item:.6g}")
        else:
            print(f"{label} = {value:.6g}")


def bench_environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
             "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BlockError(f"not run from a signoff command bench: {', '.join(missing)} unset")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise BlockError(f"{name}: no file {os.environ[name]}")
    return {
        "header": str(Path(os.environ["SIGNOFF_HEADER"]).resolve()),
        "netlist": str(Path(os.environ["SIGNOFF_NETLIST"]).resolve()),
        "root": Path(os.environ["SIGNOFF_DIR"]).resolve(),
        "corner": os.environ["SIGNOFF_CORNER"],
        "vdd": _number(os.environ["SIGNOFF_VDD"], "SIGNOFF_VDD"),
        "temp": _number(os.environ["SIGNOFF_TEMP"], "SIGNOFF_TEMP"),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dolstep.blocks",
                                     description="Block decks for the model fit at one corner.")
    parser.add_argument("--out", required=True, help="JSON file of the block results")
    args = parser.parse_args(argv)

    try:
        bench = bench_environment()
    except BlockError as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1

    figures = {}
    failures = []
    total = 0.0
    for deck in deck_list():
        try:
            folder, wall = run_deck(deck, bench["root"], bench["header"], bench["netlist"])
            figures[deck.name], analysis = deck_figures(deck, folder, bench["vdd"])
        except (BlockError, RecordError) as error:
            print(f"blocks: {deck.name}: {error}", file=sys.stderr)
            failures.append(deck.name)
            continue
        total += wall
        print_figures(deck.name, figures[deck.name])
        if deck.name == "noise":
            print("note: noise_mv is an estimate from .noise of the preamp, latch noise left out")
        print(f"{deck.name}_analysis_s = {analysis:.4g}")
        print(f"{deck.name}_wall_s = {wall:.4g}")
        sys.stdout.flush()
    print(f"blocks_wall_s = {total:.4g}")

    if failures:
        print(f"blocks: {len(failures)} deck(s) failed: {', '.join(failures)}", file=sys.stderr)
        return 1

    results = assemble(figures, bench["corner"], bench["vdd"], bench["temp"])
    problems = check_signs(results)
    if problems:
        for problem in problems:
            print(f"blocks: {problem}", file=sys.stderr)
        return 1

    Path(args.out).write_text(json.dumps(results, indent=2) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
