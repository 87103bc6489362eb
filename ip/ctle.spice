* ==============================================================================
* ctle.spice    source-degenerated CTLE, loads and tails
* ==============================================================================

.subckt ctle drp drn sp sn vbn vbc speedb vdd vss

* loads, about 250 ohm
XRlp  vdd  drp  vss  sky130_fd_pr__res_high_po  w=5.73  l=3.2
XRln  vdd  drn  vss  sky130_fd_pr__res_high_po  w=5.73  l=3.2

* degeneration
XRs   sp   sn   vss  sky130_fd_pr__res_high_po  w=5.73  l=0.25
XCs1  sp   sn   sky130_fd_pr__cap_mim_m3_1  w=25  l=25
XCs2  sp   sn   sky130_fd_pr__cap_mim_m3_1  w=25  l=25

* peaking extension for 1 Gb/s
XCxp  sp   xp   sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XCxn  sn   xn   sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XMx   xp   speedb  xn  vss  sky130_fd_pr__nfet_01v8  w=20  l=0.15  nf=4
+     ad=2.9  as=4.35  pd=21.16  ps=31.74
XRxp  xp   vss  vss  sky130_fd_pr__res_high_po  w=0.35  l=220
XRxn  xn   vss  vss  sky130_fd_pr__res_high_po  w=0.35  l=220

* cascoded tails, 1.5 mA each
XMcp  sp   vbc  tp   vss  sky130_fd_pr__nfet_01v8  w=60  l=0.15  nf=6
+     ad=5.22  as=6.96  pd=42.4  ps=52.58
XMtp  tp   vbn  vss  vss  sky130_fd_pr__nfet_01v8  w=120  l=0.5  nf=12
+     ad=10.44  as=12.18  pd=84.8  ps=98.58
XMcn  sn   vbc  tn   vss  sky130_fd_pr__nfet_01v8  w=60  l=0.15  nf=6
+     ad=5.22  as=6.96  pd=42.4  ps=52.58
XMtn  tn   vbn  vss  vss  sky130_fd_pr__nfet_01v8  w=120  l=0.5  nf=12
+     ad=10.44  as=12.18  pd=84.8  ps=98.58

.ends ctle
