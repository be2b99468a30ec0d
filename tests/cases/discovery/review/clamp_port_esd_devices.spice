* clamp_port_esd_devices discovery case, sky130A, 1.8 V class
* ------------------------------------------------------------------------------
* clamp_port_esd_devices.spice    drv18 with gate-tied ESD devices on port 6
* ------------------------------------------------------------------------------
* A grounded-gate nfet and a pfet with its gate on the supply clamp port 6,
* which is joined to the pad (port 2) only outside the subcircuit.

.subckt clamp_port_esd_devices 1 2 3 4 5 6

X1   2   n1  5   5   sky130_fd_pr__pfet_01v8      w=80   l=0.15  nf=8
X2   2   n2  3   3   sky130_fd_pr__nfet_01v8      w=26   l=0.15  nf=4

X13  6   3   3   3   sky130_fd_pr__nfet_01v8      w=20   l=0.5   nf=2
X14  6   5   5   5   sky130_fd_pr__pfet_01v8      w=20   l=0.5   nf=2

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

.ends clamp_port_esd_devices
