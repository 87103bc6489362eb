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

* termination, 50 ohm a side
* Three legs of about 144 ohm a side, because the contact heads of one 5.73 um
* leg come to about 73 ohm (DC at tt, schematic).  The line's sections add
* 3.7 ohm of series loss in all (R1 of line_section.spice at cnode_line).
XRtp1  inp  ct   vss  sky130_fd_pr__res_high_po  w=5.73  l=1.25
XRtp2  inp  ct   vss  sky130_fd_pr__res_high_po  w=5.73  l=1.25
XRtp3  inp  ct   vss  sky130_fd_pr__res_high_po  w=5.73  l=1.25
XRtn1  inn  ct   vss  sky130_fd_pr__res_high_po  w=5.73  l=1.25
XRtn2  inn  ct   vss  sky130_fd_pr__res_high_po  w=5.73  l=1.25
XRtn3  inn  ct   vss  sky130_fd_pr__res_high_po  w=5.73  l=1.25

* centre tap, filtered from VDD
* No DC current flows in the tap, so it still sets the input common mode at
* VDD.  The filter keeps VDD ripple off the input common mode, where the
* legs' mismatch would turn it into a differential signal.
XRct   ct   vdd  vss  sky130_fd_pr__res_high_po  w=1.41  l=4
XCct1  ct   vss       sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XCct2  ct   vss       sky130_fd_pr__cap_mim_m3_1  w=30  l=30

* CTLE input pair
XMip drp  inp  sp  vss  sky130_fd_pr__nfet_01v8_lvt  w=40  l=0.15  nf=8
+    ad=5.8  as=7.25  pd=42.32  ps=52.9
XMin drn  inn  sn  vss  sky130_fd_pr__nfet_01v8_lvt  w=40  l=0.15  nf=8
+    ad=5.8  as=7.25  pd=42.32  ps=52.9

.ends rx_core
