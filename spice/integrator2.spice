* ---------------------------------------------------------------------------
* integrator2.spice  second integrator, Cs2 0.2 pF, Cd2 0.05 pF, Ci2 0.4 pF
* ---------------------------------------------------------------------------
.subckt integrator2 VDD VSS VIP VIN VREFP VREFN VCM Y YB PH1 PH1D PH2 PH2D RST RSTB
+ VB_PRE VBP VREF_CM VOP VON DONE

* ------------------------------------------------------------------ switch enables
* sampling of Vo1 in Phi2: left plates on PH2D, right plates on PH2
xinv_s2d   PH2D VSS VSS VDD VDD PH2DB sky130_fd_sc_hd__inv_2
xinv_s2    PH2  VSS VSS VDD VDD PH2B  sky130_fd_sc_hd__inv_2
xinv_s1    PH1  VSS VSS VDD VDD PH1B  sky130_fd_sc_hd__inv_2

* second DAC for y = +1 and y = -1
xnd_dp     PH1 Y  VSS VSS VDD VDD DPB sky130_fd_sc_hd__nand2_1
xinv_dp    DPB    VSS VSS VDD VDD DP  sky130_fd_sc_hd__inv_1
xnd_dn     PH1 YB VSS VSS VDD VDD DNB sky130_fd_sc_hd__nand2_1
xinv_dn    DNB    VSS VSS VDD VDD DN  sky130_fd_sc_hd__inv_1

* Vg-side switches: DONE isolates Vg2 before the quantizer strobes
xinv_done  DONE   VSS VSS VDD VDD DONEB sky130_fd_sc_hd__inv_1
xnd_g      PH1 DONEB RSTB VSS VSS VDD VDD GB sky130_fd_sc_hd__nand3_1
xinv_g     GB     VSS VSS VDD VDD G   sky130_fd_sc_hd__inv_2

* controller runs from PH1D
xand_phi   PH1D RSTB VSS VSS VDD VDD PHI sky130_fd_sc_hd__and2_1

* ------------------------------------------------------------------ sampling switches
xsin_p     VDD VSS VIP  CSLP PH2D PH2DB tgate_lvt
xsin_n     VDD VSS VIN  CSLN PH2D PH2DB tgate_lvt
xsrp_p     VDD VSS CSRP VREFN PH2 PH2B tgate
xsrp_n     VDD VSS CSRN VREFN PH2 PH2B tgate
xsdl_p     VDD VSS CDLP VCM  PH2D PH2DB tgate_lvt
xsdl_n     VDD VSS CDLN VCM  PH2D PH2DB tgate_lvt
xsdr_p     VDD VSS CDRP VREFN PH2 PH2B tgate
xsdr_n     VDD VSS CDRN VREFN PH2 PH2B tgate

* ------------------------------------------------------------------ integration switches
xscm_p     VDD VSS CSLP VCM  PH1 PH1B tgate_lvt
xscm_n     VDD VSS CSLN VCM  PH1 PH1B tgate_lvt
xdac_pp    VDD VSS CDLP VREFP DP DPB tgate_lvt
xdac_np    VDD VSS CDLN VREFN DP DPB tgate_lvt
xdac_pn    VDD VSS CDLP VREFN DN DNB tgate_lvt
xdac_nn    VDD VSS CDLN VREFP DN DNB tgate_lvt
xsg_p      VDD VSS CSRP VGP G GB tgate
xsg_n      VDD VSS CSRN VGN G GB tgate
xsgd_p     VDD VSS CDRP VGP G GB tgate
xsgd_n     VDD VSS CDRN VGN G GB tgate

* ------------------------------------------------------------------ reset
xrst_gp    VDD VSS VGP VREFN RST RSTB tgate
xrst_gn    VDD VSS VGN VREFN RST RSTB tgate
xrst_op    VDD VSS VOP VCM   RST RSTB tgate_lvt
xrst_on    VDD VSS VON VCM   RST RSTB tgate_lvt

* ------------------------------------------------------------------ capacitors
* Cs2, 4 units a side
xcs2p_00 CSLP CSRP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs2p_01 CSLP CSRP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs2p_02 CSLP CSRP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs2p_03 CSLP CSRP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs2n_00 CSLN CSRN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs2n_01 CSLN CSRN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs2n_02 CSLN CSRN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs2n_03 CSLN CSRN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* Cd2, 1 unit a side
xcd2p_00 CDLP CDRP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcd2n_00 CDLN CDRN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* Ci2, 8 units a side
xci2p_00 VOP VGP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci2p_01 VOP VGP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci2p_02 VOP VGP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci2p_03 VOP VGP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci2p_04 VOP VGP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci2p_05 VOP VGP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci2p_06 VOP VGP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci2p_07 VOP VGP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci2n_00 VON VGN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci2n_01 VON VGN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci2n_02 VON VGN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci2n_03 VON VGN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci2n_04 VON VGN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci2n_05 VON VGN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci2n_06 VON VGN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci2n_07 VON VGN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* ------------------------------------------------------------------ wire loads
xw_gp      VGP VSS sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xw_gn      VGN VSS sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xw_op      VOP VSS sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xw_on      VON VSS sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1

* ------------------------------------------------------------------ OTA
xota       VDD VSS VGP VGN VOP VON PHI PH2 PH1 RST VB_PRE VBP VREF_CM VCM DONE ota2
.ends integrator2
