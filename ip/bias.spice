* ==============================================================================
* bias.spice    tail-current mirror and SPEED decode
* ==============================================================================

.subckt bias iref speed speedb vbn vbc vdd vss

* SPEED inverter
XMsp  speedb  speed  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15
+     ad=0.58  as=0.58  pd=4.58  ps=4.58
XMsn  speedb  speed  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15
+     ad=0.29  as=0.29  pd=2.58  ps=2.58

* IREF diode, doubled at 1 Gb/s
XMd1  iref  iref  vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=0.5
+     ad=1.16  as=1.16  pd=8.58  ps=8.58
XMd2  dx    iref  vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=0.5
+     ad=1.16  as=1.16  pd=8.58  ps=8.58
XMsw  iref  speedb  dx  vss  sky130_fd_pr__nfet_01v8  w=4  l=0.15
+     ad=1.16  as=1.16  pd=8.58  ps=8.58

* cascode gate
XMc1  pg    iref  vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=0.5
+     ad=1.16  as=1.16  pd=8.58  ps=8.58
XMp1  pg    pg    vdd  vdd  sky130_fd_pr__pfet_01v8  w=4  l=0.5
+     ad=1.16  as=1.16  pd=8.58  ps=8.58
XMp2  vbc   pg    vdd  vdd  sky130_fd_pr__pfet_01v8  w=4  l=0.5
+     ad=1.16  as=1.16  pd=8.58  ps=8.58
XMc2  vbc   vbc   vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.5
+     ad=0.29  as=0.29  pd=2.58  ps=2.58

* decoupling
XMdn  vss  vbn  vss  vss  sky130_fd_pr__nfet_01v8  w=10  l=4
+     ad=2.9  as=2.9  pd=20.58  ps=20.58
XMdc  vss  vbc  vss  vss  sky130_fd_pr__nfet_01v8  w=10  l=4
+     ad=2.9  as=2.9  pd=20.58  ps=20.58
XRvb  iref  vbn  vss  sky130_fd_pr__res_high_po  w=0.35  l=20
.ends bias
