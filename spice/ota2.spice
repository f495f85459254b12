* ---------------------------------------------------------------------------
* ota2.spice  second CB-OTA, two amplitude steps
* ---------------------------------------------------------------------------
.subckt ota2 VDD VSS VGP VGN VOP VON PHI PH_IDLE PH_ACT RST VB_PRE VBP VREF_CM VCM DONE

* comparator on the virtual ground
xcmp   VDD VSS VGP VGN EN_PRA EN_LTC VB_PRE CMP_P CMP_N comparator

* asynchronous control
xctl   VDD VSS PHI CMP_P CMP_N EN_PRA EN_LTC AMP_P0 AMP_P1 AMP_N0 AMP_N1 DONE ota_control2

* pulse driver
xdrv   VDD VSS CMP_P CMP_N AMP_P0 AMP_P1 AMP_N0 AMP_N1 RST VBP VBN_CM VCM VOP VON pulse_driver2

* output common mode
xcmfb  VDD VSS VOP VON VCM VREF_CM PH_IDLE PH_ACT RST VBN_CM cmfb
.ends ota2
