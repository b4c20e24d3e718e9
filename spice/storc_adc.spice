* storc_adc: STORC, the I channel's 10-bit 500 kS/s self-calibrated cyclic ADC (analog part).
* Every analog block is transistors: storc_clkgen makes PH1, PH2, PH2E and CMPCK from the 8 MHz
* CLK; storc_drv latches the logic's roles (R3 edge rule) and the decision into the switch
* drives; storc_stage is the residue stage; storc_cmp decides on its output; storc_bias feeds the
* OTA and the CMFB's VCMB. The logic (storc_logic, SystemVerilog) is outside this netlist: its
* outputs land on the role latches of storc_drv, and D goes back to it.
* VREFP, VREFN and VCM come from outside through a source impedance and are decoupled here on
* MIM (review R10: each amplify draws up to 0.6 pC from a reference line).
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
* on-chip decoupling, cap_mim_m3_1 30 x 30 um units (about 1.8 pF each): 8 on each reference
* line, 4 on VCM. With 50 ohm outside, a 0.6 pC draw dips VREFP by about 40 mV and recovers
* with tau = 0.75 ns, far inside the 0.3 mV by PH2E of review R10.
xdrp VREFP VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=8 m=8
xdrn VREFN VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=8 m=8
xdcm VCM VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=4 m=4
.ends storc_adc
