* storc_adc: the analog part of STORC
.subckt storc_adc VINP VINN VREFP VREFN VCM CLK D
+ A_RST A_TRKIN1 A_TRKIN A_TRKOUT A_TRKZERO A_HOLD A_AMP
+ B_RST B_TRKIN1 B_TRKIN B_TRKOUT B_TRKZERO B_HOLD B_AMP
+ OTA_HOLD2 FORCE_EN FORCE_BIT VDD VSS
xclk CLK PH1 PH1B PH2 PH2B PH2E CMPCK VDD VSS storc_clkgen
xdrv PH1 PH1B PH2 PH2B PH2E D OTA_HOLD2 FORCE_EN FORCE_BIT
+ A_RST A_TRKIN1 A_TRKIN A_TRKOUT A_TRKZERO A_HOLD A_AMP
+ B_RST B_TRKIN1 B_TRKIN B_TRKOUT B_TRKZERO B_HOLD B_AMP
+ A_TOPVCM A_TOPVCMB A_FB A_FBB A_VIN A_VINB A_OUT1 A_OUT1B A_OUT2 A_OUT2B A_BVCM A_BVCMB
+ A_CMVCM A_CMVCMB A_B3VCM A_B3VCMB A_REFP A_REFPB A_REFN A_REFNB
+ B_TOPVCM B_TOPVCMB B_FB B_FBB B_VIN B_VINB B_OUT1 B_OUT1B B_OUT2 B_OUT2B B_BVCM B_BVCMB
+ B_CMVCM B_CMVCMB B_B3VCM B_B3VCMB B_REFP B_REFPB B_REFN B_REFNB
+ HOLD HOLDB VDD VSS storc_drv
xstage VINP VINN VREFP VREFN VCM OUTP OUTN IBIAS VCMB PH1 PH1B PH2 PH2B
+ A_TOPVCM A_TOPVCMB A_FB A_FBB A_VIN A_VINB A_OUT1 A_OUT1B A_OUT2 A_OUT2B A_BVCM A_BVCMB
+ A_CMVCM A_CMVCMB A_B3VCM A_B3VCMB A_REFP A_REFPB A_REFN A_REFNB
+ B_TOPVCM B_TOPVCMB B_FB B_FBB B_VIN B_VINB B_OUT1 B_OUT1B B_OUT2 B_OUT2B B_BVCM B_BVCMB
+ B_CMVCM B_CMVCMB B_B3VCM B_B3VCMB B_REFP B_REFPB B_REFN B_REFNB
+ HOLD HOLDB VDD VSS storc_stage
xcmp OUTP OUTN CMPCK D DB VDD VSS storc_cmp
xbias IBIAS VCMB VDD VSS storc_bias
* decoupling, 30 x 30 um units: a 0.6 pC draw dips VREFP 40 mV, tau 0.75 ns (review R10)
xdrp VREFP VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=8 m=8
xdrn VREFN VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=8 m=8
xdcm VCM VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=4 m=4
.ends storc_adc
