* stacked_output discovery case, sky130A, 1.8 V class
* ------------------------------------------------------------------------------
* stacked_output.spice    3-state by stacked output devices
* ------------------------------------------------------------------------------
* The data transistors sit on the pad and the enable transistors on the
* rails; n1 is the inverted data input and n3 the inverted enable.

.subckt stacked_output 1 2 3 4 5

X1   2   n1  n6  5   sky130_fd_pr__pfet_01v8      w=160  l=0.15  nf=16
X2   n6  n3  5   5   sky130_fd_pr__pfet_01v8      w=160  l=0.15  nf=16
X3   2   n1  n7  3   sky130_fd_pr__nfet_01v8      w=52   l=0.15  nf=8
X4   n7  1   3   3   sky130_fd_pr__nfet_01v8      w=52   l=0.15  nf=8

X5   n3  1   5   5   sky130_fd_pr__pfet_01v8_hvt  w=4    l=0.15  nf=2
X6   n3  1   3   3   sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.15  nf=2
X7   n1  4   5   5   sky130_fd_pr__pfet_01v8_hvt  w=16   l=0.15  nf=2
X8   n1  4   3   3   sky130_fd_pr__nfet_01v8_lvt  w=6    l=0.15  nf=2

.ends stacked_output
