* ---------------------------------------------------------------------------
* integrator1.spice  first integrator, CB-OTA with Cs1 0.25 pF, Ci1 1 pF
* ---------------------------------------------------------------------------
.subckt integrator1 VDD VSS VINP VINN VREFP VREFN VCM Y YB PH1 PH1D PH2 PH2D RST RSTB
+ VB_PRE VBP VREF_CM VOP VON DONE

* ------------------------------------------------------------------ switch enables
* sampling: input on PH1D, right plates on PH1 (they open first)
xinv_s1d   PH1D VSS VSS VDD VDD PH1DB sky130_fd_sc_hd__inv_2
xinv_s1    PH1  VSS VSS VDD VDD PH1B  sky130_fd_sc_hd__inv_2

* DAC levels for y = +1 and y = -1
xnd_dp     PH2 Y  VSS VSS VDD VDD DPB sky130_fd_sc_hd__nand2_2
xinv_dp    DPB    VSS VSS VDD VDD DP  sky130_fd_sc_hd__inv_2
xnd_dn     PH2 YB VSS VSS VDD VDD DNB sky130_fd_sc_hd__nand2_2
xinv_dn    DNB    VSS VSS VDD VDD DN  sky130_fd_sc_hd__inv_2

* Vg-side switch: DONE opens it before the phase ends
xinv_done  DONE   VSS VSS VDD VDD DONEB sky130_fd_sc_hd__inv_1
xnd_g      PH2 DONEB RSTB VSS VSS VDD VDD GB sky130_fd_sc_hd__nand3_1
xinv_g     GB     VSS VSS VDD VDD G   sky130_fd_sc_hd__inv_2

* controller runs from PH2D, after the DAC switches have closed
xand_phi   PH2D RSTB VSS VSS VDD VDD PHI sky130_fd_sc_hd__and2_1

* ------------------------------------------------------------------ sampling switches
xsin_p1    VDD VSS VINP CSLP PH1D PH1DB tgate_lvt
xsin_p2    VDD VSS VINP CSLP PH1D PH1DB tgate_lvt
xsin_n1    VDD VSS VINN CSLN PH1D PH1DB tgate_lvt
xsin_n2    VDD VSS VINN CSLN PH1D PH1DB tgate_lvt
xsrp_p     VDD VSS CSRP VREFN PH1 PH1B tgate
xsrp_n     VDD VSS CSRN VREFN PH1 PH1B tgate

* ------------------------------------------------------------------ DAC switches
xdac_pp1   VDD VSS CSLP VREFP DP DPB tgate_lvt
xdac_pp2   VDD VSS CSLP VREFP DP DPB tgate_lvt
xdac_np1   VDD VSS CSLN VREFN DP DPB tgate_lvt
xdac_np2   VDD VSS CSLN VREFN DP DPB tgate_lvt
xdac_pn1   VDD VSS CSLP VREFN DN DNB tgate_lvt
xdac_pn2   VDD VSS CSLP VREFN DN DNB tgate_lvt
xdac_nn1   VDD VSS CSLN VREFP DN DNB tgate_lvt
xdac_nn2   VDD VSS CSLN VREFP DN DNB tgate_lvt

* ------------------------------------------------------------------ Vg-side switches
xsg_p1     VDD VSS CSRP VGP G GB tgate
xsg_p2     VDD VSS CSRP VGP G GB tgate
xsg_n1     VDD VSS CSRN VGN G GB tgate
xsg_n2     VDD VSS CSRN VGN G GB tgate

* ------------------------------------------------------------------ reset
* Vg to VREFN and Vo to VCM, nothing across Ci
xrst_gp    VDD VSS VGP VREFN RST RSTB tgate
xrst_gn    VDD VSS VGN VREFN RST RSTB tgate
xrst_op    VDD VSS VOP VCM   RST RSTB tgate_lvt
xrst_on    VDD VSS VON VCM   RST RSTB tgate_lvt

* ------------------------------------------------------------------ capacitors
* 50 fF unit: 2 fF/um2 on (4.85 + 0.15) um squared
* Cs1, 5 units a side (top plate on the switched left node)
xcs1p_00 CSLP CSRP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs1p_01 CSLP CSRP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs1p_02 CSLP CSRP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs1p_03 CSLP CSRP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs1p_04 CSLP CSRP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs1n_00 CSLN CSRN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs1n_01 CSLN CSRN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs1n_02 CSLN CSRN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs1n_03 CSLN CSRN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs1n_04 CSLN CSRN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* Ci1, 20 units a side (top plate on Vo)
xci1p_00 VOP VGP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci1p_01 VOP VGP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci1p_02 VOP VGP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci1p_03 VOP VGP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci1p_04 VOP VGP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci1p_05 VOP VGP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci1p_06 VOP VGP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci1p_07 VOP VGP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci1p_08 VOP VGP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci1p_09 VOP VGP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci1p_10 VOP VGP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci1p_11 VOP VGP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci1p_12 VOP VGP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci1p_13 VOP VGP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci1p_14 VOP VGP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci1p_15 VOP VGP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci1p_16 VOP VGP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci1p_17 VOP VGP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci1p_18 VOP VGP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci1p_19 VOP VGP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci1n_00 VON VGN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci1n_01 VON VGN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci1n_02 VON VGN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci1n_03 VON VGN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci1n_04 VON VGN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci1n_05 VON VGN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci1n_06 VON VGN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci1n_07 VON VGN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci1n_08 VON VGN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci1n_09 VON VGN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci1n_10 VON VGN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci1n_11 VON VGN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci1n_12 VON VGN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci1n_13 VON VGN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci1n_14 VON VGN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci1n_15 VON VGN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci1n_16 VON VGN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci1n_17 VON VGN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci1n_18 VON VGN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci1n_19 VON VGN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* ------------------------------------------------------------------ wire loads
xw_gp      VGP VSS sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xw_gn      VGN VSS sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xw_op1     VOP VSS sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xw_op2     VOP VSS sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xw_on1     VON VSS sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xw_on2     VON VSS sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1

* ------------------------------------------------------------------ OTA
xota       VDD VSS VGP VGN VOP VON PHI PH1 PH2 RST VB_PRE VBP VREF_CM VCM DONE ota1
.ends integrator1
