* pair, extracted by Magic
.subckt pair D G S B TOP BOT VSS
X1 D G S B sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.6 as=0.3 ps=2.3 w=2 l=0.5
X2 S G D B sky130_fd_pr__nfet_01v8 ad=0.2 pd=2.1 as=0.5 ps=4.1 w=2 l=0.5
X3 D G S B sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.5
X4 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X5 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X6 BOT TOP sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X7 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X8 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.6 as=0.6 ps=4.6 w=2 l=0.5
C1 D S 1.5e-15
C2 S D 2.5e-15
C3 D G 0.7f
.ends pair
