* deck_net_names discovery case, sky130A, 1.8 V class
* ------------------------------------------------------------------------------
* deck_net_names.spice    drv18 with ports named as nets of the pins deck
* ------------------------------------------------------------------------------
* Port rail is the data input, pad0_0 the enable, x0 the pad, vrail the supply
* and 0 ground.

.subckt deck_net_names pad0_0 x0 0 rail vrail

X1   x0      n1      vrail   vrail   sky130_fd_pr__pfet_01v8       w=80   l=0.15 nf=8
X2   x0      n2      0       0       sky130_fd_pr__nfet_01v8       w=26   l=0.15 nf=4

X3   n3      pad0_0  vrail   vrail   sky130_fd_pr__pfet_01v8_hvt   w=2    l=0.15 nf=2
X4   n3      pad0_0  0       0       sky130_fd_pr__nfet_01v8_lvt   w=1    l=0.15 nf=2

X5   n1      rail    vrail   vrail   sky130_fd_pr__pfet_01v8_hvt   w=8    l=0.15 nf=2
X6   n1      pad0_0  vrail   vrail   sky130_fd_pr__pfet_01v8_hvt   w=8    l=0.15 nf=2
X7   n1      rail    n4      0       sky130_fd_pr__nfet_01v8_lvt   w=2    l=0.15 nf=2
X8   n4      pad0_0  0       0       sky130_fd_pr__nfet_01v8_lvt   w=2    l=0.15 nf=2

X9   n5      rail    vrail   vrail   sky130_fd_pr__pfet_01v8_lvt   w=5.4  l=0.35 nf=2
X10  n2      n3      n5      vrail   sky130_fd_pr__pfet_01v8_lvt   w=5.4  l=0.35 nf=2
X11  n2      rail    0       0       sky130_fd_pr__nfet_01v8_lvt   w=1.3  l=0.15 nf=2
X12  n2      n3      0       0       sky130_fd_pr__nfet_01v8_lvt   w=1.3  l=0.15 nf=2

.ends deck_net_names
