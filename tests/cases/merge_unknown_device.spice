* pair, extracted by Magic
.subckt pair A B VSS
X1 A B VSS sky130_fd_pr__res_high_po_0p35 l=2
.ends pair
