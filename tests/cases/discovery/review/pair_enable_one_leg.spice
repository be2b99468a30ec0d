* pair_enable_one_leg discovery case, sky130A, 1.8 V class
* ------------------------------------------------------------------------------
* pair_enable_one_leg.spice    pair whose enable 3-states the following leg only
* ------------------------------------------------------------------------------
* Port 3 follows port 5 while port 1 is high and is 3-stated while it is
* low; port 2 is the complement of port 5 whatever port 1 does.

.subckt pair_enable_one_leg 1 2 3 4 5 6

X1   2   n1  6   6   sky130_fd_pr__pfet_01v8      w=80   l=0.15  nf=8
X2   2   n1  4   4   sky130_fd_pr__nfet_01v8      w=26   l=0.15  nf=4

X3   3   n6  6   6   sky130_fd_pr__pfet_01v8      w=80   l=0.15  nf=8
X4   3   n7  4   4   sky130_fd_pr__nfet_01v8      w=26   l=0.15  nf=4

X5   n3  1   6   6   sky130_fd_pr__pfet_01v8_hvt  w=2    l=0.15  nf=2
X6   n3  1   4   4   sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.15  nf=2

X7   n10 5   6   6   sky130_fd_pr__pfet_01v8_hvt  w=2    l=0.15  nf=2
X8   n10 5   4   4   sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.15  nf=2

X9   n1  n10 6   6   sky130_fd_pr__pfet_01v8_hvt  w=8    l=0.15  nf=2
X10  n1  n10 4   4   sky130_fd_pr__nfet_01v8_lvt  w=3    l=0.15  nf=2

X17  n6  5   6   6   sky130_fd_pr__pfet_01v8_hvt  w=8    l=0.15  nf=2
X18  n6  1   6   6   sky130_fd_pr__pfet_01v8_hvt  w=8    l=0.15  nf=2
X19  n6  5   n8  4   sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.15  nf=2
X20  n8  1   4   4   sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.15  nf=2

X21  n9  5   6   6   sky130_fd_pr__pfet_01v8_lvt  w=5.4  l=0.35  nf=2
X22  n7  n3  n9  6   sky130_fd_pr__pfet_01v8_lvt  w=5.4  l=0.35  nf=2
X23  n7  5   4   4   sky130_fd_pr__nfet_01v8_lvt  w=1.3  l=0.15  nf=2
X24  n7  n3  4   4   sky130_fd_pr__nfet_01v8_lvt  w=1.3  l=0.15  nf=2

.ends pair_enable_one_leg
