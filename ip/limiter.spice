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
XRlp  vdd  outn  vss  sky130_fd_pr__res_high_po  w=2.85  l=1.67
XRln  vdd  outp  vss  sky130_fd_pr__res_high_po  w=2.85  l=1.67
XMp   outn  inp  s  vss  sky130_fd_pr__nfet_01v8_lvt  w=8  l=0.15  nf=2
+     ad=1.16  as=2.32  pd=8.58  ps=17.16
XMn   outp  inn  s  vss  sky130_fd_pr__nfet_01v8_lvt  w=8  l=0.15  nf=2
+     ad=1.16  as=2.32  pd=8.58  ps=17.16
XMc   s    vbc  t    vss  sky130_fd_pr__nfet_01v8  w=60  l=0.15  nf=6
+     ad=5.22  as=6.96  pd=42.4  ps=52.58
XMt   t    vbn  vss  vss  sky130_fd_pr__nfet_01v8  w=120  l=0.5  nf=12
+     ad=10.44  as=12.18  pd=84.8  ps=98.58
.ends limiter_stage15

* ------------------------------------------------------------------------------
* 2.0 mA stage
* ------------------------------------------------------------------------------

.subckt limiter_stage20 inp inn outp outn vbn vbc vdd vss
XRlp  vdd  outn  vss  sky130_fd_pr__res_high_po  w=5.73  l=3.2
XRln  vdd  outp  vss  sky130_fd_pr__res_high_po  w=5.73  l=3.2
XMp   outn  inp  s  vss  sky130_fd_pr__nfet_01v8_lvt  w=10  l=0.15  nf=2
+     ad=1.45  as=2.9  pd=10.58  ps=21.16
XMn   outp  inn  s  vss  sky130_fd_pr__nfet_01v8_lvt  w=10  l=0.15  nf=2
+     ad=1.45  as=2.9  pd=10.58  ps=21.16
XMc   s    vbc  t    vss  sky130_fd_pr__nfet_01v8  w=80  l=0.15  nf=8
+     ad=6.96  as=8.7  pd=56.6  ps=70.74
XMt   t    vbn  vss  vss  sky130_fd_pr__nfet_01v8  w=160  l=0.5  nf=16
+     ad=13.92  as=15.66  pd=113.1  ps=127.2
.ends limiter_stage20
