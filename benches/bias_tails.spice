bias_tails: tail currents of every tail copy fed by the bias lines
* ==============================================================================
* bias_tails.spice    tail currents against the mirror's units
* ==============================================================================

.include ip/raimatch.spice
.param speed=1
.param vdrain=0.8

* ------------------------------------------------------------------------------
* Supply, mode and reference
* ------------------------------------------------------------------------------

Vdd   vdd    0      {vdd}
Rsph  vdd    speed  {speed > 0.5 ? 1k : 1t}
Rspl  speed  0      {speed > 0.5 ? 1t : 1k}
Rpd   pd     0      1k
Iref  vdd    iref   50u

Xbias  iref  speed  pd  speedb  pdb  vbn  vbc  vdd  0  bias

* unit current (uA) and loop units of the mode, as sources to read back
Vunit  unit   0  {speed > 0.5 ? 50 : 25}
Vloop  loopu  0  {speed > 0.5 ? 6 : 24}

* ------------------------------------------------------------------------------
* Copies of the tails, drains held at vdrain
* ------------------------------------------------------------------------------

* CTLE, 30 units under its L=0.25 cascode
XMcc  dc   vbc  tc   0  sky130_fd_pr__nfet_01v8  w=40   l=0.25  nf=8
+     ad=5.8    as=7.25   pd=42.32   ps=52.9
XMtc  tc   vbn  0    0  sky130_fd_pr__nfet_01v8  w=120  l=0.5   nf=12
+     ad=17.4   as=20.3   pd=123.5   ps=144.1
Vdc   dc   0    {vdrain}

* limiter stages 1 and 2, 30 units
XMc15 d15  vbc  t15  0  sky130_fd_pr__nfet_01v8  w=32   l=0.15  nf=4
+     ad=4.64   as=6.96   pd=33.16   ps=49.74
XMt15 t15  vbn  0    0  sky130_fd_pr__nfet_01v8  w=120  l=0.5   nf=12
+     ad=17.4   as=20.3   pd=123.48  ps=144.06
Vd15  d15  0    {vdrain}

* limiter stage 3, 40 units
XMc20 d20  vbc  t20  0  sky130_fd_pr__nfet_01v8  w=44   l=0.15  nf=4
+     ad=6.38   as=9.57   pd=45.16   ps=67.74
XMt20 t20  vbn  0    0  sky130_fd_pr__nfet_01v8  w=160  l=0.5   nf=16
+     ad=23.2   as=26.1   pd=164.64  ps=185.22
Vd20  d20  0    {vdrain}

* offset loop, 6 units and 18 more through the SPEEDB switch
XMt1  dl   vbn     0    0  sky130_fd_pr__nfet_01v8  w=24  l=0.5   nf=4
+     ad=3.48   as=5.22   pd=25.16   ps=37.74
XMt2  tx   vbn     0    0  sky130_fd_pr__nfet_01v8  w=72  l=0.5   nf=12
+     ad=10.44  as=12.18  pd=75.48   ps=88.06
XMs   dl   speedb  tx   0  sky130_fd_pr__nfet_01v8  w=48  l=0.15  nf=8
+     ad=6.96   as=8.7    pd=50.32   ps=60.38
Vdl   dl   0    {vdrain}

* ------------------------------------------------------------------------------
* Each tail against its units times the unit current
* ------------------------------------------------------------------------------

.control
op
let unit = v(unit) * 1e-6
let ratio_ctle  = -i(vdc)  / (30 * unit)
let ratio_lim15 = -i(vd15) / (30 * unit)
let ratio_lim20 = -i(vd20) / (40 * unit)
let ratio_loop  = -i(vdl)  / (v(loopu) * unit)
let errors = vector(4)
let errors[0] = abs(ratio_ctle - 1)
let errors[1] = abs(ratio_lim15 - 1)
let errors[2] = abs(ratio_lim20 - 1)
let errors[3] = abs(ratio_loop - 1)
let worst = 100 * vecmax(errors)
echo "ratio_ctle = $&ratio_ctle"
echo "ratio_lim15 = $&ratio_lim15"
echo "ratio_lim20 = $&ratio_lim20"
echo "ratio_loop = $&ratio_loop"
echo "tail_error_pct = $&worst"
.endc
.end
