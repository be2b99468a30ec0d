* series_pullup discovery case, sky130A, 1.8 V class
* ------------------------------------------------------------------------------
* series_pullup.spice    drv18 with its pull-up split into two series pfets
* ------------------------------------------------------------------------------
* X1 of drv18 (w=80 nf=8) is drawn as X1a and X1b in series, both gated by n1,
* each at twice the width (w=160 nf=16) to keep roughly the drive. Net n6
* between them is held only by leakage while the pull-up is off.

.subckt series_pullup 1 2 3 4 5

X1a  2   n1  n6  5   sky130_fd_pr__pfet_01v8      w=160  l=0.15  nf=16
X1b  n6  n1  5   5   sky130_fd_pr__pfet_01v8      w=160  l=0.15  nf=16
X2   2   n2  3   3   sky130_fd_pr__nfet_01v8      w=26   l=0.15  nf=4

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

.ends series_pullup
