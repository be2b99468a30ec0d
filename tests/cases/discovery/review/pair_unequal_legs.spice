* pair_unequal_legs discovery case, sky130A, 1.8 V class
* ------------------------------------------------------------------------------
* pair_unequal_legs.spice    pair with a stronger following leg, complement first
* ------------------------------------------------------------------------------
* The following leg (port 3) is twice as wide as the complement leg
* (port 2), and the complement pad is listed first.

.subckt pair_unequal_legs 1 2 3 4 5 6

X1   2   n1  6   6   sky130_fd_pr__pfet_01v8      w=60   l=0.15  nf=8
X2   2   n2  4   4   sky130_fd_pr__nfet_01v8      w=20   l=0.15  nf=4

X3   3   n6  6   6   sky130_fd_pr__pfet_01v8      w=120  l=0.15  nf=8
X4   3   n7  4   4   sky130_fd_pr__nfet_01v8      w=40   l=0.15  nf=4

X5   n3  1   6   6   sky130_fd_pr__pfet_01v8_hvt  w=2    l=0.15  nf=2
X6   n3  1   4   4   sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.15  nf=2

X7   n10 5   6   6   sky130_fd_pr__pfet_01v8_hvt  w=2    l=0.15  nf=2
X8   n10 5   4   4   sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.15  nf=2

X9   n1  n10 6   6   sky130_fd_pr__pfet_01v8_hvt  w=8    l=0.15  nf=2
X10  n1  1   6   6   sky130_fd_pr__pfet_01v8_hvt  w=8    l=0.15  nf=2
X11  n1  n10 n4  4   sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.15  nf=2
X12  n4  1   4   4   sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.15  nf=2

X13  n5  n10 6   6   sky130_fd_pr__pfet_01v8_lvt  w=5.4  l=0.35  nf=2
X14  n2  n3  n5  6   sky130_fd_pr__pfet_01v8_lvt  w=5.4  l=0.35  nf=2
X15  n2  n10 4   4   sky130_fd_pr__nfet_01v8_lvt  w=1.3  l=0.15  nf=2
X16  n2  n3  4   4   sky130_fd_pr__nfet_01v8_lvt  w=1.3  l=0.15  nf=2

X17  n6  5   6   6   sky130_fd_pr__pfet_01v8_hvt  w=8    l=0.15  nf=2
X18  n6  1   6   6   sky130_fd_pr__pfet_01v8_hvt  w=8    l=0.15  nf=2
X19  n6  5   n8  4   sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.15  nf=2
X20  n8  1   4   4   sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.15  nf=2

X21  n9  5   6   6   sky130_fd_pr__pfet_01v8_lvt  w=5.4  l=0.35  nf=2
X22  n7  n3  n9  6   sky130_fd_pr__pfet_01v8_lvt  w=5.4  l=0.35  nf=2
X23  n7  5   4   4   sky130_fd_pr__nfet_01v8_lvt  w=1.3  l=0.15  nf=2
X24  n7  n3  4   4   sky130_fd_pr__nfet_01v8_lvt  w=1.3  l=0.15  nf=2

.ends pair_unequal_legs
