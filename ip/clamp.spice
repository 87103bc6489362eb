* ==============================================================================
* clamp.spice    RC-triggered rail clamp and rail decoupling
* ==============================================================================

.subckt clamp vdd vss

* trigger, about 1 us
XRt   vdd  trig  vss  sky130_fd_pr__res_high_po  w=0.35  l=550
XCt1  trig  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30

* inverter chain
XMp1  a    trig  vdd  vdd  sky130_fd_pr__pfet_01v8  w=8  l=0.15  nf=2
+     ad=1.16  as=2.32  pd=8.58  ps=17.16
XMn1  a    trig  vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=0.15  nf=2
+     ad=0.58  as=1.16  pd=4.58  ps=9.16
XMp2  b    a    vdd  vdd  sky130_fd_pr__pfet_01v8  w=16  l=0.15  nf=2
+     ad=2.32  as=4.64  pd=16.58  ps=33.16
XMn2  b    a    vss  vss  sky130_fd_pr__nfet_01v8  w=40  l=0.15  nf=4
+     ad=5.8  as=8.7  pd=41.16  ps=61.74
XMp3  g    b    vdd  vdd  sky130_fd_pr__pfet_01v8  w=400  l=0.15  nf=20
+     ad=58  as=63.8  pd=416  ps=457.6
XMn3  g    b    vss  vss  sky130_fd_pr__nfet_01v8  w=40  l=0.15  nf=4
+     ad=5.8  as=8.7  pd=41.16  ps=61.74

* clamp
XMc   vdd  g    vss  vss  sky130_fd_pr__nfet_01v8  w=5000  l=0.18  nf=50
+     ad=725  as=739.5  pd=10029  ps=10229

* decoupling, gate on VDD
XMd1  vss  vdd  vss  vss  sky130_fd_pr__nfet_01v8  w=5  l=4  nf=1
+     ad=8.7  as=8.7  pd=60.58  ps=60.58
.ends clamp
