* device_off_bins discovery case, sky130A, 1.8 V class
* ------------------------------------------------------------------------------
* device_off_bins.spice    clocked_inverter with a 0.25 um nfet finger
* ------------------------------------------------------------------------------
* X6 has two fingers of 0.25 um, below the narrowest nfet_01v8 bin.

.subckt device_off_bins 1 2 3 4 5

X1   3   1   n1  4   sky130_fd_pr__pfet_01v8  w=8    l=0.15  nf=2
X2   n1  n2  4   4   sky130_fd_pr__pfet_01v8  w=8    l=0.15  nf=2
X3   3   1   n3  5   sky130_fd_pr__nfet_01v8  w=3    l=0.15  nf=2
X4   n3  2   5   5   sky130_fd_pr__nfet_01v8  w=3    l=0.15  nf=2

X5   n2  2   4   4   sky130_fd_pr__pfet_01v8  w=1    l=0.15  nf=2
X6   n2  2   5   5   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  nf=2

.ends device_off_bins
