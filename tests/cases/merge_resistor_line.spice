* pair, extracted by Magic
.subckt pair A B
R1 A B 1k
.ends pair
