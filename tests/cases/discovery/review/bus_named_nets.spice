* bus_named_nets discovery case, sky130A, 1.8 V class
* ------------------------------------------------------------------------------
* bus_named_nets.spice    drv18 with its output gates named in bus style
* ------------------------------------------------------------------------------
* The pull-up gate is n1[0] and the pull-down gate n2<1>, as layout extraction
* names them. Neither is a plain ngspice vector name.

.subckt bus_named_nets 1 2 3 4 5

X1   2   n1[0]  5   5  sky130_fd_pr__pfet_01v8      w=80   l=0.15  nf=8
+    ad=11.6    as=14.5    pd=82.32  ps=102.9
X2   2   n2<1>  3   3  sky130_fd_pr__nfet_01v8      w=26   l=0.15  nf=4
+    ad=3.77    as=5.655   pd=27.16  ps=40.74

X3   n3  1   5   5  sky130_fd_pr__pfet_01v8_hvt  w=2    l=0.15  nf=2
+    ad=0.29    as=0.58    pd=2.58   ps=5.16
X4   n3  1   3   3  sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.15  nf=2
+    ad=0.145   as=0.29    pd=1.58   ps=3.16

X5   n1[0]  4   5   5  sky130_fd_pr__pfet_01v8_hvt  w=8    l=0.15  nf=2
+    ad=1.16    as=2.32    pd=8.58   ps=17.16
X6   n1[0]  1   5   5  sky130_fd_pr__pfet_01v8_hvt  w=8    l=0.15  nf=2
+    ad=1.16    as=2.32    pd=8.58   ps=17.16
X7   n1[0]  4   n4  3  sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.15  nf=2
+    ad=0.29    as=0.58    pd=2.58   ps=5.16
X8   n4  1   3   3  sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.15  nf=2
+    ad=0.29    as=0.58    pd=2.58   ps=5.16

X9   n5  4   5   5  sky130_fd_pr__pfet_01v8_lvt  w=5.4  l=0.35  nf=2
+    ad=0.783   as=1.566   pd=5.98   ps=11.96
X10  n2<1>  n3  n5  5  sky130_fd_pr__pfet_01v8_lvt  w=5.4  l=0.35  nf=2
+    ad=0.783   as=1.566   pd=5.98   ps=11.96
X11  n2<1>  4   3   3  sky130_fd_pr__nfet_01v8_lvt  w=1.3  l=0.15  nf=2
+    ad=0.1885  as=0.377   pd=1.88   ps=3.76
X12  n2<1>  n3  3   3  sky130_fd_pr__nfet_01v8_lvt  w=1.3  l=0.15  nf=2
+    ad=0.1885  as=0.377   pd=1.88   ps=3.76

.ends bus_named_nets
