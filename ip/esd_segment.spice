* ==============================================================================
* esd_segment.spice    one ESD segment of the artificial line
* ==============================================================================

.subckt esd_segment line vdd vss

* The kit's FET models put a fixed 50 ohm body network (rbodymod = 1) behind
* every instance, which caps the drain diode current of a one-piece device
* whatever its width.  Each device is therefore built from 5 um two-finger
* instances that share their drain.  They keep the drain area of a one-piece
* device and give each finger pair its own body tie.
*
* The widths fill the 150 fF node that the 0.4 nH sections match to 50 ohm.

* grounded-gate nfet, 120/0.18 um, drain diodes take NS and ND
XMn1  line  vss  vss  vss  sky130_fd_pr__nfet_01v8  w=5  l=0.18  nf=2
+      ad=0.725  as=1.45  pd=5.58  ps=11.16
XMn2  line  vss  vss  vss  sky130_fd_pr__nfet_01v8  w=5  l=0.18  nf=2
+      ad=0.725  as=1.45  pd=5.58  ps=11.16
XMn3  line  vss  vss  vss  sky130_fd_pr__nfet_01v8  w=5  l=0.18  nf=2
+      ad=0.725  as=1.45  pd=5.58  ps=11.16
XMn4  line  vss  vss  vss  sky130_fd_pr__nfet_01v8  w=5  l=0.18  nf=2
+      ad=0.725  as=1.45  pd=5.58  ps=11.16
XMn5  line  vss  vss  vss  sky130_fd_pr__nfet_01v8  w=5  l=0.18  nf=2
+      ad=0.725  as=1.45  pd=5.58  ps=11.16
XMn6  line  vss  vss  vss  sky130_fd_pr__nfet_01v8  w=5  l=0.18  nf=2
+      ad=0.725  as=1.45  pd=5.58  ps=11.16
XMn7  line  vss  vss  vss  sky130_fd_pr__nfet_01v8  w=5  l=0.18  nf=2
+      ad=0.725  as=1.45  pd=5.58  ps=11.16
XMn8  line  vss  vss  vss  sky130_fd_pr__nfet_01v8  w=5  l=0.18  nf=2
+      ad=0.725  as=1.45  pd=5.58  ps=11.16
XMn9  line  vss  vss  vss  sky130_fd_pr__nfet_01v8  w=5  l=0.18  nf=2
+      ad=0.725  as=1.45  pd=5.58  ps=11.16
XMn10 line  vss  vss  vss  sky130_fd_pr__nfet_01v8  w=5  l=0.18  nf=2
+      ad=0.725  as=1.45  pd=5.58  ps=11.16
XMn11 line  vss  vss  vss  sky130_fd_pr__nfet_01v8  w=5  l=0.18  nf=2
+      ad=0.725  as=1.45  pd=5.58  ps=11.16
XMn12 line  vss  vss  vss  sky130_fd_pr__nfet_01v8  w=5  l=0.18  nf=2
+      ad=0.725  as=1.45  pd=5.58  ps=11.16
XMn13 line  vss  vss  vss  sky130_fd_pr__nfet_01v8  w=5  l=0.18  nf=2
+      ad=0.725  as=1.45  pd=5.58  ps=11.16
XMn14 line  vss  vss  vss  sky130_fd_pr__nfet_01v8  w=5  l=0.18  nf=2
+      ad=0.725  as=1.45  pd=5.58  ps=11.16
XMn15 line  vss  vss  vss  sky130_fd_pr__nfet_01v8  w=5  l=0.18  nf=2
+      ad=0.725  as=1.45  pd=5.58  ps=11.16
XMn16 line  vss  vss  vss  sky130_fd_pr__nfet_01v8  w=5  l=0.18  nf=2
+      ad=0.725  as=1.45  pd=5.58  ps=11.16
XMn17 line  vss  vss  vss  sky130_fd_pr__nfet_01v8  w=5  l=0.18  nf=2
+      ad=0.725  as=1.45  pd=5.58  ps=11.16
XMn18 line  vss  vss  vss  sky130_fd_pr__nfet_01v8  w=5  l=0.18  nf=2
+      ad=0.725  as=1.45  pd=5.58  ps=11.16
XMn19 line  vss  vss  vss  sky130_fd_pr__nfet_01v8  w=5  l=0.18  nf=2
+      ad=0.725  as=1.45  pd=5.58  ps=11.16
XMn20 line  vss  vss  vss  sky130_fd_pr__nfet_01v8  w=5  l=0.18  nf=2
+      ad=0.725  as=1.45  pd=5.58  ps=11.16
XMn21 line  vss  vss  vss  sky130_fd_pr__nfet_01v8  w=5  l=0.18  nf=2
+      ad=0.725  as=1.45  pd=5.58  ps=11.16
XMn22 line  vss  vss  vss  sky130_fd_pr__nfet_01v8  w=5  l=0.18  nf=2
+      ad=0.725  as=1.45  pd=5.58  ps=11.16
XMn23 line  vss  vss  vss  sky130_fd_pr__nfet_01v8  w=5  l=0.18  nf=2
+      ad=0.725  as=1.45  pd=5.58  ps=11.16
XMn24 line  vss  vss  vss  sky130_fd_pr__nfet_01v8  w=5  l=0.18  nf=2
+      ad=0.725  as=1.45  pd=5.58  ps=11.16

* gate-to-VDD pfet, 180/0.18 um, drain diodes take PS and PD
XMp1  line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=0.725  as=1.45  pd=5.58  ps=11.16
XMp2  line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=0.725  as=1.45  pd=5.58  ps=11.16
XMp3  line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=0.725  as=1.45  pd=5.58  ps=11.16
XMp4  line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=0.725  as=1.45  pd=5.58  ps=11.16
XMp5  line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=0.725  as=1.45  pd=5.58  ps=11.16
XMp6  line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=0.725  as=1.45  pd=5.58  ps=11.16
XMp7  line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=0.725  as=1.45  pd=5.58  ps=11.16
XMp8  line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=0.725  as=1.45  pd=5.58  ps=11.16
XMp9  line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=0.725  as=1.45  pd=5.58  ps=11.16
XMp10 line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=0.725  as=1.45  pd=5.58  ps=11.16
XMp11 line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=0.725  as=1.45  pd=5.58  ps=11.16
XMp12 line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=0.725  as=1.45  pd=5.58  ps=11.16
XMp13 line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=0.725  as=1.45  pd=5.58  ps=11.16
XMp14 line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=0.725  as=1.45  pd=5.58  ps=11.16
XMp15 line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=0.725  as=1.45  pd=5.58  ps=11.16
XMp16 line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=0.725  as=1.45  pd=5.58  ps=11.16
XMp17 line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=0.725  as=1.45  pd=5.58  ps=11.16
XMp18 line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=0.725  as=1.45  pd=5.58  ps=11.16
XMp19 line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=0.725  as=1.45  pd=5.58  ps=11.16
XMp20 line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=0.725  as=1.45  pd=5.58  ps=11.16
XMp21 line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=0.725  as=1.45  pd=5.58  ps=11.16
XMp22 line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=0.725  as=1.45  pd=5.58  ps=11.16
XMp23 line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=0.725  as=1.45  pd=5.58  ps=11.16
XMp24 line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=0.725  as=1.45  pd=5.58  ps=11.16
XMp25 line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=0.725  as=1.45  pd=5.58  ps=11.16
XMp26 line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=0.725  as=1.45  pd=5.58  ps=11.16
XMp27 line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=0.725  as=1.45  pd=5.58  ps=11.16
XMp28 line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=0.725  as=1.45  pd=5.58  ps=11.16
XMp29 line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=0.725  as=1.45  pd=5.58  ps=11.16
XMp30 line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=0.725  as=1.45  pd=5.58  ps=11.16
XMp31 line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=0.725  as=1.45  pd=5.58  ps=11.16
XMp32 line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=0.725  as=1.45  pd=5.58  ps=11.16
XMp33 line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=0.725  as=1.45  pd=5.58  ps=11.16
XMp34 line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=0.725  as=1.45  pd=5.58  ps=11.16
XMp35 line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=0.725  as=1.45  pd=5.58  ps=11.16
XMp36 line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=0.725  as=1.45  pd=5.58  ps=11.16

.ends esd_segment
