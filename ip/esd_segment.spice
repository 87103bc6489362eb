* ==============================================================================
* esd_segment.spice    one ESD segment of the artificial line
* ==============================================================================

.subckt esd_segment line vdd vss

* grounded-gate nfet, drain diode takes NS and ND
XMn line  vss  vss  vss  sky130_fd_pr__nfet_01v8  w=60  l=0.18  nf=4
+   ad=8.7  as=13.05  pd=61.16  ps=91.74

* gate-to-VDD pfet, drain diode takes PS and PD
XMp line  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=120  l=0.18  nf=8
+   ad=17.4  as=21.75  pd=122.3  ps=152.9

.ends esd_segment
