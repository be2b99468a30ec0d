* clamp_separate_port discovery case, sky130A, 1.8 V class
* ------------------------------------------------------------------------------
* clamp_separate_port.spice    drv18 with its clamp diodes on port 6
* ------------------------------------------------------------------------------
* Port 6 is joined to the pad (port 2) only outside the subcircuit.

.subckt clamp_separate_port 1 2 3 4 5 6

X1   2   n1  5   5   sky130_fd_pr__pfet_01v8         w=80   l=0.15  nf=8
X2   2   n2  3   3   sky130_fd_pr__nfet_01v8         w=26   l=0.15  nf=4

X13  3   6           sky130_fd_pr__diode_pw2nd_05v5  area=100  perim=40
X14  6   5           sky130_fd_pr__diode_pd2nw_05v5  area=100  perim=40

X3   n3  1   5   5   sky130_fd_pr__pfet_01v8_hvt     w=2    l=0.15  nf=2
X4   n3  1   3   3   sky130_fd_pr__nfet_01v8_lvt     w=1    l=0.15  nf=2

X5   n1  4   5   5   sky130_fd_pr__pfet_01v8_hvt     w=8    l=0.15  nf=2
X6   n1  1   5   5   sky130_fd_pr__pfet_01v8_hvt     w=8    l=0.15  nf=2
X7   n1  4   n4  3   sky130_fd_pr__nfet_01v8_lvt     w=2    l=0.15  nf=2
X8   n4  1   3   3   sky130_fd_pr__nfet_01v8_lvt     w=2    l=0.15  nf=2

X9   n5  4   5   5   sky130_fd_pr__pfet_01v8_lvt     w=5.4  l=0.35  nf=2
X10  n2  n3  n5  5   sky130_fd_pr__pfet_01v8_lvt     w=5.4  l=0.35  nf=2
X11  n2  4   3   3   sky130_fd_pr__nfet_01v8_lvt     w=1.3  l=0.15  nf=2
X12  n2  n3  3   3   sky130_fd_pr__nfet_01v8_lvt     w=1.3  l=0.15  nf=2

.ends clamp_separate_port
