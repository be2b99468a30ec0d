* and_output discovery case, sky130A, 1.8 V class
* ------------------------------------------------------------------------------
* and_output.spice    drv18 driving the AND of ports 4 and 6
* ------------------------------------------------------------------------------
* The pad follows port 4 AND port 6 while port 1 is high.

.subckt and_output 1 2 3 4 5 6

X1   2   n1  5   5   sky130_fd_pr__pfet_01v8      w=80   l=0.15  nf=8
X2   2   n2  3   3   sky130_fd_pr__nfet_01v8      w=26   l=0.15  nf=4

X13  n8  4   5   5   sky130_fd_pr__pfet_01v8_hvt  w=2    l=0.15  nf=2
X14  n8  6   5   5   sky130_fd_pr__pfet_01v8_hvt  w=2    l=0.15  nf=2
X15  n8  4   n9  3   sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.15  nf=2
X16  n9  6   3   3   sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.15  nf=2
X17  a2  n8  5   5   sky130_fd_pr__pfet_01v8_hvt  w=2    l=0.15  nf=2
X18  a2  n8  3   3   sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.15  nf=2

X3   n3  1   5   5   sky130_fd_pr__pfet_01v8_hvt  w=2    l=0.15  nf=2
X4   n3  1   3   3   sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.15  nf=2

X5   n1  a2  5   5   sky130_fd_pr__pfet_01v8_hvt  w=8    l=0.15  nf=2
X6   n1  1   5   5   sky130_fd_pr__pfet_01v8_hvt  w=8    l=0.15  nf=2
X7   n1  a2  n4  3   sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.15  nf=2
X8   n4  1   3   3   sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.15  nf=2

X9   n5  a2  5   5   sky130_fd_pr__pfet_01v8_lvt  w=5.4  l=0.35  nf=2
X10  n2  n3  n5  5   sky130_fd_pr__pfet_01v8_lvt  w=5.4  l=0.35  nf=2
X11  n2  a2  3   3   sky130_fd_pr__nfet_01v8_lvt  w=1.3  l=0.15  nf=2
X12  n2  n3  3   3   sky130_fd_pr__nfet_01v8_lvt  w=1.3  l=0.15  nf=2

.ends and_output
