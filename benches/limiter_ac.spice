limiter_ac: small-signal gain and bandwidth of the limiter chain
* ==============================================================================
* limiter_ac.spice    limiter chain gain and bandwidth, 2 Gb/s
* ==============================================================================

.include ip/raimatch.spice

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

Vdd    vdd    0  {vdd}
Vquiet quiet  0  {vdd}
Iref   vdd    iref   50u
Rsph   vdd    speed  1k
Vpd    pd     0  0

* ------------------------------------------------------------------------------
* Core and CTLE as the driver, so that the limiter sits at their common mode
* ------------------------------------------------------------------------------

Vin    drive  0  dc 0 ac 1
Ep     srcp   quiet  drive 0  0.5
En     srcn   quiet  drive 0 -0.5
Rsp    srcp   inp  50
Rsn    srcn   inn  50
Rtp    p1  vdd  1t
Rtn    n1  vdd  1t

Xcore  p1 p1 p1 p1 inp n1 n1 n1 n1 inn drp drn sp sn vdd 0  rx_core
Xctle  drp drn sp sn vbn vbc speedb vdd 0                  ctle
Xlim   drn drp outp outn vbn vbc vdd 0                     limiter
Xbias  iref speed pd speedb pdb vbn vbc vdd 0            bias
Cout_p outp 0 30f
Cout_n outn 0 30f

Cw_drp  drp  0  20f
Cw_drn  drn  0  20f
Cw_sp   sp   0  15f
Cw_sn   sn   0  15f
Cw_vbn  vbn  0  50f
Cw_vbc  vbc  0  50f

* ------------------------------------------------------------------------------
* Gain from the limiter's inputs to its outputs
* ------------------------------------------------------------------------------

.control
op
print v(drp) v(drn) v(outp) v(outn)
ac dec 40 1meg 20g
let gain = db((v(outp) - v(outn)) / (v(drn) - v(drp)))
meas ac gain_db find gain at=1e6
let corner = gain_db - 3
meas ac bw3 when gain=corner fall=1
let bw_ghz = bw3 / 1e9
echo "gain_db = $&gain_db"
echo "bandwidth_ghz = $&bw_ghz"
.endc
.end
