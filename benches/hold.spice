hold: offset loop held from the start, released at 5 us
* ==============================================================================
* hold.spice    loop held by HOLD, then released, comparator on the outputs
* ==============================================================================

* KLU rather than the default sparse solver, because the offset loop's
* integrator costs the sparse solver many Newton failures
.option klu

.include ip/raimatch.spice
.include ip/cal_comparator.spice
.param speed=1
.param offset_mv=20

* ------------------------------------------------------------------------------
* Supply, mode and HOLD
* ------------------------------------------------------------------------------

* PD is already low, so the operating point has HOLD high and the integrator
* at its zero state.
Vdd    vdd    0  {vdd}
Iref   vdd    iref  50u
Vspd   speed  0  {speed*vdd}
Vpd    pd     0  0
Vhold  hold   0  pwl(0 {vdd} 5u {vdd} 5.001u 0)

* ------------------------------------------------------------------------------
* Idle source about VDD, 50 ohm a side, with the offset at the pads
* ------------------------------------------------------------------------------

Vdiff  drive  0  {offset_mv * 1m}
Ep     srcp   vdd  drive 0  0.5
En     srcn   vdd  drive 0 -0.5
Rsp    srcp   padp  50
Rsn    srcn   padn  50

* ------------------------------------------------------------------------------
* Receiver, wired as the top level wires it, with HOLD brought out
* ------------------------------------------------------------------------------

Cpadp  padp  0  100f
Cpadn  padn  0  100f
Rxp    padp  xp   21.03
Rxn    padn  xn   21.03
Xcross xp    xn   0    esd_cross
Xlp0   padp  p1   0  line_section  part=0.5
Xlp1   p1    p2   0  line_section
Xlp2   p2    p3   0  line_section
Xlp3   p3    p4   0  line_section
Xlp4   p4    inp  0  line_section  part=0.5
Xln0   padn  n1   0  line_section  part=0.5
Xln1   n1    n2   0  line_section
Xln2   n2    n3   0  line_section
Xln3   n3    n4   0  line_section
Xln4   n4    inn  0  line_section  part=0.5

Rsp1   p1    p1c    {r_strap_p1}
Rsp2   p2    p2c    {r_strap_p2}
Rsp3   p3    p3c    {r_strap_p3}
Rsp4   p4    p4c    {r_strap_p4}
Rsn1   n1    n1c    {r_strap_n1}
Rsn2   n2    n2c    {r_strap_n2}
Rsn3   n3    n3c    {r_strap_n3}
Rsn4   n4    n4c    {r_strap_n4}
Rsvdd  vddc  vdd    {r_strap_vdd}
Rsvss  vssc  0      {r_strap_vss}
Rcvdd  vdd   vddk   {r_clamp_vdd}
Rcvss  vssk  0      {r_clamp_vss}
Rctvdd vdd   vddct  {r_ctle_vdd}
Rctvss vssct 0      {r_ctle_vss}
Rlvss  vssl  0      {r_loop_vss}

Xcore   p1c p2c p3c p4c inp n1c n2c n3c n4c inn drp drn sp sn vddc vssc  rx_core
Xctle   drp drn sp sn vbn vbc speedb vddct vssct               ctle
Xlim    drn drp outp outn vbn vbc vdd 0                        limiter
Xbias   iref speed pd speedb pdb vbn vbc vdd 0                 bias
Xclamp  vddk vssk                                              clamp
Xloop   outp outn sp sn vbn speedb pdb hold vdd vssl           offset_loop

Cw_drp  drp  0  20f
Cw_drn  drn  0  20f
Cw_sp   sp   0  15f
Cw_sn   sn   0  15f
Cw_vbn  vbn  0  50f
Cw_vbc  vbc  0  50f
Cout_p  outp 0  30f
Cout_n  outn 0  30f

* ------------------------------------------------------------------------------
* Calibration comparator on the outputs, SWAP low
* ------------------------------------------------------------------------------

* ten strobes at 50 MHz before the release and nine at the end
* The comparator is here as the limiter's load and for its kick on the
* outputs. Its decisions are not read: with this run's 5 ns steps ngspice
* does not resolve the latch's regeneration, which takes steps of tens of
* picoseconds, and a 43 mV input was decided the wrong way (tt, 1 Gb/s).
* The comparator's own bench judges its decisions.

Vstb   strobe 0  pwl(0 0 4800n 0 4800.1n {vdd} 4810n {vdd} 4810.1n 0
+                 4820n 0 4820.1n {vdd} 4830n {vdd} 4830.1n 0
+                 4840n 0 4840.1n {vdd} 4850n {vdd} 4850.1n 0
+                 4860n 0 4860.1n {vdd} 4870n {vdd} 4870.1n 0
+                 4880n 0 4880.1n {vdd} 4890n {vdd} 4890.1n 0
+                 4900n 0 4900.1n {vdd} 4910n {vdd} 4910.1n 0
+                 4920n 0 4920.1n {vdd} 4930n {vdd} 4930.1n 0
+                 4940n 0 4940.1n {vdd} 4950n {vdd} 4950.1n 0
+                 4960n 0 4960.1n {vdd} 4970n {vdd} 4970.1n 0
+                 4980n 0 4980.1n {vdd} 4990n {vdd} 4990.1n 0
+                 11800n 0 11800.1n {vdd} 11810n {vdd} 11810.1n 0
+                 11820n 0 11820.1n {vdd} 11830n {vdd} 11830.1n 0
+                 11840n 0 11840.1n {vdd} 11850n {vdd} 11850.1n 0
+                 11860n 0 11860.1n {vdd} 11870n {vdd} 11870.1n 0
+                 11880n 0 11880.1n {vdd} 11890n {vdd} 11890.1n 0
+                 11900n 0 11900.1n {vdd} 11910n {vdd} 11910.1n 0
+                 11920n 0 11920.1n {vdd} 11930n {vdd} 11930.1n 0
+                 11940n 0 11940.1n {vdd} 11950n {vdd} 11950.1n 0
+                 11960n 0 11960.1n {vdd} 11970n {vdd} 11970.1n 0)
Vswp   swap   0  0
Xcmp   outp outn strobe swap cmp vdd 0 cal_comparator
Ccmp   cmp 0 5f

.control
save v(outp) v(outn) v(xloop.gn) v(xloop.gp) v(xloop.fp) v(xloop.fn)
tran 2n 12u 0 5n
let vout = v(outp) - v(outn)
let integ = v(xloop.gn) - v(xloop.gp)
let filter = v(xloop.fp) - v(xloop.fn)

* ------------------------------------------------------------------------------
* Held
* ------------------------------------------------------------------------------
meas tran held avg vout from=4u to=5u
meas tran gn_held find v(xloop.gn) at=5u
meas tran gp_held find v(xloop.gp) at=5u
meas tran integ_1u find integ at=1u
meas tran integ_5u find integ at=5u
meas tran filter_held avg filter from=4u to=5u
let held_mv = held * 1e3
let integ_mv = integ_5u * 1e3
let integ_drift_mv = (integ_5u - integ_1u) * 1e3
let filter_mv = filter_held * 1e3
echo "offset_held_mv = $&held_mv"
echo "integrator_gn_v = $&gn_held"
echo "integrator_gp_v = $&gp_held"
echo "integrator_diff_mv = $&integ_mv"
echo "integrator_drift_mv = $&integ_drift_mv"
echo "filter_input_held_mv = $&filter_mv"

* ------------------------------------------------------------------------------
* Released
* ------------------------------------------------------------------------------
meas tran released avg vout from=11u to=12u
let size = abs(vout - released)
meas tran t_settled when size=5m cross=last
let settle_us = (t_settled - 5u) * 1e6
let released_mv = released * 1e3
echo "settle_us = $&settle_us"
echo "offset_released_mv = $&released_mv"
.endc
.end
