* storc_drv: phase latches, DAC latches and switch drivers, hand-written gates of kit transistors

* GATES (wn every NMOS, wp PMOS on a phase, wr PMOS on a role)
* widths for edges near 1 ns into the switch gates; a role PMOS only holds its node: 1 um
.subckt drv_inv A Y VDD VSS wn=0.5 wp=1
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends drv_inv

* Y = !(A & B): A the phase (makes every edge), B a role or a latched bit (static while A is high)
.subckt drv_nand2 A B Y VDD VSS wn=1 wp=1 wr=1
XMNA Y A n1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMNB n1 B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W={wr} nf=1 ad={0.29*wr} as={0.29*wr} pd={2*wr+0.58} ps={2*wr+0.58}
.ends drv_nand2

* Y = !(A & B & C): A the phase; B, C static while A is high
.subckt drv_nand3 A B C Y VDD VSS wn=1 wp=1 wr=1
XMNA Y A n1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMNB n1 B n2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMNC n2 C VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W={wr} nf=1 ad={0.29*wr} as={0.29*wr} pd={2*wr+0.58} ps={2*wr+0.58}
XMPC Y C VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W={wr} nf=1 ad={0.29*wr} as={0.29*wr} pd={2*wr+0.58} ps={2*wr+0.58}
.ends drv_nand3

* Y = !(A & (B1 | B2)): A the phase
.subckt drv_oai21 A B1 B2 Y VDD VSS wn=1 wp=1 wr=1
XMNA Y A n1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMNB1 n1 B1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMNB2 n1 B2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMPB1 Y B1 p1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W={wr} nf=1 ad={0.29*wr} as={0.29*wr} pd={2*wr+0.58} ps={2*wr+0.58}
XMPB2 p1 B2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W={wr} nf=1 ad={0.29*wr} as={0.29*wr} pd={2*wr+0.58} ps={2*wr+0.58}
.ends drv_oai21

* Y = !(A & (B1 | B2 | B3)): A the phase
.subckt drv_oai31 A B1 B2 B3 Y VDD VSS wn=1 wp=1 wr=1
XMNA Y A n1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMNB1 n1 B1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMNB2 n1 B2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMNB3 n1 B3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMPB1 Y B1 p1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W={wr} nf=1 ad={0.29*wr} as={0.29*wr} pd={2*wr+0.58} ps={2*wr+0.58}
XMPB2 p1 B2 p2 VDD sky130_fd_pr__pfet_01v8 L=0.15 W={wr} nf=1 ad={0.29*wr} as={0.29*wr} pd={2*wr+0.58} ps={2*wr+0.58}
XMPB3 p2 B3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W={wr} nf=1 ad={0.29*wr} as={0.29*wr} pd={2*wr+0.58} ps={2*wr+0.58}
.ends drv_oai31

* Y = !(A1 & A2 | B1): A1, B1 phases, A2 a role
.subckt drv_aoi21 A1 A2 B1 Y VDD VSS wn=1 wp=1 wr=1
XMNA1 Y A1 n1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMNA2 n1 A2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMNB1 Y B1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMPB1 Y B1 p1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMPA1 p1 A1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMPA2 p1 A2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W={wr} nf=1 ad={0.29*wr} as={0.29*wr} pd={2*wr+0.58} ps={2*wr+0.58}
.ends drv_aoi21

* Y = !(A1 & A2 | B1 & B2): A1, B1 phases, A2, B2 roles (for the mux, wr = wp: every input moves)
.subckt drv_aoi22 A1 A2 B1 B2 Y VDD VSS wn=1 wp=1 wr=1
XMNA1 Y A1 n1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMNA2 n1 A2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMNB1 Y B1 n2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMNB2 n2 B2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMPA1 Y A1 p1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMPA2 Y A2 p1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W={wr} nf=1 ad={0.29*wr} as={0.29*wr} pd={2*wr+0.58} ps={2*wr+0.58}
XMPB1 p1 B1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMPB2 p1 B2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W={wr} nf=1 ad={0.29*wr} as={0.29*wr} pd={2*wr+0.58} ps={2*wr+0.58}
.ends drv_aoi22

* Y = !(A1 & (A2 | A3) | B1 & B2): A1, B1 phases
.subckt drv_aoi32 A1 A2 A3 B1 B2 Y VDD VSS wn=1 wp=1 wr=1
XMNA1 Y A1 n1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMNA2 n1 A2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMNA3 n1 A3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMNB1 Y B1 n2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMNB2 n2 B2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMPA1 Y A1 p1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMPA2 Y A2 p2 VDD sky130_fd_pr__pfet_01v8 L=0.15 W={wr} nf=1 ad={0.29*wr} as={0.29*wr} pd={2*wr+0.58} ps={2*wr+0.58}
XMPA3 p2 A3 p1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W={wr} nf=1 ad={0.29*wr} as={0.29*wr} pd={2*wr+0.58} ps={2*wr+0.58}
XMPB1 p1 B1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMPB2 p1 B2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W={wr} nf=1 ad={0.29*wr} as={0.29*wr} pd={2*wr+0.58} ps={2*wr+0.58}
.ends drv_aoi32

* Y = !(A1 & (A2 | A3) | B1 & (B2 | B3 | B4)): A1, B1 phases
.subckt drv_aoi33 A1 A2 A3 B1 B2 B3 B4 Y VDD VSS wn=1 wp=1 wr=1
XMNA1 Y A1 n1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMNA2 n1 A2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMNA3 n1 A3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMNB1 Y B1 n2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMNB2 n2 B2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMNB3 n2 B3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMNB4 n2 B4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMPA1 Y A1 p1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMPA2 Y A2 p2 VDD sky130_fd_pr__pfet_01v8 L=0.15 W={wr} nf=1 ad={0.29*wr} as={0.29*wr} pd={2*wr+0.58} ps={2*wr+0.58}
XMPA3 p2 A3 p1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W={wr} nf=1 ad={0.29*wr} as={0.29*wr} pd={2*wr+0.58} ps={2*wr+0.58}
XMPB1 p1 B1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMPB2 p1 B2 p3 VDD sky130_fd_pr__pfet_01v8 L=0.15 W={wr} nf=1 ad={0.29*wr} as={0.29*wr} pd={2*wr+0.58} ps={2*wr+0.58}
XMPB3 p3 B3 p4 VDD sky130_fd_pr__pfet_01v8 L=0.15 W={wr} nf=1 ad={0.29*wr} as={0.29*wr} pd={2*wr+0.58} ps={2*wr+0.58}
XMPB4 p4 B4 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W={wr} nf=1 ad={0.29*wr} as={0.29*wr} pd={2*wr+0.58} ps={2*wr+0.58}
.ends drv_aoi33

* static latch, open while G is high; the keeper leaves no node floating if the clock stops
.subckt drv_lat D G GB Q QB VDD VSS
* pass gate: the logic's 500 ohm driver (or the mux) into Q's role gates, about 30 fF: 0.2 ns
XMTN D G Q VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTP D GB Q VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* QB: the keeper's input and the DAC latches' second output (one NAND3 input, 5 fF)
XMIN QB Q VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIP QB Q VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* keeper, on only while shut (GB high): never fights the pass gate; smallest width
XMKN Q QB k1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMKNC k1 GB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMKP Q QB k2 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMKPC k2 G VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends drv_lat

* BLOCK
.subckt storc_drv PH1 PH1B PH2 PH2B PH2E D OTA_HOLD2 FORCE_EN FORCE_BIT
+ A_RST A_TRKIN1 A_TRKIN A_TRKOUT A_TRKZERO A_HOLD A_AMP
+ B_RST B_TRKIN1 B_TRKIN B_TRKOUT B_TRKZERO B_HOLD B_AMP
+ A_TOPVCM A_TOPVCMB A_FB A_FBB A_VIN A_VINB A_OUT1 A_OUT1B A_OUT2 A_OUT2B A_BVCM A_BVCMB
+ A_CMVCM A_CMVCMB A_B3VCM A_B3VCMB A_REFP A_REFPB A_REFN A_REFNB
+ B_TOPVCM B_TOPVCMB B_FB B_FBB B_VIN B_VINB B_OUT1 B_OUT1B B_OUT2 B_OUT2B B_BVCM B_BVCMB
+ B_CMVCM B_CMVCMB B_B3VCM B_B3VCMB B_REFP B_REFPB B_REFN B_REFNB
+ HOLD HOLDB VDD VSS
* OTA hold in PH2 of clocks 12-15 (ph2 role, open in PH1)
xlhold OTA_HOLD2 PH1 PH1B hold2_l hold2_lb VDD VSS drv_lat
* force (ph1 roles, open in PH2)
xlfen FORCE_EN PH2 PH2B fen_l fen_lb VDD VSS drv_lat
xlfbit FORCE_BIT PH2 PH2B fbit_l fbit_lb VDD VSS drv_lat
* force mux, dsel = fen ? fbit : D; smallest devices, a slower dsel is more hold for the DAC latch
xfmux fen_l fbit_l fen_lb D dselb VDD VSS drv_aoi22 wn=0.42 wp=0.42 wr=0.42
xfmuxi dselb dsel VDD VSS drv_inv wn=0.42 wp=0.42
* HOLD = PH1 or (PH2 and hold2): the 3 OTA-hold switches of storc_stage, HOLDB 3 PMOS (about 420 fF)
xghold PH2 hold2_l PH1 HOLDB VDD VSS drv_aoi21 wn=3 wp=6 wr=1
xihold HOLDB HOLD VDD VSS drv_inv wn=1.5 wp=3

* SET A
* ph1 roles (gate PH1 phases), open in PH2
xlArst A_RST PH2 PH2B a_rst_l a_rst_lb VDD VSS drv_lat
xlAtrkin1 A_TRKIN1 PH2 PH2B a_trkin1_l a_trkin1_lb VDD VSS drv_lat
* ph2 roles, open in PH1
xlAtrkin A_TRKIN PH1 PH1B a_trkin_l a_trkin_lb VDD VSS drv_lat
xlAtrkout A_TRKOUT PH1 PH1B a_trkout_l a_trkout_lb VDD VSS drv_lat
xlAtrkzero A_TRKZERO PH1 PH1B a_trkzero_l a_trkzero_lb VDD VSS drv_lat
xlAhold A_HOLD PH1 PH1B a_hold_l a_hold_lb VDD VSS drv_lat
xlAamp A_AMP PH1 PH1B a_amp_l a_amp_lb VDD VSS drv_lat
* DAC latch, open in the PH1 before this set amplifies; shuts early as PH1 falls (dac_hold_ns)
xdgA PH1 a_amp_l a_dgateb VDD VSS drv_nand2 wn=0.5 wp=1 wr=0.42
xdgAi a_dgateb a_dgate VDD VSS drv_inv wn=1 wp=1
xdlA dsel a_dgate a_dgateb a_dq a_dqb VDD VSS drv_lat
* TOPVCM: PH1 and (reset or ph1 track), or PH2E and ph2 track; 8 um PMOS opens the top first
xgAtopvcm PH1 a_rst_l a_trkin1_l PH2E a_trkin_l a_trkout_l a_trkzero_l A_TOPVCMB VDD VSS drv_aoi33 wn=3 wp=8 wr=1
xiAtopvcm A_TOPVCMB A_TOPVCM VDD VSS drv_inv wn=1 wp=2
* FB: PH2 and (hold or amplify), 4 switches; 8 um PMOS turns it off ahead of HOLD
xgAfb PH2 a_hold_l a_amp_l A_FBB VDD VSS drv_oai21 wn=3 wp=8 wr=1
xiAfb A_FBB A_FB VDD VSS drv_inv wn=2 wp=3
* VIN: PH1 and ph1 track, or PH2 and track: C1, CM unit and C2 bottoms on VIN (6 switches)
xgAvin PH1 a_trkin1_l PH2 a_trkin_l A_VINB VDD VSS drv_aoi22 wn=4 wp=10 wr=1
xiAvin A_VINB A_VIN VDD VSS drv_inv wn=2 wp=4
* OUT1: PH2 and (track residue or hold): C1 and its CM unit to OUT (4 switches)
xgAout1 PH2 a_trkout_l a_hold_l A_OUT1B VDD VSS drv_oai21 wn=3 wp=6 wr=1
xiAout1 A_OUT1B A_OUT1 VDD VSS drv_inv wn=1.5 wp=3
* OUT2: PH2 and (track residue, hold or amplify): C2 to OUT (2 switches)
xgAout2 PH2 a_trkout_l a_hold_l a_amp_l A_OUT2B VDD VSS drv_oai31 wn=2 wp=3 wr=1
xiAout2 A_OUT2B A_OUT2 VDD VSS drv_inv wn=1 wp=2
* BVCM: PH1 and reset, or PH2 and track zero: C1, C2 bottoms to VCM (4 switches)
xgAbvcm PH1 a_rst_l PH2 a_trkzero_l A_BVCMB VDD VSS drv_aoi22 wn=3 wp=8 wr=1
xiAbvcm A_BVCMB A_BVCM VDD VSS drv_inv wn=1.5 wp=3
* CMVCM: PH2 and (track zero or amplify), or PH1 and reset: the CM unit to VCM (2 switches)
xgAcmvcm PH2 a_trkzero_l a_amp_l PH1 a_rst_l A_CMVCMB VDD VSS drv_aoi32 wn=2 wp=6 wr=1
xiAcmvcm A_CMVCMB A_CMVCM VDD VSS drv_inv wn=1 wp=2
* B3VCM: as TOPVCM with PH2 for PH2E: C3 shorted to VCM (2 switches)
xgAb3vcm PH1 a_rst_l a_trkin1_l PH2 a_trkin_l a_trkout_l a_trkzero_l A_B3VCMB VDD VSS drv_aoi33 wn=2 wp=6 wr=1
xiAb3vcm A_B3VCMB A_B3VCM VDD VSS drv_inv wn=1 wp=2
* REFP, REFN: PH2, amplify and the latched decision: C1 to VREFP or VREFN (2 switches each; 3-high stack)
xgArefp PH2 a_amp_l a_dq A_REFPB VDD VSS drv_nand3 wn=3 wp=3 wr=1
xiArefp A_REFPB A_REFP VDD VSS drv_inv wn=1 wp=2
xgArefn PH2 a_amp_l a_dqb A_REFNB VDD VSS drv_nand3 wn=3 wp=3 wr=1
xiArefn A_REFNB A_REFN VDD VSS drv_inv wn=1 wp=2

* SET B: no VIN track or hold (B_TRKIN1, B_TRKIN, B_HOLD unconnected)
xlBrst B_RST PH2 PH2B b_rst_l b_rst_lb VDD VSS drv_lat
xlBtrkout B_TRKOUT PH1 PH1B b_trkout_l b_trkout_lb VDD VSS drv_lat
xlBtrkzero B_TRKZERO PH1 PH1B b_trkzero_l b_trkzero_lb VDD VSS drv_lat
xlBamp B_AMP PH1 PH1B b_amp_l b_amp_lb VDD VSS drv_lat
xdgB PH1 b_amp_l b_dgateb VDD VSS drv_nand2 wn=0.5 wp=1 wr=0.42
xdgBi b_dgateb b_dgate VDD VSS drv_inv wn=1 wp=1
xdlB dsel b_dgate b_dgateb b_dq b_dqb VDD VSS drv_lat
* TOPVCM: PH2E and (track OUT or zero), or PH1 and reset (2 switches)
xgBtopvcm PH2E b_trkout_l b_trkzero_l PH1 b_rst_l B_TOPVCMB VDD VSS drv_aoi32 wn=3 wp=8 wr=1
xiBtopvcm B_TOPVCMB B_TOPVCM VDD VSS drv_inv wn=1 wp=2
* FB: PH2 and amplify (4 switches)
xgBfb PH2 b_amp_l B_FBB VDD VSS drv_nand2 wn=3 wp=8 wr=1
xiBfb B_FBB B_FB VDD VSS drv_inv wn=2 wp=3
* VIN tied off: EN to VSS, ENB to VDD (6 switches stay open)
XMTBvin B_VIN VDD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTBvinb B_VINB VSS VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* OUT1: PH2 and track residue (4 switches)
xgBout1 PH2 b_trkout_l B_OUT1B VDD VSS drv_nand2 wn=3 wp=6 wr=1
xiBout1 B_OUT1B B_OUT1 VDD VSS drv_inv wn=1.5 wp=3
* OUT2: PH2 and (track residue or amplify) (2 switches)
xgBout2 PH2 b_trkout_l b_amp_l B_OUT2B VDD VSS drv_oai21 wn=2 wp=3 wr=1
xiBout2 B_OUT2B B_OUT2 VDD VSS drv_inv wn=1 wp=2
* BVCM: PH1 and reset, or PH2 and track zero (4 switches)
xgBbvcm PH1 b_rst_l PH2 b_trkzero_l B_BVCMB VDD VSS drv_aoi22 wn=3 wp=8 wr=1
xiBbvcm B_BVCMB B_BVCM VDD VSS drv_inv wn=1.5 wp=3
* CMVCM: PH2 and (track zero or amplify), or PH1 and reset (2 switches)
xgBcmvcm PH2 b_trkzero_l b_amp_l PH1 b_rst_l B_CMVCMB VDD VSS drv_aoi32 wn=2 wp=6 wr=1
xiBcmvcm B_CMVCMB B_CMVCM VDD VSS drv_inv wn=1 wp=2
* B3VCM: PH2 and (track OUT or zero), or PH1 and reset (2 switches)
xgBb3vcm PH2 b_trkout_l b_trkzero_l PH1 b_rst_l B_B3VCMB VDD VSS drv_aoi32 wn=2 wp=6 wr=1
xiBb3vcm B_B3VCMB B_B3VCM VDD VSS drv_inv wn=1 wp=2
* REFP, REFN (2 switches each)
xgBrefp PH2 b_amp_l b_dq B_REFPB VDD VSS drv_nand3 wn=3 wp=3 wr=1
xiBrefp B_REFPB B_REFP VDD VSS drv_inv wn=1 wp=2
xgBrefn PH2 b_amp_l b_dqb B_REFNB VDD VSS drv_nand3 wn=3 wp=3 wr=1
xiBrefn B_REFNB B_REFN VDD VSS drv_inv wn=1 wp=2

* ESTIMATED WIRE, 15 fF a switch drive
CWAtopvcmn A_TOPVCM VSS 15f
CWAtopvcmb A_TOPVCMB VSS 15f
CWAfbn A_FB VSS 15f
CWAfbb A_FBB VSS 15f
CWAvinn A_VIN VSS 15f
CWAvinb A_VINB VSS 15f
CWAout1n A_OUT1 VSS 15f
CWAout1b A_OUT1B VSS 15f
CWAout2n A_OUT2 VSS 15f
CWAout2b A_OUT2B VSS 15f
CWAbvcmn A_BVCM VSS 15f
CWAbvcmb A_BVCMB VSS 15f
CWAcmvcmn A_CMVCM VSS 15f
CWAcmvcmb A_CMVCMB VSS 15f
CWAb3vcmn A_B3VCM VSS 15f
CWAb3vcmb A_B3VCMB VSS 15f
CWArefpn A_REFP VSS 15f
CWArefpb A_REFPB VSS 15f
CWArefnn A_REFN VSS 15f
CWArefnb A_REFNB VSS 15f
CWBtopvcmn B_TOPVCM VSS 15f
CWBtopvcmb B_TOPVCMB VSS 15f
CWBfbn B_FB VSS 15f
CWBfbb B_FBB VSS 15f
CWBvinn B_VIN VSS 15f
CWBvinb B_VINB VSS 15f
CWBout1n B_OUT1 VSS 15f
CWBout1b B_OUT1B VSS 15f
CWBout2n B_OUT2 VSS 15f
CWBout2b B_OUT2B VSS 15f
CWBbvcmn B_BVCM VSS 15f
CWBbvcmb B_BVCMB VSS 15f
CWBcmvcmn B_CMVCM VSS 15f
CWBcmvcmb B_CMVCMB VSS 15f
CWBb3vcmn B_B3VCM VSS 15f
CWBb3vcmb B_B3VCMB VSS 15f
CWBrefpn B_REFP VSS 15f
CWBrefpb B_REFPB VSS 15f
CWBrefnn B_REFN VSS 15f
CWBrefnb B_REFNB VSS 15f
.ends storc_drv
