* ==============================================================================
* esd_segment.spice    one ESD segment of the artificial line
* ==============================================================================

.subckt esd_segment line vdd vss

* The kit's FET models put a fixed 50 ohm body network (rbodymod = 1) behind
* every instance, which caps the drain diode current of a one-piece device
* whatever its width.  Each device is therefore built from 5 um instances, as
* many as the drawn fingers, so that each gets its own body tie.
*
* Junctions are the drawing's, finger by finger as Magic extracts them.  The
* drains carry two licon columns (nfet, 0.64 um) and three (pfet, 0.98 um) for
* the HBM current, and each shared drain stripe is split between its two
* fingers.  The sources are the segment's source area and perimeter spread
* evenly over its fingers.

* grounded-gate nfet, 120/0.18 um, drain diodes take NS and ND
XMn1  line  vss  vss  vss  sky130_fd_pr__nfet_01v8  w=5  l=0.18  nf=2
+      ad=1.6    as=0.875  pd=5.64  ps=6.18
XMn2  line  vss  vss  vss  sky130_fd_pr__nfet_01v8  w=5  l=0.18  nf=2
+      ad=1.6    as=0.875  pd=5.64  ps=6.18
XMn3  line  vss  vss  vss  sky130_fd_pr__nfet_01v8  w=5  l=0.18  nf=2
+      ad=1.6    as=0.875  pd=5.64  ps=6.18
XMn4  line  vss  vss  vss  sky130_fd_pr__nfet_01v8  w=5  l=0.18  nf=2
+      ad=1.6    as=0.875  pd=5.64  ps=6.18
XMn5  line  vss  vss  vss  sky130_fd_pr__nfet_01v8  w=5  l=0.18  nf=2
+      ad=1.6    as=0.875  pd=5.64  ps=6.18
XMn6  line  vss  vss  vss  sky130_fd_pr__nfet_01v8  w=5  l=0.18  nf=2
+      ad=1.6    as=0.875  pd=5.64  ps=6.18
XMn7  line  vss  vss  vss  sky130_fd_pr__nfet_01v8  w=5  l=0.18  nf=2
+      ad=1.6    as=0.875  pd=5.64  ps=6.18
XMn8  line  vss  vss  vss  sky130_fd_pr__nfet_01v8  w=5  l=0.18  nf=2
+      ad=1.6    as=0.875  pd=5.64  ps=6.18
XMn9  line  vss  vss  vss  sky130_fd_pr__nfet_01v8  w=5  l=0.18  nf=2
+      ad=1.6    as=0.875  pd=5.64  ps=6.18
XMn10 line  vss  vss  vss  sky130_fd_pr__nfet_01v8  w=5  l=0.18  nf=2
+      ad=1.6    as=0.875  pd=5.64  ps=6.18
XMn11 line  vss  vss  vss  sky130_fd_pr__nfet_01v8  w=5  l=0.18  nf=2
+      ad=1.6    as=0.875  pd=5.64  ps=6.18
XMn12 line  vss  vss  vss  sky130_fd_pr__nfet_01v8  w=5  l=0.18  nf=2
+      ad=1.6    as=0.875  pd=5.64  ps=6.18
XMn13 line  vss  vss  vss  sky130_fd_pr__nfet_01v8  w=5  l=0.18  nf=2
+      ad=1.6    as=0.875  pd=5.64  ps=6.18
XMn14 line  vss  vss  vss  sky130_fd_pr__nfet_01v8  w=5  l=0.18  nf=2
+      ad=1.6    as=0.875  pd=5.64  ps=6.18
XMn15 line  vss  vss  vss  sky130_fd_pr__nfet_01v8  w=5  l=0.18  nf=2
+      ad=1.6    as=0.875  pd=5.64  ps=6.18
XMn16 line  vss  vss  vss  sky130_fd_pr__nfet_01v8  w=5  l=0.18  nf=2
+      ad=1.6    as=0.875  pd=5.64  ps=6.18
XMn17 line  vss  vss  vss  sky130_fd_pr__nfet_01v8  w=5  l=0.18  nf=2
+      ad=1.6    as=0.875  pd=5.64  ps=6.18
XMn18 line  vss  vss  vss  sky130_fd_pr__nfet_01v8  w=5  l=0.18  nf=2
+      ad=1.6    as=0.875  pd=5.64  ps=6.18
XMn19 line  vss  vss  vss  sky130_fd_pr__nfet_01v8  w=5  l=0.18  nf=2
+      ad=1.6    as=0.875  pd=5.64  ps=6.18
XMn20 line  vss  vss  vss  sky130_fd_pr__nfet_01v8  w=5  l=0.18  nf=2
+      ad=1.6    as=0.875  pd=5.64  ps=6.18
XMn21 line  vss  vss  vss  sky130_fd_pr__nfet_01v8  w=5  l=0.18  nf=2
+      ad=1.6    as=0.875  pd=5.64  ps=6.18
XMn22 line  vss  vss  vss  sky130_fd_pr__nfet_01v8  w=5  l=0.18  nf=2
+      ad=1.6    as=0.875  pd=5.64  ps=6.18
XMn23 line  vss  vss  vss  sky130_fd_pr__nfet_01v8  w=5  l=0.18  nf=2
+      ad=1.6    as=0.875  pd=5.64  ps=6.18
XMn24 line  vss  vss  vss  sky130_fd_pr__nfet_01v8  w=5  l=0.18  nf=2
+      ad=1.6    as=0.875  pd=5.64  ps=6.18

* gate-to-VDD pfet, 180/0.18 um, drain diodes take PS and PD
XMp1  line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=2.45   as=0.833  pd=5.98  ps=5.89
XMp2  line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=2.45   as=0.833  pd=5.98  ps=5.89
XMp3  line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=2.45   as=0.833  pd=5.98  ps=5.89
XMp4  line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=2.45   as=0.833  pd=5.98  ps=5.89
XMp5  line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=2.45   as=0.833  pd=5.98  ps=5.89
XMp6  line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=2.45   as=0.833  pd=5.98  ps=5.89
XMp7  line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=2.45   as=0.833  pd=5.98  ps=5.89
XMp8  line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=2.45   as=0.833  pd=5.98  ps=5.89
XMp9  line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=2.45   as=0.833  pd=5.98  ps=5.89
XMp10 line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=2.45   as=0.833  pd=5.98  ps=5.89
XMp11 line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=2.45   as=0.833  pd=5.98  ps=5.89
XMp12 line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=2.45   as=0.833  pd=5.98  ps=5.89
XMp13 line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=2.45   as=0.833  pd=5.98  ps=5.89
XMp14 line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=2.45   as=0.833  pd=5.98  ps=5.89
XMp15 line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=2.45   as=0.833  pd=5.98  ps=5.89
XMp16 line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=2.45   as=0.833  pd=5.98  ps=5.89
XMp17 line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=2.45   as=0.833  pd=5.98  ps=5.89
XMp18 line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=2.45   as=0.833  pd=5.98  ps=5.89
XMp19 line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=2.45   as=0.833  pd=5.98  ps=5.89
XMp20 line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=2.45   as=0.833  pd=5.98  ps=5.89
XMp21 line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=2.45   as=0.833  pd=5.98  ps=5.89
XMp22 line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=2.45   as=0.833  pd=5.98  ps=5.89
XMp23 line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=2.45   as=0.833  pd=5.98  ps=5.89
XMp24 line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=2.45   as=0.833  pd=5.98  ps=5.89
XMp25 line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=2.45   as=0.833  pd=5.98  ps=5.89
XMp26 line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=2.45   as=0.833  pd=5.98  ps=5.89
XMp27 line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=2.45   as=0.833  pd=5.98  ps=5.89
XMp28 line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=2.45   as=0.833  pd=5.98  ps=5.89
XMp29 line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=2.45   as=0.833  pd=5.98  ps=5.89
XMp30 line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=2.45   as=0.833  pd=5.98  ps=5.89
XMp31 line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=2.45   as=0.833  pd=5.98  ps=5.89
XMp32 line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=2.45   as=0.833  pd=5.98  ps=5.89
XMp33 line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=2.45   as=0.833  pd=5.98  ps=5.89
XMp34 line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=2.45   as=0.833  pd=5.98  ps=5.89
XMp35 line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=2.45   as=0.833  pd=5.98  ps=5.89
XMp36 line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5  l=0.18  nf=2
+      ad=2.45   as=0.833  pd=5.98  ps=5.89

.ends esd_segment
