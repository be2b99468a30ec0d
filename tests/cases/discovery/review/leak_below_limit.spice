* leak_below_limit discovery case, sky130A, 1.8 V class
* ------------------------------------------------------------------------------
* leak_below_limit.spice    drv18 with a pull-down leaking about 0.9 uA at half rail
* ------------------------------------------------------------------------------
* A res_xhigh_po of 0.35 um width pulls the pad to ground.

.subckt leak_below_limit 1 2 3 4 5

X1   2   n1  5   5   sky130_fd_pr__pfet_01v8      w=80   l=0.15  nf=8
X2   2   n2  3   3   sky130_fd_pr__nfet_01v8      w=26   l=0.15  nf=4

X13  2   3   3       sky130_fd_pr__res_xhigh_po   w=0.35 l=138

X3   n3  1   5   5   sky130_fd_pr__pfet_01v8_hvt  w=2    l=0.15  nf=2
X4   n3  1   3   3   sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.15  nf=2

X5   n1  4   5   5   sky130_fd_pr__pfet_01v8_hvt  w=8    l=0.15  nf=2
X6   n1  1   5   5   sky130_fd_pr__pfet_01v8_hvt  w=8    l=0.15  nf=2
X7   n1  4   n4  3   sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.15  nf=2
X8   n4  1   3   3   sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.15  nf=2

X9   n5  4   5   5   sky130_fd_pr__pfet_01v8_lvt  w=5.4  l=0.35  nf=2
X10  n2  n3  n5  5   sky130_fd_pr__pfet_01v8_lvt  w=5.4  l=0.35  nf=2
X11  n2  4   3   3   sky130_fd_pr__nfet_01v8_lvt  w=1.3  l=0.15  nf=2
X12  n2  n3  3   3   sky130_fd_pr__nfet_01v8_lvt  w=1.3  l=0.15  nf=2

.ends leak_below_limit
