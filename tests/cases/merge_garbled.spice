* pair, extracted by Magic
.subckt pair D G S B
X1 D G S B sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.6 as=0.3 ps=2.3 w=2 l
.ends pair
