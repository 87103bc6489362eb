* ==============================================================================
* limiter.spice    three-stage CML limiter
* ==============================================================================

.subckt limiter inp inn outp outn vbn vbc vdd vss
Xs1  inp  inn  ap    an    vbn  vbc  vdd  vss  limiter_stage15
Xs2  ap   an   bp    bn    vbn  vbc  vdd  vss  limiter_stage15
Xs3  bp   bn   outp  outn  vbn  vbc  vdd  vss  limiter_stage20

.ends limiter

* ------------------------------------------------------------------------------
* 1.5 mA stage
* ------------------------------------------------------------------------------

.subckt limiter_stage15 inp inn outp outn vbn vbc vdd vss

* loads
* Kept below the gain-of-3 value, because each ohm lowers the next stage's
* common mode and the slow corners have no tail headroom to spare.
XRlp  vdd  outn  vss  sky130_fd_pr__res_high_po  w=2.85  l=1.3
XRln  vdd  outp  vss  sky130_fd_pr__res_high_po  w=2.85  l=1.3

* pair, lvt for headroom, 4 um fingers
* Wide enough to limit hard at half current, where the CTLE's 1 Gb/s peaking
* would otherwise pass as overshoot, and no wider, because the next pair is
* the main load of each stage.
XMp   outn  inp  s  vss  sky130_fd_pr__nfet_01v8_lvt  w=56  l=0.15  nf=14
+     ad=8.12  as=9.28  pd=60.06  ps=68.64
XMn   outp  inn  s  vss  sky130_fd_pr__nfet_01v8_lvt  w=56  l=0.15  nf=14
+     ad=8.12  as=9.28  pd=60.06  ps=68.64

* cascode, narrow to pull its source down
* Its gate drive sets the tail drain, so the width splits the headroom
* between cascode and tail at ss_hot.
XMc   s    vbc  t    vss  sky130_fd_pr__nfet_01v8  w=32  l=0.15  nf=4
+     ad=4.64  as=6.96  pd=33.16  ps=49.74

* tail, 30 bias units
XMt   t    vbn  vss  vss  sky130_fd_pr__nfet_01v8  w=120  l=0.5  nf=12
+     ad=17.4  as=20.3  pd=123.48  ps=144.06
.ends limiter_stage15

* ------------------------------------------------------------------------------
* 2.0 mA stage
* ------------------------------------------------------------------------------

.subckt limiter_stage20 inp inn outp outn vbn vbc vdd vss

* loads, the CTLE's load device
XRlp  vdd  outn  vss  sky130_fd_pr__res_high_po  w=5.73  l=3.2
XRln  vdd  outp  vss  sky130_fd_pr__res_high_po  w=5.73  l=3.2

* pair, same density as the 1.5 mA pair
XMp   outn  inp  s  vss  sky130_fd_pr__nfet_01v8_lvt  w=72  l=0.15  nf=18
+     ad=10.44  as=11.6  pd=77.22  ps=85.8
XMn   outp  inn  s  vss  sky130_fd_pr__nfet_01v8_lvt  w=72  l=0.15  nf=18
+     ad=10.44  as=11.6  pd=77.22  ps=85.8

* cascode, scaled with the tail
XMc   s    vbc  t    vss  sky130_fd_pr__nfet_01v8  w=44  l=0.15  nf=4
+     ad=6.38  as=9.57  pd=45.16  ps=67.74

* tail, 40 bias units
XMt   t    vbn  vss  vss  sky130_fd_pr__nfet_01v8  w=160  l=0.5  nf=16
+     ad=23.2  as=26.1  pd=164.64  ps=185.22
.ends limiter_stage20
