* ==============================================================================
* clamp.spice    RC-triggered rail clamp and rail decoupling
* ==============================================================================

.subckt clamp vdd vss

* ------------------------------------------------------------------------------
* Trigger
* ------------------------------------------------------------------------------
* About 0.55 Mohm and 0.9 pF, so 0.5 us at tt.  A 1 us trigger lagged the
* 10 us ramp by 0.2 V at ss_hot and half-drove the clamp near 0.6 V of rail
* (ramp bench, schematic), so the constant is kept this short.
XRt   vdd   trig  vss  sky130_fd_pr__res_high_po  w=0.35  l=550
XCt   trig  vss        sky130_fd_pr__cap_mim_m3_1  w=21  l=21

* ------------------------------------------------------------------------------
* Inverter chain
* ------------------------------------------------------------------------------
* first stage, balanced so the lagging trigger reads high on a ramp
XMp1  a  trig  vdd  vdd  sky130_fd_pr__pfet_01v8  w=8    l=0.15  nf=2
+     ad=1.16  as=2.32  pd=8.58  ps=17.16
XMn1  a  trig  vss  vss  sky130_fd_pr__nfet_01v8  w=8    l=0.15  nf=2
+     ad=1.16  as=2.32  pd=8.58  ps=17.16

* strong pull-down holds the last pfet on from the first volt of rail
XMp2  b  a     vdd  vdd  sky130_fd_pr__pfet_01v8  w=16   l=0.15  nf=2
+     ad=2.32  as=4.64  pd=16.58  ps=33.16
XMn2  b  a     vss  vss  sky130_fd_pr__nfet_01v8  w=40   l=0.15  nf=4
+     ad=5.8   as=8.7   pd=41.16  ps=61.74

* wide pull-up for the clamp gate, about 10 pF
XMp3  g  b     vdd  vdd  sky130_fd_pr__pfet_01v8  w=400  l=0.15  nf=20
+     ad=58    as=63.8  pd=416    ps=457.6
XMn3  g  b     vss  vss  sky130_fd_pr__nfet_01v8  w=40   l=0.15  nf=4
+     ad=5.8   as=8.7   pd=41.16  ps=61.74

* ------------------------------------------------------------------------------
* Clamp
* ------------------------------------------------------------------------------
* Sized for the 2.6 A of a 4 kV zap.  Drawn as 100 fingers of 50 um on 0.66 um
* stripes with two licon columns each, so the junctions are those of the layout.
XMc   vdd  g  vss  vss  sky130_fd_pr__nfet_01v8  w=5000  l=0.18  nf=100
+     ad=1650  as=1815  pd=5066  ps=5573

* ------------------------------------------------------------------------------
* Rail decoupling
* ------------------------------------------------------------------------------
* Sixteen 100/8 um gates give about 100 pF once inverted but only about 28 pF
* on an unpowered rail (AC at tt, schematic), because the gates sit below
* threshold when a zap starts.  Each is drawn as two 50 um fingers, which keeps
* every point of the channel within reach of a p+ tap.
XMd1  vss  vdd  vss  vss  sky130_fd_pr__nfet_01v8  w=100  l=8  nf=2
+      ad=25   as=50   pd=101   ps=202
XMd2  vss  vdd  vss  vss  sky130_fd_pr__nfet_01v8  w=100  l=8  nf=2
+      ad=25   as=50   pd=101   ps=202
XMd3  vss  vdd  vss  vss  sky130_fd_pr__nfet_01v8  w=100  l=8  nf=2
+      ad=25   as=50   pd=101   ps=202
XMd4  vss  vdd  vss  vss  sky130_fd_pr__nfet_01v8  w=100  l=8  nf=2
+      ad=25   as=50   pd=101   ps=202
XMd5  vss  vdd  vss  vss  sky130_fd_pr__nfet_01v8  w=100  l=8  nf=2
+      ad=25   as=50   pd=101   ps=202
XMd6  vss  vdd  vss  vss  sky130_fd_pr__nfet_01v8  w=100  l=8  nf=2
+      ad=25   as=50   pd=101   ps=202
XMd7  vss  vdd  vss  vss  sky130_fd_pr__nfet_01v8  w=100  l=8  nf=2
+      ad=25   as=50   pd=101   ps=202
XMd8  vss  vdd  vss  vss  sky130_fd_pr__nfet_01v8  w=100  l=8  nf=2
+      ad=25   as=50   pd=101   ps=202
XMd9  vss  vdd  vss  vss  sky130_fd_pr__nfet_01v8  w=100  l=8  nf=2
+      ad=25   as=50   pd=101   ps=202
XMd10 vss  vdd  vss  vss  sky130_fd_pr__nfet_01v8  w=100  l=8  nf=2
+      ad=25   as=50   pd=101   ps=202
XMd11 vss  vdd  vss  vss  sky130_fd_pr__nfet_01v8  w=100  l=8  nf=2
+      ad=25   as=50   pd=101   ps=202
XMd12 vss  vdd  vss  vss  sky130_fd_pr__nfet_01v8  w=100  l=8  nf=2
+      ad=25   as=50   pd=101   ps=202
XMd13 vss  vdd  vss  vss  sky130_fd_pr__nfet_01v8  w=100  l=8  nf=2
+      ad=25   as=50   pd=101   ps=202
XMd14 vss  vdd  vss  vss  sky130_fd_pr__nfet_01v8  w=100  l=8  nf=2
+      ad=25   as=50   pd=101   ps=202
XMd15 vss  vdd  vss  vss  sky130_fd_pr__nfet_01v8  w=100  l=8  nf=2
+      ad=25   as=50   pd=101   ps=202
XMd16 vss  vdd  vss  vss  sky130_fd_pr__nfet_01v8  w=100  l=8  nf=2
+      ad=25   as=50   pd=101   ps=202
.ends clamp
