* storc_stage: the residue stage, the drawn core of STORC. One folded-cascode OTA with its
* switched-capacitor CMFB, two alternating capacitor sets (A and B) and the three switches that
* hold the OTA in every PH1 and in PH2 of clocks 12-15 (summing nodes to VCM, outputs shorted).
* Thesis: Karanicolas 1994, chapter 6 (SC multiply-by-two stage, eqs. 6.15-6.31), carried to a
* cyclic converter that reuses this one stage every clock.
*
* Feedback polarity: OUTP - OUTN = A (INP - INN) in storc_ota, so side P's capacitors (tops on
* SUMP) feed the OTA's INN and side N's (tops on SUMN) its INP: negative feedback, positive gain.
* Each set's controls come in pairs (EN, ENB) from storc_drv, in the order of storc_capset:
* TOPVCM FB VIN OUT1 OUT2 BVCM CMVCM B3VCM REFP REFN.
.subckt storc_stage VINP VINN VREFP VREFN VCM OUTP OUTN IBIAS VCMB PH1 PH1B PH2 PH2B
+ A_TOPVCM A_TOPVCMB A_FB A_FBB A_VIN A_VINB A_OUT1 A_OUT1B A_OUT2 A_OUT2B A_BVCM A_BVCMB
+ A_CMVCM A_CMVCMB A_B3VCM A_B3VCMB A_REFP A_REFPB A_REFN A_REFNB
+ B_TOPVCM B_TOPVCMB B_FB B_FBB B_VIN B_VINB B_OUT1 B_OUT1B B_OUT2 B_OUT2B B_BVCM B_BVCMB
+ B_CMVCM B_CMVCMB B_B3VCM B_B3VCMB B_REFP B_REFPB B_REFN B_REFNB
+ HOLD HOLDB VDD VSS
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
* estimated wiring (not kit devices; the schematic's stand-in for the drawn stage's wiring, which
* LVS reads without them). Sized from the extraction of layout/ (Magic, capacitance only, the stage's
* own configuration): summing nodes 111 fF each (5.7 fF of it between them), outputs 248-260 fF
* (14.2 fF between them; 20 fF more stand in storc_ota), the OTA's CMFB node 106 fF (37 fF of it to
* the outputs, inside storc_cmfb's own capacitors' fringe; 20 fF more stand in storc_cmfb). The top
* and bottom plates' wiring (about 100 fF a top plate besides 108 fF to its own bottom plates) and the
* fold nodes' (215 fF) stay at the leaf cells' smaller estimates.
cwsp SUMP VSS 105f
cwsn SUMN VSS 105f
cwss SUMP SUMN 6f
cwop OUTP VSS 220f
cwon OUTN VSS 220f
cwoo OUTP OUTN 14f
cwcm CMFB VSS 50f
.ends storc_stage
