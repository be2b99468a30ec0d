* pair_equal_legs_reversed discovery case, sky130A, 1.8 V class
* ------------------------------------------------------------------------------
* pair_equal_legs_reversed.spice    equal legs, complement pad listed first
* ------------------------------------------------------------------------------
* nf/2 drain and nf/2+1 source strips of W/nf x 0.29 um, 2 (W/nf + 0.29) um each

.subckt pair_equal_legs_reversed 1 2 3 4 5 6

* ---- Output stages -----------------------------------------------------------

X1   2   n1  6   6  sky130_fd_pr__pfet_01v8      w=80   l=0.15  nf=8
+    ad=11.6    as=14.5    pd=82.32  ps=102.9
X2   2   n2  4   4  sky130_fd_pr__nfet_01v8      w=26   l=0.15  nf=4
+    ad=3.77    as=5.655   pd=27.16  ps=40.74

X3   3   n6  6   6  sky130_fd_pr__pfet_01v8      w=80   l=0.15  nf=8
+    ad=11.6    as=14.5    pd=82.32  ps=102.9
X4   3   n7  4   4  sky130_fd_pr__nfet_01v8      w=26   l=0.15  nf=4
+    ad=3.77    as=5.655   pd=27.16  ps=40.74

* ---- Input inverters ---------------------------------------------------------

X5   n3  1   6   6  sky130_fd_pr__pfet_01v8_hvt  w=2    l=0.15  nf=2
+    ad=0.29    as=0.58    pd=2.58   ps=5.16
X6   n3  1   4   4  sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.15  nf=2
+    ad=0.145   as=0.29    pd=1.58   ps=3.16

X7   n10 5   6   6  sky130_fd_pr__pfet_01v8_hvt  w=2    l=0.15  nf=2
+    ad=0.29    as=0.58    pd=2.58   ps=5.16
X8   n10 5   4   4  sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.15  nf=2
+    ad=0.145   as=0.29    pd=1.58   ps=3.16

* ---- Complement leg pre-drivers ----------------------------------------------

X9   n1  n10 6   6  sky130_fd_pr__pfet_01v8_hvt  w=8    l=0.15  nf=2
+    ad=1.16    as=2.32    pd=8.58   ps=17.16
X10  n1  1   6   6  sky130_fd_pr__pfet_01v8_hvt  w=8    l=0.15  nf=2
+    ad=1.16    as=2.32    pd=8.58   ps=17.16
X11  n1  n10 n4  4  sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.15  nf=2
+    ad=0.29    as=0.58    pd=2.58   ps=5.16
X12  n4  1   4   4  sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.15  nf=2
+    ad=0.29    as=0.58    pd=2.58   ps=5.16

X13  n5  n10 6   6  sky130_fd_pr__pfet_01v8_lvt  w=5.4  l=0.35  nf=2
+    ad=0.783   as=1.566   pd=5.98   ps=11.96
X14  n2  n3  n5  6  sky130_fd_pr__pfet_01v8_lvt  w=5.4  l=0.35  nf=2
+    ad=0.783   as=1.566   pd=5.98   ps=11.96
X15  n2  n10 4   4  sky130_fd_pr__nfet_01v8_lvt  w=1.3  l=0.15  nf=2
+    ad=0.1885  as=0.377   pd=1.88   ps=3.76
X16  n2  n3  4   4  sky130_fd_pr__nfet_01v8_lvt  w=1.3  l=0.15  nf=2
+    ad=0.1885  as=0.377   pd=1.88   ps=3.76

* ---- Following leg pre-drivers -----------------------------------------------

X17  n6  5   6   6  sky130_fd_pr__pfet_01v8_hvt  w=8    l=0.15  nf=2
+    ad=1.16    as=2.32    pd=8.58   ps=17.16
X18  n6  1   6   6  sky130_fd_pr__pfet_01v8_hvt  w=8    l=0.15  nf=2
+    ad=1.16    as=2.32    pd=8.58   ps=17.16
X19  n6  5   n8  4  sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.15  nf=2
+    ad=0.29    as=0.58    pd=2.58   ps=5.16
X20  n8  1   4   4  sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.15  nf=2
+    ad=0.29    as=0.58    pd=2.58   ps=5.16

X21  n9  5   6   6  sky130_fd_pr__pfet_01v8_lvt  w=5.4  l=0.35  nf=2
+    ad=0.783   as=1.566   pd=5.98   ps=11.96
X22  n7  n3  n9  6  sky130_fd_pr__pfet_01v8_lvt  w=5.4  l=0.35  nf=2
+    ad=0.783   as=1.566   pd=5.98   ps=11.96
X23  n7  5   4   4  sky130_fd_pr__nfet_01v8_lvt  w=1.3  l=0.15  nf=2
+    ad=0.1885  as=0.377   pd=1.88   ps=3.76
X24  n7  n3  4   4  sky130_fd_pr__nfet_01v8_lvt  w=1.3  l=0.15  nf=2
+    ad=0.1885  as=0.377   pd=1.88   ps=3.76

.ends pair_equal_legs_reversed
