* clocked_inverter discovery case, sky130A, 1.8 V class
* ------------------------------------------------------------------------------
* clocked_inverter.spice    six-transistor 3-state inverter
* ------------------------------------------------------------------------------
* Port 1 is the data input, 2 the enable, 3 the pad, 4 the supply and
* 5 ground.

.subckt clocked_inverter 1 2 3 4 5

X1   3   1   n1  4   sky130_fd_pr__pfet_01v8  w=8    l=0.15  nf=2
X2   n1  n2  4   4   sky130_fd_pr__pfet_01v8  w=8    l=0.15  nf=2
X3   3   1   n3  5   sky130_fd_pr__nfet_01v8  w=3    l=0.15  nf=2
X4   n3  2   5   5   sky130_fd_pr__nfet_01v8  w=3    l=0.15  nf=2

X5   n2  2   4   4   sky130_fd_pr__pfet_01v8  w=1    l=0.15  nf=2
X6   n2  2   5   5   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  nf=1

.ends clocked_inverter
