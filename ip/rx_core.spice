* ==============================================================================
* rx_core.spice    ESD ladder, termination and CTLE input pair
* ==============================================================================

.subckt rx_core p1 p2 p3 p4 inp n1 n2 n3 n4 inn drp drn sp sn vdd vss

* ESD segments, positive side
Xsp1  p1  vdd  vss  esd_segment
Xsp2  p2  vdd  vss  esd_segment
Xsp3  p3  vdd  vss  esd_segment
Xsp4  p4  vdd  vss  esd_segment

* ESD segments, negative side
Xsn1  n1  vdd  vss  esd_segment
Xsn2  n2  vdd  vss  esd_segment
Xsn3  n3  vdd  vss  esd_segment
Xsn4  n4  vdd  vss  esd_segment

* termination, 50 ohm a side, centre tap on VDD
* Two 100 ohm legs a side, because one leg's heads alone are near 60 ohm.
XRtp1  inp  vdd  vss  sky130_fd_pr__res_high_po  w=5.73  l=0.75
XRtp2  inp  vdd  vss  sky130_fd_pr__res_high_po  w=5.73  l=0.75
XRtn1  inn  vdd  vss  sky130_fd_pr__res_high_po  w=5.73  l=0.75
XRtn2  inn  vdd  vss  sky130_fd_pr__res_high_po  w=5.73  l=0.75

* CTLE input pair
XMip drp  inp  sp  vss  sky130_fd_pr__nfet_01v8  w=20  l=0.15  nf=4
+    ad=2.9  as=4.35  pd=21.16  ps=31.74
XMin drn  inn  sn  vss  sky130_fd_pr__nfet_01v8  w=20  l=0.15  nf=4
+    ad=2.9  as=4.35  pd=21.16  ps=31.74

.ends rx_core
