* storc_stage: the residue stage, the drawn core of STORC
.subckt storc_stage VINP VINN VREFP VREFN VCM OUTP OUTN IBIAS VCMB PH1 PH1B PH2 PH2B
+ A_TOPVCM A_TOPVCMB A_FB A_FBB A_VIN A_VINB A_OUT1 A_OUT1B A_OUT2 A_OUT2B A_BVCM A_BVCMB
+ A_CMVCM A_CMVCMB A_B3VCM A_B3VCMB A_REFP A_REFPB A_REFN A_REFNB
+ B_TOPVCM B_TOPVCMB B_FB B_FBB B_VIN B_VINB B_OUT1 B_OUT1B B_OUT2 B_OUT2B B_BVCM B_BVCMB
+ B_CMVCM B_CMVCMB B_B3VCM B_B3VCMB B_REFP B_REFPB B_REFN B_REFNB
+ HOLD HOLDB VDD VSS
* side P's tops feed INN: negative feedback, positive gain
xota SUMN SUMP OUTP OUTN CMFB IBIAS VDD VSS storc_ota
xcmfb OUTP OUTN CMFB VCM VCMB PH1 PH1B PH2 PH2B VDD VSS storc_cmfb
xsa SUMP SUMN VINP VINN OUTP OUTN VREFP VREFN VCM
+ A_TOPVCM A_TOPVCMB A_FB A_FBB A_VIN A_VINB A_OUT1 A_OUT1B A_OUT2 A_OUT2B A_BVCM A_BVCMB
+ A_CMVCM A_CMVCMB A_B3VCM A_B3VCMB A_REFP A_REFPB A_REFN A_REFNB VDD VSS storc_capset
xsb SUMP SUMN VINP VINN OUTP OUTN VREFP VREFN VCM
+ B_TOPVCM B_TOPVCMB B_FB B_FBB B_VIN B_VINB B_OUT1 B_OUT1B B_OUT2 B_OUT2B B_BVCM B_BVCMB
+ B_CMVCM B_CMVCMB B_B3VCM B_B3VCMB B_REFP B_REFPB B_REFN B_REFNB VDD VSS storc_capset
* OTA hold: summing nodes to VCM, outputs shorted (storc_tg, Ron <= 400 ohm)
xhp SUMP VCM HOLD HOLDB VDD VSS storc_tg
xhn SUMN VCM HOLD HOLDB VDD VSS storc_tg
xho OUTP OUTN HOLD HOLDB VDD VSS storc_tg
* ESTIMATED WIRING from Magic's extraction of layout/, dropped for LVS
* outputs 248-260 fF and CMFB 106 fF in all, the rest inside storc_ota and storc_cmfb
cwsp SUMP VSS 105f
cwsn SUMN VSS 105f
cwss SUMP SUMN 6f
cwop OUTP VSS 220f
cwon OUTN VSS 220f
cwoo OUTP OUTN 14f
cwcm CMFB VSS 50f
.ends storc_stage
