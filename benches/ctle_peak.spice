ctle_peak: CTLE peaking at the mode's Nyquist frequency
* ==============================================================================
* ctle_peak.spice    CTLE peaking at 1 GHz and 500 MHz, one mode a run
* ==============================================================================

.include ip/raimatch.spice
.param speed=1

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

Vdd    vdd    0  {vdd}
Vquiet quiet  0  {vdd}
Iref   vdd    iref  50u
Vspd   spd    0  {speed*vdd}
Rspd   spd    speed  1k
Vpd    pd     0  0

* ------------------------------------------------------------------------------
* Input line, core and CTLE, loaded by the limiter
* ------------------------------------------------------------------------------

Vin    drive  0  dc 0 ac 1
Ep     srcp   quiet  drive 0  0.5
En     srcn   quiet  drive 0 -0.5
Rsp    srcp   padp   50
Rsn    srcn   padn   50

Cpadp  padp  0  100f
Cpadn  padn  0  100f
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

Xcore  p1 p2 p3 p4 inp n1 n2 n3 n4 inn drp drn sp sn vdd 0  rx_core
Xctle  drp drn sp sn vbn vbc speedb vddct vssct            ctle

* the drawn CTLE's rails (build/layout/ctle_straps.spice, through ip/raimatch.spice)
Rctvdd vdd    vddct  {r_ctle_vdd}
Rctvss vssct  0      {r_ctle_vss}
Xlim   drn drp outp outn vbn vbc vdd 0                      limiter
Xbias  iref speed pd speedb pdb vbn vbc vdd 0             bias
Cout_p outp 0 30f
Cout_n outn 0 30f

* ------------------------------------------------------------------------------
* Peaking, gain from INP-INN to DRP-DRN
* ------------------------------------------------------------------------------

.control
save v(inp) v(inn) v(drp) v(drn)
ac dec 20 10meg 2g
let h = db((v(drp) - v(drn)) / (v(inp) - v(inn)))
meas ac g_low  find h at=10meg
meas ac g_500m find h at=500meg
meas ac g_1g   find h at=1g
let p500 = g_500m - g_low
let p1g  = g_1g - g_low
echo "gain_low_db = $&g_low"
echo "peaking_500m_db = $&p500"
echo "peaking_1g_db = $&p1g"
.endc
.end
