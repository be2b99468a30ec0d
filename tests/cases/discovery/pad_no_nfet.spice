* pad_no_nfet discovery case, sky130A, 1.8 V class
* ------------------------------------------------------------------------------
* pad_no_nfet.spice    drv18 pull-up alone, no nfet on the output port
* ------------------------------------------------------------------------------
* nf/2 drain and nf/2+1 source strips of W/nf x 0.29 um, 2 (W/nf + 0.29) um each

.subckt pad_no_nfet 1 2 3 4 5

X1   2   n1  5   5  sky130_fd_pr__pfet_01v8      w=80   l=0.15  nf=8
+    ad=11.6    as=14.5    pd=82.32  ps=102.9

X2   n1  4   5   5  sky130_fd_pr__pfet_01v8_hvt  w=8    l=0.15  nf=2
+    ad=1.16    as=2.32    pd=8.58   ps=17.16
X3   n1  1   5   5  sky130_fd_pr__pfet_01v8_hvt  w=8    l=0.15  nf=2
+    ad=1.16    as=2.32    pd=8.58   ps=17.16
X4   n1  4   n4  3  sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.15  nf=2
+    ad=0.29    as=0.58    pd=2.58   ps=5.16
X5   n4  1   3   3  sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.15  nf=2
+    ad=0.29    as=0.58    pd=2.58   ps=5.16

.ends pad_no_nfet
